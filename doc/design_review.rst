=====================
Design review answers
=====================

The plan's review (``design-review.md`` in the shared folder) found R1 to R18 in a first round, R19 to R24 in a second, R25 to R27 in a third, on the bias servo, and R28 to R30 in a fourth, on the cold-corner repair.
Each row below names the test or run in this repository that answers it, or the row of ``signoff/pending`` that holds it until its part is built.
Another review of the plan added three cases, C1 to C3, which follow the tables in their own section.
Two more cases, C4 and C5, came from a random draw of sizes and from a note of the sign-off run.
C6 came from the review of the first block, the mismatch case that R19 to R21 work through.
C7 came from a random draw of sizes at the third review.
C8 is the IIP3 miss at the cold corners that the nominal runs showed after C6.

First round, R1 to R18
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - id
     - finding
     - answered by
   * - R1
     - a 50 ohm noise match breaks the supply row
     - Held by ``lagtune:sizing`` until the sizer exists.
       The hand point runs Q1 at the current budget and does not chase 50 ohm.
       For the first half, ``tests/test_device.py::test_the_optimum_source_resistance_at_the_first_design_point`` reads the characterisation at Q1's current in the first design point and requires its optimum source resistance to lie within the review's 130 to 280 ohm. It is 243 ohm.
   * - R2
     - the router had no pin geometry
     - ``tests/test_layout.py`` checks that every wire end lies on a pin of its own layer.
       LVS runs in ``signoff run signoff/lna.toml``.
       MIM splits are pieces in ``design/lna.toml``.
   * - R3
     - ``make`` regenerated the design point
     - ``tests/test_make.py`` checks that ``make`` leaves ``design/lna.toml`` unchanged.
       Every size fault has ``build = "make"``.
   * - R4
     - the noise source was not at 290 K
     - ``benches/noise.sp`` uses a noiseless source and load.
       ``tests/test_noise_method.py`` runs that deck on a series resistor at -40, 27 and 125 C.
   * - R5
     - the rppd PCell clamps a halved RF silently
     - ``lagtune.design`` and ``lagtune.layout`` refuse any size under a PCell minimum, and RF must be at least 1.0 um wide.
       ``tests/test_layout.py`` checks that a resistor at 0.49 um is refused.
   * - R6
     - the two-tone window sat beside the tones
     - ``benches/twotone.sp`` measures two windows in a row after the tones have settled, and ``lagtune.measure`` fails the run when a tone or an IM3 product moves by more than 0.1 dB between them.
       ``tests/test_measure.py`` runs a cubic deck whose gain still drifts and checks that it is refused.
       The windows are 10 ns, not 50 ns, because each holds a whole number of periods of both tones and both products, so no tone leaks into the bin beside it.
       ``make twotone-study`` compares the deck with a 1 ps run with two 50 ns windows after 60 ns, and ``doc/twotone_study.md`` records the result.
       The time constant that the sizer prints is held by ``lagtune:sizing``.
   * - R7
     - power-up was never simulated
     - ``benches/startup.sp`` (1 us and 100 us ramps) with the rows ``startup_ramp`` and ``startup_current``,
       and ``benches/restart.sp`` (held state, see C3) with the row ``startup``.
       The fault ``startup_removed`` takes the injector out and must fail the row ``startup``.
   * - R8
     - the noise budget did not close at 1 GHz
     - ``benches/noise.sp`` prints ``nf_1g_db`` and ``nf_4g_db`` at every corner.
       The hand estimate is held by ``lagtune:estimate``.
   * - R9
     - the IIP3 margin was about zero
     - The ``iip3`` row runs the twotone bench at every corner on the extracted netlist.
       Since the cold-corner repair of case C8 it is met at every corner, with -6.85 dBm at fast_slow_m40 the least.
       The row ``iip3_3sigma`` in ``signoff/iip3_3sigma.toml`` holds it at three sigma of 30 samples there, outside CI.
   * - R10
     - the current ceiling left 0.2 mA at fast 125 C
     - The ``supply`` row on the extracted netlist at ff_125 with the real bias cell, and the ``supply_3sigma`` row.
   * - R11
     - headroom was worked at the wrong drop
     - The op bench prints ``vce_q1_v`` and ``vce_q2_v`` at every corner, and the ``vce`` and ``vce_3sigma`` rows bound them.
   * - R12
     - CI was sized by guess
     - The README gives the time of the sign-off run and of the CI run that made its figures, and the time of one twotone corner on one core.
   * - R13
     - the op bench summed Q1 by instance name
     - ``lagtune.probes`` writes the probe list from the design point.
       ``tests/test_probes.py`` changes K1 and checks the sum.
   * - R14
     - twotone needs F and P_DC from other benches
     - ``benches/twotone.sp`` runs its own .op, .ac and .noise at 2.45 GHz, and ``lagtune.measure`` prints fom from the same run.
       ``tests/test_measure.py`` checks the figure of merit against Table 4-2, and against its formula at one point.
   * - R15
     - an HD3 known answer with flat gain
     - Held by ``lagtune:hd3``.
   * - R16
     - the ring check may crash on an empty layer
     - ``lagtune.ring`` stops with a clear error and a non-zero exit on a layout without p+ active or without contacts, on a missing file and on a GDS it cannot read.
       ``tests/test_ring.py`` has a case for each: ``test_a_layout_with_no_p_plus_active_stops``, ``test_a_layout_with_no_contact_layer_stops``, ``test_a_missing_layout_stops`` and ``test_a_garbled_layout_stops``.
   * - R17
     - a single tone in a 10 ns window is not coherent
     - Held by ``lagtune:hd3``.
   * - R18
     - MIM bottom plates at the base, no wiring resistance
     - ``lagtune.circuit`` puts the bottom plate (MINUS) of CIN on RFIN and that of CF on the RF side.
       The cell is extracted with ``parasitics = "rc"``.
       The emitter degeneration is drawn as rppd per Q1 instance, since signoff gives npn13G2 wiring no resistance.
       ``lagtune.wiring`` estimates the wiring that extraction leaves out (case C5).

