Run stopped_ot_hv_dfrbp_tg_1_20261220T161350Z_336430e.

# ot_hv_dfrbp_tg_1 stopped clock

Netlist: build/extracted/ot_hv_dfrbp_tg_1.spice. CLK stopped high for 10 us, then low for as long, while D toggles every 1 us. One copy holds Q = 1 and one Q = 0, with 24 fF on Q and on Q_N. Nodes are judged from 20 ns after each input edge to the next and must stay within 0.1 VDD of their rail.

Worst deviation in mV, over both held states:

| node | tt, CLK high | tt, CLK low | ss, CLK high | ss, CLK low |
|---|---|---|---|---|
| Q | 0.0 | 0.0 | 0.0 | 0.0 |
| Q_N | 0.1 | 0.0 | 0.1 | 0.0 |
| master | 0.3 | 3.3 | 0.5 | 3.5 |
| master_b | 1.0 | 2.0 | 1.4 | 2.8 |
| slave | 0.2 | 0.5 | 1.1 | 0.5 |
| slave_b | 0.7 | 0.1 | 0.5 | 0.3 |

Left out:

| node | reason |
|---|---|
| clk_n | clock inverter output of the library cell, driven from CLK |
| clk_p | clock inverter output of the library cell, driven from CLK |
| master_keep_n | keeper stack node between two off devices, kicked past the rails on every edge |
| master_keep_p | keeper stack node between two off devices, kicked past the rails on every edge |
| slave_keep_n | keeper stack node between two off devices, kicked past the rails on every edge |
| slave_keep_p | keeper stack node between two off devices, kicked past the rails on every edge |
| nand_stack | stack node of the master NAND between two series devices, no storage node |
| slave_reset | stack node of the slave keeper and its reset device, no storage node |
