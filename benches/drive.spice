* Static bench drive: supply, the 3.2 uA reference sink and the code and speed pins through 1 kOhm
.param code=31 speed=3
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}
.param s0={speed-2*floor(speed/2)} s1={floor(speed/2)}

vdd VDD 0 {vdd}
.include reference.spice

vcode0 code0_source 0 {vdd*b0}
rcode0 code0_source code0 1k
vcode1 code1_source 0 {vdd*b1}
rcode1 code1_source code1 1k
vcode2 code2_source 0 {vdd*b2}
rcode2 code2_source code2 1k
vcode3 code3_source 0 {vdd*b3}
rcode3 code3_source code3 1k
vcode4 code4_source 0 {vdd*b4}
rcode4 code4_source code4 1k
vspeed0 speed0_source 0 {vdd*s0}
rspeed0 speed0_source speed0 1k
vspeed1 speed1_source 0 {vdd*s1}
rspeed1 speed1_source speed1 1k
