* ug_bufclk_1, written by ugvale.cells.schematic from the cell table and params/sizing.toml
.subckt ug_bufclk_1 A X VDD VSS
XMstage0_nmos A_N A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMstage0_pmos A_N A VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
XMnmos X A_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XMpmos X A_N VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
.ends
