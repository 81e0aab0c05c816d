Run reset_ot_hv_dfrbp_hl_1_20261220T193957Z_9cdbb54.

# ot_hv_dfrbp_hl_1 reset bench

Netlist: build/extracted/ot_hv_dfrbp_hl_1.spice. Load 24 fF on Q and on Q_N, edges 100 ps (20 to 80 %) but the slow clock. Limits from the rows of the signoff configuration.

| corner | models | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|---|
| fs | mos_fs | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib (tt edges, supply and temperature) | 30.6 |
| sf | mos_sf | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib (tt edges, supply and temperature) | 28.9 |

| row | figure | limit | unit | fs | sf |
|---|---|---|---|---|---|
| hl_reset_clk_high | reset_clk_high_deviation | at most 0.1 | VDD | 0.00162 | 0.001366 |
| hl_reset_removal | removal_deviation | at most 0.1 | VDD | 0.02871 | 0.07909 |
| hl_reset_recovery | recovery_deviation | at most 0.1 | VDD | 0.000232 | 0.0001926 |
| hl_reset_window_pulse | window_pulse_deviation | at most 0.1 | VDD | 0.001622 | 0.001371 |
| hl_setup_rise_slow_clock | setup_rise_deviation | at most 0.1 | VDD | 0.001517 | 0.001271 |
| hl_setup_fall_slow_clock | setup_fall_deviation | at most 0.1 | VDD | 0.0002389 | 0.0001982 |
