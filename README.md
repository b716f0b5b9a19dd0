# ugvale

ugvale is a low-voltage standard-cell library for IHP SG13G2 and the three telemetry macros that will be tiled from it (an 8-bit PISO, an 8-bit SIPO and a PRBS7 generator). Every cell uses the kit's low-voltage devices sg13_lv_nmos and sg13_lv_pmos and is meant to run at a reduced supply V_C.

The supply, the gate length and the width pairs come from ugvale's own supply and sizing exploration (doc/supply.rst), which writes params/sizing.toml.
Cells are drawn by c4m-flexcell on PDKMaster and c4m-pdk-ihpsg13g2 (all three installed from PyPI, so the klayout.db fallback is not needed) on ugvale's own row canvas, a 4.62 um row with 0.52 um rails chosen by the canvas study (doc/canvas.rst). The row cells are tapless, and the tap cell ug_tap, drawn with klayout.db, ties the NWell and the substrate of every row. Each device takes an explicit width from the cell table, and the generator stops when a width does not fit the cell or falls below the drawable minimum. Schematics are written from ugvale's own topology table, never from the layout, so LVS compares two independent descriptions.

## Set-up

```
make          # virtual environment, every cell with its schematic and LEF, Liberty at tt, ss and ff, Verilog
make check    # unit tests, the exploration check, the build, signoff run on every configuration, the kit cells' errors, the cross-checks
make explore  # the whole supply and sizing exploration (about 10 minutes on 8 cores, outside CI)
make canvas-study  # every candidate row and rail through drawing, width search, DRC and abutment (outside CI)
make array    # the central-cell test array ug_central_array from the drawn cells (part of make cells)
make slice-array  # the SIPO proof array ug_sipo_array from params/slice.toml (part of make cells)
make sipo-shift  # a bit walked through the extracted ug_sipo_array in ngspice at tt, figures in build/shift/report.txt
make edge     # ug_inv_1's output edges at fanout of 4 and each configuration's driver edge with its residuals (outside CI)
make slice-check  # bits between ties and every drop of params/slice.toml on the drawn cells (part of make check)
make soft-synth  # the soft block ug_frame_soft synthesised onto ugvale cells, proved equal to its RTL
make soft-sim    # its gate-level simulation with the cells' delays (SOFT_SIM_NETLIST=path for another netlist)
make soft-block  # ug_frame_soft through OpenROAD flow scripts to the routed odb and GDS of the routed check (part of make check)
```

`make cell-ug_inv_1` rebuilds one cell alone. `make lib` extracts the cells with `signoff extract` and characterises them (doc/characterisation.rst), and `make glue` does the same for the kit cells sg13g2_inv_1 and sg13g2_buf_1 at the kit's typical corner and at V_C. `make reference`, which `make check` runs after `signoff`, prints each kit cell's entry count, median and worst error against the kit's tables beside the pooled median, read from the table that signoff's reference check writes for glue_typ. `make explore-check` sweeps V_C and its two grid neighbours again, searches the widths at V_C and fails when params/sizing.toml would differ, and CI runs it. `make update-views` copies freshly built views over the committed ones after a deliberate change. `make kit-compare` runs the kit comparison bench (about seven minutes on three workers, outside CI) and writes doc/kit_comparison.csv and doc/kit_comparison.rst, and `make update-views` rewrites the document from the committed results. `make rail-current` prints the flip-flop's peak supply current at ff, which the rail check of the canvas study reads from params/canvas_study.toml (doc/canvas.rst).

## Tools

