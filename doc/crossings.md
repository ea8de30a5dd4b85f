<!-- Written by lagtune.crossings from build/crossings/spec/values.csv; make crossings writes it again. -->
# Crossings of lna

The specification's corners move the MOS, HBT, resistor and MIM models together. The crossings below move them apart, within the kit's corners, and change the supply by 10% at the extreme corners. A crossing that is worse than every sign-off corner for a binding row must be kept as a project corner in `signoff/lna.toml`.

The figures come from `make crossings` on commit 9483a76, which ran `signoff sim` with the op, sp and noise benches on the extracted netlist at every corner.

The supply cases are printed and bind nothing, because the specification fixes VCC at 3.3 V.

## Cases

| case | kind | MOS | HBT | res | cap | T (C) | VCC (V) | s21 | nf | s11 | supply | vce | s22 | stability_k | stability_delta |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | specification | tt | typ | typ | typ | 27 | 3.3 | 13.76 | 2.235 | -15.27 | 6.408 | 0.9869 | -13.94 | 1.102 | 0.9741 |
| tt_m40 | specification | tt | typ | typ | typ | -40 | 3.3 | 14.26 | 1.776 | -16.4 | 5.791 | 1.031 | -12.94 | 1.09 | 0.9742 |
| tt_125 | specification | tt | typ | typ | typ | 125 | 3.3 | 13.02 | 2.903 | -13.49 | 7.043 | 0.9194 | -15.34 | 1.126 | 0.9742 |
| ss_m40 | specification | ss | wcs | wcs | wcs | -40 | 3.3 | 13.93 | 1.949 | -13.53 | 5.076 | 1.092 | -16.51 | 1.11 | 0.9754 |
| ss_27 | specification | ss | wcs | wcs | wcs | 27 | 3.3 | 13.35 | 2.436 | -12.34 | 5.538 | 1.023 | -17.3 | 1.127 | 0.9752 |
| ss_125 | specification | ss | wcs | wcs | wcs | 125 | 3.3 | 12.49 | 3.152 | -10.79 | 5.993 | 0.98 | -17.41 | 1.158 | 0.9751 |
| ff_m40 | specification | ff | bcs | bcs | bcs | -40 | 3.3 | 14.5 | 1.633 | -16.83 | 6.664 | 1.023 | -9.797 | 1.055 | 0.9724 |
| ff_27 | specification | ff | bcs | bcs | bcs | 27 | 3.3 | 14.07 | 2.068 | -17.16 | 7.468 | 0.9891 | -10.56 | 1.079 | 0.9724 |
| ff_125 | specification | ff | bcs | bcs | bcs | 125 | 3.3 | 13.43 | 2.7 | -16.53 | 8.317 | 0.925 | -11.79 | 1.097 | 0.9726 |
| slow_fast_125 | project corner | ss | wcs | bcs | bcs | 125 | 3.3 | 12.41 | 3.253 | -14.16 | 7.461 | 0.9298 | -13.44 | 1.157 | 0.9721 |
| fast_slow_m40 | project corner | ff | bcs | wcs | wcs | -40 | 3.3 | 14.83 | 1.554 | -16.2 | 5.396 | 1.017 | -14.54 | 1.026 | 0.9758 |
| slow_fast_m40 | crossing | ss | wcs | bcs | bcs | -40 | 3.3 | 13.6 | 2.044 | -16.4 | 6.228 | 1.051 | -11.4 | 1.112 | 0.9721 |
| slow_fast_27 | crossing | ss | wcs | bcs | bcs | 27 | 3.3 | 13.13 | 2.538 | -15.62 | 6.842 | 0.9967 | -12.2 | 1.128 | 0.972 |
| fast_slow_27 | crossing | ff | bcs | wcs | wcs | 27 | 3.3 | 14.29 | 1.984 | -14.75 | 5.999 | 0.978 | -15.76 | 1.08 | 0.9757 |
| fast_slow_125 | crossing | ff | bcs | wcs | wcs | 125 | 3.3 | 13.51 | 2.618 | -12.74 | 6.626 | 0.9089 | -17.13 | 1.103 | 0.9757 |
| slowhbt_fastmos_m40 | crossing | ff | wcs | typ | typ | -40 | 3.3 | 13.8 | 1.991 | -15.17 | 5.6 | 1.072 | -13.87 | 1.111 | 0.974 |
| slowhbt_fastmos_27 | crossing | ff | wcs | typ | typ | 27 | 3.3 | 13.28 | 2.48 | -14.02 | 6.128 | 0.9967 | -14.84 | 1.127 | 0.9739 |
| slowhbt_fastmos_125 | crossing | ff | wcs | typ | typ | 125 | 3.3 | 12.48 | 3.194 | -12.38 | 6.654 | 0.9463 | -16.02 | 1.157 | 0.9739 |
| fasthbt_slowmos_m40 | crossing | ss | bcs | typ | typ | -40 | 3.3 | 14.7 | 1.589 | -17.41 | 5.959 | 1.019 | -12.02 | 1.042 | 0.9744 |
| fasthbt_slowmos_27 | crossing | ss | bcs | typ | typ | 27 | 3.3 | 14.21 | 2.021 | -16.55 | 6.648 | 0.983 | -13.03 | 1.081 | 0.9743 |
| fasthbt_slowmos_125 | crossing | ss | bcs | typ | typ | 125 | 3.3 | 13.5 | 2.652 | -14.71 | 7.369 | 0.9161 | -14.55 | 1.1 | 0.9744 |
| mos_sf_m40 | crossing | sf | typ | typ | typ | -40 | 3.3 | 14.26 | 1.776 | -16.4 | 5.792 | 1.031 | -12.94 | 1.09 | 0.9742 |
| mos_sf_125 | crossing | sf | typ | typ | typ | 125 | 3.3 | 13.02 | 2.903 | -13.49 | 7.044 | 0.9194 | -15.34 | 1.125 | 0.9742 |
| mos_fs_m40 | crossing | fs | typ | typ | typ | -40 | 3.3 | 14.26 | 1.776 | -16.4 | 5.79 | 1.031 | -12.94 | 1.09 | 0.9742 |
| mos_fs_125 | crossing | fs | typ | typ | typ | 125 | 3.3 | 13.02 | 2.903 | -13.48 | 7.042 | 0.9193 | -15.34 | 1.126 | 0.9742 |
| ss_m40_3v0 | supply case | ss | wcs | wcs | wcs | -40 | 3 | 13.93 | 1.949 | -13.52 | 5.07 | 1.021 | -16.51 | 1.11 | 0.9754 |
| ss_m40_3v6 | supply case | ss | wcs | wcs | wcs | -40 | 3.6 | 13.94 | 1.949 | -13.53 | 5.083 | 1.388 | -16.5 | 1.11 | 0.9754 |
| ss_125_3v0 | supply case | ss | wcs | wcs | wcs | 125 | 3 | 12.48 | 3.152 | -10.78 | 5.985 | 0.9117 | -17.39 | 1.159 | 0.9751 |
| ss_125_3v6 | supply case | ss | wcs | wcs | wcs | 125 | 3.6 | 12.49 | 3.152 | -10.8 | 5.999 | 1.276 | -17.43 | 1.158 | 0.9751 |
| ff_125_3v0 | supply case | ff | bcs | bcs | bcs | 125 | 3 | 13.43 | 2.699 | -16.61 | 8.305 | 0.9215 | -11.79 | 1.102 | 0.9726 |
| ff_125_3v6 | supply case | ff | bcs | bcs | bcs | 125 | 3.6 | 13.43 | 2.699 | -16.51 | 8.328 | 1.021 | -11.78 | 1.096 | 0.9726 |

