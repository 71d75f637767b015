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

.control
set num_threads=1
save a g i(vcg) i(vcg2) i(vm20) i(vdd1)

* speed 00 first: the plain diode through R, for the boost ratio
tran 0.2n 5u
linearize a i(vm20)
let t = time
let rising = (t gt 1e-6) and (i(vm20) ge 52.8e-6)
let th00 = 1e9 * (vecmin(t + 1 - rising) - 1e-6)
set th00 = $&th00
destroy all

* speed 11
alter vs0 dc = $&vddc
alter vs1 dc = $&vddc
tran 0.2n 5u
linearize a g i(vcg) i(vcg2) i(vm20) i(vdd1)
let t = time
let n = length(t)
let iout = i(vcg) - i(vcg2)
let vag = v(a) - v(g)
let im = i(vm20)
let rising = (t gt 1e-6) and (im ge 52.8e-6)
let t_half11_ns = 1e9 * (vecmin(t + 1 - rising) - 1e-6)
let t_half00_ns = $th00
let boost = t_half00_ns / t_half11_ns
print t_half00_ns t_half11_ns boost

* rest, averaged over the 200 ns before the rising edge
let rest = (t gt 0.8e-6) and (t lt 1e-6)
let irest_na = 1e9 * mean(i(vcg) * rest) / mean(rest)
let idd_rest_ua = -1e6 * mean(i(vdd1) * rest) / mean(rest)
print irest_na idd_rest_ua

* fixed window edges near the cell's: ccii_dc finds the 1 uA edges at 0.24 to 0.34 V
* for the pull-up and 0.15 to 0.25 V for the pull-down over G and the four corners
let vw_up = 0.3
let vw_dn = 0.2

* rising edge: pull-up fires as A rises past G + vw_up. The release delay runs
* from A coming back inside the window to the output falling under 10 % of its
* peak, so it is negative when the output has tapered off before A is back.
let w = (t gt 1e-6) and (t lt 3e-6)
let ipk_up_ua = 1e6 * vecmax(iout * w)
let beyond = w * (vag gt vw_up)
let on = w * (iout gt 0.1e-6 * ipk_up_ua)
let fire_up_ns = 1e9 * (vecmin(t + 1 - on) - vecmin(t + 1 - beyond))
let release_up_ns = 1e9 * (vecmax(t * on) - vecmax(t * beyond))
let last = (t gt 2.95e-6) and (t lt 3e-6)
let final = mean(im * last) / mean(last)
let off = w * (abs(im - final) gt 0.93e-6)
let settle_up_ns = 1e9 * (vecmax(t * off) - 1e-6)
let up = w * (iout gt 10e-6)
let dn = w * (iout lt -10e-6)
let fires_up_rise = mean(up[1,n-1] * (1 - up[0,n-2])) * (n - 1)
let fires_dn_rise = mean(dn[1,n-1] * (1 - dn[0,n-2])) * (n - 1)
print ipk_up_ua fire_up_ns release_up_ns settle_up_ns fires_up_rise fires_dn_rise

* falling edge: pull-down fires as A falls past G - vw_dn
let w = (t gt 3e-6) and (t lt 5e-6)
let ipk_dn_ua = 1e6 * vecmin(iout * w)
let beyond = w * (vag lt -vw_dn)
let on = w * (iout lt 0.1e-6 * ipk_dn_ua)
let fire_dn_ns = 1e9 * (vecmin(t + 1 - on) - vecmin(t + 1 - beyond))
let release_dn_ns = 1e9 * (vecmax(t * on) - vecmax(t * beyond))
let last = t gt 4.95e-6
let final = mean(im * last) / mean(last)
let off = w * (abs(im - final) gt 0.93e-6)
let settle_dn_ns = 1e9 * (vecmax(t * off) - 3e-6)
let up = w * (iout gt 10e-6)
let dn = w * (iout lt -10e-6)
let fires_up_fall = mean(up[1,n-1] * (1 - up[0,n-2])) * (n - 1)
let fires_dn_fall = mean(dn[1,n-1] * (1 - dn[0,n-2])) * (n - 1)
print ipk_dn_ua fire_dn_ns release_dn_ns settle_dn_ns fires_up_fall fires_dn_fall
.endc

.end
