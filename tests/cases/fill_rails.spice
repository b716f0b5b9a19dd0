* ug_fill_1 with the capacitors of its extraction, one written the other way round
.subckt ug_fill_1 VDD VSS
Cw0 VDD VSS 3.55e-18
Cw1 VSS VDD 3.91e-18
Cw2 VDD VSS 5.553e-17
.ends ug_fill_1
