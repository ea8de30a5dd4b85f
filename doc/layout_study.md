<!-- Written by python -m lagtune.studies.layout build/layout_study doc/layout_study.md --workers 3; make layout-study runs every point. -->
# Layout study of lna

We draw the layout of lna with one size of `design/lna.toml` scaled by 0.5 or 1.5, and judge each drawing by DRC, LVS and its substrate-tie rings. Each point is a copy of the tracked files with that one size changed. `python -m lagtune.layout` draws it and `make all` writes its netlist, `signoff run signoff/lna.toml --only drc,lvs` runs DRC and LVS, and `make ring` checks the rings. Counts are rounded to the nearest whole number of at least 1, with halves rounded up.

Each point that is clean in DRC and LVS then runs the op bench at tt_27 on its extracted netlist, `signoff sim signoff/lna.toml op --corner tt_27 --samples 0` in its copy, and the table gives bias_ma, the collector current of Q1, and its change from the design point's.

A point is clean when DRC, LVS and the ring check pass and its op run gives the bias. It is refused when lagtune.layout rejects its sizes and exits with its message, and failing otherwise. signoff's verdict with --only is SIGNOFF PARTIAL, so we read each check from `build/signoff/lna/report.json` in the point's copy. A missing or unreadable report, a report that does not judge a check, a crash and a time-out all make the point failing, and so does an op run that fails or prints no single number for bias_ma. The bias of such a point reads no value, and that of a point that was refused or failed DRC or LVS reads not run.

## Sizes

The list holds the design point and every size below at both factors, 168 points in all. Widths and lengths are in um. A size keeps the bias sizes when its part carries no DC current of the bias, as a capacitor, RZERO or the start-up pull-up do, so that the bias at its points moves with the drawing alone. The other sizes set the bias and are expected to move it.

