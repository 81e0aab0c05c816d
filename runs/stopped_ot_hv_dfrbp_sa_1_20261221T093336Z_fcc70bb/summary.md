Run stopped_ot_hv_dfrbp_sa_1_20261221T093336Z_fcc70bb.

# ot_hv_dfrbp_sa_1 stopped clock

Netlist: build/extracted/ot_hv_dfrbp_sa_1.spice. CLK stopped high for 10 us, then low for as long, while D toggles every 1 us. One copy holds Q = 1 and one Q = 0, with 24 fF on Q and on Q_N. Nodes are judged from 20 ns after each input edge to the next and must stay within 0.1 VDD of their rail.

Worst deviation in mV, over both held states:

| node | tt, CLK high | tt, CLK low | ss, CLK high | ss, CLK low |
|---|---|---|---|---|
| Q | 0.3 | 0.1 | 0.2 | 0.0 |
| Q_N | 0.3 | 0.1 | 0.0 | 0.0 |
| q_latch | 3.0 | 0.5 | 0.1 | 0.2 |
| qn_latch | 2.5 | 0.3 | 0.1 | 0.5 |
| s_b | 1.4 | 2.3 | 0.6 | 1.9 |
| r_b | 0.9 | 1.0 | 0.4 | 2.0 |
| d_b | 10.5 | 6.1 | 6.3 | 2.5 |
| reset | 2.4 | 1.1 | 0.3 | 1.3 |

Left out:

| node | reason |
|---|---|
| clk_n | clock inverter output of the library cell, driven from CLK |
| clk_p | clock inverter output of the library cell, driven from CLK |
| s_stack | stack node of the sense stage, pulled through MN_S to a threshold below VDD while CLK is low, so at no rail |
| r_stack | stack node of the sense stage, pulled through MN_R to a threshold below VDD while CLK is low, so at no rail |
| tail | node between the input pair and the tail device, a threshold below VDD while CLK is low, so at no rail |
| reset_stack | node between the R_B reset device and its clocked series device, floats when both are off |
| q_stack | node between two series devices of the Q NAND, floats when both are off |
| qn_stack_q | node between two series devices of the Q_N NAND, floats when both are off |
| qn_stack_r | node between two series devices of the Q_N NAND, floats when both are off |
