* Tausink model: input cascode and M20 with A, DIN and G held
.include ../reference.spice

vdd VDD 0 {vdd}
ren VDD EN 1k
xbias VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias
xwire_vcn VCN 0 cparasitic C=15f
vg G 0 1.0
vad AD 0 1.5
vdinf DIND 0 0.6
xd VDD 0 VBO ENB AD VCN G DIND DOUTD CGD CGD OUTD sink_core
voutd OUTD 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) v(ad) v(dind) i(vad) i(vdinf)

* the cascode against A at each DIN
dc vad 0.3 2.0 0.01 vdinf 0.3 0.9 0.01
let din_v = v(dind)
let a_v = v(ad)
let current = -i(vad)
wrdata mirror_cascode.txt din_v a_v current

* M20 against DIN at each G
alter vad dc = 1.5
dc vdinf 0.3 0.9 0.01 vg 0.5 1.8 0.05
let gate_v = v(g)
let din_v = v(dind)
let current = -i(vad) - i(vdinf)
wrdata mirror_m20.txt gate_v din_v current
.endc
.end
