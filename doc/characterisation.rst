Characterisation
================

Every cell's Liberty comes from ugvale's own ngspice runs on the netlist that ``signoff extract`` writes for it (build/extracted/CELL.spice), with the kit's sg13_lv_nmos and sg13_lv_pmos models, the corner's ``cornerMOSlv.lib`` section and the kit's .spiceinit.
``make lib`` extracts the cells and runs ``ugvale characterise``, which writes build/lib/ugvale_tt.lib, ugvale_ss.lib and ugvale_ff.lib, and ``make update-views`` copies them to lib/.
The corners are those of params/sizing.toml: tt at 0.65 V and 25 °C, ss at 0.585 V and −40 °C, ff at 0.715 V and 125 °C.

Method
------

Each input of each arc is driven by the configuration's driver edge (Driver edge, below), scaled so that its 20% to 80% time is the slew index and mirrored for a falling input.
This holds for the table decks and their side states, the register's windows, its constraint searches and its pulse widths.
Delays are taken at 50% of the supply on input and output, and slews from 20% to 80%.
The library header states the thresholds, the driver and the energy definition.

One deck sweeps a whole table of one arc in a ``.control`` loop, so the models load once.
At every grid point the input rises and then falls, so one transient gives both output edges.
Each edge has a window of the whole input edge plus ``settle_ns`` plus ``settle_ns_per_pf`` times the load (params/characterise.toml), and the output must end the window within 2% of the supply of its rail, or the run stops.

- Delay and slew tables are 5 by 5 in input slew and output load.
  Where a side input can take more than one sensitising level, every level is run and each grid point takes the delay and slew of the slowest level.
- Internal energy (``rise_power``, ``fall_power``) is the energy drawn from VDD over the window, less the settled supply current at the end of the window times the window, less C_load·V² on a rising output.
  Where there are several side states the energy is their mean.
- Pin capacitance is the charge that the input source delivers over a whole edge and its settling, divided by the supply, at the centre of the grid (the largest over the arcs and side states of the pin).
- Leakage is taken at an operating point of every input state, as the power of every source (the supply and each input).
  ``cell_leakage_power`` is the mean over the states.

Output slews at the largest load must stay inside the slew index, so that a cell driving another stays inside its tables, and the characteriser stops when one does not.
The slowest output of the library is the rising X of ug_xor2_1, whose last stage is the two-high complex gate itself with no output inverter.
On the ramp its largest rise transition was 2.20 ns at tt against an index that ended at 2.5 ns, 17.7 ns at ss against 20 ns and 0.84 ns at ff against 1.0 ns.
The driver edge's tail lengthens the output edges of slow inputs, and on it the characteriser stopped at tt on ug_xor2_1 (2.885 ns against 2.5 ns) and at ss on ug_inv_1 (32.4 ns at 28 ns and 40 fF), so the indices now end at 3.5 ns at tt and 48 ns at ss.
At ss the inverter's output slew at 40 fF stays above its input slew up to about 40 ns on the driver edge (24.1 ns at 20 ns, 40.3 ns at 40 ns, 48.2 ns at 60 ns, one-off runs of the inverter's table deck), where a straight ramp gives 8.9 ns, so the index must pass that point.
In ``make lib`` at 807f48a the largest rise transition is ug_xor2_1's, 3.02 ns at tt, 41.2 ns at ss and 0.96 ns at ff.

The ss window settles for 15 ns, not 6 ns.
The falling output of ug_mux2_1 from A1 (A0 low, S high) goes through the two series PMOS of the NOR2 pair onto X_N and then the output inverter, and took 6.5 ns at 0.5 fF, so with 6 ns it ended the window at 0.19 V and the run stopped.

Driver edge
-----------

