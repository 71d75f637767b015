* Tausink model: steps that the fit never saw, code 2 to 16 and 8 to 31 and back, on the transistors
.include ../../top/tausink.spice
.include ../led.spice

.param code_from=2 code_to=16 rise=0.5u fall=2.0u edge=2n
.param f0={code_from-2*floor(code_from/2)} f1={floor(code_from/2)-2*floor(code_from/4)}
.param f2={floor(code_from/4)-2*floor(code_from/8)} f3={floor(code_from/8)-2*floor(code_from/16)}
.param f4={floor(code_from/16)}
.param t0={code_to-2*floor(code_to/2)} t1={floor(code_to/2)-2*floor(code_to/4)}
.param t2={floor(code_to/4)-2*floor(code_to/8)} t3={floor(code_to/8)-2*floor(code_to/16)}
.param t4={floor(code_to/16)}

vdd VDD 0 {vdd}
.include ../reference.spice
ren VDD EN 1k

* each code pin goes from its level at code_from to its level at code_to and back, with 2 ns edges
vcode0 code0_source 0 pwl(0 {vdd*f0} {rise} {vdd*f0} {rise+edge} {vdd*t0} {fall} {vdd*t0} {fall+edge} {vdd*f0})
rcode0 code0_source code0 1k
vcode1 code1_source 0 pwl(0 {vdd*f1} {rise} {vdd*f1} {rise+edge} {vdd*t1} {fall} {vdd*t1} {fall+edge} {vdd*f1})
rcode1 code1_source code1 1k
vcode2 code2_source 0 pwl(0 {vdd*f2} {rise} {vdd*f2} {rise+edge} {vdd*t2} {fall} {vdd*t2} {fall+edge} {vdd*f2})
rcode2 code2_source code2 1k
vcode3 code3_source 0 pwl(0 {vdd*f3} {rise} {vdd*f3} {rise+edge} {vdd*t3} {fall} {vdd*t3} {fall+edge} {vdd*f3})
rcode3 code3_source code3 1k
vcode4 code4_source 0 pwl(0 {vdd*f4} {rise} {vdd*f4} {rise+edge} {vdd*t4} {fall} {vdd*t4} {fall+edge} {vdd*f4})
rcode4 code4_source code4 1k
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
save i(vout) v(code4) v(VDD) v(xdut.xcore.din) v(xdut.g) v(xdut.a)
tran 0.5n 3.5u
let iout = i(vout)
let code4 = v(code4)
let vdd = v(VDD)
let din = v(xdut.xcore.din)
let g = v(xdut.g)
let a = v(xdut.a)
wrdata unseen_2_16.txt iout code4 vdd din g a
destroy all

alterparam code_from = 8
alterparam code_to = 31
reset
tran 0.5n 3.5u
let iout = i(vout)
let code4 = v(code4)
let vdd = v(VDD)
let din = v(xdut.xcore.din)
let g = v(xdut.g)
let a = v(xdut.a)
wrdata unseen_8_31.txt iout code4 vdd din g a
.endc
.end
