* Tausink input pins: switching threshold of each input stage and the pin current, at VDD 2.7 and 3.6 V
.include ../top/tausink.spice

.param supply=3.6
vdd VDD 0 {supply}
.include reference.spice
ven EN 0 {supply}
vcode0 code0 0 {supply}
vcode1 code1 0 {supply}
vcode2 code2 0 {supply}
vcode3 code3 0 {supply}
vcode4 code4 0 {supply}
vspeed0 speed0 0 {supply}
vspeed1 speed1 0 {supply}
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 1.0

.control
set num_threads=1
foreach supply 2.7 3.6
  alterparam supply = $supply
  reset
  set tag = 3v6
  if $supply eq 2.7
    set tag = 2v7
  end
  foreach pin en code0 code4 speed0 speed1
    dc v$pin 0 $supply 0.005
    let half = $supply / 2
    let low = 0.3 * $supply
    let high = 0.7 * $supply
    let internal = v(xdut.xcore.xbias.ens)
    if $pin eq code0
      let internal = v(xdut.xcore.xdac.kb0)
    end
    if $pin eq code4
      let internal = v(xdut.xcore.xdac.kb4)
    end
    if $pin eq speed0
      let internal = v(xdut.xcore.xccii.speed0_sense)
    end
    if $pin eq speed1
      let internal = v(xdut.xcore.xccii.speed1_sense)
    end
    let pin_current = abs(i(v$pin)) * 1e12
    meas dc threshold when internal=half
    meas dc current_low_pa find pin_current at=low
    meas dc current_high_pa find pin_current at=high
    meas dc current_max_pa max pin_current
    let threshold_fraction = threshold / $supply
    echo "{$pin}_threshold_{$tag} = $&threshold"
    echo "{$pin}_threshold_fraction_{$tag} = $&threshold_fraction"
    echo "{$pin}_current_low_pa_{$tag} = $&current_low_pa"
    echo "{$pin}_current_high_pa_{$tag} = $&current_high_pa"
    echo "{$pin}_current_max_pa_{$tag} = $&current_max_pa"
    destroy all
  end
end
.endc
.end
