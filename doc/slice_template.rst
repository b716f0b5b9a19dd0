Slice template
==============

A slice is one bit of a macro, a stack of rows that holds that bit's cells at a fixed pitch.
A macro row is built as end cap, N bits, tap slice, N bits, and so on, closed by a second end cap.
params/slice.toml holds the numbers below and is read by the tiler alone (``ugvale.tiler.slice.load_slices``).
The rails, the NWell and pSD edges, the site and the row height are those of params/canvas.toml in every row of every slice, and the template does not repeat them.

The figures in this note were computed at commit 86a42d8 on the drawn cells of ``make cells site`` with:

.. code-block:: none

   .venv/bin/python -m ugvale.tiler.ties     # N, and the reach at N and N + 1
   .venv/bin/python -m ugvale.tiler.drops    # every drop against the drawn pin shapes

Both read build/gds/*.gds and stop with an error when a cell is missing or a number breaks its rule.
``tests/test_slice.py`` tests the reader and both calculations on hand-written cases.

Macros
------

Every macro has one pitch for all its slices, a whole number of 0.48 um sites.
The cells of a row are placed from the slice's left edge in the order given and fill the pitch exactly.

.. list-table::
   :header-rows: 1

   * - macro
     - bits
     - rows
     - row 0 (N)
     - row 1 (FS)
     - pitch
     - N
   * - ug_sipo8
     - 8
     - 1
     - ug_dfrq_1
     - none
     - 20 sites (9.60 um)
     - 4
   * - ug_piso8
     - 8
     - 1
     - ug_mux2_1, ug_dfrq_1
     - none
     - 28 sites (13.44 um)
     - 2
   * - ug_prbs7
     - 7
     - 2
     - ug_dfrq_1
     - ug_mux2_1, 12-site slot
     - 20 sites (9.60 um)
     - 4

The pitch of each macro is the width of its widest row, so no bit carries fill in its flip-flop row.

- ug_sipo8 is the flip-flop alone.
- ug_piso8 keeps the multiplexer beside its flip-flop in one row. A two-row slice at 20 sites would allow N = 4 but would leave 12 sites of fill in every multiplexer row, which is more area than the extra tap slices of N = 2 (8 bits take three tap slices of 2 sites).
- ug_prbs7 puts one ug_mux2_1 a bit in a second, flipped row. It is stage 1's forcing multiplexer in bit 0 and one step of the all-ones chain in bits 1 to 6. The 12-site slot after it holds the bit's own gates, which are listed in ``[macro.ug_prbs7.slot]``.

.. list-table::
   :header-rows: 1

   * - ug_prbs7 bit
     - slot, left to right
     - use
   * - 5
     - ug_inv_1, ug_fill_1, ug_fill_4, ug_fill_4
     - Q of the macro
   * - 6
     - ug_inv_1, ug_fill_1, ug_xor2_1
     - feedback of stages 6 and 7
   * - others
     - ug_fill_4, ug_fill_4, ug_fill_4
     - none

The inverter is placed first in the slot and ug_xor2_1 last because the Metal2 riser from Q at x 8.305 um must keep Mn.b from every pin that the slot's gates will need. With this order the nearest slot pin centre (B of ug_xor2_1, 8.825 um) is 0.52 um away.

Wiring rules
------------

The wiring uses Metal2 and Metal3 only, so the cells' own Metal1 is never touched.
Metal3 tracks run along the macro and Metal2 carries each track down to the pin.

.. list-table::
   :header-rows: 1

   * - key
     - value
     - rule
   * - metal2_width_um, metal3_width_um
     - 0.20 um
     - Mn.a, and it encloses a 0.19 um via by 0.005 um on each side (Mn.c, V2.c)
   * - metal_space_um
     - 0.21 um
     - Mn.b
   * - track_step_um
     - 0.42 um
     - Mn.a + Mn.b is 0.41 um, and 0.42 um gives the row's 11 tracks
   * - via_um
     - 0.19 um
     - V1.a and Vn.a
   * - via_space_um
     - 0.22 um
     - V1.b and Vn.b
   * - via_end_um
     - 0.05 um
     - V1.c1 on the Metal1 pin, Mn.c1 and V2.c1 on the Metal2 pad, Mn.c1 at a track's end
   * - drop_length_um
     - 0.72 um
     - Mn.d, 0.144 um² at 0.20 um wide

A drop is a 0.20 by 0.72 um Metal2 pad centred on the pin's Metal1, with a Via1 and a Via2 stacked at the track's height.
The Via1 must lie on the pin with 0.01 um beside it (V1.c) and 0.05 um beyond its ends (V1.c1), so a track can only serve a pin whose Metal1 spans its height with that margin.
A pin in another row than its track is reached by a Metal2 riser from the pin's own pad.

Tracks
------

Offsets are the track's centre above the slice's bottom edge.
A spine runs the whole macro, a link joins its first drop in bit i to its second in bit i + 1, and a local track stays in its bit.

.. list-table::
   :header-rows: 1

   * - macro
     - net
     - kind
     - offset
     - drops
   * - all
     - link
     - link
     - 1.47 um
     - Q to D (ug_piso8: Q to A0 of the multiplexer)
   * - all
     - RESET_B
     - spine
     - 1.89 um
     - RESET_B of ug_dfrq_1
   * - all
     - CLK
     - spine
     - 2.31 um
     - CLK of ug_dfrq_1
   * - ug_piso8
     - next
     - local
     - 2.73 um
     - X of ug_mux2_1 to D
   * - ug_piso8
     - LOAD
     - spine
     - 3.57 um
     - S of ug_mux2_1
   * - ug_prbs7
     - state_select
     - local
     - 5.67 um
     - Q to S of ug_mux2_1
   * - ug_prbs7
     - state_pass
     - local
     - 6.93 um
     - Q to A0 of ug_mux2_1
   * - ug_prbs7
     - chain
     - link
     - 7.77 um
     - X of ug_mux2_1 to A1 of the next bit's

Every track is Metal3, 0.20 um wide.
The flip-flop's D and RESET_B pins span 1.23 to 3.39 um, so their Via1 can sit between 1.375 and 3.245 um, and the link, RESET_B and CLK tracks are the first three row tracks in that range.
S and A0 of ug_mux2_1 are 0.39 um apart between centres, so their pads 0.19 um apart would break Mn.b and their Via1s V1.b if they faced each other.
Their tracks are therefore kept three steps apart (LOAD above the link in ug_piso8, state_select below state_pass in ug_prbs7).
``ugvale.tiler.drops`` places every drop of two neighbouring bits on the drawn pin shapes and gave these figures.

.. list-table::
   :header-rows: 1

   * - macro
     - closest Metal2 pads of two bits
   * - ug_sipo8
     - 0.987 um
   * - ug_piso8
     - 0.790 um
   * - ug_prbs7
     - 0.572 um (S and A0 pads, diagonal)

Tap policy
----------

N is the largest number of bits whose every P+ Activ in the NWell and N+ Activ in the substrate lies within the kit's 20 um (LU.a and LU.b, ``tap_distance_um`` of the canvas) of a tie of its own well.
A group of N bits always has a tie column on each side, because ug_endcap ties both wells as ug_tap does.
``ugvale.tiler.ties`` reads the Activ boxes under and outside the NWell of every slice cell and the tie boxes of ug_tap from their GDS.
It places the group in every row of the slice with the row's flip, takes every pairing of ug_tap and the end cap on either side, each either way round, and the macro in both directions, and counts only the ties in the diffusion's own row.
The distance is taken from the farthest point of each Activ box, along the row and across it, so it is the straight-line distance and slightly more than the distance along the row alone.
In ug_prbs7 every slot variant's diffusion is laid over the others, so the figure holds for any bit.

.. list-table::
   :header-rows: 1

   * - macro
     - N
     - reach at N
     - reach at N + 1
     - worst diffusion
   * - ug_sipo8
     - 4
     - 19.473 um (19.425 um along the row)
     - 24.369 um (24.330 um)
     - P+ Activ of ug_dfrq_1 at the edge of bit 2
   * - ug_piso8
     - 2
     - 13.733 um (13.665 um)
     - 20.536 um (20.490 um)
     - P+ Activ of ug_mux2_1 at the edge of bit 1
   * - ug_prbs7
     - 4
     - 19.473 um (19.425 um)
     - 24.369 um (24.330 um)
     - P+ Activ of ug_dfrq_1 at the edge of bit 2

The figures along the row agree with the design review's hand figures (19.43 and 24.33 um at 20 sites, 13.67 and about 20.5 um at 28 sites).
The 1.37 um across the row is the height from the NWell tie's top (2.96 um) to the flip-flop's P+ Activ top (4.33 um).
N = 4 at 20 sites leaves 0.53 um of margin, so a wider flip-flop or a tie moved inward can lower it, and ``python -m ugvale.tiler.ties`` exits with an error whenever its N differs from the template's.

The end cap is drawn on another branch.
Its drawing at commit 37502da was built apart from this worktree, and it is 2 sites wide with its ties at ug_tap's inset (0.33 to 0.63 um), so the run with it in place gave the same figures.
When no end cap GDS is found, the calculation takes ug_tap's ties for it and says so.

Tap slice
---------

The tap slice is a plain column of ug_tap, one in each row of the slice, in the row's flip.
ug_tap holds Metal1 only (its rails and the strap at x 0.33 to 0.63 um) and no Metal2, Metal3 or via.
Every spine and link crosses it on Metal3 and no drop falls on it, so it needs no cell of its own.
A link that crosses a tap slice is 0.96 um longer, which only widens the gap to the next bit's link.

Bit-to-bit track capacitance
----------------------------

Each link of ug_sipo_array is a Metal3 run on the link track at 1.47 um with a drop at each end, and each drop's Metal2 is a 0.20 by 0.73 um pad, because the Via1 sits at the track's own height on both pins.
We compare the capacitance of every link with a hand figure worked from the tiler's own shapes (``ugvale.tiler.array.wiring`` on the placement), so a factor of 2 in the extraction or in the drawing shows up.
The longest run is Q3, from Q of bit 3 to D of bit 4 across the tap slice.

The hand figure takes, for each Metal2 and Metal3 box of the net:

- area times the area capacitance and perimeter times the fringe capacitance to the substrate,
- sidewall coupling to the nearest facing edge of another net on the same metal, the sidewall value times the facing length divided by the separation plus the offset, as Magic applies it, within the sidewall halo (8 um). A nearer edge hides a farther one behind it.

The values are read by ``ugvale.tiler.track_capacitance`` from the extract section of the kit's Magic rules, libs.tech/magic/ihp-sg13g2-extract.tech, which ihp-sg13g2.tech includes.
The section states units of microns and cscale 1, so the values are aF/um² and aF/um.
Its nominal variant is read, because the .ext file of the sign-off extraction names the style ngspice().
The run below read these values.

.. list-table::
   :header-rows: 1

   * - metal
     - defaultareacap
     - defaultperimeter
     - defaultsidewall, offset
   * - Metal2 (allm2)
     - 18.180 aF/um²
     - 34.798 aF/um
     - 40.981, −0.033 um
   * - Metal3 (allm3)
     - 11.994 aF/um²
     - 31.352 aF/um
     - 37.679, −0.045 um

The extracted figure is the net's capacitance in build/extracted/ug_sipo_array.spice less the capacitance of Q and of D in build/extracted/ug_dfrq_1.spice, so what is left is the track's own share.
Magic writes every capacitor as a two-node line between named nets and writes none to a separate ground node.
A capacitor to VDD or VSS is counted as to ground, and one to another signal net (mostly the RESET_B spine 0.22 um above the link) is counted in full as a load, as from a quiet neighbour.

The figures below were printed by ``.venv/bin/python -m ugvale.tiler.track_capacitance`` at commit 30a4280, after ``make cells site slice-array`` and ``signoff extract signoff/ugvale.toml ug_sipo_array ug_dfrq_1``.
``make crosscheck`` runs the same comparison in tests/crosscheck/test_track_capacitance.py and fails when a link's ratio lies outside 0.5 to 2.

.. list-table::
   :header-rows: 1

   * - net
     - Metal3 run
     - hand figure
     - of it, sidewall
     - extracted share
     - of it, to the rails
     - ratio
   * - Q0
     - 3.41 um
     - 1.120 fF
     - 0.751 fF
     - 1.032 fF
     - 0.101 fF
     - 0.921
   * - Q1
     - 3.41 um
     - 1.124 fF
     - 0.755 fF
     - 1.030 fF
     - 0.095 fF
     - 0.916
   * - Q2
     - 3.41 um
     - 1.124 fF
     - 0.755 fF
     - 1.030 fF
     - 0.095 fF
     - 0.916
   * - Q3 (longest)
     - 4.37 um
     - 1.389 fF
     - 0.957 fF
     - 1.259 fF
     - 0.193 fF
     - 0.907

Every Metal3 run and Metal2 pad is 0.20 um wide.
The coupling to the RESET_B spine is most of the load, and the hand figure's sidewall term agrees with it to about 10%.
The area and fringe terms alone (0.432 fF for Q3) are 2.2 times the extracted share to the rails (0.193 fF).
The hand figure does not model the fringe that the spine and the cell's Metal1 under the pads take from the substrate, and we have not separated that part of the extraction further.
Because the two errors partly cancel, the overall ratio is closer than either part.

The cross-check also applies three slips to a copy of Q3's figures and expects each one to fail.

.. list-table::
   :header-rows: 1

   * - slip
     - hand figure
     - extracted share
     - ratio
   * - Metal3 run counted twice
     - 2.628 fF
     - 1.259 fF
     - 0.479
   * - sidewall to the spine left out
     - 0.432 fF
     - 1.259 fF
     - 2.916
   * - the cell's own pin capacitance not subtracted
     - 1.389 fF
     - 3.621 fF
     - 2.607

The doubled run fails by a small margin (0.479 against 0.5).
Metal1's rules read in place of Metal3's give a ratio of 0.959 and are not caught, because the two metals' coefficients are close.

Shift run
---------

We walk one bit through the extracted ug_sipo_array in ngspice at tt (0.65 V, 25 C) with ``make sipo-shift``.
D, CLK and RESET_B are each driven by an extracted ug_bufclk_1 from a straight ramp at the library's nominal slew (0.18 ns from 20% to 80%), so every pin of the array sees a cell's own edge.
Every Q is loaded by four extracted ug_inv_1, and Q0 to Q3 also drive the next bit's D through the link track.

RESET_B is released at 5 ns and the clock runs with a 10 ns period.
Two clock edges pass with D low, D then holds a 1 for one period, and five more edges walk it from Q0 to Q4.
RESET_B falls 12.5 ns after the last edge, with the clock stopped.
The run reads every Q 9 ns after each rising edge.
It fails unless the Q of that edge's bit is above 90% of V_C and every other Q is below 10%, and unless every Q is below 10% after the release, after both idle edges and after the reset.
The delays, slews and energies are reported and not gated.

The figures below come from ``make sipo-shift`` (``python -m ugvale shift``) at commit 8834257, which also writes them to build/shift/report.txt.
Delays run from CLK or RESET_B at the array's pin to Q at 50% of V_C, and slews from 20% to 80%.

.. list-table::
   :header-rows: 1

   * - figure
     - Q0
     - Q1
     - Q2
     - Q3
     - Q4
   * - CLK to Q rise at the bit's edge (ps)
     - 2497
     - 2499
     - 2498
     - 2503
     - 2424
   * - Q rise slew (ps)
     - 828
     - 829
     - 829
     - 836
     - 677
   * - CLK to Q fall at the next edge (ps)
     - 2169
     - 2168
     - 2168
     - 2172
     - none
   * - Q fall slew (ps)
     - 610
     - 610
     - 610
     - 616
     - none

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - RESET_B to Q4 fall
     - 1517 ps, slew 464 ps
   * - CLK rise slew at the array's pin
     - 793 ps
   * - lowest RESET_B between release and reset
     - 0.611 V
   * - energy of an idle clock cycle (array and clock buffer)
     - 64.3 fJ (47.2 fJ and 17.1 fJ)
   * - energy of a shift cycle
     - 85.3 to 95.1 fJ

Q4 drives only its four inverters, while Q0 to Q3 also carry the next bit's D and the link track, and Q4 rises about 75 ps sooner with a sharper edge.
The clock-to-Q delays lie above the 1735 ps (rise) and 1392 ps (fall) of the kit comparison in the characterisation note, which drives one flip-flop's CLK through ug_bufclk_1 and loads Q with four flip-flops.
Here a single ug_bufclk_1 drives the CLK spine and all five clock pins, and the CLK edge at the array has a 793 ps slew.
The CLK and RESET_B spines run side by side on Metal3, and the extraction gives 7.4 fF between them.
RESET_B is lowest (0.611 V, 39 mV below V_C) at 36.05 ns, just after the falling clock edge of the second idle cycle, while its own ug_bufclk_1 holds it high.

An energy window opens 1 ns ahead of its cycle's rising edge and holds that edge and the falling edge after it.
It takes the charge of the array's own supply and of the clock buffer's.
The second idle cycle (66.6 fJ) also holds D's rising edge, so the first idle cycle is the one taken as clock energy.

tests/crosscheck/test_sipo_shift.py runs the same bench again, asserts the shift and sets the first idle cycle against a hand figure.
That figure is C V² of the clock nets: 45.0 fF of extracted wiring on CLK, on the two inner clock phases of each bit and on the clock buffer's inner node, and 58.4 um of gates on those nets at 1.60 fF/um.
The gate figure is ug_inv_1's input capacitance in the committed tt Liberty, less its own extracted wiring on A, divided by its gate width.
The hand figure is 58.5 fJ, and the run's 64.3 fJ lies 10% above it.
Drain junctions and crowbar current are not in the hand figure, and the test allows 30%, so a factor of 2 fails it.

Open points
-----------

- The slot gates of ug_prbs7, the macro ports (D[i] and SO of ug_piso8, SI, Q[7:0] of ug_sipo8, Q of ug_prbs7) and bit 0's D in ug_prbs7 are wired by the tiler, and their tracks are not in the template yet. The drop check does not see them.
- The drop check takes the Via1 spacing and the Metal2 spacing as straight-line distances, as the kit's deck measures them. It does not check Metal2 density (Mn.j), which is a property of the whole chip.
- Only the SIPO proof array has been drawn from this template. The PISO and PRBS slices have not been through DRC and LVS.