Second round, R19 to R24
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - id
     - finding
     - answered by
   * - R19
     - the bias spread has a share from the ΔVBE pair that neither more reference instances nor a servo removes
     - ``make split`` (``doc/bias_split.md``) splits the schematic's spread by source, one part ideal at a time.
       The pair is twelve instances a side, and the servo of case C6 takes QR and Q1 out of the bias.
       ``tests/test_netlist.py::test_a_netlist_with_one_pair_instance_is_refused_for_a_point_that_asks_for_more``
       holds the written netlist to the instance counts of the reference, Q1 and the pair in the design point, with a case of its own.
       The stretch row ``bias_mismatch`` reads the spread at tt_27 in CI.
   * - R20
     - a bias loop that crosses over below 10 MHz is seen by no bench
     - The servo of case C6 is such a loop.
       ``lagtune.loop`` breaks it at the gate of its sensing input and runs .ac from 1 kHz, and the project row ``phase_margin`` requires 45 degrees at every corner.
       The row ``supply_step`` holds the bias 5 to 10 us after VCC steps by 100 mV.
       CCOMP and RZERO, the compensation parts, are among the sizes of the start-up study, ``lagtune.studies.startup``.
       ``tests/test_loop.py`` checks the margin against the closed form of a two-pole loop, and ``tests/test_supply_step.py`` the step figures against a single lag.
   * - R21
     - the S21 three-sigma row fails at the worst crossing
     - The project rows ``s21_3sigma`` and ``nf_3sigma`` at ``slow_fast_125`` and ``s11_3sigma`` at ss_125, each of 30 samples.
       The servo holds the same current at slow_fast_125 as at ff_125, since the transistor corner no longer sets it, so the nominal S21 at slow_fast_125 rose while ``supply_3sigma`` still holds at ff_125.
       The wiring that extraction leaves out moved S21 there by 0.013 dB in ``doc/wiring.md``, on the design point before the servo.
   * - R22
     - the cold crossing is the worst case for K and probably for IIP3
     - The crossings study.
       Fast transistors against slow passives at -40 C is now the project corner ``fast_slow_m40`` in ``signoff/lna.toml``, so CI judges every row there.
       In the study it gave the least K of all cases, 1.026 against 1.055 at ff_m40, and the greatest \|Δ|, 0.9758 against 0.9754 at ss_m40.
       The twotone bench runs there in CI, and it is the corner with the least IIP3.
       The three-sigma IIP3 row runs there outside CI and is listed as ``lagtune:iip3_3sigma``.
       Slow transistors against fast passives at 125 C, now the project corner ``slow_fast_125``, gave the least S21, 12.41 dB against 12.49 dB at ss_125,
       and the highest NF, 3.25 dB against 3.15 dB at ss_125.
       These figures come from the crossings run recorded in ``doc/crossings.md``.
   * - R23
     - the npn13G2 PCell draws its own p+ ring without contacts, which would pass a ring check that counts any p+
     - ``lagtune.ring`` counts only p+ active that holds contacts, and checks that the ring's Metal1 is on VSS.
       ``tests/test_ring.py::test_a_real_npn13g2_without_a_tie_fails_closure`` copies the kit's PCell from the built layout, with no tie around it, and the check finds no closed ring.
       The fault ``tie_ring_removed`` in ``signoff/lna.toml`` draws no ring and must fail ``make ring``.
   * - R24
     - a crossing study that edits signoff's decks repeats its runner
     - ``signoff/crossings.toml``, a second sign-off configuration that includes ``signoff/lna.toml`` and lists the crossings as corners.
       ``make crossings`` runs ``lagtune.studies.crossings``, which calls ``signoff sim`` on the op, sp, noise, twotone and loop benches at every corner
       and writes the report ``doc/crossings.md`` from the table that signoff leaves.
       The studies' runner, ``lagtune.studies.runner``, only calls ``signoff sim`` and reads what it wrote, and it edits no deck.

