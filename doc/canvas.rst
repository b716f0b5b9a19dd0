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
     - 5.46 um, 13 tracks of 0.42 um
   * - VDD and VSS rails
     - 1.12 um of Metal1, drawn wholly inside the cell
   * - NWell and pSD edge
     - 2.73 um above the row bottom
   * - drawable minimum
     - 0.78 um

Each central cell has a room, the widest device it can draw, and the width search of the exploration keeps every pair within the rooms of the cells that use it.

.. list-table::
   :header-rows: 1

   * - cell
     - room (um)
     - width (sites)
   * - ug_inv_1
     - 1.53
     - 3
   * - ug_bufclk_1
     - 1.14
     - 4
   * - ug_dfrq_1
     - 0.90
     - 20
   * - ug_mux2_1
     - 1.14
     - 8
   * - ug_xor2_1
     - 0.90
     - 8

The flip-flop's room of 0.90 um bounds the INV pair, because its inverting stages take that pair, and the NAND2 and NOR2 pairs through its stacks.
On this canvas the width search gives INV 0.78/0.88 um at a rise over fall of 1.089, NAND2 0.86/0.78 um at 0.846 and NOR2 0.78/0.88 um at 1.527 (params/sizing.toml).
INV balances within ±10%.
NAND2 does not, since it needs about 1.04 um of NMOS, and NOR2 is far from balance, since it needs about 2.45 um of series PMOS.
Both misses are listed in signoff/pending.

Canvas study
------------

``make canvas-study`` (``ugvale canvas-study``, outside CI) chooses the row and the rails by measurement.
It takes every row from 9 to 13 tracks and every rail width from the kit's Metal1 minimum of 0.16 um to 1.12 um in steps of 0.08 um (params/canvas_study.toml), and for each canvas:

- draws the five central cells with flexcell at its own widths and records the room it offers each of them,
- draws all five with every device at the drawable minimum and runs the kit's DRC on them, through ``signoff run --only drc`` on a scratch configuration under build/,
- runs the exploration's width search at V_C and tt on the rooms,
- draws all five at the searched widths and runs ``signoff run --only drc,abutment``,
- lowers the room of a cell that fails to one step below its widest device and searches again, until every cell passes or no room can go lower.

A canvas passes when every cell is drawn and clean in DRC and abutment and its rails carry the current below.
The winner is the lowest row of 10 tracks or more, then the narrowest rail, on which INV and NAND2 balance within ±10%.
Where no passing canvas balances both, the best-balanced passing canvas wins, judged by the larger of the two residuals.
Nine tracks lie below that range and are studied only to show the edge.

.. include:: canvas_study.rst

Only the 5.46 um row with 1.12 um rails passes, so it is chosen, and it does not balance the NAND2.
It stands at the edge in both directions:

- On the 5.04 um row with 1.12 um rails, flexcell offers the flip-flop and the XOR2 only 0.69 um of room, below the drawable minimum, and with 1.04 um rails 0.77 um.
- With 1.04 um rails on the 5.46 um row, every cell fails pSD.j already at the drawable minimum.
  flexcell draws the substrate tap under the VSS rail with its pSD reaching 0.585 um, and starts the NMOS where its source contact meets the rail's top edge.
  pSD.j needs 0.30 um from pSD to an NFET gate, which holds with the NMOS starting at 0.89 um (1.12 um rails) and fails from 1.04 um rails down, where Cnt, CntB, M1, Act and LU rules fail as well.

The probe of flexcell's largest devices that the plan quotes (1.58 um of flip-flop room with 0.44 um rails) ran no DRC, and narrower rails buy no room that the kit's rules allow while the tap stays where flexcell draws it.
Moving the tap is cell-class work that the study does not do.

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
``make rail-current`` runs benches/rail_current_dff.sp on the extracted ug_dfrq_1 at ff with a 0.18 ns clock edge and 6 fF on Q, at revision 16ef9b1.
Its worst peak is 43.81 uA, into VSS on the edge that stores 1 (40.65 uA from VDD), and that edge draws 16.3 fC from VDD.

The kit's Metal1 figures are from SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.15: 135 mΩ/sq at most at 27 °C with a temperature coefficient of 3400 ppm/K, a line width loss of up to 64 nm, and a DC current limit of 1 mA/um above 0.36 um of width for 11 years at 105 °C.
The kit states no limit at 125 °C, so the 105 °C figure is the one we compare with.

.. list-table::
   :header-rows: 1

   * - quantity
     - hand calculation
     - value
   * - peak current
     - 8 × 43.81 uA
     - 0.350 mA
   * - current density
     - 0.350 mA / 1.12 um
     - 0.31 mA/um, against 1 mA/um
   * - sheet resistance at 125 °C
     - 0.135 × (1 + 3400e-6 × 98)
     - 0.180 Ω/sq
   * - rail resistance
     - 0.180 × 76.8 um / (1.12 − 0.064) um
     - 13.09 Ω
   * - drop, evenly tapped rail fed at one end
     - 0.350 mA × 13.09 Ω / 2
     - 2.29 mV, 0.32% of VDD, against 5% (35.8 mV)

The peak is compared with a DC limit, which bounds it from above: at the 10 MHz bit clock the eight flip-flops draw about 2 uA on average.
The study applies the same figures to every candidate rail, and all rails that pass DRC carry the current.

The hand figures are compared with a second simulation, benches/rail_eight_dff.sp, in ``make crosscheck``: eight extracted flip-flops on two resistor ladders of 1.636 Ω a segment, clocked together.
At revision edfab60 it gave a feed peak of 341.4 uA against 8 × 43.81 = 350.5 uA (−2.6%, the test allows ±15%) and a far-end drop of 2.502 mV against 2.234 mV by I·R/2 at that peak (+12.0%, the test allows ±30%).
The simulated drop is higher because each flip-flop taps the far end of its own segment, which gives 9/16 of I·R for equal currents against 1/2 for an evenly spread load.

Areas against the kit
---------------------

``signoff run signoff/ugvale.toml`` at revision edfab60 gave the areas of the library cells on this canvas (figure CELL.area_um2), and at 74c13b8 that of ug_mux2_1.
The study's table above gives that of the XOR2 from its drawn width, 1.44 times the kit's sg13g2_xor2_1.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um²)
     - kit cell
     - area (um²)
     - ratio
   * - ug_inv_1
     - 7.862
     - sg13g2_inv_1
     - 5.443
     - 1.44
   * - ug_bufclk_1
     - 10.483
     - sg13g2_buf_1
     - 7.258
     - 1.44
   * - ug_dfrq_1
     - 52.416
     - sg13g2_dfrbp_1
     - 52.618
     - 1.00
   * - ug_mux2_1
     - 20.966
     - sg13g2_mux2_1
     - 18.144
     - 1.16

The row is 1.44 times the kit's 3.78 um row, so every cell of equal width is 1.44 times larger.
ug_dfrq_1 is 20 sites against the kit's 29, but the kit's flip-flop also drives Q_N.
