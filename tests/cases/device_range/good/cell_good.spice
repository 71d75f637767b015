** hv devices on the edges of the model's range, all inside
.subckt cell_good VDD VSS A B
*.PININFO VDD:B VSS:B A:B B:B
XMN1 A B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN2 A B VSS VSS sg13_hv_nmos w=40u l=10u ng=4 m=1
XMP1 A B VDD VDD sg13_hv_pmos w=0.3e-6 l=0.4e-6 ng=1 m=1
XMP2 A B VDD VDD sg13_hv_pmos w=160u l=2u
+ ng=16 m=1
XMP3 A B VDD VDD sg13_hv_pmos w=2u l=0.42u ng=1 m=1
XRR1 A B VSS rppd w=0.5e-6 l=2e-6 m=1 b=0
.ends
