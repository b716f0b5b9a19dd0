# Driver edges that the reader must refuse, one fault each, beside one it accepts
[edge.good]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0, ss = 2.5, ff = -1.5 }
points = [[0.0, 0.0], [0.25, 0.1], [1.5833333, 0.9], [2.0, 1.0]]

[edge.no_points]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0 }

[edge.garbled_points]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.25, "0.1"], [1.5833333, 0.9], [2.0, 1.0]]

[edge.garbled_load]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = "12 fF"
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.25, 0.1], [1.5833333, 0.9], [2.0, 1.0]]

[edge.garbled_direction]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "up"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.25, 0.1], [1.5833333, 0.9], [2.0, 1.0]]

[edge.times_not_rising]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.25, 0.1], [0.25, 0.5], [1.5833333, 0.9], [2.0, 1.0]]

[edge.shares_falling]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.25, 0.1], [1.5833333, 0.9], [1.75, 0.85], [2.0, 1.0]]

[edge.not_from_zero]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.01], [0.25, 0.1], [1.5833333, 0.9], [2.0, 1.0]]

[edge.not_to_one]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.25, 0.1], [1.5833333, 0.9], [2.0, 0.99]]

[edge.span_not_one]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "tt"
direction = "rise"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.25, 0.1], [1.75, 0.9], [2.25, 1.0]]

[edge.own_corner_missing]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "ss"
direction = "rise"
residual_pct = { tt = 0.0 }
points = [[0.0, 0.0], [0.25, 0.1], [1.5833333, 0.9], [2.0, 1.0]]
