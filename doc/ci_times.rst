CI stage times
==============

The figures below come from two runs of ``.ci/run`` on clean clones, each with an empty HOME, one on all 8 cores of the machine at commit 5562fdb and one under ``taskset -c 0,1`` at commit 0564f08, which differs from it in the cross-checks (the constraint cross-check runs its three transients side by side) and in two unit tests that read the library with Yosys and OpenSTA.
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
     - 72.9
     - 69.6
     - 3 min
   * - tests
     - pytest
     - 47.2
     - 48.9
     - 2 min, with the cross-checks
   * - explore
     - 261 ngspice runs
     - 92.0
     - 299.4
     - 3 min (exploration check, about 250 runs)
   * - cells
     - 4 cells and their extraction
     - 18.9
     - 18.7
     - 3 min (cells and extraction)
   * - characterise
     - 3,846 ngspice simulations
     - 245.5
     - 803.7
     - 8 min (cell characterisation, about 1,500 runs a corner)
   * - crosscheck
     - pytest
     - 92.4
     - 97.0
     - within the tests' 2 min
   * - signoff
     - 2 configurations
     - 78.0
     - 187.6
     - 9 min (all configurations, upset benches aside)

The whole run took 10 min 48 s on 8 cores and 25 min 25 s on 2, inside the 60-minute limit.
Install is mostly the download of the pinned Python packages, which varies with the registry rather than the cores.

On the 4.62 um canvas, with the tapless cells and ug_tap, a run on a clean clone at 7280163 on 8 cores took 11 min 16 s: install 59.8 s, tests 41.0 s, explore 95.6 s (285 ngspice runs), cells 22.2 s (5 cells), characterise 246.5 s (3,845 simulations), crosscheck 110.2 s and signoff 99.8 s.
The corners took 1,217, 1,212 and 1,210 simulations in 71.9 s, 75.1 s and 78.7 s, and the signoff stage now holds the two spec rows of ug_tap's bench as well.

The tests and the cross-checks together took 139.6 s on 8 cores at 5562fdb and 151.2 s at 7280163, over their 2-minute row, and the miss stands in signoff/pending as ``ci:tests_stage``.
Earlier runs gave 119.7 s at 42b880a, 139.6 s at 6582298 and 146.2 s at 0e082b6, and the same ngspice deck took 36.6 s in one pytest run and 52.6 s in another on the idle machine, so these times vary by about half with the host.
In a run of the cross-checks alone on 6 cores beside the 2-core CI run, the register path's parts took 70.2 s and the eight-flip-flop rail bench 14.8 s of 103 s; the flip-flop's constraint, leakage and energy cross-checks took about 14 s together.
The register path's bench at ss runs once in the cross-checks, with its ten bisection steps, before the three parts are measured apart, and it cannot run beside them because they take its time unit.
Both stages are otherwise serial, so they take about as long on 2 cores.

The exploration check holds the sweep at 0.60, 0.65 and 0.70 V (tt and both ss temperatures for the three test circuits, then the register path at ss on each point), the width search at V_C and the register path at ff.
It grows by 3.3 times on 2 cores.

The characterisation runs one ngspice process for each table and each side state, one for each cell's leakage states, and for ug_dfrq_1 eighteen more a corner: its clock table, four clear tables, two energy decks of D, its leakage and ten constraint searches.
With the flip-flop the four cells take 29 decks a corner, and tt four more, the operating points that read each netlist before the long decks start.
The corners took 1,217, 1,213 and 1,210 simulations (tt, ss, ff) in 74.2 s, 71.2 s and 77.9 s on 8 cores and in 276.5 s, 254.2 s and 253.2 s on 2, and the kit cells 206 in all.
Each corner stays under the row's 1,500 runs, and the stage under its 8 minutes on 8 cores.
The searches count each transient and make up 865 of tt's runs, and one search deck runs 40 to 70 s alone, so the searches start first and a corner's wall time on 8 cores is about its longest search.
On 2 cores the stage takes 3.3 times as long, since its CPU time (26 min of user time in a run of ``ugvale characterise`` alone on 8 cores) now waits on the cores.
.ci/run prints the count and time of each corner under the stage table.

