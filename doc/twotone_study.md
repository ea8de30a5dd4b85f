<!-- Written by lagtune.twotone_study (make twotone-study); edit the generator, not this file. -->

# Two-tone step and window study

We ran the twotone bench of benches/twotone.sp with four sets of step and window lengths, on the extracted netlist of commit 0bd093d, at tt_27 and ss_m40. The command was `python -m lagtune.twotone_study build/twotone_study doc/twotone_study.md`, and it ran each variant as a bench of its own through `signoff sim`, one run on each core. The reference is a 1 ps run with two 50 ns windows after 60 ns. Each run measures IIP3 at both input levels and reports the least of the four figures, two IM3 products at two levels.

| variant | step | settling | window | corner | IIP3 | from the reference | run time |
|---|---|---|---|---|---|---|---|
| reference | 1 ps | 60 ns | 50 ns | tt_27 | -6.241 dBm |  | 671 s |
| reference | 1 ps | 60 ns | 50 ns | ss_m40 | -8.129 dBm |  | 598 s |
| chosen | 4 ps | 20 ns | 10 ns | tt_27 | -6.223 dBm | +0.018 dB | 64 s |
| chosen | 4 ps | 20 ns | 10 ns | ss_m40 | -8.117 dBm | +0.012 dB | 54 s |
| coarse | 8 ps | 20 ns | 10 ns | tt_27 | -6.244 dBm | -0.003 dB | 46 s |
| coarse | 8 ps | 20 ns | 10 ns | ss_m40 | -8.135 dBm | -0.006 dB | 37 s |
| early | 4 ps | 10 ns | 10 ns | tt_27 | -6.223 dBm | +0.018 dB | 53 s |
| early | 4 ps | 10 ns | 10 ns | ss_m40 | -8.117 dBm | +0.012 dB | 45 s |

## Each level and product

IIP3 from each IM3 product against the tone beside it, in the last window, and the greatest change of a tone or product between the two windows.

| variant | corner | level | lower product | upper product | drift |
|---|---|---|---|---|---|
| reference | tt_27 | -40 dBm | -6.103 dBm | -6.196 dBm | 0.0135 dB |
| reference | tt_27 | -35 dBm | -6.137 dBm | -6.241 dBm | 0.0068 dB |
| reference | ss_m40 | -40 dBm | -7.974 dBm | -8.073 dBm | 0.0102 dB |
| reference | ss_m40 | -35 dBm | -8.022 dBm | -8.129 dBm | 0.0048 dB |
| chosen | tt_27 | -40 dBm | -6.059 dBm | -6.165 dBm | 0.0030 dB |
| chosen | tt_27 | -35 dBm | -6.116 dBm | -6.223 dBm | 0.0005 dB |
| chosen | ss_m40 | -40 dBm | -7.937 dBm | -8.048 dBm | 0.0021 dB |
| chosen | ss_m40 | -35 dBm | -8.008 dBm | -8.117 dBm | 0.0007 dB |
| coarse | tt_27 | -40 dBm | -6.086 dBm | -6.199 dBm | 0.0014 dB |
| coarse | tt_27 | -35 dBm | -6.139 dBm | -6.244 dBm | 0.0007 dB |
| coarse | ss_m40 | -40 dBm | -7.976 dBm | -8.079 dBm | 0.0008 dB |
| coarse | ss_m40 | -35 dBm | -8.026 dBm | -8.135 dBm | 0.0008 dB |
| early | tt_27 | -40 dBm | -6.059 dBm | -6.164 dBm | 0.0075 dB |
| early | tt_27 | -35 dBm | -6.116 dBm | -6.223 dBm | 0.0008 dB |
| early | ss_m40 | -40 dBm | -7.937 dBm | -8.047 dBm | 0.0044 dB |
| early | ss_m40 | -35 dBm | -8.008 dBm | -8.117 dBm | 0.0007 dB |

## Result

The chosen deck lies at most 0.018 dB from the reference, at tt_27, against the study's bound of 0.1 dB.
Its runs took 9% of the reference's time.

No run missed.
