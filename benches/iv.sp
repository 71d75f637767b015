* Tausink output characteristic: I(OUT) against V(OUT) from 0 to 3.3 V at code 31
.include ../top/tausink.spice
.include drive.spice
ren VDD EN 1k

.param vout=1.0
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 {vout}

.control
set num_threads=1
echo "vout iout dout cg" > iv.txt
let level = 0
while level < 3.31
  alterparam vout = $&level
  reset
  op
  let iout = -i(vout)
  echo "$&level $&iout $&v(xdut.xcore.dout) $&v(xdut.cg)" >> iv.txt
  if abs(level - 1.0) < 0.01
    let iout_ua = iout * 1e6
    echo "iout_at_1v0_ua = $&iout_ua"
  end
  let level = level + 0.1
end
.endc
.end
