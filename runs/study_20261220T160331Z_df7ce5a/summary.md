# Study run study_20261220T160331Z_df7ce5a

Written by make study (python3 -m otrank.study).

Corner tt. Clock pins at 40 ps (20 to 80 %), D-Q from D at 50 % to Q at 50 %, setup from D at 50 % to CLK at 50 % (positive when D leads). Energies per clock cycle, with the load's C_L V^2 taken off.

| C_u | fF |
|---|---|
| tt | 1.484 |
| ss | 1.422 |

| cell | form | pin | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|
| ot_hv_dfrbp_sa_1 | core | CLK | 1.37 | 3.665 |
| ot_hv_dfrbp_sa_1 | library | CLK | 0.4 | 1.04 |

## EE4: driver 1x, load 4 C_u

| figure | ot_hv_dfrbp_sa_1 core | ot_hv_dfrbp_sa_1 library |
|---|---|---|
| D-Q, D rise (ps) | 489.9 | 458.0 |
| D-Q, D fall (ps) | 516.5 | 465.9 |
| optimum setup, D rise (ps) | 44.9 | -68.8 |
| optimum setup, D fall (ps) | 5.8 | -115.3 |
| energy 0 to 0 (fJ) | 332.5 | 389.6 |
| energy 0 to 1 (fJ) | 528.7 | 587.2 |
| energy 1 to 0 (fJ) | 525.0 | 547.7 |
| energy 1 to 1 (fJ) | 350.1 | 415.3 |
| energy, D toggling every cycle (fJ) | 526.8 | 567.4 |
| energy at 25 % activity (fJ) | 387.7 | 443.7 |

## EE16: driver 1x, load 16 C_u

| figure | ot_hv_dfrbp_sa_1 core | ot_hv_dfrbp_sa_1 library |
|---|---|---|
| D-Q, D rise (ps) | 607.2 | 575.3 |
| D-Q, D fall (ps) | 597.4 | 546.5 |
| optimum setup, D rise (ps) | 44.9 | -68.8 |
| optimum setup, D fall (ps) | 3.2 | -112.7 |
| energy 0 to 0 (fJ) | 332.6 | 389.6 |
| energy 0 to 1 (fJ) | 528.8 | 588.6 |
| energy 1 to 0 (fJ) | 527.4 | 550.2 |
| energy 1 to 1 (fJ) | 350.1 | 415.3 |
| energy, D toggling every cycle (fJ) | 528.1 | 569.4 |
| energy at 25 % activity (fJ) | 388.0 | 444.2 |

## EE64: driver 1x, load 64 C_u

| figure | ot_hv_dfrbp_sa_1 core | ot_hv_dfrbp_sa_1 library |
|---|---|---|
| D-Q, D rise (ps) | 1031.9 | 1002.1 |
| D-Q, D fall (ps) | 893.5 | 842.6 |
| optimum setup, D rise (ps) | 44.9 | -68.8 |
| optimum setup, D fall (ps) | 6.1 | -115.3 |
| energy 0 to 0 (fJ) | 332.5 | 389.6 |
| energy 0 to 1 (fJ) | 549.6 | 610.4 |
| energy 1 to 0 (fJ) | 526.6 | 549.5 |
| energy 1 to 1 (fJ) | 350.0 | 415.4 |
| energy, D toggling every cycle (fJ) | 538.1 | 580.0 |
| energy at 25 % activity (fJ) | 390.5 | 446.9 |

## EE4-big: driver 16x, load 64 C_u

| figure | ot_hv_dfrbp_sa_1 core | ot_hv_dfrbp_sa_1 library |
|---|---|---|
| D-Q, D rise (ps) | 975.9 | 945.4 |
| D-Q, D fall (ps) | 877.5 | 825.3 |
| optimum setup, D rise (ps) | 17.8 | -92.4 |
| optimum setup, D fall (ps) | -16.9 | -115.9 |
| energy 0 to 0 (fJ) | 332.6 | 389.6 |
| energy 0 to 1 (fJ) | 545.6 | 607.3 |
| energy 1 to 0 (fJ) | 522.5 | 546.5 |
| energy 1 to 1 (fJ) | 350.3 | 415.8 |
| energy, D toggling every cycle (fJ) | 534.1 | 576.9 |
| energy at 25 % activity (fJ) | 389.6 | 446.2 |
