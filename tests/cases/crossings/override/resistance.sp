Resistance of one rhigh at 1 V
vtest a 0 1
xdut a 0 rhigh_2x26

.control
op
let ohm = -1/i(vtest)
echo "resistance_ohm = $&ohm"
.endc
.end
