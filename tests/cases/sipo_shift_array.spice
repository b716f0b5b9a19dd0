* Stand-in for the extracted ug_sipo_array, its ports in the schematic's order and no devices
.subckt ug_sipo_array D CLK RESET_B Q0 Q1 Q2 Q3 Q4 VDD VSS
.ends ug_sipo_array
