* ug_mux2_1, written by ugvale.cells.schematic from the cell table and params/sizing.toml
.subckt ug_mux2_1 A0 A1 S X VDD VSS
XMcmd_inv_nmos S_N S VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMcmd_inv_pmos S_N S VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
XMi0_nmos n0 A0 VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMi0_pmos n1 A0 VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMcmd_n_npass X_N S_N n0 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMcmd_ppass X_N S n1 VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMcmd_npass X_N S n2 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMcmd_n_ppass X_N S_N n3 VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMi1_nmos n2 A1 VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMi1_pmos n3 A1 VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMq_n_inv_nmos X X_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMq_n_inv_pmos X X_N VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
.ends
