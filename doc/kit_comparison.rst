.. Written by ugvale.views.compare from Liberty ugvale_tt_0p65V_25C and glue_tt_0p65V_25C, do not edit

Delays and energy are read from the tables at an input slew of 180 ps and a load of 6 fF. Energy is the internal energy of a rising and a falling output together, leakage is the mean over the input states, and the ratio row divides ugvale's figure by the kit's.

============== ============ ============ ============ ============ ============ ============
cell           area (um2)   input (fF)   rise (ps)    fall (ps)    energy (fJ)  leakage (pW)
============== ============ ============ ============ ============ ============ ============
ug_inv_1       6.65         3.66         306          264          1.19         11.4
sg13g2_inv_1   5.44         2.92         254          266          1.08         12.8
ratio          1.22         1.25         1.21         0.993        1.1          0.891
ug_bufclk_1    8.87         4.39         483          504          3.76         22.8
sg13g2_buf_1   7.26         2.51         491          492          3.5          22.6
ratio          1.22         1.75         0.984        1.02         1.07         1.01
============== ============ ============ ============ ============ ============ ============
