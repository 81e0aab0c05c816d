# Study run study_20261220T104500Z_7550e2f

Written by make study (python3 -m otrank.study).

Corner tt. Clock pins at 40 ps (20 to 80 %), D-Q from D at 50 % to Q at 50 %, setup from D at 50 % to CLK at 50 % (positive when D leads). Energies per clock cycle, with the load's C_L V^2 taken off.

| C_u | fF |
|---|---|
| tt | 1.484 |
| ss | 1.422 |

| cell | form | pin | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|
| ot_hv_dfrbp_tg_1 | core | CLK | 0.855 | 2.13 |
| ot_hv_dfrbp_tg_1 | core | CLKB | 1.06 | 2.68 |
| ot_hv_dfrbp_tg_1 | library | CLK | 0.39 | 1 |

## EE4: driver 1x, load 4 C_u

| figure | ot_hv_dfrbp_tg_1 core | ot_hv_dfrbp_tg_1 library |
|---|---|---|
| D-Q, D rise (ps) | 482.8 | 427.3 |
| D-Q, D fall (ps) | 423.8 | 406.4 |
| optimum setup, D rise (ps) | 231.6 | 61.0 |
| optimum setup, D fall (ps) | 172.5 | 46.9 |
| energy 0 to 0 (fJ) | 157.6 | 224.9 |
| energy 0 to 1 (fJ) | 461.2 | 474.8 |
| energy 1 to 0 (fJ) | 441.8 | 460.7 |
| energy 1 to 1 (fJ) | 157.5 | 224.2 |
| energy, D toggling every cycle (fJ) | 451.5 | 467.8 |
| energy at 25 % activity (fJ) | 231.1 | 285.4 |

## EE16: driver 1x, load 16 C_u

| figure | ot_hv_dfrbp_tg_1 core | ot_hv_dfrbp_tg_1 library |
|---|---|---|
| D-Q, D rise (ps) | 596.6 | 535.9 |
| D-Q, D fall (ps) | 540.4 | 519.1 |
| optimum setup, D rise (ps) | 231.6 | 60.9 |
| optimum setup, D fall (ps) | 172.7 | 46.9 |
| energy 0 to 0 (fJ) | 157.6 | 225.0 |
| energy 0 to 1 (fJ) | 456.3 | 470.1 |
| energy 1 to 0 (fJ) | 437.6 | 457.3 |
| energy 1 to 1 (fJ) | 157.5 | 224.2 |
| energy, D toggling every cycle (fJ) | 447.0 | 463.7 |
| energy at 25 % activity (fJ) | 229.9 | 284.4 |

## EE64: driver 1x, load 64 C_u

| figure | ot_hv_dfrbp_tg_1 core | ot_hv_dfrbp_tg_1 library |
|---|---|---|
| D-Q, D rise (ps) | 951.9 | 888.2 |
| D-Q, D fall (ps) | 889.7 | 866.2 |
| optimum setup, D rise (ps) | 234.8 | 61.0 |
| optimum setup, D fall (ps) | 172.6 | 50.1 |
| energy 0 to 0 (fJ) | 157.6 | 225.0 |
| energy 0 to 1 (fJ) | 451.9 | 466.5 |
| energy 1 to 0 (fJ) | 434.7 | 455.1 |
| energy 1 to 1 (fJ) | 157.5 | 224.2 |
| energy, D toggling every cycle (fJ) | 443.3 | 460.8 |
| energy at 25 % activity (fJ) | 229.0 | 283.6 |

## EE4-big: driver 16x, load 64 C_u

| figure | ot_hv_dfrbp_tg_1 core | ot_hv_dfrbp_tg_1 library |
|---|---|---|
| D-Q, D rise (ps) | 864.1 | 815.9 |
| D-Q, D fall (ps) | 840.1 | 825.8 |
| optimum setup, D rise (ps) | 159.5 | -12.7 |
| optimum setup, D fall (ps) | 124.9 | 20.1 |
| energy 0 to 0 (fJ) | 157.7 | 225.2 |
| energy 0 to 1 (fJ) | 437.2 | 453.0 |
| energy 1 to 0 (fJ) | 428.5 | 450.0 |
| energy 1 to 1 (fJ) | 157.6 | 224.6 |
| energy, D toggling every cycle (fJ) | 432.8 | 451.5 |
| energy at 25 % activity (fJ) | 226.4 | 281.5 |
