# lagtune

lagtune sizes, draws and signs off HBT low-noise amplifiers on IHP SG13G2, following the method of Alvarado, Micro and Millimeter Wave Circuit Design in Silicon, section 3.3.2. Its first block is `lna`, a wideband inductorless LNA for a 2.4 GHz receiver, built from a committed design point into a netlist, a layout and a sign-off run.

## The block

`lna` is a resistive shunt-feedback cascode from a 3.3 V supply. Ten npn13G2 instances of two emitters form the input device Q1, each with its own emitter resistor. Q2 is the cascode, RL the load and RF with CF the feedback. MIM capacitors block DC at both ports, with their bottom plates away from the base of Q1. A resistor of about 4 kohm from RFOUT to ground keeps the block unconditionally stable below the band, where the feedback through CF turns capacitive.

The bias comes from a ΔVBE core of npn13G2 devices closed by an sg13_hv_pmos mirror, with sg13_hv_nmos cascodes that keep every HBT under 1.5 V. The pair is twelve instances a side, of one and of eight emitters, because the kit's mismatch model gives every instance the same area spread whatever its emitter count. Each QB instance has its own rppd PTAT resistor beside it, and the twelve share the emitter net qbe. Every resistor that sets the bias is rppd, as the architecture's rules for the bias ask, so the bias spreads with that one sheet.

The mirror feeds a reference device QR, which sets the current of Q1 through an isolation resistor RB with base-current compensation, and a stack of two VBE plus a resistor that biases the base of Q2. A pull-up, a sense device and an injector form the start-up path. The sense device holds the injector off once the core runs.

A servo holds the current of Q1 against a reference, so that neither QR nor Q1 sets it. One PTAT unit flows from VCC through RSET and a VBE multiplier QVBE, whose ratio is set by two rppd resistors, and an NMOS pair compares the drop across them with the drop across RL, which it senses through 20 kohm so that the RF output is not loaded. The drop across RSET is ΔVBE times a ratio of rppd resistors and rises with temperature, and the multiplier's drop falls with it, so their sum is a scaled bandgap voltage that moves with no sheet resistance. The bias is that sum over RL. It rises about 12% from -40 to 125 C, which keeps the transconductance of Q1 from spreading as widely as a flat current would, and falls with the rppd sheet. The pair drives a PMOS injector with a source resistor, which adds current into the reference node beside the mirror's own two units. The mismatch of QR and Q1 enters only through the loop gain of about 45 dB. The pair's output node is an integrator, CCOMP in series with RZERO, whose zero lies above the pole at the base of Q1. That pole comes from RB against CIN and CF, which the gain of Q1 multiplies, and lies between about 0.2 and 0.5 MHz. The loop crosses over between 0.7 and 1.1 MHz.

| port | direction | description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip |
| RFOUT | output | 50 ohm RF output, DC-blocked on chip |
| VCC | supply | 3.3 V |
| VSS | ground | ground and substrate, one net |

The sizes are in `design/lna.toml`, which is a source: `make` reads it and never writes it.

## Running it

Two commands set up a fresh machine and run the work. The tools that come with the machine image must be on PATH: ngspice, KLayout, Magic, Netgen, and `signoff`, the sign-off command that this project needs. The first command builds the block and signs it off, and the second runs the tests. Both create the Python environment `.venv` from `pyproject.toml` when it is missing.

```
make signoff
make test
```

`bash .ci/run` is what CI runs. It installs missing Debian packages, builds, tests, signs off and prints `signoff/pending`.

Only a last line of SIGNOFF PASS from `signoff run signoff/lna.toml` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

`make crossings` runs the study of crossed corners described below. It is not part of CI. `make timing` prints the CPU time of each bench in the last sign-off run, which CI also prints at its end.

`make characterise` runs the device characterisation described below. CI runs it too, and it returns at once while the committed table matches the HBT model files and its generator.

`make study` runs the start-up study, `make layout-study` the layout study, `make twotone-study` the study of the two-tone bench's step and windows, and `python -m lagtune.wiring doc/wiring.md` the estimate of the wiring that extraction leaves out, all described below. `make split` splits the bias spread of the schematic by its sources into `doc/bias_split.md`, and `make iip3-3sigma` runs the row iip3_3sigma, IIP3 at three sigma of 30 mismatch samples at fast_slow_m40, from `signoff/iip3_3sigma.toml`. None of them is part of CI.

## Device characterisation

The first step of the method sweeps the collector current density of npn13G2 for the least noise figure and the highest fT (Alvarado, Micro and Millimeter Wave Circuit Design in Silicon, section 3.3.2). `lagtune.device` runs ngspice on one emitter geometry, le 0.9 um and we 0.07 um, at Nx = 1 and Nx = 10, with VCE at 1.0 V. It sweeps from 0.1 to 100 mA/um² of emitter, eight points a decade, at each of the nine corners of `signoff/lna.limits.toml` with the same HBT model section and temperature. At each point it gives β at DC, fT from the stretch of |h21| that falls at 20 dB a decade, and at 2.45 GHz NFmin, Rn and the optimum source impedance. The noise parameters come from a fit of the noise factor at six source impedances around sqrt(β)/gm. The table is `characterisation/npn13G2.csv`, and `doc/npn13G2_ft.png` and `doc/npn13G2_nfmin.png` plot it. `lagtune.optimum` finds the density of least NFmin and of greatest fT in each sweep, refined by a parabola in the logarithm of the density through the best point and its two neighbours.

| optimum | tt_27, Nx = 1 | tt_27, Nx = 10 | range over the nine corners |
|---|---|---|---|
| least NFmin | 0.56 mA/um², 0.23 dB | 0.54 mA/um², 0.23 dB | 0.46 to 0.68 mA/um² |
| greatest fT | 40.3 mA/um², 347 GHz | 39.6 mA/um², 348 GHz | 34.6 to 41.7 mA/um² |

These figures come from a forced run of the characterisation, `python -m lagtune.device --force`, on d39b30b, which took 10 s on two cores (`taskset -c 0,1`). The committed table was written again on cf2696f after a change to the generator, with the same figures. Per emitter the two geometries agree within about 5%, so the kit scales npn13G2 by its emitter count. The first design point runs Q1 at 5.0 mA/um² at tt_27 in the schematic, between the two optima. There the characterisation puts Q1's optimum source impedance at 243 + j57 ohm, with NFmin 0.39 dB and Rn 11 ohm, which bears out review R1. A 50 ohm noise match is far off at this current.

## Corners

The specification's nine corners move the MOS, HBT, resistor and MIM models together. `signoff/lna.toml` adds three project corners where the models move apart, taken from the crossings study, and CI judges every row at all twelve.

| corner | MOS | HBT | res, cap | T (C) | kept because |
|---|---|---|---|---|---|
| slow_fast_125 | ss | wcs | bcs | 125 | it gives the least S21 and the highest NF of all cases |
| fast_slow_m40 | ff | bcs | wcs | -40 | it gives the least K and the greatest \|Δ\|, and the most gain at a low current, where IIP3 is expected to be least |
| rppd_slow_at_slow_fast_125 | ss | wcs | wcs, cap bcs | 125 | since the bias repair it gives the highest S11 of all cases |

The study runs outside CI. `make crossings` runs `lagtune.studies.crossings`, which calls `signoff sim` with the op, sp, noise, twotone and loop benches at every corner of `signoff/crossings.toml` and writes `doc/crossings.md` from the table that it leaves. That configuration includes `signoff/lna.toml` and adds the crossings and the supply cases. The crossings are slow transistors against fast passives and the reverse, and slow HBT against fast MOS and the reverse, each at -40, 27 and 125 C, and the MOS corners sf and fs at -40 and 125 C. The report lists every miss of a binding row, every missing value, and every crossing that is worse for a binding row than all the sign-off corners, and the target fails on any of them. The paragraph after next gives the run of the bias repair.

