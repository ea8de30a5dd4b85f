* lna restart: supply already up, mirror gate at VCC and every HBT base at zero
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}
rin rfin 0 50
rout rfout 0 50

* The state that a supply dip can leave, which a ramp from zero never visits. The servo's
* integrator starts discharged, which turns its injector fully on.
.ic v(xdut.vpg)={vdd} v(xdut.qa)=0 v(xdut.vref)=0 v(xdut.qrb)=0 v(xdut.servo)=0 v(xdut.zero)=0 v(xdut.base)=0 v(xdut.vcas)=0 v(xdut.cas1)=0 v(xdut.stack)=0

* Gear integration: the trapezoidal rule stalls on the self-heating HBTs at some corners.
.option method=gear

.control
* A failed operating point falls back to a transient with the supplies ramped over 20 us, a power-up.
optran 1 1 1 100n 100u 20u
set num_threads=1

* The drop across RL carries the collector current of Q2 alone at DC, so it stands for the bias.
op
* stop when the operating point did not converge, which a failed solver can leave as zeros
let solved = 0
let solved = abs(v(vcc) - @vdd[dc]) lt 1e-6
if solved = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let drop = v(vcc) - v(xdut.out)
set drop_op = $&drop

* Without uic, so that the held nodes start from a consistent state. The stop time is 0.3 ns
* past a round time for the reason given in benches/startup.sp. The transient stays on Sparse,
* because it solves an operating point of its own, which KLU failed to solve in the twotone deck.
tran 5n 40.0003u 0 20n
let held = v(xdut.out)[0]
set held_out = $&held
let drop = v(vcc) - v(xdut.out)
let bias_error_pct = abs(drop[length(drop) - 1]/$drop_op - 1)*100
let out_held_v = $held_out
print bias_error_pct out_held_v
.endc
.end
