* lna sp: gain, match and stability between 50 ohm ports
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
* A failed operating point falls back to a transient with the supplies ramped over 20 us, a power-up.
* Sparse throughout: the operating point is most of the run, and KLU took three times the
* Newton iterations for it.
optran 1 1 1 100n 100u 20u
set num_threads=1

* band, 50 MHz steps so that 2.45 GHz is a point
sp lin 61 1e9 4e9
let s21_band = db(s_2_1)
meas sp s21_db find s21_band at=2.45e9
let s11_band = db(s_1_1)
let s22_band = db(s_2_2)
let s11_db = vecmax(s11_band)
let s22_db = vecmax(s22_band)
print s11_db s22_db

* stability from 10 MHz to 200 GHz, beyond the last frequency with power gain
sp dec 40 1e7 2e11
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
let k_min_ghz = 0
let i = 0
while i < length(k)
  if k[i] = k_min
    let k_min_ghz = real(frequency[i])/1e9
  end
  let i = i + 1
end
print k_min k_min_ghz delta_max
.endc
.end
