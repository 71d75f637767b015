* Tausink input levels: inputs at 0.7 VDD high and 0.3 VDD low against full-swing inputs, at 2.7 and 3.6 V
.include ../top/tausink.spice

* The two supplies are the ends of the range, so the corner's own supply is not used here
.param supply=3.6 high=1 low=0 code=31 speed=3 enable=1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}
.param s0={speed-2*floor(speed/2)} s1={floor(speed/2)}

vdd VDD 0 {supply}

.include reference.spice

* The inputs start at full swing with EN high and move to their levels at 0.5 us,
* because operating points taken at 0.7 and 0.3 VDD, or in power-down at code 21
* and speed 01, did not converge at tt
ven en_source 0 pwl(0 {supply} 0.5u {supply} 0.502u {supply*(enable*high+(1-enable)*low)})
ren en_source EN 1k
vcode0 code0_source 0 pwl(0 {supply*b0} 0.5u {supply*b0} 0.502u {supply*(b0*high+(1-b0)*low)})
rcode0 code0_source code0 1k
vcode1 code1_source 0 pwl(0 {supply*b1} 0.5u {supply*b1} 0.502u {supply*(b1*high+(1-b1)*low)})
rcode1 code1_source code1 1k
vcode2 code2_source 0 pwl(0 {supply*b2} 0.5u {supply*b2} 0.502u {supply*(b2*high+(1-b2)*low)})
rcode2 code2_source code2 1k
vcode3 code3_source 0 pwl(0 {supply*b3} 0.5u {supply*b3} 0.502u {supply*(b3*high+(1-b3)*low)})
rcode3 code3_source code3 1k
vcode4 code4_source 0 pwl(0 {supply*b4} 0.5u {supply*b4} 0.502u {supply*(b4*high+(1-b4)*low)})
rcode4 code4_source code4 1k
vspeed0 speed0_source 0 pwl(0 {supply*s0} 0.5u {supply*s0} 0.502u {supply*(s0*high+(1-s0)*low)})
rspeed0 speed0_source speed0 1k
vspeed1 speed1_source 0 pwl(0 {supply*s1} 0.5u {supply*s1} 0.502u {supply*(s1*high+(1-s1)*low)})
rspeed1 speed1_source speed1 1k

xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 1.0

.control
set num_threads=1
echo "supply code enable high low iout error idd iref" > levels.txt

* The sink's current and the supply current are written as positive numbers. echo
* keeps six digits, so the change between two runs is read from each run's error
* against code x 64 uA

* enabled, full-swing inputs against 0.7 and 0.3 VDD
foreach supply 2.7 3.6
  foreach code 1 31
    foreach level 1 0.7
      alterparam supply = $supply
      alterparam code = $code
      alterparam speed = 3
      alterparam enable = 1
      let lowlevel = 1 - $level
      alterparam high = $level
      alterparam low = $&lowlevel
      reset
      tran 5n 2.5u
      meas tran iout avg i(vout) from=2u to=2.5u
      meas tran idd avg i(vdd) from=2u to=2.5u
      meas tran iref avg i(vref) from=2u to=2.5u
      let sink = -iout
      let error = sink / ($code * 64u) - 1
      let supplied = -idd
      echo "$supply $code 1 $level $&lowlevel $&sink $&error $&supplied $&iref" >> levels.txt
      destroy all
    end
  end
end

* power-down with EN at 0.3 VDD, the code and speed bits at both levels
foreach supply 2.7 3.6
  alterparam supply = $supply
  alterparam code = 21
  alterparam speed = 1
  alterparam enable = 0
  alterparam high = 0.7
  alterparam low = 0.3
  reset
  tran 20n 20u
  meas tran iout avg i(vout) from=10u to=20u
  meas tran idd avg i(vdd) from=10u to=20u
  meas tran iref avg i(vref) from=10u to=20u
  let sink = -iout
  let error = sink / (21 * 64u) - 1
  let supplied = -idd
  echo "$supply 21 0 0.7 0.3 $&sink $&error $&supplied $&iref" >> levels.txt
  destroy all
end
.endc
.end
