* lna noise: noise figure from 1 to 4 GHz with a 50 ohm source at 290 K
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
* A failed operating point falls back to a transient with the supplies ramped over 20 us, a power-up.
* Sparse throughout: the operating point is most of the run, and KLU took three times the
* Newton iterations for it.
optran 1 1 1 100n 100u 20u
set num_threads=1
noise v(rfout) vsource lin 61 1e9 4e9
setplot noise1
* F = 1 + inoise^2/(4 k 290 K 50 ohm); the source and load are noiseless, so inoise is the block's alone
let f = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_band = 10*log10(f)
let nf_db = vecmax(nf_band)
let nf_1g_db = nf_band[0]
let nf_4g_db = nf_band[60]
print nf_db nf_1g_db nf_4g_db
.endc
.end
