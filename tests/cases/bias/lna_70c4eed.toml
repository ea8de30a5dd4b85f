# The design point of 70c4eed, before the VBE multiplier, for the tests of lagtune.bias
# Design point of lna. No sizing tool writes it yet. The mismatch repair, the bias servo and the cold-corner repair set its sizes.
kit = "ihp-sg13g2"
cell = "lna"

[q1]
instances = 10
nx = 2

[q2]
instances = 1
nx = 10

[rl]
w = 4.0
l = 3.3

[rf]
w = 2.0
l = 2.2

# About 10.5 ohm per instance in all: 7.7 ohm drawn and about 2.8 ohm of emitter
# strap and ground return in the extracted layout.
[re]
w = 26.0
l = 0.5

[rstab]
w = 0.5
l = 8.0

[cin]
w = 70.0
l = 70.0
pieces = 2

[cf]
w = 70.0
l = 70.0
pieces = 1

[cout]
w = 73.0
l = 73.0
pieces = 1

[qr]
instances = 1
nx = 1

[rer]
w = 9.5
l = 0.5

[rb]
w = 1.0
l = 8.2

[rbc]
w = 0.5
l = 85.0

[cref]
w = 50.0
l = 50.0
pieces = 1

# Four emitters in each device of the cascode bias stack and a short RCAS lower VCAS, which
# gives Q2 the headroom that the extra current at the cold corners takes.
[qcas]
nx = 4

[rcas]
w = 1.0
l = 0.5

[ccas]
w = 50.0
l = 50.0
pieces = 1

[pmirror]
w = 8.0
l = 2.0
ng = 2
ref_units = 3
cas_units = 5
sink_units = 1

[ncascode]
w = 10.0
l = 1.0
ng = 2

[qa]
instances = 12
nx = 1

[qb]
instances = 12
nx = 8

[rptat]
w = 2.0
l = 4.22

[rptat_sil]
w = 0.5
l = 21.5

[startup_pullup]
w = 0.3
l = 80.0
ng = 1

[qsense]
nx = 1

[startup_inject]
w = 1.0
l = 1.0
ng = 1

# Bias servo: holds the drop across RL at the drop that the PTAT current makes across RSET
[sink]
w = 20.0
l = 8.0
ng = 4

[rset]
w = 1.0
l = 46.5

# RSET's rhigh part. The bias follows RSET, and rhigh runs high at the slow resistor corner and
# at -40 C, so the cold corners with slow passives, where the gain is highest, get more current.
[rset_high]
w = 2.0
l = 26.0

[servo_tail]
w = 0.5
l = 4.0
ng = 1

[servo_pair]
w = 10.0
l = 2.0
ng = 2

[servo_load]
w = 4.0
l = 4.0
ng = 1

[rsense]
w = 0.5
l = 38.0

[rzero]
w = 0.5
l = 116.0

[ccomp]
w = 55.0
l = 64.0
pieces = 1

[injector]
w = 32.0
l = 1.0
ng = 8

[rinject]
w = 1.0
l = 6.0
