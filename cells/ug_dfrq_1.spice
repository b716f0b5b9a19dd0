* ug_dfrq_1, written by ugvale.cells.schematic from the cell table and params/sizing.toml
.subckt ug_dfrq_1 D CLK RESET_B Q VDD VSS
XMclk_nmos CLK_N CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMclk_pmos CLK_N CLK VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
XMclk_n_nmos0 CLK_P CLK_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMclk_n_pmos0 CLK_P CLK_N VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
XMi_nmos D_N D VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMi_pmos D_N D VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
XMu_nmos n0 D_N VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMclk_n_nmos1 M CLK_N n0 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMu_pmos n1 D_N VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMclk_buf_pmos0 M CLK_P n1 VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMdff_m_nmos n6 M VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMnrst_nmos0 M_N RESET_B n6 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMdff_m_pmos M_N M VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMnrst_pmos0 M_N RESET_B VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMy_nmos n2 M_N VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMclk_buf_nmos0 M CLK_P n2 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMy_pmos n3 M_N VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMclk_n_pmos1 M CLK_N n3 VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMclk_buf_nmos1 S CLK_P M_N VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMclk_n_pmos2 S CLK_N M_N VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
XMclk_n_nmos2 S CLK_N n7 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMnrst_nmos1 n7 RESET_B n4 VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMq_nmos n4 Q VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1 m=1
XMclk_buf_pmos1 S CLK_P n5 VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMq_pmos n5 Q VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMnrst_pmos1 n5 RESET_B VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMdff_s_nmos Q S VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMdff_s_pmos Q S VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
.ends