Third round, R25 to R27
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - id
     - finding
     - answered by
   * - R25
     - CI has no room for the rows still to come
     - The README's section on simulation time, with the CPU time of every bench from a CI run before and after on two cores, which ``lagtune.timing`` reads from signoff's run folders and CI prints at its end.
       Operating points skip the plain Newton iteration, which failed in every run before gmin stepping found the point.
       The ramps of the startup bench run on KLU, and ``lagtune.compare`` holds that run to one on Sparse, run by run, at the digits that the README gives.
       KLU failed an operating point of the twotone bench at ff_125, so every other bench stays on Sparse.
       ``lagtune.network`` counts the extracted VSS network, and ``doc/vss_network.md`` records every variant of its drawing that was tried.
       None is drawn, because the count follows small moves of the drawing more than any variant, and the one kept for a while made the startup bench stop at ff_125.
       The CI run of 7e3f8aa on two cores took 2,617 s against 2,859 s for cde666c, with 73.6 CPU minutes of benches against 83.2, so R25 is answered only in part, and the README records each attempt that went further and why it was taken out.
       The README times a twotone deck cut to one level and one window at fast_slow_m40 for the 30 samples of ``iip3_3sigma``, which the IIP3 repair adds, and estimates the HD3 and compression benches.
       ``tests/test_timing.py``, ``tests/test_compare.py`` and ``tests/test_network.py`` hold the three scripts to hand figures and refuse missing and garbled inputs.
   * - R26
     - the supply-step row cannot catch a poorly damped servo
     - The row ``supply_settling`` holds the bias within 0.5% from 2 to 4 us after the supply step, where ``lagtune.servo``, the two-pole model, puts 15% of the step for a loop of 28 degrees crossing over at 541 kHz.
       On the extracted netlist at fast_slow_m40 the design point reads 0.128%, and a copy with RZERO shorted, at 27.3 degrees, reads 1.65%, while ``supply_step`` passes it at 0.387%.
       ``tests/test_supply_step.py`` runs the figure on waveforms of the model at 72 and 28 degrees, on decays just either side of the limit, on a missing, garbled, short or coarse waveform and on bad settings, and checks the deck against a stand-in with one known lag.
       The fault ``rzero_shorted`` in ``signoff/lna.toml`` was caught by ``spec:phase_margin`` in our sign-off run of b563ce0, at 27.3 degrees.
   * - R27
     - a deck goes on after its operating point fails
     - Every deck that solves an operating point of its own, the op, twotone, restart, startup and supply_step benches and the deck that ``lagtune.loop`` writes, compares the solved VCC with the source's value and stops with an error and exit 1 when they differ or when no point was solved.
       The twotone deck also holds the drop across RL at the first point of each transient within 20% of the operating point's, since each transient solves its point anew.
       The sp, band and noise decks solve their point inside the analysis on Sparse, and ngspice then aborts the analysis with an error of its own.
       ``tests/test_operating_point.py`` runs every deck on a stand-in whose operating point has no solution and requires the error, and checks that a solved point that does not hold the supply fails as well.
       ``tests/test_loop.py::test_an_unsolvable_operating_point_fails_the_command`` does the same for ``lagtune.loop``.

