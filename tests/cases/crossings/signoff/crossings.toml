include = "signoff/amp.toml"

[[corner]]
name = "fast_slow_m40"
process = "ff"
hbt = "bcs"
res = "wcs"
cap = "wcs"
vdd = 3.3
temp = -40

# Resistor-layer crossings, rppd at wcs and at bcs
[[corner]]
name = "rppd_slow_m40"
process = "ff"
hbt = "bcs"
res = "wcs"
cap = "wcs"
params = {rsh_rhigh = 1020, rsh_rsil = 6.02}
vdd = 3.3
temp = -40

[[corner]]
name = "rppd_fast_125"
process = "ss"
hbt = "wcs"
res = "bcs"
cap = "bcs"
params = {rsh_rhigh = 1700, rsh_rsil = 7.98}
vdd = 3.3
temp = 125

[[corner]]
name = "ss_125_3v0"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 3.0
temp = 125
