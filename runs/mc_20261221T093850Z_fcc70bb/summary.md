# Monte Carlo run mc_20261221T093850Z_fcc70bb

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
| ot_hv_dfrbp_sa_1 | EE4 | 200 | 690.5 | 691.0 | 5.87 | -0.50 ± 5.81 | -0.97 ± 4.21 | 0 |
| ot_hv_dfrbp_sa_1 | EE16 | 200 | 788.4 | 788.9 | 6.05 | -0.52 ± 5.80 | -0.94 ± 4.21 | 0 |
| ot_hv_dfrbp_sa_1 | EE64 | 200 | 1126.4 | 1127.1 | 7.53 | -0.55 ± 5.81 | -0.93 ± 4.21 | 0 |
| ot_hv_dfrbp_sa_1 | EE4-big | 200 | 1069.8 | 1070.2 | 7.18 | +0.80 ± 2.86 | -0.65 ± 3.48 | 0 |
