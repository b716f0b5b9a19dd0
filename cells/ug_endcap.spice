* ug_endcap, written by ugvale.cells.endcap
.subckt ug_endcap VDD VSS
.ends