The project needs these on the machine, and installs none of them itself:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
- OpenROAD and OpenROAD flow scripts under `$FLOW_HOME`, whose stock ihp-sg13g2 platform the soft block's platform is written over at run time.
- Magic (LEF abstracts and the extraction inside `signoff`), KLayout, ngspice, Icarus Verilog (tests of the specify delays and of the flip-flop's timing checks), Yosys and OpenSTA (tests that they read the flip-flop as a register with an asynchronous clear), and the IHP SG13G2 kit under `$PDK_ROOT`.

LEF abstracts come from Magic's `lef write` with the kit's Magic set-up. Magic reads the GDS the same way as the extraction behind LVS, so the pins and obstructions are exactly the drawn Metal1, and the cell outline is fixed from the row canvas because NWell and pSD reach past the cell edge.

## Files

| path | holds |
|---|---|
| params/canvas.toml | row canvas (site, row height, rails, well edge, drawable minimum) and each central cell's room, chosen by the canvas study |
| params/canvas_study.toml | candidate rows and rails of the canvas study, and the Metal1 figures and peak current of its rail check |
| params/explore.toml | inputs of the exploration (grid, path budget, floor margin, lengths, width step, iteration count, sweep sizes), edited by hand |
| params/slice.toml | slice template of ug_sipo8, ug_piso8 and ug_prbs7 (rows, cells and flips, bit pitch, Metal2 and Metal3 tracks with their drops, bits between ties), edited by hand and read by the tiler |
| params/sizing.toml | supply, gate length, test-circuit widths and corners with the figures that chose them, written by `make explore` |
| params/characterise.toml | slew and load grid of each corner, settling windows of gates and registers, the nominal point of the Verilog delays and the kit cells of the glue |
| benches/explore | INV, NAND2 and NOR2 test circuits at fanout of 4 and the kit register path bench |
| benches/rail_*.sp | supply current of one flip-flop on a clock edge, and eight flip-flops on a resistive rail |
| benches/tap_ties.sp | current and capacitance between the rails of the extracted ug_tap, which stand in for its logic and arcs |
| benches/kit_compare | gate and register decks of the kit comparison, filled in by ugvale/views/kit_compare.py |
| benches/endcap_ties.sp | current and capacitance between the rails of the extracted ug_endcap, which stand in for its logic and arcs |
| benches/fill_ties.sp | current and capacitance between the rails of the three extracted fill cells, which stand in for their logic and arcs |
| benches/sipo_array_shift.sp | shift run of the extracted SIPO proof array, filled in by ugvale/tiler/shift.py |
| benches/path_dff_mux2.sp | register path ug_dfrq_1 to ug_mux2_1 to ug_dfrq_1 on the extracted cells, held to half the bit period by a spec row |
| ugvale/explore | exploration: ngspice runs, width search, supply and length choice, CI check |
| ugvale/cells | cell table, generator with the tapless frame, the drawing of ug_tap and the fill cells, schematic writer, LEF writer |
| ugvale/canvas | canvas study with its tap array, and the runner of its rail-current benches |
| ugvale/characterise | characteriser: decks, arcs and side states, the register's table decks and constraint searches, Liberty writer |
| ugvale/views | Verilog models with specify delays and the flip-flop's timing checks, the kit comparison bench's runner and table writer, and the per-cell printer of the kit reference |
| cells/, lef/, lib/, verilog/ | committed views, each with a first line naming its generator |
| signoff/ugvale.toml | sign-off configuration of the cell library |
| signoff/glue_typ.toml | sign-off configuration of the kit cells characterised by ugvale's code at the kit's typical corner (1.2 V), with the reference check against the kit's Liberty |
| signoff/glue.toml | sign-off configuration of the same kit cells at tt of V_C |
| signoff/edges | the driver edge of each configuration as `[models] waveform`, written by `python -m ugvale edge` from the points of params/characterise.toml and included by the configuration of the same name |
| tests/crosscheck | second simulations and hand calculations of pin capacitance, leakage, energy, rail current, the register path's three parts and the flip-flop's setup, hold and recovery, the width check on the skeleton's rooms, the SIPO proof array's bit-to-bit track capacitance against a hand figure, and its shift run in ngspice with the clock energy against a hand figure, run after `make lib` |
| signoff/pending | every unmet figure and every part of the plan not built yet |
| tests/faults | planted bugs, each a patch that `signoff run` applies to a copy of the project and rebuilds with the narrowest make target |
| doc/central_array.rst | the central-cell test array: rows, orientations, sequence, tap spacing, ports, logic vectors and its sign-off figures |
| ugvale/tiler | the slice template's reader, the bits between ties worked from the drawn cells, the check of every drop on the drawn pins, and the tiler that places the SIPO proof array and draws its spines and bit-to-bit track |
| doc/slice_template.rst | the slice template in numbers, the tap policy with N and the tap slice |
| rtl/ | RTL of the soft block ug_frame_soft |
| ugvale/soft | the soft block's synthesis, techmap, equivalence proof, PRBS reference and gate-level testbench, and the flow's platform writer with the tap distance, its runner, SDC and report scripts |
| doc/soft_block.rst | the routed soft block: platform, tap distance, cells, area, timing at tt and ss and the violations left |
| doc/ | supply and sizing note with its sweep figures, row canvas note with the canvas study, characterisation note with the kit comparison, design review table and CI stage times |

## Cells

| cell | function | pins | width |
|---|---|---|---|
| ug_inv_1 | Y = !A | A Y | 3 sites |
| ug_bufclk_1 | X = A | A X | 4 sites |
| ug_dfrq_1 | Q = D on the rising CLK edge, cleared while RESET_B is low | D CLK RESET_B Q | 20 sites |
| ug_mux2_1 | X = S ? A1 : A0 | A0 A1 S X | 8 sites |
| ug_xor2_1 | X = A ^ B | A B X | 8 sites |
| ug_tap | ties the NWell to VDD and the substrate to VSS | none | 2 sites |
| ug_endcap | closes a macro row, ties the NWell to VDD and the substrate to VSS as ug_tap does, and ends the NWell and the PMOS pSD band at its outer side | none | 2 sites |
| ug_fill_1 | carries the rails, the NWell and the PMOS pSD band over an empty site | none | 1 site |
| ug_fill_2 | the same over two sites | none | 2 sites |
| ug_fill_4 | the same over four sites | none | 4 sites |

ug_inv_1 and ug_bufclk_1 take the INV pair of params/sizing.toml (NMOS 0.78 um, PMOS 0.88 um, L 0.13 um at V_C = 0.65 V).
ug_dfrq_1 is flexcell's reset flip-flop with each device at the pair of its stage: inverters and the slave's transmission gate take the INV pair, series NMOS the NAND2 pair and series PMOS the NOR2 pair.
Liberty at tt, ss and ff is in lib/ for all five logic cells, with ug_tap, ug_endcap and the fill cells by their area alone.
Every input of the characteriser's decks is driven by the library's driver edge, the falling output of ug_inv_1 at fanout of 4 at ss, kept in params/characterise.toml and scaled so its 20% to 80% time is the index slew, and `signoff` takes the same edge from signoff/edges (doc/characterisation.rst, Driver edge).
doc/kit_comparison.rst sets each central cell beside its kit counterpart (sg13g2_inv_1, sg13g2_buf_1, sg13g2_xor2_1, sg13g2_mux2_1, sg13g2_dfrbp_1) in one ngspice bench at tt and ss of V_C, on both extracted netlists at fanout of 4: area, pin capacitance, delay, slew, energy and leakage, and for the flip-flops clock to Q, setup and hold.
The flip-flop's Liberty is a `ff` group with an asynchronous `clear`, CLK to Q and RESET_B to Q tables, and setup, hold, recovery, removal and pulse-width tables (doc/characterisation.rst, Registers). Its Verilog model has those checks in a specify block with a notifier that sets Q to x, and the same checks in procedural code for Icarus, which runs no timing check. The procedural checks are compiled only when `UGVALE_TIMING` is defined, so a timing simulation in Icarus is run with `-gspecify -DUGVALE_TIMING`. Without both the model has zero delays and no checks, as a functional gate-level simulation expects: there the Q of one flip-flop moves in the time step of the clock edge, and a hold check on the next flip-flop would set it to x.
Its area is 44.352 um² against 52.62 um² for sg13g2_dfrbp_1, and its delays, energy, setup and hold beside that cell's are in doc/kit_comparison.rst.
ug_mux2_1 is flexcell's MUX2 with the INV pair in its select and output inverters, the NAND2 pair in its NMOS stacks and the NOR2 pair in its PMOS stacks. flexcell's select net passes its second data input when high, which a generator test checks in ngspice before the pin map names them A1 and S.
ug_xor2_1 is flexcell's XOR2, two input inverters and a two-high complex gate onto X, with every device drawn at the pair of its stage through the same explicit-width classes (INV pair in the input inverters, NAND2 pair in the NMOS stacks, NOR2 pair in the PMOS stacks).
Its last stage is the complex gate itself, so its rising X at 40 fF is the slowest output of the library, and the slew indices of params/characterise.toml reach past it at every corner.

ug_tap is drawn together with the central cells, ahead of the remaining cells where the requirements list the tap slice, because a tapless cell cannot pass the kit's DRC without a tie.
It closes with the five central cells.
It is two sites wide and has LEF class CORE WELLTAP. params/canvas.toml states the tap distance that the blocks placing it will read (20 um, the kit's latch-up rules LU.a and LU.b).

ug_endcap closes each end of a row, flipped at the right end, with ug_tap's ties and its wells ended at its outer edge, so anything outside a macro must keep a halo of 2 sites (0.96 um), set by NW.b against a neighbour's NWell that reaches 0.31 um past its edge.
The soft block places it at both ends of every row.

ug_fill_1, ug_fill_2 and ug_fill_4 are drawn with klayout.db from the tapless frame's own edges, also ahead of the remaining cells, because a placed row of tapless cells with empty sites breaks its NWell and fails the kit's well rules (NW.b, NW.b1, NBL.d and LU.a).
Each carries the two rails, the NWell and the PMOS pSD band as every row cell draws them, with the NWell and the substrate labelled VDD and VSS as in the tapless cells, and holds no device.
ug_tap cannot serve as fill, since its two sites leave odd gaps.
The fill cells have LEF class CORE SPACER, Liberty by area alone and empty Verilog modules, and benches/fill_ties.sp stands in for their logic and arcs.

The five central cells and ug_tap are tiled into ug_central_array, four abutting rows (N, FS, FN and S) with every ordered pair of cells in each and ug_tap at the 20 um tap distance (the worst diffusion lies 19.82 um from a tie).
Every signal pin of every instance is a port, and the array is signed off as a block with its own LEF, Verilog and logic vectors (doc/central_array.rst).

ug_sipo_array proves the slice template of ug_sipo8 in layout.
It holds ug_endcap, N bits of ug_dfrq_1 at the bit pitch of params/slice.toml, a tap slice of ug_tap, one more bit and a mirrored ug_endcap, so the bits between ties sit at the latch-up limit (the worst NWell diffusion lies 19.43 um from a tie at N = 4).
Q of each bit reaches D of the next on a Metal3 track with Metal2 drops, and CLK and RESET_B run on Metal3 spines with Metal2 drops, at the offsets of params/slice.toml.
Its schematic and gate-level Verilog come from the tiler's connection table, never from the layout.
Its ports are D, CLK, RESET_B and Q0 to Q4, and it is signed off as a block with its own LEF, Verilog and logic vectors.
A planted fault that raises N by one fails drc on it (LU.a).

## Soft block

The soft block ug_frame_soft holds the PISO, the SIPO and the PRBS7 in RTL, sharing CLK and RESET_B, and is the routed block of the library's sign-off.
Yosys maps it onto the five logic cells through a techmap of its own, because ABC does not map onto a library without an AND2 or NAND2 cell, and the netlist is written only after Yosys's equivalence checker proves it equal to the RTL.
The PRBS is x^7 + x^6 + 1 with XNOR feedback from the all-zero reset, Q is stage 7 through an inverter, the first bits from reset are 1111111000000100, and an all-ones detector forces a 0 into stage 1.
OpenROAD flow scripts place and route it on a platform written under build/soft/platform from the stock ihp-sg13g2 platform and our views, with our site, Metal1 followpins on our rails, tracks fitted to the row, ug_endcap at both ends of every row, ug_tap placed by tapcell at a checkerboard distance that keeps every diffusion within 20 um of a tie, ug_bufclk_1 in the clock tree and the fill cells in every empty site.
The gate-level simulation of the routed netlist checks the PRBS stream over its 127-bit period against a Python reference written from the recurrence, and one byte through each of the PISO and the SIPO.
doc/soft_block.rst gives its cells, area, timing at tt and ss and the violations that the flow leaves.
