** a width that is no SPICE number
.subckt cell_garbled VDD VSS A B
XMN1 A B VSS VSS sg13_hv_nmos w=4x l=0.6u ng=1 m=1
.ends
