.. Written by ugvale.views.kit_compare (make kit-compare) commit b87eceb, 68 decks on 3 workers in 413 s
.. Written from doc/kit_comparison.csv by ugvale compare, do not edit

Each central cell and its kit counterpart run in the same ngspice bench at tt and ss of V_C, both on the netlists that ``signoff extract`` writes from their layouts. The cell under test has a supply of its own and drives four copies of itself at the switched pin. The switched pin is driven by a copy of the cell that passes a straight ramp with its other inputs low (the inverter and the buffer through A, the XOR2 through A, the MUX2 through A0). Each pin of a flip-flop is driven by the same library's buffer (ug_bufclk_1 for ours, sg13g2_buf_1 for the kit's), its Q drives D of four copies, and Q_N of sg13g2_dfrbp_1 is left open. The ramp into a driver has a 20% to 80% slew of 180 ps at tt and 1.2 ns at ss.

We take delays at 50% of the supply and slews from 20% to 80%, the worst over every arc and side state. Energy is the charge drawn from the cell's own supply over the edge's window, times the supply, so a rising output includes its load's CV² and a falling one can be negative where the input's coupling returns charge to the supply. The energy of both edges is the worst sum over one arc and side state, and for a flip-flop the sum of its two capturing clock edges. Pin capacitance is the charge into the pin over the swing, the mean of its rising and falling edges, in the side state that gives the largest. Leakage is the power of the cell's supply and its inputs at the operating point of each input state, and for the flip-flops of each state of D, CLK, RESET_B and the stored bit, reached by a transient that sets the latches first. Setup and hold are the least margins between the pins' 50% points at which clock to Q stays within 10% of its value at a wide margin. Area comes from each library's LEF.

A ratio is ours over the kit's. It is left as -- where either figure is zero or negative, so no ratio stands on a sign.

The figures below were made by ``make kit-compare`` at commit b87eceb, 68 decks on 3 workers in 413 s.

ug_inv_1 against sg13g2_inv_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================= ======= ====== ======== ======= ====== ========
figure                  tt ours tt kit tt ratio ss ours ss kit ss ratio
======================= ======= ====== ======== ======= ====== ========
area (um²)              6.65    5.44   1.22     6.65    5.44   1.22
A capacitance (fF)      3.66    2.92   1.25     3.53    2.78   1.27
rise delay (ps)         360     258    1.39     2631    1905   1.38
fall delay (ps)         337     272    1.24     2483    1970   1.26
rise slew (ps)          490     249    1.97     2279    1512   1.51
fall slew (ps)          317     285    1.11     1891    1682   1.12
rise energy (fJ)        7.57    6.12   1.24     5.96    4.76   1.25
fall energy (fJ)        -0.08   -0.03  --       -0.03   0.02   --
energy, both edges (fJ) 7.48    6.09   1.23     5.93    4.77   1.24
leakage, mean (pW)      11.4    12.8   0.89     0.0652  0.082  0.79
leakage, worst (pW)     14.9    17.9   0.83     0.0947  0.126  0.75
======================= ======= ====== ======== ======= ====== ========

ug_bufclk_1 against sg13g2_buf_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================= ======= ====== ======== ======= ====== ========
figure                  tt ours tt kit tt ratio ss ours ss kit ss ratio
======================= ======= ====== ======== ======= ====== ========
area (um²)              8.87    7.26   1.22     8.87    7.26   1.22
A capacitance (fF)      4.39    2.51   1.75     4.27    2.41   1.77
rise delay (ps)         662     505    1.31     5182    4138   1.25
fall delay (ps)         612     501    1.22     4841    3998   1.21
rise slew (ps)          429     214    2.01     2576    1533   1.68
fall slew (ps)          314     232    1.35     2089    1668   1.25
rise energy (fJ)        8.39    5.50   1.53     6.68    4.34   1.54
fall energy (fJ)        2.83    2.29   1.24     2.31    1.84   1.25
energy, both edges (fJ) 11.22   7.79   1.44     9.00    6.18   1.46
leakage, mean (pW)      22.8    22.6   1.01     0.13    0.139  0.94
leakage, worst (pW)     22.8    23.2   0.98     0.13    0.152  0.86
======================= ======= ====== ======== ======= ====== ========

