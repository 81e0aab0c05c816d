# Study run study_20261220T192211Z_f300faf

Written by make study (python3 -m otrank.study).

Corner tt. Clock pins at 40 ps (20 to 80 %), D-Q from D at 50 % to Q at 50 %, setup from D at 50 % to CLK at 50 % (positive when D leads). Energies per clock cycle, with the load's C_L V^2 taken off.

| C_u | fF |
|---|---|
| tt | 1.484 |
| ss | 1.422 |

| cell | form | pin | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|
| ot_hv_dfrbp_hl_1 | core | CLK | 1.74 | 4.765 |
| ot_hv_dfrbp_hl_1 | library | CLK | 0.395 | 1.02 |

## EE4: driver 1x, load 4 C_u

| figure | ot_hv_dfrbp_hl_1 core | ot_hv_dfrbp_hl_1 library |
|---|---|---|
| D-Q, D rise (ps) | 502.4 | 432.2 |
| D-Q, D fall (ps) | 335.9 | 307.4 |
| optimum setup, D rise (ps) | -36.0 | -160.8 |
| optimum setup, D fall (ps) | -43.2 | -166.4 |
| energy 0 to 0 (fJ) | 431.4 | 481.8 |
| energy 0 to 1 (fJ) | 927.2 | 874.1 |
| energy 1 to 0 (fJ) | 693.8 | 717.8 |
| energy 1 to 1 (fJ) | 635.9 | 630.9 |
| energy, D toggling every cycle (fJ) | 810.5 | 795.9 |
| energy at 25 % activity (fJ) | 602.9 | 616.2 |

## EE16: driver 1x, load 16 C_u

| figure | ot_hv_dfrbp_hl_1 core | ot_hv_dfrbp_hl_1 library |
|---|---|---|
| D-Q, D rise (ps) | 591.3 | 519.3 |
| D-Q, D fall (ps) | 426.7 | 396.1 |
| optimum setup, D rise (ps) | -32.2 | -160.8 |
| optimum setup, D fall (ps) | -43.4 | -166.4 |
| energy 0 to 0 (fJ) | 431.4 | 481.8 |
| energy 0 to 1 (fJ) | 925.9 | 872.3 |
| energy 1 to 0 (fJ) | 693.1 | 716.8 |
| energy 1 to 1 (fJ) | 635.9 | 630.8 |
| energy, D toggling every cycle (fJ) | 809.5 | 794.5 |
| energy at 25 % activity (fJ) | 602.6 | 615.9 |

## EE64: driver 1x, load 64 C_u

| figure | ot_hv_dfrbp_hl_1 core | ot_hv_dfrbp_hl_1 library |
|---|---|---|
| D-Q, D rise (ps) | 924.0 | 851.4 |
| D-Q, D fall (ps) | 754.8 | 722.8 |
| optimum setup, D rise (ps) | -36.0 | -160.8 |
| optimum setup, D fall (ps) | -43.2 | -163.7 |
| energy 0 to 0 (fJ) | 431.4 | 481.8 |
| energy 0 to 1 (fJ) | 923.1 | 868.9 |
| energy 1 to 0 (fJ) | 693.4 | 715.6 |
| energy 1 to 1 (fJ) | 635.9 | 630.9 |
| energy, D toggling every cycle (fJ) | 808.2 | 792.2 |
| energy at 25 % activity (fJ) | 602.3 | 615.3 |

## EE4-big: driver 16x, load 64 C_u

| figure | ot_hv_dfrbp_hl_1 core | ot_hv_dfrbp_hl_1 library |
|---|---|---|
| D-Q, D rise (ps) | 884.0 | 825.1 |
| D-Q, D fall (ps) | 752.2 | 719.0 |
| optimum setup, D rise (ps) | -42.9 | -178.7 |
| optimum setup, D fall (ps) | -42.6 | -166.2 |
| energy 0 to 0 (fJ) | 432.2 | 482.1 |
| energy 0 to 1 (fJ) | 922.1 | 868.7 |
| energy 1 to 0 (fJ) | 692.4 | 714.7 |
| energy 1 to 1 (fJ) | 633.2 | 631.0 |
| energy, D toggling every cycle (fJ) | 807.3 | 791.7 |
| energy at 25 % activity (fJ) | 601.4 | 615.4 |
