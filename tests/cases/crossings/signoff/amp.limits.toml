# Two corners and three rows, for the crossings report tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_125"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 3.3
temp = 125

[[spec]]
name = "gain"
figure = "sp.s21_db"
min = 12
unit = "dB"

[[spec]]
name = "match"
figure = "sp.s11_db"
max = -10
unit = "dB"

[[spec]]
name = "ripple"
figure = "sp.s22_db"
max = -10
unit = "dB"
stretch = true

[[spec]]
name = "linearity"
figure = "twotone.iip3_dbm"
min = -8
unit = "dBm"
