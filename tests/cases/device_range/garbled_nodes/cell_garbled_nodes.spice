** a device line one node short
.subckt cell_garbled_nodes VDD VSS A B
XMN1 A B VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
.ends
