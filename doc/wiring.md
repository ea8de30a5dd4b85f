<!-- Written by `python -m lagtune.wiring doc/wiring.md`; run it again to renew this file. -->
# Wiring to Q1 and Q2 outside the extraction

Q1 is 10 npn13G2 instances of Nx=2 in a row, each with its own RE, and Q2 is one npn13G2 of Nx=10. Magic extracts no resistance in the wires to an npn13G2, so in the extracted netlist each terminal of these devices sits on one node of its net. We estimate the resistance of the drawn metal and cuts between each terminal and that node from the shapes of the layout plan, and add it in series to the extracted netlist to see what it moves.

## Counted path

The path runs from the terminal's pin, through the via stack of its pad and along its straps, to the point named below. A strap counts as its length over its width in squares, and a via array as the resistance of one cut over the number of cuts. Metal2 and Metal3 stacked with cuts between them count in parallel. A strap that several Q1 instances share counts once for each instance whose current it carries, which gives each instance the drop of the shared wire when all carry the same current.

| terminal | the path ends at |
|---|---|
| Q1 c | the first emitter of Q2, where the mid net starts and Magic ties every Q1 collector |
| Q1 b | the base label on the TopMetal1 strap, where Magic ties every Q1 base |
| Q1 e | its own first emitter, where Magic starts the emitter net, so nothing is counted |
| Q2 c | the TopMetal1 out strap, since the out net has no extracted resistance at all |
| Q2 b | the next device on the vcas track, since Magic ties the Q2 base to a drain of the PMOS mirror |
| Q2 e | its own first emitter, where Magic starts the mid net, so nothing is counted |

The emitter straps are therefore in the extracted netlist already, with 2.08 ohm from each Q1 emitter to its RE. The Q2 base is a special case. The extracted netlist puts it at the mirror drain with 62.7 ohm of extracted wire to CCAS, where the drawn base reaches CCAS through the branch counted here and a short piece of track. Its resistor therefore adds to a path that is already too long.

The sheet resistances are the targets of the SG13G2 Process Specification Rev. 1.2, section 2.13 (Resistances, Line Width Deltas, Temperature Coefficients), raised with its TC1 from 300 K. The cut resistances are the targets of section 2.14 (Contact & Via Resistances), which gives no temperature coefficient for them, so they are held.

| layer | ohm per square | TC1 (ppm/K) |
|---|---|---|
| Metal1 | 0.11 | 3400 |
| Metal2 | 0.088 | 3500 |
| Metal3 | 0.088 | 3500 |
| Metal4 | 0.088 | 3500 |
| Metal5 | 0.088 | 3500 |
| TopMetal1 | 0.018 | 3700 |

| cut | ohm per cut |
|---|---|
| Via1 | 9 |
| Via2 | 9 |
| Via3 | 9 |
| Via4 | 9 |
| TopVia1 | 2.2 |

## Resistance per terminal

The Q1 instances are listed from left to right, and the base label sits on the pad of the middle one. All figures are in ohm.

| instance | c, 27 C | b, 27 C | e, 27 C | c, 125 C | b, 125 C | e, 125 C |
|---|---|---|---|---|---|---|
| xq1_1 | 13.987 | 2.146 | 0.000 | 18.685 | 2.315 | 0.000 |
| xq1_2 | 13.827 | 2.116 | 0.000 | 18.470 | 2.276 | 0.000 |
| xq1_3 | 13.507 | 2.058 | 0.000 | 18.041 | 2.196 | 0.000 |
| xq1_4 | 13.028 | 1.970 | 0.000 | 17.397 | 2.077 | 0.000 |
| xq1_5 | 12.389 | 1.854 | 0.000 | 16.539 | 1.917 | 0.000 |
| xq1_6 | 11.590 | 1.707 | 0.000 | 15.466 | 1.718 | 0.000 |
| xq1_7 | 10.631 | 1.824 | 0.000 | 14.179 | 1.877 | 0.000 |
| xq1_8 | 9.512 | 1.912 | 0.000 | 12.676 | 1.997 | 0.000 |
| xq1_9 | 8.234 | 1.970 | 0.000 | 10.960 | 2.077 | 0.000 |
| xq1_10 | 6.796 | 2.000 | 0.000 | 9.028 | 2.116 | 0.000 |
| xq2_1 | 0.349 | 17.875 | 0.000 | 0.351 | 23.488 | 0.000 |

## Shift of S21, NF and S11

At each corner the sp and noise benches that `signoff sim signoff/lna.toml sp noise --samples 0 --out build/wiring/signoff` wrote ran twice, once on signoff's extracted netlist and once with the resistors above added. The runs are in build/wiring/runs, on commit c311895. S21 is taken at 2.45 GHz, and NF and S11 are the largest in the band, as the benches print them.

| corner | T (C) | row | extracted (dB) | with wiring (dB) | shift (dB) |
|---|---|---|---|---|---|
| tt_27 | 27 | S21 | 13.7590 | 13.7669 | +0.0079 |
| tt_27 | 27 | NF | 2.2347 | 2.2594 | +0.0247 |
| tt_27 | 27 | S11 | -15.2722 | -15.1251 | +0.1471 |
| slow_fast_125 | 125 | S21 | 12.4122 | 12.4253 | +0.0130 |
| slow_fast_125 | 125 | NF | 3.2530 | 3.2890 | +0.0359 |
| slow_fast_125 | 125 | S11 | -14.1593 | -13.9762 | +0.1831 |
| ss_125 | 125 | S21 | 12.4873 | 12.5004 | +0.0131 |
| ss_125 | 125 | NF | 3.1521 | 3.1896 | +0.0375 |
| ss_125 | 125 | S11 | -10.7931 | -10.6745 | +0.1186 |

The largest NF shift is +0.0375 dB, at ss_125. That is less than the 0.1 dB that issue 13 expects of the unextracted wiring.
