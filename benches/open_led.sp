* Tausink open LED: code 31, the LED cut off the pin for 1 us and reconnected
.include ../top/tausink.spice
.include led.spice
.include drive.spice
ren VDD EN 1k

.param open_at=1u close_at=2u

xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vanode anode 0 3.3
xled anode led_cathode bench_led
vled led_cathode led_side 0

* The switch sits between the LED and the pin, so the pin and its 20 pF stay
* on the sink while the LED is away.
sopen led_side pad open_control 0 led_switch
vopen open_control 0 pwl(0 1 {open_at} 1 {open_at+2n} 0 {close_at} 0 {close_at+2n} 1)
.model led_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
cpad pad 0 20p
vout pad OUT 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) i(vled) v(OUT) v(xdut.cg) v(xdut.xcore.dout) v(xdut.xcore.din) v(xdut.g) v(open_control)
tran 1n 5u
let iout = i(vout)
let iled = i(vled)
let out = v(OUT)
let cg = v(xdut.cg)
let dout = v(xdut.xcore.dout)
let din = v(xdut.xcore.din)
let g = v(xdut.g)
let control = v(open_control)
wrdata open_led.txt iout iled out cg dout din g control
.endc
.end
