# The extracted VSS network of lna

## What it is

VSS is the ground and substrate of the block, one net. `signoff extract` has Magic extract every net of the layout with its resistance and then reduces Magic's mesh onto the nodes that the benches need. In the kit's Magic files the substrate is a sheet of 3 kohm per square wherever active lies outside an n-well, grown by 1.3 um and closed over gaps of up to 8.4 um, so it covers nearly all of the block. Every tie contact joins that sheet to the VSS metal, and every rppd body, NMOS bulk and grounded terminal is a node on the sheet or on the metal. Reducing such a mesh onto its terminals joins nearly every pair of them. Of Magic's 16,769 VSS resistors on cde666c only 164 are above 100 ohm, and we take it that the paths through those give the reduced resistors of 1 Mohm and more.

On cde666c the netlist that the benches simulate holds 1,701 resistors, and 1,433 of them join 102 nodes of VSS. Besides the port, 61 nodes hold device pins and 40 hold none. They are the nodes that the reduction keeps, and they carry 1,203 of the 1,433 resistors.

## How we counted

`python -m lagtune.network build/extracted/lna.spice VSS` prints the count of resistors between two pieces of VSS, the count of nodes, the resistors above 1 kohm and 1 Mohm, and the resistance of each node to the port VSS, solved as a resistor network. With `--pins` the median, 90th percentile and largest are taken over the nodes that hold a device pin only. Each variant below is a change to `lagtune/layout.py` on 188c804, whose layout is that of cde666c, made in this worktree or in a scratch copy and followed by `signoff extract signoff/lna.toml` and the count. Only GW was put through DRC and LVS, although `signoff extract` matches every one against the schematic. The figures of the whole net are median, 90th percentile and largest over all nodes but the port.

To see what the network costs in time, we ran the operating point and 10 ns of the tt_27 twotone transient (8 ps steps, `num_threads=1`) on a copy of signoff's twotone deck with each variant's extracted netlist in place of the cell, and read ngspice's user time. The machine was shared with other runs, and two runs of one netlist differed by up to 13%.

## Variants

