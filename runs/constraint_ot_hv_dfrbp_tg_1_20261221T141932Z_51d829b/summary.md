Run constraint_ot_hv_dfrbp_tg_1_20261221T141932Z_51d829b.

# ot_hv_dfrbp_tg_1 constraint bench

Netlist: build/extracted/ot_hv_dfrbp_tg_1.spice. The load of the Liberty's constraint searches on Q and on Q_N, D and the clock under test at the slews of each case, other edges 100 ps (20 to 80 %). A push-out is CLK to Q at the Liberty value against CLK to Q of a reference, less 1, and a Q that ends off its rail counts to the end of the run. A setup or hold case starts with a clock edge that stores the old D, 7 ns ahead of the clock under test at the nominal slews and 11 ns ahead with a slow edge. A setup or hold reference keeps D still, a width reference has a pulse of 4 ns and a recovery reference releases RESET_B 4 ns ahead of the clock.

| corner | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|
| tt | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib | 96.1 |
| ss | 3 | 125 | lib/ot_hv_ss_3p00V_125C.lib | 92.9 |

| row | figure | limit | tt | ss |
|---|---|---|---|---|
| tg_constraint_nominal | nominal_pushout | at most 0.1 | 0.08328 | 0.08768 |
| tg_hold_slow_clock | hold_pushout | at most 0.1 | 0.07223 | 0.07837 |
| tg_constraint_slow_data | data_slew_pushout | at most 0.1 | 35.83 MISS | 23.17 MISS |
| tg_clock_width | width_pushout | at most 0.1 | 0.02763 | 0.04286 |
| tg_recovery | recovery_pushout | at most 0.1 | 0.08839 | 0.09165 |

| corner | case | Liberty (ps) | reference CLK to Q (ps) | CLK to Q (ps) | push-out |
|---|---|---|---|---|---|
| tt | setup_rise_c0p05_d0p05 | -19 | 336 | 364 | 0.083 |
| tt | setup_fall_c0p05_d0p05 | 12 | 326 | 345 | 0.058 |
| tt | hold_rise_c0p05_d0p05 | 93 | 326 | 345 | 0.057 |
| tt | hold_fall_c0p05_d0p05 | 35 | 336 | 357 | 0.064 |
| tt | hold_rise_c0p5_d0p05 | 179 | 423 | 445 | 0.052 |
| tt | hold_fall_c0p5_d0p05 | 98 | 429 | 460 | 0.072 |
| tt | hold_rise_c2_d0p05 | 281 | 549 | 573 | 0.043 |
| tt | hold_fall_c2_d0p05 | 169 | 543 | 575 | 0.059 |
| tt | setup_rise_c0p05_d0p5 | -19 | 336 | 12000 | 34.750 |
| tt | setup_fall_c0p05_d0p5 | 12 | 326 | 12000 | 35.824 |
| tt | hold_rise_c0p05_d0p5 | 93 | 326 | 365 | 0.120 |
| tt | hold_fall_c0p05_d0p5 | 35 | 336 | 373 | 0.112 |
| tt | setup_rise_c0p05_d2 | -19 | 336 | 12000 | 34.751 |
| tt | setup_fall_c0p05_d2 | 12 | 326 | 12000 | 35.828 |
| tt | hold_rise_c0p05_d2 | 93 | 326 | 420 | 0.288 |
| tt | hold_fall_c0p05_d2 | 35 | 336 | 398 | 0.185 |
| tt | width_high_rise_c0p05_d0p05 | 252 | 336 | 337 | 0.003 |
| tt | width_high_fall_c0p05_d0p05 | 252 | 326 | 325 | -0.004 |
| tt | width_low_rise_c0p05_d0p05 | 167 | 336 | 345 | 0.028 |
| tt | width_low_fall_c0p05_d0p05 | 167 | 326 | 317 | -0.028 |
| tt | recovery_rise_c0p05_d0p05 | -63 | 336 | 365 | 0.087 |
| tt | recovery_clocked_rise_c0p05_d0p05 | -63 | 336 | 365 | 0.088 |
| ss | setup_rise_c0p05_d0p05 | -15 | 501 | 545 | 0.088 |
| ss | setup_fall_c0p05_d0p05 | 25 | 497 | 535 | 0.078 |
| ss | hold_rise_c0p05_d0p05 | 130 | 497 | 525 | 0.058 |
| ss | hold_fall_c0p05_d0p05 | 44 | 501 | 542 | 0.082 |
| ss | hold_rise_c0p5_d0p05 | 242 | 621 | 655 | 0.054 |
| ss | hold_fall_c0p5_d0p05 | 135 | 623 | 672 | 0.078 |
| ss | hold_rise_c2_d0p05 | 416 | 829 | 864 | 0.042 |
| ss | hold_fall_c2_d0p05 | 262 | 817 | 869 | 0.063 |
| ss | setup_rise_c0p05_d0p5 | -15 | 501 | 12000 | 22.970 |
| ss | setup_fall_c0p05_d0p5 | 25 | 497 | 12000 | 23.162 |
| ss | hold_rise_c0p05_d0p5 | 130 | 497 | 535 | 0.078 |
| ss | hold_fall_c0p05_d0p5 | 44 | 501 | 553 | 0.104 |
| ss | setup_rise_c0p05_d2 | -15 | 501 | 12000 | 22.971 |
| ss | setup_fall_c0p05_d2 | 25 | 497 | 12000 | 23.165 |
| ss | hold_rise_c0p05_d2 | 130 | 497 | 593 | 0.193 |
| ss | hold_fall_c0p05_d2 | 44 | 501 | 601 | 0.200 |
| ss | width_high_rise_c0p05_d0p05 | 384 | 501 | 502 | 0.003 |
| ss | width_high_fall_c0p05_d0p05 | 384 | 497 | 495 | -0.004 |
| ss | width_low_rise_c0p05_d0p05 | 260 | 501 | 522 | 0.043 |
| ss | width_low_fall_c0p05_d0p05 | 260 | 497 | 494 | -0.005 |
| ss | recovery_rise_c0p05_d0p05 | -81 | 501 | 546 | 0.090 |
| ss | recovery_clocked_rise_c0p05_d0p05 | -81 | 501 | 547 | 0.092 |
