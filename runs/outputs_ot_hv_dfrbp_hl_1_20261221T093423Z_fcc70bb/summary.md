Run outputs_ot_hv_dfrbp_hl_1_20261221T093423Z_fcc70bb.

# ot_hv_dfrbp_hl_1 output load bench

Netlist: build/extracted/ot_hv_dfrbp_hl_1.spice. Each output of a copy is judged at its own load against the Liberty, with the other output at the third load of the tables or at its max_capacitance. A deviation is how far the cell is slower than the Liberty, less 2 ps, over the Liberty value.

| corner | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|
| tt | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib | 18.5 |
| ss | 3 | 125 | lib/ot_hv_ss_3p00V_125C.lib | 17.0 |

| row | figure | limit | tt | ss |
|---|---|---|---|---|
| hl_arcs_other_output_load | arc_deviation | at most 0.05 | 0 | 0 |

| corner | worst case | simulated (ps) | Liberty (ps) | deviation |
|---|---|---|---|---|
| tt | s0p05_q23p749_qn94p996_clk_q_rise | 628 | 635 | 0.000 |
| tt | s0p05_q23p749_qn94p996_clk_q_n_fall | 878 | 881 | 0.000 |
| ss | s0p05_q22p753_qn91p011_clk_q_rise | 962 | 973 | 0.000 |
| ss | s0p05_q22p753_qn91p011_clk_q_n_fall | 1297 | 1302 | 0.000 |
