* sink_ccii DC transfer: output current against A - G, window, rest and power-down currents

.csparam vddc = {vdd}

* x1 runs at speed 11 and x2 at speed 00 on the same A and G. The difference of
* their G currents is the conveyor's own output, with the current in R taken out.
* x3 is powered down, so x2 against x3 shows what speed 00 leaves beside R.
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
x1 vdd1 0 vbo enb a1 g1 s0 s1 sink_ccii
x2 vdd2 0 vbo enb a g2 z0 z1 sink_ccii
x3 vdd3 0 vdd3 vdd3 a g3 z0 z1 sink_ccii
va1 a a1 0
vg1 g1 g 0
vg2 g2 g 0
vg3 g3 g 0
va a 0 1.0
vg g 0 1.0

* VBO stand-in: the bias device on an ideal 2 uA sink, pulled to VDD in power-down
vddb vddb 0 {vdd}
xpbo vbo vbo vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
ibo vbo 0 2u
rbo vddb vbo 1e12

* enable and speed bits through 1 kOhm
ve ens 0 0
re ens enb 1k
vs0 s0s 0 {vdd}
rs0 s0s s0 1k
vs1 s1s 0 {vdd}
rs1 s1s s1 1k
rz0 z0 0 1k
rz1 z1 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a i(vg1) i(vg2) i(vg3) i(va1) i(vdd1)

* Sweeps at four gate voltages, each side outward from A = G, where the
* operating point is easy to find, with A kept within 0.1 to 2.4 V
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
  let ig3 = i(vg3)
  wrdata ccii_dc_{$gv}_up.txt av ig1 ig2 ig3
  dc va $gv $&lo -0.002
  let av = v(a)
  let ig1 = i(vg1)
  let ig2 = i(vg2)
  let ig3 = i(vg3)
  wrdata ccii_dc_{$gv}_down.txt av ig1 ig2 ig3
  destroy all
end

* rest currents with A = G
foreach gv 0.65 1.00 1.30 1.55
  alter vg dc = $gv
  alter va dc = $gv
  tran 10n 2u
  let ig1 = i(vg1)
  let ia1 = i(va1)
  let idd1 = i(vdd1)
  wrdata ccii_rest_{$gv}.txt ig1 ia1 idd1
  destroy all
end

* power-down: ENB high, VBO pulled to VDD, A = G = 0.65 V
alter ve dc = $&vddc
alter ibo dc = 0
alter rbo r = 1k
alter vg dc = 0.65
alter va dc = 0.65
tran 10n 2u
let ig1 = i(vg1)
let ia1 = i(va1)
let idd1 = i(vdd1)
wrdata ccii_power_down.txt ig1 ia1 idd1
.endc

.end
