* Test cell for the op probes: kit HBTs for three Q1 and two Q2 instances, the other probed nets held by sources
.param cascode_v=1.6 out_v=2.4 sense_v=0.5
.subckt lna RFIN RFOUT VCC VSS
xq1_1 mid base VSS VSS npn13G2 Nx=10 le=0.9u we=0.07u
xq1_2 mid base VSS VSS npn13G2 Nx=10 le=0.9u we=0.07u
xq1_3 mid base VSS VSS npn13G2 Nx=10 le=0.9u we=0.07u
xq2_1 out vcas mid VSS npn13G2 Nx=10 le=0.9u we=0.07u
xq2_2 out vcas mid VSS npn13G2 Nx=10 le=0.9u we=0.07u
vbase base VSS 0.78
vcas vcas VSS {cascode_v}
vout out VSS {out_v}

* bias cell nets, each VCE under 1 V
vref vref VSS 0.9
vcas1 cas1 VSS 1.7
vstack stack VSS 0.85
vqa qa VSS 0.7
vqbc qbc VSS 1.0
vqbe qbe VSS 0.1
vsu su VSS {sense_v}
.ends lna
