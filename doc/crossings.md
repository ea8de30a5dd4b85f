<!-- Written by python -m lagtune.studies.crossings signoff/crossings.toml build/crossings doc/crossings.md --benches op sp noise twotone loop; make crossings writes it again. -->
# Crossings of lna

The specification's corners move the MOS, HBT, resistor and MIM models together. The crossings below move them apart, within the kit's corners, and change the supply by 10% at the extreme corners. A crossing that is worse than every sign-off corner for a binding row must be kept as a project corner in `signoff/lna.toml`.

The figures come from `make crossings` on commit 6011d3d with uncommitted changes to tracked files, which ran `signoff sim` with the op, sp, noise, twotone and loop benches on the extracted netlist at every corner.

The supply cases are printed and bind nothing, because the specification fixes VCC at 3.3 V.

The kit's resistor corners move all of its sheets together. A resistor-layer crossing moves them apart. It runs at the res section in its row, and its params set other sheets after that section. The sheets column gives every sheet that such a case ran at, and is empty where a case kept its section's sheets. Resistor-layer crossings bind like the other crossings.

## Cases

| case | kind | MOS | HBT | res | cap | sheets (ohm/sq) | T (C) | VCC (V) | s21 | nf | s11 | iip3 | supply | vce | s22 | fom | stability_k | stability_delta | phase_margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | specification | tt | typ | typ | typ |  | 27 | 3.3 | 13.79 | 2.256 | -15.36 | -4.77 | 7.365 | 0.9356 | -14.45 | 1.225 | 1.076 | 0.9736 | 78.76 |
| tt_m40 | specification | tt | typ | typ | typ |  | -40 | 3.3 | 14.33 | 1.789 | -16.69 | -5.321 | 6.895 | 1.016 | -13.23 | 1.742 | 1.06 | 0.9738 | 74.81 |
| tt_125 | specification | tt | typ | typ | typ |  | 125 | 3.3 | 13.06 | 2.93 | -13.42 | -3.86 | 7.992 | 0.8211 | -16.07 | 0.8353 | 1.102 | 0.9736 | 84.17 |
| ss_m40 | specification | ss | wcs | wcs | wcs |  | -40 | 3.3 | 14.21 | 1.946 | -14.16 | -5.727 | 6.401 | 1.021 | -16.67 | 1.51 | 1.075 | 0.975 | 78.21 |
| ss_27 | specification | ss | wcs | wcs | wcs |  | 27 | 3.3 | 13.66 | 2.431 | -12.88 | -5.144 | 6.842 | 0.9431 | -17.81 | 1.074 | 1.094 | 0.9748 | 83.56 |
| ss_125 | specification | ss | wcs | wcs | wcs |  | 125 | 3.3 | 12.9 | 3.133 | -11.29 | -4.177 | 7.427 | 0.8215 | -18.49 | 0.7406 | 1.124 | 0.9746 | 90.56 |
| ff_m40 | specification | ff | bcs | bcs | bcs |  | -40 | 3.3 | 14.38 | 1.662 | -17.21 | -4.777 | 7.487 | 1.012 | -10.3 | 2 | 1.045 | 0.9719 | 72 |
| ff_27 | specification | ff | bcs | bcs | bcs |  | 27 | 3.3 | 13.84 | 2.117 | -17.3 | -4.245 | 7.994 | 0.9309 | -11.32 | 1.39 | 1.06 | 0.9719 | 74.89 |
| ff_125 | specification | ff | bcs | bcs | bcs |  | 125 | 3.3 | 13.13 | 2.771 | -15.98 | -3.388 | 8.674 | 0.8234 | -12.8 | 0.9351 | 1.083 | 0.972 | 78.96 |
| slow_fast_125 | project corner | ss | wcs | bcs | bcs |  | 125 | 3.3 | 12.58 | 3.267 | -14.31 | -2.591 | 8.799 | 0.83 | -13.86 | 0.7824 | 1.127 | 0.9715 | 90.73 |
| fast_slow_m40 | project corner | ff | bcs | wcs | wcs |  | -40 | 3.3 | 14.88 | 1.57 | -16.47 | -6.699 | 6.335 | 1.007 | -14.92 | 1.831 | 1.047 | 0.9754 | 72.7 |
| slow_fast_m40 | crossing | ss | wcs | bcs | bcs |  | -40 | 3.3 | 13.71 | 2.054 | -16.66 | -3.794 | 7.567 | 1.026 | -11.61 | 1.648 | 1.077 | 0.9716 | 77.76 |
| slow_fast_27 | crossing | ss | wcs | bcs | bcs |  | 27 | 3.3 | 13.24 | 2.553 | -15.83 | -3.363 | 8.097 | 0.9495 | -12.51 | 1.156 | 1.095 | 0.9715 | 83.2 |
| fast_slow_27 | crossing | ff | bcs | wcs | wcs |  | 27 | 3.3 | 14.25 | 2.013 | -14.68 | -6.009 | 6.758 | 0.9245 | -16.5 | 1.29 | 1.062 | 0.9752 | 75.59 |
| fast_slow_125 | crossing | ff | bcs | wcs | wcs |  | 125 | 3.3 | 13.43 | 2.659 | -12.49 | -4.952 | 7.322 | 0.833 | -18.08 | 0.8805 | 1.086 | 0.9751 | 79.48 |
| slowhbt_fastmos_m40 | crossing | ff | wcs | typ | typ |  | -40 | 3.3 | 14 | 1.994 | -15.67 | -4.821 | 6.943 | 1.024 | -14 | 1.579 | 1.076 | 0.9735 | 77.92 |
| slowhbt_fastmos_27 | crossing | ff | wcs | typ | typ |  | 27 | 3.3 | 13.49 | 2.485 | -14.44 | -4.314 | 7.427 | 0.9462 | -15.12 | 1.116 | 1.094 | 0.9734 | 83.01 |
| slowhbt_fastmos_125 | crossing | ff | wcs | typ | typ |  | 125 | 3.3 | 12.78 | 3.191 | -12.75 | -3.441 | 8.073 | 0.8257 | -16.56 | 0.7628 | 1.125 | 0.9733 | 89.74 |
| fasthbt_slowmos_m40 | crossing | ss | bcs | typ | typ |  | -40 | 3.3 | 14.66 | 1.611 | -17.6 | -5.817 | 6.855 | 1.01 | -12.45 | 1.909 | 1.046 | 0.974 | 72.21 |
| fasthbt_slowmos_27 | crossing | ss | bcs | typ | typ |  | 27 | 3.3 | 14.08 | 2.059 | -16.38 | -5.208 | 7.315 | 0.9274 | -13.77 | 1.335 | 1.061 | 0.9739 | 75.23 |
| fasthbt_slowmos_125 | crossing | ss | bcs | typ | typ |  | 125 | 3.3 | 13.31 | 2.709 | -14.21 | -4.254 | 7.923 | 0.8326 | -15.56 | 0.9033 | 1.085 | 0.9739 | 79.39 |
| mos_sf_m40 | crossing | sf | typ | typ | typ |  | -40 | 3.3 | 14.33 | 1.79 | -16.69 | -5.321 | 6.895 | 1.016 | -13.23 | 1.742 | 1.06 | 0.9738 | 74.79 |
| mos_sf_125 | crossing | sf | typ | typ | typ |  | 125 | 3.3 | 13.05 | 2.93 | -13.42 | -3.862 | 7.991 | 0.8213 | -16.07 | 0.8348 | 1.102 | 0.9736 | 84.16 |
| mos_fs_m40 | crossing | fs | typ | typ | typ |  | -40 | 3.3 | 14.33 | 1.789 | -16.69 | -5.322 | 6.894 | 1.016 | -13.23 | 1.742 | 1.06 | 0.9738 | 74.83 |
| mos_fs_125 | crossing | fs | typ | typ | typ |  | 125 | 3.3 | 13.06 | 2.93 | -13.42 | -3.86 | 7.992 | 0.821 | -16.07 | 0.8353 | 1.102 | 0.9736 | 84.19 |
| ss_m40_3v0 | supply case | ss | wcs | wcs | wcs |  | -40 | 3 | 14.21 | 1.946 | -14.16 | -5.73 | 6.393 | 1.021 | -16.67 | 1.661 | 1.075 | 0.975 | 78.17 |
| ss_m40_3v6 | supply case | ss | wcs | wcs | wcs |  | -40 | 3.6 | 14.21 | 1.946 | -14.17 | -5.723 | 6.407 | 1.187 | -16.67 | 1.384 | 1.075 | 0.975 | 78.24 |
| ss_125_3v0 | supply case | ss | wcs | wcs | wcs |  | 125 | 3 | 12.91 | 3.131 | -11.24 | -4.123 | 7.41 | 0.8212 | -18.44 | 0.8279 | 1.125 | 0.9747 | 91.22 |
| ss_125_3v6 | supply case | ss | wcs | wcs | wcs |  | 125 | 3.6 | 12.9 | 3.133 | -11.31 | -4.18 | 7.438 | 1.112 | -18.5 | 0.6779 | 1.124 | 0.9746 | 90.35 |
| ff_125_3v0 | supply case | ff | bcs | bcs | bcs |  | 125 | 3 | 13.13 | 2.771 | -16.01 | -3.33 | 8.654 | 0.8038 | -12.81 | 1.044 | 1.085 | 0.972 | 79.02 |
| ff_125_3v6 | supply case | ff | bcs | bcs | bcs |  | 125 | 3.6 | 13.13 | 2.771 | -15.97 | -3.382 | 8.687 | 1.118 | -12.79 | 0.8577 | 1.082 | 0.972 | 78.94 |
| rppd_slow_at_fast_slow_m40 | resistor-layer crossing | ff | bcs | wcs | wcs | rhigh 1020, rppd 286, rsil 6.02 | -40 | 3.3 | 14.88 | 1.57 | -16.47 | -6.699 | 6.335 | 1.007 | -14.92 | 1.831 | 1.047 | 0.9754 | 72.7 |
| rppd_fast_at_fast_slow_m40 | resistor-layer crossing | ff | bcs | bcs | wcs | rhigh 1700, rppd 234, rsil 7.98 | -40 | 3.3 | 14.4 | 1.66 | -17.27 | -4.723 | 7.487 | 1.012 | -11.09 | 2.036 | 1.044 | 0.9711 | 72.94 |
| rhigh_slow_at_fast_slow_m40 | resistor-layer crossing | ff | bcs | wcs | wcs | rhigh 1700, rppd 234, rsil 6.02 | -40 | 3.3 | 14.4 | 1.66 | -17.27 | -4.723 | 7.487 | 1.012 | -11.09 | 2.036 | 1.044 | 0.9711 | 72.94 |
| rhigh_fast_at_fast_slow_m40 | resistor-layer crossing | ff | bcs | bcs | wcs | rhigh 1020, rppd 286, rsil 7.98 | -40 | 3.3 | 14.88 | 1.57 | -16.47 | -6.699 | 6.335 | 1.007 | -14.92 | 1.831 | 1.047 | 0.9754 | 72.7 |
| rsil_slow_at_fast_slow_m40 | resistor-layer crossing | ff | bcs | wcs | wcs | rhigh 1020, rppd 234, rsil 7.98 | -40 | 3.3 | 14.4 | 1.66 | -17.27 | -4.723 | 7.487 | 1.012 | -11.09 | 2.036 | 1.044 | 0.9711 | 72.94 |
| rsil_fast_at_fast_slow_m40 | resistor-layer crossing | ff | bcs | bcs | wcs | rhigh 1700, rppd 286, rsil 6.02 | -40 | 3.3 | 14.88 | 1.57 | -16.47 | -6.699 | 6.335 | 1.007 | -14.92 | 1.831 | 1.047 | 0.9754 | 72.7 |
| rppd_slow_at_ff_125 | resistor-layer crossing | ff | bcs | wcs | bcs | rhigh 1020, rppd 286, rsil 6.02 | 125 | 3.3 | 13.42 | 2.663 | -12.42 | -5.064 | 7.322 | 0.833 | -16.13 | 0.8541 | 1.087 | 0.9763 | 78.56 |
| rppd_fast_at_ff_125 | resistor-layer crossing | ff | bcs | bcs | bcs | rhigh 1700, rppd 234, rsil 7.98 | 125 | 3.3 | 13.13 | 2.771 | -15.98 | -3.388 | 8.674 | 0.8234 | -12.8 | 0.9351 | 1.083 | 0.972 | 78.96 |
| rhigh_slow_at_ff_125 | resistor-layer crossing | ff | bcs | wcs | bcs | rhigh 1700, rppd 234, rsil 6.02 | 125 | 3.3 | 13.13 | 2.771 | -15.98 | -3.388 | 8.674 | 0.8234 | -12.8 | 0.9351 | 1.083 | 0.972 | 78.96 |
| rhigh_fast_at_ff_125 | resistor-layer crossing | ff | bcs | bcs | bcs | rhigh 1020, rppd 286, rsil 7.98 | 125 | 3.3 | 13.42 | 2.663 | -12.42 | -5.064 | 7.322 | 0.833 | -16.13 | 0.8541 | 1.087 | 0.9763 | 78.56 |
| rsil_slow_at_ff_125 | resistor-layer crossing | ff | bcs | wcs | bcs | rhigh 1020, rppd 234, rsil 7.98 | 125 | 3.3 | 13.13 | 2.771 | -15.98 | -3.388 | 8.674 | 0.8234 | -12.8 | 0.9351 | 1.083 | 0.972 | 78.96 |
| rsil_fast_at_ff_125 | resistor-layer crossing | ff | bcs | bcs | bcs | rhigh 1700, rppd 286, rsil 6.02 | 125 | 3.3 | 13.42 | 2.663 | -12.42 | -5.064 | 7.322 | 0.833 | -16.13 | 0.8541 | 1.087 | 0.9763 | 78.56 |
| rppd_slow_at_slow_fast_125 | resistor-layer crossing | ss | wcs | wcs | bcs | rhigh 1020, rppd 286, rsil 6.02 | 125 | 3.3 | 12.89 | 3.137 | -11.22 | -4.301 | 7.427 | 0.8215 | -16.55 | 0.7161 | 1.125 | 0.9758 | 89.55 |
| rppd_fast_at_slow_fast_125 | resistor-layer crossing | ss | wcs | bcs | bcs | rhigh 1700, rppd 234, rsil 7.98 | 125 | 3.3 | 12.58 | 3.267 | -14.31 | -2.591 | 8.799 | 0.83 | -13.86 | 0.7824 | 1.127 | 0.9715 | 90.73 |
| rhigh_slow_at_slow_fast_125 | resistor-layer crossing | ss | wcs | wcs | bcs | rhigh 1700, rppd 234, rsil 6.02 | 125 | 3.3 | 12.58 | 3.267 | -14.31 | -2.591 | 8.799 | 0.83 | -13.86 | 0.7824 | 1.127 | 0.9715 | 90.73 |
| rhigh_fast_at_slow_fast_125 | resistor-layer crossing | ss | wcs | bcs | bcs | rhigh 1020, rppd 286, rsil 7.98 | 125 | 3.3 | 12.89 | 3.137 | -11.22 | -4.301 | 7.427 | 0.8215 | -16.55 | 0.7161 | 1.125 | 0.9758 | 89.55 |
| rsil_slow_at_slow_fast_125 | resistor-layer crossing | ss | wcs | wcs | bcs | rhigh 1020, rppd 234, rsil 7.98 | 125 | 3.3 | 12.58 | 3.267 | -14.31 | -2.591 | 8.799 | 0.83 | -13.86 | 0.7824 | 1.127 | 0.9715 | 90.73 |
| rsil_fast_at_slow_fast_125 | resistor-layer crossing | ss | wcs | bcs | bcs | rhigh 1700, rppd 286, rsil 6.02 | 125 | 3.3 | 12.89 | 3.137 | -11.22 | -4.301 | 7.427 | 0.8215 | -16.55 | 0.7161 | 1.125 | 0.9758 | 89.55 |
| res_3sigma_tt_m40 | resistor-layer crossing | tt | typ | typ | typ | rhigh 1127, rppd 278.7, rsil 7 | -40 | 3.3 | 14.49 | 1.758 | -15.68 | -6.005 | 6.504 | 1.014 | -14.58 | 1.674 | 1.06 | 0.9752 | 74.69 |
| res_3sigma_tt_125 | resistor-layer crossing | tt | typ | typ | typ | rhigh 1593, rppd 241.3, rsil 7 | 125 | 3.3 | 12.93 | 2.976 | -14.68 | -3.227 | 8.509 | 0.818 | -14.63 | 0.8616 | 1.101 | 0.972 | 84.44 |

