* deck with a device line that ngspice cannot read
.include run.inc
xbroken y a 0 0 sg13_lv_nmos w=0.78u l=
vdd vdd 0 {vdd}
.tran 1p 1n
.end
