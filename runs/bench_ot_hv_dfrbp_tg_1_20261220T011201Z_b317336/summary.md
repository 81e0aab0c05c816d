Run bench_ot_hv_dfrbp_tg_1_20261220T011201Z_b317336.

# ot_hv_dfrbp_tg_1 function bench

Netlist: netlist/ot_hv_dfrbp_tg_1.spice. Load 24 fF on Q and on Q_N.

| step | Q expected | Q, Q_N at tt (V) | Q, Q_N at ss (V) |
|---|---|---|---|
| reset_clk_low | 0 | 0.00, 3.30 | 0.00, 3.00 |
| reset_through_rise | 0 | 0.00, 3.30 | 0.00, 3.00 |
| release_clk_high | 0 | 0.00, 3.30 | 0.00, 3.00 |
| capture_one | 1 | 3.30, 0.00 | 3.00, 0.00 |
| hold_falling_edge | 1 | 3.30, 0.00 | 3.00, 0.00 |
| capture_zero | 0 | 0.00, 3.30 | 0.00, 3.00 |
| hold_slow_fall | 0 | 0.00, 3.30 | 0.00, 3.00 |
| capture_after_slow_fall | 1 | 3.30, 0.00 | 3.00, 0.00 |
| reset_clk_low_from_one | 0 | 0.00, 3.30 | 0.00, 2.98 |
| capture_after_release | 1 | 3.30, 0.00 | 3.00, 0.00 |
| reset_clk_high | 0 | 0.00, 3.30 | 0.00, 3.00 |
| release_clk_high_from_one | 0 | -0.00, 3.30 | -0.00, 3.00 |
| capture_last | 1 | 3.30, 0.00 | 3.00, 0.00 |

| delay (ps) | tt | ss |
|---|---|---|
| clk_q_rise | 394 | 591 |
| clk_q_fall | 395 | 596 |
| clk_qn_fall | 490 | 730 |
| clk_qn_rise | 491 | 741 |
| reset_q_fall | 466 | 720 |
