Run constraint_ot_hv_dfrbp_sa_1_20261221T141932Z_51d829b.

# ot_hv_dfrbp_sa_1 constraint bench

Netlist: build/extracted/ot_hv_dfrbp_sa_1.spice. The load of the Liberty's constraint searches on Q and on Q_N, D and the clock under test at the slews of each case, other edges 100 ps (20 to 80 %). A push-out is CLK to Q at the Liberty value against CLK to Q of a reference, less 1, and a Q that ends off its rail counts to the end of the run. A setup or hold case starts with a clock edge that stores the old D, 7 ns ahead of the clock under test at the nominal slews and 11 ns ahead with a slow edge. A setup or hold reference keeps D still, a width reference has a pulse of 4 ns and a recovery reference releases RESET_B 4 ns ahead of the clock.

| corner | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|
| tt | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib | 136.8 |
| ss | 3 | 125 | lib/ot_hv_ss_3p00V_125C.lib | 132.2 |

| row | figure | limit | tt | ss |
|---|---|---|---|---|
| sa_constraint_nominal | nominal_pushout | at most 0.1 | 0.08657 | 0.08771 |
| sa_hold_slow_clock | hold_pushout | at most 0.1 | 0.07995 | 0.08031 |
| sa_constraint_slow_data | data_slew_pushout | at most 0.1 | 22.77 MISS | 0.7027 MISS |
| sa_clock_width | width_pushout | at most 0.1 | 0.06652 | 0.06886 |
| sa_recovery | recovery_pushout | at most 0.1 | 0.07784 | 0.08759 |

| corner | case | Liberty (ps) | reference CLK to Q (ps) | CLK to Q (ps) | push-out |
|---|---|---|---|---|---|
| tt | setup_rise_c0p05_d0p05 | -111 | 710 | 748 | 0.054 |
| tt | setup_fall_c0p05_d0p05 | -89 | 501 | 544 | 0.087 |
| tt | hold_rise_c0p05_d0p05 | 186 | 501 | 539 | 0.076 |
| tt | hold_fall_c0p05_d0p05 | 328 | 710 | 760 | 0.071 |
| tt | hold_rise_c0p5_d0p05 | 250 | 576 | 622 | 0.080 |
| tt | hold_fall_c0p5_d0p05 | 391 | 780 | 834 | 0.069 |
| tt | hold_rise_c2_d0p05 | 308 | 639 | 687 | 0.075 |
| tt | hold_fall_c2_d0p05 | 447 | 843 | 901 | 0.069 |
| tt | setup_rise_c0p05_d0p5 | -111 | 710 | 876 | 0.234 |
| tt | setup_fall_c0p05_d0p5 | -89 | 507 | 664 | 0.311 |
| tt | hold_rise_c0p05_d0p5 | 186 | 507 | 603 | 0.190 |
| tt | hold_fall_c0p05_d0p5 | 328 | 710 | 909 | 0.280 |
| tt | setup_rise_c0p05_d2 | -111 | 710 | 916 | 0.291 |
| tt | setup_fall_c0p05_d2 | -89 | 505 | 12000 | 22.770 |
| tt | hold_rise_c0p05_d2 | 186 | 505 | 818 | 0.620 |
| tt | hold_fall_c0p05_d2 | 328 | 710 | 978 | 0.378 |
| tt | width_high_rise_c0p05_d0p05 | 295 | 710 | 723 | 0.018 |
| tt | width_high_fall_c0p05_d0p05 | 295 | 507 | 506 | -0.001 |
| tt | width_low_rise_c0p05_d0p05 | 635 | 710 | 747 | 0.053 |
| tt | width_low_fall_c0p05_d0p05 | 635 | 501 | 534 | 0.067 |
| tt | recovery_rise_c0p05_d0p05 | -85 | 713 | 710 | -0.004 |
| tt | recovery_clocked_rise_c0p05_d0p05 | -85 | 711 | 766 | 0.078 |
| ss | setup_rise_c0p05_d0p05 | -173 | 1086 | 1152 | 0.061 |
| ss | setup_fall_c0p05_d0p05 | -129 | 763 | 830 | 0.088 |
| ss | hold_rise_c0p05_d0p05 | 289 | 763 | 821 | 0.076 |
| ss | hold_fall_c0p05_d0p05 | 486 | 1086 | 1163 | 0.071 |
| ss | hold_rise_c0p5_d0p05 | 376 | 869 | 939 | 0.080 |
| ss | hold_fall_c0p5_d0p05 | 574 | 1185 | 1267 | 0.070 |
| ss | hold_rise_c2_d0p05 | 496 | 999 | 1072 | 0.074 |
| ss | hold_fall_c2_d0p05 | 689 | 1315 | 1406 | 0.070 |
| ss | setup_rise_c0p05_d0p5 | -173 | 1086 | 1409 | 0.297 |
| ss | setup_fall_c0p05_d0p5 | -129 | 771 | 950 | 0.232 |
| ss | hold_rise_c0p05_d0p5 | 289 | 771 | 849 | 0.101 |
| ss | hold_fall_c0p05_d0p5 | 486 | 1086 | 1370 | 0.261 |
| ss | setup_rise_c0p05_d2 | -173 | 1086 | 1691 | 0.556 |
| ss | setup_fall_c0p05_d2 | -129 | 767 | 1306 | 0.703 |
| ss | hold_rise_c0p05_d2 | 289 | 767 | 974 | 0.270 |
| ss | hold_fall_c0p05_d2 | 486 | 1086 | 1557 | 0.433 |
| ss | width_high_rise_c0p05_d0p05 | 453 | 1086 | 1106 | 0.018 |
| ss | width_high_fall_c0p05_d0p05 | 453 | 772 | 771 | -0.001 |
| ss | width_low_rise_c0p05_d0p05 | 1014 | 1086 | 1146 | 0.055 |
| ss | width_low_fall_c0p05_d0p05 | 1014 | 763 | 816 | 0.069 |
| ss | recovery_rise_c0p05_d0p05 | -138 | 1091 | 1091 | -0.000 |
| ss | recovery_clocked_rise_c0p05_d0p05 | -138 | 1088 | 1183 | 0.088 |
