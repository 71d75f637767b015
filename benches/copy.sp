* Tausink copy error at codes 4 and 31 with the output at 1.0 V
.include ../top/tausink.spice
.include drive.spice
ren VDD EN 1k

xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 1.0

.control
set num_threads=1
echo "code iout" > copy.txt
foreach code 4 31
  alterparam code = $code
  reset
  op
  let iout = -i(vout)
  echo "$code $&iout" >> copy.txt
  echo "point code=$code iout=$&iout din=$&v(xdut.xcore.din) dout=$&v(xdut.xcore.dout)"
end
.endc
.end
