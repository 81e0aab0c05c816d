Run chain_ot_hv_dfrbp_hl_1_20261220T194220Z_ee7ddff.

# ot_hv_dfrbp_hl_1 hold chain

Netlist: build/extracted/ot_hv_dfrbp_hl_1.spice. Two copies share CLK, Q of the first drives D of the second over 2 fF, and Q of the second carries 2 fF. CLK has a slew of 2 ns (20 to 80 %), the largest of the CLK to Q tables of 3 cells in lib/ot_hv_tt_3p30V_25C.lib. D of the first copy rises 5 ns ahead of the first edge and falls as far ahead of the third. A Q that an edge moves is judged from 5 ns after it, a Q that must keep its level from the start of the clock ramp, both until the next ramp. The limit is 0.1 VDD.

| corner | models | supply (V) | temperature (C) | worst figure | seconds |
|---|---|---|---|---|---|
| ff | mos_ff | 3.6 | -40 | rise_next: Q1 keeps 1, 103.2 mV | 37.6 |
| fs | mos_fs | 3.3 | 25 | rise_next: Q1 keeps 1, 115.4 mV | 32.7 |
| sf | mos_sf | 3.3 | 25 | rise_next: Q1 keeps 1, 83.5 mV | 33.6 |

Deviation from the expected rail in mV:

| edge and Q | ff | fs | sf |
|---|---|---|---|
| rise: Q1 takes 1 | 7.9 | 12.0 | 9.1 |
| rise: Q2 keeps 0 | 1.4 | 1.6 | 1.5 |
| rise_next: Q1 keeps 1 | 103.2 | 115.4 | 83.5 |
| rise_next: Q2 takes 1 | 0.3 | 0.4 | 0.3 |
| fall: Q1 takes 0 | 12.1 | 14.0 | 15.5 |
| fall: Q2 keeps 1 | 13.9 | 15.7 | 12.3 |
| fall_next: Q1 keeps 0 | 11.7 | 13.4 | 14.2 |
| fall_next: Q2 takes 0 | 1.3 | 1.5 | 1.3 |

CLK at 50 % to Q at 50 % in ps. A Q that keeps its level has no crossing unless it races:

| edge and Q | ff | fs | sf |
|---|---|---|---|
| rise: Q1 takes 1 | 482 | 651 | 724 |
| rise: Q2 keeps 0 | none | none | none |
| rise_next: Q1 keeps 1 | none | none | none |
| rise_next: Q2 takes 1 | 470 | 634 | 708 |
| fall: Q1 takes 0 | 419 | 530 | 652 |
| fall: Q2 keeps 1 | none | none | none |
| fall_next: Q1 keeps 0 | none | none | none |
| fall_next: Q2 takes 0 | 399 | 506 | 626 |

Margin in ps: how much earlier the first copy's own Q edge can reach D of a third copy (an ideal source on the same clock edge) before that copy takes the new value. The shift is bisected 7 times between -500 and 1000 ps, and each entry gives the largest shift tried that keeps the old value and the least that takes the new one. It is negative where the chain races.

| edge | ff | fs | sf |
|---|---|---|---|
| rise | 191 to 203 | 332 to 344 | 273 to 285 |
| fall | 168 to 180 | 238 to 250 | 238 to 250 |
