* Stand-in for lna whose drop across RL follows VCC through one 5 us lag
.subckt lna RFIN RFOUT VCC VSS
btarget target VSS v = 1.5*(1 + 0.5*(v(VCC) - 3.3))
rlag target lag 1k
clag lag VSS 5n
eout out VSS VCC lag 1
rin RFIN VSS 50
rout RFOUT VSS 50
.ends lna
