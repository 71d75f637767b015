* Tausink model: admittances of A, G and DIN in the whole sink at rest
.include ../../top/tausink.spice
.include ../led.spice
.include ../drive.spice

ren VDD EN 1k
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vanode anode 0 3.3
xled anode pad bench_led
cpad pad 0 20p
vout pad OUT 0

* unit currents into A, G and DIN, one at a time
iinja 0 xdut.a dc 0 ac 0
iinjg 0 xdut.g dc 0 ac 0
iinjd 0 xdut.xcore.din dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "code a g din" > loop_op.txt
foreach code 2 8 31
  alterparam code = $code
  reset
  op
  let a_v = v(xdut.a)
  let g_v = v(xdut.g)
  let din_v = v(xdut.xcore.din)
  echo "$code $&a_v $&g_v $&din_v" >> loop_op.txt
  foreach node a g d
    alter iinj{$node} acmag = 1
    ac dec 10 10k 100meg
    let va = v(xdut.a)
    let vg = v(xdut.g)
    let vd = v(xdut.xcore.din)
    let vn = v(xdut.xcore.vcn)
    let io = i(vout)
    wrdata loop_{$code}_{$node}.txt va vg vd vn io
    alter iinj{$node} acmag = 0
  end
end
.endc
.end
