[glue]
cells = ["sg13g2_inv_1", "sg13g2_buf_1"]

# DRIVER EDGES
[edge.ugvale]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0141
corner = "ss"
direction = "fall"
residual_pct = { tt = 2.9, ss = 0.0, ff = 4.4 }
points = [[0.0, 0.0], [0.4, 0.1], [0.6, 0.2], [1.0, 0.5], [1.6, 0.8], [2.2, 0.95], [3.0, 1.0]]

[edge.glue_typ]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0141
corner = "typ"
direction = "rise"
residual_pct = { typ = 0.0 }
points = [[0.0, 0.0], [0.35, 0.1], [0.55, 0.2], [1.0, 0.55], [1.55, 0.8], [2.1, 0.96], [2.8, 1.0]]

[edge.glue]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0141
corner = "tt"
direction = "fall"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.42, 0.1], [0.62, 0.2], [1.0, 0.48], [1.62, 0.8], [2.3, 0.94], [3.2, 1.0]]
