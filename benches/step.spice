* Tausink step circuit and analyses, shared by step.sp and step_loaded.sp
.include ../top/tausink.spice
.include led.spice

.param speed=3 rise=0.5u fall=2.0u edge=2n
.param s0={speed-2*floor(speed/2)} s1={floor(speed/2)}

vdd VDD 0 {vdd}
.include reference.spice
ren VDD EN 1k

* Code 2 is 00010 and code 31 is 11111, so bit 1 stays high
vcode0 code0_source 0 pwl(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0)
rcode0 code0_source code0 1k
rcode1 VDD code1 1k
vcode2 code2_source 0 pwl(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0)
rcode2 code2_source code2 1k
vcode3 code3_source 0 pwl(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0)
rcode3 code3_source code3 1k
vcode4 code4_source 0 pwl(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0)
rcode4 code4_source code4 1k
vspeed0 speed0_source 0 {vdd*s0}
rspeed0 speed0_source speed0 1k
vspeed1 speed1_source 0 {vdd*s1}
rspeed1 speed1_source speed1 1k

xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vanode anode 0 3.3
xled anode pad bench_led
cpad pad 0 20p
vout pad OUT 0

* Layout loads of the first-circuit review, scaled by layout_load. The
* assembly joins the conveyor side of G and the mirror gates at xdut.g.
* A load on a net name that the assembly lacks makes a new floating node
* without an error, only a singular-matrix warning in the log, so check the
* log of step_loaded after the top level changes.
xload_a xdut.a 0 cparasitic C={0.3p*layout_load}
xload_g xdut.g 0 cparasitic C={0.3p*layout_load}
xload_cg xdut.cg 0 cparasitic C={0.3p*layout_load}
xload_dout xdut.xcore.dout 0 cparasitic C={0.3p*layout_load}
xload_din xdut.xcore.din 0 cparasitic C={0.1p*layout_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) v(code4) v(VDD) v(xdut.xcore.din) v(xdut.g) v(xdut.a) @n.xdut.xcore.xccii.xmou1.nsg13_hv_pmos[ids] @n.xdut.xcore.xccii.xmou2.nsg13_hv_pmos[ids] @n.xdut.xcore.xccii.xmou3.nsg13_hv_pmos[ids] @n.xdut.xcore.xccii.xmod1.nsg13_hv_nmos[ids] @n.xdut.xcore.xccii.xmod2.nsg13_hv_nmos[ids] @n.xdut.xcore.xccii.xmod3.nsg13_hv_nmos[ids]
tran 0.5n 3.5u
let iout = i(vout)
let code4 = v(code4)
let vdd = v(VDD)
let din = v(xdut.xcore.din)
let g = v(xdut.g)
let a = v(xdut.a)
* output segment currents of the conveyor, pull-up and pull-down
let iccii_up = abs(@n.xdut.xcore.xccii.xmou1.nsg13_hv_pmos[ids])+abs(@n.xdut.xcore.xccii.xmou2.nsg13_hv_pmos[ids])+abs(@n.xdut.xcore.xccii.xmou3.nsg13_hv_pmos[ids])
let iccii_down = abs(@n.xdut.xcore.xccii.xmod1.nsg13_hv_nmos[ids])+abs(@n.xdut.xcore.xccii.xmod2.nsg13_hv_nmos[ids])+abs(@n.xdut.xcore.xccii.xmod3.nsg13_hv_nmos[ids])
wrdata step11.txt iout code4 vdd din g a iccii_up iccii_down

alterparam speed = 0
reset
save i(vout) v(code4) v(VDD) v(xdut.xcore.din) v(xdut.g) v(xdut.a)
tran 0.5n 2.0u
let iout = i(vout)
let code4 = v(code4)
let vdd = v(VDD)
let din = v(xdut.xcore.din)
let g = v(xdut.g)
let a = v(xdut.a)
wrdata step00.txt iout code4 vdd din g a
.endc
