* tie route: a 1 mA sink on out, RL of 1 kohm and a route of 20 ohm to the far node
.option seed=1

* Stand-ins for the kit's cells, a fixed sink from collector to emitter and 100 ohm a square
.subckt npn13g2 c b e bn nx=1
isink c e 1m
rbase b e 1g
.ends
.subckt rppd 1 2 bn w=1u l=1u
rbody 1 2 {100*l/w}
.ends

.include cells.spice
xdut vcc 0 lna
vdd vcc 0 3.3
.control
set numdgt=10
op
let supply_ma = -i(vdd)*1000
let sense_v = v(xdut.sense)
print supply_ma sense_v
.endc
.end
