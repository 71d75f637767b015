* Tausink power-down current, reference current measured in the same run
.include ../top/tausink.spice
.include drive.spice
ren 0 EN 1k

xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 3.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 20u
let idd = -i(vdd)
let iref = i(vref)
let vp = v(xdut.xcore.vp)
let vdd = v(VDD)
let vref_pin = v(IREF)
let iout = -i(vout)
wrdata sleep.txt idd iref vp vdd vref_pin iout
.endc
.end
