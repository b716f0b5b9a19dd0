Characterisation
================

Every cell's Liberty comes from ugvale's own ngspice runs on the netlist that ``signoff extract`` writes for it (build/extracted/CELL.spice), with the kit's sg13_lv_nmos and sg13_lv_pmos models, the corner's ``cornerMOSlv.lib`` section and the kit's .spiceinit.
``make lib`` extracts the cells and runs ``ugvale characterise``, which writes build/lib/ugvale_tt.lib, ugvale_ss.lib and ugvale_ff.lib, and ``make update-views`` copies them to lib/.
The corners are those of params/sizing.toml: tt at 0.65 V and 25 °C, ss at 0.585 V and −40 °C, ff at 0.715 V and 125 °C.

Method
------

Each input of each arc is driven by a straight ramp from rail to rail, which takes the slew index divided by 0.6, so its 20% to 80% time is the index.
Delays are taken at 50% of the supply on input and output, and slews from 20% to 80%.
The library header states the thresholds, the driver and the energy definition.

One deck sweeps a whole table of one arc in a ``.control`` loop, so the models load once.
At every grid point the input rises and then falls, so one transient gives both output edges.
Each edge has a window of the input ramp plus ``settle_ns`` plus ``settle_ns_per_pf`` times the load (params/characterise.toml), and the output must end the window within 2% of the supply of its rail, or the run stops.

- Delay and slew tables are 5 by 5 in input slew and output load.
  Where a side input can take more than one sensitising level, every level is run and each grid point takes the delay and slew of the slowest level.
- Internal energy (``rise_power``, ``fall_power``) is the energy drawn from VDD over the window, less the settled supply current at the end of the window times the window, less C_load·V² on a rising output.
  Where there are several side states the energy is their mean.
- Pin capacitance is the charge that the input source delivers over a whole edge and its settling, divided by the supply, at the centre of the grid (the largest over the arcs and side states of the pin).
- Leakage is taken at an operating point of every input state, as the power of every source (the supply and each input).
  ``cell_leakage_power`` is the mean over the states.

Output slews at the largest load must stay inside the slew index, so that a cell driving another stays inside its tables, and the characteriser stops when one does not.
At 74c13b8 the largest output slew is 1.22 ns at tt against an index that ends at 1.4 ns, 9.26 ns at ss against 10 ns and 0.45 ns at ff against 0.55 ns, each from ug_mux2_1 but the last.

The ss window settles for 15 ns, not 6 ns.
The falling output of ug_mux2_1 from A1 (A0 low, S high) goes through the two series PMOS of the NOR2 pair onto X_N and then the output inverter, and took 6.5 ns at 0.5 fF, so with 6 ns it ended the window at 0.19 V and the run stopped.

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
     - 0.02, 0.06, 0.18, 0.5, 1.4
     - 0.0005, 0.002, 0.006, 0.016, 0.04
   * - ss
     - 0.14, 0.42, 1.2, 3.5, 10
     - 0.0005, 0.002, 0.006, 0.016, 0.04
   * - ff
     - 0.008, 0.024, 0.07, 0.2, 0.55
     - 0.0005, 0.002, 0.006, 0.016, 0.04

Points are spaced about threefold, closer where the delay bends at small slews and loads.
``signoff``'s arcs check simulates one grid point of each table again, and every point where it finds a sharp bend.
In the CI run at 82dcba8 the bends it found lay on the second to fourth slew points at the smallest loads, and every item was within its 5% or 2 ps.

The Verilog models (verilog/ugvale.v) take their ``specify`` delays from the tt tables at the nominal point of params/characterise.toml, 0.18 ns and 6 fF.

Kit cells
---------

sg13g2_inv_1 and sg13g2_buf_1 are characterised by the same code (``make glue``) on the netlists that ``signoff extract`` writes from the kit's layouts (``parasitics = "c"`` in signoff/glue.toml).
At the kit's typical corner (tt, 1.2 V, 25 °C) the grid is the kit's own 7 by 7 index, and ``signoff``'s reference check compares our tables with the kit's.
In ``signoff run signoff/glue.toml`` at 82dcba8 the median error over the 392 delay and slew entries was 1.88%, against the 10% bound for extracted netlists.
Our delays run 1% to 5% faster than the kit's by the median of each table, and the largest single difference is −18.7%, in the fall transition of sg13g2_inv_1.

At V_C the kit cells are characterised at tt on a 7 by 7 grid.
A 5 by 5 grid failed ``signoff``'s check between grid points there, with the rise transition of sg13g2_inv_1 5.5% off at 340 ps and 4 fF.
These tables give the kit's side of the comparison below, written by ``ugvale compare`` from lib/ugvale_tt.lib and lib/glue_tt.lib.

.. include:: kit_comparison.rst

Our cells stand on a 5.46 um row against the kit's 3.78 um, which sets their area.
The longer poly and Metal1 of the taller cell also add wiring capacitance on the input, so ug_inv_1 presents 21% more input capacitance than sg13g2_inv_1 with 11% less gate width.
The row height is revisited by the canvas study.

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

The falling output returns a little charge to VDD, because the input's edge couples Y above the supply before it falls, so ``fall_power`` is slightly negative at fast slews.

Limits
------

- The pin capacitance of the whole edge is pessimistic for the driving cell's timing.
  A constant current into A finds 2.34 fF over the 20% to 80% band against 3.52 fF, because most of the Miller charge of Y's edge arrives after A's edge.
  The case stays in tests/crosscheck as an expected failure and is listed as ``crosscheck:pin_capacitance_band`` in signoff/pending.
  ``signoff`` measures the whole edge, so the Liberty keeps that figure.
- ``rise_capacitance`` equals ``fall_capacitance`` by this definition, since the charge of a settled swing depends only on its two end states.
- ``signoff`` checks our own 5 by 5 tables only on grid points and bends, not between points.
  The kit inverter at V_C was 5.5% off between points on the same spacing, so interpolated delays and slews of our cells may be off by about as much.

Runs
----

Each table is one ngspice process with 25 transients, and each cell has one more process for the operating points of its input states.
The pool takes one worker for each core that the process may use (``os.sched_getaffinity``), with one thread a run.
At 74c13b8 the three cells took 11 decks and 212 simulations a corner, about 15 s each on 8 cores, and the two kit cells 102 simulations a corner.
ug_mux2_1 alone takes 7 decks a corner, two table decks for each of A0, A1 and S (one for each side state that lets the pin switch X) and one for its eight leakage states.
.ci/run prints these counts and times for every corner beside the architecture's row of about 1,500 runs a corner, and doc/ci_times.rst keeps a measured run.
