* VSS holds device pins on the port alone
.subckt bare A VSS
Rw0 A A__x 5
X0 A VSS npn13g2 nx=1
.ends
