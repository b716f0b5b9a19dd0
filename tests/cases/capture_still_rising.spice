* ug_dfrq_1 whose Q, after storing 1 over a 0, drifts up by 6% of the supply over the last half unit of the run
.subckt ug_dfrq_1 D CLK RESET_B Q VDD VSS
xcore D CLK RESET_B core VDD VSS ug_dfrq_1_core
vdrift core Q pwl(0 0 {3.5*unit+sep} 0 {4*unit+sep} {-0.06*vdd*(1-old)})
.ends
