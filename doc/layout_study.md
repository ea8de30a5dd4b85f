<!-- Written by python -m lagtune.layout_study build/layout_study doc/layout_study.md --workers 3; make layout-study runs every point. -->
# Layout study of lna

We draw the layout of lna with one size of `design/lna.toml` scaled by 0.5 or 1.5, and judge each drawing by DRC, LVS and its substrate-tie rings. Each point is a copy of the tracked files with that one size changed. `python -m lagtune.layout` draws it and `make all` writes its netlist, `signoff run signoff/lna.toml --only drc,lvs` runs DRC and LVS, and `make ring` checks the rings. Counts are rounded to the nearest whole number of at least 1, with halves rounded up.

A point is clean when DRC, LVS and the ring check all pass. It is refused when lagtune.layout rejects its sizes and exits with its message, and failing otherwise. signoff's verdict with --only is SIGNOFF PARTIAL, so we read each check from `build/signoff/lna/report.json` in the point's copy. A missing or unreadable report, a report that does not judge a check, a crash and a time-out all make the point failing.

## Sizes

The list holds the design point and every size below at both factors, 166 points in all. Widths and lengths are in um.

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
| cout.w | 73 | 36.5 | 109.5 | COUT, the DC block at RFOUT |
| cout.l | 73 | 36.5 | 109.5 | COUT, the DC block at RFOUT |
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
| rcas.l | 0.5 | 0.25 | 0.75 | RCAS, from vcas to the qcas stack |
| qcas.nx | 4 | 2 | 6 | the two devices of the qcas stack |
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
| rptat.l | 4.22 | 2.11 | 6.33 | the rppd part of the PTAT resistor |
| rptat_sil.w | 0.5 | 0.25 | 0.75 | the rsil part of the PTAT resistor |
| rptat_sil.l | 21.5 | 10.75 | 32.25 | the rsil part of the PTAT resistor |
| sink.w | 20 | 10 | 30 | the NMOS sink that feeds RSET |
| sink.l | 8 | 4 | 12 | the NMOS sink that feeds RSET |
| sink.ng | 4 | 2 | 6 | the NMOS sink that feeds RSET |
| rset.w | 1 | 0.5 | 1.5 | RSET, from VCC to the servo's reference input |
| rset.l | 46.5 | 23.25 | 69.75 | RSET, from VCC to the servo's reference input |
| rset_high.w | 2 | 1 | 3 | the rhigh part of RSET |
| rset_high.l | 26 | 13 | 39 | the rhigh part of RSET |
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

The results come from `python -m lagtune.layout_study build/layout_study doc/layout_study.md --workers 3` on commit 67661bf, with 3 workers on 3 cores. Each worker runs one point at a time in the point's own copy. The run holds every point of the list. The run has 142 clean points, 0 failing and 24 refused.