| variant | change | resistors | nodes | above 1 Mohm | median (ohm) | 90th pct (ohm) | largest (ohm) |
|---|---|---|---|---|---|---|---|
| V0 | none, the layout of cde666c | 1433 | 102 | 717 | 3.66 | 42.8 | 806, RZERO bn |
| V1 | VSS tracks join the block ring on the left side only | 2205 | 124 | 767 | 2.40 | 43.8 | 806 |
| V2 | only the first track joins the ring, on both sides | 1045 | 95 | 466 | 4.28 | 152.5 | 806 |
| V3 | a p+ tie strip under each turned bias-row resistor, on its own pad to the track | 1602 | 100 | 661 | 3.38 | 30.3 | 449 |
| V2+V3 | both | 2485 | 116 | 1248 | 2.89 | 45.0 | 1966 |
| D1 | NMOS body tie on the right side only, none under the gate strap (not DRC-checked) | 2070 | 118 | 968 | 2.88 | 132.1 | 1070 |
| C | every track joins the ring on the left side only, no VSS spine | 992 | 93 | 507 | 4.17 | 160.8 | 806 |
| E | no VSS spine, tracks on both sides as before | 1955 | 113 | 884 | 3.38 | 115.7 | 1966 |
| F | only the first track joins the ring, on the left side | 1700 | 105 | 738 | 3.46 | 101.7 | 806 |
| G | only the last track joins the ring, on both sides, spine kept | 931 | 92 | 397 | 4.42 | 244.8 | 806 |
| K | first track on both sides, the others on the left, no spine | 1114 | 95 | 590 | 4.62 | 266.3 | 1966 |
| L | as K with the others on the right | 1114 | 96 | 568 | 4.28 | 196.2 | 1966 |
| S1 | left and right in turn from the first track, no spine | 1039 | 93 | 505 | 4.40 | 232.6 | 1966 |
| S2 | every track on the right only, no spine | 1471 | 101 | 751 | 4.05 | 278.4 | 1966 |
| S3 | first track on both sides, then right and left in turn, no spine | 1186 | 95 | 630 | 4.42 | 266.3 | 1966 |
| G0 | first and last tracks on both sides, spine kept | 2441 | 112 | 1266 | 2.96 | 49.6 | 806 |
| GL | only the last track joins the ring, on the left side | 1923 | 110 | 834 | 2.86 | 64.4 | 806 |
| CV3 | C and V3 | 1270 | 96 | 670 | 4.07 | 48.9 | 515 |
| GV3 | G and V3 | 1324 | 100 | 542 | 4.05 | 46.6 | 515 |
| S1V3 | S1 and V3 | 1365 | 103 | 630 | 3.86 | 66.7 | 1966 |
| W | each turned bias-row resistor over its own n-well, tied to VSS by an n+ tap | 1876 | 107 | 811 | 3.46 | 41.6 | 2813 |
| M1 | a floating n-well band under the cap row, between the RF block and the bias rows | 1338 | 104 | 535 | 4.64 | 130.1 | 782 |
| RING | one row of ring contacts at a 0.7 um pitch in place of two at the least pitch | 2598 | 117 | 1228 | 4.12 | 94.8 | 1973 |
| RINGC | RING and C | 1285 | 98 | 531 | 5.20 | 134.9 | 714 |
| GW | G with VSS tracks 4 um wide in place of 2 um, kept on 2d3a7ad and taken out again | 1059 | 96 | 449 | 3.91 | 259.5 | 817 |
| T | as GW, with the VSS label moved onto the first track over the spine, where the bias half meets the RF half (on 1f66acd) | 1326 | 101 | 621 | 3.75 | 237.9 | 1967 |
| S2 | as GW, with the first track joining the ring on both sides in place of the top one (on 1f66acd) | 972 | 95 | 432 | 4.14 | 277.6 | 817 |
| TL | as GW, with the top track joining the ring on the left side only (on 1f66acd) | 1001 | 93 | 487 | 4.05 | 228.4 | 817 |
| TR | as GW, with the top track joining the ring on the right side only (on 1f66acd) | 1086 | 101 | 527 | 3.88 | 237.3 | 1966 |
| C1 | as GW, with the track of the lowest bias row joining the ring in place of the top one (on 1f66acd) | 962 | 93 | 453 | 4.05 | 228.4 | 817 |
| C0T | as GW, with the first track joining the ring on both sides as well as the top one (on 1f66acd) | 1293 | 98 | 642 | 3.83 | 298.4 | 1966 |

Twelve random choices of the ring side for each track, with and without the spine and V3, gave 1118 to 1809 resistors (R1_0 to R1_11 in the table below).

| variant | resistors | nodes | above 1 Mohm | median (ohm) | 90th pct (ohm) | largest (ohm) |
|---|---|---|---|---|---|---|
| R1_0 | 1315 | 98 | 588 | 3.90 | 78.5 | 806 |
| R1_1 | 1228 | 97 | 553 | 3.82 | 184.1 | 806 |
| R1_2 | 1353 | 106 | 646 | 3.82 | 44.9 | 565 |
| R1_3 | 1118 | 95 | 571 | 4.18 | 266.3 | 806 |
| R1_4 | 1148 | 94 | 600 | 4.28 | 298.2 | 806 |
| R1_5 | 1128 | 96 | 581 | 4.01 | 263.2 | 1966 |
| R1_6 | 1129 | 98 | 560 | 4.28 | 257.1 | 806 |
| R1_7 | 1516 | 106 | 661 | 3.49 | 42.0 | 515 |
| R1_8 | 1139 | 98 | 596 | 4.28 | 196.9 | 1966 |
| R1_9 | 1248 | 96 | 539 | 3.69 | 196.2 | 806 |
| R1_10 | 1809 | 109 | 796 | 3.06 | 179.8 | 1967 |
| R1_11 | 1436 | 99 | 586 | 3.36 | 31.6 | 449 |

## What the variants show

