Run outputs_ot_hv_dfrbp_sa_1_20261221T093403Z_fcc70bb.

# ot_hv_dfrbp_sa_1 output load bench

Netlist: build/extracted/ot_hv_dfrbp_sa_1.spice. Each output of a copy is judged at its own load against the Liberty, with the other output at the third load of the tables or at its max_capacitance. A deviation is how far the cell is slower than the Liberty, less 2 ps, over the Liberty value.

| corner | supply (V) | temperature (C) | Liberty | seconds |
|---|---|---|---|---|
| tt | 3.3 | 25 | lib/ot_hv_tt_3p30V_25C.lib | 17.7 |
| ss | 3 | 125 | lib/ot_hv_ss_3p00V_125C.lib | 17.3 |

| row | figure | limit | tt | ss |
|---|---|---|---|---|
| sa_arcs_other_output_load | arc_deviation | at most 0.05 | 0.004265 | 0.004252 |

| corner | worst case | simulated (ps) | Liberty (ps) | deviation |
|---|---|---|---|---|
| tt | s2_q23p749_qn94p996_clk_q_fall | 720 | 715 | 0.004 |
| tt | s2_q94p996_qn94p996_clk_q_n_fall | 1009 | 1007 | 0.000 |
| ss | s0p05_q22p753_qn91p011_clk_q_fall | 889 | 883 | 0.004 |
| ss | s2_q91p011_qn91p011_clk_q_n_fall | 1516 | 1513 | 0.001 |
