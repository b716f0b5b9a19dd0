.. Written by ugvale.views.compare from Liberty ugvale_tt_0p65V_25C and glue_tt_0p65V_25C, do not edit

Delays and energy are read from the tables at an input slew of 180 ps and a load of 6 fF. Energy is the internal energy of a rising and a falling output together, leakage is the mean over the input states, and the ratio row divides ugvale's figure by the kit's.

============== ============ ============ ============ ============ ============ ============
cell           area (um2)   input (fF)   rise (ps)    fall (ps)    energy (fJ)  leakage (pW)
============== ============ ============ ============ ============ ============ ============
ug_inv_1       7.86         3.52         303          262          1.14         11.4
sg13g2_inv_1   5.44         2.92         254          266          1.08         12.8
ratio          1.44         1.21         1.19         0.984        1.06         0.891
ug_bufclk_1    10.5         4.17         475          493          3.62         22.8
sg13g2_buf_1   7.26         2.51         491          492          3.5          22.6
ratio          1.44         1.66         0.968        1            1.04         1.01
============== ============ ============ ============ ============ ============ ============