The kit's resistor corners move rppd, rhigh and rsil together, while its statistical section draws each sheet on its own (review R28). `signoff/crossings.toml` therefore also holds resistor-layer crossings, each of which moves one sheet to its own slow or fast value with the other two at the opposite one. A crossing takes the res section of the sheet that it moves, and its `params` set the other two sheets, which signoff writes after the section's `.lib` line. `tests/test_crossings.py` holds this on a real run, where one rhigh of 2 by 26 um reads 13.9 kohm with `rsh_rhigh = 1020` over res_wcs and 23.1 kohm without it. The crossings run at the transistor and capacitor corners of fast_slow_m40, where IIP3 is least, of ff_125, where the supply was highest, and of slow_fast_125, where S21 is least and NF highest. Two more cases take the three-sigma points of the statistical section along the bias of the old design at tt_m40 and tt_125. The study reads the kit's sheets from its `cornerRES.lib` and stops before any simulation on an unknown sheet, or on a value that is not a finite number within the kit's corners, and the report lists these cases apart, with the sheets each one ran at.

Since the bias repair below, every resistor of the block is rppd, so a crossing that moves rhigh or rsil alone changes no device of the netlist, and each case of the study reads the same as the one that puts rppd at the same value. A crossing that moves rppd still differs from the sign-off corners, since it sets the resistors against transistors and capacitors that no corner pairs them with. `make crossings` on the design point of 93faf58, with the op, sp, noise, twotone and loop benches at all 51 cases, found one resistor-layer crossing worse than every sign-off corner for a binding row. With slow transistors and slow rppd against fast capacitors at 125 C, S11 read -11.22 dB against -11.29 dB at ss_125, so `signoff/lna.toml` keeps that case as the project corner rppd_slow_at_slow_fast_125. Two more resistor-layer crossings were worse for project rows by little, K of 1.044 against 1.045 and |Δ| of 0.9763 against 0.9754, and two transistor crossings for VCE by up to 5 mV, and `signoff/pending` lists those four rather than keeping them as corners, since each would cost CI about eight CPU minutes. No case read IIP3 under the -6.70 dBm of fast_slow_m40 or a supply over the 8.80 mA of slow_fast_125, and the two three-sigma points of the statistical section were inside the sign-off corners for every row.

The supply is not a range of the specification, which holds VCC at 3.3 V. The supply cases at 3.0 and 3.6 V, at ss_m40, ss_125 and ff_125, are therefore printed and bind nothing. In the recorded run they held every row. The highest VCE was 1.23 V, at ff_125 with 3.6 V, and the least IIP3 -5.91 dBm, at ss_m40 with 3.0 V. The servo holds the drop across RL when VCC moves, so a low supply comes off the headroom of Q2, as the section on the cold-corner repair shows.

## Results

The figures below are those of the design point of 93faf58, the bias repair, on the extracted netlist with `parasitics = "rc"`. The nominal rows come from `signoff sim signoff/lna.toml op sp noise twotone loop --samples 0` on that design, the mismatch rows from `signoff sim signoff/lna.toml op band noise -j 2`, and iip3_3sigma from the command of `make iip3-3sigma` with `-j 3`, each on two or three cores while CI ran on two others. CI runs every row but iip3_3sigma again on a clean clone, and after any run the figures are in `build/signoff/lna/spec/table.md` and `values.csv` beside it.

| row | limit | tt_27 | worst | at |
|---|---|---|---|---|
| s21 | at least 12 dB | 13.79 | 12.58 | slow_fast_125 |
| nf | at most 3.5 dB | 2.26 | 3.27 | slow_fast_125 |
| s11 | at most -10 dB | -15.4 | -11.3 | ss_125 |
| iip3 | at least -8 dBm | -4.77 | -6.70 | fast_slow_m40 |
| supply | at most 10 mA | 7.37 | 8.80 | slow_fast_125 |
| vce | at most 1.5 V | 0.94 | 1.02 | ss_m40 |

The project's own rows in `signoff/lna.toml` are as follows. The three-sigma rows are mean plus or minus three sigma of 30 samples at the corner named. The start-up and supply-step rows were in none of these runs, so their figures are those of CI's table and are not quoted here. iip3_3sigma runs outside CI, from `signoff/iip3_3sigma.toml`.

| row | limit | worst | at |
|---|---|---|---|
| stability_k, K from 10 MHz to 200 GHz | at least 1 | 1.045 | ff_m40 |
| stability_delta | at most 1 | 0.976 | fast_slow_m40 |
| phase_margin of the bias servo | at least 45 degrees | 72.0 degrees | ff_m40 |
| vce_3sigma | at most 1.5 V | 1.03 V | ss_m40 |
| supply_3sigma | at most 10 mA | 9.16 mA | slow_fast_125 |
| s21_3sigma | at least 12 dB | 12.32 dB | slow_fast_125 |
| nf_3sigma | at most 3.5 dB | 3.38 dB | slow_fast_125 |
| s11_3sigma | at most -10 dB | -10.74 dB | ss_125 |
| inject_3sigma, the servo's injector | at least 50 uA | 87.5 uA | fast_slow_m40 |
| iip3_3sigma, outside CI | at least -8 dBm | -7.06 dBm | fast_slow_m40 |

The bias spreads 1.25% (sigma over mean of 30 samples at tt_27), which is the stretch row bias_mismatch, against 5%, and 2.19% before the repair. We expect that, since the pair's ΔVBE now sets only the PTAT part of the reference, about a quarter of it, but `make split` has not been run on the repair. IIP3 at fast_slow_m40 spread with a sigma of 0.10 dB over its 30 samples. The stretch row s22 is met, at -10.30 dB at ff_m40, and fom is 1.23 per mW at tt_27 and 0.74 per mW at ss_125, its worst corner, under 1 at the four 125 C corners.

In the CI run, DRC, LVS, extraction and the lock comparison must pass, every binding row and every project row in `signoff/lna.toml` must be met, and the planted faults bc_short, metal_spacing, tie_ring_removed, rzero_shorted and startup_removed must fail their checks, for the run to end in SIGNOFF PASS. `signoff/pending` still holds rows of the project's own, which signoff does not judge, so no release is cut. They are a tool row, the IIP3 row at three sigma that runs outside CI, the crossings that have not been run on this design, the gap between the schematic's bias and the extraction's, a ramp fault that cannot catch reliably, the stretch rows that miss, and the parts of the plan that are not built yet.

The startup bench also prints vce_q2_peak_v, the highest VCE of Q2 on either ramp, whether Q2 conducts or not. Q2 sees about 3.3 V for the first microseconds of a ramp, before the cascode bias is up. Until the core starts, its base is near ground and the junction that must hold is collector to base (vbc_max of 5.1 V in the model). On the 1 us ramp the cascode bias then comes up before the collector has come down, so Q2 conducts for a short time with its VCE above the model's vce_max of 1.6 V. The specification's vce row is judged at the operating point and does not cover power-up.

The schematic and the layout differ in two ways. The emitter strap and ground return of each Q1 instance add about 2.8 ohm in the extracted netlist, so RE is drawn 2.8 ohm short. The bias reads lower after extraction, as the section on the bias repair explains, and RSET is sized for the layout.


## Bias servo

The servo sets the bias as the drop across RSET and QVBE over RL. RSET is an rppd of 1 by 47.5 um, about 12.3 kohm, and QVBE is an npn13G2 of two emitters with an rppd of 0.5 by 27.1 um from its collector to its base and one of 0.5 by 110 um from its base to its emitter, so that its drop is about 1.25 VBE. With one emitter, the device's self-heating kept the operating point at tt_125 from converging. The NMOS pair runs from a tail of about 3 uA, drawn 0.5 by 4 um against the 20 by 8 um of the sink that feeds RSET, so its transconductance is small enough for a 5.3 pF CCOMP. The injector is an sg13_hv_pmos of 32 by 1 um with 1.6 kohm in its source. It adds 150 uA into vref at tt_27 beside the mirror's two units, and 126 uA at fast_slow_m40, its least, in the nominal run of the results. The op bench prints that current as inject_ua, the drop across RINJECT over the resistance of a copy of RINJECT that the bench holds at 0.25 V beside the block, which has the kit's model at the run's corner and temperature. `tests/test_probes.py` holds it to the drawn resistance, 1611.5 ohm at 27 C from the sheet, widths and heads of the kit's rppd.

