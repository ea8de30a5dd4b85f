<!-- Written by lagtune.crossings from build/crossings/spec/values.csv; make crossings writes it again. -->
# Crossings of lna

The specification's corners move the MOS, HBT, resistor and MIM models together. The crossings below move them apart, within the kit's corners, and change the supply by 10% at the extreme corners. A crossing that is worse than every sign-off corner for a binding row must be kept as a project corner in `signoff/lna.toml`.

The figures come from `make crossings` on commit 67661bf, which ran `signoff sim` with the op, sp, noise, twotone and loop benches on the extracted netlist at every corner.

The supply cases are printed and bind nothing, because the specification fixes VCC at 3.3 V.

## Cases

| case | kind | MOS | HBT | res | cap | T (C) | VCC (V) | s21 | nf | s11 | iip3 | supply | vce | s22 | fom | stability_k | stability_delta | phase_margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | specification | tt | typ | typ | typ | 27 | 3.3 | 14.23 | 2.185 | -16.33 | -5.173 | 7.44 | 0.8312 | -13.63 | 1.275 | 1.055 | 0.974 | 76.32 |
| tt_m40 | specification | tt | typ | typ | typ | -40 | 3.3 | 14.66 | 1.741 | -17.19 | -6.167 | 6.671 | 0.9305 | -12.61 | 1.652 | 1.044 | 0.974 | 72.43 |
| tt_125 | specification | tt | typ | typ | typ | 125 | 3.3 | 13.49 | 2.845 | -14.4 | -4.206 | 8.058 | 0.7912 | -15.45 | 0.8808 | 1.08 | 0.974 | 82.37 |
| ss_m40 | specification | ss | wcs | wcs | wcs | -40 | 3.3 | 14.77 | 1.878 | -15.51 | -5.907 | 6.694 | 0.8934 | -15.49 | 1.645 | 1.056 | 0.9754 | 75.83 |
| ss_27 | specification | ss | wcs | wcs | wcs | 27 | 3.3 | 14.34 | 2.336 | -14.41 | -5.006 | 7.405 | 0.8583 | -16.68 | 1.26 | 1.069 | 0.9753 | 81.3 |
| ss_125 | specification | ss | wcs | wcs | wcs | 125 | 3.3 | 13.56 | 3.02 | -12.52 | -4.083 | 7.917 | 0.803 | -18.39 | 0.8692 | 1.099 | 0.9752 | 89.29 |
| ff_m40 | specification | ff | bcs | bcs | bcs | -40 | 3.3 | 14.4 | 1.645 | -17.16 | -6.546 | 6.518 | 1.09 | -10.33 | 1.553 | 1.035 | 0.972 | 69.76 |
| ff_27 | specification | ff | bcs | bcs | bcs | 27 | 3.3 | 13.96 | 2.083 | -17.35 | -5.41 | 7.348 | 0.9867 | -11.17 | 1.214 | 1.045 | 0.9721 | 72.63 |
| ff_125 | specification | ff | bcs | bcs | bcs | 125 | 3.3 | 13.25 | 2.731 | -16.28 | -4.286 | 8.093 | 0.935 | -12.67 | 0.856 | 1.067 | 0.9722 | 77.47 |
| slow_fast_125 | project corner | ss | wcs | bcs | bcs | 125 | 3.3 | 12.64 | 3.231 | -14.51 | -3.622 | 8.082 | 0.9491 | -13.86 | 0.6925 | 1.116 | 0.9717 | 90.16 |
| fast_slow_m40 | project corner | ff | bcs | wcs | wcs | -40 | 3.3 | 15.51 | 1.496 | -17.7 | -6.851 | 6.688 | 0.8672 | -13.46 | 2.049 | 1.027 | 0.9758 | 69.78 |
| slow_fast_m40 | crossing | ss | wcs | bcs | bcs | -40 | 3.3 | 13.69 | 2.038 | -16.68 | -5.665 | 6.522 | 1.095 | -11.7 | 1.253 | 1.07 | 0.9717 | 76.14 |
| slow_fast_27 | crossing | ss | wcs | bcs | bcs | 27 | 3.3 | 13.31 | 2.521 | -16.01 | -4.636 | 7.351 | 0.9941 | -12.46 | 0.9832 | 1.084 | 0.9717 | 81.8 |
| fast_slow_27 | crossing | ff | bcs | wcs | wcs | 27 | 3.3 | 15.02 | 1.907 | -16.6 | -5.84 | 7.4 | 0.8158 | -14.82 | 1.561 | 1.036 | 0.9757 | 72.35 |
| fast_slow_125 | crossing | ff | bcs | wcs | wcs | 125 | 3.3 | 14.2 | 2.527 | -14.19 | -4.829 | 7.924 | 0.7339 | -17.11 | 1.068 | 1.057 | 0.9757 | 76.48 |
| slowhbt_fastmos_m40 | crossing | ff | wcs | typ | typ | -40 | 3.3 | 14.31 | 1.947 | -16.31 | -5.691 | 6.692 | 0.9293 | -13.44 | 1.482 | 1.061 | 0.9738 | 75.78 |
| slowhbt_fastmos_27 | crossing | ff | wcs | typ | typ | 27 | 3.3 | 13.9 | 2.417 | -15.37 | -4.749 | 7.46 | 0.8553 | -14.41 | 1.145 | 1.075 | 0.9737 | 81.02 |
| slowhbt_fastmos_125 | crossing | ff | wcs | typ | typ | 125 | 3.3 | 13.18 | 3.111 | -13.58 | -3.832 | 8.077 | 0.7985 | -16.12 | 0.7898 | 1.105 | 0.9737 | 88.71 |
| fasthbt_slowmos_m40 | crossing | ss | bcs | typ | typ | -40 | 3.3 | 15.01 | 1.562 | -17.71 | -6.65 | 6.652 | 0.9316 | -11.79 | 1.826 | 1.03 | 0.9742 | 69.54 |
| fasthbt_slowmos_27 | crossing | ss | bcs | typ | typ | 27 | 3.3 | 14.55 | 1.985 | -17.26 | -5.594 | 7.419 | 0.8273 | -12.87 | 1.405 | 1.04 | 0.9742 | 72.31 |
| fasthbt_slowmos_125 | crossing | ss | bcs | typ | typ | 125 | 3.3 | 13.78 | 2.617 | -15.33 | -4.567 | 8.032 | 0.7916 | -14.79 | 0.9674 | 1.061 | 0.9742 | 76.89 |
| mos_sf_m40 | crossing | sf | typ | typ | typ | -40 | 3.3 | 14.66 | 1.741 | -17.19 | -6.167 | 6.671 | 0.9306 | -12.61 | 1.651 | 1.044 | 0.974 | 72.42 |
| mos_sf_125 | crossing | sf | typ | typ | typ | 125 | 3.3 | 13.49 | 2.845 | -14.4 | -4.208 | 8.057 | 0.7916 | -15.45 | 0.8803 | 1.08 | 0.974 | 82.38 |
| mos_fs_m40 | crossing | fs | typ | typ | typ | -40 | 3.3 | 14.66 | 1.741 | -17.19 | -6.166 | 6.672 | 0.9303 | -12.61 | 1.652 | 1.044 | 0.974 | 72.43 |
| mos_fs_125 | crossing | fs | typ | typ | typ | 125 | 3.3 | 13.49 | 2.844 | -14.4 | -4.205 | 8.06 | 0.7909 | -15.45 | 0.8809 | 1.08 | 0.974 | 82.37 |
| ss_m40_3v0 | supply case | ss | wcs | wcs | wcs | -40 | 3 | 14.77 | 1.878 | -15.52 | -5.912 | 6.675 | 0.8933 | -15.51 | 1.81 | 1.056 | 0.9754 | 75.79 |
| ss_m40_3v6 | supply case | ss | wcs | wcs | wcs | -40 | 3.6 | 14.78 | 1.877 | -15.52 | -5.888 | 6.711 | 1.093 | -15.48 | 1.513 | 1.055 | 0.9754 | 75.86 |
| ss_125_3v0 | supply case | ss | wcs | wcs | wcs | 125 | 3 | 13.57 | 3.017 | -12.46 | -4.323 | 7.887 | 0.8026 | -18.34 | 0.9096 | 1.102 | 0.9752 | 90.32 |
| ss_125_3v6 | supply case | ss | wcs | wcs | wcs | 125 | 3.6 | 13.57 | 3.02 | -12.54 | -4.121 | 7.938 | 0.9721 | -18.4 | 0.7887 | 1.099 | 0.9752 | 88.96 |
| ff_125_3v0 | supply case | ff | bcs | bcs | bcs | 125 | 3 | 13.25 | 2.732 | -16.29 | -4.268 | 8.067 | 0.7306 | -12.69 | 0.9458 | 1.069 | 0.9722 | 77.57 |
| ff_125_3v6 | supply case | ff | bcs | bcs | bcs | 125 | 3.6 | 13.26 | 2.73 | -16.27 | -4.267 | 8.112 | 1.228 | -12.65 | 0.7878 | 1.066 | 0.9722 | 77.44 |

