* Tausink loops: Tian probes between the OTA output and CG, and between the conveyor side of G and the mirror gates
.include ../top/tausink.spice
.include drive.spice
ren VDD EN 1k

.param vout=1.0 probe_v=1 probe_i=0 gate_v=0 gate_i=0
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT CGO CG G GM A A tausink_core
vout OUT 0 {vout}

* Each probe source has its + side at the loop input (CG, GM), so its current
* flows from the input back to the driver (the OTA output, the conveyor side of G)
vx CG CGO dc 0 ac {probe_v}
ix 0 CG dc 0 ac {probe_i}
vgx GM G dc 0 ac {gate_v}
igx 0 GM dc 0 ac {gate_i}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drain loop
foreach code 1 31
  foreach level 1.0 3.0
    alterparam code = $code
    alterparam vout = $level
    alterparam probe_v = 1
    alterparam probe_i = 0
    reset
    ac dec 20 100 10g
    let vx = v(CG)
    let ix = i(vx)
    wrdata loop_code{$code}_out{$level}_v.txt vx ix
    alterparam probe_v = 0
    alterparam probe_i = 1
    reset
    ac dec 20 100 10g
    let vx = v(CG)
    let ix = i(vx)
    wrdata loop_code{$code}_out{$level}_i.txt vx ix
  end
end

* gate loop, conveyor at rest
alterparam probe_v = 0
alterparam probe_i = 0
foreach code 1 4 31
  foreach level 1.0 3.0
    alterparam code = $code
    alterparam vout = $level
    alterparam gate_v = 1
    alterparam gate_i = 0
    reset
    ac dec 20 100 10g
    let vx = v(GM)
    let ix = i(vgx)
    wrdata gate_code{$code}_out{$level}_v.txt vx ix
    alterparam gate_v = 0
    alterparam gate_i = 1
    reset
    ac dec 20 100 10g
    let vx = v(GM)
    let ix = i(vgx)
    wrdata gate_code{$code}_out{$level}_i.txt vx ix
  end
end
.endc
.end
