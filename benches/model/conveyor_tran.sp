* Tausink model: conveyor drive after steps of A
.include ../reference.spice
.include conveyor_cells.spice

* A leaves the window upward and comes back, then downward, with G held
.param gate=1.0 up=0.45 down=0.35 edge=2n
va a 0 pwl(0 {gate} 100n {gate} {100n+edge} {gate+up} 400n {gate+up} {400n+edge} {gate}
+ 700n {gate} {700n+edge} {gate-down} 1000n {gate-down} {1000n+edge} {gate} 1300n {gate})
vg g 0 {gate}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a) v(g) i(vg1) i(vg2) i(va1) i(va2)
tran 0.1n 1300n
linearize v(a) v(g) i(vg1) i(vg2) i(va1) i(va2)
let a_v = v(a)
let g_v = v(g)
let drive = i(vg1) - i(vg2)
let sense = i(va1) - i(va2)
wrdata conveyor_a_steps.txt a_v g_v drive sense
.endc
.end
