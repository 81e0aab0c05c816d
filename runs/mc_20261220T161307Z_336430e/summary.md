# Monte Carlo run mc_20261220T161307Z_336430e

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
| ot_hv_dfrbp_sa_1 | EE4 | 200 | 465.9 | 466.8 | 2.98 | -0.77 ± 5.40 | -0.99 ± 4.16 | 0 |
| ot_hv_dfrbp_sa_1 | EE16 | 200 | 575.3 | 575.7 | 5.86 | -0.89 ± 5.37 | -0.98 ± 4.16 | 0 |
| ot_hv_dfrbp_sa_1 | EE64 | 200 | 1002.1 | 1002.3 | 8.60 | -1.12 ± 5.35 | -0.95 ± 4.14 | 0 |
| ot_hv_dfrbp_sa_1 | EE4-big | 200 | 945.4 | 945.6 | 8.32 | +0.52 ± 2.56 | -0.66 ± 3.60 | 0 |
