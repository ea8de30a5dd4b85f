<!-- Written by lagtune.studies.twotone (make twotone-study); edit the generator, not this file. -->

# Two-tone step and window study

We ran the twotone bench of benches/twotone.sp with four sets of step and window lengths, on the extracted netlist of commit 9342899, at tt_27 and ss_m40. The command was `python -m lagtune.studies.twotone build/twotone_study doc/twotone_study.md`, and it ran each variant as a bench of its own through `signoff sim`, one run on each core. The reference is a 1 ps run with two 50 ns windows after 60 ns. Each run measures IIP3 at both input levels and reports the least of the four figures, two IM3 products at two levels.

| variant | step | settling | window | corner | IIP3 | from the reference | run time |
|---|---|---|---|---|---|---|---|
| reference | 1 ps | 60 ns | 50 ns | tt_27 | -5.169 dBm |  | 1769 s |
| reference | 1 ps | 60 ns | 50 ns | ss_m40 | -5.909 dBm |  | 2428 s |
| chosen | 8 ps | 20 ns | 10 ns | tt_27 | -5.173 dBm | -0.004 dB | 97 s |
| chosen | 8 ps | 20 ns | 10 ns | ss_m40 | -5.907 dBm | +0.003 dB | 122 s |
| coarse | 16 ps | 20 ns | 10 ns | tt_27 | -5.168 dBm | +0.001 dB | 65 s |
| coarse | 16 ps | 20 ns | 10 ns | ss_m40 | -5.904 dBm | +0.005 dB | 84 s |
| early | 8 ps | 10 ns | 10 ns | tt_27 | -5.173 dBm | -0.004 dB | 86 s |
| early | 8 ps | 10 ns | 10 ns | ss_m40 | -5.907 dBm | +0.002 dB | 114 s |

## Each level and product

IIP3 from each IM3 product against the tone beside it, in the last window, and the greatest change of a tone or product between the two windows.

| variant | corner | level | lower product | upper product | drift |
|---|---|---|---|---|---|
| reference | tt_27 | -40 dBm | -5.054 dBm | -5.129 dBm | 0.0176 dB |
| reference | tt_27 | -35 dBm | -5.088 dBm | -5.169 dBm | 0.0082 dB |
| reference | ss_m40 | -40 dBm | -5.787 dBm | -5.854 dBm | 0.0152 dB |
| reference | ss_m40 | -35 dBm | -5.838 dBm | -5.909 dBm | 0.0086 dB |
| chosen | tt_27 | -40 dBm | -5.079 dBm | -5.161 dBm | 0.0042 dB |
| chosen | tt_27 | -35 dBm | -5.085 dBm | -5.173 dBm | 0.0011 dB |
| chosen | ss_m40 | -40 dBm | -5.798 dBm | -5.871 dBm | 0.0057 dB |
| chosen | ss_m40 | -35 dBm | -5.831 dBm | -5.907 dBm | 0.0006 dB |
| coarse | tt_27 | -40 dBm | -5.058 dBm | -5.141 dBm | 0.0033 dB |
| coarse | tt_27 | -35 dBm | -5.081 dBm | -5.168 dBm | 0.0012 dB |
| coarse | ss_m40 | -40 dBm | -5.784 dBm | -5.857 dBm | 0.0049 dB |
| coarse | ss_m40 | -35 dBm | -5.827 dBm | -5.904 dBm | 0.0006 dB |
| early | tt_27 | -40 dBm | -5.077 dBm | -5.162 dBm | 0.0076 dB |
| early | tt_27 | -35 dBm | -5.085 dBm | -5.173 dBm | 0.0017 dB |
| early | ss_m40 | -40 dBm | -5.796 dBm | -5.868 dBm | 0.0041 dB |
| early | ss_m40 | -35 dBm | -5.830 dBm | -5.907 dBm | 0.0009 dB |

## Result

The chosen deck lies at most 0.004 dB from the reference, at tt_27, against the study's bound of 0.1 dB.
Its runs took 5% of the reference's time.

No run missed.