| size | design | at 0.5 | at 1.5 | bias sizes | part |
|---|---|---|---|---|---|
| q1.instances | 10 | 5 | 15 | sets | Q1, the input device |
| q1.nx | 2 | 1 | 3 | sets | Q1, the input device |
| re.w | 16 | 8 | 24 | sets | RE, the emitter resistor of each Q1 instance |
| re.l | 0.5 | 0.25 | 0.75 | sets | RE, the emitter resistor of each Q1 instance |
| q2.instances | 1 | left out | 2 | sets | Q2, the cascode |
| q2.nx | 10 | 5 | 15 | sets | Q2, the cascode |
| rl.w | 4 | 2 | 6 | sets | RL, the load |
| rl.l | 3.3 | 1.65 | 4.95 | sets | RL, the load |
| rf.w | 2 | 1 | 3 | keeps | RF, the feedback resistor |
| rf.l | 2.2 | 1.1 | 3.3 | keeps | RF, the feedback resistor |
| cf.w | 70 | 35 | 105 | keeps | CF, the feedback capacitor |
| cf.l | 70 | 35 | 105 | keeps | CF, the feedback capacitor |
| cf.pieces | 1 | left out | 2 | keeps | CF, the feedback capacitor |
| cin.w | 70 | 35 | 105 | keeps | CIN, the DC block at RFIN |
| cin.l | 70 | 35 | 105 | keeps | CIN, the DC block at RFIN |
| cin.pieces | 2 | 1 | 3 | keeps | CIN, the DC block at RFIN |
| cout.w | 73 | 36.5 | 109.5 | keeps | COUT, the DC block at RFOUT |
| cout.l | 73 | 36.5 | 109.5 | keeps | COUT, the DC block at RFOUT |
| cout.pieces | 1 | left out | 2 | keeps | COUT, the DC block at RFOUT |
| rstab.w | 0.5 | 0.25 | 0.75 | keeps | RSTAB, from RFOUT to ground |
| rstab.l | 8 | 4 | 12 | keeps | RSTAB, from RFOUT to ground |
| qr.instances | 1 | left out | 2 | sets | QR, the reference device |
| qr.nx | 1 | left out | 2 | sets | QR, the reference device |
| rer.w | 9.5 | 4.75 | 14.25 | sets | the emitter resistor of QR |
| rer.l | 0.5 | 0.25 | 0.75 | sets | the emitter resistor of QR |
| rbc.w | 0.5 | 0.25 | 0.75 | sets | RBC, the base-current compensation of QR |
| rbc.l | 85 | 42.5 | 127.5 | sets | RBC, the base-current compensation of QR |
| rb.w | 1 | 0.5 | 1.5 | sets | RB, the isolation resistor from vref to the base of Q1 |
| rb.l | 8.2 | 4.1 | 12.3 | sets | RB, the isolation resistor from vref to the base of Q1 |
| cref.w | 50 | 25 | 75 | keeps | CREF, on the reference node vref |
| cref.l | 50 | 25 | 75 | keeps | CREF, on the reference node vref |
| cref.pieces | 1 | left out | 2 | keeps | CREF, on the reference node vref |
| rcas.w | 1 | 0.5 | 1.5 | sets | RCAS, from vcas to the qcas stack |
| rcas.l | 0.5 | 0.25 | 0.75 | sets | RCAS, from vcas to the qcas stack |
| qcas.nx | 4 | 2 | 6 | sets | the two devices of the qcas stack |
| ccas.w | 50 | 25 | 75 | keeps | CCAS, on the cascode bias vcas |
| ccas.l | 50 | 25 | 75 | keeps | CCAS, on the cascode bias vcas |
| ccas.pieces | 1 | left out | 2 | keeps | CCAS, on the cascode bias vcas |
| pmirror.w | 8 | 4 | 12 | sets | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.l | 2 | 1 | 3 | sets | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.ng | 2 | 1 | 3 | sets | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.ref_units | 2 | 1 | 3 | sets | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.cas_units | 5 | 3 | 8 | sets | the PMOS mirror, with its reference, cascode and sink outputs |
| pmirror.sink_units | 1 | left out | 2 | sets | the PMOS mirror, with its reference, cascode and sink outputs |
| ncascode.w | 10 | 5 | 15 | sets | xn1, the NMOS cascode of the PTAT core |
| ncascode.l | 1 | 0.5 | 1.5 | sets | xn1, the NMOS cascode of the PTAT core |
| ncascode.ng | 2 | 1 | 3 | sets | xn1, the NMOS cascode of the PTAT core |
| qa.instances | 12 | 6 | 18 | sets | QA, the side of the PTAT pair with one emitter |
| qa.nx | 1 | left out | 2 | sets | QA, the side of the PTAT pair with one emitter |
| qb.instances | 12 | 6 | 18 | sets | QB, the side of the PTAT pair with eight emitters |
| qb.nx | 8 | 4 | 12 | sets | QB, the side of the PTAT pair with eight emitters |
| rptat.w | 0.5 | 0.25 | 0.75 | sets | the PTAT resistor, one rppd beside each QB instance |
| rptat.l | 20.6 | 10.3 | 30.9 | sets | the PTAT resistor, one rppd beside each QB instance |
| sink.w | 20 | 10 | 30 | sets | the NMOS sink that feeds RSET |
| sink.l | 8 | 4 | 12 | sets | the NMOS sink that feeds RSET |
| sink.ng | 4 | 2 | 6 | sets | the NMOS sink that feeds RSET |
| rset.w | 1 | 0.5 | 1.5 | sets | RSET, the rppd from VCC to the VBE multiplier |
| rset.l | 47.5 | 23.75 | 71.25 | sets | RSET, the rppd from VCC to the VBE multiplier |
| qvbe.nx | 2 | 1 | 3 | sets | the HBT of the VBE multiplier in series with RSET |
| rvbe_top.w | 0.5 | 0.25 | 0.75 | sets | the multiplier's resistor from collector to base |
| rvbe_top.l | 27.1 | 13.55 | 40.65 | sets | the multiplier's resistor from collector to base |
| rvbe_bottom.w | 0.5 | 0.25 | 0.75 | sets | the multiplier's resistor from base to emitter |
| rvbe_bottom.l | 110 | 55 | 165 | sets | the multiplier's resistor from base to emitter |
| rsense.w | 0.5 | 0.25 | 0.75 | keeps | RSENSE, from the output to the servo's sensing input |
| rsense.l | 38 | 19 | 57 | keeps | RSENSE, from the output to the servo's sensing input |
| servo_tail.w | 0.5 | 0.25 | 0.75 | sets | the tail of the servo pair |
| servo_tail.l | 4 | 2 | 6 | sets | the tail of the servo pair |
| servo_tail.ng | 1 | left out | 2 | sets | the tail of the servo pair |
| servo_pair.w | 10 | 5 | 15 | sets | the NMOS pair of the servo |
| servo_pair.l | 2 | 1 | 3 | sets | the NMOS pair of the servo |
| servo_pair.ng | 2 | 1 | 3 | sets | the NMOS pair of the servo |
| servo_load.w | 4 | 2 | 6 | sets | the PMOS load of the servo pair |
| servo_load.l | 4 | 2 | 6 | sets | the PMOS load of the servo pair |
| servo_load.ng | 1 | left out | 2 | sets | the PMOS load of the servo pair |
| rzero.w | 0.5 | 0.25 | 0.75 | keeps | RZERO, in series with CCOMP |
| rzero.l | 116 | 58 | 174 | keeps | RZERO, in series with CCOMP |
| ccomp.w | 55 | 27.5 | 82.5 | keeps | CCOMP, the integrating capacitor of the servo |
| ccomp.l | 64 | 32 | 96 | keeps | CCOMP, the integrating capacitor of the servo |
| ccomp.pieces | 1 | left out | 2 | keeps | CCOMP, the integrating capacitor of the servo |
| injector.w | 32 | 16 | 48 | sets | the PMOS injector of the servo into vref |
| injector.l | 1 | 0.5 | 1.5 | sets | the PMOS injector of the servo into vref |
| injector.ng | 8 | 4 | 12 | sets | the PMOS injector of the servo into vref |
| rinject.w | 1 | 0.5 | 1.5 | sets | the source resistor of the injector |
| rinject.l | 6 | 3 | 9 | sets | the source resistor of the injector |
| startup_pullup.w | 0.3 | 0.15 | 0.45 | keeps | the pull-up of the start-up sense node |
| startup_pullup.l | 80 | 40 | 120 | keeps | the pull-up of the start-up sense node |
| startup_pullup.ng | 1 | left out | 2 | keeps | the pull-up of the start-up sense node |
| qsense.nx | 1 | left out | 2 | sets | the start-up sense device |
| startup_inject.w | 1 | 0.5 | 1.5 | keeps | the start-up injector into the mirror gate |
| startup_inject.l | 1 | 0.5 | 1.5 | keeps | the start-up injector into the mirror gate |
| startup_inject.ng | 1 | left out | 2 | keeps | the start-up injector into the mirror gate |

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

