include = "signoff/amp.limits.toml"

[[corner]]
name = "slow_fast_125"
process = "ss"
hbt = "wcs"
res = "bcs"
cap = "bcs"
vdd = 3.3
temp = 125

[[spec]]
name = "match_3sigma"
figure = "sp.s11_db"
max = -10
samples = 30
statistic = "3sigma"
corners = ["ss_125"]
