* Tausink model: mirror, cascode input and drain-regulation OTA of the core
.include ../reference.spice
.include sink_core_schematic.spice

vdd VDD 0 {vdd}
ren VDD EN 1k
xbias VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias
vg G 0 1.0

* closed drain loop, A at G plus vda
ea1 as1 0 G 0 1
vda as1 A1 0
xc VDD 0 VBO ENB A1 VCN G DIN1 DOUT1 CG1 CG1 OUT1 sink_core
vout1 OUT1 0 1.0

* open drain loop: M23 off and DOUT held at DIN plus voff
vam2 G A2 0
xo VDD 0 VBO ENB A2 VCN G DIN2 DOUT2 CGO2 0 OUT2 sink_core
edout ds x DIN2 0 1
voff x 0 0
vmd ds DOUT2 0
vout2 OUT2 0 1.0

* the core's schematic at one current, for the OTA devices, which the extraction renumbers
vam3 G A3 0
xs VDD 0 VBO ENB A3 VCN G DIN3 DOUT3 CG3 CG3 OUT3 sink_core_schematic
vout3 OUT3 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) v(a1) i(vda) i(vout1) v(din1) v(dout1) i(vmd) i(vam2)

* DOUT 20 mV above DIN with OUT at 3.0 V, then 20 mV below with OUT at 1.0 V
alter voff dc = 0.02
alter vout1 dc = 3.0
dc vg 0.05 1.8 0.005
let gate_v = v(g)
let m20 = i(vda)
let iout = -i(vout1)
let din = v(din1)
let offset = v(din1) - v(dout1)
let m21 = i(vmd)
let m20_open = i(vam2)
wrdata mirror_plus.txt gate_v m20 iout din offset m21 m20_open
alter voff dc = -0.02
alter vout1 dc = 1.0
dc vg 0.05 1.8 0.005
let gate_v = v(g)
let m20 = i(vda)
let iout = -i(vout1)
let din = v(din1)
let offset = v(din1) - v(dout1)
let m21 = i(vmd)
let m20_open = i(vam2)
wrdata mirror_minus.txt gate_v m20 iout din offset m21 m20_open

save all @n.xs.xm1.nsg13_hv_pmos[gm] @n.xs.xm1.nsg13_hv_pmos[ids] @n.xs.xm3.nsg13_hv_nmos[gm] @n.xs.xm3.nsg13_hv_nmos[ids]
alter vg dc = 1.1
op
let pair_gm = @n.xs.xm1.nsg13_hv_pmos[gm]
let pair_id = @n.xs.xm1.nsg13_hv_pmos[ids]
let load_gm = @n.xs.xm3.nsg13_hv_nmos[gm]
let load_id = @n.xs.xm3.nsg13_hv_nmos[ids]
echo "pair_gm pair_id load_gm load_id" > mirror_op.txt
echo "$&pair_gm $&pair_id $&load_gm $&load_id" >> mirror_op.txt
echo "$&pair_gm $&pair_id $&load_gm $&load_id" >> mirror_op.txt
.endc
.end
