* sink_bias VP buffer loop: Tian probe between the buffer's output VPO and VP, VP loaded by the DAC's gates
.include ../build/cells/sink_dac.spice

.param probe_v=1 probe_i=0
vdd VDD 0 {vdd}
.include reference.spice
ren VDD EN 1k

xbias VDD 0 IREF EN ENB VPO VP VPC VCN VBO sink_bias

* The DAC at code 31 with A held near its working voltage, and the assembly's wire on VP
xdac VDD 0 VP VPC ENB code0 code1 code2 code3 code4 A sink_dac
rcode0 VDD code0 1k
rcode1 VDD code1 1k
rcode2 VDD code2 1k
rcode3 VDD code3 1k
rcode4 VDD code4 1k
va A 0 1.05
xwire_vp VP 0 cparasitic C=30f

* VCN and VBO loaded as in the sink: the input cascode's gate and the OTA and conveyor tails
xvcn_load VCN_D VCN 0 0 sg13_hv_nmos w=40u l=0.5u ng=4 m=1
vvcn_load VCN_D 0 0.6
xvbo_load VBO_D VBO VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
vvbo_load VBO_D 0 1.0

* The probe source has its + side at VP, the loop input, so its current flows from VP back to VPO
vx VP VPO dc 0 ac {probe_v}
ix 0 VP dc 0 ac {probe_i}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam probe_v = 1
alterparam probe_i = 0
reset
ac dec 20 100 10g
let vx = v(VP)
let ix = i(vx)
wrdata bias_loop_code31_v.txt vx ix
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 20 100 10g
let vx = v(VP)
let ix = i(vx)
wrdata bias_loop_code31_i.txt vx ix
op
let headroom = v(VDD) - v(VP)
let offset = (v(VP) - v(IREF)) * 1000
echo "vdd_minus_vp_v = $&headroom"
echo "vp_minus_iref_mv = $&offset"
.endc
.end
