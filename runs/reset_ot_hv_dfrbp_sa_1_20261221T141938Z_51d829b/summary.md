Run reset_ot_hv_dfrbp_sa_1_20261221T141938Z_51d829b.

# ot_hv_dfrbp_sa_1 reset bench

Netlist: build/extracted/ot_hv_dfrbp_sa_1.spice. Load 24 fF on Q and on Q_N, edges 100 ps (20 to 80 %) but the slow clock. Limits from the rows of the signoff configuration.

| corner | models | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|---|
| tt | mos_tt | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib | 20.6 |
| ss | mos_ss | 3 | 125 | lib/ot_hv_ss_3p00V_125C.lib | 20.4 |
| fs | mos_fs | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib (tt edges, supply and temperature) | 20.2 |
| sf | mos_sf | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib (tt edges, supply and temperature) | 20.2 |

| row | figure | limit | unit | tt | ss | fs | sf |
|---|---|---|---|---|---|---|---|
| sa_reset_clk_high | reset_clk_high_deviation | at most 0.1 | VDD | 0.0001422 | 0.0002139 | 0.0001451 | 0.0001372 |
| sa_reset_removal | removal_deviation | at most 0.1 | VDD | 0.0005006 | 0.0004403 | 0.0004967 | 0.0005103 |
| sa_reset_recovery | recovery_deviation | at most 0.1 | VDD | 0.0003124 | 0.00031 | 0.0003036 | 0.0003194 |
| sa_setup_rise_slow_clock | setup_rise_deviation | at most 0.1 | VDD | 0.0003069 | 0.000278 | 0.0003283 | 0.000284 |
| sa_setup_fall_slow_clock | setup_fall_deviation | at most 0.1 | VDD | 0.000313 | 0.0003103 | 0.0003042 | 0.0003191 |
| sa_reset_current_clk_low | reset_current_clk_low_na | at most 100 | nA | 2.895 | 4.238 | 2.832 | 2.959 |
| sa_reset_current_clk_high | reset_current_clk_high_na | at most 100 | nA | 0.001323 | 0.1563 | 0.00114 | 0.003158 |
