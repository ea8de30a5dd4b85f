* Op probe test cell with kit HBTs for three Q1 and two Q2 instances
* The test adds a source on every other net that a VCE probe reads
.param cascode_v=1.6 out_v=2.4
.subckt lna RFIN RFOUT VCC VSS
xq1_1 mid base VSS VSS npn13G2 Nx=10 le=0.9u we=0.07u
xq1_2 mid base VSS VSS npn13G2 Nx=10 le=0.9u we=0.07u
xq1_3 mid base VSS VSS npn13G2 Nx=10 le=0.9u we=0.07u
xq2_1 out vcas mid VSS npn13G2 Nx=10 le=0.9u we=0.07u
xq2_2 out vcas mid VSS npn13G2 Nx=10 le=0.9u we=0.07u
vbase base VSS 0.78
vcas vcas VSS {cascode_v}
vout out VSS {out_v}
.ends lna