The loop has its dominant pole at the pair's output and a second pole at the base of Q1, where RB works into CIN and into CF times the gain of Q1. That pole lies between about 0.2 and 0.5 MHz, below the crossover, so RZERO puts a zero near 0.5 MHz in series with CCOMP, and above it the loop falls at 20 dB a decade again. `lagtune.loop` is the bench `loop` in `signoff/lna.toml`. It copies the netlist that signoff gives, moves the gates of the sensing input to a node of their own, puts a voltage source between them and the net `sense`, and runs .ac from 1 kHz. The loop gain is T = -v(sense)/v(sense_break). The row `phase_margin` requires 45 degrees at every corner, and a second crossing of 0 dB under 100 MHz or a loop gain under 0 dB at 1 kHz fails the run. The voltage injection reads the gates' load against the 20 kohm that drives them, so above about 100 MHz it overstates T, and the crossover is sought only below that.

| corner | loop gain at 1 kHz | crossover | phase margin |
|---|---|---|---|
| tt_27 | 44.8 dB | 885 kHz | 78.8 degrees |
| ff_m40 | 44.9 dB | 1015 kHz | 72.0 degrees, the least of the eleven corners |
| slow_fast_125 | 42.7 dB | 1091 kHz | 90.7 degrees |
| fast_slow_m40 | 46.0 dB | 711 kHz | 72.7 degrees |

These come from the nominal run of the results, on the design point of 93faf58. Before the bias repair, on 1874d04, the least phase margin was 71.8 degrees at ff_m40 with a crossover of 753 kHz.

The row `supply_step` steps VCC from 3.3 to 3.4 V in 10 ns and holds the drop across RL, 5 to 10 us later, within 0.5% of the operating point at 3.4 V. It reads 0.0006% at most. The drop leaps by 5 to 7.5% at the edge itself, because COUT holds the output node, and comes back within a few microseconds.

By 5 us even a poorly damped servo has rung down, so that row cannot tell a loop of 28 degrees from ours (review R26). The row `supply_settling` reads the same drop 2 to 4 us after the step and holds its largest deviation within the same 0.5%. The deck writes the drop and the step's time, and `lagtune.measure supply_step` reads the figure from them. The run fails when the waveform is missing or garbled, ends before the window, or takes a step longer than 50 ns in it.

We chose the window on `lagtune.servo`, a loop of two poles with 45 dB of gain whose poles are set for a given crossover and phase margin. `python -m lagtune.servo` prints the largest deviation in the window as a share of the step. With about 7.4% at the edge, a loop of 28 degrees crossing over at 541 kHz, as fast_slow_m40 does, then reads about 1.1% of the drop, and one of 72 degrees reads nothing measurable.

| crossover | 28 degrees | 45 degrees | 72 degrees |
|---|---|---|---|
| 541 kHz | 15.4% | 3.1% | 0.005% |
| 700 kHz | 8.9% | 1.3% | 0.0001% |

We then shortened RZERO in copies of b563ce0, ran `signoff sim signoff/lna.toml loop supply_step` at fast_slow_m40 on each extraction, and read the ringing with `python -m lagtune.measure supply_step` in its run folder. The shorted point is the circuit of the fault rzero_shorted.

| RZERO | crossover | phase margin | supply_settling | supply_step |
|---|---|---|---|---|
| 116 um, the design point | 542 kHz | 72.1 degrees | 0.128% | 0.0006% |
| 46.4 um, 0.4 times | 441 kHz | 48.6 degrees | 0.376% | 0.019% |
| 29 um, 0.25 times | 431 kHz | 40.3 degrees | 0.695% | 0.068% |
| shorted | 416 kHz | 27.3 degrees | 1.65% | 0.387% |

The extracted netlist rings more than the model at the design point. At fast_slow_m40 the drop undershoots by 0.41% about 1.5 us after the step and reads 0.13% at the window's start, where the model of 72 degrees has long settled. We have not traced the path that the model leaves out. The design point still reads 0.128% at its worst corner, four times inside the limit, and 0.016% at tt_27, in our sign-off run of b563ce0 on eight cores. The loop of 27 degrees reads 1.65%, three times over it, while the old row passes it at 0.387%.

The fault rzero_shorted shorts RZERO in the circuit that both the netlist and the layout come from. In the same sign-off run it was caught by phase_margin, at 27.3 degrees at fast_slow_m40, with nine of the eleven corners under 45 degrees.

We also scaled each compensation part by 0.5 and 1.5, one at a time, in a copy of 1874d04, and ran `signoff sim signoff/lna.toml loop` on its extracted netlist at the eleven corners. The least phase margin stays above 45 degrees.

| part scaled | least phase margin | at |
|---|---|---|
| CCOMP length, 0.5 times | 53.7 degrees | ff_m40 |
| CCOMP length, 1.5 times | 82.3 degrees | fast_slow_m40 |
| RZERO length, 0.5 times | 53.7 degrees | fast_slow_m40 |
| RZERO length, 1.5 times | 80.1 degrees | ff_m40 |

CCOMP and RZERO are also among the sizes of `make study`, the start-up study. Its report in `doc/startup_study.md` is still the run of 920a270, from before the servo. We ran the study on 258a6bf for the design point and the four points above alone, into `doc/startup_study_servo.md`. The design point, both RZERO points and CCOMP at half length gave every value, with startup_current at most 0.60% and both bias errors under 0.001%. With CCOMP at 1.5 times, ngspice stopped the 1 us ramp at tt_125 and slow_fast_125 with "Timestep too small" at a QA instance, 30 and 32 us into the run. signoff then left the ramp rows out of its table at every corner, so that report reads miss at the other nine corners as well, although their run logs hold values within the limits. The study now reads such corners from their own runs, as the section on studies describes. On the design of 2195003, `python -m lagtune.studies.startup build/study_ccomp build/study_ccomp.md --points ccomp.l:1.5` gave a value in all 22 runs, so the stop does not recur there. We have not traced it. It is numerical, of the kind of case C4, and it warns that a longer CCOMP needs a look at the startup bench first.

The layout holds the servo's devices in the bias rows, except RSENSE, which lies along the out strap beside RL so that the RF node stays inside the block. Each sg13_hv_nmos now gets a p+ substrate tie beside it, as each sg13_hv_pmos has its n-well tie, since LU.b fails on an NMOS more than 20 um from a tie. `lagtune.ring` reads a lone tie more than 10 um from every Q1 and Q2 instance as a tap of the bias rows, and any other piece without a hole as a break. A ring cut twice far from Q1 and Q2 would therefore read as two taps.

Before the bias repair the extracted PTAT unit was about 13% lower than the schematic's at tt_27, because the extracted net qbe between the QB emitters and the one PTAT resistor acted as about 15% more resistance, and the schematic carried 8.17 against 6.70 mA of bias at the design point of 254b672. The section on the bias repair gives the gap since.

`make split` ran on 1874d04 and wrote `doc/bias_split.md`. In the schematic at tt_27 the bias spreads 2.17% with 100 samples. The pair of twelve instances a side spreads 2.08% alone, RL with RSET 0.50%, and QR and Q1 0.03% each, since the loop takes them out.

## Cold-corner repair

This section records the repair of c3c6618 to 67661bf. The bias repair of the next section has since taken out the rhigh part of RSET and the rsil of the PTAT resistor.

IIP3 missed at fast_slow_m40, at -8.72 dBm in the CI run of c3c6618, against -8 dBm. The stage's output intercept follows its current. Over the eleven corners of that run, IIP3 plus S21 less 20 log10 of the supply current in mA lay between -8.96 and -8.39 dBm, so IIP3 is close to 20 log10(I/1 mA) - 8.7 dBm - G. A corner with little current and much gain loses twice. The servo made the current a PTAT unit times RSET over RL, and the PTAT unit is ΔVBE over an rppd and an rsil. At the slow resistor corner the unit falls with the sheet resistance while RL and RF raise the gain, and at -40 C the HBTs have the most transconductance for their current. fast_slow_m40 has both, with 5.36 mA and 14.73 dB of gain.

The supply, S21 and noise limits leave no room to raise the current everywhere, so the current has to move from the hot corners with fast passives to the cold ones with slow passives. An rhigh in RSET does that. Its sheet resistance spans 1020 to 1700 ohm per square over the resistor corners, about ±25% against ±10% for rppd, and its temperature coefficient is -2300 ppm/K against +170 ppm/K. With a share f of RSET in rhigh, the current scales by about 1 + 0.34f at fast_slow_m40 and 1 - 0.35f at slow_fast_125 and ff_125. A shorter rsil in the PTAT resistor then makes the unit more PTAT again, which gives current back to the hot corners, where S21 and the noise figure are tightest.

