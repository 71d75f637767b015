* Tausink model: the transistors' output at codes 4 and 31, OUT at 1.0 V, and code 31 at 3.0 V
.include ../../top/tausink.spice
.include ../drive.spice

ren VDD EN 1k
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 1.0

.control
set num_threads=1
echo "code vout iout" > static.txt
foreach code 4 31
  alterparam code = $code
  reset
  op
  let iout = -i(vout)
  echo "$code 1.0 $&iout" >> static.txt
end
alter vout dc = 3.0
op
let iout = -i(vout)
echo "31 3.0 $&iout" >> static.txt
.endc
.end
