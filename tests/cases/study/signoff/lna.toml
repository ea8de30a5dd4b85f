include = "signoff/lna.limits.toml"

[[corner]]
name = "fast_slow_m40"
process = "ff"
hbt = "bcs"
res = "wcs"
cap = "wcs"
vdd = 3.3
temp = -40

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "restart"
deck = "benches/restart.sp"

[[spec]]
name = "startup_ramp"
figure = "startup.bias_error_pct"
max = 2
unit = "%"

[[spec]]
name = "startup_current"
figure = "startup.startup_pct"
max = 1
unit = "%"

[[spec]]
name = "startup"
figure = "restart.bias_error_pct"
max = 2
unit = "%"
