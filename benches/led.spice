* Bench red indicator LED, about 1.8 V at 2 mA
.subckt bench_led anode cathode
dled anode junction red_led
rled junction cathode 10
.model red_led d is=1.5e-18 n=2 rs=0 cjo=30p vj=1.8 m=0.4 bv=5 tnom=27
.ends bench_led
