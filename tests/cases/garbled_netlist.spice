* ug_inv_1 netlist with a device line that ngspice cannot read
.subckt ug_inv_1 A Y VDD VSS
XMnmos Y A VSS VSS sg13_lv_nmos w=0.78u l=
XMpmos Y A VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
.ends
