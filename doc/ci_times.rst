CI stage times
==============

The figures below come from two runs of ``.ci/run`` on clean clones, each with an empty HOME, one on all 8 cores of the machine at commit 42b880a and one under ``taskset -c 0,1`` at commit 1dcb20c, which differs from it only in a cross-check's measure writer.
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
     - 55.8
     - 48.8
     - 3 min
   * - tests
     - pytest
     - 52.9
     - 45.6
     - 2 min, with the cross-checks
   * - explore
     - 261 ngspice runs
     - 66.6
     - 242.0
     - 3 min (exploration check, about 250 runs)
   * - cells
     - 4 cells and their extraction
     - 14.6
     - 18.6
     - 3 min (cells and extraction)
   * - characterise
     - 840 ngspice simulations
     - 61.4
     - 168.7
     - 10 min (cell characterisation, about 1,500 runs a corner)
   * - crosscheck
     - pytest
     - 66.8
     - 79.0
     - within the tests' 2 min
   * - signoff
     - 2 configurations
     - 56.5
     - 146.5
     - 16 min (all configurations)

The whole run took 6 min 15 s on 8 cores and 12 min 30 s on 2, far inside the 60-minute limit.
Install is mostly the download of the pinned Python packages, which varies with the registry rather than the cores.

The tests and the cross-checks together took 119.7 s on 8 cores in the run above, at the edge of their 2-minute row.
Two more runs on 8 cores gave 139.6 s (tests 70.5 s, cross-checks 69.1 s, at 6582298) and 146.2 s (45.6 s and 100.6 s, at 0e082b6), over the row.
The same ngspice deck took 36.6 s in one pytest run and 52.6 s in another on the idle machine, so these times vary by about half with the host.
The register path accounts for most of the growth since the last measured run.
Its bench at ss runs once in the cross-checks, with its ten bisection steps, before the three parts are measured apart, and it cannot run beside them because they take its time unit.
To keep the stage near its row, the bench tests start their three whole runs together (0e082b6), and the cross-check bisects the setup of both data edges side by side (ecc6c25).
Both stages are otherwise serial, so they take about as long on 2 cores.

The exploration check holds the sweep at 0.60, 0.65 and 0.70 V (tt and both ss temperatures for the three test circuits, then the register path at ss on each point), the width search at V_C and the register path at ff.
It grows by 3.6 times on 2 cores.

The characterisation runs one ngspice process for each table and each side state, and one for each cell's leakage states.
ug_mux2_1 brings seven decks a corner, so ugvale's three cells take 11 decks and 212 simulations a corner, 636 in all, and the kit cells 204 at 1.2 V and at V_C.
With 11 decks a corner the stage now waits on the cores, and takes 2.7 times as long on 2 of them.
The row's 1,500 runs a corner was set for the whole library with the flip-flop's constraint searches, which are not built yet.
.ci/run prints the count and time of each corner under the stage table.

The signoff stage holds the spec row of the register path, whose bench runs about 30 transients at each of the three corners, and the fault mux2_select_data_swapped, which took 5.0 s on 8 cores (3.3 s to rebuild ug_mux2_1 in the copy and 1.7 s for its lvs check) and 6.4 s on 2.
.ci/run prints each fault's time under the stage table.

``make explore`` and ``make canvas-study`` run outside CI.
At revision 7fe9daf the exploration took 1791 ngspice runs in 910 s on 8 cores, shared with a canvas study, and at revision a1b2efa the canvas study took 44 signoff runs and 11 ngspice runs for 65 canvases.
