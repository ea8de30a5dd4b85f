* lna op: supply current, bias and collector-emitter voltages
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}
rin rfin 0 50
rout rfout 0 50

.control
* A failed operating point falls back to a transient with the supplies ramped over 20 us, a power-up.
* Sparse throughout: the operating point is most of the run, and KLU took three times the
* Newton iterations for it.
optran 1 1 1 100n 100u 20u
op
* stop when the operating point did not converge, which a failed solver can leave as zeros
let solved = 0
let solved = abs(v(vcc) - @vdd[dc]) lt 1e-6
if solved = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let supply_ma = -i(vdd)*1000
print supply_ma
.endc

* bias_ma and the VCE figures, generated from the design point
.include $ROOT/build/benches/op_probes.inc
.end