The count moves a great deal with changes that should not matter. Moving the block ring outwards by 0.1 to 0.3 um, with nothing else changed, gives the following. The same shifts on three variants are beside it.

| ring margin | V0 | C | G | GW | V3 | W |
|---|---|---|---|---|---|---|
| 3.0 um, as drawn | 1433 | 992 | 931 | 1059 | 1602 | 1876 |
| 3.1 um | 1099 | 1105 | 1055 | 905 | 1348 | 1542 |
| 3.2 um | 1120 | 1105 | 990 | | | |
| 3.3 um | 1463 | 993 | 1091 | 1201 | 1629 | 1362 |

Only the mean over these shifts says much. Variants in which fewer tracks meet the ring (C, G, GW) come out near 1,000 resistors against about 1,280 for V0, and more ties (V3, W) come out higher. The 90th percentile over all nodes is no steadier. V0 reads 42.8, 263.1, 269.3 and 184.1 ohm at the four margins, because it falls on whichever device-less nodes the reduction keeps. Over the nodes with a device pin it reads 244.8 ohm at all four, so we judge the ground returns by those nodes and by the resistance of each return.

The time follows the count loosely. In the probe, V0 took 28.5 and 31.8 s, and 20.6, 25.4 and 41.9 s at the three shifted margins. C took 18.5 and 19.8 s, G 21.0 and 19.7 s, V2 24.9 s, K 24.3 and 27.5 s, M1 24.4 and 23.4 s, and W 39.5 s. GW took 20.5 s as drawn and 17.9 and 28.1 s at 3.1 and 3.3 um.

Three edits of the V0 netlist, made only to find where the time goes, gave the following. They are not fixes.

| edit of the V0 netlist | user time (s) |
|---|---|
| none | 28.5 to 31.8 |
| every VSS node joined to the port | 6.2 |
| every VSS node below y = 150 um, the RF block and the cap row, joined to the port | 9.2 |
| every VSS node above y = 150 um, the bias rows, joined to the port | 8.9 |
| the 497 resistors between the two halves taken out, which also moves the bias | 14.0 |

So about four fifths of the transient time goes to the VSS network, and taking out only the resistors that join the bias rows to the RF block halves it. Of those 497 resistors, 428 are above 1 kohm. Changing how the metal meets the ring moves the mean by about a fifth. A cut by half needs fewer nodes on the sheet or a sheet that does not join the two halves, and none of the ties, wells or contact pitches that we tried did that.

## The redraw GW, kept and taken out again

GW was kept on 2d3a7ad. e6dc8d3 changes only comments and draws the same layout. The VSS tracks of all channels still run out to the block ring and meet on the spine, but only the track of the top row is stacked down onto the ring's sides. The VSS tracks are 4 um wide in place of 2 um, so that the cap bottom plates, which return along the track of the first channel, lose ohms rather than gain them. The block grows from 347.3 by 316.4 um to 349.3 by 328.4 um, and signoff's area figure from 110,020 to 114,850 um².

| figure | cde666c | 2d3a7ad |
|---|---|---|
| VSS resistors | 1433 | 1059 |
| VSS nodes | 102 | 96 |
| above 1 kohm | 1073 | 710 |
| above 1 Mohm | 717 | 449 |
| median to VSS, all nodes | 3.66 ohm | 3.91 ohm |
| 90th percentile, all nodes | 42.8 ohm | 259.5 ohm |
| largest, all nodes | 806 ohm, RZERO bn | 817 ohm, RZERO bn |
| median to VSS, nodes with a pin | 4.54 ohm | 4.79 ohm |
| 90th percentile, nodes with a pin | 244.8 ohm | 232.8 ohm |
| the ten RE ground ends | 0.713 to 0.767 ohm | 0.713 to 0.767 ohm, each unchanged |
| CREF bottom plate | 1.91 ohm | 1.41 ohm |
| CCAS bottom plate | 3.45 ohm | 2.56 ohm |
| CCOMP bottom plate | 4.54 ohm | 3.91 ohm |
| RSTAB ground end | 21.6 ohm | 22.9 ohm |
| twotone at tt_27, ngspice time | 118.0 and 122.3 s | 91.3 and 99.8 s |

