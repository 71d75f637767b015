* Tausink drain-regulation loop: Tian probe between the OTA output and CG
.include ../top/tausink.spice
.include drive.spice
ren VDD EN 1k

.param vout=1.0 probe_v=1 probe_i=0
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT CGO CG tausink_core
vout OUT 0 {vout}
* The probe source has its + side at CG, so i(vx) flows from CG back to the OTA
vx CG CGO dc 0 ac {probe_v}
ix 0 CG dc 0 ac {probe_i}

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
.endc
.end
