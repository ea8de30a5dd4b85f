* lna stand-in: an ideal two-pole servo, T = 1000 / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi 1 MHz)))
.subckt lna RFIN RFOUT VCC VSS
* The NMOS is a follower without error: its drain rides 1.5 V above its source and bulk and its
* drain current is fixed, so every terminal moves with the gate and no gate current flows.
xnb drain sense follow follow sg13_hv_nmos w=2u l=1u ng=1
bdrain drain VSS v = v(follow, VSS) + 1.5
isink follow VSS dc 10u

* First pole, 1 Mohm and 1 / (2 pi 1 Mohm 1 kHz)
vref reference VSS dc 0.6
gint integrator VSS follow reference 1m
rint integrator VSS 1meg
cint integrator VSS 159.15494309p

* Second pole, 20 kohm and 1 / (2 pi 20 kohm 1 MHz)
eout RFOUT VSS integrator VSS 1
rsense RFOUT sense 20k
csense sense VSS 7.9577471546p

* Clamps for the operating point
* Without them Newton can settle with the NMOS off and kilovolts on its nodes. At the solution
* each diode is reverse biased by 0.6 V or more, and the 1 Gohm moves the crossover by 0.01%.
rstart follow VSS 1g
dfollow VSS follow clamp
dlow VSS integrator clamp
dhigh integrator VCC clamp
.model clamp d
.ends lna
