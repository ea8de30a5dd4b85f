.subckt garbled VSS
Rw0 VSS VSS__a 10
Rw1 VSS VSS__b ten
.ends
