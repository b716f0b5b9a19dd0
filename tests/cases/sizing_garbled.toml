provisional = true
vdd = 0.65
l_um = 0.13
[inv
wn_um = 0.78
wp_um = 1.10 1.20
