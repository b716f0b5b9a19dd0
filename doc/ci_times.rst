CI stage times
==============

The figures below come from two runs of ``.ci/run`` at commit 8ef027b on clean clones, each with an empty HOME, one on all 8 cores of the machine and one under ``taskset -c 0,1``.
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
     - 73.4
     - 69.4
     - 3 min
   * - tests
     - pytest
     - 23.1
     - 25.3
     - 2 min
   * - explore
     - 261 ngspice runs
     - 135.5
     - 392.4
     - 3 min (exploration check, about 250 runs)
   * - cells
     - 3 cells and their extraction
     - 19.3
     - 20.1
     - 3 min (cells and extraction)
   * - characterise
     - 366 ngspice simulations
     - 47.3
     - 47.1
     - 10 min (cell characterisation, about 1,500 runs a corner)
   * - crosscheck
     - pytest
     - 24.6
     - 26.3
     - within the tests' 2 min
   * - signoff
     - 2 configurations
     - 32.3
     - 80.7
     - 16 min (all configurations)

The whole run took 5 min 56 s on 8 cores and 11 min 2 s on 2, far inside the 60-minute limit.
Install is mostly the download of the pinned Python packages, which varies with the registry rather than the cores.

The exploration check holds the sweep at 0.60, 0.65 and 0.70 V (tt and both ss temperatures for the three test circuits, then the register path at ss on each point), the width search at V_C and the register path at ff.
It is the one stage that grows with fewer cores, by 2.9 times.
The tests stage also runs ngspice, a few decks for the explore cross-checks and the failure cases, which are not counted here, and the crosscheck stage runs the second simulations after the build, among them one flip-flop and eight flip-flops on a resistive rail at ff.

The characterisation runs one ngspice process for each table and one for each cell's leakage states, four a corner for the two combinational cells and the two kit cells alike, so 2 cores take no longer than 8.
Its count is every transient and operating point, 162 for ugvale's three corners and 204 for the kit cells at 1.2 V and at V_C, far under the row's 1,500 a corner, which was set for the whole library with the flip-flop's constraint searches.
ug_dfrq_1 is drawn and signed off as layout but not yet characterised.
.ci/run prints the count and time of each corner under the stage table.

``make explore`` and ``make canvas-study`` run outside CI.
At revision 7fe9daf the exploration took 1791 ngspice runs in 910 s on 8 cores, shared with a canvas study, and at revision a1b2efa the canvas study took 44 signoff runs and 11 ngspice runs for 65 canvases.
