* Bench stand-ins for the bias lines of the core, and ENB low through the pin resistance

* VBO, one 2 uA diode unit
xmbias vbo vbo vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
ibias vbo 0 2u
rvbopd vdd vbo 1e12

* VCN, 0.5 V plus a diode replica of MC at the code-31 current. It puts DIN near
* 0.5 V at code 31 at every corner, as the replica in sink_bias is meant to.
vdinref dinref 0 0.5
xmcrep vcn vcn dinref 0 sg13_hv_nmos w=40u l=0.5u ng=4 m=1
icn vdd vcn 99.2u
rvcnpd vcn 0 1e12

venb enbsrc 0 0
renb enbsrc enb 1k
