* ug_endcap: current between its rails at the supply, and the capacitance that it adds across them

* SETTINGS
.param ramp=1n settle=2n
.csparam supply={vdd}
.csparam ramp={ramp}
.csparam settle={settle}

* The supply rises from 0 V, so its whole charge is that of the end cap
vvdd vdd 0 pwl(0 0 {ramp} {vdd} {ramp+settle} {vdd})
xendcap vdd 0 ug_endcap

.control
let step = ramp / 1000
let stop = ramp + settle
tran $&step $&stop
meas tran charge integ i(vvdd) from=0 to=$&stop
let current = i(vvdd)
let supply_pa = abs(current[length(current) - 1]) * 1e12
let rail_cap_ff = -charge / supply * 1e15
echo "supply_pa = $&supply_pa"
echo "rail_cap_ff = $&rail_cap_ff"
.endc
.end
