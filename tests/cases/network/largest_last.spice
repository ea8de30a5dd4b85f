* two branches of unequal resistance, the larger one written last
.subckt order VSS
Rw0 VSS VSS__small 10
Rw1 VSS VSS__large 40
X0 A VSS__small rppd l=1u w=1u b=0
X1 A VSS__large rppd l=1u w=1u b=0
.ends
