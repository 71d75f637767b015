* sink_ccii drive into G beyond its window at speed 11, VBO from sink_bias on the bench reference
.include ../build/cells/sink_bias.spice

vdd VDD 0 {vdd}
.include reference.spice
ren VDD EN 1k
xbias VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias

* x1 runs at speed 11 and x2 at speed 00 on the same A and G. The difference of
* their G currents is the conveyor's own drive, with the current in R taken out.
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
x1 vdd1 0 VBO ENB a1 g1 s0 s1 sink_ccii
x2 vdd2 0 VBO ENB a g2 z0 z1 sink_ccii
va1 a a1 0
vg1 g1 g 0
vg2 g2 g 0
va a 0 1.0
vg g 0 1.0

* speed bits through 1 kOhm
rs0 VDD s0 1k
rs1 VDD s1 1k
rz0 z0 0 1k
rz1 z1 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a i(vg1) i(vg2)

* each side swept outward from A = G, with A kept within 0.1 to 2.4 V
foreach gv 0.65 1.00 1.30 1.55
  alter vg dc = $gv
  let lo = $gv - 1.0
  let hi = $gv + 1.0
  if lo < 0.1
    let lo = 0.1
  end
  if hi > 2.4
    let hi = 2.4
  end
  dc va $gv $&hi 0.002
  let av = v(a)
  let ig1 = i(vg1)
  let ig2 = i(vg2)
  wrdata ccii_block_{$gv}_up.txt av ig1 ig2
  dc va $gv $&lo -0.002
  let av = v(a)
  let ig1 = i(vg1)
  let ig2 = i(vg2)
  wrdata ccii_block_{$gv}_down.txt av ig1 ig2
  destroy all
end
.endc

.end