Fourth round, R28 to R30
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - id
     - finding
     - answered by
   * - R28
     - the bias follows the ratio of rhigh to rppd, which no corner can move
     - The bias repair sets the servo's reference with RSET and a VBE multiplier of rppd alone, and the PTAT resistors and RL are rppd, so the bias follows 1/rsh_rppd and no other sheet, as the README's section on the bias repair explains.
       ``signoff/crossings.toml`` crosses each of rppd, rhigh and rsil against the other two at fast_slow_m40, ff_125 and slow_fast_125, through the corners' ``params``, and ``tests/test_crossings.py`` holds the override on a real ``signoff sim`` run and refuses an unknown sheet or a garbled value.
       Since every resistor of the block is now rppd, those crossings equal sign-off corners for its netlist, and an op run on the extracted netlist of 49a6a8e gave each rhigh or rsil crossing the bias of its corner to the last digit.
       The crossings study as a whole has not been run on the repair, and ``signoff/pending`` holds that.
       ``lagtune.bias`` is the linear model of the bias per corner, and ``tests/test_bias.py`` holds it to a hand calculation and to that op run.
       IIP3 is -6.70 dBm at fast_slow_m40, its worst corner, on the design point of 93faf58, and the command of ``make iip3-3sigma`` gave -7.06 dBm there at three sigma of 30 samples.
   * - R29
     - the servo's injector nearly cuts off at ff_125
     - The op bench prints the injector's current as ``inject_ua``, which ``tests/test_probes.py`` holds to the drawn resistance of RINJECT.
       The row ``inject_3sigma`` in ``signoff/lna.toml`` holds it at three sigma of 30 samples at fast_slow_m40, where it is least, to a third of its current at tt_27.
       On 70c4eed, with the design point of 2195003, the row would fail at ff_125, where the mean less three sigma of 30 samples was 4.1 uA against 50 uA, and on the design point of 93faf58 it is 87.5 uA at fast_slow_m40.
       The mirror now gives QR two fixed units instead of three, so the injector carries about 138 uA at ff_125 instead of 52 uA.
   * - R30
     - a change to the layout of an unrelated part moves the bias
     - Each QB instance has its own PTAT resistor beside it, so the route of net qbe carries little of the unit.
       On 70c4eed CIN in three pieces lowered the bias at tt_27 by 4.2%, on 49a6a8e it raised it by 0.21%, and on 93faf58 by 1.3%.
       ``make layout-study`` prints each point's bias at tt_27 from the op bench on its extraction, with its move from the design point, and marks the sizes that keep the bias sizes. Its run on 93faf58 in ``doc/layout_study.md`` moved the bias by up to 3.03% among those points, at RSENSE 1.5 times as wide, against the 1% that the plan asks, and ``signoff/pending`` holds that.
       The schematic is still 11.6% above the extraction at tt_27, against 22% before, mostly because the extraction ties Q2's collector at RSENSE's end of net out.
       ``lagtune.tie`` moves that tie to RL's end, where the schematic lies 3.6% above, and ``tests/test_tie.py`` holds it to a hand calculation.
       ``signoff/pending`` holds the gap with the three attempts of the README.

Review cases C1 to C8
---------------------

**C1. Mismatch against the binding rows.**
This case held.
The kit gives every npn13G2 instance an area spread of 10% (one sigma), whatever its Nx.
With two Q1 instances and one reference device the bias spread was 11.6% (sigma over mean) in a schematic run at tt_27.
Q1 is now ten instances of Nx = 2, each with its own emitter resistor, the reference QR has a matching emitter resistor, and the ΔVBE pair is four instances a side.
The spread was then 6 to 8% on the extracted netlist, and most of it came from QR, which is one device.
The project rows ``vce_3sigma`` (ss_m40) and ``supply_3sigma`` (ff_125) hold those rows at mean plus three sigma of 30 samples.
Both are met since the servo of case C6, which took the spread to about 2.3%.
The IIP3 row at three sigma, ``iip3_3sigma``, runs outside CI by ``make iip3-3sigma`` and is listed as ``lagtune:iip3_3sigma``.

