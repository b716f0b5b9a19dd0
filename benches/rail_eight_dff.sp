* Supply current and rail drop of eight flip-flops switching together on one pair of rails
.include dut.spice

* The runner fills in the corner and the resistance of one flip-flop's length of rail
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@
.param rsegment=@RSEGMENT@

* Same stimulus as the single flip-flop: the first rising clock edge stores 0, the second
* stores 1 (every q rises) and the third stores 0 again (every q falls).
.param ramp=0.18n cload=6f period=8n first=2n
.param edge_rise={first+period} edge_fall={first+2*period}
.param lead=0.1n settle=2.9n
.csparam edge_rise={edge_rise}
.csparam edge_fall={edge_fall}
.csparam lead={lead}
.csparam settle={settle}

* SUPPLIES
* Both rails are fed at node 0. Zero-volt source in the ground return, so the VSS feed
* current is read on its own.
vvdd vdd_0 0 {vdd}
vvss vss_0 0 0
vrst reset_b 0 {vdd}

* RAILS
* One segment a flip-flop, which taps the far end of its own segment
rvdd1 vdd_0 vdd_1 {rsegment}
rvdd2 vdd_1 vdd_2 {rsegment}
rvdd3 vdd_2 vdd_3 {rsegment}
rvdd4 vdd_3 vdd_4 {rsegment}
rvdd5 vdd_4 vdd_5 {rsegment}
rvdd6 vdd_5 vdd_6 {rsegment}
rvdd7 vdd_6 vdd_7 {rsegment}
rvdd8 vdd_7 vdd_8 {rsegment}
rvss1 vss_0 vss_1 {rsegment}
rvss2 vss_1 vss_2 {rsegment}
rvss3 vss_2 vss_3 {rsegment}
rvss4 vss_3 vss_4 {rsegment}
rvss5 vss_4 vss_5 {rsegment}
rvss6 vss_5 vss_6 {rsegment}
rvss7 vss_6 vss_7 {rsegment}
rvss8 vss_7 vss_8 {rsegment}

* STIMULUS
vclk clk 0 pulse(0 {vdd} {first} {ramp} {ramp} {period/2-ramp} {period})
vd d 0 pulse(0 {vdd} {first+period/2+0.5n} {ramp} {ramp} {period-ramp} {2*period})

* FLIP-FLOPS
xdut1 d clk reset_b q1 vdd_1 vss_1 ug_dfrq_1
xdut2 d clk reset_b q2 vdd_2 vss_2 ug_dfrq_1
xdut3 d clk reset_b q3 vdd_3 vss_3 ug_dfrq_1
xdut4 d clk reset_b q4 vdd_4 vss_4 ug_dfrq_1
xdut5 d clk reset_b q5 vdd_5 vss_5 ug_dfrq_1
xdut6 d clk reset_b q6 vdd_6 vss_6 ug_dfrq_1
xdut7 d clk reset_b q7 vdd_7 vss_7 ug_dfrq_1
xdut8 d clk reset_b q8 vdd_8 vss_8 ug_dfrq_1

* LOADS
cq1 q1 0 {cload}
cq2 q2 0 {cload}
cq3 q3 0 {cload}
cq4 q4 0 {cload}
cq5 q5 0 {cload}
cq6 q6 0 {cload}
cq7 q7 0 {cload}
cq8 q8 0 {cload}

.control
set num_threads=1
let finish = edge_fall + settle + 0.1n
* A 10 ps step gave the eight flip-flops' peak and drop within 0.2% of a 1 ps step, in a quarter of the time
tran 10p $&finish

let isupply = -i(vvdd)
let iground = i(vvss)
let vdrop = v(vdd_0) - v(vdd_8)
let vrise = v(vss_8)

