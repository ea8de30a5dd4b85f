<!-- Written by python -m lagtune.study build/study doc/startup_study.md; make study runs every point. -->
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

## Rows

Each cell of the results gives the value of the row that uses the greatest share of its limit, in the row's unit, and marks it over where it is past the limit. A corner where ngspice stopped a run with an error reads stopped, and any other corner where a run gave no value reads miss.

| mark | row | bench | limit |
|---|---|---|---|
| ramp | startup_ramp | startup | at most 2 % |
| current | startup_current | startup | at most 1 % |
| held | startup | restart | at most 2 % |

## Results

The figures come from `python -m lagtune.study build/study doc/startup_study.md` on commit 920a270, with 3 points at once and `signoff sim -j 2` for each. Of 418 runs of the restart and startup benches, all 418 gave a value. The minutes of each point are those of its build and its simulation.

| point | size (um) | minutes | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_27 | ss_125 | ff_m40 | ff_27 | ff_125 | slow_fast_125 | fast_slow_m40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| design |  | 7.6 | 0.367 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.279 current | 0.501 current | 0.35 current | 0.246 current | 0.232 current | 0.606 current |
| cref.l:0.5 | 25 | 6.1 | 0.367 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.279 current | 0.5 current | 0.35 current | 0.246 current | 0.232 current | 0.606 current |
| cref.l:1.5 | 75 | 6.3 | 0.365 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.28 current | 0.5 current | 0.35 current | 0.247 current | 0.232 current | 0.607 current |
| ccas.l:0.5 | 25 | 7.2 | 0.365 current | 0.517 current | 0.263 current | 0.527 current | 0.379 current | 0.279 current | 0.5 current | 0.35 current | 0.246 current | 0.232 current | 0.606 current |
| ccas.l:1.5 | 75 | 6.8 | 0.365 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.28 current | 0.5 current | 0.35 current | 0.247 current | 0.232 current | 0.607 current |
| rb.l:0.5 | 4.1 | 18.1 | 0.365 current | 0.516 current | 0.262 current | 0.526 current | 0.376 current | 0.279 current | 0.499 current | 0.349 current | 0.246 current | 0.231 current | 0.605 current |
| rb.l:1.5 | 12.3 | 6.4 | 0.366 current | 0.518 current | 0.263 current | 0.527 current | 0.377 current | 0.28 current | 0.5 current | 0.35 current | 0.247 current | 0.232 current | 0.607 current |
| rbc.l:0.5 | 42.5 | 4.7 | 0.355 current | 0.499 current | 0.256 current | 0.51 current | 0.366 current | 0.273 current | 0.48 current | 0.339 current | 0.24 current | 0.227 current | 0.587 current |
| rbc.l:1.5 | 127.5 | 6.6 | 0.367 current | 0.52 current | 0.264 current | 0.53 current | 0.379 current | 0.281 current | 0.503 current | 0.352 current | 0.248 current | 0.233 current | 0.611 current |
| startup_pullup.l:0.5 | 40 | 5.3 | 0.717 current | 1.03 current (over) | 0.491 current | 1.05 current (over) | 0.736 current | 0.514 current | 0.997 current | 0.689 current | 0.464 current | 0.42 current | 1.21 current (over) |
| startup_pullup.l:1.5 | 120 | 9.6 | 0.248 current | 0.346 current | 0.187 current | 0.353 current | 0.257 current | 0.201 current | 0.334 current | 0.237 current | 0.175 current | 0.169 current | 0.406 current |
| startup_inject.w:0.5 | 0.5 | 7.3 | 0.365 current | 0.517 current | 0.263 current | 0.527 current | 0.379 current | 0.279 current | 0.5 current | 0.35 current | 0.246 current | 0.232 current | 0.606 current |
| startup_inject.w:1.5 | 1.5 | 7.2 | 0.365 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.279 current | 0.5 current | 0.35 current | 0.246 current | 0.232 current | 0.606 current |
| rptat_sil.l:0.5 | 21.25 | 6.8 | 0.268 current | 0.391 current | 0.192 current | 0.393 current | 0.273 current | 0.202 current | 0.384 current | 0.26 current | 0.181 current | 0.173 current | 0.453 current |
| rptat_sil.l:1.5 | 63.75 | 8.1 | 0.463 current | 0.643 current | 0.335 current | 0.661 current | 0.48 current | 0.357 current | 0.615 current | 0.439 current | 0.312 current | 0.29 current | 0.76 current |
| rcas.l:0.5 | 1.25 | 8.2 | 0.365 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.279 current | 0.5 current | 0.35 current | 0.247 current | 0.232 current | 0.606 current |
| rcas.l:1.5 | 3.75 | 8.9 | 0.365 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.28 current | 0.5 current | 0.35 current | 0.246 current | 0.232 current | 0.606 current |
| ncascode.w:0.5 | 5 | 7.2 | 0.367 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.28 current | 0.5 current | 0.35 current | 0.246 current | 0.232 current | 0.606 current |
| ncascode.w:1.5 | 15 | 9.0 | 0.365 current | 0.517 current | 0.263 current | 0.527 current | 0.377 current | 0.279 current | 0.5 current | 0.35 current | 0.246 current | 0.232 current | 0.606 current |

## Misses

None. Every run gave a value.