Each configuration has one driver edge, the shape that every input of its decks follows and that ``signoff`` takes as ``[models] waveform``.
It is the output of ug_inv_1 at a fanout of 4, simulated on the extracted netlists: ug_inv_1 is driven by another ug_inv_1 from a ramp of the grid's middle slew and loaded by the A pins of four more, at every corner of the configuration, and its rising and its falling output are the candidates.
The configurations are ugvale (tt, ss and ff at V_C), glue_typ (the kit's typical corner at 1.2 V) and glue (tt at V_C).

Each candidate is stored rising, in units of its own 20% to 80% time.
Its tails are cut at 0.5% and 99.5% of the swing, the part between is stretched to the full swing, and it is reduced to at most 40 points that stay within 0.2% of the swing of the stretched edge, with the 20% and 80% points kept as vertices so that the unit is exact.
Against the simulated edge the stored points then lie within 0.50% to 0.64% of the swing, and each edge needs 15 to 20 points.

The residual of a candidate at corner k is the largest relative difference in delay or output slew of ug_inv_1 between a run driven by the candidate and a run driven by corner k's own edge of the input's direction (its rising edge for a rising input, its falling edge for a falling one).
Both runs cover the four corners of corner k's grid (smallest and largest slew by smallest and largest load) and both input directions.
The candidate with the smallest worst residual over the configuration's corners is written to params/characterise.toml as ``[edge.NAME]`` and to signoff/edges/NAME.toml.
``make edge`` runs ``python -m ugvale edge``, which prints every candidate's residual at every corner and keeps the table in build/edge/residuals.txt.

Chosen edges from ``python -m ugvale edge`` on the grids of 807f48a (27 simulations on 3 workers, 56 s):

============  ===================  ==========  ======  =======================================
config        taken at             fanout      points  residual
============  ===================  ==========  ======  =======================================
ugvale        ss, falling output   14.16 fF    17      tt 25.16%, ss 23.06%, ff 23.12%
glue_typ      typ, rising output   15.31 fF    20      typ 10.76%
glue          tt, rising output    14.66 fF    17      tt 13.38%
============  ===================  ==========  ======  =======================================

Every candidate of the ugvale configuration in the same run (worst residual in percent at tt, ss and ff):

==========  =====  =====  =====
candidate   tt     ss     ff
==========  =====  =====  =====
tt rise     11.10  99.58  18.64
tt fall     12.99  62.54  14.09
ss rise     24.12  26.65  22.13
ss fall     25.16  23.06  23.12
ff rise     53.77  65.27   4.12
ff fall     37.69  65.54   4.91
==========  =====  =====  =====

The edge follows the grid, since the source ramp takes the grid's middle slew and the residual is taken at the grid's corners, and the grid's last slew follows the edge.
The first run, on the ss grid ending at 20 ns, chose the same ss falling edge, and a run with the ss grid ending at 28 ns chose the ss rising edge (worst 24.69%).

The fanout is the charge that the four A pins took over the chosen edge, divided by the supply.
Every residual is above 5%, so each corner is a row in signoff/pending.
The worst entry is always at the largest slew and the smallest load, where the receiving inverter switches while its input crosses its own threshold slowly.
A fanout-of-4 edge flattens there, because the four receivers pass the same threshold and their Miller charge holds the node: at ss the falling edge takes 1.5 units to go from 87% to 94% of the swing.
The receiver's delay and output slew follow the length of that flat part, and it differs between the rising and the falling edge of one corner, so no single shape reaches 5%.
At ss at 20 ns and 0.5 fF the tt edge gives ug_inv_1 an output slew of 7.67 ns against 3.84 ns with the ss falling edge (99.58% worst), and either ss edge set against ss's edge of the other direction still differs by 16.97% (falling) and 23.96% (rising).

The cross-check of review row R4-1 (tests/crosscheck/test_driver_edge.py) drives ug_inv_1's A (at 0.5 fF) and ug_dfrq_1's CLK (Q at 2 fF) from a chain of two ug_inv_1 with 17 fF more on the net, so that the chain's slew lies near the fourth slew index at every corner.
It compares each delay with the Liberty at the chain's measured slew and load, and beside it prints a run of the cell alone on the ugvale driver edge and on the straight ramp at that slew.
The tolerance is 5%, the bound that ``signoff``'s arcs check allows between a Liberty entry and its own simulation.
Figures from ``pytest tests/crosscheck/test_driver_edge.py`` on the Liberty of d865c5d, which is characterised on the ugvale driver edge, as the worst difference from the chain over the four delays:

======  ===========  ===============  ===============  ===========================
corner  chain slew   Liberty          edge, run alone  ramp, run alone
======  ===========  ===============  ===============  ===========================
tt      0.730 ns     +5.4%            +5.6%            −12.9%
ss      5.216 ns     +18.9%           +25.1%           −20.4%
ff      0.294 ns     −3.3%            +1.6%            −7.9%
======  ===========  ===============  ===============  ===========================

The Liberty passes at ff and misses at tt (ug_dfrq_1 cell_fall, +5.4%) and at ss (+6.4% to +18.9%), and the ramp misses at every corner, on the other side.
The chain's own edge therefore lies between the ramp and the fanout-of-4 edge in its effect on the receivers, and one shape a configuration cannot follow the receivers' share of a net's load.
With the tt edge swapped in at ss the four delays move by +12.8% to +49.8%, so the test catches that copy, but only a tolerance above 20% would also pass the chosen edge.
Both misses are listed in signoff/pending, and the test marks them as expected failures.

Registers
---------

ug_dfrq_1 is characterised by the same command on its extracted netlist, with decks of its own (ugvale/characterise/register.py and constraints.py).
Every run starts from RESET_B low, so the stored bit is known, and brings the register to each test's start state with clock and data edges of the corner's fastest slew.

- CLK to Q delay and slew are 5 by 5 tables of clock slew and Q load.
  One transient at each grid point stores 1 and then 0, and runs clock edges with D equal to Q, which store nothing.
  Each window lasts the whole clock edge plus ``register_settle_ns`` plus ``settle_ns_per_pf`` times the load (2.5 ns at tt, 20 ns at ss, 0.8 ns at ff), and Q must end it within 2% of the supply of its rail.
- RESET_B to Q is the ``clear`` arc, a 5 by 5 table of reset slew and load, run with a stored 1 at all four levels of CLK and D, each grid point taking the slowest.
- Setup and hold for both data edges, recovery and removal of RESET_B are 3 by 3 tables of the constrained and the clock slew, at the first, middle and last points of the slew index.
  Minimum pulse widths of CLK high, CLK low and RESET_B low are tables of three points of their own slew; the RESET_B pulse is run with CLK low and with CLK high, and each point takes the wider.
- A constraint is the least margin at which the clock-to-Q delay stays within 10% of its delay at a wide margin (the settle time plus the constrained edge and the part of the clock edge after its 50% point), and Q ends at the stored value.
  A slow clock edge on the driver edge stores D, and lets Q reach its rail, well after its 50% crossing, so the margin must reach past the clock edge's tail (in lib/ugvale_ss.lib at 48 ns clock slew and 0.14 ns D slew, setup of D rising is −35.4 ns and hold +43.8 ns).
  Removal is the least margin at which Q stays within 10% of the supply of its cleared level.
  The library header states both criteria.
- Internal energy of Q from CLK is that of the capturing clock edge less the energy of the same edge with D equal to Q, and pin CLK carries that clock-only energy, so a tool that adds the clock pin's energy on every edge does not count it twice.
  The clear arc and pin RESET_B are split the same way, and pin D carries the energy of D's edges with CLK low and with CLK high, under ``when`` conditions.
- Leakage is taken for each of the twelve reachable states of D, CLK, RESET_B and the stored bit (RESET_B low holds the bit at 0), each state a copy of the cell in one deck with a nodeset on its latch nodes, and each operating point checked to hold its bit.

Each constraint table is one deck whose ``.control`` loop runs every point in turn.
A point first runs its reference at the wide margin, which sets the criterion, and then a bracket of half a reference delay either side of its seed, the previous point of its row or, for the first of a row, the first of the row before.
A bracket whose low end still works or whose high end still fails is doubled on that side, at most four times and never past the wide margin, and a search that finds no crossing stops the characterisation with the point and the reason.
Bisection then runs until the bracket is a thousandth of the reference delay wide, at most 16 steps, and the table takes the bracket's working end.
The largest time step is a fiftieth of the register settle time, about a thirtieth of the clock-to-Q delay at each corner.

Figures of ug_dfrq_1 from ``ugvale characterise`` at 52e2fd2, on the straight ramp and the 4.62 um canvas, at the middle slew of each corner and 6 fF, in ns (constraints at the middle slew of both pins). They have not been taken again from the Liberty on the driver edge, whose grids and inputs differ:

.. list-table::
   :header-rows: 1

   * - corner
     - CLK to Q rise, fall
     - RESET_B to Q
     - setup D rise, fall
     - hold D rise, fall
     - recovery, removal
     - width CLK high, low, RESET_B low
     - leakage (pW)
   * - tt, 0.18 ns
     - 1.574, 1.244
     - 1.439
     - 0.766, 1.049
     - 0.161, −0.458
     - −0.186, 0.647
     - 0.878, 1.409, 1.103
     - 98.7
   * - ss, 1.2 ns
     - 13.32, 10.10
     - 12.29
     - 6.06, 9.29
     - 1.52, −3.22
     - −1.56, 5.70
     - 8.66, 11.27, 9.78
     - 0.80
   * - ff, 0.07 ns
     - 0.511, 0.404
     - 0.453
     - 0.253, 0.350
     - 0.006, −0.162
     - −0.063, 0.197
     - 0.280, 0.458, 0.333
     - 38,200

Pin capacitances at tt are 3.54 fF on D, 4.34 fF on CLK and 7.09 fF on RESET_B.
RESET_B drives the two NAND stacks of the master and the slave, so it is the heaviest pin.
The CLK low width is the longest of the widths, because the master must take D through its clocked inverter while CLK is low.
The CLK high width is shorter than the clock-to-Q delay, since the slave's node S must pass its loop's threshold before CLK falls, and Q comes an inverter later.
The area is 44.352 um² against 48.989 um² for the kit's sg13g2_dfrbpq_1 (0.91 times), from the two LEF and Liberty areas.
The kit flip-flop's clock to Q, setup, hold, energy and leakage at V_C are set beside ours in the kit comparison below; the kit's own Liberty is at 1.2 V and is not used.

Each corner takes 18 register decks: the clock table, four clear tables (one for each level of CLK and D), two D energy decks, one leakage deck and ten searches (six 3 by 3 tables, four pulse kinds of three points).

In ``signoff run signoff/ugvale.toml`` in the CI run at 5562fdb the arcs check simulated ug_dfrq_1 again at each corner and found every delay and slew within its 5% or 2 ps, the cell working just wide of each tabled setup, hold, recovery, removal and pulse width (5% over a positive figure) and disturbed 30% short of it, and the pin capacitances, energies and leakage within its factor of 1.35.
It noted that it compared leakage only in the states that its own operating point keeps, since a DC operating point can lose a latch's stored bit.
Its energy item for pin Q at tt, 20 ps and 0.5 fF prints 13.7 fJ from the supplies over the two capturing edges beside our 5.98 fJ for Q's rise and fall, and passes it; the clock-only energy of a rising CLK edge on pin CLK, 3.84 fJ, twice over, makes up the difference (5.98 + 7.69 = 13.67 fJ).

Grids
-----

The loads run from 0.5 fF to 40 fF at every corner.
An inverter input is 3.5 fF, so 6 fF stands for a fanout of about two and 40 fF for a long net with several loads.
The slews follow each corner's speed, so that the smallest sits below the fastest output slew of the corner and the largest just above the slowest.

.. list-table::
   :header-rows: 1

   * - corner
     - input slew (ns)
     - output load (pF)
   * - tt
     - 0.02, 0.07, 0.22, 0.75, 3.5
     - 0.0005, 0.002, 0.006, 0.016, 0.04
   * - ss
     - 0.14, 0.6, 2.4, 10, 48
     - 0.0005, 0.002, 0.006, 0.016, 0.04
   * - ff
     - 0.008, 0.028, 0.09, 0.3, 1.0
     - 0.0005, 0.002, 0.006, 0.016, 0.04

Points are spaced about threefold, closer where the delay bends at small slews and loads.
``signoff``'s arcs check simulates one grid point of each table again, and every point where it finds a sharp bend.
In the CI run at 82dcba8 the bends it found lay on the second to fourth slew points at the smallest loads, and every item was within its 5% or 2 ps.

The Verilog models (verilog/ugvale.v) take their ``specify`` delays from the tt tables at the nominal point of params/characterise.toml, 0.18 ns and 6 fF.
The flip-flop's model takes its CLK to Q and RESET_B to Q paths there, and its ``$setuphold`` for each data edge, ``$recrem`` and ``$width`` checks from the constraint tables with both pins at 0.18 ns, with delayed signals as the kit's models have them and a notifier that sets Q to x.
Icarus 13 reads timing checks without running them (it warns "Timing checks are not supported"), so under ``__ICARUS__`` the model checks the same limits in procedural code and toggles the same notifier.
That code is compiled only when ``UGVALE_TIMING`` is defined, which a timing simulation sets beside ``-gspecify``, because with zero delays Q of one flip-flop moves in the time step of the clock edge and the next flip-flop's hold check would set it to x.
A unit test runs the committed model in Icarus with D rising half its setup before CLK, which gives x, and one and a half setups before, which stores 1.
Another runs two flip-flops in a row without delays and finds the bit shifted with no x at any clock edge, while a copy with the guard taken out gives x, and the same bench with the guard and ``-gspecify`` gives x for a D edge half a setup before CLK.
Two more read the committed tt library: Yosys's ``dfflibmap`` maps a register with an asynchronous active-low clear onto ug_dfrq_1, and OpenSTA times two flip-flops in a row as edge-triggered registers with a setup check equal to the table's entry at the slews it reports, and a recovery check on RESET_B.

Kit cells
---------

sg13g2_inv_1 and sg13g2_buf_1 are characterised by the same code (``make glue``) on the netlists that ``signoff extract`` writes from the kit's layouts (``parasitics = "c"``).
They are signed off in two configurations, because each supply needs a driver edge of its own and ``signoff`` takes one edge a configuration:

- signoff/glue_typ.toml holds the kit's typical corner (tt, 1.2 V, 25 °C) on the kit's own 7 by 7 index, and ``signoff``'s reference check compares our tables with the kit's there.
- signoff/glue.toml holds tt at V_C on a 7 by 7 grid of its own, with no kit table to compare (``unlike_kit``).

The reference check bounds the median error over both cells at 10% for extracted netlists, and that pooled figure hides its worst member.
``make reference``, which ``make check`` runs after ``signoff``, therefore reads ``signoff``'s table of every compared entry (build/signoff/glue_typ/models/reference.typ.csv) and prints each cell's median and worst error beside the pooled median.
The error of an entry is our figure less the kit's, over the kit's, and a median is taken over the absolute errors as ``signoff`` takes it.
Our aim is a median of 2% or less on each cell.

The figures below are from ``signoff run signoff/glue_typ.toml`` and ``make reference`` on the glue libraries of d865c5d, driven by the glue_typ edge (ug_inv_1's rising edge at typ), beside those of a906d97 on the straight ramp.

.. list-table::
   :header-rows: 1

   * - kit cell
     - entries
     - median, driver edge
     - worst entry, driver edge
     - median, ramp
     - worst entry, ramp
   * - sg13g2_inv_1
     - 196
     - 4.28%
     - +45.97%, fall_transition at 0.0966 ns and 1 fF
     - 5.35%
     - −18.65%, fall_transition at 1.263 ns and 180 fF
   * - sg13g2_buf_1
     - 196
     - 1.25%
     - +31.85%, fall_transition at 0.3294 ns and 1 fF
     - 1.30%
     - −7.85%, cell_rise at 0.0186 ns and 1 fF
   * - both, pooled
     - 392
     - 2.13%
     -
     - 1.88%
     -

On the driver edge sg13g2_inv_1 still misses the aim by a factor of two, and it is a row in signoff/pending, while sg13g2_buf_1 meets it.
The edge moved the inverter's worst entries from the largest slews and loads to the smallest load, where the output edge of a lightly loaded cell follows the tail of its input.
In the review run behind R4-1 a kit inverter's own output edge, scaled the same way, gave the inverter a median of 0.54%, so the figure follows the choice of edge.

At V_C a 5 by 5 grid failed ``signoff``'s check between grid points, with the rise transition of sg13g2_inv_1 5.5% off at 340 ps and 4 fF, so the grid there is 7 by 7 as well.
The comparison below comes from an ngspice bench of its own (``make kit-compare``), not from these tables.

.. include:: kit_comparison.rst

Our cells stand on a 4.62 um row against the kit's 3.78 um, which sets their area.
flexcell draws each pin as a Metal1 column over the whole device region beside the output's, so ug_inv_1 presents 25% more input capacitance than sg13g2_inv_1 with 11% less gate width.
The lower row has not reduced it (3.52 fF on the first canvas, a 5.46 um row with flexcell's taps, and 3.66 fF now). The kit comparison gives each pin's capacitance beside the kit's.

Cross-checks
------------

``signoff`` compares pin capacitance, leakage and energy only within a factor of 1.35, so ``make crosscheck`` (tests/crosscheck) compares one figure of each on ug_inv_1 at tt with a second simulation or a hand calculation.
The figures below are from ``make crosscheck`` at 82dcba8.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - second simulation or hand calculation
     - bound
   * - pin capacitance of A
     - 3.518 fF
     - 3.522 fF, charge of a step through 20 kΩ
     - 5%
   * - leakage, A low
     - 7.859 pW
     - 8.095 pW, operating point of the two devices alone
     - 10%
   * - leakage, A high
     - 14.900 pW
     - 14.969 pW, the same
     - 10%
   * - supply energy of a rising output, 20 ps and 40 fF
     - 18.223 fJ (rise_power plus C_L·V²)
     - 18.222 fJ by transient, against 16.9 fJ for the load alone by hand
     - 5% + 0.2 fJ, and the load's share to +15%
   * - supply energy of a falling output, the same point
     - −0.083 fJ
     - −0.083 fJ by transient
     - 5% + 0.2 fJ, and under 10% of C_L·V²

The two leakage states differ by a factor of 1.9, so a swapped state fails the bound, and a factor of 2 in the load's C·V² moves the rising figure by 8.5 fJ.

The flip-flop's constraints are compared at one point each with a transient written apart from the characteriser's decks (tests/crosscheck/test_constraints.py), with a time step of 5 ps, a tenth of the characteriser's at tt.
D or RESET_B arrives 5% of the tabled figure wider and 5% narrower than it, and the wider run must keep the clock-to-Q delay within 10% of a reference run at a 3 ns margin while the narrower run must not.
Each point is one where the figure is far from zero, so that 5% of it spans many bisection steps.
The figures are from ``make crosscheck`` in the CI run at 5562fdb, at tt.

.. list-table::
   :header-rows: 1

   * - check, slews (constrained, CLK)
     - table
     - reference CLK to Q, limit
     - at 105%
     - at 95%
   * - setup, D rising (0.02, 0.02 ns)
     - 0.9554 ns
     - 1.4653 ns, 1.6118 ns
     - 1.5750 ns
     - 1.6531 ns
   * - hold, D rising (0.02, 1.4 ns)
     - 0.9406 ns
     - 1.9274 ns, 2.1201 ns
     - 2.0157 ns
     - 2.2611 ns
   * - recovery (1.4, 0.02 ns)
     - 0.6805 ns
     - 1.4647 ns, 1.6112 ns
     - 1.5876 ns
     - 1.6346 ns

Halving or doubling a setup, or a setup taken from the other data edge, moves it well past 5%: the falling-D setup at the same point is 1.090 ns, 14% over the rising one.

tests/crosscheck/test_register_power.py checks the flip-flop's leakage and its split of energy at tt by transients written apart from the characteriser.
Leakage is read from a run that stores a bit with a clock edge, sets D and CLK low and holds the state for 200 us, since the stack nodes between two off devices keep the charge of the last clock edge for microseconds: at 50 ns the supply still drew 3 nA, against 0.18 nA settled.
The energy of one capturing clock edge (slew 0.18 ns, 6 fF) is the supply energy over 10 ns less the settled current's share and C_L·V², 2.54 fJ by hand.
Figures from ``make crosscheck`` at 5ad6325:

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - transient
     - bound
   * - leakage, !D & !CLK & RESET_B & Q
     - 114.203 pW (operating point with a nodeset)
     - 116.204 pW
     - 10%
   * - leakage, !D & !CLK & RESET_B & !Q
     - 81.437 pW
     - 81.435 pW
     - 10%
   * - capturing a 1, beyond leakage and load
     - 3.276 fJ for Q plus 3.763 fJ for CLK, 7.039 fJ
     - 7.052 fJ
     - 5% + 0.2 fJ

The two stored bits differ by a factor of 1.40, so a state read with the other bit fails, and Q's energy alone or with the clock counted twice lies outside the bound.

The falling output returns a little charge to VDD, because the input's edge couples Y above the supply before it falls, so ``fall_power`` is slightly negative at fast slews.

Limits
------

- The pin capacitance of the whole edge lengthens the driving cell's delay, which is pessimistic for setup checks and optimistic for hold checks.
  A constant current into A finds 2.43 fF over the 20% to 80% band against 3.66 fF (make crosscheck at 52e2fd2, and 2.34 against 3.52 fF on the first canvas), and 2.44 fF against 3.66 fF once the Liberty is on the driver edge (the cross-checks on the Liberty of d865c5d), because most of the Miller charge of Y's edge arrives after A's edge.
  The case stays in tests/crosscheck as an expected failure and is listed as ``crosscheck:pin_capacitance_band`` in signoff/pending.
  ``signoff`` measures the whole edge, so the Liberty keeps that figure.
- ``rise_capacitance`` equals ``fall_capacitance`` by this definition, since the charge of a settled swing depends only on its two end states.
- ``signoff`` checks our own 5 by 5 tables only on grid points and bends, not between points.
  The kit inverter at V_C was 5.5% off between points on the same spacing, so interpolated delays and slews of our cells may be off by about as much.
- The flip-flop's constraints are taken at a Q load of 6 fF alone, and its CLK to Q tables with D settled long before the edge.
- The constraint tables hold for inputs of the driver edge's shape.
  With D and CLK driven by a lone ug_inv_1, the flip-flop needs a falling D held longer than the hold table gives at tt and ss, which is the unsafe side, and between grid points the 3 by 3 tables at ss can be nanoseconds off.
- The search assumes that a wider margin never fails where a narrower one works.
  It tests that at the two ends of each bracket only, so a response that turned back inside a bracket would not be seen.
- ``signoff`` compared the flip-flop's leakage only in the states that its operating point keeps, and our twelve states are each checked to hold their bit but have no second simulation.

Runs
----

Each table is one ngspice process with 25 transients, and each cell has one more process for the operating points of its input states.
The pool takes one worker for each core that the process may use (``os.sched_getaffinity``), with one thread a run.
At 74c13b8 the three cells took 11 decks and 212 simulations a corner, about 15 s each on 8 cores, and the two kit cells 102 simulations a corner.
ug_mux2_1 alone takes 7 decks a corner, two table decks for each of A0, A1 and S (one for each side state that lets the pin switch X) and one for its eight leakage states.
With ug_dfrq_1, in the CI run at 5562fdb, the four cells took 29 decks a corner, and tt four more that read each netlist before the long decks start, with 1,217, 1,213 and 1,210 simulations at tt, ss and ff in 74.2 s, 71.2 s and 77.9 s on 8 cores.
The register's searches count every transient they run, 13 to 16 a point, and make up 865 of tt's 1,217; its table decks count one a grid point.
The searches start first, because each runs 40 to 70 s alone and sets the corner's wall time.
.ci/run prints these counts and times for every corner beside the architecture's row of about 1,500 runs a corner, and doc/ci_times.rst keeps a measured run.
