* lna band: gain and match from 1 to 4 GHz alone, for the mismatch rows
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

* The band of benches/sp.sp, with its 50 MHz steps, and without the stability sweep
sp lin 61 1e9 4e9
let s21_band = db(s_2_1)
meas sp s21_db find s21_band at=2.45e9
let s11_band = db(s_1_1)
let s11_db = vecmax(s11_band)
print s11_db
.endc
.end
