* sink_bias operating point, enabled and in power-down

vdd VDD 0 {vdd}
vstand VDDS 0 {vdd}

* reference sink, runs out of compliance near VSS
vref IREF IREFS 0
bref IREFS 0 i = 3.2u * tanh(max(v(IREFS), 0) / 50m)

* EN high, low from 30 us, high again from 60 us
ven ENS 0 pwl(0 {vdd} 30u {vdd} 30.002u 0 60u 0 60.002u {vdd})
ren ENS EN 1k

x1 VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias

* MC and M20 stand-ins at codes 1, 4 and 31, fed by sources that stop at VDD
ba1 VDDS A1 i = 3.2u * tanh(max(v(VDDS) - v(A1), 0) / 50m)
xmc1 A1 VCN DIN1 0 sg13_hv_nmos w=40u l=0.5u ng=4 m=1
xm201 DIN1 A1 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
ba4 VDDS A4 i = 12.8u * tanh(max(v(VDDS) - v(A4), 0) / 50m)
xmc4 A4 VCN DIN4 0 sg13_hv_nmos w=40u l=0.5u ng=4 m=1
xm204 DIN4 A4 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
ba31 VDDS A31 i = 99.2u * tanh(max(v(VDDS) - v(A31), 0) / 50m)
xmc31 A31 VCN DIN31 0 sg13_hv_nmos w=40u l=0.5u ng=4 m=1
xm2031 DIN31 A31 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1

* one VBO-biased device at 0.6 V of V_SD
xvbo VBOD VBO VDDS VDDS sg13_hv_pmos w=2u l=2u ng=1 m=1
vvbo VBOD 0 {vdd - 0.6}

.control
set num_threads=1
save v(VDD) v(VP) v(VPC) v(VCN) v(VBO) v(ENB) v(DIN1) v(DIN4) v(DIN31) v(A1) v(A4) v(A31) i(vdd) i(vref) i(vvbo)

* V_DSsat of the code 31 stand-in
op
let vdss31 = @n.xm2031.nsg13_hv_nmos[vdss]
set vdssat31 = $&vdss31
tran 10n 70u

* wake: settled means within 10 mV of the value at 70 us for good
let band = 10m
let last = length(time) - 1
foreach node vp vpc vcn vbo
  let final = v({$node})[last]
  let outside = abs(v({$node}) - final) gt band
  let index = last
  while index > 0
    if outside[index] > 0
      break
    end
    let index = index - 1
  end
  let wake_ns = (time[index] - 60u) * 1e9
  echo "wake_{$node}_ns = $&wake_ns"
end

* power-down first, because a measure named like a node hides that node
meas tran vp_off find v(VP) at=59u
meas tran vpc_off find v(VPC) at=59u
meas tran vcn_off find v(VCN) at=59u
meas tran vbo_off find v(VBO) at=59u
meas tran enb_off find v(ENB) at=59u
meas tran idd_off avg i(vdd) from=50u to=59u
meas tran iref_off avg i(vref) from=50u to=59u

* enabled
meas tran supply find v(VDD) at=29u
meas tran vp find v(VP) at=29u
meas tran vpc find v(VPC) at=29u
meas tran vcn find v(VCN) at=29u
meas tran vbo find v(VBO) at=29u
meas tran din1 find v(DIN1) at=29u
meas tran din4 find v(DIN4) at=29u
meas tran din31 find v(DIN31) at=29u
meas tran g1 find v(A1) at=29u
meas tran g4 find v(A4) at=29u
meas tran g31 find v(A31) at=29u
meas tran ivbo find i(vvbo) at=29u
meas tran idd_on avg i(vdd) from=20u to=29u
meas tran iref_on avg i(vref) from=20u to=29u

let vsg_vp = supply - vp
let vsg_vbo = supply - vbo
let din4_below_g = g4 - din4
let din31_margin = din31 - $vdssat31
let ivbo_ua = ivbo * 1e6
let bias_on_ua = (-idd_on - iref_on) * 1e6
let bias_off_ua = (-idd_off - iref_off) * 1e6
let vp_shift_off = vp_off - vp
echo "vsg_vp = $&vsg_vp"
echo "vsg_vbo = $&vsg_vbo"
echo "din4_below_g = $&din4_below_g"
echo "din31_vdssat = $vdssat31"
echo "din31_margin = $&din31_margin"
echo "ivbo_ua = $&ivbo_ua"
echo "bias_on_ua = $&bias_on_ua"
echo "bias_off_ua = $&bias_off_ua"
echo "vp_shift_off = $&vp_shift_off"
.endc

.end
