* Tausink input pins: switching threshold of each input stage and the pin current
.include ../top/tausink.spice

* Each pin in turn steps from VDD to 0.7 VDD, ramps to 0.3 VDD in 1 us and back,
* and returns to VDD; EN comes last, so that the code and speed stages are enabled
.param supply={vdd}
.param k07={0.7*supply} k03={0.3*supply}
.param t0=0.5u t1=3.5u t2=6.5u t3=9.5u t4=12.5u
vdd VDD 0 {supply}
.include reference.spice
vcode0 code0 0 pwl(0 {supply} {t0} {supply} {t0+50n} {k07} {t0+300n} {k07} {t0+1.3u} {k03} {t0+1.55u} {k03} {t0+2.55u} {k07} {t0+2.6u} {supply})
vcode4 code4 0 pwl(0 {supply} {t1} {supply} {t1+50n} {k07} {t1+300n} {k07} {t1+1.3u} {k03} {t1+1.55u} {k03} {t1+2.55u} {k07} {t1+2.6u} {supply})
vspeed0 speed0 0 pwl(0 {supply} {t2} {supply} {t2+50n} {k07} {t2+300n} {k07} {t2+1.3u} {k03} {t2+1.55u} {k03} {t2+2.55u} {k07} {t2+2.6u} {supply})
vspeed1 speed1 0 pwl(0 {supply} {t3} {supply} {t3+50n} {k07} {t3+300n} {k07} {t3+1.3u} {k03} {t3+1.55u} {k03} {t3+2.55u} {k07} {t3+2.6u} {supply})
ven EN 0 pwl(0 {supply} {t4} {supply} {t4+50n} {k07} {t4+300n} {k07} {t4+1.3u} {k03} {t4+1.55u} {k03} {t4+2.55u} {k07} {t4+2.6u} {supply})
vcode1 code1 0 {supply}
vcode2 code2 0 {supply}
vcode3 code3 0 {supply}
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 1.0

.control
set num_threads=1
save v(VDD) v(code0) v(code4) v(speed0) v(speed1) v(EN) i(vcode0) i(vcode4) i(vspeed0) i(vspeed1) i(ven) v(xdut.xcore.xdac.kb0) v(xdut.xcore.xdac.kb4) v(xdut.xcore.xccii.speed0_sense) v(xdut.xcore.xccii.speed1_sense) v(xdut.xcore.xbias.ens)
tran 2n 16u
let half = v(VDD)[0] / 2
let start = 0.5u

* first-stage outputs and pin currents by pin name
let internal_code0 = v(xdut.xcore.xdac.kb0)
let internal_code4 = v(xdut.xcore.xdac.kb4)
let internal_speed0 = v(xdut.xcore.xccii.speed0_sense)
let internal_speed1 = v(xdut.xcore.xccii.speed1_sense)
let internal_en = v(xdut.xcore.xbias.ens)
let current_code0 = i(vcode0)
let current_code4 = i(vcode4)
let current_speed0 = i(vspeed0)
let current_speed1 = i(vspeed1)
let current_en = i(ven)
foreach pin code0 code4 speed0 speed1 en
  let internal = internal_$pin
  let pin_current = current_$pin * 1e12
  let pin_voltage = v($pin)
  let from_high = start + 0.2u
  let to_high = start + 0.3u
  let from_low = start + 1.45u
  let to_low = start + 1.55u
  let fall_from = start + 0.3u
  let rise_from = start + 1.55u
  meas tran current_high_pa avg pin_current from=$&from_high to=$&to_high
  meas tran current_low_pa avg pin_current from=$&from_low to=$&to_low
  meas tran falling_at when internal=half rise=1 from=$&fall_from
  meas tran rising_at when internal=half fall=1 from=$&rise_from
  meas tran threshold_falling find pin_voltage at=falling_at
  meas tran threshold_rising find pin_voltage at=rising_at
  echo "{$pin}_threshold_falling = $&threshold_falling"
  echo "{$pin}_threshold_rising = $&threshold_rising"
  echo "{$pin}_current_at_07vdd_pa = $&current_high_pa"
  echo "{$pin}_current_at_03vdd_pa = $&current_low_pa"
  let start = start + 3u
end
.endc
.end
