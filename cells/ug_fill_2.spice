* ug_fill_2, written by ugvale.cells.fill
.subckt ug_fill_2 VDD VSS
.ends
