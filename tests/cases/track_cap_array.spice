* ug_sipo_array, two bits, written for the track capacitance tests
.subckt ug_sipo_array D CLK RESET_B Q0 Q1 VDD VSS
X0 xbit0_s Q0 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
Cw0 Q0 VSS 4.0e-16
Cw1 Q0 VDD 3.0e-16
Cw2 Q0 RESET_B 0.5f
Cw3 RESET_B Q0 1e-16
Cw4 xbit0_s Q0
+ 2.5e-16
Cw5 Q1 VSS 9e-16
Cw6 CLK RESET_B 7e-15
.ends ug_sipo_array