Two more limits came up on the way. More current at the cold corners lowers the collector of Q2, and at ss_125 the first point left Q2 with 0.32 V. IIP3 there read -5.89 dBm, 1.8 dB below the rule above. We took that back from Q1, whose collector had about 1 V. RCAS went from 2.5 to 1 um in C, and in F to 0.5 um with four emitters in each device of the cascode bias stack instead of one. That lowers the cascode bias by about 0.2 V in all, and Q1 keeps at least 0.65 V. S22 also worsened at ff_m40, where it had just met the stretch row's -10 dB. Its worst point there is at 1 GHz, where the output has about 19 ohm of capacitive reactance, most of it COUT's, so COUT grew from 70 to 73 um square, the most that one piece below the PCell's 8 pF allows. A second COUT piece mended S22 as well, but K then fell to 0.77 near 30 MHz at every corner.

The crossings run of E, `make crossings` on 36fb0eb, then found IIP3 at -9.78 dBm at ss_125 with VCC at 3.0 V. That supply case binds nothing, since the specification holds VCC at 3.3 V, but it showed how little headroom E left. The servo holds the drop across RL while VCC falls, so the whole 0.3 V comes off Q2, which had 0.24 V left there. F gives Q2 that back with the lower cascode bias above, and reads -4.32 dBm in the same case.

| point | RSET, rppd and rhigh length | PTAT resistor, rppd and rsil length | other sizes | least IIP3 (dBm) | least S21 (dB) | highest S22 at ff_m40 (dB) | highest supply (mA) | least VCE of Q2 (V) |
|---|---|---|---|---|---|---|---|---|
| c3c6618 | 108 um, none | 2.0 um, 42.5 um | | -8.72 | 12.85 | -10.15 | 8.55 | 0.58 |
| A | 64 um, 23.7 um | 3.9 um, 24.6 um | | -6.62 | 12.93 | -9.69 | 8.70 | 0.32 |
| B | 51.4 um, 23.4 um | 3.53 um, 28.0 um | | -6.96 | 12.59 | -9.91 | 8.05 | 0.48 |
| C | 46.5 um, 26.0 um | 4.22 um, 21.5 um | RCAS 1 um | -6.84 | 12.64 | -9.93 | 8.17 | 0.52 |
| D | as C | as C | RCAS 1 um, COUT in two pieces | | 12.51 | -12.60 | 7.78 | 0.60 |
| E | as C | as C | RCAS 1 um, COUT 73 um | -6.85 | 12.64 | -10.33 | 8.09 | 0.53 |
| F, the design point | as C | as C | RCAS 0.5 um, QCAS of four emitters, COUT 73 um | -6.85 | 12.64 | -10.33 | 8.09 | 0.68 |

The rhigh part and the rppd part of the PTAT resistor are 2 um wide in every point. The least IIP3 is at fast_slow_m40 in every row, the least S21 at slow_fast_125, and the least VCE of Q2 at ss_125 from A on. The first row is the CI run of c3c6618 and the last the CI run of 67661bf. The others are `signoff sim signoff/lna.toml op sp noise twotone` at the eleven corners, on copies of the working tree of 3cb683f with the sizes given. A ran at eight corners, without ss_27, ff_27 and tt_125, and D without twotone. D failed stability_k at every corner. We chose the sizes of B and C with a linear model of the current at each corner, built from the sheet resistances and temperature coefficients of the kit's model file and fitted to the runs of c3c6618 and A, and the table gives only what the runs gave.

The repair costs the hot corners a little. S21 at slow_fast_125 fell from 12.85 to 12.64 dB, and the stretch row fom there from 0.78 to 0.69 per mW. IIP3 at three sigma of 30 samples at fast_slow_m40 reads -7.45 dBm, from `make iip3-3sigma` on the design point of F. The schematic runs hotter than the layout, as the section on the bias servo says. With the sizes of F it carries 8.17 mA of bias at tt_27 and leaves Q2 0.65 V there, and point A left Q2 only 0.25 V in the schematic at tt_27. So headroom must be judged on the extracted netlist, which is the one signed off.

The runs also showed how much the layout sets the bias. With COUT in two pieces the rows moved, the extracted resistance of net qbe from its labelled node to the end of the PTAT resistor grew from 28 to 77 ohm (`python -m lagtune.network` on net qbe), and the bias at tt_27 fell by 4.6%. That wiring is in series with about 900 ohm of PTAT resistor. RSET is therefore sized on the extracted layout, and a change that moves the bias rows must be run again before its RSET is trusted.

## Bias repair

The design review found that the cold-corner repair held only where the kit's corners move every resistor layer together (R28 to R30). RSET was about 60% rhigh and the PTAT resistor partly rsil, so the bias followed the ratio of rhigh to rppd, which the statistical section of the kit draws apart. fast_slow_m40 with rhigh at its fast sheet carried 4.50 mA of bias and read IIP3 -9.10 dBm. The servo's injector nearly cut off at ff_125, and a change to CIN's pieces moved the bias by 4% through the route of net qbe.

The repair sets the bias with one layer. The servo's reference is the drop of one PTAT unit across RSET and a VBE multiplier, all of rppd, so it moves with no sheet and the bias follows 1/rsh_rppd alone. The split between the PTAT drop and the multiplier sets the temperature coefficient. A current flat in temperature spread the transconductance of Q1 too widely, so that S22 at ff_m40 and S11 at ss_125 could not both be met, and we chose about +700 ppm/K, with RE of 16 um instead of 26 um, which lowers the gain and raises the output resistance at the fast corners. The mirror gives QR two fixed units instead of three, so the injector keeps its range when the PTAT unit grows at 125 C. Each QB instance has its own PTAT resistor, and they share net qbe, because with a net for each emitter gmin and source stepping found no operating point at slow_fast_125.

| point | RSET, multiplier's upper resistor | other sizes | least IIP3 (dBm) | least S21 (dB) | highest supply (mA) | least VCE of Q2 (V) | injector at ff_125 (uA) | S22 at ff_m40 (dB) | S11 at ss_125 (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 70c4eed, before the repair | rppd 46.5 um with rhigh 26 um | PTAT resistor rppd and rsil, three fixed units | -6.85 | 12.64 | 8.09 | 0.68 | 51.9 | -10.33 | -12.5 |
| A, schematic only | 25.8 um, 61.6 um | a net for each QB emitter | -6.77 | 12.92 | 8.76 | 0.88 | 187 | -8.52 | -15.2 |
| B | 28.4 um, 78.2 um | RE 26 um | -6.59 | 12.80 | 8.52 | 0.73 | 114.7 | -9.18 | -11.6 |
| C | 48.8 um, 30.9 um | RE 16 um | -6.49 | 12.66 | 9.02 | 0.76 | 145.4 | -10.18 | -11.4 |
| D, the design point | 47.5 um, 27.1 um | RE 16 um | -6.70 | 12.58 | 8.80 | 0.81 | 137.9 | -10.30 | -11.3 |

The first row is the CI run of 70c4eed, whose design point is that of 2195003, with its injector current from the op bench of this change run on that design at ff_125. A is `signoff sim` on the schematic of 49a6a8e with a QVBE of two emitters, at the eleven corners. B, C and D are `signoff sim signoff/lna.toml op sp twotone`, and `op sp noise twotone loop` for C and D, with `--samples 0` on the extracted netlists of the trees of e4d3ad7 with the sizes given and of 93faf58, the design point. B missed the stretch row s22, which the block had met since 1874d04, and we then tried RE and RF on the schematic. RF at 2.6 um mended S22 but took S11 at ss_125 to -12.9 dB on the schematic, which the extraction puts about 4.6 dB higher, so RF stays at 2.2 um. C met every row, but with Q2's collector tied where it belongs, as below, its supply at slow_fast_125 came to 9.71 mA, so D carries 2.7% less bias.

The injector's row inject_3sigma holds its current at three sigma of 30 samples at fast_slow_m40, where it is least, to at least 50 uA, a third of its 150 uA at tt_27. On 70c4eed the same op bench at ff_125 read 51.9 uA, and the 30 samples there gave a mean of 54.1 uA with a sigma of 16.7 uA, so the mean less three sigma was 4.1 uA, and the row fails there. On the design point it reads 126 uA at fast_slow_m40, and 87.5 uA at three sigma.

