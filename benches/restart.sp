* lna restart: supply already up, mirror gate at VCC and every HBT base at zero
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}
rin rfin 0 50
rout rfout 0 50

* $q1_ic, generated from the design point
.include $ROOT/build/benches/names.inc

* The state that a supply dip can leave, which a ramp from zero never visits.
.ic v(xdut.vpg)={vdd} v(xdut.qa)=0 v(xdut.vref)=0 v(xdut.qrb)=0 v(xdut.base)=0 v(xdut.vcas)=0 v(xdut.cas1)=0 v(xdut.stack)=0

* Gear integration: the trapezoidal rule stalls on the self-heating HBTs at some corners.
.option method=gear

.control
set num_threads=1

op
let bias = $q1_ic
set bias_op = $&bias

* without uic, so that the held nodes start from a consistent state
tran 5n 40u
let held = v(xdut.out)[0]
set held_out = $&held
let bias_error_pct = abs($q1_ic/$bias_op - 1)*100
let out_held_v = $held_out
print bias_error_pct out_held_v
.endc
.end