The results come from `python -m lagtune.studies.layout build/layout_study doc/layout_study.md --workers 3` on commit 6dad3e4, with 3 workers on 3 cores. Each worker runs one point at a time in the point's own copy. The run holds every point of the list. The run has 140 clean points, 1 failing and 27 refused. The design point carries 6.592 mA. The run holds 57 points that keep the bias sizes, and 43 of them gave a bias. The largest move among them is +3.03% at `rsense.w:1.5`. The others were refused, failed DRC or LVS, or gave no bias, so the largest move holds only for the points that gave one.

| point | value | outcome | failing checks | bias (mA) | change (%) | build (s) | signoff (s) | ring (s) | op (s) |
|---|---|---|---|---|---|---|---|---|---|
| design |  | clean |  | 6.592 | +0.00 | 12 | 28 | 1 | 28 |
| q1.instances:0.5 | 5 | clean |  | 6.582 | -0.16 | 9 | 24 | 1 | 16 |
| q1.instances:1.5 | 15 | refused |  | not run | not run | 4 |  |  |  |
| q1.nx:0.5 | 1 | clean |  | 6.570 | -0.34 | 12 | 25 | 1 | 20 |
| q1.nx:1.5 | 3 | clean |  | 6.597 | +0.08 | 12 | 20 | 1 | 32 |
| re.w:0.5 | 8 | refused |  | not run | not run | 4 |  |  |  |
| re.w:1.5 | 24 | clean |  | 6.615 | +0.35 | 16 | 26 | 2 | 27 |
| re.l:0.5 | 0.25 | refused |  | not run | not run | 1 |  |  |  |
| re.l:1.5 | 0.75 | clean |  | 6.591 | -0.01 | 15 | 26 | 1 | 28 |
| q2.instances:1.5 | 2 | failing | op | no value | no value | 11 | 23 | 1 | 31 |
| q2.nx:0.5 | 5 | clean |  | 6.586 | -0.09 | 12 | 23 | 2 | 25 |
| q2.nx:1.5 | 15 | refused |  | not run | not run | 1 |  |  |  |
| rl.w:0.5 | 2 | clean |  | 3.456 | -47.58 | 12 | 25 | 1 | 18 |
| rl.w:1.5 | 6 | clean |  | 9.477 | +43.77 | 10 | 16 | 1 | 25 |
| rl.l:0.5 | 1.65 | clean |  | 11.392 | +72.82 | 12 | 23 | 1 | 18 |
| rl.l:1.5 | 4.95 | clean |  | 4.637 | -29.66 | 13 | 23 | 1 | 25 |
| rf.w:0.5 | 1 | clean |  | 6.592 | -0.00 | 10 | 18 | 1 | 26 |
| rf.w:1.5 | 3 | clean |  | 6.592 | +0.00 | 12 | 20 | 1 | 22 |
| rf.l:0.5 | 1.1 | clean |  | 6.592 | +0.00 | 10 | 21 | 1 | 26 |
| rf.l:1.5 | 3.3 | clean |  | 6.592 | +0.00 | 10 | 23 | 1 | 24 |
| cf.w:0.5 | 35 | clean |  | 6.646 | +0.82 | 11 | 17 | 1 | 19 |
| cf.w:1.5 | 105 | refused |  | not run | not run | 0 |  |  |  |
| cf.l:0.5 | 35 | clean |  | 6.592 | -0.00 | 11 | 19 | 1 | 24 |
| cf.l:1.5 | 105 | refused |  | not run | not run | 0 |  |  |  |
| cf.pieces:1.5 | 2 | refused |  | not run | not run | 3 |  |  |  |
| cin.w:0.5 | 35 | refused |  | not run | not run | 3 |  |  |  |
| cin.w:1.5 | 105 | refused |  | not run | not run | 0 |  |  |  |
| cin.l:0.5 | 35 | clean |  | 6.592 | -0.00 | 9 | 22 | 2 | 26 |
| cin.l:1.5 | 105 | refused |  | not run | not run | 0 |  |  |  |
| cin.pieces:0.5 | 1 | refused |  | not run | not run | 3 |  |  |  |
| cin.pieces:1.5 | 3 | clean |  | 6.675 | +1.26 | 12 | 23 | 1 | 18 |
| cout.w:0.5 | 36.5 | clean |  | 6.644 | +0.79 | 13 | 17 | 1 | 12 |
| cout.w:1.5 | 109.5 | refused |  | not run | not run | 0 |  |  |  |
| cout.l:0.5 | 36.5 | clean |  | 6.592 | -0.00 | 9 | 20 | 1 | 23 |
| cout.l:1.5 | 109.5 | refused |  | not run | not run | 0 |  |  |  |
| cout.pieces:1.5 | 2 | clean |  | 6.637 | +0.69 | 10 | 23 | 1 | 27 |
| rstab.w:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rstab.w:1.5 | 0.75 | clean |  | 6.592 | +0.00 | 10 | 23 | 1 | 21 |
| rstab.l:0.5 | 4 | clean |  | 6.592 | -0.00 | 10 | 20 | 2 | 26 |
| rstab.l:1.5 | 12 | clean |  | 6.592 | -0.00 | 11 | 26 | 1 | 21 |
| qr.instances:1.5 | 2 | clean |  | 6.581 | -0.17 | 13 | 25 | 1 | 18 |
| qr.nx:1.5 | 2 | clean |  | 6.580 | -0.18 | 10 | 23 | 1 | 23 |
| rer.w:0.5 | 4.75 | clean |  | 6.593 | +0.02 | 11 | 27 | 1 | 22 |
| rer.w:1.5 | 14.25 | clean |  | 6.591 | -0.01 | 12 | 25 | 1 | 20 |
| rer.l:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rer.l:1.5 | 0.75 | clean |  | 6.592 | +0.01 | 9 | 16 | 1 | 24 |
| rbc.w:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rbc.w:1.5 | 0.75 | clean |  | 6.586 | -0.09 | 12 | 22 | 1 | 27 |
| rbc.l:0.5 | 42.5 | clean |  | 6.585 | -0.10 | 14 | 23 | 1 | 32 |
| rbc.l:1.5 | 127.5 | clean |  | 6.596 | +0.06 | 10 | 20 | 1 | 26 |
| rb.w:0.5 | 0.5 | clean |  | 6.588 | -0.06 | 12 | 23 | 1 | 22 |
| rb.w:1.5 | 1.5 | clean |  | 6.593 | +0.02 | 9 | 22 | 1 | 32 |
| rb.l:0.5 | 4.1 | clean |  | 6.594 | +0.03 | 10 | 19 | 1 | 17 |
| rb.l:1.5 | 12.3 | clean |  | 6.605 | +0.20 | 10 | 18 | 1 | 17 |
| cref.w:0.5 | 25 | clean |  | 6.592 | -0.00 | 12 | 18 | 1 | 27 |
| cref.w:1.5 | 75 | clean |  | 6.592 | -0.00 | 10 | 17 | 1 | 24 |
| cref.l:0.5 | 25 | clean |  | 6.592 | -0.00 | 9 | 18 | 1 | 29 |
| cref.l:1.5 | 75 | clean |  | 6.593 | +0.02 | 10 | 17 | 2 | 25 |
| cref.pieces:1.5 | 2 | clean |  | 6.592 | +0.00 | 13 | 19 | 1 | 20 |
| rcas.w:0.5 | 0.5 | clean |  | 6.592 | +0.01 | 10 | 17 | 1 | 25 |
| rcas.w:1.5 | 1.5 | clean |  | 6.591 | -0.02 | 10 | 18 | 1 | 21 |
| rcas.l:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rcas.l:1.5 | 0.75 | clean |  | 6.592 | +0.00 | 9 | 19 | 1 | 22 |
| qcas.nx:0.5 | 2 | clean |  | 6.582 | -0.15 | 10 | 18 | 1 | 26 |
| qcas.nx:1.5 | 6 | clean |  | 6.592 | -0.00 | 9 | 21 | 1 | 28 |
| ccas.w:0.5 | 25 | clean |  | 6.592 | -0.00 | 11 | 23 | 1 | 26 |
| ccas.w:1.5 | 75 | clean |  | 6.592 | -0.00 | 10 | 18 | 1 | 22 |
| ccas.l:0.5 | 25 | clean |  | 6.592 | -0.00 | 10 | 19 | 1 | 28 |
| ccas.l:1.5 | 75 | clean |  | 6.593 | +0.02 | 10 | 20 | 1 | 22 |
| ccas.pieces:1.5 | 2 | clean |  | 6.592 | +0.00 | 9 | 21 | 1 | 21 |
| pmirror.w:0.5 | 4 | clean |  | 6.574 | -0.27 | 9 | 20 | 2 | 17 |
| pmirror.w:1.5 | 12 | clean |  | 6.600 | +0.12 | 10 | 19 | 1 | 25 |
| pmirror.l:0.5 | 1 | clean |  | 6.621 | +0.44 | 12 | 20 | 1 | 40 |
| pmirror.l:1.5 | 3 | clean |  | 6.582 | -0.15 | 12 | 20 | 1 | 21 |
| pmirror.ng:0.5 | 1 | clean |  | 6.593 | +0.02 | 11 | 19 | 1 | 24 |
| pmirror.ng:1.5 | 3 | clean |  | 6.587 | -0.08 | 9 | 21 | 1 | 21 |
| pmirror.ref_units:0.5 | 1 | clean |  | 6.590 | -0.03 | 11 | 22 | 1 | 24 |
| pmirror.ref_units:1.5 | 3 | clean |  | 6.594 | +0.03 | 16 | 20 | 1 | 25 |
| pmirror.cas_units:0.5 | 3 | clean |  | 6.587 | -0.08 | 12 | 21 | 2 | 24 |
| pmirror.cas_units:1.5 | 8 | clean |  | 6.599 | +0.11 | 11 | 17 | 1 | 25 |
| pmirror.sink_units:1.5 | 2 | clean |  | 9.490 | +43.96 | 15 | 21 | 1 | 28 |
| ncascode.w:0.5 | 5 | clean |  | 6.591 | -0.01 | 11 | 17 | 2 | 23 |
| ncascode.w:1.5 | 15 | clean |  | 6.593 | +0.01 | 13 | 21 | 1 | 29 |
| ncascode.l:0.5 | 0.5 | clean |  | 6.593 | +0.02 | 10 | 17 | 1 | 33 |
| ncascode.l:1.5 | 1.5 | clean |  | 6.591 | -0.02 | 11 | 18 | 1 | 21 |
| ncascode.ng:0.5 | 1 | clean |  | 6.593 | +0.02 | 10 | 18 | 1 | 23 |
| ncascode.ng:1.5 | 3 | clean |  | 6.591 | -0.01 | 10 | 18 | 1 | 24 |
| qa.instances:0.5 | 6 | clean |  | 7.659 | +16.18 | 10 | 19 | 1 | 21 |
| qa.instances:1.5 | 18 | clean |  | 6.016 | -8.73 | 9 | 18 | 1 | 17 |
| qa.nx:1.5 | 2 | clean |  | 5.631 | -14.57 | 10 | 18 | 1 | 22 |
| qb.instances:0.5 | 6 | clean |  | 4.460 | -32.34 | 10 | 18 | 1 | 20 |
| qb.instances:1.5 | 18 | clean |  | 8.816 | +33.74 | 10 | 18 | 1 | 20 |
| qb.nx:0.5 | 4 | clean |  | 5.551 | -15.79 | 10 | 17 | 2 | 26 |
| qb.nx:1.5 | 12 | refused |  | not run | not run | 0 |  |  |  |
| rptat.w:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rptat.w:1.5 | 0.75 | clean |  | 7.921 | +20.17 | 12 | 18 | 1 | 20 |
| rptat.l:0.5 | 10.3 | clean |  | 9.121 | +38.37 | 12 | 17 | 1 | 17 |
| rptat.l:1.5 | 30.9 | clean |  | 5.632 | -14.56 | 13 | 22 | 1 | 20 |
| sink.w:0.5 | 10 | clean |  | 6.586 | -0.08 | 11 | 24 | 2 | 23 |
| sink.w:1.5 | 30 | clean |  | 6.596 | +0.06 | 12 | 20 | 1 | 24 |
| sink.l:0.5 | 4 | clean |  | 6.605 | +0.19 | 10 | 26 | 2 | 36 |
| sink.l:1.5 | 12 | clean |  | 6.590 | -0.03 | 13 | 28 | 1 | 19 |
| sink.ng:0.5 | 2 | clean |  | 6.590 | -0.03 | 11 | 23 | 1 | 23 |
| sink.ng:1.5 | 6 | clean |  | 6.593 | +0.02 | 10 | 30 | 2 | 26 |
| rset.w:0.5 | 0.5 | clean |  | 9.328 | +41.50 | 13 | 32 | 1 | 20 |
| rset.w:1.5 | 1.5 | clean |  | 5.653 | -14.24 | 12 | 28 | 1 | 24 |
| rset.l:0.5 | 23.75 | clean |  | 5.167 | -21.62 | 11 | 30 | 1 | 26 |
| rset.l:1.5 | 71.25 | clean |  | 7.984 | +21.13 | 16 | 30 | 1 | 17 |
| qvbe.nx:0.5 | 1 | clean |  | 6.686 | +1.42 | 12 | 27 | 1 | 24 |
| qvbe.nx:1.5 | 3 | clean |  | 6.533 | -0.90 | 12 | 27 | 1 | 21 |
| rvbe_top.w:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rvbe_top.w:1.5 | 0.75 | clean |  | 6.349 | -3.68 | 11 | 25 | 1 | 28 |
| rvbe_top.l:0.5 | 13.55 | clean |  | 6.248 | -5.22 | 12 | 28 | 1 | 21 |
| rvbe_top.l:1.5 | 40.65 | clean |  | 6.954 | +5.50 | 11 | 24 | 2 | 25 |
| rvbe_bottom.w:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rvbe_bottom.w:1.5 | 0.75 | clean |  | 6.917 | +4.93 | 10 | 25 | 1 | 21 |
| rvbe_bottom.l:0.5 | 55 | clean |  | 7.316 | +10.98 | 12 | 25 | 1 | 21 |
| rvbe_bottom.l:1.5 | 165 | clean |  | 6.361 | -3.50 | 13 | 27 | 1 | 26 |
| rsense.w:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rsense.w:1.5 | 0.75 | clean |  | 6.791 | +3.03 | 10 | 27 | 1 | 26 |
| rsense.l:0.5 | 19 | clean |  | 6.592 | -0.00 | 10 | 25 | 1 | 25 |
| rsense.l:1.5 | 57 | clean |  | 6.592 | +0.00 | 10 | 29 | 1 | 19 |
| servo_tail.w:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| servo_tail.w:1.5 | 0.75 | clean |  | 6.592 | +0.01 | 12 | 28 | 1 | 26 |
| servo_tail.l:0.5 | 2 | clean |  | 6.593 | +0.02 | 11 | 29 | 1 | 19 |
| servo_tail.l:1.5 | 6 | clean |  | 6.591 | -0.01 | 10 | 25 | 1 | 23 |
| servo_tail.ng:1.5 | 2 | refused |  | not run | not run | 0 |  |  |  |
| servo_pair.w:0.5 | 5 | clean |  | 6.590 | -0.02 | 14 | 25 | 1 | 30 |
| servo_pair.w:1.5 | 15 | clean |  | 6.593 | +0.02 | 11 | 23 | 1 | 24 |
| servo_pair.l:0.5 | 1 | clean |  | 6.582 | -0.14 | 11 | 26 | 2 | 25 |
| servo_pair.l:1.5 | 3 | clean |  | 6.595 | +0.04 | 11 | 27 | 2 | 24 |
| servo_pair.ng:0.5 | 1 | clean |  | 6.608 | +0.24 | 13 | 22 | 1 | 22 |
| servo_pair.ng:1.5 | 3 | clean |  | 6.591 | -0.01 | 11 | 26 | 1 | 26 |
| servo_load.w:0.5 | 2 | clean |  | 6.594 | +0.03 | 12 | 21 | 1 | 17 |
| servo_load.w:1.5 | 6 | clean |  | 6.591 | -0.01 | 12 | 24 | 1 | 23 |
| servo_load.l:0.5 | 2 | clean |  | 6.590 | -0.03 | 9 | 24 | 1 | 23 |
| servo_load.l:1.5 | 6 | clean |  | 6.593 | +0.02 | 12 | 24 | 2 | 23 |
| servo_load.ng:1.5 | 2 | clean |  | 6.592 | -0.00 | 12 | 25 | 1 | 22 |
| rzero.w:0.5 | 0.25 | refused |  | not run | not run | 0 |  |  |  |
| rzero.w:1.5 | 0.75 | clean |  | 6.592 | +0.00 | 11 | 28 | 1 | 31 |
| rzero.l:0.5 | 58 | clean |  | 6.653 | +0.93 | 10 | 24 | 1 | 23 |
| rzero.l:1.5 | 174 | clean |  | 6.701 | +1.66 | 12 | 25 | 1 | 22 |
| ccomp.w:0.5 | 27.5 | clean |  | 6.592 | -0.00 | 11 | 23 | 1 | 23 |
| ccomp.w:1.5 | 82.5 | clean |  | 6.592 | -0.00 | 11 | 24 | 1 | 23 |
| ccomp.l:0.5 | 32 | clean |  | 6.590 | -0.03 | 12 | 24 | 1 | 22 |
| ccomp.l:1.5 | 96 | clean |  | 6.596 | +0.06 | 10 | 26 | 1 | 23 |
| ccomp.pieces:1.5 | 2 | clean |  | 6.592 | +0.00 | 10 | 24 | 1 | 26 |
| injector.w:0.5 | 16 | clean |  | 6.582 | -0.15 | 11 | 25 | 1 | 21 |
| injector.w:1.5 | 48 | clean |  | 6.594 | +0.03 | 12 | 27 | 1 | 26 |
| injector.l:0.5 | 0.5 | clean |  | 6.597 | +0.08 | 11 | 27 | 1 | 14 |
| injector.l:1.5 | 1.5 | clean |  | 6.587 | -0.07 | 11 | 26 | 1 | 29 |
| injector.ng:0.5 | 4 | clean |  | 6.595 | +0.04 | 10 | 21 | 1 | 23 |
| injector.ng:1.5 | 12 | clean |  | 6.586 | -0.09 | 11 | 24 | 1 | 21 |
| rinject.w:0.5 | 0.5 | clean |  | 6.585 | -0.10 | 11 | 20 | 1 | 22 |
| rinject.w:1.5 | 1.5 | clean |  | 6.597 | +0.07 | 11 | 21 | 1 | 31 |
| rinject.l:0.5 | 3 | clean |  | 6.596 | +0.06 | 11 | 25 | 2 | 42 |
| rinject.l:1.5 | 9 | clean |  | 6.587 | -0.07 | 12 | 25 | 1 | 29 |
| startup_pullup.w:0.5 | 0.15 | refused |  | not run | not run | 0 |  |  |  |
| startup_pullup.w:1.5 | 0.45 | clean |  | 6.592 | +0.00 | 13 | 21 | 1 | 30 |
| startup_pullup.l:0.5 | 40 | clean |  | 6.592 | -0.00 | 14 | 25 | 1 | 20 |
| startup_pullup.l:1.5 | 120 | clean |  | 6.592 | -0.00 | 14 | 19 | 1 | 23 |
| startup_pullup.ng:1.5 | 2 | refused |  | not run | not run | 0 |  |  |  |
| qsense.nx:1.5 | 2 | clean |  | 6.591 | -0.01 | 11 | 22 | 1 | 26 |
| startup_inject.w:0.5 | 0.5 | clean |  | 6.592 | -0.00 | 14 | 23 | 2 | 27 |
| startup_inject.w:1.5 | 1.5 | clean |  | 6.592 | +0.00 | 14 | 23 | 1 | 24 |
| startup_inject.l:0.5 | 0.5 | clean |  | 6.592 | -0.00 | 10 | 17 | 1 | 26 |
| startup_inject.l:1.5 | 1.5 | clean |  | 6.592 | +0.00 | 13 | 19 | 1 | 22 |
| startup_inject.ng:1.5 | 2 | clean |  | 6.592 | +0.00 | 12 | 22 | 1 | 26 |

