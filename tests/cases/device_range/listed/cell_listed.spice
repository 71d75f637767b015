** a long device that the pending list carries
.subckt cell_listed VDD VSS A B
XMQ2 A B VDD VDD sg13_hv_pmos w=5u l=24u ng=1 m=1
XMQ3 A B VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
.ends
