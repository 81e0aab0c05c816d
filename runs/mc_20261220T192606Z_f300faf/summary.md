# Monte Carlo run mc_20261220T192606Z_f300faf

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
| ot_hv_dfrbp_hl_1 | EE4 | 200 | 432.2 | 432.3 | 4.78 | +1.16 ± 4.32 | +0.13 ± 1.70 | 0 |
| ot_hv_dfrbp_hl_1 | EE16 | 200 | 519.3 | 519.3 | 5.09 | +1.19 ± 4.32 | +0.09 ± 1.75 | 0 |
| ot_hv_dfrbp_hl_1 | EE64 | 200 | 851.4 | 851.2 | 6.93 | +1.15 ± 4.32 | +0.12 ± 1.74 | 0 |
| ot_hv_dfrbp_hl_1 | EE4-big | 200 | 825.1 | 825.0 | 6.51 | -0.16 ± 3.94 | +0.54 ± 1.74 | 0 |