The build column holds lagtune.layout and `make all`. A point that was not refused took 59 s on average from its build to the end of its last step, and 80 s at most. At that pace the 168 points of the list would take about 41 minutes on 4 workers.

## Reasons

- `q1.instances:1.5` is refused: no room for RF over the CF bottom plate right of the Q1 row
- `re.w:0.5` is refused: with RE w = 8u the Q1 row ends -2.67 um above the foot of its TopMetal1 ground plane, less than the 1.64 um minimum width of TopMetal1. RE needs w of at least 12.31u.
- `re.l:0.5` is refused: [re].l = 0.25 is under the minimum 0.5
- `q2.instances:1.5` fails op: ngspice: Error: no such device or model name q.xdut.xq2_1.qnpn13g2, Error: no such device or model name q.xdut.xq2_1.qnpn13g2 and 2 more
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
- `rptat.w:0.5` is refused: [rptat].w = 0.25 is under the minimum 0.5
- `rvbe_top.w:0.5` is refused: [rvbe_top].w = 0.25 is under the minimum 0.5
- `rvbe_bottom.w:0.5` is refused: [rvbe_bottom].w = 0.25 is under the minimum 0.5
- `rsense.w:0.5` is refused: [rsense].w = 0.25 is under the minimum 0.5
- `servo_tail.w:0.5` is refused: [servo_tail].w = 0.25 is under the minimum 0.3
- `servo_tail.ng:1.5` is refused: xnt (sg13_hv_nmos): a finger of 0.25u is under the PCell Wmin of 0.3u
- `rzero.w:0.5` is refused: [rzero].w = 0.25 is under the minimum 0.5
- `startup_pullup.w:0.5` is refused: [startup_pullup].w = 0.15 is under the minimum 0.3
- `startup_pullup.ng:1.5` is refused: xsp (sg13_hv_pmos): a finger of 0.15u is under the PCell Wmin of 0.3u