* EDGE STORING 1
let start = edge_rise - lead
let stop = edge_rise + settle
meas tran ipeak_vdd_qrise max isupply from=$&start to=$&stop
meas tran ipeak_vss_qrise max iground from=$&start to=$&stop
meas tran qint_vdd_qrise integ isupply from=$&start to=$&stop
meas tran qint_vss_qrise integ iground from=$&start to=$&stop
meas tran drop_vdd_qrise max vdrop from=$&start to=$&stop
meas tran drop_vss_qrise max vrise from=$&start to=$&stop
meas tran q_final_qrise_1 find v(q1) at=$&stop
meas tran q_final_qrise_2 find v(q2) at=$&stop
meas tran q_final_qrise_3 find v(q3) at=$&stop
meas tran q_final_qrise_4 find v(q4) at=$&stop
meas tran q_final_qrise_5 find v(q5) at=$&stop
meas tran q_final_qrise_6 find v(q6) at=$&stop
meas tran q_final_qrise_7 find v(q7) at=$&stop
meas tran q_final_qrise_8 find v(q8) at=$&stop

* EDGE STORING 0
let start = edge_fall - lead
let stop = edge_fall + settle
meas tran ipeak_vdd_qfall max isupply from=$&start to=$&stop
meas tran ipeak_vss_qfall max iground from=$&start to=$&stop
meas tran qint_vdd_qfall integ isupply from=$&start to=$&stop
meas tran qint_vss_qfall integ iground from=$&start to=$&stop
meas tran drop_vdd_qfall max vdrop from=$&start to=$&stop
meas tran drop_vss_qfall max vrise from=$&start to=$&stop
meas tran q_final_qfall_1 find v(q1) at=$&stop
meas tran q_final_qfall_2 find v(q2) at=$&stop
meas tran q_final_qfall_3 find v(q3) at=$&stop
meas tran q_final_qfall_4 find v(q4) at=$&stop
meas tran q_final_qfall_5 find v(q5) at=$&stop
meas tran q_final_qfall_6 find v(q6) at=$&stop
meas tran q_final_qfall_7 find v(q7) at=$&stop
meas tran q_final_qfall_8 find v(q8) at=$&stop

* RESULTS
* One line a figure, "rail <name> <value> <unit>", in SI units
echo "rail ipeak_vdd_qrise $&ipeak_vdd_qrise A"
echo "rail ipeak_vss_qrise $&ipeak_vss_qrise A"
echo "rail qint_vdd_qrise $&qint_vdd_qrise C"
echo "rail qint_vss_qrise $&qint_vss_qrise C"
echo "rail drop_vdd_qrise $&drop_vdd_qrise V"
echo "rail drop_vss_qrise $&drop_vss_qrise V"
echo "rail q_final_qrise_1 $&q_final_qrise_1 V"
echo "rail q_final_qrise_2 $&q_final_qrise_2 V"
echo "rail q_final_qrise_3 $&q_final_qrise_3 V"
echo "rail q_final_qrise_4 $&q_final_qrise_4 V"
echo "rail q_final_qrise_5 $&q_final_qrise_5 V"
echo "rail q_final_qrise_6 $&q_final_qrise_6 V"
echo "rail q_final_qrise_7 $&q_final_qrise_7 V"
echo "rail q_final_qrise_8 $&q_final_qrise_8 V"
echo "rail ipeak_vdd_qfall $&ipeak_vdd_qfall A"
echo "rail ipeak_vss_qfall $&ipeak_vss_qfall A"
echo "rail qint_vdd_qfall $&qint_vdd_qfall C"
echo "rail qint_vss_qfall $&qint_vss_qfall C"
echo "rail drop_vdd_qfall $&drop_vdd_qfall V"
echo "rail drop_vss_qfall $&drop_vss_qfall V"
echo "rail q_final_qfall_1 $&q_final_qfall_1 V"
echo "rail q_final_qfall_2 $&q_final_qfall_2 V"
echo "rail q_final_qfall_3 $&q_final_qfall_3 V"
echo "rail q_final_qfall_4 $&q_final_qfall_4 V"
echo "rail q_final_qfall_5 $&q_final_qfall_5 V"
echo "rail q_final_qfall_6 $&q_final_qfall_6 V"
echo "rail q_final_qfall_7 $&q_final_qfall_7 V"
echo "rail q_final_qfall_8 $&q_final_qfall_8 V"
.endc

.end