**C2. Conditional stability.**
This case held.
The shunt feedback through CF turns capacitive below the RF-CF corner, and with the high-impedance bias at the base the core then has K near 0.2 at 10 MHz at every corner.
The series DC blocks cannot mend this, because a lossless embedding does not change whether a two-port is unconditionally stable.
We added an rppd of about 4 kohm from RFOUT to VSS (RSTAB), which is lossy where the DC block isolates the output and costs less than 0.1 dB of S21 in band.
The sp bench now sweeps from 10 MHz to 200 GHz, and the project rows ``stability_k`` (K at least 1) and ``stability_delta`` (\|Δ| at most 1) bind at every corner.

**C3. A start-up that the ramp itself provides.**
The ramp did not start our core on its own at 27 C.
With the injector taken out, a schematic run at tt_27 left the bias 100% low after both ramps.
At the 125 C corners, though, the core then starts from leakage some tens to hundreds of microseconds into a ramp, and ngspice stops on that turn-on edge in some runs.
The ramp row therefore cannot catch a missing injector reliably.
As the case suggests, ``benches/restart.sp`` starts with VCC up, the mirror gate at VCC and every HBT base at zero, and requires the bias to come back within 2%.
That is the row ``startup``, and the fault ``startup_removed`` is judged on it.
The ramps keep their own row, ``startup_ramp``.
The ramp fault is listed in ``signoff/pending`` as ``lagtune:fault:startup_removed_ramp``.

**C4. A start-up bench that stops on a nearby design point.**
This case held, and it was numerical.
With CREF at half length the startup bench stopped at tt_m40 with "Timestep too small" at the sense HBT, and the same stop came back on the unchanged design point at tt_27, in the project's CI and in our own runs.
In our failing CI run on 66de33a the last accepted point lay 1.4e-16 s short of the source point at 399 us, because settled steps of 20 ns and their eighths add up to a round breakpoint time within rounding.
ngspice then takes a step of that length and cannot solve it at the sense HBT, which sits in deep saturation outside the model card's range.
A source point placed 1e-16 s after a settled point reproduced the stop on the design point, also with the sense HBT's self-heating off, with 100 fF on the sense node, with reltol 1e-4 and with the trapezoidal rule, and 1e-15 s or more did not.
The startup and restart benches now stop 0.3 ns past a round time, and no tolerance changed.
The start-up study in ``doc/startup_study.md`` runs both benches at every corner on the design point and on 18 points with one size at 0.5 or 1.5 times, the half-length CREF among them.
All 418 of its runs gave a value.
The runs and the commit are in the README under Start-up benches.

**C5. HBT wiring that the extraction leaves out.**
This case held, with a margin.
signoff notes that Magic extracts no resistance in the wires to an npn13G2, so the base and collector of each Q1 instance and of Q2 are one node each.
That stays open in ``signoff/pending`` as ``lagtune:pex:hbt_wiring``.
``lagtune.wiring`` computes the drawn straps and cuts from the layout plan with the sheet and cut resistances of the SG13G2 Process Specification, sections 2.13 and 2.14, and reruns the sp and noise benches with them added.
NF moves by at most 0.04 dB, S21 by 0.013 dB and S11 by 0.18 dB, and every row stays met.
``tests/test_wiring.py`` checks the estimate against a strap and a via array whose figures the test works out in its comments.
The figures are in ``doc/wiring.md``.

