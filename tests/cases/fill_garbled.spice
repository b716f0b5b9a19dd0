* ug_fill_1 with a capacitor cut short and a value that is no number
.subckt ug_fill_1 VDD VSS
Cw0 VDD VSS
Cw1 VDD VSS 3.9lf
.ends ug_fill_1