The counts come from `lagtune.network` on the netlist of `signoff extract` at each commit. The twotone times are from `signoff sim signoff/lna.toml twotone --corner tt_27 -j 1`, run twice at the same time on both layouts, from the write time of run.sp to that of run.log. An earlier run of cde666c took 118.6 s, so the corner takes about a fifth less time. The 90th percentile over all nodes rises because fewer nodes without pins stay in the network, and the substrate nodes of the bias rows, at 120 to 820 ohm, make up more of the top tenth. No device pin gains more than 2 ohm except bias-row substrate terminals above 100 ohm, which gain up to 4.6%.

`signoff sim signoff/lna.toml op sp noise -j 4` at all eleven corners gave these worst figures. The run of cde666c was on an export of that commit, with `-j 2`.

| row | limit | cde666c | 2d3a7ad | at |
|---|---|---|---|---|
| s21 | at least 12 dB | 12.855 | 12.849 | slow_fast_125 |
| nf | at most 3.5 dB | 3.212 | 3.214 | slow_fast_125 |
| s11 | at most -10 dB | -11.757 | -11.742 | ss_125 |
| supply | at most 10 mA | 8.550 | 8.533 | ff_125 |
| vce | at most 1.5 V | 1.0332 | 1.0331 | ff_m40 |
| stability_k | at least 1 | 1.0282 | 1.0282 | ff_m40 |
| stability_delta | at most 1 | 0.97557 | 0.97557 | fast_slow_m40 |

The twotone run at tt_27 gave an IIP3 of -6.071 dBm against -6.055 dBm.

On 2d3a7ad `make ring` passes with three closed rings, a largest contact gap of 0.530 um and Q2 1.32 um from a ring contact, and `signoff run signoff/lna.toml --only drc,lvs,pex` passes. The fault patch metal_spacing was written again on the new context, and in scratch copies bc_short still fails LVS, metal_spacing fails DRC on M1.b and tie_ring_removed makes `make ring` print "no closed tie ring".

Two full sign-off runs of 1f66acd, which has the layout of GW, were made for the comparison of solvers in the README, one with KLU for the twotone, startup and restart transients and one on Sparse throughout. In both the startup bench stopped at ff_125 in its 100 us ramp, 27.9 us into it, with "Timestep too small" at an instance of QA, at the same time in both. The layout of cde666c gave every startup value in three full runs on the same decks. The start-up bench is known to stop at one corner or another on small changes of the extracted netlist, and we have no mend for it that would not change the bench, so the block went back to the layout of cde666c and GW is not drawn. The count of the block is therefore 1,433 resistors among 102 nodes again.

## Second round

The second round started from 1f66acd, whose layout is that of 2d3a7ad, and was made in the worktree of branch vss2. Each variant was a change to `lagtune/layout.py`, followed by `make`, `signoff extract signoff/lna.toml` and the count, and the rows T to C0T of the variants table are these. None of them was kept, and the branch keeps the layout of 1f66acd.

### The substrate sheet

The kit's Magic rule for the sheet (layer pwell in `ihp-sg13g2-cifin.tech`) takes active outside any n-well, grows it by 1.3 um, and then grows and shrinks it by 4.2 um. We drew the same rule with gdstk on the GDS of 1f66acd. It gives eleven separate pieces of sheet. The RF block holds two, the Q1 row with its ring and the Q2 ring, and the bias rows hold eight. The block ring is a piece of its own, and no other piece comes within 8.4 um of it. The cap row lies between the RF block and the lowest bias row, and it leaves about 88 um without active between them. The gap that the first round asked for is therefore already there, and we drew no variant for it. The resistors between the two halves do not come from one shared sheet.

### Where the two halves meet