## Worst case of each row

| row | limit | specification | sign-off corners | crossings | supply cases |
|---|---|---|---|---|---|
| s21 | at least 12 dB | 13.25 at ff_125 | 12.64 at slow_fast_125 | 13.18 at slowhbt_fastmos_125 | 13.25 at ff_125_3v0 |
| nf | at most 3.5 dB | 3.02 at ss_125 | 3.231 at slow_fast_125 | 3.111 at slowhbt_fastmos_125 | 3.02 at ss_125_3v6 |
| s11 | at most -10 dB | -12.52 at ss_125 | -12.52 at ss_125 | -13.58 at slowhbt_fastmos_125 | -12.46 at ss_125_3v0 |
| iip3 | at least -8 dBm | -6.546 at ff_m40 | -6.851 at fast_slow_m40 | -6.65 at fasthbt_slowmos_m40 | -5.912 at ss_m40_3v0 |
| supply | at most 10 mA | 8.093 at ff_125 | 8.093 at ff_125 | 8.077 at slowhbt_fastmos_125 | 8.112 at ff_125_3v6 |
| vce | at most 1.5 V | 1.09 at ff_m40 | 1.09 at ff_m40 | 1.095 at slow_fast_m40 | 1.228 at ff_125_3v6 |
| s22 (stretch) | at most -10 dB | -10.33 at ff_m40 | -10.33 at ff_m40 | -11.7 at slow_fast_m40 | -12.65 at ff_125_3v6 |
| fom (stretch) | at least 1 1/mW | 0.856 at ff_125 | 0.6925 at slow_fast_125 | 0.7898 at slowhbt_fastmos_125 | 0.7878 at ff_125_3v6 |
| stability_k | at least 1 | 1.035 at ff_m40 | 1.027 at fast_slow_m40 | 1.03 at fasthbt_slowmos_m40 | 1.055 at ss_m40_3v6 |
| stability_delta | at most 1 | 0.9754 at ss_m40 | 0.9758 at fast_slow_m40 | 0.9757 at fast_slow_27 | 0.9754 at ss_m40_3v0 |
| phase_margin | at least 45 deg | 69.76 at ff_m40 | 69.76 at ff_m40 | 69.54 at fasthbt_slowmos_m40 | 75.79 at ss_m40_3v0 |

## Findings

- vce at slow_fast_m40 (1.095) is worse than every sign-off corner (1.09 at ff_m40); keep the crossing as a corner
- phase_margin at fasthbt_slowmos_m40 (69.54) is worse than every sign-off corner (69.76 at ff_m40); keep the crossing as a corner
