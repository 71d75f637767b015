v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VBO}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=A}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=G}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=speed0}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=speed1}
