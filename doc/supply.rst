Supply, gate length and widths
==============================

We choose the library's supply V_C, one gate length for every device and the width pairs of the test circuits by the technology exploration of *Cell Library Design for Ultra-Low Power Internet-of-Things Applications*, section III.B.
The paper's 130 nm widths and supplies are context only.
``make explore`` runs ``ugvale explore``, which reads params/explore.toml and the rooms in params/canvas.toml and writes params/sizing.toml.
Every later step reads params/sizing.toml.

Test circuits
-------------

The test circuits are INV, NAND2 and NOR2 on the kit's sg13_lv_nmos and sg13_lv_pmos models (benches/explore/).
Each input of the device under test is driven by a copy of the same gate, and its output carries four copies (fanout of 4), each loaded on one input with the other input at its non-controlling level.
The device under test has its own supply source, so its energy is read alone.

- Delay is taken from the device's input to its output at 50% of the supply, for every input and both output edges.
- Energy per transition is the charge drawn from the device's supply over the phase that follows an input edge, times the supply.
  The supply current of the settled state at the end of that phase, times the phase length, is subtracted as leakage.
- A phase counts only when every output (the device's and its drivers') moves less than 1% of the supply over the last fifth of the phase.
  The phase length starts from the delay found one grid point higher and grows eightfold, at most six times, until that holds.
  A phase longer than 40 delays is run again at 20 delays, because a long phase coarsens the time step.
- An output that settles more than 10% from its rail, or never settles, marks the gate as not working at that point.

tests/test_explore_energy.py holds the rise plus fall energy of each input at tt and the widths of params/sizing.toml within 35% of C V², where C is taken by hand from the kit's model cards: the four loads' gates with the whole oxide over the effective length, and the device's own drain junctions at zero bias and gate-drain overlaps. That C is an upper figure, and at 6b428dd the simulation lay 12 to 22% below it.

The sweep sizes follow the usual first sizing, series stacks doubled against the inverter:

.. list-table::
   :header-rows: 1

   * - test circuit
     - NMOS (um)
     - PMOS (um)
   * - INV
     - 0.78
     - 1.10
   * - NAND2
     - 1.56
     - 1.10
   * - NOR2
     - 0.78
     - 2.20

Register path
-------------

A gate delay does not predict a register-to-register path, so the sweep also times the path sg13g2_dfrbp_1, sg13g2_mux2_1, sg13g2_dfrbp_1 (benches/explore/path.sp).
Both registers take their clocks through an sg13g2_buf_1 each, so they see equal slews and no skew.
The path delay is the shortest launch-to-capture separation at which the capturing register still takes the new bit with its clock to Q no more than 10% above its value far from setup.
That is CLK to Q plus MUX2 plus setup.
It is found by a bracket and ten bisection steps for each data edge, and the worse edge counts.
The gate-length step runs the kit's netlists of the three cells with every 130 nm gate set to the candidate length.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
   * - tt
     - tt
     - V_C
     - 25 °C
   * - ss
     - ss
     - 0.9 V_C
     - the slower of −40 °C and 125 °C by the register path
   * - ff
     - ff
     - 1.1 V_C
     - the faster of −40 °C and 125 °C by the register path

Supply rule
-----------

The rule was fixed before any sweep figure was read.

- The grid runs from 1.2 V down in 50 mV steps, and the sweep stops at the first point at which a test circuit stops working at the slow corner (ss process at 0.9 times the grid point, both temperatures), or at 0.10 V.
  The lowest point at which all of them work is the functional floor.
- V_C is the lowest grid point that lies at least 100 mV above the functional floor and at which the register path at the slow corner, the worse of both temperatures, is at most 50 ns (half the period of a 10 MHz bit clock).
  A path of 50.4 ns therefore moves V_C up one point.
