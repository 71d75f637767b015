* Tausink supply current at code 31, reference current measured in the same run
.include ../top/tausink.spice
.include led.spice
.include drive.spice
ren VDD EN 1k

xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vanode anode 0 3.3
xled anode OUT bench_led

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 6u
let idd = -i(vdd)
let iref = i(vref)
let vp = v(xdut.xcore.vp)
wrdata supply.txt idd iref vp
.endc
.end
