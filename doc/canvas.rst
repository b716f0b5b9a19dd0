Row canvas
==========

Every ugvale cell sits on one row canvas, held in params/canvas.toml.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - 0.48 um, the kit's Metal2 pitch
   * - row height
     - 4.62 um, 11 tracks of 0.42 um
   * - VDD and VSS rails
     - 0.52 um of Metal1, drawn wholly inside the cell
   * - NWell and pSD edge
     - 2.31 um above the row bottom
   * - drawable minimum
     - 0.78 um
   * - tap distance
     - 20 um, the most from any P+ or N+ Activ to a tie of its well (LU.a and LU.b)

Each central cell has a room, the widest device it can draw, and the width search of the exploration keeps every pair within the rooms of the cells that use it.

.. list-table::
   :header-rows: 1

   * - cell
     - room (um)
     - width (sites)
   * - ug_inv_1
     - 1.71
     - 3
   * - ug_bufclk_1
     - 1.32
     - 4
   * - ug_dfrq_1
     - 1.08
     - 20
   * - ug_mux2_1
     - 1.32
     - 8
   * - ug_xor2_1
     - 1.08
     - 8
   * - ug_tap
     - no devices
     - 2

The flip-flop's room of 1.08 um bounds the INV pair, because its inverting stages take that pair, and the NAND2 and NOR2 pairs through its stacks.
On this canvas the width search gives INV 0.78/0.88 um at a rise over fall of 1.089, NAND2 1.04/0.78 um at 0.9245 and NOR2 0.78/1.08 um at 1.421 (params/sizing.toml, ``make explore`` at e267d20).
INV and NAND2 balance within ±10% at tt, where the width search runs.
On the same test circuit the NAND2 falls outside the band at ss and the INV at ff.
NOR2 does not, since it needs about 2.45 um of series PMOS, and the miss is listed in signoff/pending.

Tapless cells
-------------

The row cells carry no well or substrate tie.
ugvale's frame for flexcell's cell classes draws the rails, the NWell and the PMOS pSD as flexcell does, and leaves out the substrate tap under the VSS rail and the NWell tap under the VDD rail.
A generator test checks that no Activ or Cont of any central cell lies between the row edge and its devices, under either rail.

Each tapless cell labels its bodies for LVS.
The NWell carries a pin shape on NWell pin (31/2) with the text VDD, and the substrate under the NMOS a Substrate shape (40/0) with the text VSS on 40/25.
signoff/ugvale.toml lists VDD and VSS as joined for the row cells, so LVS takes each body as a piece of its own rail's net, and the level above ties the pieces.

The frame carries the PMOS pSD at least to the row's top edge, where flexcell stops it 0.01 um past the edge on this canvas and short of it on wider rails.
The pSD of two rows that share a VDD rail then forms one band, and ug_tap continues that band through its upper half.
Without this, the band broke at every tap, and where the taps of two rows sat a site or two apart the two rows' pSD met through a neck of 0.15 um.
A run of the study's steps on the 4.62 um row with 0.52 um rails, with ug_tap's NWell tie still under the VDD rail and no pSD above it, found four such necks under pSD.a (0.31 um) in the abutment check.

ug_tap
------

ug_tap ties the substrate to VSS and the NWell to VDD, and is two sites (0.96 um) wide, the narrowest that keeps its pSD 0.30 um from both sides.
It is drawn with klayout.db by ugvale/cells/tap.py from the canvas and from the height at which flexcell starts the NMOS.

.. list-table::
   :header-rows: 1

   * - part
     - drawn as
     - rule that sets it
   * - substrate tie
     - Activ 0.30 by 0.41 um with one contact under the VSS rail, in pSD that keeps 0.30 um from both sides and 0.155 um from the bottom edge
     - Act.d, pSD.j to the NMOS gates of the flipped row, which start 0.29 um inside the shared rail, and pSD.b to the tie of a tap in that row
   * - NWell tie
     - Activ 0.30 by 0.41 um with one contact, 0.24 um above the well edge, fed by a Metal1 strap from the VDD rail
     - NW.e, and pSD.d1 to the pSD band above it
   * - pSD band
     - from 0.03 um above the NWell tie to the top edge, as wide as the neighbours' band
     - continues the PMOS pSD of the row

OpenROAD's tapcell places taps in a checkerboard, so a tap meets any cell of the flipped row across either rail.
The canvas study therefore draws a tap array beside the central cells, in which each cell stands in both flips with a row of ug_tap under and over it, once aligned with the taps and once a site apart, and runs the kit's DRC on it.
The abutment check of `signoff` puts ug_tap beside every cell.

