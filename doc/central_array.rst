Central-cell test array
=======================

ug_central_array is the tiled macro of the five central cells (ug_inv_1, ug_bufclk_1, ug_dfrq_1, ug_mux2_1 and ug_xor2_1) with ug_tap.
It has four abutting rows, every cell beside every other in each orientation that a placer uses, and a tap in every row at the tap distance of the row canvas.
It is a block (``row = false``) of the library's sign-off, so DRC, LVS and extraction run on the tiled whole.
``make array`` (part of ``make cells``) writes it from the drawn cells' GDS with ``ugvale array``.

Rows
----

The rows are placed from the bottom in the orientations N, FS, FN and S, so neighbouring rows share a rail as they do in a block.
A placer alternates N and FS rows, and detailed placement may mirror a cell about its vertical axis, which gives FN and S.

.. list-table::
   :header-rows: 1

   * - row
     - orientation
     - shared rail below
     - order
   * - 0
     - N
     - none (VSS at the array's edge)
     - sequence
   * - 1
     - FS
     - VDD with row 0
     - sequence reversed
   * - 2
     - FN
     - VSS with row 1
     - sequence
   * - 3
     - S
     - VDD with row 2
     - sequence reversed

Rows 1 and 3 hold the sequence backwards, so their inner taps sit over and under cells of rows 0 and 2 rather than over other taps.

Sequence
--------

Each row holds a de Bruijn sequence of the five cells, in which every ordered pair (25, self pairs included) abuts once.
A tap breaks the pair it sits in, so the cell at each cut is drawn on both sides of the tap.
Of the relabellings and starts of the sequence, the tiler takes the one that gives the narrowest row, and among those the one whose worst diffusion comes nearest to the tap distance.
Every row starts and ends on ug_inv_1, the narrowest cell, which is also the cell repeated at each cut.

Row 0, left to right::

   tap inv buf buf dff buf inv dff dff inv
   tap inv inv mux mux xor mux buf mux dff mux inv
   tap inv xor xor buf xor dff xor inv tap

In a mirrored row (FN, S) a junction of cells L and R on the left and right puts L's left edge against R's right edge, which is the pair (R, L) of the unmirrored cells.
The tiler stops unless every row covers all 25 pairs in its own orientation.

Tap spacing
-----------

No P+ Activ in the NWell and no N+ Activ in the substrate may lie more than 20 um from a tie of its own well (LU.a and LU.b, ``tap_distance_um`` of the row canvas).
The tiler measures, for every Activ box of every cell, the distance from its farthest point to the nearest tie of its well in the same row, taking the diffusion and the ties from the drawn GDS.
Ties of the neighbouring rows are not counted, although the wells are shared across the rails, so the figure is an upper bound.
Every row ends in a tap, so each stretch of cells has a tap on both sides.

Two of the three stretches in each row are 38.88 um wide (81 sites), the widest that keeps every diffusion within the limit.
One more site would put the farthest P+ Activ beyond 20 um.
The third stretch is 29.76 um wide.

.. list-table::
   :header-rows: 1

   * - well
     - worst distance to a tie (um)
   * - NWell (P+ Activ, LU.a)
     - 19.817
   * - substrate (N+ Activ, LU.b)
     - 19.784

Note that the kit's main DRC deck flags LU.b only on an N+ Activ region that no enlarged tie reaches at all, so a stretch slightly too wide can still pass DRC.
The tiler's own check is therefore the one that holds the spacing, and the unit tests place one tap too far and set the limit just below the worst distance.

Supplies and ports
------------------

The cells are not wired to each other, so the DRC of the array stays that of the cells themselves.
Every signal pin of every instance is a port of the array, named pin, row and column (for example ``A_r0_c1`` is the input of the inverter in column 1 of row 0), and labelled on that cell's own Metal1 pin in the top cell.
The cells' own signal labels are removed in the array's copy of each cell, so no two instances share a net by name.

The two VDD rails (rows 0 and 1, rows 2 and 3) are joined by a Metal2 strap over the taps at the array's left end, and the three VSS rails by one over the taps at its right end.
VDD and VSS are labelled on the first rail of each strap.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - count
   * - pins of the instances (``PIN_rROW_cCOLUMN``)
     - as the cell's pin
     - 324
   * - VDD
     - inout, power
     - 1
   * - VSS
     - inout, ground
     - 1

The schematic (a .subckt of the instances with these ports) and the gate-level Verilog module are written from the tiling table, never from the layout.
The block LEF (CLASS BLOCK, no site) comes from Magic's ``lef write``, with the inside hidden under one obstruction a layer and the pins put in the schematic's port order.

Logic vectors
-------------

The array's entry in the library's sign-off is written with the array and committed as cells/ug_central_array.toml, which signoff/ugvale.toml includes, because it carries the array's own logic vectors. The rebuilt check holds the committed copy equal to the built one.
With 324 inputs the sampled walk of the logic check cannot reach every output, so the entry states nine vectors that drive every instance at once:

- every output takes both levels and every input moves both ways
- each flip-flop is cleared, clocks in a 1 and a 0 and a 1 again, and is cleared while CLK is high
- D never moves in the step where CLK rises
- the data inputs are inverted on odd columns, so that neighbouring instances carry different levels

Each vector lasts 30 ns, because the array has no Liberty to take a step from and the flip-flop's CLK to Q at ss is about 12 ns unloaded.

Figures
-------

The figures below come from ``make cells site array`` and ``signoff run`` at commit 616a432.
The run times of the array alone were taken with a copy of signoff/ugvale.toml that lists the array as its only cell (not committed), with ``signoff run COPY --only drc,lvs,pex`` and ``--only logic``.
The logic runs used a Verilog file of the cells written from a Liberty characterised with a wider slew index, because ``make lib`` stops on ug_xor2_1 at this commit (see Open points).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size (LEF)
     - 111.36 um by 18.48 um
   * - area by sign-off (``ug_central_array.area_um2``), with the NWell 0.31 um past each side
     - 2069.4 um²
   * - instances
     - 128 (32 ug_inv_1, 20 each of the other four central cells, 16 ug_tap)
   * - devices matched by LVS
     - 1184
   * - extracted wiring capacitance (``ug_central_array.wiring_fF``)
     - 618.7 fF
   * - worst distance from diffusion to a tie
     - 19.817 um (P+ Activ of ug_dfrq_1, row 0, column 7)

.. list-table::
   :header-rows: 1

   * - check on the array alone
     - result
     - wall time
   * - drc
     - pass
     - 19 s
   * - lvs
     - pass, 1184 devices and 326 ports
     - 6 s
   * - pex
     - pass
     - 6 s
   * - logic with the stated vectors
     - pass, 225 of 225 items at tt and ss
     - 312 s
   * - logic on signoff's own sampled walk
     - fail, 108 of 225 items
     - 1394 s

The whole ``signoff run signoff/ugvale.toml`` with the array took 7 min 54 s on the shared 8 cores, with logic the longest check at 458 s.
Every check of the array passed in it.
The run failed only on rebuilt, because ug_xor2_1's views are not committed yet and the Liberty and Verilog of the cells came from the wider slew index, and routed stayed open.

Most of the 312 s of the logic check is spent before the first simulation (about 230 s), and the two ngspice runs of 270 ns at tt and ss take about 80 s side by side.
Without stated vectors the walk of 300 steps left 44 outputs at tt and 43 at ss without two known levels in the model, and 30 outputs at ss had not settled within the default 6 ns step.

Open points
-----------

- A placer also puts an FN cell beside an N cell in one row, which sets two right edges or two left edges against each other. The array's rows hold one orientation each, so these junctions are left to the abutment check of the sign-off.
- The tap distance counts only the ties of a cell's own row. The NWell and the substrate are shared with the neighbouring rows, so the real distance can be shorter.
- The logic check of the array takes about 5 minutes, most of it before any simulation, against the 9 minutes that the plan's CI budget gives to the whole of ``signoff run``.
