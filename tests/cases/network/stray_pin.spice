* a device pin on a piece of VSS that no resistor reaches
.subckt stray VSS
Rw0 VSS VSS__near 10
X0 A VSS__alone sg13_hv_nmos w=1u l=1u
.ends
