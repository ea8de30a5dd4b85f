* lna twotone: IIP3 from two tones at 2.40 and 2.50 GHz, with the op, gain and noise for the figure of merit
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}

* tones, each at the available power pin of a 50 ohm source
.param tone_low=2.40e9 tone_high=2.50e9 pin=-40
.param amplitude={sqrt(8*50*1e-3*pwr(10, pin/10))}
vtone_low source tone 0 dc 0 ac 1 sin(0 {amplitude} {tone_low})
vtone_high tone 0 dc 0 sin(0 {amplitude} {tone_high})
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0
.csparam tone_low_hz={tone_low} tone_high_hz={tone_high}

.control
* A failed operating point falls back to a transient with the supplies ramped over 20 us, a power-up.
optran 1 1 1 100n 100u 20u
set num_threads=1

* Windows of 10 ns hold whole periods of both tones and both IM3 products, so the bins do not
* leak. The windows start after the start-up of the tones. The study in doc/twotone_study.md
* ran the step and lengths against a 1 ps run with 50 ns windows, and the step is its coarse
* variant of 8 ps, within 0.006 dB of that run, since the extracted netlist with the bias servo
* takes about 2.6 times as long for each step as the one of the study.
let step_s = 8e-12
let settle_s = 20e-9
let window_s = 10e-9
let stop_s = settle_s + 2*window_s + 4*step_s
let pin_low_dbm = -40
let pin_high_dbm = -35
let load_ohm = 50
let frequency_ghz = 2.45

* operating point, gain and noise at 2.45 GHz
op
* stop when the operating point did not converge, which a failed solver can leave as zeros
let solved = 0
let solved = abs(v(vcc) - @vdd[dc]) lt 1e-6
if solved = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let supply_ma = -i(vdd)*1000
let pdc_mw = v(vcc)*supply_ma
let drop = v(vcc) - v(xdut.out)
set drop_op = $&drop
ac lin 1 2.45e9 2.45e9
let gain_db = db(2*v(rfout))
noise v(rfout) vtone_low lin 1 2.45e9 2.45e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let gain_db = ac1.gain_db
let pdc_mw = op1.pdc_mw
print gain_db nf_db pdc_mw

* Two tones at each level. The transients stay on Sparse, since KLU failed to solve the operating
* point that each of them solves anew, at ff_125 on one extraction. The first point of each must
* hold the drop across RL of the first operating point. 20% is about three times the peak of the
* two tones there at the higher level.
save v(rfout) v(vcc) v(xdut.out)
alterparam pin=$&pin_low_dbm
reset
tran $&step_s $&stop_s $&settle_s $&step_s
let drop = v(vcc) - v(xdut.out)
let solved = 0
let solved = abs(drop[0]/$drop_op - 1) lt 0.2
if solved = 0
  echo "Error: the transient did not start from the operating point"
  quit 1
end
wrdata twotone_low.data v(rfout)
alterparam pin=$&pin_high_dbm
reset
tran $&step_s $&stop_s $&settle_s $&step_s
let drop = v(vcc) - v(xdut.out)
let solved = 0
let solved = abs(drop[0]/$drop_op - 1) lt 0.2
if solved = 0
  echo "Error: the transient did not start from the operating point"
  quit 1
end
wrdata twotone_high.data v(rfout)

setplot noise1
print tone_low_hz tone_high_hz pin_low_dbm pin_high_dbm settle_s window_s step_s load_ohm frequency_ghz > twotone.txt
print gain_db nf_db pdc_mw >> twotone.txt
.endc
.end