The VSS metal of the RF block reaches the bias rows in one place only, at the via array where the spine meets the first VSS track. Variant T puts the VSS label there, so that the meeting point is the port node, which the reduction keeps. If the reduction joined the halves only through the nodes it removes, T would part them. T came out with 1,326 resistors, more than GW, and the Q1 emitter resistors then return through the first track at 1.75 to 1.94 ohm in place of 0.71 to 0.77 ohm, so T fails on the returns as well.

The other variants move the place where the VSS tracks join the block ring. The ten RE ground ends stay at 0.713 to 0.767 ohm in all of them, and the pin figures stay at 4.71 to 4.79 ohm for the median and 232.8 ohm for the 90th percentile, against 4.79 and 232.8 ohm for GW. S2 and C0T bring the ring onto the first track, which lowers the cap bottom plates to 1.24, 2.00 and 2.55 ohm for CREF, CCAS and CCOMP, against 1.41, 2.56 and 3.91 ohm.

### What the time is made of

We timed each variant with a copy of signoff's tt_27 twotone deck as in the first round, with the operating point and one 10 ns transient at -40 dBm, 8 ps steps and `num_threads=1`, and `rusage all` at the end. Each variant ran at the same time as the first extraction of 1f66acd, on two cores. The counter of ngspice splits the run into the operating point and the transient, and this changes the reading of the first round.

| netlist | VSS resistors | fill-in non-zeroes | total iterations | transient time (s) | user time (s) | user time beside it, 1f66acd (s) |
|---|---|---|---|---|---|---|
| 1f66acd, first extraction | 1059 | 9815 | 6426 | 2.20 to 2.60 | 7.4 to 8.2 | |
| 1f66acd, extracted again (three runs) | 1059 | 9389 | 5446 to 5931 | 2.17 to 2.33 | 7.09 to 7.61 | 7.50 to 8.19 |
| TL | 1001 | 9593 | 15327 | 2.32 | 14.72 | 7.74 |
| TR | 1086 | 9565 | 5445 | 2.26 | 8.13 | 7.64 |
| C1 | 962 | 8945 | 8043 | 2.13 | 8.42 | 7.38 |
| C0T | 1293 | 11596 | 5916 | 2.57 | 9.26 | 7.42 |

S2 ran before we added `rusage all`, and took 14.0 and 13.9 s of user time against 7.4 and 7.5 s for 1f66acd.

Every run took 1,258 time points and 3,715 to 3,749 transient iterations, and the transient itself took 2.1 to 2.6 s in all of them. The rest of each run, about 5 to 12 s, is the operating point, and its iterations move by up to three times with no change to the layout. The layout of TL, extracted four times, took 13.17, 7.06, 6.33 and 6.28 s. The netlists of these extractions have the same resistors and differ only in the order of their lines and the numbers of some VCC labels. So the ordering that Magic happens to write decides how long ngspice takes to find the operating point, and two extractions of one layout can differ by a factor of two in the figure that the first round read. A variant must therefore be judged by the transient time and the fill-in, and on these no variant gains more than about 5% on 1f66acd, which is within the spread of the repeated runs. We kept none.

To see what the VSS network still costs, we joined every VSS node of the first extraction of 1f66acd to the port in an edited copy, only as a probe, and ran it beside the netlist as extracted. The fill-in fell from 9,815 to 3,131 non-zeroes, the transient from 2.55 to 1.47 s and the whole run from 8.3 to 3.4 s. So the VSS network still costs about two fifths of the transient and more than half of the operating point, although none of the drawings that we tried moved that share.

The twotone deck at signoff holds two transients of about 40 ns each. At about 2.2 s per 10 ns they would take about 18 s on this machine. We did not run the whole corner in this round, so we have no figure for the rest of it.

## Still open

The first round's probe found the VSS network costly, but it read the whole user time, and the operating point moves that figure by up to a factor of two from one extraction to the next. Repeating the probe's edits on one extraction with `rusage all`, and reading the transient and the operating point apart, would show how much of the time the VSS network really costs. Sorting the lines of the extracted netlist before the benches read it might make the operating point's time repeatable, but we have not tried it, and it would be a change to the flow rather than to the drawing. We did not try moving whole groups of bias devices over shared wells.
