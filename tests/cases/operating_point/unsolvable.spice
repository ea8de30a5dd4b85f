* lna stand-in whose operating point has no solution

* The op bench reads a copy of RINJECT from the kit
.lib cornerRES.lib res_typ

.subckt lna RFIN RFOUT VCC VSS
rin RFIN VSS 50
rload VCC out 200
rmid out mid 100
rq mid VSS 100
cout out RFOUT 1p

* The nodes that benches/restart.sp holds at its start
rvpg VCC vpg 10k
rqa qa VSS 10k
rvref vref VSS 10k
rqrb qrb VSS 10k
rservo servo VSS 10k
rzero zero VSS 10k
rbase base VSS 10k
rvcas vcas VSS 10k
rcas1 cas1 VSS 10k
rstack stack VSS 10k

* The injector's source resistor, which the op bench reads
rinject VCC inject 1.6k

* The source drives 1 + v(n)^2 into 1 ohm, and no real v(n) meets that.
rn n VSS 1
bn VSS n i = 1 + v(n, VSS)*v(n, VSS)
.ends lna
