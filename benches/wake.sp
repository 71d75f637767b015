* Tausink wake: EN rising at code 31 after a long power-down
.include ../top/tausink.spice
.include led.spice
.include drive.spice

.param wake=5u
ven en_source 0 pwl(0 0 {wake} 0 {wake+2n} {vdd})
ren en_source EN 1k
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vanode anode 0 3.3
xled anode pad bench_led
cpad pad 0 20p
vout pad OUT 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) v(EN) v(VDD) v(xdut.xcore.vp) v(xdut.cg) v(xdut.g)
tran 2n 9u
let iout = i(vout)
let en = v(EN)
let vdd = v(VDD)
let vp = v(xdut.xcore.vp)
let cg = v(xdut.cg)
let g = v(xdut.g)
wrdata wake.txt iout en vdd vp cg g
.endc
.end
