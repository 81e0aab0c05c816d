ot_hv_dfrbp_tg_1
================

ot_hv_dfrbp_tg_1 is a rising-edge D flip-flop with asynchronous active-low reset, built as a
transmission-gate master-slave pair in the PowerPC style of "Load-Sensitive Flip-Flop
Characterization", section 3. It is the study's reference topology and the first flip-flop of
the library. Its ports and their order are those of the kit's sg13g2_dfrbp_1, so a netlist can
swap one for the other.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - Q
     - output
     - stored data
   * - Q_N
     - output
     - complement of Q
   * - CLK
     - input
     - D is captured on the rising edge
   * - D
     - input
     - data
   * - RESET_B
     - input
     - asynchronous, active low, forces Q = 0 and Q_N = 1
   * - VDD, VSS
     - supply
     - 3.3 V and ground on the Metal1 rails

Circuit
-------

The schematic has two levels. ot_hv_dfrbp_tg_1_core takes CLK and CLKB as ports, so that the
study can drive it with two clock buffers. The library cell adds two clock inverters, CLK to
clk_n and clk_n to clk_p, and drives the core with both. A slow CLK edge then reaches the
transmission gates as two sharp edges one inverter delay apart.

In the core, D passes an input transmission gate (open while CLK is low) to the master node.
The master NAND (master and RESET_B) drives master_b, and a clocked inverter feeds master back
while CLK is high. A pass gate (open while CLK is high) carries master_b to the slave node.
The slave inverter drives slave_b, and a clocked NAND (slave_b and RESET_B) feeds slave back
while CLK is low. Q is the inverse of slave and Q_N the inverse of slave_b.

Reset acts on both latches. The master NAND forces master_b high, and the pass gate carries it
to slave while CLK is high. While CLK is low, the slave NAND pulls slave high through its
clocked PMOS, and MP_SRESET pulls it high in either clock phase, so it needs no clock device.
The NMOS stack of the slave NAND is cut by its RESET_B device. Q therefore goes to 0 whatever
the clock does, and stays there when RESET_B rises.

.. list-table::
   :header-rows: 1

   * - Group
     - NMOS W (um)
     - PMOS W (um)
     - Reason
   * - clock inverters
     - 0.45
     - 1.00
     - both core clocks made inside
   * - input and pass gates
     - 0.60
     - 0.90
     - pass gate drives slave and the Q inverter
   * - master NAND
     - 0.60 in series
     - 0.90
     - drives the pass gate
   * - feedback, keepers, slave reset
     - 0.30
     - 0.30
     - never fight a write, so least width
   * - slave inverter
     - 0.30
     - 0.70
     - drives the slave NAND and the Q_N inverter
   * - Q and Q_N inverters
     - 0.70
     - 1.50
     - equal CLK to Q rise and fall

L is 0.45 um for every NMOS and 0.40 um for every PMOS. The output inverters were sized on the
schematic netlist for equal CLK to Q rise and fall at tt into 24 fF, about 16 times the
1.48 fF unit input capacitance that the design review quotes. Our own C_u is 1.484 fF at tt
and 1.422 fF at ss (run study_20261220T104500Z_7550e2f), and the study note gives the cell's
minimum D-Q delay and energy at the four load points.

Layout
------

The cell is 38 sites wide (18.24 um by 5.04 um, 91.93 um\ :sup:`2`) and holds 28 transistors,
all from the kit's nmosHV and pmosHV PCells. For comparison, the kit's sg13g2_dfrbp_1 covers
52.6 um\ :sup:`2` at 1.2 V with thin-oxide devices.

- Both clocks run in GatPoly under the rails: clk_n from 0.10 to 0.30 um above the bottom edge
  and clk_p from 0.10 to 0.30 um below the top edge. The template's GatPoly edge distance keeps
  them Gat.b apart from the poly of the next row. Every other gate keeps its end cap 0.18 um
  from these lines, so the NMOS start at 0.66 um and the PMOS end at 4.38 um.
