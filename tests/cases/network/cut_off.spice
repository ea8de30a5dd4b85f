* VSS__island joins VSS__far only, and nothing joins either to VSS
.subckt cut VSS
Rw0 VSS VSS__near 10
Rw1 VSS__island VSS__far 10
X0 A VSS__far rppd l=1u w=1u b=0
.ends
