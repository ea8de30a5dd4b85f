* lna supply step: bias after VCC steps up by 100 mV, against the operating point at the higher supply
xdut rfin rfout vcc 0 lna
vdd vcc 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.01u {vdd+0.1})
rin rfin 0 50
rout rfout 0 50

* Gear integration and a tighter truncation-error factor, as in benches/startup.sp
.option method=gear trtol=1

.control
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
let supply = v(vcc)
set supply_v = $&supply
let high = supply + 0.1
set high_v = $&high
alter vdd dc = $high_v
op
* the same check at the higher supply
let solved = 0
let solved = abs(v(vcc) - @vdd[dc]) lt 1e-6
if solved = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let drop = v(vcc) - v(xdut.out)
set drop_high = $&drop
let drop_high_v = drop
print drop_high_v > supply_step.txt
alter vdd dc = $supply_v

* Step at 1 us, then 10 us to settle. The stop time is 0.3 ns past a round time for the
* reason given in benches/startup.sp. The transient stays on Sparse: with KLU throughout, a run
* at review read 0.078% against Sparse's 0.00003%, and that has not been traced.
tran 10n 11.0003u 0 20n
let drop = v(vcc) - v(xdut.out)
let deviation = abs(drop/$drop_high - 1)*100
meas tran step_peak_pct max deviation from=1u to=11u
meas tran step_error_pct max deviation from=6u to=11u
print step_peak_pct step_error_pct

* The drop and the step's time for lagtune.measure, which reads the ringing after the step
let edge_s = 1e-6
wrdata supply_step.data drop
print edge_s >> supply_step.txt
.endc
.end
