* lna op: supply, bias and collector-emitter voltages
xdut rfin rfout vcc 0 lna
vdd vcc 0 {vdd}
rin rfin 0 50
rout rfout 0 50

.control
op
let supply_ma = -i(vdd)*1000
print supply_ma
print v(xdut.vref) v(xdut.vcas) v(xdut.out) v(xdut.mid) v(xdut.base) v(xdut.vpg) v(xdut.qa) v(xdut.qbc) v(xdut.su) v(xdut.qbe)
print @q.xdut.xq1_1.qnpn13g2[ic] @q.xdut.xqa.qnpn13g2[ic]
.endc
.include $ROOT/build/benches/op_probes.inc
.end
