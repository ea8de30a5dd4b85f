# Test case: the committed hand point with three Q1 instances in place of two
kit = "ihp-sg13g2"
cell = "lna"

[q1]
instances = 3
nx = 10

[q2]
instances = 2
nx = 10

[rl]
w = 4.0
l = 3.3

[rf]
w = 2.0
l = 2.0

[cin]
w = 70.0
l = 70.0
pieces = 2

[cf]
w = 70.0
l = 70.0
pieces = 1

[cout]
w = 70.0
l = 70.0
pieces = 1

[qr]
nx = 1

[rb]
w = 0.5
l = 4.0

[rbc]
w = 0.5
l = 85.0

[cref]
w = 50.0
l = 50.0
pieces = 1

[qcas]
nx = 1

[rcas]
w = 1.0
l = 2.5

[ccas]
w = 50.0
l = 50.0
pieces = 1

[pmirror]
w = 8.0
l = 2.0
ng = 2
ref_units = 5
cas_units = 5

[ncascode]
w = 10.0
l = 1.0
ng = 2

[qa]
instances = 4
nx = 1

[qb]
instances = 4
nx = 8

[rptat]
w = 2.0
l = 7.5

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
