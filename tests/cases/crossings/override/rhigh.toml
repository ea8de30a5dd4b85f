# One rhigh, for the test that a corner's params override its res section
kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "rhigh_2x26"
layout = ""
schematic = "tests/cases/crossings/override/rhigh.spice"
ports = "A B"

[spice]
init = ["set num_threads=1"]

# signoff wants a typical corner and two extremes of process
[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_27"
process = "ss"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_27"
process = "ff"
vdd = 3.3
temp = 27

# The section's rhigh, and the bcs sheet over the same section
[[corner]]
name = "res_wcs"
process = "tt"
res = "wcs"
vdd = 3.3
temp = 27

[[corner]]
name = "rhigh_bcs_over_res_wcs"
process = "tt"
res = "wcs"
params = {rsh_rhigh = 1020}
vdd = 3.3
temp = 27

[[bench]]
name = "resistance"
deck = "tests/cases/crossings/override/resistance.sp"

[[spec]]
name = "resistance"
figure = "resistance.resistance_ohm"
unit = "ohm"
stretch = true
about = "printed for the test, no limit"
