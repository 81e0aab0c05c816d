Run constraint_ot_hv_dfrbp_hl_1_20261221T141932Z_51d829b.

# ot_hv_dfrbp_hl_1 constraint bench

Netlist: build/extracted/ot_hv_dfrbp_hl_1.spice. The load of the Liberty's constraint searches on Q and on Q_N, D and the clock under test at the slews of each case, other edges 100 ps (20 to 80 %). A push-out is CLK to Q at the Liberty value against CLK to Q of a reference, less 1, and a Q that ends off its rail counts to the end of the run. A setup or hold case starts with a clock edge that stores the old D, 7 ns ahead of the clock under test at the nominal slews and 11 ns ahead with a slow edge. A setup or hold reference keeps D still, a width reference has a pulse of 4 ns and a recovery reference releases RESET_B 4 ns ahead of the clock.

| corner | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|
| tt | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib | 128.1 |
| ss | 3 | 125 | lib/ot_hv_ss_3p00V_125C.lib | 126.1 |

| row | figure | limit | tt | ss |
|---|---|---|---|---|
| hl_constraint_nominal | nominal_pushout | at most 0.1 | 0.07215 | 0.07147 |
| hl_hold_slow_clock | hold_pushout | at most 0.1 | 0.003278 | 0.007007 |
| hl_constraint_slow_data | data_slew_pushout | at most 0.1 | 25.95 MISS | 16.67 MISS |
| hl_clock_width | width_pushout | at most 0.1 | 0.05336 | 0.05495 |
| hl_recovery | recovery_pushout | at most 0.1 | 0.08042 | 0.07974 |

| corner | case | Liberty (ps) | reference CLK to Q (ps) | CLK to Q (ps) | push-out |
|---|---|---|---|---|---|
| tt | setup_rise_c0p05_d0p05 | -190 | 544 | 584 | 0.072 |
| tt | setup_fall_c0p05_d0p05 | -177 | 445 | 471 | 0.059 |
| tt | hold_rise_c0p05_d0p05 | 296 | 445 | 442 | -0.007 |
| tt | hold_fall_c0p05_d0p05 | 347 | 544 | 547 | 0.005 |
| tt | hold_rise_c0p5_d0p05 | 367 | 516 | 513 | -0.006 |
| tt | hold_fall_c0p5_d0p05 | 416 | 615 | 617 | 0.003 |
| tt | hold_rise_c2_d0p05 | 438 | 586 | 583 | -0.005 |
| tt | hold_fall_c2_d0p05 | 484 | 684 | 684 | 0.000 |
| tt | setup_rise_c0p05_d0p5 | -190 | 544 | 12000 | 21.045 |
| tt | setup_fall_c0p05_d0p5 | -177 | 445 | 534 | 0.200 |
| tt | hold_rise_c0p05_d0p5 | 296 | 445 | 512 | 0.150 |
| tt | hold_fall_c0p05_d0p5 | 347 | 544 | 12000 | 21.045 |
| tt | setup_rise_c0p05_d2 | -190 | 544 | 12000 | 21.046 |
| tt | setup_fall_c0p05_d2 | -177 | 445 | 12000 | 25.947 |
| tt | hold_rise_c0p05_d2 | 296 | 445 | 12000 | 25.947 |
| tt | hold_fall_c0p05_d2 | 347 | 544 | 12000 | 21.046 |
| tt | width_high_rise_c0p05_d0p05 | 182 | 544 | 555 | 0.020 |
| tt | width_high_fall_c0p05_d0p05 | 182 | 445 | 446 | 0.002 |
| tt | width_low_rise_c0p05_d0p05 | 279 | 544 | 573 | 0.053 |
| tt | width_low_fall_c0p05_d0p05 | 279 | 445 | 462 | 0.037 |
| tt | recovery_rise_c0p05_d0p05 | 100 | 545 | 585 | 0.072 |
| tt | recovery_clocked_rise_c0p05_d0p05 | 100 | 544 | 588 | 0.080 |
| ss | setup_rise_c0p05_d0p05 | -283 | 836 | 896 | 0.071 |
| ss | setup_fall_c0p05_d0p05 | -265 | 679 | 722 | 0.063 |
| ss | hold_rise_c0p05_d0p05 | 447 | 679 | 674 | -0.007 |
| ss | hold_fall_c0p05_d0p05 | 552 | 836 | 844 | 0.009 |
| ss | hold_rise_c0p5_d0p05 | 545 | 778 | 773 | -0.006 |
| ss | hold_fall_c0p5_d0p05 | 647 | 935 | 941 | 0.007 |
| ss | hold_rise_c2_d0p05 | 679 | 913 | 908 | -0.005 |
| ss | hold_fall_c2_d0p05 | 779 | 1069 | 1074 | 0.004 |
| ss | setup_rise_c0p05_d0p5 | -283 | 836 | 12000 | 13.348 |
| ss | setup_fall_c0p05_d0p5 | -265 | 679 | 739 | 0.087 |
| ss | hold_rise_c0p05_d0p5 | 447 | 679 | 681 | 0.002 |
| ss | hold_fall_c0p05_d0p5 | 552 | 836 | 870 | 0.040 |
| ss | setup_rise_c0p05_d2 | -283 | 836 | 12000 | 13.350 |
| ss | setup_fall_c0p05_d2 | -265 | 679 | 12000 | 16.668 |
| ss | hold_rise_c0p05_d2 | 447 | 679 | 12000 | 16.668 |
| ss | hold_fall_c0p05_d2 | 552 | 836 | 12000 | 13.350 |
| ss | width_high_rise_c0p05_d0p05 | 298 | 836 | 855 | 0.023 |
| ss | width_high_fall_c0p05_d0p05 | 298 | 679 | 679 | -0.000 |
| ss | width_low_rise_c0p05_d0p05 | 445 | 836 | 882 | 0.055 |
| ss | width_low_fall_c0p05_d0p05 | 445 | 679 | 704 | 0.037 |
| ss | recovery_rise_c0p05_d0p05 | 174 | 838 | 900 | 0.074 |
| ss | recovery_clocked_rise_c0p05_d0p05 | 174 | 836 | 903 | 0.080 |
