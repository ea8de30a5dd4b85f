include = "signoff/amp.toml"

[[corner]]
name = "fast_slow_m40"
process = "ff"
hbt = "bcs"
res = "wcs"
cap = "wcs"
vdd = 3.3
temp = -40

[[corner]]
name = "ss_125_3v0"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 3.0
temp = 125
