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

## Results

RESULTS

## Files

| path | what it holds |
|---|---|
| `design/lna.toml` | the design point |
| `lagtune/` | the design-point reader, circuit, netlist writer, probe lists and layout generator |
| `benches/` | ngspice decks that signoff runs on the extracted netlist: op, sp, noise, startup, restart |
| `signoff/lna.toml` | the sign-off configuration, which includes the specification `signoff/lna.limits.toml` |
| `signoff/pending` | every row not yet met and every part not yet built |
| `doc/design_review.md` | how each finding of the plan's review is answered |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
