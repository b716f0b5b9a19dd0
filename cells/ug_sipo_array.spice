* ug_sipo_array, written by ugvale.tiler.array from its connection table
.subckt ug_sipo_array
+ D CLK RESET_B Q0 Q1 Q2 Q3 Q4
+ VDD VSS
Xendcap_left VDD VSS ug_endcap
Xbit0 D CLK RESET_B Q0 VDD VSS ug_dfrq_1
Xbit1 Q0 CLK RESET_B Q1 VDD VSS ug_dfrq_1
Xbit2 Q1 CLK RESET_B Q2 VDD VSS ug_dfrq_1
Xbit3 Q2 CLK RESET_B Q3 VDD VSS ug_dfrq_1
Xtap0 VDD VSS ug_tap
Xbit4 Q3 CLK RESET_B Q4 VDD VSS ug_dfrq_1
Xendcap_right VDD VSS ug_endcap
.ends
