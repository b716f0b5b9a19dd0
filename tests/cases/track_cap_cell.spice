* ug_dfrq_1, written for the track capacitance tests
.subckt ug_dfrq_1 D CLK RESET_B Q VDD VSS
X0 s Q VSS VSS sg13_lv_nmos w=0.78u l=0.13u
Cw0 D VSS 1.0e-16
Cw1 D d_n 200a
Cw2 Q VDD 1.5e-16
Cw3 VSS Q 1.5e-16
Cw4 Q s 2.5e-16
Cw5 CLK VSS 3e-16
.ends ug_dfrq_1
