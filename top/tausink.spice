* Tausink top assembly

* The OTA output (CGO) and the cascode gate (CG) are separate ports, and so are
* the conveyor side of the gate (G) and the mirror gates (GM), and the DAC's
* output (ADAC) and node A, so that a bench can break the drain loop and the
* gate loop or read the DAC's current. tausink joins each pair. The VP
* buffer's output VPO is joined to VP here.
.subckt tausink_core VDD VSS IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT CGO CG G GM ADAC A
xbias VDD VSS IREF EN ENB VP VP VPC VCN VBO sink_bias
xdac VDD VSS VP VPC ENB code0 code1 code2 code3 code4 ADAC sink_dac
xccii VDD VSS VBO ENB A G speed0 speed1 sink_ccii
xcore VDD VSS VBO ENB A VCN GM DIN DOUT CGO CG OUT sink_core

* Wire loads between blocks, 0.1 fF per um of estimated route
xwire_a A VSS cparasitic C=30f
xwire_g G VSS cparasitic C=20f
xwire_vp VP VSS cparasitic C=30f
xwire_vpc VPC VSS cparasitic C=30f
xwire_vcn VCN VSS cparasitic C=15f
xwire_vbo VBO VSS cparasitic C=25f
xwire_enb ENB VSS cparasitic C=40f
.ends tausink_core

.subckt tausink VDD VSS IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT
xcore VDD VSS IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT CG CG G G A A tausink_core
.ends tausink
