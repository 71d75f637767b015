* Tausink line transient: VDD ramped 2.7 to 3.6 V in 1 us and back at code 31, inputs at VDD
.include ../top/tausink.spice
.include led.spice

* The ramp is the supply range itself, so the corner's own supply is not used here
.param low=2.7 high=3.6 ramp=1u
vdd VDD 0 pwl(0 {low} 4u {low} {4u+ramp} {high} 9u {high} {9u+ramp} {low})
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
save i(vout) v(VDD) v(xdut.xcore.vp) v(xdut.xcore.vpc) v(xdut.xcore.vcn) v(xdut.cg) v(xdut.g)
tran 2n 14u
let iout = i(vout)
let vdd = v(VDD)
let vp = v(xdut.xcore.vp)
let vpc = v(xdut.xcore.vpc)
let vcn = v(xdut.xcore.vcn)
let cg = v(xdut.cg)
let g = v(xdut.g)
wrdata line.txt iout vdd vp vpc vcn cg g
.endc
.end
