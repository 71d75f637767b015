* Tausink model: conveyor DC drive against A - G
.include ../reference.spice
.include conveyor_cells.spice
.csparam top_v = {vdd - 0.2}
va a 0 1.0
vg g 0 1.0

* a third conveyor at speed 11 with A and G on one node: its rest current into the sink's A and G
x3 VDD 0 VBO ENB rest rest s0 s1 sink_ccii
vrest rest 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a) v(g) i(vg1) i(vg2) i(va1) i(va2)
dc va 0.05 $&top_v 0.01 vg 0.5 1.7 0.1
let a_v = v(a)
let g_v = v(g)
let drive = i(vg1) - i(vg2)
let sense = i(va1) - i(va2)
wrdata conveyor_dc.txt g_v a_v drive sense

save v(rest) i(vrest)
dc vrest 0.05 1.7 0.01
let gate_v = v(rest)
let current = i(vrest)
wrdata conveyor_rest.txt gate_v current
.endc
.end
