[path_floor]
vdd_v = 0.70
row_height_um = "5.46"
rail_width_um = 1.12
inv = { wn_um = 0.78, wp_um = 0.88 }
nand2 = { wn_um = 0.86, wp_um = 0.78 }
nor2 = { wn_um = 0.78, wp_um = 0.88 }
