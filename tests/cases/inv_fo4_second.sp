* INV at fanout of 4, written apart from the exploration bench as its second simulation
.lib cornerMOSlv.lib mos_tt
.temp 25

* The four loads are one device of four units each
xdrive_n a in 0 0 sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
xdrive_p a in vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
xdut_n y a 0 0 sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
xdut_p y a vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
xload_n out y 0 0 sg13_lv_nmos w=0.78u l=0.13u ng=1 m=4
xload_p out y vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=1 m=4

vdd vdd 0 0.65
vin in 0 pulse(0.65 0 2n 20p 20p 4n 8n)

.control
set num_threads=1
tran 2p 10n
meas tran fall trig v(a) val=0.325 rise=1 targ v(y) val=0.325 fall=1
meas tran rise trig v(a) val=0.325 fall=1 targ v(y) val=0.325 rise=1
print fall rise
.endc
.end
