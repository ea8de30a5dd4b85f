* two 10 ohm in series from VSS to VSS__far, 30 ohm across them
.subckt hand A VSS
Rw0 VSS VSS__middle 10
Rw1 VSS__middle VSS__far 10
Rw2 VSS VSS__far 30
Rw3 A A__x 5
X0 A VSS__far rppd_like
.ends
