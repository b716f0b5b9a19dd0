* Register path test circuit: sg13g2_dfrbp_1 to sg13g2_mux2_1 to sg13g2_dfrbp_1
.include run.inc
.include cells.sp

vdd vdd 0 {vdd}

* STIMULUS
* Reset until 1u, two shared clock edges at 2u and 4u set both registers to d_pre,
* D flips at 5.5u, the launch clock rises at 6u and the capture clock sep later
vrst rst 0 pwl(0 0 {u} 0 {u+ramp} {vdd})
vd d1 0 pwl(0 {d_pre*vdd} {5.5*u} {d_pre*vdd} {5.5*u+ramp} {(1-d_pre)*vdd})
vck1 ck1 0 pwl(0 0 {2*u} 0 {2*u+ramp} {vdd} {3*u} {vdd} {3*u+ramp} 0
+ {4*u} 0 {4*u+ramp} {vdd} {5*u} {vdd} {5*u+ramp} 0
+ {6*u} 0 {6*u+ramp} {vdd} {7*u} {vdd} {7*u+ramp} 0)
vck2 ck2 0 pwl(0 0 {2*u} 0 {2*u+ramp} {vdd} {3*u} {vdd} {3*u+ramp} 0
+ {4*u} 0 {4*u+ramp} {vdd} {5*u} {vdd} {5*u+ramp} 0
+ {6*u+sep} 0 {6*u+sep+ramp} {vdd} {7*u+sep} {vdd} {7*u+sep+ramp} 0)

* CLOCK BUFFERS
* Both clocks pass through the same buffer, so the registers see equal slews and no skew
xbuf1 c1 ck1 vdd 0 sg13g2_buf_1
xbuf2 c2 ck2 vdd 0 sg13g2_buf_1

* PATH
xlaunch q1 q1_n c1 d1 rst vdd 0 sg13g2_dfrbp_1
xmux d2 q1 0 0 vdd 0 sg13g2_mux2_1
xcapture q2 q2_n c2 d2 rst vdd 0 sg13g2_dfrbp_1
xload y q2 0 0 vdd 0 sg13g2_mux2_1

.tran {u/50} {9*u+sep}

* DELAYS
.meas tran launch trig v(c1) val={vdd/2} rise=1 td={5.5*u} targ v(q1) val={vdd/2} cross=1 td={5.5*u}
.meas tran mux trig v(q1) val={vdd/2} cross=1 td={5.5*u} targ v(d2) val={vdd/2} cross=1 td={5.5*u}
.meas tran capture trig v(c2) val={vdd/2} rise=1 td={5.5*u} targ v(q2) val={vdd/2} cross=1 td={5.5*u}

* STATES
.meas tran q1_set find v(q1) at={5.5*u}
.meas tran q2_set find v(q2) at={5.5*u}
.meas tran q1_end find v(q1) at={8.9*u+sep}
.meas tran q2_end find v(q2) at={8.9*u+sep}
.meas tran q2_early find v(q2) at={8.4*u+sep}
.end
