* Bias cell and two conveyors on the same A and G, x1 at speed 11 and x2 at
* speed 00: the difference of their G currents is the conveyor's own drive,
* with R and C_F taken out
vdd VDD 0 {vdd}
ren VDD EN 1k
xbias VDD 0 IREF EN ENB VP VP VPC VCN VBO sink_bias
vs11 s11 0 {vdd}
rs0 s11 s0 1k
rs1 s11 s1 1k
rz0 z0 0 1k
rz1 z1 0 1k
x1 VDD 0 VBO ENB a1 g1 s0 s1 sink_ccii
x2 VDD 0 VBO ENB a2 g2 z0 z1 sink_ccii
va1 a a1 0
va2 a a2 0
vg1 g1 g 0
vg2 g2 g 0
