[path_floor]
vdd_v = 0.70
