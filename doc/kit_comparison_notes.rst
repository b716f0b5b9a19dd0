Where ours lose
~~~~~~~~~~~~~~~

The kit cells are the anchors of the library, so we read every figure against them.
Ours lose on input capacitance, on rising delay and slew, and on switching energy, and they win on leakage and, for the two larger cells, on area.

- Area follows the row. Our row is 4.62 um against the kit's 3.78 um, so a cell as many sites wide as its kit counterpart is 1.22 times its area (the inverter, the buffer and the XOR2). ug_mux2_1 is 0.98 times sg13g2_mux2_1, and ug_dfrq_1 is 0.84 times sg13g2_dfrbp_1, which also has Q_N.
- Input capacitance is 1.25 to 1.86 times the kit's on every pin except A1 of the MUX2 and RESET_B of the flip-flop. The gate width behind a pin does not explain it: ug_inv_1 has 1.66 um of gate on A against sg13g2_inv_1's 1.86 um and still presents 1.25 times its capacitance. The extracted netlists put 1.00 fF of wiring capacitance on our A (0.39 fF of it to Y) against 0.36 fF on the kit's (0.07 fF to Y), and the charge from A to Y counts twice over a swing because Y moves the other way. This is the remark of the ugvale architecture (Leaf cells), that flexcell draws every pin as a Metal1 column over the whole device region beside the output's. The same count gives 1.47 fF against 0.42 fF on the buffer's A, 1.92 and 1.68 fF against 0.80 and 0.81 fF on A and B of the XOR2 (0.60 fF of A's to X), and 2.24 fF against 0.62 fF on S of the MUX2, which also has 3.78 um of gate against the kit's 3.13 um.
- Our FO4 load is heavier than the kit's for the same reason, because each cell drives four copies of its own pin. A part of every delay and slew ratio below comes from that load and not from the drive.
- The inverter is 1.39 times slower rising and 1.24 times falling at tt, with 0.88 um of PMOS against the kit's 1.12 um behind a 25% heavier load. Its rising slew is 1.97 times the kit's at tt and 1.51 times at ss.
- The buffer has the INV pair in both stages, while sg13g2_buf_1 has a smaller first stage (1.39 um of gate on A). Ours presents 1.75 times the input capacitance, is 1.21 to 1.31 times slower and takes 1.44 times the energy of both edges.
- The XOR2 loses 1.28 times on its rising delay and 1.14 times on its falling one at tt, both from the same arcs as the kit's (B with A low for the rise, A with B high for the fall). Neither XOR2 has an output inverter, so X is the node of a series stack in both. Ours puts four drains and 1.35 fF of wiring on X against the kit's three drains and 0.64 fF, and its inner inverters drive two stacks each, which makes its rising slew 1.69 times the kit's. It takes 1.5 times the rising energy and leaks 1.55 times as much at tt.
- The MUX2 is within 9% on delay, since the slowest arc of both runs from S through an inner node and an output inverter. Its rising slew is 1.89 times the kit's at tt, because its output inverter has the INV pair (0.88 um of PMOS) against the kit's 1.12 um, and its S pin carries 1.71 times the kit's capacitance.
- The flip-flop is 1.25 times slower from CLK to a rising Q and faster to a falling Q (0.90 at tt, 0.81 at ss). Its Q slews are 2.1 to 2.9 times the kit's, since its output inverter drives four of its own D pins of 3.57 fF, against four kit D pins of 1.97 fF. Its setup and hold are shorter than the kit's at both corners, and its hold for a falling D is negative, while the kit's turns positive at ss. The kit flip-flop's capacitance on D is small because D enters through 0.84 um of gate.
- Energy of both edges is 1.07 to 1.46 times the kit's. A rising output carries its FO4 load's CV², which is larger for our heavier pins. The falling energy of both inverters is near zero and changes sign, so it has no ratio.
- At tt the inverter, the buffer, the MUX2 and the flip-flop leak no more than 1.07 times the kit's cells. The XOR2 leaks 1.55 times the kit's at tt. At ss and −40 °C every cell leaks under 1 pW.

We have not measured where the rest of the extra pin charge goes, nor run the comparison at ff.