### The bias against the layout

We ran the op bench at tt_27 with and without `--schematic`. The last column ties Q2's collector at RL's end, as the next paragraph explains.

| design | extracted bias (mA) | schematic bias (mA) | schematic over extraction | extracted, Q2 tied at RL (mA) |
|---|---|---|---|---|
| 70c4eed | 6.699 | 8.174 | 22.0% | |
| 70c4eed, CIN in three pieces | 6.420 | 8.186 | 27.5% | |
| 49a6a8e, a net for each QB emitter | 6.313 | 6.873 | 8.9% | |
| 49a6a8e, a net for each QB emitter, CIN in three pieces | 6.326 | 6.873 | 8.6% | |
| 93faf58, the design point | 6.592 | 7.356 | 11.6% | 7.101 |
| 93faf58, CIN in three pieces | 6.675 | | | 7.188 |

The PTAT resistors no longer carry the gap. Most of what remains is where the extraction ties Q2's collector. Magic extracts no resistance in the wires to an npn13G2 (`lagtune:pex:hbt_wiring`), so each HBT terminal is a bare net name, which the extracted netlist ties with 0.001 ohm to one node of the net's resistor network. For net out it picks the near end of RSENSE, right of RL, while the layout puts Q2 left of RL. The route from RL to RSENSE, about 17 ohm in the reduced network, then carries the bias, and the servo reads that much more than RL. In the extracted op run at tt_27 of the tree of c32351e RSENSE read 105 mV more than the drop across RL. `python -m lagtune.tie` moves that tie to RL's node, which it finds by RL's size, and runs the op deck of each signoff run folder on both netlists. On the nominal runs of the design point the move raised the bias by 7.0 to 8.5% at the eleven corners, the supply by 6.4 to 8.0%, and the highest supply from 8.80 to 9.47 mA at slow_fast_125, and the schematic then lies 3.6% above the extraction at tt_27. `tests/test_tie.py` holds the tool to a hand calculation on a network of resistors and refuses a missing, doubled or garbled tie. Only the op bench has been run on the moved netlist.

We made three attempts at the gap before we found the tie. A net for each QB emitter gave 8.9% on 49a6a8e and was taken out, since the operating point then failed at slow_fast_125. The shared net qbe gave 9.1% with the sizes of c32351e. Joining the sense tap to RL's own pad on Metal1, with no way up to the out strap, moved the extracted bias by 0.5%, since the extraction still tied Q2 at RSENSE's node, and it was taken out. The gap stays listed in `signoff/pending`, and RSET is sized so that both the extraction and the moved tie meet the nominal supply row with some margin.

CIN in three pieces still raised the bias of the design point by 1.3%, and by 1.2% with the tie moved, against the 1% that the plan asks, and the injector's current from 150 to 216 uA. We have not traced that move. The extracted ties of Q1's and QR's terminals move with the drawing as well, which may be why the injector moves so much more than the bias.

`lagtune.bias` is the linear model of the bias that the sizing tool will use. It reads the sheet resistances of the sections typ, bcs and wcs from the kit's `cornerRES.lib`, and the width offsets, heads and temperature coefficients of rppd, rhigh and rsil from `resistors_mod.lib`. Each resistor is its sheet times its length over its effective width plus two heads, which agrees with ngspice on the kit within 1e-5. On the design point the bias goes as (s T/T0 RSET/RPTAT + (1 - s)(1 + k (T - 27 C))(1 + RVBE_TOP/RVBE_BOTTOM))/RL, each part relative to tt_27, and on the old topology as RSET/(RPTAT RL) times T/T0. The PTAT share s and the VBE slope k are inputs, and `bias.fit` fits k and the tt_27 current to runs by least squares. `python -m lagtune.bias design/lna.toml` prints the bias at the corners of `signoff/lna.toml` and at six resistor-layer crossings at -40 C. `tests/test_bias.py` holds it to a hand calculation of the old point with rhigh moved at fast_slow_m40 (0.866 and 0.732 of the corner's bias, against 0.868 and 0.735 from the review's runs), and to an op run on the extracted netlist of 49a6a8e at the eleven corners and six crossings, kept in `tests/fixtures/bias/`, which the fit met within 1.7% at every corner. The model does not see the transistor corners, which in that run moved the bias by 1.1% at -40 C and 2.2% at 125 C.

## Start-up benches

The start-up benches used to stop now and then with "Timestep too small" at the sense HBT xqsense, at a stop time or at the last source point, and the rows startup_ramp and startup_current then had no value. It stopped the project's CI on 145ee6a at tt_27, one of our own CI runs on 66de33a at the same corner, and the second of three trial runs of the study script on an unchanged commit. We traced it to the stop time. Once the core has settled, ngspice takes steps of the largest size or its halvings and eighths. With a largest step of 20 ns or 2 ns these steps add up to a round stop time, and rounding leaves the last point either on it or just short of it. In our failing CI run on 66de33a the last point was 1.4e-16 s short of the source point at 399 us, and ngspice could not solve the step of that length at xqsense, nor any shorter one.

We showed the mechanism with a source point placed just after a settled point of the tt_27 run, on netlists that signoff had extracted from the layout of 145ee6a.

| change to the run | landing step | result |
|---|---|---|
| none | 1e-16 s | stops at xqsense |
| xqsense without self-heating, 100 fF on its collector, reltol 1e-4, or the trapezoidal rule | 1e-16 s | stops at xqsense in each case |
| none | 1e-15 s to 1e-10 s | completes |

The sense node and the thermal node of the sense HBT are therefore not the cause, and the fault was numerical. xqsense is the device that gives up because it sits in deep saturation once the core runs, with 6.6 mV across it at tt_27, far below the 0.4 V at which the model card's range starts, and its collector current is the small difference of two transport currents of about 15 uA. Each run now stops 0.3 ns past a round time. Settled steps that start from a round time cannot add up to that, and steps that start elsewhere come within a rounding error of it only by chance. The extra source points before the stop times are gone. No tolerance changed. On the netlist of that failing run both ramps then completed in 50 s. `make study` runs both benches with these decks at every corner, on the design point and on 18 points that each scale one bias or start-up size by 0.5 or 1.5. In the run recorded in `doc/startup_study.md`, on 920a270, all 418 runs gave a value. Since the bias servo the 100 us ramp takes steps of at most 100 ns. With 20 ns the extracted netlist took 20772 points and 311 s at tt_27, against 4102 points and 50 s, with the same bias after the ramp. The study also shows where the start-up path has its margin. With the pull-up at half its length, startup_current comes to 1.03%, 1.05% and 1.21% at tt_m40, ss_m40 and fast_slow_m40, against 1%, so the pull-up must not be made much shorter than its 80 um.

## Two-tone bench

`benches/twotone.sp` drives RFIN from a 50 ohm source with two tones at 2.40 and 2.50 GHz. Each tone has the available power Pin = Vs²/(8R) of its open-circuit amplitude Vs. The deck runs a transient from the operating point at -40 dBm and another at -35 dBm per tone, with 8 ps steps, and writes two windows of 10 ns after 20 ns of settling. Each window holds a whole number of periods of both tones and of both IM3 products, at 2.30 and 2.60 GHz, so the FFT in `lagtune.measure` needs no window function and no tone leaks into another bin. The FFT takes the simulator's own points, and the run fails if ngspice left the deck's step inside a window. IIP3 = Pin + (P1 - P3)/2 for each IM3 product against the tone beside it, in the second window. The bench prints the least of the four figures, two products at two levels, as iip3_dbm.

The run fails when a tone or a product moves by more than 0.1 dB from one window to the next, because the bias has then not settled (review R6), or when the IM3 slope between the levels is not 3 within 0.3. The same deck runs .op, .ac and .noise at 2.45 GHz, and the post script computes the figure of merit G·IIP3·f/((F - 1)·P_DC) of equation 4.5.1 from that run, with G and F as ratios, IIP3 and P_DC in mW and f in GHz. `lagtune.measure` also has the bandwidth form of equation 4.7.2. The bench does not print it, since the specification has no row for it.

