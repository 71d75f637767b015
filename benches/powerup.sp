* Tausink power-up: VDD ramped in 10 us with EN high, code 31 and the reference already sinking
.include ../top/tausink.spice
.include led.spice

.param ramp=10u
vdd VDD 0 pwl(0 0 {ramp} {vdd})
.include reference.spice
ren VDD EN 1k
rcode0 VDD code0 1k
rcode1 VDD code1 1k
rcode2 VDD code2 1k
rcode3 VDD code3 1k
rcode4 VDD code4 1k
rspeed0 VDD speed0 1k
rspeed1 VDD speed1 1k

xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vanode anode 0 3.3
xled anode pad bench_led
cpad pad 0 20p
vout pad OUT 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) v(VDD) v(xdut.xcore.vp) v(xdut.xcore.vpc) v(xdut.cg) v(xdut.g)
tran 2n 20u
let iout = i(vout)
let vdd = v(VDD)
let vp = v(xdut.xcore.vp)
let vpc = v(xdut.xcore.vpc)
let cg = v(xdut.cg)
let g = v(xdut.g)
wrdata powerup.txt iout vdd vp vpc cg g
.endc
.end