| point | value | outcome | failing checks | build (s) | signoff (s) | ring (s) |
|---|---|---|---|---|---|---|
| design |  | clean |  | 10 | 22 | 1 |
| q1.instances:0.5 | 5 | clean |  | 8 | 19 | 1 |
| q1.instances:1.5 | 15 | refused |  | 3 |  |  |
| q1.nx:0.5 | 1 | clean |  | 10 | 21 | 1 |
| q1.nx:1.5 | 3 | clean |  | 10 | 23 | 1 |
| re.w:0.5 | 13 | clean |  | 9 | 17 | 1 |
| re.w:1.5 | 39 | clean |  | 12 | 20 | 1 |
| re.l:0.5 | 0.25 | refused |  | 0 |  |  |
| re.l:1.5 | 0.75 | clean |  | 10 | 21 | 1 |
| q2.instances:1.5 | 2 | clean |  | 11 | 23 | 1 |
| q2.nx:0.5 | 5 | clean |  | 12 | 20 | 1 |
| q2.nx:1.5 | 15 | refused |  | 0 |  |  |
| rl.w:0.5 | 2 | clean |  | 11 | 22 | 1 |
| rl.w:1.5 | 6 | clean |  | 11 | 23 | 1 |
| rl.l:0.5 | 1.65 | clean |  | 12 | 24 | 1 |
| rl.l:1.5 | 4.95 | clean |  | 11 | 22 | 1 |
| rf.w:0.5 | 1 | clean |  | 13 | 23 | 1 |
| rf.w:1.5 | 3 | clean |  | 12 | 20 | 1 |
| rf.l:0.5 | 1.1 | clean |  | 11 | 19 | 1 |
| rf.l:1.5 | 3.3 | clean |  | 11 | 21 | 1 |
| cf.w:0.5 | 35 | clean |  | 11 | 20 | 1 |
| cf.w:1.5 | 105 | refused |  | 0 |  |  |
| cf.l:0.5 | 35 | clean |  | 11 | 18 | 2 |
| cf.l:1.5 | 105 | refused |  | 0 |  |  |
| cf.pieces:1.5 | 2 | refused |  | 3 |  |  |
| cin.w:0.5 | 35 | refused |  | 3 |  |  |
| cin.w:1.5 | 105 | refused |  | 0 |  |  |
| cin.l:0.5 | 35 | clean |  | 11 | 19 | 1 |
| cin.l:1.5 | 105 | refused |  | 0 |  |  |
| cin.pieces:0.5 | 1 | refused |  | 2 |  |  |
| cin.pieces:1.5 | 3 | clean |  | 12 | 20 | 1 |
| cout.w:0.5 | 36.5 | clean |  | 12 | 17 | 1 |
| cout.w:1.5 | 109.5 | refused |  | 0 |  |  |
| cout.l:0.5 | 36.5 | clean |  | 13 | 19 | 1 |
| cout.l:1.5 | 109.5 | refused |  | 0 |  |  |
| cout.pieces:1.5 | 2 | clean |  | 13 | 17 | 1 |
| rstab.w:0.5 | 0.25 | refused |  | 0 |  |  |
| rstab.w:1.5 | 0.75 | clean |  | 15 | 18 | 1 |
| rstab.l:0.5 | 4 | clean |  | 11 | 18 | 1 |
| rstab.l:1.5 | 12 | clean |  | 11 | 17 | 1 |
| qr.instances:1.5 | 2 | clean |  | 13 | 18 | 1 |
| qr.nx:1.5 | 2 | clean |  | 11 | 19 | 1 |
| rer.w:0.5 | 4.75 | clean |  | 13 | 19 | 1 |
| rer.w:1.5 | 14.25 | clean |  | 12 | 17 | 1 |
| rer.l:0.5 | 0.25 | refused |  | 0 |  |  |
| rer.l:1.5 | 0.75 | clean |  | 12 | 21 | 1 |
| rbc.w:0.5 | 0.25 | refused |  | 0 |  |  |
| rbc.w:1.5 | 0.75 | clean |  | 13 | 18 | 1 |
| rbc.l:0.5 | 42.5 | clean |  | 14 | 18 | 1 |
| rbc.l:1.5 | 127.5 | clean |  | 11 | 21 | 1 |
| rb.w:0.5 | 0.5 | clean |  | 11 | 18 | 1 |
| rb.w:1.5 | 1.5 | clean |  | 12 | 19 | 1 |
| rb.l:0.5 | 4.1 | clean |  | 12 | 20 | 1 |
| rb.l:1.5 | 12.3 | clean |  | 10 | 21 | 1 |
| cref.w:0.5 | 25 | clean |  | 13 | 18 | 1 |
| cref.w:1.5 | 75 | clean |  | 13 | 23 | 1 |
| cref.l:0.5 | 25 | clean |  | 11 | 21 | 1 |
| cref.l:1.5 | 75 | clean |  | 12 | 17 | 1 |
| cref.pieces:1.5 | 2 | clean |  | 12 | 18 | 1 |
| rcas.w:0.5 | 0.5 | clean |  | 13 | 22 | 1 |
| rcas.w:1.5 | 1.5 | clean |  | 11 | 15 | 1 |
| rcas.l:0.5 | 0.25 | refused |  | 0 |  |  |
| rcas.l:1.5 | 0.75 | clean |  | 12 | 19 | 1 |
| qcas.nx:0.5 | 2 | clean |  | 10 | 21 | 1 |
| qcas.nx:1.5 | 6 | clean |  | 11 | 18 | 1 |
| ccas.w:0.5 | 25 | clean |  | 12 | 19 | 1 |
| ccas.w:1.5 | 75 | clean |  | 10 | 20 | 1 |
| ccas.l:0.5 | 25 | clean |  | 10 | 19 | 1 |
| ccas.l:1.5 | 75 | clean |  | 11 | 21 | 1 |
| ccas.pieces:1.5 | 2 | clean |  | 11 | 19 | 1 |
| pmirror.w:0.5 | 4 | clean |  | 10 | 19 | 1 |
| pmirror.w:1.5 | 12 | clean |  | 10 | 22 | 1 |
| pmirror.l:0.5 | 1 | clean |  | 10 | 23 | 1 |
| pmirror.l:1.5 | 3 | clean |  | 10 | 22 | 1 |
| pmirror.ng:0.5 | 1 | clean |  | 11 | 24 | 1 |
| pmirror.ng:1.5 | 3 | clean |  | 11 | 24 | 1 |
| pmirror.ref_units:0.5 | 2 | clean |  | 11 | 23 | 1 |
| pmirror.ref_units:1.5 | 5 | clean |  | 10 | 22 | 1 |
| pmirror.cas_units:0.5 | 3 | clean |  | 10 | 22 | 1 |
| pmirror.cas_units:1.5 | 8 | clean |  | 10 | 24 | 1 |
| pmirror.sink_units:1.5 | 2 | clean |  | 11 | 22 | 1 |
| ncascode.w:0.5 | 5 | clean |  | 11 | 22 | 1 |
| ncascode.w:1.5 | 15 | clean |  | 11 | 21 | 1 |
| ncascode.l:0.5 | 0.5 | clean |  | 11 | 24 | 2 |
| ncascode.l:1.5 | 1.5 | clean |  | 11 | 24 | 1 |
| ncascode.ng:0.5 | 1 | clean |  | 11 | 25 | 1 |
| ncascode.ng:1.5 | 3 | clean |  | 11 | 21 | 1 |
| qa.instances:0.5 | 6 | clean |  | 12 | 23 | 1 |
| qa.instances:1.5 | 18 | clean |  | 11 | 24 | 1 |
| qa.nx:1.5 | 2 | clean |  | 12 | 23 | 1 |
| qb.instances:0.5 | 6 | clean |  | 12 | 24 | 1 |
| qb.instances:1.5 | 18 | clean |  | 13 | 24 | 1 |
| qb.nx:0.5 | 4 | clean |  | 11 | 22 | 1 |
| qb.nx:1.5 | 12 | refused |  | 0 |  |  |
| rptat.w:0.5 | 1 | clean |  | 12 | 21 | 1 |
| rptat.w:1.5 | 3 | clean |  | 11 | 23 | 1 |
| rptat.l:0.5 | 2.11 | clean |  | 10 | 21 | 1 |
| rptat.l:1.5 | 6.33 | clean |  | 11 | 21 | 1 |
| rptat_sil.w:0.5 | 0.25 | refused |  | 0 |  |  |
| rptat_sil.w:1.5 | 0.75 | clean |  | 11 | 24 | 1 |
| rptat_sil.l:0.5 | 10.75 | clean |  | 13 | 20 | 1 |
| rptat_sil.l:1.5 | 32.25 | clean |  | 11 | 24 | 1 |
| sink.w:0.5 | 10 | clean |  | 15 | 20 | 1 |
| sink.w:1.5 | 30 | clean |  | 13 | 22 | 2 |
| sink.l:0.5 | 4 | clean |  | 13 | 22 | 1 |
| sink.l:1.5 | 12 | clean |  | 13 | 27 | 2 |
| sink.ng:0.5 | 2 | clean |  | 16 | 20 | 1 |
| sink.ng:1.5 | 6 | clean |  | 13 | 24 | 2 |
| rset.w:0.5 | 0.5 | clean |  | 18 | 18 | 1 |
| rset.w:1.5 | 1.5 | clean |  | 15 | 18 | 2 |
| rset.l:0.5 | 23.25 | clean |  | 15 | 20 | 2 |
| rset.l:1.5 | 69.75 | clean |  | 14 | 20 | 1 |
| rset_high.w:0.5 | 1 | clean |  | 14 | 19 | 1 |
| rset_high.w:1.5 | 3 | clean |  | 13 | 20 | 1 |
| rset_high.l:0.5 | 13 | clean |  | 10 | 19 | 1 |
| rset_high.l:1.5 | 39 | clean |  | 15 | 16 | 2 |
| rsense.w:0.5 | 0.25 | refused |  | 0 |  |  |
| rsense.w:1.5 | 0.75 | clean |  | 13 | 21 | 1 |
| rsense.l:0.5 | 19 | clean |  | 14 | 22 | 1 |
| rsense.l:1.5 | 57 | clean |  | 14 | 20 | 1 |
| servo_tail.w:0.5 | 0.25 | refused |  | 0 |  |  |
| servo_tail.w:1.5 | 0.75 | clean |  | 14 | 19 | 1 |
| servo_tail.l:0.5 | 2 | clean |  | 10 | 20 | 1 |
| servo_tail.l:1.5 | 6 | clean |  | 13 | 16 | 1 |
| servo_tail.ng:1.5 | 2 | refused |  | 0 |  |  |
| servo_pair.w:0.5 | 5 | clean |  | 12 | 19 | 2 |
| servo_pair.w:1.5 | 15 | clean |  | 12 | 18 | 1 |
| servo_pair.l:0.5 | 1 | clean |  | 11 | 16 | 1 |
| servo_pair.l:1.5 | 3 | clean |  | 10 | 19 | 1 |
| servo_pair.ng:0.5 | 1 | clean |  | 9 | 20 | 1 |
| servo_pair.ng:1.5 | 3 | clean |  | 11 | 17 | 1 |
| servo_load.w:0.5 | 2 | clean |  | 10 | 20 | 1 |
| servo_load.w:1.5 | 6 | clean |  | 11 | 19 | 1 |
| servo_load.l:0.5 | 2 | clean |  | 12 | 19 | 1 |
| servo_load.l:1.5 | 6 | clean |  | 10 | 17 | 1 |
| servo_load.ng:1.5 | 2 | clean |  | 12 | 19 | 2 |
| rzero.w:0.5 | 0.25 | refused |  | 0 |  |  |
| rzero.w:1.5 | 0.75 | clean |  | 13 | 16 | 1 |
| rzero.l:0.5 | 58 | clean |  | 13 | 26 | 2 |
| rzero.l:1.5 | 174 | clean |  | 13 | 25 | 1 |
| ccomp.w:0.5 | 27.5 | clean |  | 12 | 26 | 1 |
| ccomp.w:1.5 | 82.5 | clean |  | 12 | 21 | 1 |
| ccomp.l:0.5 | 32 | clean |  | 11 | 21 | 1 |
| ccomp.l:1.5 | 96 | clean |  | 11 | 19 | 1 |
| ccomp.pieces:1.5 | 2 | clean |  | 11 | 23 | 1 |
| injector.w:0.5 | 16 | clean |  | 12 | 20 | 1 |
| injector.w:1.5 | 48 | clean |  | 11 | 22 | 1 |
| injector.l:0.5 | 0.5 | clean |  | 10 | 20 | 1 |
| injector.l:1.5 | 1.5 | clean |  | 10 | 24 | 1 |
| injector.ng:0.5 | 4 | clean |  | 11 | 21 | 1 |
| injector.ng:1.5 | 12 | clean |  | 11 | 24 | 1 |
| rinject.w:0.5 | 0.5 | clean |  | 11 | 21 | 1 |
| rinject.w:1.5 | 1.5 | clean |  | 11 | 20 | 1 |
| rinject.l:0.5 | 3 | clean |  | 10 | 21 | 1 |
| rinject.l:1.5 | 9 | clean |  | 10 | 23 | 1 |
| startup_pullup.w:0.5 | 0.15 | refused |  | 0 |  |  |
| startup_pullup.w:1.5 | 0.45 | clean |  | 10 | 24 | 1 |
| startup_pullup.l:0.5 | 40 | clean |  | 11 | 22 | 1 |
| startup_pullup.l:1.5 | 120 | clean |  | 11 | 24 | 1 |
| startup_pullup.ng:1.5 | 2 | refused |  | 0 |  |  |
| qsense.nx:1.5 | 2 | clean |  | 11 | 23 | 1 |
| startup_inject.w:0.5 | 0.5 | clean |  | 11 | 24 | 1 |
| startup_inject.w:1.5 | 1.5 | clean |  | 12 | 23 | 1 |
| startup_inject.l:0.5 | 0.5 | clean |  | 12 | 22 | 1 |
| startup_inject.l:1.5 | 1.5 | clean |  | 10 | 15 | 1 |
| startup_inject.ng:1.5 | 2 | clean |  | 11 | 17 | 2 |

