* Tausink gate stress: every node voltage at the static cases and through a code 2 to 31 step
.include ../top/tausink.spice
.include led.spice

.param code=31 enable=1 step=0 rise=0.5u fall=2.0u edge=2n
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

vdd VDD 0 {vdd}
.include reference.spice
ven en_source 0 {vdd*enable}
ren en_source EN 1k

* with step = 1 every bit goes high between rise and fall (code 31)
vcode0 code0_source 0 pwl(0 {vdd*b0} {rise} {vdd*b0} {rise+edge} {vdd*(b0+step*(1-b0))} {fall} {vdd*(b0+step*(1-b0))} {fall+edge} {vdd*b0})
rcode0 code0_source code0 1k
vcode1 code1_source 0 pwl(0 {vdd*b1} {rise} {vdd*b1} {rise+edge} {vdd*(b1+step*(1-b1))} {fall} {vdd*(b1+step*(1-b1))} {fall+edge} {vdd*b1})
rcode1 code1_source code1 1k
vcode2 code2_source 0 pwl(0 {vdd*b2} {rise} {vdd*b2} {rise+edge} {vdd*(b2+step*(1-b2))} {fall} {vdd*(b2+step*(1-b2))} {fall+edge} {vdd*b2})
rcode2 code2_source code2 1k
vcode3 code3_source 0 pwl(0 {vdd*b3} {rise} {vdd*b3} {rise+edge} {vdd*(b3+step*(1-b3))} {fall} {vdd*(b3+step*(1-b3))} {fall+edge} {vdd*b3})
rcode3 code3_source code3 1k
vcode4 code4_source 0 pwl(0 {vdd*b4} {rise} {vdd*b4} {rise+edge} {vdd*(b4+step*(1-b4))} {fall} {vdd*(b4+step*(1-b4))} {fall+edge} {vdd*b4})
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
set filetype=binary

* static cases: codes 0, 1 and 31 enabled, code 31 powered down
foreach code 0 1 31
  alterparam code = $code
  reset
  op
  write gate_stress_code{$code}.raw
  destroy all
end
alterparam enable = 0
reset
op
write gate_stress_off.raw
destroy all

* the full step at speed 11, where the conveyor's output devices swing hardest
alterparam enable = 1
alterparam code = 2
alterparam step = 1
reset
tran 1n 3.5u
write gate_stress_step.raw
.endc
.end
