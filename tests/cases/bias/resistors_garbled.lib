* Resistor subcircuits with rsil missing its head resistance
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w+0.01e-6
NR1 1 bn 2 dt rmod_rsil L=l W=weff
.model rmod_rsil r3_cmc
+rsh=rsh_rsil
+tc1=3100e-6
+tc1rc=3100e-6
.ends rsil

.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6
+weff=w-0.04e-6
+rzspec=80e-6
NR1 1 bn 2 dt rmod_rhigh L=l W=weff
.model rmod_rhigh r3_cmc
+rsh=rsh_rhigh
+tc1=-2300e-6
+tc1rc=-2300e-6
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+weff=w+0.006e-6
+rzspec=35e-6
NR1 1 bn 2 dt res_rppd L=l W=weff
.model res_rppd r3_cmc
+rsh=rsh_rppd
+tc1=170e-6
+tc1rc=-950e-6
.ends rppd
