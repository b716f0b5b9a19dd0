* INV test circuit at fanout of 4, driven by a copy of itself
.include run.inc

.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w={wn/fingers} l={l} ng=1 m={fingers}
xp y a vdd vdd sg13_lv_pmos w={wp/fingers} l={l} ng=1 m={fingers}
.ends

* SUPPLIES
* The device under test has a supply of its own, so its energy is read alone
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* STIMULUS
* a rises at 1p and falls at 2p
vsa sa 0 pwl(0 {vdd} {p} {vdd} {p+ramp} 0 {2*p} 0 {2*p+ramp} {vdd})

* DRIVERS, DEVICE UNDER TEST, LOADS
xdrive sa a vdd 0 inv
xdut a y vdut 0 inv
xload1 y n1 vdd 0 inv
xload2 y n2 vdd 0 inv
xload3 y n3 vdd 0 inv
xload4 y n4 vdd 0 inv

.tran {p/400} {3.05*p}

* EDGES
.meas tran d_a_fall trig v(a) val={vdd/2} rise=1 td={1*p} targ v(y) val={vdd/2} fall=1 td={1*p}
.meas tran d_a_rise trig v(a) val={vdd/2} fall=1 td={2*p} targ v(y) val={vdd/2} rise=1 td={2*p}

* ENERGY FROM THE DUT SUPPLY, WITH THE SETTLED CURRENT OF EACH PHASE
.meas tran q_a_fall integ i(vdut) from={1*p} to={2*p}
.meas tran i_a_fall avg i(vdut) from={1.8*p} to={2*p}
.meas tran q_a_rise integ i(vdut) from={2*p} to={3*p}
.meas tran i_a_rise avg i(vdut) from={2.8*p} to={3*p}

* SETTLING
.meas tran y_a_fall find v(y) at={2*p}
.meas tran y_a_fall_early find v(y) at={1.8*p}
.meas tran in_a_fall find v(a) at={2*p}
.meas tran y_a_rise find v(y) at={3*p}
.meas tran y_a_rise_early find v(y) at={2.8*p}
.meas tran in_a_rise find v(a) at={3*p}
.end