ug_tap has no logic, so its LEF class is CORE WELLTAP, its Liberty holds only its area with ``dont_use``, and its Verilog model is an empty module.
benches/tap_ties.sp stands in for the logic and arcs checks.
It ramps the supply of the extracted tap and reports the current between the rails and the capacitance that it adds across them, which two spec rows bound (no more than 1 pA, and at least 0.05 fF, so that both rails are present).
tests/crosscheck/test_tap_rails.py holds the bench's capacitance within 5% of the capacitors between VDD and VSS in the extracted netlist, and both gave 0.1828 fF in ``pytest tests/crosscheck/test_tap_rails.py`` at bd15134.

ug_tap is drawn with the central cells, ahead of the remaining cells where the requirements list the tap slice, because a tapless cell cannot pass the kit's DRC without a tie.
signoff/ugvale.toml names it as the library's tap, so the DRC judges each row cell between two taps.

Canvas study
------------

``make canvas-study`` (``ugvale canvas-study``, outside CI) chooses the row and the rails by measurement.
It takes every row from 9 to 12 tracks and every rail width from 0.44 um to 0.76 um in steps of 0.04 um (params/canvas_study.toml), and for each canvas:

- draws the five central cells with flexcell at its own widths on the tapless frame and records the room it offers each of them,
- draws all five with every device at the drawable minimum, with ug_tap and the tap array, and runs the kit's DRC on them through ``signoff run --only drc`` on a scratch configuration under build/, with ug_tap as the library's tap,
- runs the exploration's width search at V_C and tt on the rooms,
- draws all five at the searched widths, with ug_tap and the tap array, and runs ``signoff run --only drc,abutment``,
- lowers the room of a cell that fails to one step below its widest device and searches again, until every cell passes or no room can go lower.

A canvas passes when every cell, ug_tap and the tap array are drawn and clean in DRC and abutment and its rails carry the current below.
The winner is the lowest row of 10 tracks or more, then the narrowest rail, on which INV and NAND2 balance within ±10%.
Where no passing canvas balances both, the best-balanced passing canvas wins, judged by the larger of the two residuals.
Nine tracks lie below that range and are studied only to show the edge.

The NAND2 balances once its NMOS reaches about 1.04 um.
The search raises the NMOS by 10% at each restart (0.78, 0.86, 0.945, 1.04 and 1.145 um on the 5 nm grid), so a canvas is judged by the steps that fit its rooms, and the table gives the NAND2's widths on every candidate.

.. include:: canvas_study.rst

The 4.62 um row with 0.52 um rails is chosen.
INV balances at 0.78/0.88 um (1.089) and NAND2 at 1.04/0.78 um (0.9245), and the five central cells take 95.36 um², 0.97 times the kit cells' 97.98 um².
The NOR2 stays far from balance on every candidate (1.421 here), because its series PMOS would need about 2.4 um, and it is listed in signoff/pending.
The table shows the edges around the winner:

- Rails of 0.44 and 0.48 um fail Gat.b in the abutment check on every row from 4.20 um up, where the NMOS gates' end caps of two rows that share a VSS rail come within 0.18 um.
- The 4.20 um row passes with 0.52 and 0.56 um rails, but its flip-flop room of 0.87 um holds the NAND2's NMOS to 0.86 um (0.846), and with 0.60 um rails its cells fail M1.b and M1.e already at the minimum width.
- On the 3.78 um row the flip-flop and the XOR2 get 0.74 um of room at most, below the drawable minimum.
- The 5.04 um row passes and balances with every rail from 0.52 um, at 1.06 times the kit cells' area.

First study, with flexcell's taps
---------------------------------

The first study ran on flexcell's own frame, which draws a substrate tap under the VSS rail and an NWell tap under the VDD rail of every cell.
It took rows of 9 to 13 tracks and rails from 0.16 um to 1.12 um in steps of 0.08 um, and only the 5.46 um row with 1.12 um rails passed, at 1.44 times the kit's row.
With narrower rails the tap's pSD came within 0.30 um of the NMOS gates (pSD.j), and with 1.04 um rails on the 5.46 um row every cell failed at the drawable minimum.
Its table is kept below as it was written.

.. include:: canvas_study_first.rst

Drawing at table widths
-----------------------

flexcell draws most inner devices of its flip-flop, MUX2 and XOR2 at one width, and its layout fails the kit's DRC where neighbouring devices differ (Gat.d and Act.b at the step in active, M1.b between tall contacts and its Metal1 rows).
ugvale's explicit-width classes therefore do three things beyond setting each width:

- A source or drain region beside a device of another width gets the spacing that flexcell gives a step from a "max" to a "min" device.
- An uncontacted region at such a step is drawn at the contacted width, so that this spacing clears the gate by Gat.d.
- In a cell with mixed widths, every contact stops at the height that the narrowest device of its kind gives, where flexcell places its Metal1 rows.

