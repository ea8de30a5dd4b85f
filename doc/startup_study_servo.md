<!-- Written by python -m lagtune.study build/study_servo doc/startup_study_servo.md --points design ccomp.l:0.5 ccomp.l:1.5 rzero.l:0.5 rzero.l:1.5; make study runs every point. -->
# Start-up study of lna

We run the start-up benches, startup.sp with its 1 us and 100 us ramps and restart.sp from a held state, at the 11 corners of `signoff/lna.toml` (9 of the specification and 2 project corners). Each point is the design point or a copy of it with one size of `design/lna.toml` at 0.5 or 1.5 times, built by `make all` and simulated by `signoff sim` on the extracted netlist. A run is one bench at one corner on one point, and it gives a value only when every row that it feeds has one.

## Sizes

| size | design value (um) | part |
|---|---|---|
| cref.l | 50 | CREF, the capacitor on the reference node vref |
| ccas.l | 50 | CCAS, the capacitor on the cascode bias vcas |
| rb.l | 8.2 | RB, the isolation resistor from vref to the base of Q1 |
| rbc.l | 85 | RBC, the base-current compensation of QR |
| startup_pullup.l | 80 | the pull-up of the start-up sense node |
| startup_inject.w | 1 | the injector into the mirror gate |
| rptat_sil.l | 42.5 | the rsil part of the PTAT resistor |
| rcas.l | 2.5 | RCAS, from vcas to the qcas stack |
| ncascode.w | 10 | xn1, the NMOS cascode of the PTAT core, with its gate on vcas |
| ccomp.l | 64 | CCOMP, the integrating capacitor of the bias servo |
| rzero.l | 116 | RZERO, in series with CCOMP, which sets the servo's zero |

## Rows

Each cell of the results gives the value of the row that uses the greatest share of its limit, in the row's unit, and marks it over where it is past the limit. A corner where ngspice stopped a run with an error reads stopped, and any other corner where a run gave no value reads miss.

| mark | row | bench | limit |
|---|---|---|---|
| ramp | startup_ramp | startup | at most 2 % |
| current | startup_current | startup | at most 1 % |
| held | startup | restart | at most 2 % |

## Results

The figures come from `python -m lagtune.study build/study_servo doc/startup_study_servo.md --points design ccomp.l:0.5 ccomp.l:1.5 rzero.l:0.5 rzero.l:1.5` on commit 258a6bf, with 3 points at once and `signoff sim -j 2` for each. Of 110 runs of the restart and startup benches, 99 gave a value, and the ngspice logs of 2 of the others name the error that stopped them. The minutes of each point are those of its build and its simulation.

| point | size (um) | minutes | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_27 | ss_125 | ff_m40 | ff_27 | ff_125 | slow_fast_125 | fast_slow_m40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| design |  | 13.3 | 0.354 current | 0.508 current | 0.241 current | 0.518 current | 0.364 current | 0.252 current | 0.49 current | 0.339 current | 0.228 current | 0.205 current | 0.597 current |
| ccomp.l:0.5 | 32 | 12.8 | 0.354 current | 0.508 current | 0.241 current | 0.519 current | 0.364 current | 0.252 current | 0.49 current | 0.339 current | 0.228 current | 0.205 current | 0.597 current |
| ccomp.l:1.5 | 96 | 11.4 | miss | miss | stopped | miss | miss | miss | miss | miss | miss | stopped | miss |
| rzero.l:0.5 | 58 | 13.4 | 0.359 current | 0.515 current | 0.243 current | 0.525 current | 0.368 current | 0.255 current | 0.498 current | 0.344 current | 0.231 current | 0.208 current | 0.604 current |
| rzero.l:1.5 | 174 | 12.8 | 0.355 current | 0.509 current | 0.241 current | 0.519 current | 0.365 current | 0.252 current | 0.492 current | 0.34 current | 0.228 current | 0.206 current | 0.598 current |

## Misses

- ccomp.l:1.5 at tt_27, startup: values.csv has no row startup_ramp, startup_current at any corner
- ccomp.l:1.5 at tt_m40, startup: values.csv has no row startup_ramp, startup_current at any corner
- ccomp.l:1.5 at tt_125, startup: values.csv has no row startup_ramp, startup_current at any corner; ngspice stopped: doAnalyses: TRAN:  Timestep too small; time = 2.98656e-05, timestep = 1.25e-19: trouble with xdut.x79:npn13g2_nx_vbic-instance q.xdut.x79.qnpn13g2 (in build/study_servo/ccomp.l_x1.5/sim/spec/startup/tt_125/run.log)
- ccomp.l:1.5 at ss_m40, startup: values.csv has no row startup_ramp, startup_current at any corner
- ccomp.l:1.5 at ss_27, startup: values.csv has no row startup_ramp, startup_current at any corner
- ccomp.l:1.5 at ss_125, startup: values.csv has no row startup_ramp, startup_current at any corner
- ccomp.l:1.5 at ff_m40, startup: values.csv has no row startup_ramp, startup_current at any corner
- ccomp.l:1.5 at ff_27, startup: values.csv has no row startup_ramp, startup_current at any corner
- ccomp.l:1.5 at ff_125, startup: values.csv has no row startup_ramp, startup_current at any corner
- ccomp.l:1.5 at slow_fast_125, startup: values.csv has no row startup_ramp, startup_current at any corner; ngspice stopped: doAnalyses: TRAN:  Timestep too small; time = 3.18492e-05, timestep = 1.25e-19: trouble with xdut.x79:npn13g2_nx_vbic-instance q.xdut.x79.qnpn13g2 (in build/study_servo/ccomp.l_x1.5/sim/spec/startup/slow_fast_125/run.log)
- ccomp.l:1.5 at fast_slow_m40, startup: values.csv has no row startup_ramp, startup_current at any corner
