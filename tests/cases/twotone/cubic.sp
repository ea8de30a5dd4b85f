* cubic two-tone case: y = a1 x + a3 x^3 behind a matched 50 ohm input
.param tone_low=2.40e9 tone_high=2.50e9 pin=-40
.param amplitude={sqrt(8*50*1e-3*pwr(10, pin/10))}
vtone_low source tone 0 dc 0 sin(0 {amplitude} {tone_low})
vtone_high tone 0 dc 0 sin(0 {amplitude} {tone_high})
rsource source in 50
rin in 0 50
.csparam tone_low_hz={tone_low} tone_high_hz={tone_high}

* The cubic term scales as amplitude^-bend, so the IM3 slope is 3 - bend. The gain grows by
* drift per second.
.param a1=4 a3=-336 bend=0 drift=0
.param cubic={a3*pwr(amplitude/0.01, -bend)}
bout rfout 0 v = {a1}*(1 + {drift}*time)*v(in) + {cubic}*v(in)*v(in)*v(in)
rload rfout 0 50

.control
let step_s = 4e-12
let settle_s = 20e-9
let window_s = 10e-9
let stop_s = settle_s + 2*window_s + 4*step_s
let pin_low_dbm = -40
let pin_high_dbm = -35
let load_ohm = 50

save v(rfout)
alterparam pin=$&pin_low_dbm
reset
tran $&step_s $&stop_s $&settle_s $&step_s
wrdata twotone_low.data v(rfout)
alterparam pin=$&pin_high_dbm
reset
tran $&step_s $&stop_s $&settle_s $&step_s
wrdata twotone_high.data v(rfout)
print tone_low_hz tone_high_hz pin_low_dbm pin_high_dbm settle_s window_s step_s load_ohm > twotone.txt
.endc
.end