The architecture and review R6 asked for 50 ns windows, so that each IM3 product lies five bins from its tone. We use 10 ns, because in a coherent window a product needs no guard bins, and the drift that R6 feared is small here. `make twotone-study` ran the deck on 0bd093d against a 1 ps reference with two 50 ns windows after 60 ns, on the extracted netlist at tt_27 and ss_m40, together with a step of 8 ps and a settling time of 10 ns. The chosen deck lies within 0.02 dB of the reference and takes about a tenth of its time. The other two variants lie as close, so the figure does not hang on the step or the settling time. Since the bias servo the deck takes the study's coarse step of 8 ps, which lay within 0.006 dB of the reference, because each step of the larger extracted netlist takes about 2.6 times as long. At tt_27 and fast_slow_m40 the two steps gave IIP3 within 0.002 dB of each other on the servo's design point.

| variant | IIP3 at tt_27 | IIP3 at ss_m40 | run time at tt_27 |
|---|---|---|---|
| reference, 1 ps, two 50 ns windows after 60 ns | -6.241 dBm | -8.129 dBm | 671 s |
| chosen, 4 ps, two 10 ns windows after 20 ns | -6.223 dBm | -8.117 dBm | 64 s |

The study ran again on 9342899, on the design of the cold-corner repair and with the deck's 8 ps steps, and `doc/twotone_study.md` holds that run. The chosen deck lies within 0.004 dB of the reference at both corners and took about 5% of its time. The reference took 1769 s at tt_27 and 2428 s at ss_m40 with six runs at once. In the run before, on 90db6b5, it ran past signoff's 30 minutes a run at ss_m40, so the study now gives its bench 120 minutes.

| variant | IIP3 at tt_27 | IIP3 at ss_m40 | run time at tt_27 |
|---|---|---|---|
| reference, 1 ps, two 50 ns windows after 60 ns | -5.169 dBm | -5.909 dBm | 1769 s |
| chosen, 8 ps, two 10 ns windows after 20 ns | -5.173 dBm | -5.907 dBm | 97 s |

One corner of the twotone bench took 60 s of ngspice time on one core, and 71 s with the extraction, in a `signoff sim` run of tt_27 alone with `-j 1` on a clean clone of 0bd093d. On the servo's netlist a corner took 101 s at 8 ps in the CI run of d65c586. Thirty mismatch samples at one corner would then take about 25 minutes on two cores, and that does not fit beside the rest of CI, so the row iip3_3sigma runs outside it.

## Substrate-tie rings

The layout draws three rings of p+ active with contacts and Metal1 on VSS, following the conductive path to ground the substrate of section 3.4 of the dissertation. One runs around the whole block. A second runs around the Q1 row with its emitter resistors, in the gap between the row and the input caps, and joins the VSS column on Metal3. A third runs around Q2 and joins the second on Metal2. Every signal leaves the inner rings on Metal2 or above, so no Metal1 crosses them.

`make ring` runs `lagtune.ring` on `build/gds/lna.gds`, and CI runs it after the build. The check reads the GDS alone. It takes p+ active outside any n-well that holds contacts, so the npn13G2 PCell's own p+ ring, which has none, does not count (review R23). It finds every npn13G2 from the PCell's own text, and Q1 and Q2 from the connectivity of the metal stack, as the HBTs on the net labelled base and those on their collectors. Its limits are these.

| figure | limit | reason |
|---|---|---|
| largest gap between neighbouring contacts along a ring | at most 1.0 um | about three times the kit's least contact pitch of 0.34 um, so that a row thinned to every third contact fails |
| distance from any Q1 or Q2 instance to the nearest ring contact | at most 10 um | the grounded contacts of section 3.4 sit beside the active devices |

Every ring must be closed, every npn13G2 must lie inside a closed ring, and the ring contacts must reach VSS and no other net. The gap is measured along the ring's centre line, so the two rows of contacts that the generator draws across each ring count as one row.

In the CI run of 5a7e2f4 the check found three closed rings and no break. The largest contact gap was 0.485 um, at a corner of the block's ring. Every npn13G2 lay inside a closed ring, and the check found the ten instances of Q1 and the one of Q2. The farthest of them from a ring contact was Q2, at 1.32 um, and every ring contact was on VSS. The block's area stayed at 75298 um², since the inner rings fit in gaps that were already there.

The fault `tie_ring_removed` is a patch to the generator that draws no ring at all. signoff plants it, runs `make ring` on the copy and expects the check to print "no closed tie ring".

## Studies

The studies run outside CI, each from its own target, and live in `lagtune/studies/`.

| study | target | module | report |
|---|---|---|---|
| crossings | `make crossings` | `lagtune.studies.crossings` | `doc/crossings.md` |
| start-up | `make study` | `lagtune.studies.startup` | `doc/startup_study.md` |
| layout | `make layout-study` | `lagtune.studies.layout` | `doc/layout_study.md` |
| two-tone step and window | `make twotone-study` | `lagtune.studies.twotone` | `doc/twotone_study.md` |
| bias split | `make split` | `lagtune.studies.split` | `doc/bias_split.md` |

Every study that simulates goes through `lagtune.studies.runner`. It writes the study's configuration into the run folder where the study needs one of its own, calls `signoff sim` from the project's root with its output in `sim.log` and its runs in `sim/` of that folder, and reads the table back run by run. signoff leaves a row out of `values.csv` at every corner when one run of it fails, so the runner reads such a row at each corner from that corner's own run folder. A failed run is then reported at its corner alone, with the reason that signoff printed for it or the ngspice error in its log, and every other corner keeps its value. A missing `values.csv` or `sim.log`, a garbled table, and a figure that a run printed twice, not at all or not as a number give no value and never a pass. `tests/test_runner.py` holds this on a real `signoff sim` run of a deck that stops with an ngspice error at 125 C, kept in `tests/fixtures/runner/`. The layout study calls no `signoff sim`, and it shares only the runner's handling of processes and its copy of the tracked files.

The start-up study on the design point alone, `python -m lagtune.studies.startup build/study build/study/design.md --points design` on a clean clone of 90db6b5, gave a value in all 22 runs at the eleven corners in 7.2 minutes. startup_current was the row nearest its limit at every corner, at most 0.608% at fast_slow_m40. The reports in `doc/` that were written before the studies moved name the old modules, such as `lagtune.study`, in their first line.

## Layout study

`make layout-study` draws the layout with one size of `design/lna.toml` scaled by 0.5 or 1.5, and judges each drawing by DRC, LVS and `make ring`. The list in `lagtune.studies.layout` holds every size that the generator draws, 91 of them. It leaves out the 15 counts that round back to the design's value, so it runs the design point and 167 scaled points. Each point is built and judged in its own copy of the tracked files. signoff runs with `--only drc,lvs`, whose verdict is SIGNOFF PARTIAL, so the study reads each check from the point's `report.json`. A missing report, a crash or a time-out fails the point. The study is not part of CI.

Each point that is clean in DRC and LVS then runs the op bench at tt_27 on its extracted netlist, through `lagtune.studies.runner` in its own copy. The report gives the bias beside the checks, with its change from the design point's in percent. A run that fails or prints no single number for bias_ma fails the point, and its bias reads no value. The list marks each size by whether it keeps the bias sizes. A size keeps them when its part carries no DC current of the bias, as the capacitors, RF, RSTAB, RSENSE, RZERO and the start-up pull-up and injector do, and 57 points of the list are of that kind. The report gives the largest bias move among those points, which is how far the drawing alone moves the bias. A point took about a minute with its op run, so the whole list would take about 41 minutes on four workers. `doc/layout_study.md` holds the run on the design point of 93faf58, on three workers, which found 140 points clean, 27 refused and one failing. Q2 at two instances fails the op run, because the bench reads the bias at Q2, which extraction renumbers once it is drawn twice, and that point stays a listed miss. Among the 43 points that keep the bias sizes and gave a bias, the largest move is +3.03% at RSENSE 1.5 times as wide, then +1.66% at RZERO 1.5 times as long and +1.26% at CIN in three pieces, all against the 1% that the plan asks. We take them to be the extraction's ties of HBT terminals moving with the drawing, as the section on the bias repair explains, but have not shown it point by point.

