* ug_fill_1, ug_fill_2 and ug_fill_4: current between their rails at the supply, and the capacitance across them

* SETTINGS
.param ramp=1n settle=2n
.csparam supply={vdd}
.csparam ramp={ramp}
.csparam settle={settle}

* Each fill has a supply of its own, which rises from 0 V, so its whole charge is that of the fill
vvdd1 vdd1 0 pwl(0 0 {ramp} {vdd} {ramp+settle} {vdd})
vvdd2 vdd2 0 pwl(0 0 {ramp} {vdd} {ramp+settle} {vdd})
vvdd4 vdd4 0 pwl(0 0 {ramp} {vdd} {ramp+settle} {vdd})
xfill1 vdd1 0 ug_fill_1
xfill2 vdd2 0 ug_fill_2
xfill4 vdd4 0 ug_fill_4

.control
let step = ramp / 1000
let stop = ramp + settle
tran $&step $&stop
meas tran charge1 integ i(vvdd1) from=0 to=$&stop
meas tran charge2 integ i(vvdd2) from=0 to=$&stop
meas tran charge4 integ i(vvdd4) from=0 to=$&stop
let current1 = i(vvdd1)
let current2 = i(vvdd2)
let current4 = i(vvdd4)
let fill_1_supply_pa = abs(current1[length(current1) - 1]) * 1e12
let fill_2_supply_pa = abs(current2[length(current2) - 1]) * 1e12
let fill_4_supply_pa = abs(current4[length(current4) - 1]) * 1e12
let fill_1_rail_cap_ff = -charge1 / supply * 1e15
let fill_2_rail_cap_ff = -charge2 / supply * 1e15
let fill_4_rail_cap_ff = -charge4 / supply * 1e15
echo "fill_1_supply_pa = $&fill_1_supply_pa"
echo "fill_2_supply_pa = $&fill_2_supply_pa"
echo "fill_4_supply_pa = $&fill_4_supply_pa"
echo "fill_1_rail_cap_ff = $&fill_1_rail_cap_ff"
echo "fill_2_rail_cap_ff = $&fill_2_rail_cap_ff"
echo "fill_4_rail_cap_ff = $&fill_4_rail_cap_ff"
.endc
.end
