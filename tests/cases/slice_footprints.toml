# Cells of the slices on the 4.62 um row, one Activ band in each well 0.105 um from the cell
# sides, and ug_tap's two ties, for the tests of the bits between ties
[ug_dfrq_1]
width = 9.6
nwell = [[0.105, 3.45, 9.495, 4.33]]
substrate = [[0.105, 0.29, 9.495, 1.07]]

[ug_mux2_1]
width = 3.84
nwell = [[0.105, 3.45, 3.735, 4.33]]
substrate = [[0.105, 0.29, 3.735, 1.07]]

[ug_xor2_1]
width = 3.84
nwell = [[0.105, 3.45, 3.735, 4.33]]
substrate = [[0.105, 0.29, 3.735, 1.07]]

[ug_inv_1]
width = 1.44
nwell = [[0.105, 3.45, 1.335, 4.33]]
substrate = [[0.105, 0.29, 1.335, 1.07]]

[ug_fill_1]
width = 0.48
nwell = []
substrate = []

[ug_fill_4]
width = 1.92
nwell = []
substrate = []

[ug_tap]
width = 0.96
nwell = [[0.33, 2.55, 0.63, 2.96]]
substrate = [[0.33, 0.185, 0.63, 0.595]]