ug_xor2_1 against sg13g2_xor2_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================= ======= ====== ======== ======= ====== ========
figure                  tt ours tt kit tt ratio ss ours ss kit ss ratio
======================= ======= ====== ======== ======= ====== ========
area (um²)              17.74   14.52  1.22     17.74   14.52  1.22
A capacitance (fF)      8.22    4.52   1.82     7.83    4.20   1.86
B capacitance (fF)      7.71    4.37   1.76     7.36    4.14   1.78
rise delay (ps)         1626    1270   1.28     13298   10424  1.28
fall delay (ps)         1190    1046   1.14     9691    8458   1.15
rise slew (ps)          1682    993    1.69     9431    6491   1.45
fall slew (ps)          952     986    0.97     6283    7016   0.90
rise energy (fJ)        15.12   9.97   1.52     11.65   7.39   1.58
fall energy (fJ)        4.18    3.17   1.32     3.37    2.52   1.33
energy, both edges (fJ) 15.95   12.05  1.32     12.74   9.29   1.37
leakage, mean (pW)      50.8    32.8   1.55     0.371   0.319  1.16
leakage, worst (pW)     61.4    37.8   1.62     0.519   0.498  1.04
======================= ======= ====== ======== ======= ====== ========

At tt, ug_xor2_1 rises slowest from B (A=0) and falls slowest from A (B=1), and sg13g2_xor2_1 rises slowest from B (A=0) and falls slowest from A (B=1).
At ss, ug_xor2_1 rises slowest from B (A=0) and falls slowest from A (B=1), and sg13g2_xor2_1 rises slowest from B (A=0) and falls slowest from A (B=1).

ug_mux2_1 against sg13g2_mux2_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================= ======= ====== ======== ======= ====== ========
figure                  tt ours tt kit tt ratio ss ours ss kit ss ratio
======================= ======= ====== ======== ======= ====== ========
area (um²)              17.74   18.14  0.98     17.74   18.14  0.98
A0 capacitance (fF)     3.98    2.95   1.35     3.71    2.82   1.31
A1 capacitance (fF)     3.93    3.98   0.99     3.66    3.85   0.95
S capacitance (fF)      8.26    4.84   1.71     7.98    4.52   1.77
rise delay (ps)         1399    1282   1.09     11039   10487  1.05
fall delay (ps)         1490    1405   1.06     12020   11442  1.05
rise slew (ps)          774     410    1.89     4833    2734   1.77
fall slew (ps)          615     441    1.40     4220    3115   1.35
rise energy (fJ)        17.44   11.14  1.57     13.88   8.58   1.62
fall energy (fJ)        5.07    4.92   1.03     4.15    3.82   1.08
energy, both edges (fJ) 20.83   15.13  1.38     16.62   11.76  1.41
leakage, mean (pW)      46.3    43.1   1.07     0.369   0.374  0.99
leakage, worst (pW)     57.2    54.1   1.06     0.487   0.467  1.04
======================= ======= ====== ======== ======= ====== ========

At tt, ug_mux2_1 rises slowest from S (A0=1 A1=0) and falls slowest from S (A0=1 A1=0), and sg13g2_mux2_1 rises slowest from S (A0=1 A1=0) and falls slowest from S (A0=1 A1=0).
At ss, ug_mux2_1 rises slowest from S (A0=1 A1=0) and falls slowest from S (A0=1 A1=0), and sg13g2_mux2_1 rises slowest from S (A0=1 A1=0) and falls slowest from S (A0=1 A1=0).

ug_dfrq_1 against sg13g2_dfrbp_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================== ======= ====== ======== ======= ====== ========
figure                   tt ours tt kit tt ratio ss ours ss kit ss ratio
======================== ======= ====== ======== ======= ====== ========
area (um²)               44.35   52.62  0.84     44.35   52.62  0.84
D capacitance (fF)       3.57    1.97   1.81     3.44    1.91   1.81
CLK capacitance (fF)     4.39    3.15   1.40     4.27    3.01   1.42
RESET_B capacitance (fF) 5.02    5.47   0.92     4.94    5.28   0.94
CLK to Q rise (ps)       1735    1393   1.25     14643   11724  1.25
CLK to Q fall (ps)       1392    1541   0.90     11367   14022  0.81
setup, D rising (ps)     739     1623   0.46     5763    17921  0.32
setup, D falling (ps)    1009    1236   0.82     9146    13673  0.67
hold, D rising (ps)      181     211    0.86     1736    5175   0.34
hold, D falling (ps)     -449    -19    --       -3209   3441   --
rise slew (ps)           532     185    2.88     3447    1332   2.59
fall slew (ps)           447     197    2.26     3078    1465   2.10
rise energy (fJ)         13.66   10.92  1.25     10.80   8.83   1.22
fall energy (fJ)         7.09    8.05   0.88     5.69    6.55   0.87
energy, both edges (fJ)  20.74   18.98  1.09     16.49   15.38  1.07
leakage, mean (pW)       98.7    106    0.93     0.804   0.704  1.14
leakage, worst (pW)      127     133    0.96     0.942   0.765  1.23
======================== ======= ====== ======== ======= ====== ========

.. include:: kit_comparison_notes.rst
