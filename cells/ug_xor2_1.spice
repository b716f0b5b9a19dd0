* ug_xor2_1, written by ugvale.cells.schematic from the cell table and params/sizing.toml
.subckt ug_xor2_1 A B X VDD VSS
XMi0_nmos0 A_N A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMi0_pmos0 A_N A VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
XMi0_nmos1 n0 A VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMi0_pmos1 n1 A VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMi1_nmos0 X B n0 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMi1_n_pmos X B_N n1 VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMi0_n_nmos X A_N n2 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMi0_n_pmos X A_N n1 VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMi1_n_nmos n2 B_N VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMi1_pmos0 n1 B VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMi1_nmos1 B_N B VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMi1_pmos1 B_N B VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
.ends
