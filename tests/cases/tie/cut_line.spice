* The cells of bench tie route
* lna, by hand in the style of signoff's extraction
.subckt lna VCC VSS
Xq2_1 out vcas VSS VSS npn13g2 nx=10
X1 VCC out__a_1_1t1 VSS rppd l=10u w=1u b=0 postsim=1
X2 out__a_1_1t3 sense VSS rppd l=200u w=1u b=0 postsim=1
Rw1 out__a_1_1t1 out__a_1_1t2 5
Rw2 out__a_1_1t2
Rw3 out out__a_1_1t3 0.001
.ends
