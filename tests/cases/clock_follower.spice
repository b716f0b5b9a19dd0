* Made-up register for the constraint search: Q follows CLK through two inverters and never reads D
* or RESET_B, so every margin works and no bracket can hold a crossing
.subckt ug_dfrq_1 D CLK RESET_B Q VDD VSS
XMn1 CLK_N CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMp1 CLK_N CLK VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
XMn2 Q CLK_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMp2 Q CLK_N VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
.ends
