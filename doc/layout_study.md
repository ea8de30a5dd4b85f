<!-- Written by python -m lagtune.layout_study build/layout_study doc/layout_study.md --points design re.w q1.instances:1.5 q2.nx:1.5 pmirror.cas_units:1.5 --workers 3; make layout-study runs every point. -->
# Layout study of lna

We draw the layout of lna with one size of `design/lna.toml` scaled by 0.5 or 1.5, and judge each drawing by DRC, LVS and its substrate-tie rings. Each point is a copy of the tracked files with that one size changed. `python -m lagtune.layout` draws it and `make all` writes its netlist, `signoff run signoff/lna.toml --only drc,lvs` runs DRC and LVS, and `make ring` checks the rings. Counts are rounded to the nearest whole number of at least 1, with halves rounded up.

A point is clean when DRC, LVS and the ring check all pass. It is refused when lagtune.layout rejects its sizes and exits with its message, and failing otherwise. signoff's verdict with --only is SIGNOFF PARTIAL, so we read each check from `build/signoff/lna/report.json` in the point's copy. A missing or unreadable report, a report that does not judge a check, a crash and a time-out all make the point failing.

## Sizes

The list holds the design point and every size below at both factors, 161 points in all. Widths and lengths are in um.

| size | design | at 0.5 | at 1.5 | part |
|---|---|---|---|---|
| q1.instances | 10 | 5 | 15 | Q1, the input device |
| q1.nx | 2 | 1 | 3 | Q1, the input device |
| re.w | 26 | 13 | 39 | RE, the emitter resistor of each Q1 instance |
| re.l | 0.5 | 0.25 | 0.75 | RE, the emitter resistor of each Q1 instance |
| q2.instances | 1 | left out | 2 | Q2, the cascode |
| q2.nx | 10 | 5 | 15 | Q2, the cascode |
| rl.w | 4 | 2 | 6 | RL, the load |
| rl.l | 3.3 | 1.65 | 4.95 | RL, the load |
| rf.w | 2 | 1 | 3 | RF, the feedback resistor |
| rf.l | 2.2 | 1.1 | 3.3 | RF, the feedback resistor |
| cf.w | 70 | 35 | 105 | CF, the feedback capacitor |
| cf.l | 70 | 35 | 105 | CF, the feedback capacitor |
| cf.pieces | 1 | left out | 2 | CF, the feedback capacitor |
| cin.w | 70 | 35 | 105 | CIN, the DC block at RFIN |
| cin.l | 70 | 35 | 105 | CIN, the DC block at RFIN |
| cin.pieces | 2 | 1 | 3 | CIN, the DC block at RFIN |
| cout.w | 70 | 35 | 105 | COUT, the DC block at RFOUT |
| cout.l | 70 | 35 | 105 | COUT, the DC block at RFOUT |
| cout.pieces | 1 | left out | 2 | COUT, the DC block at RFOUT |
| rstab.w | 0.5 | 0.25 | 0.75 | RSTAB, from RFOUT to ground |
| rstab.l | 8 | 4 | 12 | RSTAB, from RFOUT to ground |
| qr.instances | 1 | left out | 2 | QR, the reference device |
| qr.nx | 1 | left out | 2 | QR, the reference device |
| rer.w | 9.5 | 4.75 | 14.25 | the emitter resistor of QR |
| rer.l | 0.5 | 0.25 | 0.75 | the emitter resistor of QR |
| rbc.w | 0.5 | 0.25 | 0.75 | RBC, the base-current compensation of QR |
| rbc.l | 85 | 42.5 | 127.5 | RBC, the base-current compensation of QR |
| rb.w | 1 | 0.5 | 1.5 | RB, the isolation resistor from vref to the base of Q1 |
| rb.l | 8.2 | 4.1 | 12.3 | RB, the isolation resistor from vref to the base of Q1 |
| cref.w | 50 | 25 | 75 | CREF, on the reference node vref |
| cref.l | 50 | 25 | 75 | CREF, on the reference node vref |
| cref.pieces | 1 | left out | 2 | CREF, on the reference node vref |
| rcas.w | 1 | 0.5 | 1.5 | RCAS, from vcas to the qcas stack |
| rcas.l | 2.5 | 1.25 | 3.75 | RCAS, from vcas to the qcas stack |
| qcas.nx | 1 | left out | 2 | the two devices of the qcas stack |
| ccas.w | 50 | 25 | 75 | CCAS, on the cascode bias vcas |
| ccas.l | 50 | 25 | 75 | CCAS, on the cascode bias vcas |
| ccas.pieces | 1 | left out | 2 | CCAS, on the cascode bias vcas |
| pmirror.w | 8 | 4 | 12 | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.l | 2 | 1 | 3 | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.ng | 2 | 1 | 3 | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.ref_units | 3 | 2 | 5 | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.cas_units | 5 | 3 | 8 | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.sink_units | 1 | left out | 2 | the PMOS mirror, with its reference, cascode and sink outputs |
| ncascode.w | 10 | 5 | 15 | xn1, the NMOS cascode of the PTAT core |
| ncascode.l | 1 | 0.5 | 1.5 | xn1, the NMOS cascode of the PTAT core |
| ncascode.ng | 2 | 1 | 3 | xn1, the NMOS cascode of the PTAT core |
| qa.instances | 12 | 6 | 18 | QA, the side of the PTAT pair with one emitter |
| qa.nx | 1 | left out | 2 | QA, the side of the PTAT pair with one emitter |
| qb.instances | 12 | 6 | 18 | QB, the side of the PTAT pair with eight emitters |
| qb.nx | 8 | 4 | 12 | QB, the side of the PTAT pair with eight emitters |
| rptat.w | 2 | 1 | 3 | the rppd part of the PTAT resistor |
| rptat.l | 2 | 1 | 3 | the rppd part of the PTAT resistor |
| rptat_sil.w | 0.5 | 0.25 | 0.75 | the rsil part of the PTAT resistor |
| rptat_sil.l | 42.5 | 21.25 | 63.75 | the rsil part of the PTAT resistor |
| sink.w | 20 | 10 | 30 | the NMOS sink that feeds RSET |
| sink.l | 8 | 4 | 12 | the NMOS sink that feeds RSET |
| sink.ng | 4 | 2 | 6 | the NMOS sink that feeds RSET |
| rset.w | 1 | 0.5 | 1.5 | RSET, from VCC to the servo's reference input |
| rset.l | 108 | 54 | 162 | RSET, from VCC to the servo's reference input |
| rsense.w | 0.5 | 0.25 | 0.75 | RSENSE, from the output to the servo's sensing input |
| rsense.l | 38 | 19 | 57 | RSENSE, from the output to the servo's sensing input |
| servo_tail.w | 0.5 | 0.25 | 0.75 | the tail of the servo pair |
| servo_tail.l | 4 | 2 | 6 | the tail of the servo pair |
| servo_tail.ng | 1 | left out | 2 | the tail of the servo pair |
| servo_pair.w | 10 | 5 | 15 | the NMOS pair of the servo |
| servo_pair.l | 2 | 1 | 3 | the NMOS pair of the servo |
| servo_pair.ng | 2 | 1 | 3 | the NMOS pair of the servo |
| servo_load.w | 4 | 2 | 6 | the PMOS load of the servo pair |
| servo_load.l | 4 | 2 | 6 | the PMOS load of the servo pair |
| servo_load.ng | 1 | left out | 2 | the PMOS load of the servo pair |
| rzero.w | 0.5 | 0.25 | 0.75 | RZERO, in series with CCOMP |
| rzero.l | 116 | 58 | 174 | RZERO, in series with CCOMP |
| ccomp.w | 55 | 27.5 | 82.5 | CCOMP, the integrating capacitor of the servo |
| ccomp.l | 64 | 32 | 96 | CCOMP, the integrating capacitor of the servo |
| ccomp.pieces | 1 | left out | 2 | CCOMP, the integrating capacitor of the servo |
| injector.w | 32 | 16 | 48 | the PMOS injector of the servo into vref |
| injector.l | 1 | 0.5 | 1.5 | the PMOS injector of the servo into vref |
| injector.ng | 8 | 4 | 12 | the PMOS injector of the servo into vref |
| rinject.w | 1 | 0.5 | 1.5 | the source resistor of the injector |
| rinject.l | 6 | 3 | 9 | the source resistor of the injector |
| startup_pullup.w | 0.3 | 0.15 | 0.45 | the pull-up of the start-up sense node |
| startup_pullup.l | 80 | 40 | 120 | the pull-up of the start-up sense node |
| startup_pullup.ng | 1 | left out | 2 | the pull-up of the start-up sense node |
| qsense.nx | 1 | left out | 2 | the start-up sense device |
| startup_inject.w | 1 | 0.5 | 1.5 | the start-up injector into the mirror gate |
| startup_inject.l | 1 | 0.5 | 1.5 | the start-up injector into the mirror gate |
| startup_inject.ng | 1 | left out | 2 | the start-up injector into the mirror gate |

