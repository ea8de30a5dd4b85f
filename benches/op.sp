* lna op: supply current, bias and collector-emitter voltages
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}
rin rfin 0 50
rout rfout 0 50

.control
* A failed operating point falls back to a transient with the supplies ramped over 20 us, a power-up.
optran 1 1 1 100n 100u 20u
op
let supply_ma = -i(vdd)*1000
print supply_ma
.endc

* bias_ma and the VCE figures, generated from the design point
.include $ROOT/build/benches/op_probes.inc
.end