- The input gate and the slave NAND open while CLK is low, so their NMOS gate reaches clk_n
  straight down and their PMOS gate reaches clk_p straight up. The master keeper and the pass
  gate open while CLK is high, so their clock gates cross the channel and the other band at
  places where that band has no device. Their N and P halves are therefore offset.
- The channel between the bands carries Metal1 on five levels. RESET_B runs alone on the
  middle level from the master NAND to the slave NAND, and master, master_b and slave change
  between the N and P halves only through gate poly (the NAND gate, the keeper gate and the
  slave inverter gate), so no Metal1 strap crosses RESET_B.
- Q crosses the channel in GatPoly, because slave_b runs over it to the Q_N inverter.
- The master NAND's reset device is a PCell of its own, meeting the other two devices of its
  stack on a shared contacted diffusion, so that the planted reset-length fault moves that one
  device alone.

Pins are vertical Metal1 bars at site edges, each crossing two pin tracks or more:

.. list-table::
   :header-rows: 1

   * - Pin
     - Site edge x (um)
     - y (um)
   * - CLK
     - 0.48
     - 1.45 to 2.75
   * - D
     - 3.36
     - 1.16 to 3.58
   * - RESET_B
     - 10.08
     - 1.95 to 2.67
   * - Q
     - 16.32
     - 0.66 to 1.68
   * - Q_N
     - 17.76
     - 1.26 to 2.98

Sign-off
--------

``signoff run signoff/otrank.toml`` at commit 3ab48fe passed drc, abutment (with ot_hv_inv_1
and ot_hv_tap in every flip), lvs (28 devices and 7 ports), pex, lef, original and logic for
this cell. Magic's extraction gives 20.46 fF of wiring capacitance and no resistors, because
parasitics stay at "c". The reset-length fault (tests/faults/reset_l.patch) moves MN_NAND_R from
L = 0.45 um to 0.455 um and is caught by lvs. There is no Liberty yet, so liberty and arcs are
open for every cell.

Function bench
--------------

``make bench`` runs benches/ot_hv_dfrbp_tg_1_function.sp on the netlist that
``signoff extract`` writes, at tt (3.3 V, 25 °C) and ss (3.0 V, 125 °C). It checks Q and Q_N
within 10 % of the rails after each step: reset with CLK low, through a rising CLK and
released with CLK high, capture of 1 and of 0, hold through a sharp falling CLK with D unlike
Q, hold through a 20 ns falling CLK with D unlike Q, reset with CLK low and high from Q = 1,
and capture after release. Every step passed at both corners in run
bench_ot_hv_dfrbp_tg_1_20261220T011209Z_b317336. Its delays at 50 %, with 24 fF on Q and on
Q_N and 100 ps input edges, were:

.. list-table::
   :header-rows: 1

   * - Delay (ps)
     - tt, extracted
     - ss, extracted
     - tt, schematic
   * - CLK to Q rising
     - 445
     - 673
     - 394
   * - CLK to Q falling
     - 440
     - 670
     - 395
   * - CLK to Q_N falling
     - 563
     - 852
     - 490
   * - CLK to Q_N rising
     - 566
     - 861
     - 491
   * - RESET_B to Q falling
     - 487
     - 761
     - 466

The schematic column comes from run bench_ot_hv_dfrbp_tg_1_20261220T011201Z_b317336, the same
bench on netlist/ot_hv_dfrbp_tg_1.spice. The wiring adds about 12 % to CLK to Q.

The slow fall is there for the race of the second design review (case S2). tests/test_bench.py
runs the bench at tt on a copy of the schematic netlist whose core takes CLK straight from the
pin, as a cell with one clock inverter would. There D passes to Q during the 20 ns fall and
the step hold_slow_fall fails, while the cell with two inverters holds Q. The bench is a
designer's check and stands in for no signoff check. It was not run at ff, and the falling
edge at the largest clock slew of the Liberty tables waits for that Liberty
(``todo:bench:tg_falling_edge``).