A count that rounds back to the design's own value would only run the design point again, so these points are left out of the list.

- `q2.instances:0.5` rounds to 1, the design's own value.
- `cf.pieces:0.5` rounds to 1, the design's own value.
- `cout.pieces:0.5` rounds to 1, the design's own value.
- `qr.instances:0.5` rounds to 1, the design's own value.
- `qr.nx:0.5` rounds to 1, the design's own value.
- `cref.pieces:0.5` rounds to 1, the design's own value.
- `qcas.nx:0.5` rounds to 1, the design's own value.
- `ccas.pieces:0.5` rounds to 1, the design's own value.
- `pmirror.sink_units:0.5` rounds to 1, the design's own value.
- `qa.nx:0.5` rounds to 1, the design's own value.
- `servo_tail.ng:0.5` rounds to 1, the design's own value.
- `servo_load.ng:0.5` rounds to 1, the design's own value.
- `ccomp.pieces:0.5` rounds to 1, the design's own value.
- `startup_pullup.ng:0.5` rounds to 1, the design's own value.
- `qsense.nx:0.5` rounds to 1, the design's own value.
- `startup_inject.ng:0.5` rounds to 1, the design's own value.

## Results

The results come from `python -m lagtune.layout_study build/layout_study doc/layout_study.md --points design re.w q1.instances:1.5 q2.nx:1.5 pmirror.cas_units:1.5 --workers 3` on commit 4d45cc3, with 3 workers on 3 cores. Each worker runs one point at a time in the point's own copy. This is a partial run. It holds 6 of the 161 points of the list, `design`, `re.w:0.5`, `re.w:1.5`, `q1.instances:1.5`, `q2.nx:1.5` and `pmirror.cas_units:1.5`. The run has 2 clean points, 2 failing and 2 refused.

