* Tausink model: DAC bit currents into A held at a voltage
.include ../reference.spice
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
.csparam top_v = {vdd - 0.2}

vdd VDD 0 {vdd}
ren VDD EN 1k
xbias VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias

vc0 c0s 0 {vdd*bit0}
rc0 c0s c0 1k
vc1 c1s 0 {vdd*bit1}
rc1 c1s c1 1k
vc2 c2s 0 {vdd*bit2}
rc2 c2s c2 1k
vc3 c3s 0 {vdd*bit3}
rc3 c3s c3 1k
vc4 c4s 0 {vdd*bit4}
rc4 c4s c4 1k
xdac VDD 0 VP VPC ENB c0 c1 c2 c3 c4 A sink_dac
va A 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* leakage with every bit off, then one bit at a time
save i(va) v(a)
dc va 0.2 $&top_v 0.01
let current = i(va)
let va_v = v(a)
wrdata dac_leak.txt va_v current
foreach bit 0 1 2 3 4
  alterparam bit{$bit} = 1
  reset
  dc va 0.2 $&top_v 0.01
  let current = i(va)
  let va_v = v(a)
  wrdata dac_bit{$bit}.txt va_v current
  alterparam bit{$bit} = 0
end

* gm/I of a unit and of the reference cell with every bit on
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
reset
alter va dc = 1.1
save all @n.xdac.xmu0.nsg13_hv_pmos[gm] @n.xdac.xmu0.nsg13_hv_pmos[ids] @n.xbias.xmr1.nsg13_hv_pmos[gm] @n.xbias.xmr1.nsg13_hv_pmos[ids]
op
let unit_gm = @n.xdac.xmu0.nsg13_hv_pmos[gm]
let unit_id = @n.xdac.xmu0.nsg13_hv_pmos[ids]
let ref_gm = @n.xbias.xmr1.nsg13_hv_pmos[gm]
let ref_id = @n.xbias.xmr1.nsg13_hv_pmos[ids]
let iref = i(vref)
echo "unit_gm unit_id ref_gm ref_id iref" > dac_op.txt
echo "$&unit_gm $&unit_id $&ref_gm $&ref_id $&iref" >> dac_op.txt
echo "$&unit_gm $&unit_id $&ref_gm $&ref_id $&iref" >> dac_op.txt
.endc
.end