- Where params/explore.toml sets a path floor (``vdd_v`` of ``[path_floor]``, the lowest supply at which our own extracted register path meets the budget), V_C is raised to it.
  The table also holds the row height, rail width and test-circuit widths that the path was measured on, and ``ugvale explore`` and its CI check stop before any run where one of them differs from params/canvas.toml or params/sizing.toml by more than half the 5 nm grid.
- A grid point on the way up with no path figure stops the exploration with an error.

Gate length and widths
----------------------

At V_C the gate length steps through 0.13, 0.15, 0.18, 0.20, 0.23 and 0.26 um.
For each length and test circuit we take the worst energy times the worst delay at tt, divide it by the same product at 0.13 um, and average over the three circuits.
The length with the smallest average wins among those at which the slow-corner register path still meets 50 ns.

The widths are searched at V_C, tt and the chosen length for each test circuit.

- Both devices start at the drawable minimum of params/canvas.toml (0.78 um).
- The PMOS is widened in steps of 0.05 um until the worst rise and the worst fall delays agree within ±10% (rise over fall from 0.90 to 1.10).
- Where the PMOS reaches its bound first, the NMOS is raised 10% and the PMOS starts again from the bottom.
  Where the rise is already more than 10% faster than the fall, a wider PMOS cannot help, so the NMOS is raised at once.
- The drawable widths come only from the rooms in params/canvas.toml.
  A pair may use the tightest room of every central cell that sizes devices from it.
  Where every such cell can draw its devices as two fingers, the pair may also use two fingers of the minimum up to that room each.
- flexcell's drive fingers both devices of a transistor column together, so a pair takes one finger count for both devices.
  An NMOS that outgrows one room steps over the gap to two fingers of the minimum, and the PMOS restarts from two fingers of the minimum.
- The search stops after 60 measured pairs, or when the NMOS leaves the drawable set.
  It then writes the best-balanced pair that it measured with its ratio, and the miss is listed on signoff/pending.

The INV pair sizes ug_inv_1, both stages of ug_bufclk_1 and the inverting stages of ug_dfrq_1, ug_mux2_1 and ug_xor2_1.
The NAND2 and NOR2 pairs size the series stacks of the last three.
None of these inner devices can be fingered, so every pair is held to one device of the tightest room, the flip-flop's and the XOR2's 1.08 um on the 4.62 um row (Row canvas note).

Results
-------

The figures below come from ``make explore`` at revision e267d20 on the rooms of the tapless canvas (1815 ngspice runs in 1129 s on 8 cores, shared with a canvas study), and the tables that follow this section are written by that run.
The sweep and the length step do not depend on the rooms, and gave the same figures as the run on the first canvas.

- Every test circuit still works at the slow corner at 0.20 V (ss at 0.18 V), so the floor margin would allow V_C from 0.30 V up.
  The register path sets V_C instead.
  At the ss corner and −40 °C it takes 32.2 ns at 0.65 V (ss at 0.585 V) and 94.5 ns at 0.60 V, so V_C = 0.65 V.
- −40 °C is the slower temperature at every grid point, up to 1.2 V, where the two differ by 2.5%.
  The ss corner is therefore at −40 °C (32.2 ns against 7.0 ns at 125 °C), and the ff corner at 125 °C (1.07 ns against 1.60 ns at −40 °C).
- At V_C and tt the inverter at the sweep sizes takes 7.23 fJ a transition and 287 ps, against 26.7 fJ and 49.1 ps at 1.2 V.
- The energy-delay product rises with every step of gate length (1.21 times at 0.15 um, 3.00 times at 0.26 um), so L = 0.13 um.
  Note that the kit's register path at ss and −40 °C gets faster with longer gates (32.2 ns at 0.13 um, 11.5 ns at 0.26 um), so a longer gate would pass the path budget at a lower supply.
  The flow fixes V_C before the length, and we keep that order.