| point | value | outcome | failing checks | build (s) | signoff (s) | ring (s) |
|---|---|---|---|---|---|---|
| design |  | clean |  | 15 | 29 | 2 |
| re.w:0.5 | 13 | failing | lvs | 10 | 28 | 2 |
| re.w:1.5 | 39 | failing | drc | 14 | 33 | 2 |
| q1.instances:1.5 | 15 | refused |  | 5 |  |  |
| q2.nx:1.5 | 15 | refused |  | 1 |  |  |
| pmirror.cas_units:1.5 | 8 | clean |  | 11 | 13 | 1 |

The build column holds lagtune.layout and `make all`. A point that was not refused took 39 s on average from its build to the end of its ring check, and 48 s at most. At that pace the 161 points of the list would take about 26 minutes on 4 workers.

## Reasons

- `re.w:0.5` fails lvs: lna: 37 nets in the layout, 38 in the schematic; unmatched nets of the layout: (emitter)@(189.64,87.66); unmatched nets of the schematic: mid, out
- `re.w:1.5` fails drc: lna/Slt.c.M5: KLayout: 1 of 'Max. Metal5 width without requiring a slit = 30.00' at (92.59, 95.365)
- `q1.instances:1.5` is refused: no room for RF over the CF bottom plate right of the Q1 row
- `q2.nx:1.5` is refused: [q2].nx = 15 is over the model's 10

## Known failures

- `re.w:0.5`: `[re] w = 13` is known to fail LVS on the current generator, with mid and out shorted, and another branch mends lagtune.layout for it. In this run it is failing at lvs.
