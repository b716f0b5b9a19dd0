* ug_fill_4, written by ugvale.cells.fill
.subckt ug_fill_4 VDD VSS
.ends
