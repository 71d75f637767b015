Tausink drain-regulation OTA open-loop gain, output range and slew

vdd vdd 0 {vdd}

* VBO stand-in, one 2 uA diode unit
xmbias vbo vbo vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
ibias vbo 0 2u

vinn inn 0 0.5
vdiff inp inn dc 0 ac 1 pulse(-0.6 0.6 1u 2n 2n 2u 4u)

* The OTA inside the core: its inputs are DIN and DOUT, driven here, and the
* mirror's drains sink their current into the sources
venb enb 0 0
vg g 0 0.5
vcn vcn 0 1.2
va a 0 1.0
vcg cg 0 1.0
vo o 0 1.0
xcore vdd 0 vbo enb a vcn g inp inn out cg o sink_core
cload out 0 3p

.control
set num_threads=1

* balanced inputs
op
let tail = 1e6*(-i(vdd) - 2e-6)
echo "tail_ua = $&tail"
echo "out_balanced_v = $&v(out)"
ac dec 20 1 1g
let gain = vdb(out)
let dc_gain = gain[0]
echo "dc_gain_db = $&dc_gain"
meas ac ugf_hz when gain=0

* output range: a fine differential sweep, gain taken as the slope
dc vdiff -10m 10m 1u
let slope_db = db(deriv(v(out)))
let peak = vecmax(slope_db)
let threshold = slope_db*0 + peak - 3
echo "peak_gain_db = $&peak"
meas dc top_at when slope_db=threshold fall=last
meas dc range_top_v find v(out) at=top_at

* slew, on an input step that steers the whole tail
tran 2n 3u
meas tran rise_start when v(out)=0.9 rise=1
meas tran rise_end when v(out)=1.3 rise=1
let slew = 0.4/(rise_end - rise_start)/1e6
echo "slew_v_per_us = $&slew"
.endc

.end
