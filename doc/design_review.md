# Design review answers

The plan's review (`design-review.md` in the shared folder) found eighteen faults, R1 to R18. Each row below names the test or run in this repository that answers it, or the row of `signoff/pending` that holds it until its part is built. A second review of the plan added three cases, C1 to C3, which follow the table.

## R1 to R18

| id | finding | answered by |
|---|---|---|
| R1 | a 50 ohm noise match breaks the supply row | held by `lagtune:sizing` until the sizer exists. The hand point runs Q1 at the current budget and does not chase 50 ohm. |
| R2 | the router had no pin geometry | `tests/test_layout.py` checks that every wire end lies on a pin of its own layer. LVS in `signoff run signoff/lna.toml`. MIM splits are pieces in `design/lna.toml`. |
| R3 | `make` regenerated the design point | `tests/test_make.py` checks that `make` leaves `design/lna.toml` unchanged. Every size fault has `build = "make"`. |
| R4 | the noise source was not at 290 K | `benches/noise.sp` uses a noiseless source and load. `tests/test_noise_method.py` runs that deck on a series resistor at -40, 27 and 125 C. |
| R5 | the rppd PCell clamps a halved RF silently | `lagtune.design` and `lagtune.layout` refuse any size under a PCell minimum, and RF must be at least 1.0 um wide. `tests/test_layout.py` refuses a resistor at 0.49 um. |
| R6 | the two-tone window sat beside the tones | held by `lna:spec:iip3` until the twotone bench exists. |
| R7 | power-up was never simulated | `benches/startup.sp` (1 us and 100 us ramps) with the rows startup_ramp and startup_current, and `benches/restart.sp` (held state, see C3) with the row startup. The fault startup_removed takes the injector out and must fail the row startup. |
| R8 | the noise budget did not close at 1 GHz | `benches/noise.sp` prints nf_1g_db and nf_4g_db at every corner. The hand estimate is held by `lagtune:estimate`. |
| R9 | the IIP3 margin was about zero | held by `lna:spec:iip3`. |
| R10 | the current ceiling left 0.2 mA at fast 125 C | the supply row on the extracted netlist at ff_125 with the real bias cell, and the supply_3sigma row. |
| R11 | headroom was worked at the wrong drop | the op bench prints vce_q1_v and vce_q2_v at every corner, and the vce and vce_3sigma rows bound them. |
| R12 | CI was sized by guess | the README gives the time of the sign-off run and of the CI run that made its figures. |
| R13 | the op bench summed Q1 by instance name | `lagtune.probes` writes the probe list from the design point. `tests/test_probes.py` changes K1 and checks the sum. |
| R14 | twotone needs F and P_DC from other benches | held by `lna:spec:fom`. |
| R15 | an HD3 known answer with flat gain | held by `lagtune:hd3`. |
| R16 | the ring check may crash on an empty layer | held by `lagtune:ring`. |
| R17 | a single tone in a 10 ns window is not coherent | held by `lagtune:hd3`. |
| R18 | MIM bottom plates at the base, no wiring resistance | `lagtune.circuit` puts the bottom plate (MINUS) of CIN on RFIN and that of CF on the RF side. The cell is extracted with `parasitics = "rc"`. The emitter degeneration is drawn as rppd per Q1 instance, since signoff gives npn13G2 wiring no resistance. |

## Second review

**C1. Mismatch against the binding rows.** This case held. The kit gives every npn13G2 instance an area spread of 10% (one sigma), whatever its Nx. With two Q1 instances and one reference device the bias spread was 11.6% (sigma over mean) in a schematic run at tt_27. Q1 is now ten instances of Nx = 2, each with its own emitter resistor, the reference QR has a matching emitter resistor, and the ΔVBE pair is four instances a side. The spread is 6 to 8% on the extracted netlist, and most of what remains comes from QR, which is one device. The project rows vce_3sigma (ss_m40) and supply_3sigma (ff_125) hold those rows at mean plus three sigma of 30 samples. vce_3sigma is met. supply_3sigma misses by a few hundredths of a milliampere and is open in `signoff/pending`, because taking the current down far enough would cost S21 and S11 margin at ss_125. The IIP3 row at three sigma waits for the twotone bench and is held by `lagtune:iip3_3sigma`.

**C2. Conditional stability.** This case held. The shunt feedback through CF turns capacitive below the RF-CF corner, and with the high-impedance bias at the base the core then has K near 0.2 at 10 MHz at every corner. The series DC blocks cannot mend this, because a lossless embedding does not change whether a two-port is unconditionally stable. We added an rppd of about 4 kohm from RFOUT to VSS (RSTAB), which is lossy where the DC block isolates the output and costs less than 0.1 dB of S21 in band. The sp bench now sweeps from 10 MHz to 200 GHz, and the project rows stability_k (K at least 1) and stability_delta (|Δ| at most 1) bind at every corner.

**C3. A start-up that the ramp itself provides.** The ramp did not start our core on its own at 27 C. With the injector taken out, a schematic run at tt_27 left the bias 100% low after both ramps. At the 125 C corners, though, the core then starts from leakage some tens to hundreds of microseconds into a ramp, and ngspice stops on that turn-on edge in some runs. The ramp row therefore cannot catch a missing injector reliably. As the case suggests, `benches/restart.sp` starts with VCC up, the mirror gate at VCC and every HBT base at zero, and requires the bias to come back within 2%. That is the row startup, and the fault startup_removed is judged on it. The ramps keep their own row, startup_ramp. The ramp fault is listed in `signoff/pending` as `lagtune:fault:startup_removed_ramp`.
