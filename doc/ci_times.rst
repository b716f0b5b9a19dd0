CI stage times
==============

The figures below come from two runs of ``.ci/run`` on clean clones, each with an empty HOME.
The first ran on all 8 cores of the machine at commit 8d71bcc, the second under ``taskset -c 0,1`` at the commit after it, 648915f, which only shares one corner reader between the sizing and the glue and adds a test of the glue configuration's corners.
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
     - 46.2
     - 40.1
     - 3 min
   * - tests
     - pytest
     - 12.2
     - 11.7
     - 2 min
   * - explore
     - 317 ngspice runs
     - 120.4
     - 252.5
     - 3 min (exploration check, about 250 runs)
   * - cells
     - 2 cells and their extraction
     - 9.5
     - 8.3
     - 3 min (cells and extraction)
   * - characterise
     - 366 ngspice simulations
     - 23.0
     - 26.1
     - 10 min (cell characterisation, about 1,500 runs a corner)
   * - crosscheck
     - pytest
     - 3.1
     - 3.1
     - within the tests' 2 min
   * - signoff
     - 2 configurations
     - 16.3
     - 30.4
     - 16 min (all configurations)

The whole run took 3 min 51 s on 8 cores and 6 min 12 s on 2, far inside the 60-minute limit.
Install is mostly the download of the pinned Python packages, which varies with the registry rather than the cores.

The exploration check holds the sweep at 0.60, 0.65 and 0.70 V (tt and both ss temperatures for the three test circuits, then the register path at ss on each point), the width search at V_C and the register path at ff.
The NOR2 width search is its longest task, 60 measured pairs one after another, so the check gains less than the core count from 8 cores.
The pytest stage also runs ngspice, a few decks for the explore cross-checks and the failure cases, which are not counted here, and the crosscheck stage runs three more decks after the build.

The characterisation runs one ngspice process for each table and one for each cell's leakage states, four a corner for the two cells and the two kit cells alike, so 2 cores take hardly longer than 8.
Its count is every transient and operating point, 162 for ugvale's three corners and 204 for the kit cells at 1.2 V and at V_C, far under the row's 1,500 a corner, which was set for the whole library with the flip-flop's constraint searches.
.ci/run prints the count and time of each corner under the stage table.

``make explore`` runs outside CI. At revision 6f18e63 it took 1847 ngspice runs in 558 s on 8 cores.
