Run reset_ot_hv_dfrbp_sa_1_20261220T161410Z_336430e.

# ot_hv_dfrbp_sa_1 reset bench

Netlist: build/extracted/ot_hv_dfrbp_sa_1.spice. Load 24 fF on Q and on Q_N, edges 100 ps (20 to 80 %) but the slow clock. Limits from the rows of the signoff configuration.

| corner | models | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|---|
| fs | mos_fs | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib (tt edges, supply and temperature) | 13.5 |
| sf | mos_sf | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib (tt edges, supply and temperature) | 9.8 |

| row | figure | limit | unit | fs | sf |
|---|---|---|---|---|---|
| sa_reset_clk_high | reset_clk_high_deviation | at most 0.1 | VDD | 0.00557 | 0.005731 |
| sa_reset_removal | removal_deviation | at most 0.1 | VDD | 0.009788 | 0.008906 |
| sa_reset_recovery | recovery_deviation | at most 0.1 | VDD | 0.00843 | 0.01055 |
| sa_setup_rise_slow_clock | setup_rise_deviation | at most 0.1 | VDD | 0.01146 | 0.01007 |
| sa_setup_fall_slow_clock | setup_fall_deviation | at most 0.1 | VDD | 0.00842 | 0.01055 |
| sa_reset_current_clk_low | reset_current_clk_low_na | at most 100 | nA | 2.89 | 3.002 |
| sa_reset_current_clk_high | reset_current_clk_high_na | at most 100 | nA | 0.0007916 | 0.002487 |
