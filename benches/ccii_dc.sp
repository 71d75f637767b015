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
save a i(vg1) i(vg2) i(vg3) i(va1) i(vdd1)

* sweeps at four gate voltages, A limited to 0.1 to 2.4 V. Each side is swept
* outward from A = G, where the operating point is easy to find. The drive is
* read 0.3 V beyond the window edge that the same sweep finds (V_w + 0.3 V).
set ioffmax = 0
foreach gv 0.65 1.0 1.3 1.55
  alter vg dc = $gv
  let lo = $gv - 1.0
  let hi = $gv + 1.0
  if lo < 0.1
    let lo = 0.1
  end
  if hi > 2.4
    let hi = 2.4
  end
  if $gv < 1
    set tag = g065
  end
  if $gv = 1.0
    set tag = g100
  end
  if $gv = 1.3
    set tag = g130
  end
  if $gv = 1.55
    set tag = g155
  end

* pull-up side: the window edge at 1 uA, and the conveyor current 0.3 V beyond it
  dc va $gv $&hi 0.002
  let av = v(a)
  let iout = i(vg1) - i(vg2)
  let dv = av - $gv
  let win_hi_{$tag}_v = vecmin(av + 10 * (iout le 1e-6)) - $gv
  let aup = $gv + win_hi_{$tag}_v + 0.3
  let mup = abs(av - aup) lt 0.0011
  let iup_{$tag}_ua = 1e6 * mean(iout * mup) / mean(mup)
  let dvup_{$tag}_v = aup - $gv
  print iup_{$tag}_ua dvup_{$tag}_v win_hi_{$tag}_v

* speed 00 against power-down, and R from the slope near A = G. With mismatch,
* x2 and x3 draw their own R, and ioff then shows the R mismatch instead.
  let ioffu = vecmax(abs(i(vg2) - i(vg3)))
  set ioffu = $&ioffu
  let near = dv lt 0.1
  let r_{$tag}_kohm = 1e-3 * mean(dv * dv * near) / mean(dv * i(vg3) * near)
  print r_{$tag}_kohm

* pull-down side: the window edge at 1 uA, and the conveyor current 0.3 V beyond it
  dc va $gv $&lo -0.002
  let av = v(a)
  let iout = i(vg1) - i(vg2)
  let dv = av - $gv
  let win_lo_{$tag}_v = vecmax(av - 10 * (iout ge -1e-6)) - $gv
  let adn = $gv + win_lo_{$tag}_v - 0.3
  let mdn = abs(av - adn) lt 0.0011
  let idn_{$tag}_ua = 1e6 * mean(iout * mdn) / mean(mdn)
  let dvdn_{$tag}_v = adn - $gv
  let ioffu = $ioffu
  let ioffd = vecmax(abs(i(vg2) - i(vg3)))
  let ioff_{$tag}_na = 1e9 * (ioffd + (ioffu - ioffd) * (ioffu gt ioffd))
  print idn_{$tag}_ua dvdn_{$tag}_v win_lo_{$tag}_v ioff_{$tag}_na
  let prev = $ioffmax
  let ioffmax = prev + (ioff_{$tag}_na - prev) * (ioff_{$tag}_na gt prev)
  set ioffmax = $&ioffmax
  destroy all
end
let ioff_max_na = $ioffmax
print ioff_max_na

* rest currents from a transient with A = G, averaged over the second microsecond.
* ia_rest is what the cell takes out of A, which the DAC then misses in M20.
set irestmax = 0
set iamax = 0
set iddmax = 0
foreach gv 0.65 1.0 1.3 1.55
  alter vg dc = $gv
  alter va dc = $gv
  tran 10n 2u
  linearize i(vg1) i(va1) i(vdd1)
  let late = time ge 1e-6
  if $gv < 1
    set tag = g065
  end
  if $gv = 1.0
    set tag = g100
  end
  if $gv = 1.3
    set tag = g130
  end
  if $gv = 1.55
    set tag = g155
  end
  let irest_{$tag}_na = 1e9 * mean(i(vg1) * late) / mean(late)
  let idd_rest_{$tag}_ua = -1e6 * mean(i(vdd1) * late) / mean(late)
  let ia_rest_{$tag}_na = 1e9 * mean(i(va1) * late) / mean(late)
  print irest_{$tag}_na ia_rest_{$tag}_na idd_rest_{$tag}_ua
  let prev = $irestmax
  let irestmax = prev + (abs(irest_{$tag}_na) - prev) * (abs(irest_{$tag}_na) gt prev)
  set irestmax = $&irestmax
  let prev = $iamax
  let iamax = prev + (abs(ia_rest_{$tag}_na) - prev) * (abs(ia_rest_{$tag}_na) gt prev)
  set iamax = $&iamax
  let prev = $iddmax
  let iddmax = prev + (idd_rest_{$tag}_ua - prev) * (idd_rest_{$tag}_ua gt prev)
  set iddmax = $&iddmax
  destroy all
end
let irest_na = $irestmax
let ia_rest_na = $iamax
let idd_rest_ua = $iddmax
print irest_na ia_rest_na idd_rest_ua

* power-down: ENB high, VBO pulled to VDD, A = G = 0.65 V
alter ve dc = $&vddc
alter ibo dc = 0
alter rbo r = 1k
alter vg dc = 0.65
alter va dc = 0.65
tran 10n 2u
linearize i(vg1) i(vdd1)
let late = time ge 1e-6
let ipd_g_na = 1e9 * mean(i(vg1) * late) / mean(late)
let idd_pd_na = -1e9 * mean(i(vdd1) * late) / mean(late)
print ipd_g_na idd_pd_na
.endc

.end
