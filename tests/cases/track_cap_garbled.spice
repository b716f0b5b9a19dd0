* ug_dfrq_1 with a capacitor value that is no number, written for the track capacitance tests
.subckt ug_dfrq_1 D CLK RESET_B Q VDD VSS
Cw0 D VSS 1.0e-16
Cw1 Q VDD 1.5e-1x6
.ends ug_dfrq_1
