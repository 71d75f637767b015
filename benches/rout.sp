* Tausink output change from 1.0 V to 3.0 V at code 31
.include ../top/tausink.spice
.include drive.spice
ren VDD EN 1k

.param vout=1.0
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 {vout}

.control
set num_threads=1
echo "vout iout" > rout.txt
foreach level 1.0 3.0
  alterparam vout = $level
  reset
  op
  let iout = -i(vout)
  echo "$level $&iout" >> rout.txt
  echo "point vout=$level iout=$&iout din=$&v(xdut.xcore.din) dout=$&v(xdut.xcore.dout) cg=$&v(xdut.cg)"
end
.endc
.end
