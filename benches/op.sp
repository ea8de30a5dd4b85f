* lna op: supply current, bias and collector-emitter voltages
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}
rin rfin 0 50
rout rfout 0 50

.control
op
let supply_ma = -i(vdd)*1000
print supply_ma
.endc

* bias_ma and the VCE figures, generated from the design point
.include $ROOT/build/benches/op_probes.inc
.end
