* Kit comparison of a gate: {{cell}} switched on {{pin}}, {{corner}} at {{vdd}} V and {{temp}} C
.lib cornerMOSlv.lib mos_{{process}}
.temp {{temp}}
{{includes}}

* SUPPLIES
* The device under test has a supply of its own, so its energy is read apart from the driver's and the loads'
vdut vdd_dut 0 {{vdd}}
vrest vdd 0 {{vdd}}

* DRIVER
vramp {{ramp_node}} 0 pwl({{ramp_wave}})
{{driver}}
vsense drive in 0

* DEVICE UNDER TEST AND ITS LOAD
{{dut}}
{{sides}}
{{loads}}

.control
set noaskquit
* BEGIN RUN
{{alters}}
tran {{step}}n {{stop}}n 0 {{step}}n
meas tran delay1 trig v(in) val={{mid}} td={{start1}}n {{pin_edge1}}=1 targ v(out) val={{mid}} td={{start1}}n {{out_edge1}}=1
meas tran slew1 trig v(out) val={{from1}} td={{start1}}n {{out_edge1}}=1 targ v(out) val={{to1}} td={{start1}}n {{out_edge1}}=1
meas tran charge1 integ i(vdut) from={{start1}}n to={{start2}}n
meas tran level1 find v(out) at={{start2}}n
meas tran pin1 integ i(vsense) from={{start1}}n to={{start2}}n
meas tran delay2 trig v(in) val={{mid}} td={{start2}}n {{pin_edge2}}=1 targ v(out) val={{mid}} td={{start2}}n {{out_edge2}}=1
meas tran slew2 trig v(out) val={{from2}} td={{start2}}n {{out_edge2}}=1 targ v(out) val={{to2}} td={{start2}}n {{out_edge2}}=1
meas tran charge2 integ i(vdut) from={{start2}}n to={{end}}n
meas tran level2 find v(out) at={{end}}n
meas tran pin2 integ i(vsense) from={{start2}}n to={{end}}n
echo RUN {{state}} {{out_edge1}} $&delay1 $&slew1 $&charge1 $&level1 $&pin1 {{out_edge2}} $&delay2 $&slew2 $&charge2 $&level2 $&pin2
destroy all
* END RUN
.endc
.end