With these the flip-flop is 20 sites wide instead of flexcell's 19, and all five cells pass DRC, LVS and abutment at the searched widths.

Rail current
------------

Eight flip-flops are taken on one rail, all switching on one clock edge at ff (0.715 V, 125 °C), fed from one end of a rail as long as the eight (8 × 9.60 um).
``make rail-current`` runs benches/rail_current_dff.sp on the extracted ug_dfrq_1 at ff with a 0.18 ns clock edge and 6 fF on Q.
At revision 52e2fd2 its worst peak is 44.72 uA, into VSS on the edge that stores 1 (41.88 uA from VDD), and that edge draws 17.20 fC from VDD.
params/canvas_study.toml holds 44.7 uA.
tests/crosscheck/test_rail_current.py holds each edge's charge from VDD, less leakage, and from CLK within 10% of the committed ff Liberty of ug_dfrq_1 (CLK to Q and CLK energies at the 0.09 ns slew and 6 fF, plus C V of the load on a rising Q, and the CLK pin's C V). At 5a6db7a the bench gave 17.20 and 11.82 fC from VDD on the edges storing 1 and 0 against 17.27 and 11.92 fC, and 3.24 fC from CLK against 3.22 fC.
The study's table was written with 43.8 uA, the peak of the flip-flop on the first canvas, which puts its rail figures 2% low.

The kit's Metal1 figures are from SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.15: 135 mΩ/sq at most at 27 °C with a temperature coefficient of 3400 ppm/K, a line width loss of up to 64 nm, and a DC current limit of 1 mA/um above 0.36 um of width for 11 years at 105 °C.
The kit states no limit at 125 °C, so the 105 °C figure is the one we compare with.

.. list-table::
   :header-rows: 1

   * - quantity
     - hand calculation
     - value
   * - peak current
     - 8 × 44.72 uA
     - 0.358 mA
   * - current density
     - 0.358 mA / 0.52 um
     - 0.69 mA/um, against 1 mA/um
   * - sheet resistance at 125 °C
     - 0.135 × (1 + 3400e-6 × 98)
     - 0.180 Ω/sq
   * - rail resistance
     - 0.180 × 76.8 um / (0.52 − 0.064) um
     - 30.31 Ω
   * - drop, evenly tapped rail fed at one end
     - 0.358 mA × 30.31 Ω / 2
     - 5.42 mV, 0.76% of VDD, against 5% (35.8 mV)

The peak is compared with a DC limit, which bounds it from above: at the 10 MHz bit clock the eight flip-flops draw about 2 uA on average.
The study applies the same figures to every candidate rail, with the peak of params/canvas_study.toml.

The hand figures are compared with a second simulation, benches/rail_eight_dff.sp, in ``make crosscheck``: eight extracted flip-flops on two resistor ladders of 3.79 Ω a segment (30.31 Ω over the eight), clocked together.
At revision 52e2fd2 it gave a feed peak of 336.0 uA against 8 × 44.72 = 357.8 uA (−6.1%, the test allows ±15%) and a far-end drop of 5.664 mV against 5.093 mV by I·R/2 at that peak (+11.2%, the test allows ±30%).
The simulated drop is higher because each flip-flop taps the far end of its own segment, which gives 9/16 of I·R for equal currents against 1/2 for an evenly spread load.

Areas against the kit
---------------------

``signoff run signoff/ugvale.toml`` at revision 52e2fd2 gave the areas of the library cells on this canvas (figure CELL.area_um2).
The study's table gives that of the XOR2 from its drawn width, 17.741 um², 1.22 times the kit's sg13g2_xor2_1.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um²)
     - kit cell
     - area (um²)
     - ratio
   * - ug_inv_1
     - 6.653
     - sg13g2_inv_1
     - 5.443
     - 1.22
   * - ug_bufclk_1
     - 8.870
     - sg13g2_buf_1
     - 7.258
     - 1.22
   * - ug_dfrq_1
     - 44.352
     - sg13g2_dfrbp_1
     - 52.618
     - 0.84
   * - ug_mux2_1
     - 17.741
     - sg13g2_mux2_1
     - 18.144
     - 0.98
   * - ug_tap
     - 4.435
     - none, the kit's cells tie their own wells
     -
     -

The row is 1.22 times the kit's 3.78 um row, so every cell of equal width is 1.22 times larger.
ug_dfrq_1 is 20 sites against the kit's 29, but the kit's flip-flop also drives Q_N, and against sg13g2_dfrbpq_1 (48.989 um², Q only) it is 0.91 times.
Taps cost row length as well: with a tie needed within 20 um of every diffusion, one ug_tap in every 40 um of row adds 0.96 um, 2.4% of its length.
