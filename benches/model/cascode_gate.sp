* Tausink model: the input cascode's current against its gate VCN, A held above DIN
.include ../reference.spice

vdd VDD 0 {vdd}
ren VDD EN 1k
xbias VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias
xwire_vcn VCN 0 cparasitic C=15f

* the core's VCN pin sits dv above the bias cell's VCN, which carries no current into the gate
vdv VCNX VCN 0
vg G 0 1.0
va AV 0 1.5
vdin DINV 0 0.6
xv VDD 0 VBO ENB AV VCNX G DINV DOUTV CGV CGV OUTV sink_core
vout OUTV 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dinv) v(vcnx) i(va)
dc vdv -0.01 0.01 0.01 vdin 0.3 0.9 0.01
let din_v = v(dinv)
let gate_v = v(vcnx)
let current = -i(va)
wrdata cascode_vcn.txt din_v gate_v current
.endc
.end
