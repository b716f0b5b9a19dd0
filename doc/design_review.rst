Design review
=============

This table keeps the design review of the plan, made before any design work, three cases from a second reading of the plan (the SR rows), which were found by reading the plan with nothing simulated, the review of the plan's changes (the R2 rows), in which kit-cell and flexcell probes were run outside the project, the review of the change to tapless cells (the R3 rows), made by reading the plan, and one case found while the exploration was built (EX-1).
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
     - Built.
       The path bench and the supply picker are built, and the picker's tests take 49.9 ns, 50.4 ns and a missing figure (tests/test_explore.py).
       The spec row ``path_dff_mux2`` holds the extracted ug_dfrq_1 to ug_mux2_1 to ug_dfrq_1 path to 50 ns at tt, ss and ff, and takes 27.96 ns at ss on the 4.62 um canvas (signoff run at 52e2fd2), so no path floor is set.
       A bracket that does not hold leaves the figure unprinted (tests/test_path_bench.py), and the three parts measured apart add up to the bench's figure within 10% (tests/crosscheck/test_path_parts.py).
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
     - Built.
       Explicit widths and both generator tests are built for ug_inv_1 and for ug_dfrq_1, whose tests take a NAND2 NMOS and a NOR2 PMOS 0.01 um past its room in params/canvas.toml and an INV PMOS 0.01 um below the minimum.
       CI runs drc and lvs on both cells.
       The first canvas study kept the 5.46 um row with 1.12 um rails, and the study on the tapless frame chose the 4.62 um row with 0.52 um rails, on which ug_dfrq_1 passes DRC at the searched widths (Row canvas note).
       The room of a cell is now the largest width that flexcell offers and the kit's DRC accepts at the searched widths, and the generator stops on a stated room above flexcell's offer.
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
       CI prints each stage's wall time and run count beside its budget row, and the characterisation's count and time for every corner.
       The kit cells are characterised once, in signoff/glue.toml, and the characteriser's pool takes the cores from ``os.sched_getaffinity``.
       The 2-core time of every stage built so far, the characterisation included, is in the CI stage times note, and each later stage must be measured again.
       The flip-flop's constraint tables are 3 by 3 (pulse widths three points), each one deck whose bisections are seeded from the neighbouring point and limited to four doublings of the bracket and 16 steps (Characterisation note, Registers).
   * - DR-7
     - Each fault is rebuilt in a copy.
       A bit-pitch patch in a file that also held the rails rebuilt every cell, the characterisation, the macros and the upset study, well over an hour.
     - high
     - The row lives in params/canvas.toml and the slice alone in params/slice.toml.
       Each fault's build is the narrowest make target, never characterisation or upset.
     - Unit test that runs ``make -n`` for each fault's build in a patched copy and fails if an ngspice, characterisation or upset step appears.
       CI logs each fault's time.
     - Partly in place.
       Each cell has its own make target, and the first fault, mux2_select_data_swapped, rebuilds with ``make cell-ug_mux2_1`` alone.
       tests/test_fault_builds.py applies each fault's patch to a copy of the tracked files and fails when ``make -n`` of its build shows ngspice, characterisation, upset, exploration or canvas-study steps, and .ci/run prints each fault's time, build and check apart, from the fault folders beside report.json.
       The slice parameters wait for the slice template (``plan:params:slice``).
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
     - Built.
       The path floor (``[path_floor]`` in params/explore.toml, with the row, rails and widths it was measured on) is read by ``ugvale explore`` and by its CI check, and the picker's tests take a floor above, below, garbled, negative and off the grid.
       The CI check picks again on its own sweep with a floor one point above V_C and fails unless the floor wins.
       The gate-length step runs the kit's flip-flop and MUX2 netlists at each candidate length, and our own widths enter through the extracted path row ``path_dff_mux2``, which passes at V_C with 21 ns to spare at ss, so no floor is set yet.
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
     - Built.
       The width search runs over the drawable set from params/canvas.toml, stops after a stated count or when the NMOS leaves the set, and writes the best-balanced pair with its ratio.
       Its tests take ratios just inside and outside ±10% both ways, a PMOS at its bound, the gap between one and two fingers, a NOR2 with too little room and the count.
       The generator draws two-finger pairs, and ``signoff run --only drc,lvs`` passed once on ug_inv_1 drawn with two fingers of 0.80 um NMOS and 1.10 um PMOS, in a scratch copy outside CI.

   * - R2-1
     - Bounds taken from the skeleton's canvas (5.46 um row, 1.12 um rails, flip-flop room 0.90 um) would let a canvas study choose 4.62/0.44 for area while the NOR2 stays at a ratio of 1.116 and the NAND2 keeps a miss that 5.04/0.44 removes.
       A single device of 1.10 um and two fingers of 0.55 um are both undrawable at a 0.90 um room, so the drawable widths are not one interval.
     - high
     - Widths come from the rooms in params/canvas.toml as one device from the minimum to the room, or two fingers of that range where every cell that uses the pair can draw them.
       The canvas study runs the width search on each candidate and chooses among canvases on which INV and NAND2 balance, area deciding among those.
       The NOR2's residual is shown for each candidate and listed.
     - Canvas study table with the balance of every test circuit on every candidate.
       CI width check failing when params/sizing.toml would differ.
     - Built.
       The width search reads the rooms of all five central cells from params/canvas.toml, and the CI check re-runs it at V_C and fails on any difference.
       The canvas study runs the search on every candidate canvas, and its table shows every test circuit's balance (Row canvas note).
       On the tapless frame INV and NAND2 balance on the chosen 4.62 um row, and the NOR2's miss is listed (``sizing:nor2_balance``).
       A cross-check runs the CI width check on the skeleton's rooms and requires it to fail.
   * - R2-2
     - A struck MUX2 output did not flip at 2 pC with CLK high, nor at 1 pC struck 2 to 30 ns before the edge with CLK low, while the flip-flop's master flips near 20 fC.
       A combinational node stores nothing, so a bench that waits for its stored value to differ fails on every landing.
     - high
     - Combinational nodes are struck at stated offsets before the capturing edge across the setup window, judged on the downstream flip-flop, and reported with their offset and their own bracket.
     - Bench on one MUX2 node of ug_piso8 at each offset, with the least charge and its offset in the report.
     - Not built yet (``plan:review:R2-2``).
   * - R2-3
     - Bit 3's inverted clock in a kit-cell shift register flipped from 0.65 to 1.8 pC, not from 2.0 to 4.06 pC, and again at 4.38 pC.
       Bisection on 20 fC to 5 pC ends near 4.2 pC, 6.5 times the true figure, and the bench passes.
     - high
     - A logarithmic scan of each bracket in the same ngspice process, then bisection of the lowest no-flip to flip interval.
       The bench fails when a scanned charge below the reported figure flips.
       Clock nodes get their own bracket, and macro brackets no longer start from the flip-flop's figure.
     - Unit test with a made-up non-monotonic response that must return the lowest edge.
     - Not built yet (``plan:review:R2-3``).
   * - R2-4
     - Striking clock and MUX2 nodes one bit a run needs about 5,900 macro transients, some 99 minutes on 8 cores.
       A strike of 1 pC on one bit's clock changed only that bit within the run.
       With two ngspice threads a run, eight parallel runs took 14.0 s against 7.9 s with one.
     - high
     - The same node of every bit is struck in one run for every node kind, with the bit-3-alone check extended to a clock and a MUX2 node.
       ``set num_threads=1`` in every deck.
       The study fits about 900 transients in its row and prints its count.
     - Bit 3 struck alone against the shared run, on a latch, a clock and a MUX2 node.
       CI prints the upset count and time.
     - Partly in place.
       Every exploration run sets one ngspice thread.
       The upset study is not built yet (``plan:review:R2-4``).
   * - R2-5
     - The plan assumed that flexcell's XOR2 cannot get room.
       Its devices are "min" devices, but so are 26 of the flip-flop's 28 and 10 of the MUX2's 12, and with every device drawn as a "max" device the XOR2's room equals the flip-flop's on every canvas probed.
     - medium
     - ug_xor2_1 and ug_xnor2_1 are sized through the same explicit-width classes as every other cell, and the XOR2 has a row in the canvas study.
     - Generator test of the XOR2's drawn widths against the cell table.
       The XOR2 in the canvas study's table.
     - Partly in place.
       The XOR2 is drawn through the explicit-width classes, has its row in the canvas study and a generator test of its widths against the cell table.
       Its room equals the flip-flop's, 1.08 um, on the chosen canvas.
       ug_xor2_1 is a library cell with every check of ``signoff run signoff/ugvale.toml`` passing.
       ug_xnor2_1 is not built yet (``plan:review:R2-5``).
   * - R3-1
     - The requirements close the five central cells in a tiled macro before any other cell is drawn, and list the tap slice among the remaining cells.
       Tapless cells fail LU.a and LU.b until a tie is present, so the test array and the routed block could never pass without ug_tap.
     - high
     - ug_tap is drawn with the central cells and closes with them, and the README and the Row canvas note state the departure and its reason.
     - The test array and the routed block pass DRC with ug_tap in every row.
       The README's statement of the order.
     - Partly in place.
       ug_tap is a library cell and every row cell passes the kit's DRC between two taps, and the README and the Row canvas note state the order.
       The test array and the routed block are not built yet (``plan:array:central_cells``, ``plan:block:ug_frame_soft``).
   * - R3-2
     - OpenROAD's tapcell places taps in a checkerboard, so a ug_tap faces an ordinary cell of the flipped row across the shared VSS rail.
       At 0.52 um rails that cell's gate starts about 0.29 um from the shared edge, and a ug_tap whose pSD reaches its edge fails pSD.j (0.30 um).
     - medium
     - ug_tap keeps its substrate tie's pSD inside its sides and its bottom edge, and the canvas study puts ug_tap beside, over and under every central cell in both flips.
     - The canvas study's abutment check and tap array.
       The routed block's DRC.
     - Partly in place.
       The substrate tie's pSD keeps 0.30 um from both sides and 0.155 um from the bottom edge, and a generator test holds it there on rails from 0.44 um to 1.12 um.
       The study's tap array and abutment check passed on every candidate that reached them, except for Gat.b at rails under 0.52 um, which is not the tap's (Row canvas note).
       The study also found necks under pSD.a where the PMOS pSD of two rows met beside taps, and the frame and ug_tap now carry that pSD as one band.
       The routed block is not built yet (``plan:block:ug_frame_soft``).
   * - R3-3
     - The NAND2 balances once its NMOS reaches about 1.04 um, and the search's NMOS steps put one point in the window that the 4.62 um row's flip-flop room leaves, so rounding decides the row.
     - medium
     - The plan states the NMOS steps, judges a canvas by the steps that fit its rooms, and names 5.04 um as the fallback.
     - The canvas study's table with the NAND2's widths and ratio on every candidate.
     - Built.
       The table gives the NAND2's widths and ratio on every candidate, and the NAND2 balanced at 1.04/0.78 um (0.924) on the chosen 4.62 um row (Row canvas note).
   * - R3-4
     - A ``path_floor_v`` set on the tapped 5.46 um cells would outlive them, and V_C could stay a grid step high.
     - medium
     - The path floor records the row, rail and widths it was measured on, and ``ugvale explore`` and the CI check stop until the path is measured again whenever those differ.
     - Picker test with a floor recorded on another canvas, which must stop the check.
     - Built.
       ``[path_floor]`` in params/explore.toml holds the supply with the row, rails and widths, and tests/test_path_floor.py stops both commands on another canvas and on widths 2.6 nm off, and passes 2.4 nm off.
       No floor is set, because the extracted path meets its budget at V_C.
   * - R3-5
     - The CI rows summed to 51 minutes against the 50 that the 60-minute limit leaves, and the upset study's transients would not fit the ``signoff run`` row.
     - medium
     - The upset benches get their own 8-minute row, ``signoff run`` 9 minutes and characterisation 8 minutes.
     - .ci/run's stage table with the upset benches as a row of their own and their transient count.
     - Partly in place.
       .ci/run prints characterisation against 8 minutes and ``signoff run`` against 9 minutes.
       The upset benches are not built yet (``plan:study:upset``).
   * - R4-1
     - ``signoff`` takes one ``[models] waveform`` a configuration, scaled to each slew and mirrored for a falling input, so one shape serves tt, ss and ff and both directions.
       An inverter's edge taken at tt and used at ss put an entry at 3.5 ns and 2 fF 23.7% above the same inverter driven by its own ss edge, and one edge cannot serve both the kit's typical corner at 1.2 V and V_C (30% off at 1.4 ns and 0.5 fF).
       The arcs check passes either way, since it simulates the same edge as the characteriser.
     - medium
     - The edge is taken at the corner and in the direction with the smallest worst residual over the configuration's corners, and the residual at each corner is stated and listed above 5%.
       The kit comparison at 1.2 V moves to a configuration of its own with its own edge.
     - The cross-check tests/crosscheck/test_driver_edge.py at tt, ss and ff, in which two of our cells in a chain drive ug_inv_1 and CLK of ug_dfrq_1 and the delay is held against the Liberty entry at the chain's slew and load, failing when the tt edge is swapped in at ss.
       The residual table of each configuration's edge in the characterisation note.
     - Built, with its figures short of the plan.
       ``python -m ugvale edge`` takes ug_inv_1's fanout-of-4 edges at every corner and chooses the ss falling edge for ugvale, the typ rising edge for glue_typ and the tt rising edge for glue, and the characteriser and ``signoff`` both drive that edge (signoff/edges, required equal to params/characterise.toml by tests/test_edges_config.py).
       Every residual is above 5% (ugvale 25.16%, 23.06% and 23.12% at tt, ss and ff), and each is a row in signoff/pending.
       tests/crosscheck/test_driver_edge.py passes at ff, misses by 5.4% at tt and 18.9% at ss on the Liberty of d865c5d, and catches the tt edge swapped in at ss (+12.8% to +49.8%).
       The misses are listed as ``crosscheck:driver_edge``.
   * - R4-2
     - N was counted between two tap slices, but the bits beside an end cap have a tie on one side only.
       With a 9.6 um pitch, N = 4 leaves bit 0 of end cap, four bits and a tap slice 38.6 um from a tie, and a two-bit proof array passes whatever N is.
     - medium
     - ug_endcap carries an NWell and a substrate tie, so every group has ties on both sides, N is the largest count that passes, and the proof array is end cap, N bits, tap slice, one bit, end cap.
     - A fault raising N by one in params/slice.toml, built by the array's target, must fail drc.
     - Built.
       ug_endcap has ug_tap's ties in two sites, and ``python -m ugvale.tiler.ties`` works N on the drawn cells: 4 bits at the 20-site pitch (19.47 um at N, 24.37 um at N + 1) and 2 bits at the 28-site pitch (13.73 and 20.54 um).
       The fault sipo_ties_every_plus_one, built by ``make slice-array``, fails drc (LU.a) on ug_sipo_array in ``signoff run signoff/ugvale.toml``.
   * - R4-3
     - Every cell of a cells configuration is also judged by lef, logic and liberty, and a ``row = false`` array with layout and schematic only failed all three in a copy of the configuration.
     - medium
     - The array's first code writes its block LEF and gate-level Verilog, and its entry has its own ``lef`` and ``verilog`` keys and ``joined = ""``.
     - ``signoff run signoff/ugvale.toml`` whole with the array present.
     - Built.
       ug_sipo_array and ug_central_array each have a block LEF from Magic and gate-level Verilog from their own connection tables, and their committed entries carry their logic vectors.
       The logic check passes on both.
       On ug_sipo_array it compared every Q on all 24 steps at tt, ss and ff in ``signoff run signoff/ugvale.toml`` on d865c5d, once the flip-flop's procedural checks were put under ``UGVALE_TIMING``; before that the shifted bits turned x in the zero-delay simulation and were compared on only 5 to 15 of 22 steps.
       Its listing in the upset benches' configuration waits for that configuration.
   * - R4-4
     - The plan put ``[models] waveform`` in every configuration, and ``signoff validate`` on a block configuration holding it gave SIGNOFF ERROR (unknown setting models).
     - medium
     - The key goes only into cells and models configurations.
       It stands in signoff/edges, which only signoff/ugvale.toml (cells), signoff/glue_typ.toml and signoff/glue.toml (models) include, and a block takes the edge through the Liberty it reads.
     - The demonstrator's configuration validated in CI, as every configuration is by ``signoff run``.
     - Partly in place.
       ``make check`` runs ``signoff run`` on every configuration of the Makefile's CONFIGS.
       All three that include an edge file pass ``signoff validate``, signoff/glue_typ.toml and signoff/glue.toml passed ``signoff run`` whole at a906d97, and signoff/ugvale.toml passed ``signoff run --only liberty,arcs`` at 9b9c9b4 with its arcs on the included waveform.
       ``signoff validate`` on a block configuration outside the project that includes an edge file still gives SIGNOFF ERROR (unknown setting models).
       The demonstrator's configuration is not written yet (``plan:config:telemetry``).
   * - R4-5
     - The soft block was to run without fill cells until the remaining cells landed.
       A 123-cell block of our cells routed with no router violations, but the kit's DRC found 44 well violations (NW.b, NW.b1 and NBL.d at empty sites, LU.a in NWell islands cut off from every tap), because a tapless row with gaps breaks its NWell.
       ug_tap as filler failed on odd gaps.
     - high
     - ug_fill_1, ug_fill_2 and ug_fill_4 are drawn with the soft block, ahead of the remaining cells, and fill every empty site.
     - The routed check's DRC on the soft block.
     - Built.
       The three fill cells pass every check of ``signoff run signoff/ugvale.toml``, and ``make soft-block`` fills every empty site of ug_frame_soft with them.
       The routed check finds no violation in the kit's main and maximal decks on the routed block and a clean LVS (doc/soft_block.rst).
   * - EX-1
     - The plan lets a pair draw a PMOS as two fingers beside a one-finger NMOS (0.78 um NMOS and 1.56 um PMOS).
       flexcell's drive fingers both devices of a transistor column, so ug_inv_1 at drive 2 draws two NMOS fingers as well, and a 0.78 um NMOS would need two 0.39 um fingers, below the drawable minimum.
     - medium
     - Both devices of a pair take the same finger count.
       An NMOS that outgrows one room steps over the gap to two fingers of the minimum, and the PMOS restarts from two fingers of the minimum.
     - Width-search test that steps the NMOS over the gap to two fingers.
       Generator test of a two-finger ug_inv_1.
     - Built (tests/test_explore.py, tests/test_generator.py).

Two remarks in the design review of the plan needed no fix.
The plan states that temperature inversion starts below about 0.7 V, which is wrong for this kit because ss at −40 °C stays the slower case up to about 1 V.
The plan already measures both temperatures, so the choice of corner is unaffected.
The 150 ps clock-pin slew at tt is reachable at about 0.65 V with sg13g2_buf_8, so the demonstrator needs no slower variant there.
