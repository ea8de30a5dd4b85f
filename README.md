# lagtune

lagtune sizes, draws and signs off HBT low-noise amplifiers on IHP SG13G2, following the method of Alvarado, Micro and Millimeter Wave Circuit Design in Silicon, section 3.3.2. Its first block is `lna`, a wideband inductorless LNA for a 2.4 GHz receiver, built from a committed design point into a netlist, a layout and a sign-off run.

## The block

`lna` is a resistive shunt-feedback cascode from a 3.3 V supply. Ten npn13G2 instances of two emitters form the input device Q1, each with its own emitter resistor. Q2 is the cascode, RL the load and RF with CF the feedback. MIM capacitors block DC at both ports, with their bottom plates away from the base of Q1. A resistor of about 4 kohm from RFOUT to ground keeps the block unconditionally stable below the band, where the feedback through CF turns capacitive.

The bias comes from a ΔVBE core of npn13G2 devices closed by an sg13_hv_pmos mirror, with sg13_hv_nmos cascodes that keep every HBT under 1.5 V. Its resistor is an rppd in series with an rsil, whose temperature coefficient of about 3100 ppm/K flattens the current over temperature. This trades some S21 at 125 C for current at -40 C, where IIP3 is lowest, and keeps the supply current at ff_125 well under its limit. The architecture lists rppd for the bias cell, so the rsil is a departure from it, and one netlist test that holds the block to the architecture's device table is a listed miss for that reason.

The mirror feeds a reference device QR, which sets the current of Q1 through an isolation resistor RB with base-current compensation, and a stack of two VBE plus a resistor that biases the base of Q2. A pull-up, a sense device and an injector form the start-up path. The sense device holds the injector off once the core runs.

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

`make crossings` runs the study of crossed corners described below. It is not part of CI.

## Corners

The specification's nine corners move the MOS, HBT, resistor and MIM models together. `signoff/lna.toml` adds two project corners where the models move apart, taken from the crossings study, and CI judges every row at all eleven.

| corner | MOS | HBT | res, cap | T (C) | kept because |
|---|---|---|---|---|---|
| slow_fast_125 | ss | wcs | bcs | 125 | it gives the least S21 and the highest NF of all cases |
| fast_slow_m40 | ff | bcs | wcs | -40 | it gives the least K and the greatest \|Δ\|, and the most gain at a low current, where IIP3 is expected to be least |

The study runs outside CI. `make crossings` runs `signoff sim` with the op, sp and noise benches at every corner of `signoff/crossings.toml`, which includes `signoff/lna.toml` and adds the crossings and the supply cases. `lagtune.crossings` then writes `doc/crossings.md` from signoff's table of values. The crossings are slow transistors against fast passives and the reverse, and slow HBT against fast MOS and the reverse, each at -40, 27 and 125 C, and the MOS corners sf and fs at -40 and 125 C. The report lists every miss of a binding row, every missing value, and every crossing that is worse for a binding row than all the sign-off corners, and the target fails on any of them. The run recorded in `doc/crossings.md` found none.

The supply is not a range of the specification, which holds VCC at 3.3 V. The supply cases at 3.0 and 3.6 V, at ss_m40, ss_125 and ff_125, are therefore printed and bind nothing. In the recorded run they held every row. The highest VCE was 1.39 V, at ss_m40 with 3.6 V.

## Results

The figures below come from `.ci/run` on a clean clone of commit 5f565aa, restricted to two cores with `taskset -c 0,1`, on the extracted netlist with `parasitics = "rc"`. There `signoff run signoff/lna.toml` took 568 s and the whole CI run 640 s. After any run the same figures are in `build/signoff/lna/spec/table.md` and `values.csv` beside it.

| row | limit | tt_27 | worst | at |
|---|---|---|---|---|
| s21 | at least 12 dB | 13.76 | 12.41 | slow_fast_125 |
| nf | at most 3.5 dB | 2.23 | 3.25 | slow_fast_125 |
| s11 | at most -10 dB | -15.3 | -10.8 | ss_125 |
| iip3 | at least -8 dBm | not measured | not measured | no twotone bench yet |
| supply | at most 10 mA | 6.41 | 8.32 | ff_125 |
| vce | at most 1.5 V | 0.99 | 1.09 | ss_m40 |

The project's own rows in `signoff/lna.toml` came out as follows in the same run.

| row | limit | worst | at |
|---|---|---|---|
| startup, bias after a held state | at most 2% | 0.0005% | ff_m40 |
| startup_ramp, bias after a 1 us and a 100 us ramp | at most 2% | 0.005% | ff_m40 |
| startup_current | at most 1% | 0.61% | fast_slow_m40 |
| stability_k, K from 10 MHz to 200 GHz | at least 1 | 1.026 | fast_slow_m40 |
| stability_delta | at most 1 | 0.976 | fast_slow_m40 |
| vce_3sigma | at most 1.5 V | 1.23 V | ss_m40 |
| supply_3sigma | at most 10 mA | 10.03 mA | ff_125, open |

DRC, LVS, extraction and the lock comparison pass, and the planted faults bc_short, metal_spacing and startup_removed fail their checks. The run ends in SIGNOFF OPEN, which is not a sign-off. The rows behind that are the missing twotone bench and supply_3sigma, listed with their reasons in `signoff/pending` together with the stretch rows, a ramp fault that cannot catch reliably, and the parts of the plan that are not built yet.

The startup bench also prints vce_q2_peak_v. Q2 sees about 3.3 V for the first microseconds of a ramp, before the cascode bias is up. Its base is then near ground, so the junction that must hold is collector to base (vbc_max of 5.1 V in the model), not the open-base collector-emitter rating.

The schematic and the layout differ in one planned way. The emitter strap and ground return of each Q1 instance add about 2.8 ohm in the extracted netlist, so RE is drawn 2.8 ohm short and the schematic alone runs about 10% hotter than the layout.

## Files

| path | what it holds |
|---|---|
| `design/lna.toml` | the design point |
| `lagtune/` | the design-point reader, circuit, netlist writer, probe lists, layout generator and crossings report |
| `benches/` | ngspice decks that signoff runs on the extracted netlist: op, sp, noise, startup, restart |
| `signoff/lna.toml` | the sign-off configuration, which includes the specification `signoff/lna.limits.toml` |
| `signoff/crossings.toml` | the crossings study, run by `make crossings` |
| `doc/crossings.md` | the report of the last crossings run, written by `lagtune.crossings` |
| `signoff/pending` | every row not yet met and every part not yet built |
| `doc/design_review.rst` | how each finding of the plan's review is answered |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
