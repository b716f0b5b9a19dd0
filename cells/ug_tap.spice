* ug_tap, written by ugvale.cells.schematic
.subckt ug_tap VDD VSS
.ends