The study found four faults of the generator, which are mended. With `[re] w` at 13 um, half of the design's, the mid strap's run to the Q2 emitter column fell onto the landing of RF's out end on Metal2 and Metal3, because the strap follows the top of the Q1 row, which moves with RE, and the landing does not. mid and out were then one net. The strap now keeps 1 um above the landing as well. At 39 um the Metal5 ground plane over the Q1 row stood 34 um tall and needed slits by rule Slt.c.M5, so it is now slotted like Metal4 once it passes 30 um. The TopMetal1 plane cannot be slotted that way without cutting RE grounds off from VSS, so the generator refuses RE wider than 40.67 um, and narrower than 12.31 um, where the plane would be under the least TopMetal1 width. CF or CIN shorter than the other capacitors left their top plates below the base strap, and a second COUT piece was joined to nothing. The capacitors now hang from one top edge, and neighbouring pieces are bridged on both plates.

Every shape that the generator draws records its net. `tests/test_layout.py` checks on that record that no two nets touch and that each net is one piece, at the design point and at the failing points above. The touch check fails at RE 13 um with the strap's repair taken out, and the one-piece check fails at the three capacitor points on the generator before their repair. The slits over the Q1 row are left to signoff's DRC in the study, and a test holds the two RE refusals. LVS stays with signoff, which the study runs.

## Wiring outside the extraction

signoff notes that Magic extracts no resistance in the wires to an npn13G2. The base and collector of every Q1 instance and of Q2 are therefore one node each in the extracted netlist, and this stays open in `signoff/pending` as `lagtune:pex:hbt_wiring`, a row that starts with 'tool:'. The emitter straps are extracted, with about 2.1 ohm from each Q1 emitter to its RE.

`lagtune.wiring` stands in for the missing part. It takes the straps and via arrays that the layout generator drew between each terminal and the node where extraction starts, and computes their resistance from the sheet and cut resistances of the SG13G2 Process Specification, sections 2.13 and 2.14. Its bench variant adds them in series to signoff's extracted netlist and runs the sp and noise benches again. The Q1 collectors see 6.8 to 14 ohm each at 27 C, because the mid strap carries the current of all ten instances, the Q1 bases 1.7 to 2.1 ohm, and the Q2 base 18 ohm. `doc/wiring.md` has the figure for each terminal and the runs.

| corner | S21 shift (dB) | NF shift (dB) | S11 shift (dB) |
|---|---|---|---|
| tt_27 | +0.008 | +0.025 | +0.147 |
| slow_fast_125, the worst corner for S21 and NF | +0.013 | +0.036 | +0.183 |
| ss_125, the worst corner for S11 | +0.013 | +0.038 | +0.119 |

NF moves by less than 0.04 dB at every corner, so the design point stands. S11 moves the most, and at ss_125 it comes to -10.67 dB against the -10 dB limit. The resistor at the Q2 base overstates its share, because the extracted netlist already puts that base at the mirror drain, 62.7 ohm of wire from CCAS.
## Simulation time

CI must end within 60 minutes on two cores, and the benches take most of it. Every ngspice run has one thread, so the time from the first file that signoff writes in a run folder to the last is the run's CPU time. `lagtune.timing` adds these up for each bench, and CI prints the table at its end. The table compares a CI run on a clean clone of cde666c with one of 7e3f8aa, each on two cores of its own (`taskset`) with an empty HOME, while other runs used the other cores of the machine.

| bench | runs | one run, cde666c (s) | one run, 7e3f8aa (s) | CPU minutes, cde666c | CPU minutes, 7e3f8aa |
|---|---|---|---|---|---|
| twotone | 11 | 113.4 | 123.4 | 20.8 | 22.6 |
| op | 101 | 7.7 | 7.5 | 13.0 | 12.7 |
| startup | 11 | 117.2 | 46.8 | 21.5 | 8.6 |
| band | 60 | 6.5 | 6.6 | 6.5 | 6.6 |
| supply_step | 11 | 30.1 | 32.0 | 5.5 | 5.9 |
| restart | 11 | 28.1 | 31.4 | 5.1 | 5.8 |
| noise | 41 | 7.3 | 7.7 | 5.0 | 5.2 |
| sp | 11 | 15.4 | 17.9 | 2.8 | 3.3 |
| loop | 11 | 15.9 | 16.2 | 2.9 | 3.0 |
| all | 268 | | | 83.2 | 73.6 |

The CI run of cde666c took 2,859 s, 2,774 s of them in signoff, and that of 7e3f8aa took 2,617 s, 2,506 s of them in signoff. The fault startup_removed adds 11 restart runs, 7.1 and 7.4 CPU minutes, which the table leaves out. Only the startup bench changed its solving, and the benches that did not change read up to 16% slower in the second run, which is the spread that the load of the other cores gave. So the repair takes about 13 CPU minutes off the startup bench and little else, and CI still takes about 44 minutes on two cores. The targets of the issue, 40 CPU minutes for the benches, 50 s for a twotone corner and 30 minutes for CI, were not reached. The attempts below each reached part of that and were taken out again.

The CI run of d84d3dc, which adds the row supply_settling and the fault rzero_shorted, took 2,890 s on two cores, 2,740 s of them in signoff, with 80.6 CPU minutes in the benches. supply_step read 40.1 s a run against 32.0 s. Its deck now writes the waveform for a post script, but the load of the other cores also moved twotone to 131.5 s a run with no change to its deck, and we have not split the two. The fault rzero_shorted builds and extracts a copy and runs the loop bench at the eleven corners, which the table leaves out like the other faults.

The CI run of c3c6618 took 2,982 s on two cores, with 83.3 CPU minutes of benches. That of 67661bf, after the cold-corner repair, took 2,199 s, 2,031 s of them in signoff, with 59.3 CPU minutes of benches, and a twotone run took 92.3 s against 136.3 s. No deck changed between the two. The design point did, and other runs used the other cores of the machine in both, so we have not split how much of the gain each gave, and the next CI run may take longer again. The CI run of 90db6b5, which moved the layout generator into a package and the studies onto one runner and changed no deck or drawn shape, took 2,538 s, 2,371 s of them in signoff, with 68.4 CPU minutes of benches and 112.4 s a twotone run, while a two-tone study used six other cores.

The CI run of 7bc0aa7, with design point C of the bias repair and the row inject_3sigma, took 4,366 s on two cores, with 121.6 CPU minutes of benches, while studies ran on the machine's other six cores. Every bench took 1.3 to 2.2 times as long a run as in the CI run of 90db6b5, twotone 200.6 s against 112.4 s, and op has 30 more runs, the samples of inject_3sigma. No deck changed between the two apart from the op bench's copy of RINJECT, so we take most of the rise to be the load of the other cores, which this run does not split from the design's own share. CI must therefore run on a machine whose other cores are quiet to stay within 60 minutes.

The operating points and the transients take the time. Every operating point first runs 500 plain Newton iterations, which failed in all 268 runs of a sign-off on cde666c, and gmin stepping then found the point at tt_27 in about 2,700 more. The transients of the startup, twotone, restart and supply_step benches take most of the rest. Both run slowly on the extracted netlist, whose VSS network fills in the matrix.

### Solvers

ngspice 45 uses Sparse 1.3 unless a run asks for KLU, which it has built in. KLU solved each Newton iteration of our netlist about three and a half times as fast as Sparse, but on the twotone deck of cde666c at tt_27 its operating point took 11,130 iterations against Sparse's 3,169, in the same time. It refuses .noise, and in a full run of 1f66acd it failed the operating point that the twotone bench's transient solves at ff_125, after gmin stepping, source stepping and optran. So only the startup ramps run on KLU. They start from zero with uic and solve no operating point on it.

| bench | solver | reason |
|---|---|---|
| startup | Sparse for the operating point, KLU for the ramps | the ramps solve no operating point |
| twotone, restart, supply_step | Sparse | each transient solves an operating point of its own |
| op, sp, band, noise, loop | Sparse | the operating point is most of the run |

The review's run with KLU throughout failed in two ways. At tt_m40 the startup deck's operating point did not converge and the deck went on with VCC at zero. That point is now solved on Sparse, and a failed point stops the run. supply_step at tt_27 read 0.078% against 0.00003% with Sparse. On the extraction of our own sign-off run of cde666c, supply_step with KLU throughout read 0.000028% at tt_27 against 0.000035% with Sparse, so the disagreement did not recur, and we have not traced it.

