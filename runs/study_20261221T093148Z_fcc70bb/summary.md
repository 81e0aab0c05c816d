# Study run study_20261221T093148Z_fcc70bb

Written by make study (python3 -m otrank.study).

Corner tt. Clock pins at 40 ps (20 to 80 %), D-Q from D at 50 % to Q at 50 %, setup from D at 50 % to CLK at 50 % (positive when D leads). Energies per clock cycle, with the load's C_L V^2 taken off.

| C_u | fF |
|---|---|
| tt | 1.484 |
| ss | 1.422 |

| cell | form | pin | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|
| ot_hv_dfrbp_sa_1 | core | CLK | 1.37 | 3.675 |
| ot_hv_dfrbp_sa_1 | library | CLK | 0.4 | 1.04 |

## EE4: driver 1x, load 4 C_u

| figure | ot_hv_dfrbp_sa_1 core | ot_hv_dfrbp_sa_1 library |
|---|---|---|
| D-Q, D rise (ps) | 497.2 | 690.5 |
| D-Q, D fall (ps) | 529.4 | 472.9 |
| optimum setup, D rise (ps) | 44.8 | -65.8 |
| optimum setup, D fall (ps) | 3.1 | -112.7 |
| energy 0 to 0 (fJ) | 332.5 | 389.6 |
| energy 0 to 1 (fJ) | 540.1 | 693.2 |
| energy 1 to 0 (fJ) | 534.8 | 641.5 |
| energy 1 to 1 (fJ) | 350.1 | 415.3 |
| energy, D toggling every cycle (fJ) | 537.5 | 667.3 |
| energy at 25 % activity (fJ) | 390.3 | 468.7 |

## EE16: driver 1x, load 16 C_u

| figure | ot_hv_dfrbp_sa_1 core | ot_hv_dfrbp_sa_1 library |
|---|---|---|
| D-Q, D rise (ps) | 613.4 | 788.4 |
| D-Q, D fall (ps) | 610.3 | 552.9 |
| optimum setup, D rise (ps) | 44.9 | -65.8 |
| optimum setup, D fall (ps) | 3.1 | -112.7 |
| energy 0 to 0 (fJ) | 332.6 | 389.6 |
| energy 0 to 1 (fJ) | 540.5 | 690.6 |
| energy 1 to 0 (fJ) | 536.9 | 638.9 |
| energy 1 to 1 (fJ) | 350.0 | 415.3 |
| energy, D toggling every cycle (fJ) | 538.7 | 664.7 |
| energy at 25 % activity (fJ) | 390.6 | 468.0 |

## EE64: driver 1x, load 64 C_u

| figure | ot_hv_dfrbp_sa_1 core | ot_hv_dfrbp_sa_1 library |
|---|---|---|
| D-Q, D rise (ps) | 1037.6 | 1126.4 |
| D-Q, D fall (ps) | 906.3 | 810.1 |
| optimum setup, D rise (ps) | 44.9 | -68.8 |
| optimum setup, D fall (ps) | 6.0 | -115.3 |
| energy 0 to 0 (fJ) | 332.5 | 389.6 |
| energy 0 to 1 (fJ) | 561.0 | 687.6 |
| energy 1 to 0 (fJ) | 536.0 | 637.0 |
| energy 1 to 1 (fJ) | 350.0 | 415.3 |
| energy, D toggling every cycle (fJ) | 548.5 | 662.3 |
| energy at 25 % activity (fJ) | 393.1 | 467.4 |

## EE4-big: driver 16x, load 64 C_u

| figure | ot_hv_dfrbp_sa_1 core | ot_hv_dfrbp_sa_1 library |
|---|---|---|
| D-Q, D rise (ps) | 981.6 | 1069.8 |
| D-Q, D fall (ps) | 890.1 | 793.8 |
| optimum setup, D rise (ps) | 17.7 | -92.4 |
| optimum setup, D fall (ps) | -16.9 | -127.8 |
| energy 0 to 0 (fJ) | 332.6 | 389.6 |
| energy 0 to 1 (fJ) | 557.0 | 684.2 |
| energy 1 to 0 (fJ) | 531.9 | 634.0 |
| energy 1 to 1 (fJ) | 350.3 | 415.7 |
| energy, D toggling every cycle (fJ) | 544.4 | 659.1 |
| energy at 25 % activity (fJ) | 392.2 | 466.8 |
