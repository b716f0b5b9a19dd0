* Shift run of the extracted ug_sipo_array, {{corner}} at {{vdd}} V and {{temp}} C
.lib cornerMOSlv.lib mos_{{process}}
.temp {{temp}}
{{includes}}

* SUPPLIES
* The array and its clock buffer have supplies of their own, so the energy of a clock cycle is read
* apart from the data and reset buffers and the loads
varray vdd_array 0 {{vdd}}
vclock vdd_clock 0 {{vdd}}
vrest vdd 0 {{vdd}}

* DRIVERS
* Straight ramps at the library's nominal slew into ug_bufclk_1, so every pin of the array sees a cell's edge
vsrc_clk src_clk 0 pwl({{clk_wave}})
vsrc_d src_d 0 pwl({{d_wave}})
vsrc_rb src_rb 0 pwl({{rb_wave}})
{{buffers}}

* ARRAY AND LOADS
{{array}}
{{loads}}

.control
set noaskquit
set num_threads=1
tran {{step}}n {{stop}}n 0 {{step}}n
{{measures}}
.endc

.end
