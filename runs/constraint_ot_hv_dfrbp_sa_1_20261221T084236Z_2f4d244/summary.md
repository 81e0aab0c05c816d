Run constraint_ot_hv_dfrbp_sa_1_20261221T084236Z_2f4d244.

# ot_hv_dfrbp_sa_1 constraint bench

Netlist: build/extracted/ot_hv_dfrbp_sa_1.spice. The load of the Liberty's constraint searches on Q and on Q_N, D and the clock under test at the slews of each case, other edges 100 ps (20 to 80 %). A push-out is CLK to Q at the Liberty value against CLK to Q of a reference, less 1, and a Q that ends off its rail counts to the end of the run. A setup or hold reference keeps D still, a width reference has a pulse of 4 ns and a recovery reference releases RESET_B 4 ns ahead of the clock.

| corner | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|
| tt | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib | 97.1 |
| ss | 3 | 125 | lib/ot_hv_ss_3p00V_125C.lib | 81.8 |

| row | figure | limit | tt | ss |
|---|---|---|---|---|
| sa_hold_slow_clock | hold_pushout | at most 0.1 | 0.07935 | 0.08128 |
| sa_constraint_slow_data | data_slew_pushout | at most 0.1 | 20.96 MISS | 0.7845 MISS |
| sa_clock_width | width_pushout | at most 0.1 | 0.06399 | 0.06397 |
| sa_recovery | recovery_pushout | at most 0.1 | 0.08692 | 0.092 |

| corner | case | Liberty (ps) | reference CLK to Q (ps) | CLK to Q (ps) | push-out |
|---|---|---|---|---|---|
| tt | hold_rise_c0p5_d0p05 | 247 | 618 | 667 | 0.079 |
| tt | hold_fall_c0p5_d0p05 | 416 | 550 | 581 | 0.056 |
| tt | hold_rise_c2_d0p05 | 306 | 681 | 732 | 0.075 |
| tt | hold_fall_c2_d0p05 | 472 | 614 | 648 | 0.056 |
| tt | setup_rise_c0p05_d0p5 | -111 | 481 | 639 | 0.329 |
| tt | setup_fall_c0p05_d0p5 | -98 | 548 | 718 | 0.309 |
| tt | hold_rise_c0p05_d0p5 | 184 | 548 | 650 | 0.184 |
| tt | hold_fall_c0p05_d0p5 | 352 | 481 | 651 | 0.355 |
| tt | setup_rise_c0p05_d2 | -111 | 481 | 684 | 0.423 |
| tt | setup_fall_c0p05_d2 | -98 | 547 | 12000 | 20.956 |
| tt | hold_rise_c0p05_d2 | 184 | 547 | 879 | 0.608 |
| tt | hold_fall_c0p05_d2 | 352 | 481 | 741 | 0.541 |
| tt | width_high_rise_c0p05_d0p05 | 283 | 481 | 481 | 0.001 |
| tt | width_high_fall_c0p05_d0p05 | 283 | 548 | 549 | 0.001 |
| tt | width_low_rise_c0p05_d0p05 | 643 | 481 | 511 | 0.064 |
| tt | width_low_fall_c0p05_d0p05 | 643 | 542 | 574 | 0.058 |
| tt | recovery_rise_c0p05_d0p05 | -81 | 484 | 478 | -0.011 |
| tt | recovery_clocked_rise_c0p05_d0p05 | -81 | 482 | 524 | 0.087 |
| ss | hold_rise_c0p5_d0p05 | 372 | 939 | 1015 | 0.081 |
| ss | hold_fall_c0p5_d0p05 | 611 | 825 | 873 | 0.058 |
| ss | hold_rise_c2_d0p05 | 491 | 1068 | 1148 | 0.075 |
| ss | hold_fall_c2_d0p05 | 726 | 955 | 1010 | 0.058 |
| ss | setup_rise_c0p05_d0p5 | -173 | 726 | 1022 | 0.407 |
| ss | setup_fall_c0p05_d0p5 | -146 | 841 | 1038 | 0.234 |
| ss | hold_rise_c0p05_d0p5 | 281 | 841 | 929 | 0.106 |
| ss | hold_fall_c0p05_d0p5 | 523 | 726 | 953 | 0.311 |
| ss | setup_rise_c0p05_d2 | -173 | 726 | 1296 | 0.785 |
| ss | setup_fall_c0p05_d2 | -146 | 836 | 1442 | 0.724 |
| ss | hold_rise_c0p05_d2 | 281 | 836 | 1058 | 0.265 |
| ss | hold_fall_c0p05_d2 | 523 | 726 | 1189 | 0.637 |
| ss | width_high_rise_c0p05_d0p05 | 434 | 727 | 728 | 0.002 |
| ss | width_high_fall_c0p05_d0p05 | 434 | 841 | 842 | 0.002 |
| ss | width_low_rise_c0p05_d0p05 | 1033 | 726 | 773 | 0.064 |
| ss | width_low_fall_c0p05_d0p05 | 1033 | 832 | 880 | 0.058 |
| ss | recovery_rise_c0p05_d0p05 | -129 | 731 | 724 | -0.010 |
| ss | recovery_clocked_rise_c0p05_d0p05 | -129 | 728 | 795 | 0.092 |
