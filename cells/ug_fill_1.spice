* ug_fill_1, written by ugvale.cells.fill
.subckt ug_fill_1 VDD VSS
.ends
