* lna startup: bias after VCC ramps from zero in 1 us and in 100 us
xdut rfin rfout vcc 0 lna
vdd vcc 0 dc {vdd} pwl(0 0 1u {vdd})
rin rfin 0 50
rout rfout 0 50

* $core_ic and $sense_ic, generated from the design point
.include $ROOT/build/benches/names.inc

* Gear integration, a looser reltol and a tighter truncation-error factor: on the extracted netlist
* the self-heating HBTs stall the transient at one corner or another without all three.
.option method=gear reltol=1e-3 trtol=1

* Each run stops 0.3 ns past a round time. Once the core has settled, the steps are the largest
* step or its halvings and eighths, and they land on a round stop time up to rounding. When they
* land a rounding error short, ngspice takes a step of about 1e-16 s to reach it and cannot solve
* that step at the sense HBT.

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
let drop = v(vcc) - v(xdut.out)
set supply_v = $&supply
set drop_op = $&drop

* The ramps run on KLU for speed, since their figures matched Sparse's in the comparison that the
* README gives. They start from zero with uic and solve no operating point, so KLU's own operating
* point, which failed at tt_m40 in a run at review and in the twotone deck at ff_125 on one of our
* extractions, is never asked for.
option klu

* 1 us ramp, steps of at most 2 ns, which the turn-on edge needs on the extracted netlist
tran 1n 40.0003u 0 2n uic
let drop = v(vcc) - v(xdut.out)
let error = abs(drop[length(drop) - 1]/$drop_op - 1)*100
let peak = vecmax(v(xdut.out) - v(xdut.mid))
set error_fast = $&error
set peak_fast = $&peak

* 100 us ramp, steps of at most 100 ns. With 20 ns the extracted netlist of the servo took
* 20772 points and 311 s at tt_27, against 4102 points and 50 s, with the same bias.
alter @vdd[pwl] = [ 0 0 100e-6 $supply_v ]
tran 50n 400.0003u 0 100n uic
let drop = v(vcc) - v(xdut.out)
let error_slow = abs(drop[length(drop) - 1]/$drop_op - 1)*100
let peak_slow = vecmax(v(xdut.out) - v(xdut.mid))
let startup_pct = $sense_ic/$core_ic*100

let bias_error_pct = $error_fast
if error_slow > bias_error_pct
  let bias_error_pct = error_slow
end
let vce_q2_peak_v = $peak_fast
if peak_slow > vce_q2_peak_v
  let vce_q2_peak_v = peak_slow
end
let error_fast = $error_fast
print bias_error_pct error_fast error_slow startup_pct vce_q2_peak_v
.endc
.end
