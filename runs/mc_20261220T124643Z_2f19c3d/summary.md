# Monte Carlo run mc_20261220T124643Z_2f19c3d

Written by make mc (python3 -m otrank.mc run).

Library cells extracted by signoff, study bench of Figure 1 at tt, kit section mos_tt_mismatch, seeds 1 to 200 (200 per point). D-Q is the least D-Q of the worse data edge of each sample. The setup shift is the capture boundary at the pins against the nominal cell's. A capture failure is a sample that misses D at the nominal boundary plus 20 ps on either edge.

| hv mismatch parameter | value |
|---|---|
| sg13g2_hv_nmos_delvto_mm | 0.007 |
| sg13g2_hv_nmos_factuo_mm | 0.005 |
| sg13g2_hv_nmos_dw_mm | 3e-09 |
| sg13g2_hv_nmos_dl_mm | 3e-09 |
| sg13g2_hv_pmos_delvto_mm | 0.0045 |
| sg13g2_hv_pmos_factuo_mm | 0.004 |
| sg13g2_hv_pmos_dw_mm | 3e-09 |
| sg13g2_hv_pmos_dl_mm | 3e-09 |

| cell | load | samples | nominal D-Q (ps) | D-Q mean (ps) | D-Q sigma (ps) | setup shift, D rise (ps) | setup shift, D fall (ps) | capture failures |
|---|---|---|---|---|---|---|---|---|
| ot_hv_dfrbp_tg_1 | EE4 | 200 | 427.3 | 427.7 | 3.08 | -0.46 ± 2.49 | -1.64 ± 2.17 | 0 |
| ot_hv_dfrbp_tg_1 | EE16 | 200 | 535.9 | 536.5 | 3.60 | -0.47 ± 2.53 | +0.54 ± 2.11 | 0 |
| ot_hv_dfrbp_tg_1 | EE64 | 200 | 888.2 | 889.2 | 6.22 | +0.93 ± 2.51 | +0.11 ± 2.12 | 0 |
| ot_hv_dfrbp_tg_1 | EE4-big | 200 | 825.9 | 827.0 | 5.59 | +0.11 ± 1.74 | -0.05 ± 1.32 | 0 |
