[path_floor]
vdd_v = 0.70
row_height_um = 4.62
rail_width_um = 0.52
inv = { wn_um = 0.78, wp_um = 0.88 }
nand2 = { wn_um = 0.86, wp_um = 0.78 }
nor2 = { wn_um = 0.78, wp_um = 0.88 }
