* Small cells for the area reading of the model bench: schematic bias and DAC, extracted-style core
.subckt sink_bias VDD VSS IREF EN ENB VP VPC VCN VBO
XMR1 R1 IREF VDD VDD sg13_hv_pmos w=4.955u l=8u ng=1 m=1
XMR2 RX IREF R1 VDD sg13_hv_pmos w=4.955u l=8u ng=1 m=1
XMR3 R3 IREF VDD VDD sg13_hv_pmos w=4.955u l=8u ng=1 m=1
XMR4 RX IREF R3 VDD sg13_hv_pmos w=4.955u l=8u ng=1 m=1
XMR5 IREF VPCR RX VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends
.subckt sink_dac VDD VSS VP VPC ENB code0 code1 code2 code3 code4 A
XMU0 X0 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU1 X1 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU2 X1 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU3 X2 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU4 X2 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU5 X2 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU6 X2 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU7 X3 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU8 X3 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU9 X3 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU10 X3 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU11 X3 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU12 X3 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU13 X3 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU14 X3 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU15 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU16 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU17 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU18 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU19 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU20 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU21 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU22 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU23 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU24 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU25 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU26 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU27 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU28 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU29 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMU30 X4 VP VDD VDD sg13_hv_pmos w=5u l=8u ng=1 m=1
XMC0 Y0 VPC X0 VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends
.subckt sink_core VDD VSS VBO ENB A VCN G DIN DOUT CGO CG OUT
X0 VDD VBO tail VDD sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X1 tail DIN mirror VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X2 DOUT G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X3 DIN G VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X4 VSS G DIN VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X5 VSS G DOUT VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X6 DOUT G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X7 OUT CG DOUT VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X8 A VCN DIN VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X9 mirror mirror VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=4u l=8u pre_layout=0
X10 CGO mirror VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=4u l=8u pre_layout=0
X11 CGO DOUT tail VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
Cw0 A DIN 3.5e-15
.ends
