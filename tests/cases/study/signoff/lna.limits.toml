# Three corners of the specification, for the study's tests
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
name = "s21"
figure = "sp.s21_db"
min = 12
unit = "dB"
