* Gate stress case cells
.subckt cell VDD VSS EN speed0 speed1 BIAS OUTA
* inverter from the pin
XMN1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP1 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
* NOR with a series PMOS stack, one NMOS too short for the pins
XMNP1 MID speed0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNP2 NOR speed1 MID VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNN1 NOR speed0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNN2 NOR speed1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
* transmission gate into a bias net, which stays analog
XMG1 BIAS EN REF VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMG3 BIAS ENB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMQ REF BIAS TAIL VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
* analog devices, one deeper in the hierarchy
XMA OUTA BIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1
XSUB VDD OUTA PB half
XC1 BIAS VSS cap_cmim w=5e-6 l=5e-6 m=1
.ends cell

.subckt half VDD OUT NB
XMB OUT NB VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends half
