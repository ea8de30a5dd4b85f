* One rhigh of 2 by 26 um between two ports, its body on B
.subckt rhigh_2x26 A B
xr A B B rhigh w=2e-6 l=26e-6 m=1 b=0
.ends