## Worst case of each row

| row | limit | specification | sign-off corners | crossings | resistor-layer crossings | supply cases |
|---|---|---|---|---|---|---|
| s21 | at least 12 dB | 12.9 at ss_125 | 12.58 at slow_fast_125 | 12.78 at slowhbt_fastmos_125 | 12.58 at rppd_fast_at_slow_fast_125 | 12.9 at ss_125_3v6 |
| nf | at most 3.5 dB | 3.133 at ss_125 | 3.267 at slow_fast_125 | 3.191 at slowhbt_fastmos_125 | 3.267 at rppd_fast_at_slow_fast_125 | 3.133 at ss_125_3v6 |
| s11 | at most -10 dB | -11.29 at ss_125 | -11.29 at ss_125 | -12.49 at fast_slow_125 | -11.22 at rppd_slow_at_slow_fast_125 | -11.24 at ss_125_3v0 |
| iip3 | at least -8 dBm | -5.727 at ss_m40 | -6.699 at fast_slow_m40 | -6.009 at fast_slow_27 | -6.699 at rppd_slow_at_fast_slow_m40 | -5.73 at ss_m40_3v0 |
| supply | at most 10 mA | 8.674 at ff_125 | 8.799 at slow_fast_125 | 8.097 at slow_fast_27 | 8.799 at rppd_fast_at_slow_fast_125 | 8.687 at ff_125_3v6 |
| vce | at most 1.5 V | 1.021 at ss_m40 | 1.021 at ss_m40 | 1.026 at slow_fast_m40 | 1.014 at res_3sigma_tt_m40 | 1.187 at ss_m40_3v6 |
| s22 (stretch) | at most -10 dB | -10.3 at ff_m40 | -10.3 at ff_m40 | -11.61 at slow_fast_m40 | -11.09 at rppd_fast_at_fast_slow_m40 | -12.79 at ff_125_3v6 |
| fom (stretch) | at least 1 1/mW | 0.7406 at ss_125 | 0.7406 at ss_125 | 0.7628 at slowhbt_fastmos_125 | 0.7161 at rppd_slow_at_slow_fast_125 | 0.6779 at ss_125_3v6 |
| stability_k | at least 1 | 1.045 at ff_m40 | 1.045 at ff_m40 | 1.046 at fasthbt_slowmos_m40 | 1.044 at rppd_fast_at_fast_slow_m40 | 1.075 at ss_m40_3v6 |
| stability_delta | at most 1 | 0.975 at ss_m40 | 0.9754 at fast_slow_m40 | 0.9752 at fast_slow_27 | 0.9763 at rppd_slow_at_ff_125 | 0.975 at ss_m40_3v0 |
| phase_margin | at least 45 deg | 72 at ff_m40 | 72 at ff_m40 | 72.21 at fasthbt_slowmos_m40 | 72.7 at rppd_slow_at_fast_slow_m40 | 78.17 at ss_m40_3v0 |

