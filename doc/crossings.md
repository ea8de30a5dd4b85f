<!-- Written by lagtune.crossings from build/crossings/spec/values.csv; make crossings writes it again. -->
# Crossings of lna

The specification's corners move the MOS, HBT, resistor and MIM models together. The crossings below move them apart, within the kit's corners, and change the supply by 10% at the extreme corners. A crossing that is worse than every sign-off corner for a binding row must be kept as a project corner in `signoff/lna.toml`.

The figures come from `make crossings` on commit 7e3f8aa, which ran `signoff sim` with the op, sp, noise, twotone and loop benches on the extracted netlist at every corner.

The supply cases are printed and bind nothing, because the specification fixes VCC at 3.3 V.

## Cases

| case | kind | MOS | HBT | res | cap | T (C) | VCC (V) | s21 | nf | s11 | iip3 | supply | vce | s22 | fom | stability_k | stability_delta | phase_margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | specification | tt | typ | typ | typ | 27 | 3.3 | 13.85 | 2.238 | -15.62 | -6.055 | 6.695 | 0.9918 | -13.79 | 1.031 | 1.051 | 0.9739 | 78.86 |
| tt_m40 | specification | tt | typ | typ | typ | -40 | 3.3 | 14.19 | 1.793 | -16.52 | -7.446 | 5.801 | 1.029 | -13.05 | 1.231 | 1.043 | 0.9739 | 74.82 |
| tt_125 | specification | tt | typ | typ | typ | 125 | 3.3 | 13.34 | 2.876 | -14.17 | -4.406 | 7.731 | 0.9193 | -14.93 | 0.8356 | 1.069 | 0.974 | 84.7 |
| ss_m40 | specification | ss | wcs | wcs | wcs | -40 | 3.3 | 14.05 | 1.952 | -13.84 | -7.867 | 5.351 | 1.027 | -16.31 | 1.063 | 1.06 | 0.9752 | 78.48 |
| ss_27 | specification | ss | wcs | wcs | wcs | 27 | 3.3 | 13.68 | 2.416 | -12.99 | -6.502 | 6.143 | 0.9847 | -16.98 | 0.89 | 1.071 | 0.9751 | 84.19 |
| ss_125 | specification | ss | wcs | wcs | wcs | 125 | 3.3 | 13.12 | 3.086 | -11.76 | -4.885 | 7.049 | 0.9043 | -17.59 | 0.7135 | 1.094 | 0.9751 | 91.99 |
| ff_m40 | specification | ff | bcs | bcs | bcs | -40 | 3.3 | 14.27 | 1.664 | -17.48 | -6.897 | 6.331 | 1.033 | -10.15 | 1.416 | 1.028 | 0.9721 | 71.83 |
| ff_27 | specification | ff | bcs | bcs | bcs | 27 | 3.3 | 13.94 | 2.094 | -17.52 | -5.461 | 7.352 | 0.9991 | -10.76 | 1.188 | 1.034 | 0.9721 | 74.61 |
| ff_125 | specification | ff | bcs | bcs | bcs | 125 | 3.3 | 13.47 | 2.708 | -16.86 | -3.785 | 8.55 | 0.9325 | -11.75 | 0.9672 | 1.048 | 0.9724 | 78.8 |
| slow_fast_125 | project corner | ss | wcs | bcs | bcs | 125 | 3.3 | 12.85 | 3.212 | -15.09 | -3.103 | 8.529 | 0.9233 | -12.86 | 0.784 | 1.093 | 0.9719 | 92.17 |
| fast_slow_m40 | project corner | ff | bcs | wcs | wcs | -40 | 3.3 | 14.73 | 1.573 | -16.15 | -8.719 | 5.356 | 1.022 | -14.74 | 1.317 | 1.032 | 0.9756 | 72.06 |
| slow_fast_m40 | crossing | ss | wcs | bcs | bcs | -40 | 3.3 | 13.58 | 2.057 | -16.67 | -6.036 | 6.328 | 1.038 | -11.41 | 1.144 | 1.06 | 0.9717 | 78.47 |
| slow_fast_27 | crossing | ss | wcs | bcs | bcs | 27 | 3.3 | 13.3 | 2.533 | -16.11 | -4.694 | 7.343 | 0.9994 | -11.94 | 0.9641 | 1.07 | 0.9717 | 84.18 |
| fast_slow_27 | crossing | ff | bcs | wcs | wcs | 27 | 3.3 | 14.31 | 1.994 | -14.91 | -7.259 | 6.153 | 0.9838 | -15.71 | 1.094 | 1.039 | 0.9755 | 74.85 |
| fast_slow_125 | crossing | ff | bcs | wcs | wcs | 125 | 3.3 | 13.72 | 2.604 | -13.18 | -5.58 | 7.07 | 0.9119 | -16.94 | 0.8698 | 1.053 | 0.9756 | 78.96 |
| slowhbt_fastmos_m40 | crossing | ff | wcs | typ | typ | -40 | 3.3 | 13.86 | 1.998 | -15.45 | -7 | 5.814 | 1.032 | -13.76 | 1.107 | 1.059 | 0.9737 | 78.38 |
| slowhbt_fastmos_27 | crossing | ff | wcs | typ | typ | 27 | 3.3 | 13.53 | 2.467 | -14.65 | -5.654 | 6.706 | 0.9914 | -14.44 | 0.9285 | 1.07 | 0.9737 | 83.87 |
| slowhbt_fastmos_125 | crossing | ff | wcs | typ | typ | 125 | 3.3 | 13.03 | 3.14 | -13.39 | -4.029 | 7.738 | 0.913 | -15.47 | 0.754 | 1.092 | 0.9737 | 91.49 |
| fasthbt_slowmos_m40 | crossing | ss | bcs | typ | typ | -40 | 3.3 | 14.53 | 1.614 | -17.54 | -7.898 | 5.788 | 1.027 | -12.32 | 1.358 | 1.03 | 0.9741 | 71.84 |
| fasthbt_slowmos_27 | crossing | ss | bcs | typ | typ | 27 | 3.3 | 14.15 | 2.039 | -16.67 | -6.453 | 6.682 | 0.9907 | -13.13 | 1.133 | 1.037 | 0.9741 | 74.74 |
| fasthbt_slowmos_125 | crossing | ss | bcs | typ | typ | 125 | 3.3 | 13.62 | 2.65 | -15.08 | -4.793 | 7.719 | 0.9212 | -14.38 | 0.9082 | 1.051 | 0.9742 | 79.05 |
| mos_sf_m40 | crossing | sf | typ | typ | typ | -40 | 3.3 | 14.19 | 1.793 | -16.52 | -7.446 | 5.801 | 1.029 | -13.05 | 1.231 | 1.043 | 0.9739 | 74.8 |
| mos_sf_125 | crossing | sf | typ | typ | typ | 125 | 3.3 | 13.34 | 2.876 | -14.17 | -4.406 | 7.731 | 0.9193 | -14.93 | 0.8355 | 1.069 | 0.974 | 84.68 |
| mos_fs_m40 | crossing | fs | typ | typ | typ | -40 | 3.3 | 14.19 | 1.793 | -16.52 | -7.445 | 5.801 | 1.029 | -13.04 | 1.231 | 1.044 | 0.9739 | 74.83 |
| mos_fs_125 | crossing | fs | typ | typ | typ | 125 | 3.3 | 13.34 | 2.876 | -14.17 | -4.403 | 7.731 | 0.9193 | -14.93 | 0.836 | 1.069 | 0.974 | 84.72 |
| ss_m40_3v0 | supply case | ss | wcs | wcs | wcs | -40 | 3 | 14.05 | 1.952 | -13.82 | -7.884 | 5.337 | 1.025 | -16.32 | 1.166 | 1.061 | 0.9752 | 78.47 |
| ss_m40_3v6 | supply case | ss | wcs | wcs | wcs | -40 | 3.6 | 14.06 | 1.951 | -13.85 | -7.85 | 5.363 | 1.263 | -16.3 | 0.9777 | 1.059 | 0.9752 | 78.49 |
| ss_125_3v0 | supply case | ss | wcs | wcs | wcs | 125 | 3 | 13.13 | 3.082 | -11.68 | -5.1 | 7.028 | 0.9018 | -17.52 | 0.7514 | 1.1 | 0.9751 | 92.27 |
| ss_125_3v6 | supply case | ss | wcs | wcs | wcs | 125 | 3.6 | 13.12 | 3.087 | -11.78 | -4.934 | 7.065 | 0.9481 | -17.61 | 0.6457 | 1.092 | 0.9751 | 91.88 |
| ff_125_3v0 | supply case | ff | bcs | bcs | bcs | 125 | 3 | 13.47 | 2.705 | -17.01 | -5.149 | 8.523 | 0.9287 | -11.76 | 0.7806 | 1.062 | 0.9724 | 78.89 |
| ff_125_3v6 | supply case | ff | bcs | bcs | bcs | 125 | 3.6 | 13.47 | 2.708 | -16.81 | -3.866 | 8.57 | 0.9356 | -11.74 | 0.8691 | 1.045 | 0.9724 | 78.77 |