The signoff stage holds the spec row of the register path, whose bench runs about 30 transients at each of the three corners, the arcs check of all four cells, and the fault mux2_select_data_swapped, which took 7.1 s on 8 cores (4.9 s to rebuild ug_mux2_1 in the copy and 2.2 s for its lvs check) and 8.3 s on 2.
.ci/run prints each fault's time under the stage table.

``make explore`` and ``make canvas-study`` run outside CI.
At revision 7fe9daf the exploration took 1791 ngspice runs in 910 s on 8 cores, shared with a canvas study, and at revision a1b2efa the canvas study took 44 signoff runs and 11 ngspice runs for 65 canvases.
On the tapless frame, at revision 190e2d6, the canvas study took 45 signoff runs and 720 ngspice runs for 36 canvases in 18 min 31 s with four candidates at once, and at e267d20 the exploration took 1815 ngspice runs in 1129 s, the two sharing the 8 cores.

With ug_xor2_1, the central-cell test array, the fill cells, ug_endcap, the soft block and the SIPO proof array, a run on a clean clone at 8658498 with an empty HOME ended SIGNOFF PASS for both configurations in about 31 minutes.
It shared the 8 cores with a second CI run for the whole time, so its stage times are high, and three stages passed their rows.

.. list-table::
   :header-rows: 1

   * - stage
     - runs
     - seconds
     - budget on 8 cores
   * - install
     - 1 environment
     - 79.8
     - 3 min
   * - tests
     - pytest
     - 63.6
     - 2 min, with the cross-checks
   * - explore
     - 285 ngspice runs
     - 198.1
     - 3 min
   * - cells
     - 10 cells, both arrays, extraction and the slice check
     - 62.9
     - 3 min
   * - characterise
     - 4,176 ngspice simulations
     - 519.3
     - 8 min
   * - soft-block
     - 1 flow and the routed gate-level check
     - 97.1
     - 5 min (macros-layout and soft block)
   * - signoff
     - 2 configurations
     - 586.4
     - 9 min
   * - crosscheck
     - pytest
     - 108.2
     - within the tests' 2 min

The logic check of signoff/ugvale.toml took 567 s of the signoff stage. The central-cell test array alone took 312 s of logic in a run of its own at 616a432, about 230 s of it before any simulation.
The corners took 1,327, 1,323 and 1,320 simulations in 183.4 s, 159.3 s and 144.8 s.
An earlier clean clone at e8bd74b, which shared the cores with three engineers' flows, took 38 minutes, with characterise at 835.1 s and signoff at 737.4 s.
The two faults took 8.4 s (mux2_select_data_swapped) and 11.1 s (sipo_ties_every_plus_one) to plant, rebuild and check.

With the driver edge in the characteriser, the two glue configurations and the shift and track capacitance cross-checks, a run on a clean clone at 9d6b3d7 with an empty HOME ended SIGNOFF PASS for all three configurations in 33 minutes on the 8 cores, with no other run beside it.
Four stages passed their rows.

.. list-table::
   :header-rows: 1

   * - stage
     - runs
     - seconds
     - budget on 8 cores
   * - install
     - 1 environment
     - 77.7
     - 3 min
   * - tests
     - pytest
     - 121.2
     - 2 min, with the cross-checks
   * - explore
     - 285 ngspice runs
     - 122.9
     - 3 min
   * - cells
     - 10 cells, both arrays, extraction and the slice check
     - 63.3
     - 3 min
   * - characterise
     - 4,225 ngspice simulations
     - 576.8
     - 8 min
   * - soft-block
     - 1 flow and the routed gate-level check
     - 95.4
     - 5 min (macros-layout and soft block)
   * - signoff
     - 3 configurations
     - 652.2
     - 9 min
   * - crosscheck
     - pytest
     - 262.8
     - within the tests' 2 min

The logic check of signoff/ugvale.toml took 613 s of the signoff stage.
The corners took 1,341, 1,359 and 1,319 simulations in 177.6 s, 218.5 s and 155.6 s, and the glue corners 7.9 s and 12.2 s.
On the driver edge each edge lasts 3.63 times its slew against 1.67 for the ramp, the ss index ends at 48 ns, and the constraint searches run past the clock edge's tail, so the stage grew from 246.5 s at 7280163 on the same cores.
The cross-check stage holds the R4-1 chain at three corners (about 120 s of ngspice) and the shift run of the SIPO proof array.
