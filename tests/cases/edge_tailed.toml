# A made-up edge with slow tails at both ends and a longer one at the top
[edge.tailed]
cell = "ug_inv_1"
load = "4 x ug_inv_1 A"
load_pf = 0.0118
corner = "ss"
direction = "fall"
residual_pct = { tt = 3.2, ss = 0.0, ff = 4.1 }
points = [[0.0, 0.0], [0.5333333, 0.04], [1.0666667, 0.1], [2.4, 0.9], [3.4666667, 0.96], [5.3333333, 1.0]]
