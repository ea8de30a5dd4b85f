Supply current, with an ngspice error above 100 C
vcc vcc 0 {vdd}
xdut rfin rfout vcc 0 lna
rin rfin 0 50
rout rfout 0 50
btemp temperature 0 v=temper

.control
op
let supply = -i(vcc)*1000
echo "supply_ma = $&supply"

* The hot corners read a vector that does not exist, which ngspice reports as an error
if v(temperature) > 100
  let missing = v(nowhere)
end
.endc
.end
