kit = "ihp-sg13g2"
site_um = 0.48                  # kit Metal2 pitch
row_height_um = 5.46            # 13 tracks of 0.42 um
rail_width_um = 1.12            # VDD and VSS on Metal1
well_edge_um = 2.73             # NWell and pSD edge above the row bottom
min_width_um = 0.78             # smallest drawable device width
tap_distance_um = 20.0          # LU.a and LU.b, most from P+ or N+ Activ to a tie of its well

# ROOM
# Largest device that each cell has room for, as the generator lays it out.
# The generator stops when it computes another value, so these figures stay true.
[room.ug_inv_1]
nmos_um = 1.53
pmos_um = 1.53

[room.ug_bufclk_1]
nmos_um = 1.14
pmos_um = 1.14
