** one hv device past each bound of the model's range
.subckt cell_bounds VDD VSS A B
XMN_SHORT A B VSS VSS sg13_hv_nmos w=1u l=0.44u ng=1 m=1
XMN_PMOS_LENGTH A B VSS VSS sg13_hv_nmos w=1u l=0.42u ng=1 m=1
XMN_LONG A B VSS VSS sg13_hv_nmos w=1u l=10.5u ng=1 m=1
XMN_NARROW A B VSS VSS sg13_hv_nmos w=0.29u l=1u ng=1 m=1
XMN_WIDE A B VSS VSS sg13_hv_nmos w=42u l=1u ng=4 m=1
XMP_SHORT A B VDD VDD sg13_hv_pmos w=1u l=0.39u ng=1 m=1
XMP_LONG A B VDD VDD sg13_hv_pmos w=1u l=12u ng=1 m=1
XMP_NARROW A B VDD VDD sg13_hv_pmos w=0.58u l=1u ng=2 m=1
XMP_WIDE A B VDD VDD sg13_hv_pmos w=10.5u l=1u ng=1 m=1
XMP_GOOD A B VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
.ends
