* sink_dac gain per code and compliance, biased by sink_bias

vdd VDD 0 {vdd}
va A 0 1.0

* reference sink, runs out of compliance near VSS
vref IREF IREFS 0
bref IREFS 0 i = 3.2u * tanh(max(v(IREFS), 0) / 50m)

* Digital inputs hang from VDD, so their high level follows the supply in the
* compliance sweep, where the DC values give EN high and code 31.

* EN high, low from 40 us, high again from 50 us
ven ENS VDD pwl(0 0 40u 0 40.002u {-vdd} 50u {-vdd} 50.002u 0)
ren ENS EN 1k

* codes 31, 0, 1, 2, 4, 8, 16, 31 in 5 us steps
vc0 C0S VDD pwl(0 0 5u 0 5.002u {-vdd} 10u {-vdd} 10.002u 0 15u 0 15.002u {-vdd} 35u {-vdd} 35.002u 0)
vc1 C1S VDD pwl(0 0 5u 0 5.002u {-vdd} 15u {-vdd} 15.002u 0 20u 0 20.002u {-vdd} 35u {-vdd} 35.002u 0)
vc2 C2S VDD pwl(0 0 5u 0 5.002u {-vdd} 20u {-vdd} 20.002u 0 25u 0 25.002u {-vdd} 35u {-vdd} 35.002u 0)
vc3 C3S VDD pwl(0 0 5u 0 5.002u {-vdd} 25u {-vdd} 25.002u 0 30u 0 30.002u {-vdd} 35u {-vdd} 35.002u 0)
vc4 C4S VDD pwl(0 0 5u 0 5.002u {-vdd} 30u {-vdd} 30.002u 0)
rc0 C0S C0 1k
rc1 C1S C1 1k
rc2 C2S C2 1k
rc3 C3S C3 1k
rc4 C4S C4 1k

x1 VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias
x2 VDD 0 VP VPC ENB C0 C1 C2 C3 C4 A sink_dac

.control
set num_threads=1
save i(va) i(vdd) i(vref) v(A) v(VDD) v(VP) v(x2.X4)
op
let unit_vdssat = @n.x2.xmu30.nsg13_hv_pmos[vdss]
set unit_vdssat = "$&unit_vdssat"
tran 10n 60u

meas tran ia0 avg i(va) from=8u to=10u
meas tran ia1 avg i(va) from=13u to=15u
meas tran ia2 avg i(va) from=18u to=20u
meas tran ia4 avg i(va) from=23u to=25u
meas tran ia8 avg i(va) from=28u to=30u
meas tran ia16 avg i(va) from=33u to=35u
meas tran ia31 avg i(va) from=38u to=40u
meas tran ia_off avg i(va) from=48u to=50u
meas tran unit_vsd find v(x2.X4) at=39u
meas tran vdd_v find v(VDD) at=39u
meas tran idd_off avg i(vdd) from=48u to=50u
meas tran iref_off avg i(vref) from=48u to=50u

let worst = 0
foreach code 1 2 4 8 16 31
  let error_pct = (ia{$code} / ({$code} * 3.2u) - 1) * 100
  echo "error{$code}_pct = $&error_pct"
  if abs(error_pct) > abs(worst)
    let worst = error_pct
  end
end
let ia0_na = ia0 * 1e9
let ia_off_na = ia_off * 1e9
let off_ua = (-idd_off - iref_off) * 1e6
echo "error_worst_pct = $&worst"
echo "code0_na = $&ia0_na"
echo "a_off_na = $&ia_off_na"
echo "sleep_ua = $&off_ua"

let unit_margin = vdd_v - unit_vsd - $unit_vdssat
echo "unit_vsd_margin = $&unit_margin"

* wake at code 31: last time I(A) is outside 1 % of its value at 60 us
let last = length(time) - 1
let final = i(va)[last]
let outside = abs(i(va) / final - 1) gt 10m
let index = last
while index > 0
  if outside[index] > 0
    break
  end
  let index = index - 1
end
let wake_ns = (time[index] - 50u) * 1e9
echo "wake_ns = $&wake_ns"
meas tran vp_low min v(VP) from=50u to=51u
meas tran vp_high max v(VP) from=50u to=51u
let vp_final = v(VP)[last]
let vp_kick_mv = max(vp_high - vp_final, vp_final - vp_low) * 1e3
echo "vp_kick_mv = $&vp_kick_mv"

* compliance at 2.7 V: highest A with code 31 within 0.1 % of its value at
* A = 1.0 V
alter vdd dc = 2.7
dc va 1.0 2.7 2m
let ratio = i(va) / i(va)[0]
let index = 0
let size = length(ratio)
while index < size - 1
  if abs(ratio[index + 1] - 1) > 1m
    break
  end
  let index = index + 1
end
let compliance = v(A)[index]
echo "compliance = $&compliance"
.endc

.end