The build column holds lagtune.layout and `make all`. A point that was not refused took 33 s on average from its build to the end of its ring check, and 42 s at most. At that pace the 166 points of the list would take about 23 minutes on 4 workers.

## Reasons

- `q1.instances:1.5` is refused: no room for RF over the CF bottom plate right of the Q1 row
- `re.l:0.5` is refused: [re].l = 0.25 is under the minimum 0.5
- `q2.nx:1.5` is refused: [q2].nx = 15 is over the model's 10
- `cf.w:1.5` is refused: [cf]: a piece of 11.03 pF is over the PCell's 8.0 pF; split it
- `cf.l:1.5` is refused: [cf]: a piece of 11.03 pF is over the PCell's 8.0 pF; split it
- `cf.pieces:1.5` is refused: no room for RF over the CF bottom plate right of the Q1 row
- `cin.w:0.5` is refused: no room for RF over the CF bottom plate right of the Q1 row
- `cin.w:1.5` is refused: [cin]: a piece of 11.03 pF is over the PCell's 8.0 pF; split it
- `cin.l:1.5` is refused: [cin]: a piece of 11.03 pF is over the PCell's 8.0 pF; split it
- `cin.pieces:0.5` is refused: no room for RF over the CF bottom plate right of the Q1 row
- `cout.w:1.5` is refused: [cout]: a piece of 11.99 pF is over the PCell's 8.0 pF; split it
- `cout.l:1.5` is refused: [cout]: a piece of 11.99 pF is over the PCell's 8.0 pF; split it
- `rstab.w:0.5` is refused: [rstab].w = 0.25 is under the minimum 0.5
- `rer.l:0.5` is refused: [rer].l = 0.25 is under the minimum 0.5
- `rbc.w:0.5` is refused: [rbc].w = 0.25 is under the minimum 0.5
- `rcas.l:0.5` is refused: [rcas].l = 0.25 is under the minimum 0.5
- `qb.nx:1.5` is refused: [qb].nx = 12 is over the model's 10
- `rptat_sil.w:0.5` is refused: [rptat_sil].w = 0.25 is under the minimum 0.5
- `rsense.w:0.5` is refused: [rsense].w = 0.25 is under the minimum 0.5
- `servo_tail.w:0.5` is refused: [servo_tail].w = 0.25 is under the minimum 0.3
- `servo_tail.ng:1.5` is refused: xnt (sg13_hv_nmos): a finger of 0.25u is under the PCell Wmin of 0.3u
- `rzero.w:0.5` is refused: [rzero].w = 0.25 is under the minimum 0.5
- `startup_pullup.w:0.5` is refused: [startup_pullup].w = 0.15 is under the minimum 0.3
- `startup_pullup.ng:1.5` is refused: xsp (sg13_hv_pmos): a finger of 0.15u is under the PCell Wmin of 0.3u