## Worst case of each row

| row | limit | specification | sign-off corners | crossings | supply cases |
|---|---|---|---|---|---|
| s21 | at least 12 dB | 12.49 at ss_125 | 12.41 at slow_fast_125 | 12.48 at slowhbt_fastmos_125 | 12.48 at ss_125_3v0 |
| nf | at most 3.5 dB | 3.152 at ss_125 | 3.253 at slow_fast_125 | 3.194 at slowhbt_fastmos_125 | 3.152 at ss_125_3v0 |
| s11 | at most -10 dB | -10.79 at ss_125 | -10.79 at ss_125 | -12.38 at slowhbt_fastmos_125 | -10.78 at ss_125_3v0 |
| supply | at most 10 mA | 8.317 at ff_125 | 8.317 at ff_125 | 7.369 at fasthbt_slowmos_125 | 8.328 at ff_125_3v6 |
| vce | at most 1.5 V | 1.092 at ss_m40 | 1.092 at ss_m40 | 1.072 at slowhbt_fastmos_m40 | 1.388 at ss_m40_3v6 |
| s22 (stretch) | at most -10 dB | -9.797 at ff_m40 | -9.797 at ff_m40 | -11.4 at slow_fast_m40 | -11.78 at ff_125_3v6 |
| stability_k | at least 1 | 1.055 at ff_m40 | 1.026 at fast_slow_m40 | 1.042 at fasthbt_slowmos_m40 | 1.096 at ff_125_3v6 |
| stability_delta | at most 1 | 0.9754 at ss_m40 | 0.9758 at fast_slow_m40 | 0.9757 at fast_slow_27 | 0.9754 at ss_m40_3v6 |

## Findings

None. Every binding row holds at every crossing, and no crossing is worse than the sign-off corners.