## Worst case of each row

| row | limit | specification | sign-off corners | crossings | supply cases |
|---|---|---|---|---|---|
| s21 | at least 12 dB | 13.12 at ss_125 | 12.85 at slow_fast_125 | 13.03 at slowhbt_fastmos_125 | 13.12 at ss_125_3v6 |
| nf | at most 3.5 dB | 3.086 at ss_125 | 3.212 at slow_fast_125 | 3.14 at slowhbt_fastmos_125 | 3.087 at ss_125_3v6 |
| s11 | at most -10 dB | -11.76 at ss_125 | -11.76 at ss_125 | -13.18 at fast_slow_125 | -11.68 at ss_125_3v0 |
| iip3 | at least -8 dBm | -7.867 at ss_m40 | -8.719 at fast_slow_m40 | -7.898 at fasthbt_slowmos_m40 | -7.884 at ss_m40_3v0 |
| supply | at most 10 mA | 8.55 at ff_125 | 8.55 at ff_125 | 7.738 at slowhbt_fastmos_125 | 8.57 at ff_125_3v6 |
| vce | at most 1.5 V | 1.033 at ff_m40 | 1.033 at ff_m40 | 1.038 at slow_fast_m40 | 1.263 at ss_m40_3v6 |
| s22 (stretch) | at most -10 dB | -10.15 at ff_m40 | -10.15 at ff_m40 | -11.41 at slow_fast_m40 | -11.74 at ff_125_3v6 |
| fom (stretch) | at least 1 1/mW | 0.7135 at ss_125 | 0.7135 at ss_125 | 0.754 at slowhbt_fastmos_125 | 0.6457 at ss_125_3v6 |
| stability_k | at least 1 | 1.028 at ff_m40 | 1.028 at ff_m40 | 1.03 at fasthbt_slowmos_m40 | 1.045 at ff_125_3v6 |
| stability_delta | at most 1 | 0.9752 at ss_m40 | 0.9756 at fast_slow_m40 | 0.9756 at fast_slow_125 | 0.9752 at ss_m40_3v0 |
| phase_margin | at least 45 deg | 71.83 at ff_m40 | 71.83 at ff_m40 | 71.84 at fasthbt_slowmos_m40 | 78.47 at ss_m40_3v0 |

## Findings

- iip3 misses at fast_slow_m40: -8.719 against at least -8 dBm
- vce at slow_fast_m40 (1.038) is worse than every sign-off corner (1.033 at ff_m40); keep the crossing as a corner