- INV balances at 0.78 um NMOS and 0.88 um PMOS (rise over fall 1.089) after three steps.
- NAND2 balances at 1.04 um NMOS and 0.78 um PMOS (rise over fall 0.9245) after four steps.
  It is faster rising than falling even with its PMOS at the minimum, so the NMOS steps up, and 1.04 um is the fourth step, which the room of 1.08 um admits.
  On the first canvas, with 0.90 um of room, it stopped at 0.86 um (ratio 0.846).
- NOR2 does not balance.
  Its PMOS can reach only 1.08 um, where the ratio is 1.421, and the search stopped when the NMOS left the drawable set, with its best pair at 0.78 um and 1.08 um.
  The miss is listed on signoff/pending.

Our own register path
---------------------

The kit's path chooses V_C, but our cells must meet the same budget.
benches/path_dff_mux2.sp times ug_dfrq_1, ug_mux2_1 (A0 to X, S low, as in the PISO shift path) and ug_dfrq_1 on the netlists that ``signoff`` extracts, with both clocks through ug_bufclk_1 and the capturing register loaded by a MUX2 input.
The path delay has the same definition as the kit's, and the deck finds it by itself in its ``.control`` loop.
A reference run far from setup gives the launch CLK to Q and the MUX2 delay, the bracket runs from their sum (which must miss the push-out) to three times it (which must meet it), and ten bisection steps follow.
Where the bracket does not hold, the deck prints no path figure, so the spec row fails instead of taking the bracket's edge.
tests/test_path_bench.py runs the deck with a capturing register whose Q is still rising, or still falling, by 3.6% of the supply between the two reads at the end of the window, and neither is counted as a capture.
The spec row ``path_dff_mux2`` in signoff/ugvale.toml holds the path to 50 ns at tt, ss and ff.

In ``signoff run signoff/ugvale.toml`` at 52e2fd2, on the cells of the 4.62 um canvas, the path took 3.23 ns at tt, 27.96 ns at ss and 1.05 ns at ff.
At ss the slower edge is now the data falling, with 10.75 ns of CLK to Q in the bench, 7.84 ns of MUX2 and 9.37 ns of setup, 22.0 ns (44%) inside the budget, and faster than the kit's path at the same point (32.2 ns), so the path floor stays unset and V_C stays at 0.65 V.
On the first canvas, at ca62859, the path took 28.98 ns at ss with the data rising.

``make crosscheck`` measures the three parts apart at ss, each in a deck of its own (tests/crosscheck/test_path_parts.py).
The flip-flop's CLK to Q is timed into a MUX2 input, the MUX2 is driven by a ramp with the flip-flop's output slew into a flip-flop's D, and the setup of a lone flip-flop is bisected with D driven by a ramp with the MUX2's output slew.
At 52e2fd2 the parts add up to 25.29 ns with the data rising and 26.92 ns with it falling, against the bench's 26.93 and 27.96 ns, within the test's 10%.
The launch CLK to Q of each edge agrees within 0.1% (13.68 against 13.67 ns rising, 10.02 against 10.02 ns falling), and the two edges differ by 27%, so a swapped edge fails.
The MUX2 alone is 12% faster rising than in the path, because a straight ramp is not the flip-flop's real output edge.

Two figures that ``signoff`` does not simulate are compared with another calculation in tests/test_explore_spice.py.
The rising-output energy of the inverter into a 20 fF capacitor is 9.81 fJ, 3.2% above C V² = 9.51 fJ with 22.5 fF of capacitance (20 fF, and 2.5 fF of the inverter's own junction and overlap capacitance taken from the kit's model cards), while the falling edge draws almost nothing from the supply.
The inverter's fanout-of-4 delay at V_C is 287.2 ps rising and falling in the bench, and 287.4 ps in a second deck written apart from it.

CI re-runs the sweep at 0.60, 0.65 and 0.70 V and the width search at 0.65 V (``make explore-check``, 317 ngspice runs in about 130 s on 8 cores), fails when params/sizing.toml would differ, and picks once more with a path floor of 0.70 V, which must win.

.. image:: supply_sweep.png

.. include:: supply_figures.rst
