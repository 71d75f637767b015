* sink_bias start-up on a 10 us supply ramp with EN high

vdd VDD 0 pwl(0 0 10u {vdd})
ren VDD EN 1k

* reference sink, runs out of compliance near VSS
vref IREF IREFS 0
bref IREFS 0 i = 3.2u * tanh(max(v(IREFS), 0) / 50m)

x1 VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias

* A second copy is held for 1 us at full supply in the state that would latch
* off (VP at VSS with the copies fully on, the cascode lines at VDD) and then
* released.
vdd2 VDD2 0 {vdd}
ren2 VDD2 EN2 1k
vref2 IREF2 IREFS2 0
bref2 IREFS2 0 i = 3.2u * tanh(max(v(IREFS2), 0) / 50m)
x2 VDD2 0 IREF2 EN2 ENB2 VP2 VP2 VPC2 VCN2 VBO2 sink_bias
vhold HOLD 0 pwl(0 1 1u 1 1.01u 0)
shold1 VP2 0 HOLD 0 hold
shold2 VDD2 VPC2 HOLD 0 hold
shold3 VDD2 VBO2 HOLD 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save v(VDD) v(VP) v(VPC) v(VCN) v(VBO) v(VP2) v(VPC2) v(VCN2) v(VBO2)
tran 10n 40u uic

* settled means within 10 mV of the final value for good
let band = 10m
let last = length(time) - 1
foreach node vp vpc vcn vbo vp2 vpc2 vcn2 vbo2
  let final = v({$node})[last]
  let outside = abs(v({$node}) - final) gt band
  let index = last
  while index > 0
    if outside[index] > 0
      break
    end
    let index = index - 1
  end
  let settle_us = time[index] * 1e6
  echo "{$node}_final = $&final"
  echo "{$node}_settle_us = $&settle_us"
end
.endc

.end