**C6. Binding rows at three sigma of mismatch.**
This case held.
On the extracted netlist of b4637ca the bias spread 6.3% (sigma over mean) at tt_27, and S21 and S11 at ss_125 failed at three sigma of 30 samples although they passed at every nominal corner.
``make split`` put 6.0% of the schematic's spread on QR alone, 3.4% on the ΔVBE pair of four instances a side, and 1.9% on Q1.
More reference instances at the density of Q1 would have cost about 4.6 mA, so we added a servo that takes QR and Q1 out of the bias, and twelve pair instances a side.
The servo holds the drop across RL at the drop that one PTAT unit makes across RSET.
``doc/bias_split.md`` gives the split of the schematic after the repair, and the figures below come from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - row
     - corner
     - limit
     - before the repair
     - after
   * - bias_mismatch
     - tt_27
     - at most 5%
     - 6.3%
     - 2.33%
   * - supply_3sigma
     - ff_125
     - at most 10 mA
     - 10.05 mA
     - 9.09 mA
   * - s21_3sigma
     - slow_fast_125
     - at least 12 dB
     - not built
     - 12.56 dB, mean less three sigma
   * - nf_3sigma
     - slow_fast_125
     - at most 3.5 dB
     - not built
     - 3.30 dB
   * - s11_3sigma
     - ss_125
     - at most -10 dB
     - not built
     - -11.10 dB

The nominal S21 at slow_fast_125 rose from 12.43 to 12.86 dB, because the servo gives that corner the current of ff_125, where the transistor corner no longer moves the bias.
The nominal supply at ff_125 rose from 8.34 to 8.55 mA, and ``supply_3sigma`` still fell by about 1 mA, because the spread of the supply is now mostly the pair's.
IIP3 at fast_slow_m40 fell from -8.53 to -8.72 dBm, since the current there is a PTAT unit times RSET over RL at slow passives and -40 C.
Case C8 answers that row.

**C7. A generator that shorts mid and out at a size it accepts.**
This case held.
With ``[re] w`` at 13 um the mid strap, which sits 1 um above the Q1 row, ran onto the landing of RF's out end on Metal2 and Metal3, and LVS found mid and out as one net.
The strap now keeps 1 um above that landing too.
Every shape that the generator draws records its net, and ``tests/test_layout.py::test_no_shapes_of_two_nets_meet`` fails at RE 13 um, naming the two shapes, when the strap's repair is taken out.
RE under 12.31 um and over 40.67 um is refused with a message that gives the limit, which ``tests/test_layout.py::test_re_outside_the_ground_plane_limits_is_refused`` checks.
``make layout-study`` answers the wider question of sizes that are accepted but drawn badly.
It draws every layout size of the design point at 0.5 and 1.5 times and runs signoff's DRC and LVS and ``make ring`` on each.
Its first full run, on 67c83a3, found four more failing points, RE at 39 um on DRC and three capacitor sizes on LVS, which are mended, and ``tests/test_layout.py::test_each_net_is_one_piece`` holds the capacitor opens.
Its run of 5c37f3c found 138 points clean, 23 refused and none failing, and the run of 67661bf in ``doc/layout_study.md``, after the cold-corner repair, found 142 clean, 24 refused and none failing.

**C8. IIP3 at the cold corners.**
This case held.
After the servo of C6, IIP3 read -8.72 dBm at fast_slow_m40 and -7.87 dBm at ss_m40 against -8 dBm.
Over the eleven corners the stage's output intercept followed its current, within 0.3 dB of 20 log10(I/1 mA) - 8.7 dBm, so the corner with the least current and the most gain lost twice.
The servo had made the current a PTAT unit times RSET over RL, which falls at the slow resistor corner while the gain there rises.
Part of RSET is now an rhigh, whose sheet resistance spans about ±25% over the corners and whose temperature coefficient is -2300 ppm/K, so the cold corners with slow passives get more current and the hot ones with fast passives less.
The PTAT resistor holds less rsil.
RCAS is shorter and the cascode bias stack has four emitters a device, which give Q2 the headroom that the extra current takes, also at ss_125 with VCC at 3.0 V.
COUT grew to 73 um square to keep S22 at ff_m40 under -10 dB.
The README gives the trade with the figures of each point that we ran, under Cold-corner repair.
In the two-core CI run of 67661bf IIP3 is -6.85 dBm at fast_slow_m40, S21 12.64 dB at slow_fast_125, and the supply 8.09 mA at ff_125, and the run ends in SIGNOFF PASS.
The command of ``make iip3-3sigma`` gave -7.45 dBm at fast_slow_m40 at three sigma of 30 samples on the design point of 67661bf.
Its 30 twotone runs take about 46 CPU minutes, which would bring CI on two cores to about an hour, so that row runs outside CI and stays listed in ``signoff/pending``.
