* one branch under 1 kohm, one above 1 kohm, one above 1 Mohm, and resistors of other nets
.subckt sizes A VSS
Rw0 VSS VSS__a 500
Rw1 VSS VSS__a 2k
Rw2 VSS__a VSS__b 3meg
Rw3 VSS VSS__b 1e15
Rw4 A A__x 5meg
Rw5 A VSS 7
.ends
