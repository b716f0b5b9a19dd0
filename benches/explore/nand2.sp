* NAND2 test circuit at fanout of 4, each input driven by a copy of itself
.include run.inc

.subckt nand2 a b y vdd vss
xn1 y a x vss sg13_lv_nmos w={wn/fingers} l={l} ng=1 m={fingers}
xn2 x b vss vss sg13_lv_nmos w={wn/fingers} l={l} ng=1 m={fingers}
xp1 y a vdd vdd sg13_lv_pmos w={wp/fingers} l={l} ng=1 m={fingers}
xp2 y b vdd vdd sg13_lv_pmos w={wp/fingers} l={l} ng=1 m={fingers}
.ends

* SUPPLIES
* The device under test has a supply of its own, so its energy is read alone
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* STIMULUS
* b held high while a rises at 1p, falls at 2p and rises again at 3p,
* then a held high while b falls at 4p and rises at 5p
vsa sa 0 pwl(0 {vdd} {p} {vdd} {p+ramp} 0 {2*p} 0 {2*p+ramp} {vdd} {3*p} {vdd} {3*p+ramp} 0)
vsb sb 0 pwl(0 0 {4*p} 0 {4*p+ramp} {vdd} {5*p} {vdd} {5*p+ramp} 0)

* DRIVERS, DEVICE UNDER TEST, LOADS
xdrivea sa vdd a vdd 0 nand2
xdriveb sb vdd b vdd 0 nand2
xdut a b y vdut 0 nand2
xload1 y vdd n1 vdd 0 nand2
xload2 y vdd n2 vdd 0 nand2
xload3 y vdd n3 vdd 0 nand2
xload4 y vdd n4 vdd 0 nand2

.tran {p/400} {6.05*p}

* EDGES
.meas tran d_a_fall trig v(a) val={vdd/2} rise=1 td={1*p} targ v(y) val={vdd/2} fall=1 td={1*p}
.meas tran d_a_rise trig v(a) val={vdd/2} fall=1 td={2*p} targ v(y) val={vdd/2} rise=1 td={2*p}
.meas tran d_b_rise trig v(b) val={vdd/2} fall=1 td={4*p} targ v(y) val={vdd/2} rise=1 td={4*p}
.meas tran d_b_fall trig v(b) val={vdd/2} rise=1 td={5*p} targ v(y) val={vdd/2} fall=1 td={5*p}

* ENERGY FROM THE DUT SUPPLY, WITH THE SETTLED CURRENT OF EACH PHASE
.meas tran q_a_fall integ i(vdut) from={1*p} to={2*p}
.meas tran i_a_fall avg i(vdut) from={1.8*p} to={2*p}
.meas tran q_a_rise integ i(vdut) from={2*p} to={3*p}
.meas tran i_a_rise avg i(vdut) from={2.8*p} to={3*p}
.meas tran q_b_rise integ i(vdut) from={4*p} to={5*p}
.meas tran i_b_rise avg i(vdut) from={4.8*p} to={5*p}
.meas tran q_b_fall integ i(vdut) from={5*p} to={6*p}
.meas tran i_b_fall avg i(vdut) from={5.8*p} to={6*p}

* SETTLING
.meas tran y_a_fall find v(y) at={2*p}
.meas tran y_a_fall_early find v(y) at={1.8*p}
.meas tran in_a_fall find v(a) at={2*p}
.meas tran y_a_rise find v(y) at={3*p}
.meas tran y_a_rise_early find v(y) at={2.8*p}
.meas tran in_a_rise find v(a) at={3*p}
.meas tran y_b_rise find v(y) at={5*p}
.meas tran y_b_rise_early find v(y) at={4.8*p}
.meas tran in_b_rise find v(b) at={5*p}
.meas tran y_b_fall find v(y) at={6*p}
.meas tran y_b_fall_early find v(y) at={5.8*p}
.meas tran in_b_fall find v(b) at={6*p}
.end
