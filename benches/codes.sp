* Tausink codes: output current at every code through the bench LED
.include ../top/tausink.spice
.include led.spice
.include drive.spice
ren VDD EN 1k

* the DAC's current is read on a 0 V source between ADAC and A
xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT CG CG G G ADAC A tausink_core
vdac ADAC A 0
vanode anode 0 3.3
xled anode led_cathode bench_led
vout led_cathode OUT 0

.control
set num_threads=1
echo "code iout vout idac iref" > codes.txt
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let iout = i(vout)
  let vo = v(OUT)
  let idac = i(vdac)
  let iref = i(vref)
  echo "$&code $&iout $&vo $&idac $&iref" >> codes.txt
  echo "point code=$&code iout=$&iout vout=$&vo din=$&v(xdut.din) g=$&v(G)"
  let code = code + 1
end
.endc
.end
