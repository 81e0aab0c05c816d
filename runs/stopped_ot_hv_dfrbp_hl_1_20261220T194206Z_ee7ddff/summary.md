Run stopped_ot_hv_dfrbp_hl_1_20261220T194206Z_ee7ddff.

# ot_hv_dfrbp_hl_1 stopped clock

Netlist: build/extracted/ot_hv_dfrbp_hl_1.spice. CLK stopped high for 10 us, then low for as long, while D toggles every 1 us. One copy holds Q = 1 and one Q = 0, with 24 fF on Q and on Q_N. Nodes are judged from 20 ns after each input edge to the next and must stay within 0.1 VDD of their rail.

Worst deviation in mV, over both held states:

| node | tt, CLK high | tt, CLK low | ss, CLK high | ss, CLK low |
|---|---|---|---|---|
| Q | 0.2 | 0.0 | 0.1 | 0.0 |
| Q_N | 0.0 | 0.0 | 0.0 | 0.0 |
| x | 1.5 | 0.6 | 0.6 | 0.3 |
| latch | 1.5 | 0.5 | 0.9 | 0.2 |
| latch_b | 2.2 | 0.2 | 1.6 | 0.1 |
| clk_d | 1.9 | 4.1 | 2.2 | 2.3 |
| window_1 | 0.7 | 3.3 | 2.7 | 7.2 |
| window_2 | 2.0 | 4.1 | 1.8 | 6.5 |
| reset | 0.4 | 3.0 | 0.8 | 1.7 |

Left out:

| node | reason |
|---|---|
| clk_n | clock inverter output of the library cell, driven from CLK |
| clk_p | clock inverter output of the library cell, driven from CLK |
| x_stack_1 | node of the X NAND stack between XMN_XD and XMN_XC, floats when the devices on both sides are off |
| x_stack_2 | node of the X NAND stack between XMN_XC and XMN_XW, floats when the devices on both sides are off |
| latch_stack_1 | node of the latch pull-down stack between XMN_LX and XMN_LC, floats when the devices on both sides are off |
| latch_stack_2 | node of the latch pull-down stack between XMN_LC and XMN_LW, floats when the devices on both sides are off |
| window_stack | node between the two series PMOS of the clk_d NOR, floats when both are off |
