CI stage times
==============

The figures below come from two runs of ``.ci/run`` on clean clones, each with an empty HOME.
The first ran on all 8 cores of the machine at commit 39d41a7, the second under ``taskset -c 0,1`` at the commit after it, which only starts the gate-length paths together and drops unused imports (neither reaches the CI check).
Each budget is the architecture's row for that stage on 8 cores.

.. list-table::
   :header-rows: 1

   * - stage
     - runs
     - 8 cores (s)
     - 2 cores (s)
     - budget on 8 cores
   * - install
     - 1 environment
     - 48.7
     - 52.0
     - 3 min
   * - tests
     - pytest
     - 10.9
     - 11.5
     - 2 min
   * - explore
     - 317 ngspice runs
     - 130.9
     - 303.6
     - 3 min (exploration check, about 250 runs)
   * - cells
     - 2 cells
     - 8.5
     - 9.6
     - 3 min (cells and extraction)
   * - signoff
     - 1 configuration
     - 18.8
     - 37.1
     - 16 min (all configurations)

The whole run took 3 min 38 s on 8 cores and 6 min 54 s on 2, far inside the 60-minute limit.
Install is mostly the download of the pinned Python packages, which varies with the registry rather than the cores.

The exploration check holds the sweep at 0.60, 0.65 and 0.70 V (tt and both ss temperatures for the three test circuits, then the register path at ss on each point), the width search at V_C and the register path at ff.
The NOR2 width search is its longest task, 60 measured pairs one after another, so the check gains less than the core count from 8 cores.
The pytest stage also runs ngspice, a few decks for the cross-checks and the failure cases, which are not counted here.

``make explore`` runs outside CI. At revision 6f18e63 it took 1847 ngspice runs in 558 s on 8 cores.
