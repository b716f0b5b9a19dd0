* Supply current of one flip-flop on the clock edges that store 1 and 0
xdut d clk reset_b q vdd_dut vss_dut ug_dfrq_1
.include dut.spice

* The runner fills in the corner
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

* The first rising clock edge stores 0, the second stores 1 (q rises) and the third stores 0
* again (q falls). D moves 0.5 ns after each falling clock edge, so its own current has died
* away before the quiet interval ahead of the next rising edge.
.param ramp=0.18n cload=6f period=8n first=2n
.param edge_rise={first+period} edge_fall={first+2*period}
.param lead=0.1n settle=2.9n quiet=0.4n
.csparam edge_rise={edge_rise}
.csparam edge_fall={edge_fall}
.csparam lead={lead}
.csparam settle={settle}
.csparam quiet={quiet}

* SUPPLIES
* Zero-volt source in the ground return, so the VSS pin current is read on its own
vvdd vdd_dut 0 {vdd}
vvss vss_dut 0 0
vrst reset_b 0 {vdd}

* STIMULUS
vclk clk 0 pulse(0 {vdd} {first} {ramp} {ramp} {period/2-ramp} {period})
vd d 0 pulse(0 {vdd} {first+period/2+0.5n} {ramp} {ramp} {period-ramp} {2*period})

* LOAD
cq q 0 {cload}

.control
set num_threads=1
let finish = edge_fall + settle + quiet + 0.1n
* A 10 ps step gave the eight flip-flops' peak and drop within 0.2% of a 1 ps step, in a quarter of the time
tran 10p $&finish

let isupply = -i(vvdd)
let iground = i(vvss)
let iclock = -i(vclk)

* EDGE STORING 1
let start = edge_rise - lead
let stop = edge_rise + settle
let window = stop - start
meas tran ipeak_vdd_qrise max isupply from=$&start to=$&stop
meas tran ipeak_vss_qrise max iground from=$&start to=$&stop
meas tran qint_vdd_qrise integ isupply from=$&start to=$&stop
meas tran qint_vss_qrise integ iground from=$&start to=$&stop
meas tran qint_clk_qrise integ iclock from=$&start to=$&stop
let before = start - quiet
meas tran ileak_before_qrise avg isupply from=$&before to=$&start
let after = stop + quiet
meas tran ileak_after_qrise avg isupply from=$&stop to=$&after
let qedge_vdd_qrise = qint_vdd_qrise - 0.5 * (ileak_before_qrise + ileak_after_qrise) * window
meas tran q_final_qrise find v(q) at=$&stop

* EDGE STORING 0
let start = edge_fall - lead
let stop = edge_fall + settle
let window = stop - start
meas tran ipeak_vdd_qfall max isupply from=$&start to=$&stop
meas tran ipeak_vss_qfall max iground from=$&start to=$&stop
meas tran qint_vdd_qfall integ isupply from=$&start to=$&stop
meas tran qint_vss_qfall integ iground from=$&start to=$&stop
meas tran qint_clk_qfall integ iclock from=$&start to=$&stop
let before = start - quiet
meas tran ileak_before_qfall avg isupply from=$&before to=$&start
let after = stop + quiet
meas tran ileak_after_qfall avg isupply from=$&stop to=$&after
let qedge_vdd_qfall = qint_vdd_qfall - 0.5 * (ileak_before_qfall + ileak_after_qfall) * window
meas tran q_final_qfall find v(q) at=$&stop

* RESULTS
* One line a figure, "rail <name> <value> <unit>", in SI units
echo "rail ipeak_vdd_qrise $&ipeak_vdd_qrise A"
echo "rail ipeak_vss_qrise $&ipeak_vss_qrise A"
echo "rail qint_vdd_qrise $&qint_vdd_qrise C"
echo "rail qint_vss_qrise $&qint_vss_qrise C"
echo "rail qint_clk_qrise $&qint_clk_qrise C"
echo "rail ileak_before_qrise $&ileak_before_qrise A"
echo "rail ileak_after_qrise $&ileak_after_qrise A"
echo "rail qedge_vdd_qrise $&qedge_vdd_qrise C"
echo "rail q_final_qrise $&q_final_qrise V"
echo "rail ipeak_vdd_qfall $&ipeak_vdd_qfall A"
echo "rail ipeak_vss_qfall $&ipeak_vss_qfall A"
echo "rail qint_vdd_qfall $&qint_vdd_qfall C"
echo "rail qint_vss_qfall $&qint_vss_qfall C"
echo "rail qint_clk_qfall $&qint_clk_qfall C"
echo "rail ileak_before_qfall $&ileak_before_qfall A"
echo "rail ileak_after_qfall $&ileak_after_qfall A"
echo "rail qedge_vdd_qfall $&qedge_vdd_qfall C"
echo "rail q_final_qfall $&q_final_qfall V"
echo "rail window $&window s"
.endc

.end
