* sink_dac at code 31 with A held across its working range, biased by sink_bias on the bench reference
.include ../build/cells/sink_bias.spice

vdd VDD 0 {vdd}
.include reference.spice
va A 0 1.0

* EN and the code bits high through 1 kOhm
ren VDD EN 1k
rc0 VDD C0 1k
rc1 VDD C1 1k
rc2 VDD C2 1k
rc3 VDD C3 1k
rc4 VDD C4 1k

* the assembly joins the buffer's output VPO to VP, and so does the bench
x1 VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias
x2 VDD 0 VP VPC ENB C0 C1 C2 C3 C4 A sink_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(A) i(va) i(vref)
* A covers 0.47 to 1.52 V on the full step at the four corners, and rests between
dc va 0.45 1.55 0.01
let av = v(A)
let ia = i(va)
let iref = i(vref)
wrdata dac_block.txt av ia iref
.endc

.end
