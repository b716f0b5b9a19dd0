Design review
=============

This table keeps the design review of the plan, made before any design work, and three cases from a second reading of the plan (the SR rows), which were found by reading the plan, with nothing simulated.
Each row gives the failing case, the fix and the test or run that must show it, with its status now and the key under which the missing part waits in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 20 14

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status now
   * - DR-1
     - The supply rule held one gate's delay to a budget meant for a register path.
       The kit inverter at ss and −40 °C takes 13.0 ns at 0.54 V, so 0.60 V passed.
       The kit DFF to MUX2 path there takes 38.8 + 17.0 = 55.8 ns before setup, over the 50 ns half period.
     - high
     - The sweep runs a path bench (DFF, MUX2, DFF) and the rule uses the path delay at ss at both temperatures.
       Once ug_dfrq_1 and ug_mux2_1 exist, a spec row holds their extracted path to 50 ns at ss, and a miss moves V_C up one grid step.
     - Unit test of the supply picker with 49.9 ns, 50.4 ns and a missing path figure.
       Spec row on the extracted path.
     - Not built yet (``plan:test:supply_picker``, ``plan:spec:path_dff_mux2_ss``).
   * - DR-2
     - flexcell sizes to the room of each cell, not of the row.
       On a 5.04 um row its DFF had 0.69 um of room against a 0.78 um minimum and failed Act.c, Cnt.e, Gat.d, Gat.f, M1.b and M1.e.
       Its inverter came out at 1.42/1.66 um whatever ratio the sizing found.
       A 0.5 um minimum failed Gat.d, M1.b and M1.e on the DFF, MUX2 and XOR2 even on a 5.46 um row.
     - high
     - Explicit widths per cell, read by the generator and the schematic writer.
       The generator stops when a device is wider than its cell's room or narrower than the drawable minimum.
       The 5.46 um row is fixed only after the DFF passes DRC at the sized widths, and the PMOS search is bounded by the smallest room.
     - Generator tests with a device 0.01 um wider than its room and one 0.01 um below the drawable minimum, both of which must stop the build.
       ``signoff run --only drc,lvs`` on ug_dfrq_1 and ug_inv_1.
     - Partly in place.
       Explicit widths and both generator tests are built, and CI runs drc and lvs on ug_inv_1.
       The DFF room test, drc and lvs on ug_dfrq_1 and the row height land with that cell (``plan:cell:ug_dfrq_1``, ``plan:canvas:row_height``).
   * - DR-3
     - The demonstrator is a block, and its corners check needs a slow corner with max RC and a fast one with min RC.
       There was no fast Liberty at V_C, so the demonstrator could never pass.
       Hold was never timed or simulated where it binds (CLK to Q of 0.54 ns at ff and 0.715 V against 15.2 ns at ss).
     - high
     - A third corner, ff at 1.1 V_C and the faster temperature, for cells, macros and glue.
       Acceptance also runs at ff with SI alternating every cycle.
     - ``signoff run signoff/telemetry.toml --only timing`` with the corners passing and hold met at ff.
       Acceptance bench at ff.
     - Not built yet (``plan:stage:characterise``, ``plan:config:telemetry``, ``plan:bench:acceptance``).
   * - DR-4
     - The upset study needed about 8,000 transients on extracted macros (100 nodes, 2 values, 4 conditions, 10 steps) at 3 to 10 s each.
       It had no budget row and ran twice, in make and in ``signoff run``.
     - high
     - Run once as signoff benches, and the upset note reads its figures from report.json.
       The same node of every bit is struck in one run, strikes start from a saved state with ``.ic``, and bisection stays inside one ngspice process.
       Macro brackets start from the DFF's figure.
       A node that never flips or flips at zero charge fails the bench.
     - Bit 3 of ug_sipo8 struck alone agrees with the shared run.
       Unit test with a node that never flips and one that flips at zero charge.
       CI prints the upset run count and time.
     - Not built yet (``plan:study:upset``, ``plan:bench:upset_sipo8_bit3``, ``plan:test:upset_bracket``).
   * - DR-5
     - Macro Liberty from the cell characteriser would take about 10,000 runs a corner (setup and hold on every bus bit, 4 by 4 grids, 12 steps) against a 10 minute row.
     - high
     - Delay and slew tables come from ngspice on the extracted macro.
       Constraint tables are composed by OpenSTA ``write_timing_model`` from the cell Liberty and net capacitances and re-simulated by the arcs check at one point a bit.
       The stage has its own make target and budget row.
     - ``signoff run signoff/ugvale_macros.toml --only liberty,arcs`` with every bit present.
       CI prints the macro run count.
     - Not built yet (``plan:stage:macros_lib``).
   * - DR-6
     - The characterisation row held two corners of our cells, but the plan also characterised a 1.2 V view, the kit cells twice and the glue, about 15,900 runs.
       Several stages had no row, and the rows summed to exactly 60 minutes.
     - high
     - No 1.2 V Liberty.
       Kit cells are characterised once, with the glue.
       Constraint grids are 3 by 3 with seeded bisection, and the pool is sized from ``os.sched_getaffinity``.
       Every stage has a row with its run count, 10 minutes are kept free, and the 2-core time is listed while it exceeds 60 minutes.
     - CI prints each stage's time and run count beside its row.
       A run under ``taskset -c 0,1`` gives the 2-core time.
     - Partly in place.
       CI prints each stage's wall time and run count beside its budget row.
       The 2-core time of the skeleton's stages is in the CI stage times note, and each later stage must be measured again.
   * - DR-7
     - Each fault is rebuilt in a copy.
       A bit-pitch patch in a file that also held the rails rebuilt every cell, the characterisation, the macros and the upset study, well over an hour.
     - high
     - The row lives in params/canvas.toml and the slice alone in params/slice.toml.
       Each fault's build is the narrowest make target, never characterisation or upset.
     - Unit test that runs ``make -n`` for each fault's build in a patched copy and fails if an ngspice, characterisation or upset step appears.
       CI logs each fault's time.
     - Partly in place.
       Each cell has its own make target (``make cell-ug_inv_1``, ``make cell-ug_bufclk_1``).
       The slice parameters, the ``make -n`` test and the fault times land with the first fault (``plan:params:slice``, ``plan:test:fault_builds``, ``plan:ci:fault_times``).
   * - DR-8
     - With XNOR feedback from the all-zero reset and Q from stage 7 the PRBS emits 0000000111111011..., the complement of y[n] = y[n−6] ⊕ y[n−7] from all ones (1111111000000100...).
       A standard self-synchronising checker counts every bit as an error.
     - medium
     - Q is taken through ug_inv_1.
       The Python reference is written from the recurrence, apart from the tiler.
     - PRBS bench checks 127 bits against the reference and y[n] ⊕ y[n−6] ⊕ y[n−7] = 0 on the gate-level and ngspice streams.
       prbs_wrong_tap must still fail it.
     - Not built yet (``plan:bench:prbs_reference``, ``plan:fault:prbs_wrong_tap``).
   * - DR-9
     - With XNOR feedback the all-ones state maps to itself.
       One upset of the zero bit in any of the seven states with six ones locks Q at 1 until reset, a 1 in 127 chance for a random upset.
     - medium
     - An all-ones detector forces a 0 into stage 1.
       It never acts on the 127-state cycle, and the feedback path (about 4 MUX2 deep) must still meet the path budget.
     - Bench that drives the register to a six-ones state, strikes its zero bit and requires Q to leave the all-ones run within two cycles.
       Python test that all 128 states join the cycle.
       A fault that removes the escape must fail the bench.
     - Not built yet (``plan:bench:prbs_escape``, ``plan:test:prbs_states``, ``plan:fault:prbs_escape_removed``).
   * - DR-10
     - flexcell names its ports i, nq, q, i0, i1, cmd, clk, nrst, vdd and vss, while our views use A, Y, X, A0, A1, S, CLK, RESET_B, VDD and VSS, and ORFS connects only VDD and VSS.
       Its ``xor(inverted=True)`` passes ``inverted=False`` and draws an XOR.
     - medium
     - A pin map per cell is applied to the circuit before export.
       ug_xnor2_1 is built from the XOR2 class with ``inverted=True`` directly.
     - Generator test comparing each GDS's labels with the pin table.
       ``signoff run --only lvs,logic`` on ug_xnor2_1.
     - Partly in place.
       The generator test compares the labels of each GDS with the pin table, VDD and VSS included.
       ug_xnor2_1 and its lvs and logic run come later (``plan:cell:ug_xnor2_1``).
   * - SR-1
     - The upset study strikes only latch storage nodes, so the minimum critical charge can come out too high.
       In ug_sipo8 holding 01010101 with CLK high, a strike on one flip-flop's local clock inverter output opens the master briefly and it takes the neighbour's bit.
       Local clock, MUX2 and feedback outputs are never struck.
     - high
     - List every driven internal node of each macro, local clock, MUX2 and feedback nodes included.
       Strike each in its sensitive phase with D opposite to the stored bit, one bit a run where strikes could interact.
     - Unit test that each macro's node list holds every driven internal net of its extracted netlist.
       Bench that strikes the local clock node of one ug_sipo8 bit alone at 01010101 with CLK high.
     - Not built yet (``plan:review:SR-1``).
   * - SR-2
     - The path bench uses the kit flip-flop and MUX2 at their fixed gate length.
       If the kit path gives V_C = 0.60 V and the extracted ug_dfrq_1 to ug_mux2_1 path fails its spec row, V_C moves to 0.65 V.
       The CI sweep at 0.60, 0.65 and 0.70 V still picks 0.60 V and fails, so neither supply passes CI.
     - high
     - Build the path bench from flip-flop and MUX2 netlists at the candidate length and widths.
       Store the extracted path's lowest passing supply as a lower bound that both ``ugvale explore`` and the CI sweep check apply.
     - Unit test of the supply picker with the stored bound above and below the sweep's choice, and with a garbled bound, which must fail.
       CI sweep check with a 0.65 V bound over a 0.60 V sweep choice, which must pick 0.65 V.
     - Not built yet (``plan:review:SR-2``).
   * - SR-3
     - The width search cannot converge when the PMOS is limited by cell room.
       A NOR2 with a 0.78 um NMOS needs series PMOS of about 3.1 um each at a strength ratio of 2, and the row has 2.73 um above the well edge.
       The search stops at the DFF's room, raising the NMOS 10% makes it worse, and the loop has no defined end.
       The skeleton's generator reports rooms of about 1.53 um for each device of ug_inv_1 and about 1.14 um for the second stage of ug_bufclk_1, well short of that.
     - high
     - The generator splits a wide PMOS into parallel fingers, and the search is bounded by their total width.
       An upper NMOS width is defined at which the search stops and reports failure.
     - Unit test of the width search with too little room for the ratio, which must stop at the upper NMOS width and report failure.
       ``signoff run --only drc,lvs`` on a cell with a fingered PMOS wider than one device's room.
     - Not built yet (``plan:review:SR-3``).

Two remarks in the design review of the plan needed no fix.
The plan states that temperature inversion starts below about 0.7 V, which is wrong for this kit because ss at −40 °C stays the slower case up to about 1 V.
The plan already measures both temperatures, so the choice of corner is unaffected.
The 150 ps clock-pin slew at tt is reachable at about 0.65 V with sg13g2_buf_8, so the demonstrator needs no slower variant there.
