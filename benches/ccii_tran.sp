* sink_ccii step response on the real mirror gate: code 2 to 31 and back at speed 11 and 00

.csparam vddc = {vdd}

* device under test
vdd1 vdd1 0 {vdd}
x1 vdd1 0 vbo enb a gc s0 s1 sink_ccii
vcg gc g 0

* A shadow copy at speed 00 sees the same A and G through ideal buffers. Its G
* current is the part that R, C_F and the cell's own gate load carry, so the
* difference is the conveyor's output current.
vdd2 vdd2 0 {vdd}
ea2 a2 0 a 0 1
eg2 g2 0 g 0 1
x2 vdd2 0 vbo enb a2 g2c z0 z1 sink_ccii
vcg2 g2c g2 0

* VBO stand-in: the bias device on an ideal 2 uA sink
vddb vddb 0 {vdd}
xpbo vbo vbo vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
ibo vbo 0 2u

* enable and speed bits through 1 kOhm
ve ens 0 0
re ens enb 1k
vs0 s0s 0 0
rs0 s0s s0 1k
vs1 s1s 0 0
rs1 s1s s1 1k
rz0 z0 0 1k
rz1 z1 0 1k

* DAC stand-in: 6.4 uA to 99.2 uA and back with 2 ns edges, losing its current
* as A comes within 0.7 V of VDD like the cascoded units do
vdac vdac 0 pwl(0 6.4 1u 6.4 1.002u 99.2 3u 99.2 3.002u 6.4 5u 6.4)
bdac vddb a i = 1e-6 * v(vdac) / (1 + exp((v(a) - {vdd} + 0.7) / 0.03))
ca a 0 0.4p

* input side: cascode MC on M20, 20 units of M21 with drains at 0.5 V
vcn cn 0 1.35
xmc a cn din 0 sg13_hv_nmos w=40u l=0.5u ng=4 m=1
vm20 din d20 0
xm20 d20 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
vd21 d21 0 0.5

* rough start for the operating point of the diode loop
.nodeset v(g)=0.7 v(a)=0.7
xm21a d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21b d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21c d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21d d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21e d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21f d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21g d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21h d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21i d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21j d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21k d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21l d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21m d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21n d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21o d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21p d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21q d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21r d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21s d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xm21t d21 g 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1

* Window copies: x3 at speed 11 and x4 at speed 00 on ideal A and G, with a
* bias device of their own. They sit still in the transients, and a DC sweep
* afterwards finds the window edges at the G levels that the transient reached.
x3 vdd3 0 vbo3 enb as g3c s0 s1 sink_ccii
x4 vdd3 0 vbo3 enb as g4c z0 z1 sink_ccii
vdd3 vdd3 0 {vdd}
vgs3 g3c gs 0
vgs4 g4c gs 0
vas as 0 1.0
vgs gs 0 1.0
xpbo3 vbo3 vbo3 vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
ibo3 vbo3 0 2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a g as i(vcg) i(vcg2) i(vm20) i(vdd1) i(vgs3) i(vgs4)

* speed 00 first: the plain diode through R, for the boost ratio
tran 0.2n 5u
let im = i(vm20)
wrdata ccii_tran00.txt im
destroy all

* speed 11
alter vs0 dc = $&vddc
alter vs1 dc = $&vddc
tran 0.2n 5u
let av = v(a)
let gv = v(g)
let iccii = i(vcg) - i(vcg2)
let ig = i(vcg)
let im = i(vm20)
let idd = i(vdd1)
wrdata ccii_tran11.txt av gv iccii ig im idd
meas tran g_high find v(g) at=2.95u
meas tran g_low find v(g) at=4.95u
let top = g_high + 0.8
let bottom = g_low - 0.6
if bottom < 0.05
  let bottom = 0.05
end
set g_high = $&g_high
set g_low = $&g_low
set top = $&top
set bottom = $&bottom
destroy all

* window edges: the pull-up at G of code 31, the pull-down at G of code 2
alter vgs dc = $g_high
dc vas $g_high $top 0.001
let av = v(as)
let iccii = i(vgs3) - i(vgs4)
let gv = av * 0 + $g_high
wrdata ccii_window_up.txt av gv iccii
destroy all
alter vgs dc = $g_low
dc vas $g_low $bottom -0.001
let av = v(as)
let iccii = i(vgs3) - i(vgs4)
let gv = av * 0 + $g_low
wrdata ccii_window_down.txt av gv iccii
.endc

.end
