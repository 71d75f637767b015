* Tausink at code 1: wake at code 1, and a step from code 0 to 1 with EN high
.include ../top/tausink.spice
.include led.spice

.param edge=2u wake=1
vdd VDD 0 {vdd}
.include reference.spice

* wake = 1: EN rises at the edge with code 1 set; wake = 0: EN high, code0 rises at the edge
ven en_source 0 pwl(0 {vdd*(1-wake)} {edge} {vdd*(1-wake)} {edge+2n} {vdd})
ren en_source EN 1k
vcode0 code0_source 0 pwl(0 {vdd*wake} {edge} {vdd*wake} {edge+2n} {vdd})
rcode0 code0_source code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k
rcode4 0 code4 1k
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
foreach mode 1 0
  alterparam wake = $mode
  reset
  save i(vout) v(EN) v(code0) v(VDD) v(xdut.a) v(xdut.g) v(xdut.xcore.din) v(xdut.xcore.dout) v(xdut.cg) v(xdut.xcore.vp) v(xdut.xcore.vpc) v(xdut.xcore.vcn) v(xdut.xcore.vbo) v(xdut.xcore.xccii.up_ref) v(xdut.xcore.xccii.dn_ref) v(xdut.xcore.xccii.up_gate) v(xdut.xcore.xccii.dn_gate) v(xdut.xcore.xccii.gbuf) v(xdut.xcore.xccii.up_ref_top) v(xdut.xcore.xccii.nbias)
  tran 1n 8u
  let iout = i(vout)
  let en = v(EN)
  let code0 = v(code0)
  let vdd = v(VDD)
  let a = v(xdut.a)
  let g = v(xdut.g)
  let din = v(xdut.xcore.din)
  let dout = v(xdut.xcore.dout)
  let cg = v(xdut.cg)
  let vp = v(xdut.xcore.vp)
  let vpc = v(xdut.xcore.vpc)
  let vcn = v(xdut.xcore.vcn)
  let vbo = v(xdut.xcore.vbo)
  let up_ref = v(xdut.xcore.xccii.up_ref)
  let dn_ref = v(xdut.xcore.xccii.dn_ref)
  let up_gate = v(xdut.xcore.xccii.up_gate)
  let dn_gate = v(xdut.xcore.xccii.dn_gate)
  let gbuf = v(xdut.xcore.xccii.gbuf)
  let up_ref_top = v(xdut.xcore.xccii.up_ref_top)
  let nbias = v(xdut.xcore.xccii.nbias)
  wrdata lowcode{$mode}.txt iout en code0 vdd a g din dout cg vp vpc vcn vbo up_ref dn_ref up_gate dn_gate gbuf up_ref_top nbias
end
.endc
.end