The comparison ran `signoff run signoff/lna.toml` on a clean clone of 7e3f8aa and on a copy of it with the `option klu` line of the startup deck taken out, and `python -m lagtune.compare` on the two spec folders. It compares every run folder, every corner and every mismatch sample, and holds each figure that the README quotes to half of the last digit quoted. No fault run uses the startup bench.

| figure | runs | largest difference | half the README's digit |
|---|---|---|---|
| startup.bias_error_pct | 11 | 0.0000019% | 0.00005% |
| startup.startup_pct | 11 | 0.0003% | 0.005% |
| twotone.iip3_dbm | 11 | 0.00096 dB | 0.005 dB |
| twotone.fom | 11 | 0.00018 per mW | 0.005 per mW |
| supply_step.step_error_pct | 11 | 0.0000058% | 0.00005% |
| restart.bias_error_pct | 11 | 0.0000011% | 0.00005% |
| sp.s21_db, band.s21_db, band.s11_db, noise.nf_db | 11 to 60 | 0.00001 dB | 0.005 dB |
| op.supply_ma, op.vce_max_v, sp.k_min, sp.delta_max, loop figures | 11 to 101 | 0.001 kHz of crossover, far less for the rest | 0.005 and less |

Every figure that the README quotes agreed. The benches on Sparse differ a little too, because the two runs extracted the layout apart and Magic wrote the netlist's lines in another order. Earlier runs on the layout of cde666c with KLU for the twotone and restart transients as well, made while choosing, agreed in the same way, and KLU failed only on the layout of 1f66acd.

### Operating points that fail

Every deck that solves an operating point of its own compares the solved VCC with its source and stops with an error and exit 1 when they differ or when no point was solved (review R27). The twotone deck also holds the drop across RL at the first point of each transient within 20% of its operating point's, since each transient solves its point anew. The sp, band and noise decks solve their point inside the analysis, and ngspice aborts the analysis with an error of its own when it fails. `tests/test_operating_point.py` runs each deck on a stand-in whose operating point has no solution.

### Attempts

| attempt | run | what it gave | why it was taken out |
|---|---|---|---|
| KLU for the twotone and restart transients as well | full runs of 1f66acd, one on KLU and one on Sparse, each with two cores of the machine | twotone 31.6 s a run against 57.4 s, restart 8.9 s against 23.9 s | KLU failed the operating point of the twotone transient at ff_125, and the deck stopped on its own check |
| `noopiter`, which skips the plain Newton iteration, with optran lines that start with 0 | CI of 07fddf6 on two cores | the operating point at tt_27 in 4.7 s against 7.7 s, and 50.9 CPU minutes of benches and 1,816 s of CI | in the crossings run of 07fddf6 the op bench found no operating point at ff_125 with VCC at 3.0 V, and with the plain Newton iteration in place the same deck found it |
| the VSS redraw GW below | full runs of 1f66acd | a twotone corner at tt_27 in about 95 s against 120 s | the startup bench stopped at ff_125 in both runs |

`signoff/lna.toml` says why `noopiter` is not set, and each deck says why it keeps its solver.

### The VSS network

signoff extracts every net with its resistance, and the VSS net, which is also the substrate, is reduced onto the places where devices meet it. On cde666c that network holds 1,433 resistors among 102 nodes, out of 1,701 resistors in the netlist, and 717 of them are above 1 Mohm. `python -m lagtune.network build/extracted/lna.spice VSS`, after `signoff extract signoff/lna.toml`, counts it and solves each node's resistance to the VSS port. `doc/vss_network.md` records every variant of the drawing that we tried, with its count. The count moves by a third when the block ring moves out by 0.1 um, so only the mean over such moves says much, and drawings in which fewer bias-row tracks meet the block ring came out near 1,000 against about 1,280. One of them, with 1,059 resistors among 96 nodes, took a twotone corner at tt_27 from about 120 s to about 95 s. But in both full runs of that layout the startup bench stopped at ff_125, 27.9 us into its 100 us ramp, with "Timestep too small" at an instance of QA, so the block keeps the layout of cde666c. A second round found that the time of the operating point moves by up to a factor of two between two extractions of one layout, with the lines of the netlist in another order, and that no variant gained more than that spread. Joining every VSS node to the port in an edited copy of the netlist of 1f66acd, only as a probe, cut the fill-in from 9,815 to 3,131 entries and a cut twotone run from 8.3 to 3.4 s, so the network still costs about half of the time.

### Rows still to come

We timed cut copies of the twotone deck at fast_slow_m40, the worst IIP3 corner, with `signoff sim` on 7e3f8aa, two runs at once on two cores while other runs used the rest. The 30 samples of iip3_3sigma, which now run outside CI with the whole deck, could run on one level and one window, with the slope and drift checks kept on the nominal runs, so that copy holds the operating point and one transient of 10 ns after 20 ns of settling, and no .ac or .noise. The HD3 copy holds one tone and a window of 20 ns after 20 ns. The compression sweep is an estimate, eight levels in one deck, each a transient like the sample's with an operating point of its own.

| row | runs | one run | CPU minutes |
|---|---|---|---|
| iip3_3sigma, 30 samples at one corner | 30 | 52 s, timed | 26 |
| HD3 cross-check at every corner | 11 | 64 s, timed | 12 |
| compression sweep at every corner | 11 | about 6 minutes, estimated from eight levels of 45 s | about 66 |

With today's 74 CPU minutes these would come to about 178, or some 90 minutes of CI on two cores, against 60. They fit only with transients that solve no operating point of their own on Sparse, fewer levels and corners, or a faster operating point, and the rows that bring them must settle which.

## Files

| path | what it holds |
|---|---|
| `design/lna.toml` | the design point |
| `characterisation/npn13G2.csv` | the npn13G2 sweep at the nine corners, written by `lagtune.device` |
| `lagtune/` | the design-point reader, circuit, netlist writer, probe lists, tie-ring check, device characterisation and optimum search, wiring estimate, the benches' post-processing in `measure.py`, the two-pole model of the servo in `servo.py`, the linear model of the bias per corner in `bias.py`, the estimate with Q2's collector tied at RL in `tie.py`, the servo's loop-break bench in `loop.py`, the size of one extracted net's resistor network in `network.py`, the bench times in `timing.py` and the comparison of two runs in `compare.py` |
| `lagtune/layout/` | the layout generator, `python -m lagtune.layout`, in the order of its steps: `geometry.py` (grid, layers, boxes), `variants.py` (size checks and the KLayout pin pass), `footprints.py` (how each device is reached), `placement.py` (device order and rows), `routing.py` (via stacks, channels, tracks and spines), `rings.py` (tie rings), `core.py`, `block.py`, `input_stage.py` and `output_stage.py` (the RF block), `floorplan.py` (the bias rows around the block) and `writer.py` (the wiring GDS and the KLayout assembly pass) |
| `lagtune/klayout/` | the two scripts that KLayout runs, the pin pass and the assembly |
| `lagtune/studies/` | the studies outside CI and `runner.py`, which runs `signoff sim` for them and reads its table back |
| `benches/` | ngspice decks that signoff runs on the extracted netlist: op, sp, band, noise, startup, restart, supply_step, twotone |
| `signoff/lna.toml` | the sign-off configuration, which includes the specification `signoff/lna.limits.toml` |
| `signoff/crossings.toml` | the crossings study, run by `make crossings` |
| `signoff/iip3_3sigma.toml` | the row iip3_3sigma, run by `make iip3-3sigma` |
| `doc/crossings.md` | the report of the last crossings run, written by `lagtune.studies.crossings` |
| `doc/startup_study.md` | the report of the last start-up study, written by `lagtune.studies.startup` |
| `doc/layout_study.md` | the report of the last layout study, written by `lagtune.studies.layout` |
| `doc/wiring.md` | the wiring estimate and its shift of S21, NF and S11, written by `lagtune.wiring` |
| `doc/twotone_study.md` | the step and window study of the twotone bench, written by `lagtune.studies.twotone` |
| `doc/bias_split.md` | the bias spread of the schematic by source, written by `lagtune.studies.split` |
| `doc/vss_network.md` | the study of the extracted VSS network and the variants of its drawing |
| `signoff/pending` | every row not yet met and every part not yet built |
| `doc/design_review.rst` | how each finding of the plan's review is answered |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