## Findings

- s11 at rppd_slow_at_slow_fast_125 (-11.22) is worse than every sign-off corner (-11.29 at ss_125); keep the crossing as a corner
- s11 at rhigh_fast_at_slow_fast_125 (-11.22) is worse than every sign-off corner (-11.29 at ss_125); keep the crossing as a corner
- s11 at rsil_fast_at_slow_fast_125 (-11.22) is worse than every sign-off corner (-11.29 at ss_125); keep the crossing as a corner
- vce at slow_fast_m40 (1.026) is worse than every sign-off corner (1.021 at ss_m40); keep the crossing as a corner
- vce at slowhbt_fastmos_m40 (1.024) is worse than every sign-off corner (1.021 at ss_m40); keep the crossing as a corner
- stability_k at rppd_fast_at_fast_slow_m40 (1.044) is worse than every sign-off corner (1.045 at ff_m40); keep the crossing as a corner
- stability_k at rhigh_slow_at_fast_slow_m40 (1.044) is worse than every sign-off corner (1.045 at ff_m40); keep the crossing as a corner
- stability_k at rsil_slow_at_fast_slow_m40 (1.044) is worse than every sign-off corner (1.045 at ff_m40); keep the crossing as a corner
- stability_delta at rppd_slow_at_ff_125 (0.9763) is worse than every sign-off corner (0.9754 at fast_slow_m40); keep the crossing as a corner
- stability_delta at rhigh_fast_at_ff_125 (0.9763) is worse than every sign-off corner (0.9754 at fast_slow_m40); keep the crossing as a corner
- stability_delta at rsil_fast_at_ff_125 (0.9763) is worse than every sign-off corner (0.9754 at fast_slow_m40); keep the crossing as a corner
- stability_delta at rppd_slow_at_slow_fast_125 (0.9758) is worse than every sign-off corner (0.9754 at fast_slow_m40); keep the crossing as a corner
- stability_delta at rhigh_fast_at_slow_fast_125 (0.9758) is worse than every sign-off corner (0.9754 at fast_slow_m40); keep the crossing as a corner
- stability_delta at rsil_fast_at_slow_fast_125 (0.9758) is worse than every sign-off corner (0.9754 at fast_slow_m40); keep the crossing as a corner
