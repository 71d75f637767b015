Tausink core alone: drain-loop Tian probe between CGO and CG

vdd vdd 0 {vdd}

.include core_bias.spice

.param code=1 vout=1.0 probe_v=1 probe_i=0

* A and G are one node here, so the mirror is diode-connected through MC
iin vdd ag {code*3.2u}
xcore vdd 0 vbo enb ag vcn ag din dout cgo cg out sink_core
vout out 0 {vout}

* The probe source has its + side at CG, so i(vx) flows from CG back to the OTA
vx cg cgo dc 0 ac {probe_v}
ix 0 cg dc 0 ac {probe_i}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 1 31
  foreach level 1.0 3.0
    alterparam code = $code
    alterparam vout = $level
    alterparam probe_v = 1
    alterparam probe_i = 0
    reset
    ac dec 20 100 10g
    let vx = v(cg)
    let ix = i(vx)
    wrdata core_loop_code{$code}_out{$level}_v.txt vx ix
    alterparam probe_v = 0
    alterparam probe_i = 1
    reset
    ac dec 20 100 10g
    let vx = v(cg)
    let ix = i(vx)
    wrdata core_loop_code{$code}_out{$level}_i.txt vx ix
  end
end
.endc
.end
