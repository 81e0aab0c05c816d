ot_hv_dfrbp_sa_1
================

ot_hv_dfrbp_sa_1 is a rising-edge D flip-flop with asynchronous active-low reset, built as the
StrongARM flip-flop of "Load-Sensitive Flip-Flop Characterization" (section 3, Figure 2(b)): a
sense-amplifier stage that decides on the rising clock edge, followed by a cross-coupled NAND
latch that holds the decision while the stage precharges, and two output inverters. It is the
study's second topology.
Its ports and their order are those of the kit's sg13g2_dfrbp_1.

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

The schematic has two levels. ot_hv_dfrbp_sa_1_core takes one clock, CLK, because the stage
needs no complement. The library cell regenerates CLK with two inverters (CLK to clk_n, clk_n to
clk_p) and drives the core's CLK from clk_p. A stage clocked straight from the pin would sample
where the pin crosses the NMOS threshold, so its setup time would grow with the clock slew
(design review, finding 16).

While CLK is low, MP_PRE_S and MP_PRE_R precharge s_b and r_b to VDD. When CLK rises, the tail
MN_TAIL turns on and the input pair (MN_D on D, MN_DB on d_b, the inverse of D made inside the
core) pulls one side down. The cross-coupled pair MN_S, MN_R, MP_S and MP_R completes the
decision: s_b falls for D = 1 and r_b falls for D = 0. The shorting device MN_SHORT, whose gate
is tied to VDD, joins the two stack nodes, so the low side keeps a path to the tail when D
changes while CLK is high, and the stage stays static through the whole high phase.

The output latch is q_latch = NAND(s_b, qn_latch) and qn_latch = NAND3(r_b, q_latch, RESET_B). A
falling s_b raises q_latch, and a falling r_b raises qn_latch, which then pulls q_latch down
through the NAND2. Each latch node would wait for the other to move, so a pin on a latch node
would make the delay of one output depend on the load of the other. The library cell therefore
drives the pins with inverters from the other side of the latch (Q from qn_latch, Q_N from
q_latch), and the latch nodes carry only each other and one inverter gate. Q rises three gates
after s_b falls and falls two gates after r_b falls, and Q_N the other way round.

Reset acts on the stage as well as on the latch. A reset of the latch alone would leave Q at 1
while CLK is high and the stage holds s_b low, and Q would rise on release with no clock edge
(design review, finding 1). While RESET_B is low:

- MP_RESET_S pulls s_b high, and MN_RESET_R, driven by reset (the inverse of RESET_B), pulls r_b
  low through MN_RESET_CLK. The stage is thus forced to its 0 decision, and its cross-coupled
  pair holds it there after release until CLK falls.
- The Q_N NAND forces Q_N high in both clock phases, and with s_b high the Q NAND brings Q to 0.
- MN_RESET_CLK is gated by the core clock. While CLK is low the precharge PMOS holds r_b high,
  and without this device it would fight MN_RESET_R for as long as reset lasts (design review,
  case S1). With CLK low the latch alone holds Q at 0.

Every internal node is held at both clock levels. With CLK low the precharge devices hold s_b
and r_b, and with CLK high the cross-coupled pair and the shorting device hold them. The latch,
d_b and reset are static gates. The nodes left between two series devices (s_stack, r_stack,
tail, reset_stack and the NAND stack nodes) are named in the stopped-clock bench below.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W (um)
     - Reason
   * - clock inverters
     - MN_CLKN, MP_CLKN; MN_CLKP, MP_CLKP
     - 0.45, 1.00; 0.60, 1.50
     - clk_p drives the precharge pair, the tail and MN_RESET_CLK
   * - input inverters
     - MN_DINV, MP_DINV; MN_RINV, MP_RINV
     - 0.30, 0.60; 0.30, 0.30
     - d_b and reset made inside the core
   * - sense stage
     - MN_D, MN_DB, MN_S, MN_R; MN_TAIL; MP_PRE_S, MP_PRE_R; MP_S, MP_R, MN_SHORT
     - 0.60; 1.20; 0.45; 0.30
     - the tail carries both sides, the cross-coupled PMOS only hold
   * - stage reset
     - MP_RESET_S; MN_RESET_R, MN_RESET_CLK
     - 0.45; 0.60 each
     - at least 1.5 and 2 times the least width that still flips the stage at ss, fs and sf
   * - Q NAND
     - MP_Q_S; MP_Q_QN; MN_Q_QN, MN_Q_S
     - 1.20; 0.60; 1.20 each
     - drives the load
   * - Q_N NAND
     - MP_QN_R; MP_QN_Q, MP_QN_RESET; MN_QN_Q, MN_QN_R, MN_QN_RESET
     - 1.20; 0.60 each; 0.90 each
     - Q_N rises fast on r_b, then pulls Q down
   * - output inverters (library cell)
     - MP_QOUT, MN_QOUT; MP_QNOUT, MN_QNOUT
     - 1.50, 0.90 each
     - drive the pins, so that neither latch node sees a pin's load

L is 0.45 um for every NMOS and 0.40 um for every PMOS. The widths were chosen on a
hand-written copy of the schematic netlist at tt, ss, fs and sf of cornerMOShv.lib (3.3 V and
25 °C for fs and sf), with 24 fF on Q and Q_N. With the stage reset devices drawn at the least
width of 0.30 um, a reset raised while CLK is high and the stage holds a 1 still brought Q to 0
at ss, fs and sf (Q from RESET_B in 860 ps at ss, against 810 ps at the drawn widths), so the
drawn widths keep a margin of 1.5 (PMOS) and 2 (NMOS) on the ratioed pair. Those runs are design
notes and are not repeated in CI. The schematic's text line gives the same sizing.

Layout
------

The cell is 52 sites wide (24.96 um by 5.04 um, 125.80 um\ :sup:`2`) and holds 35 transistors
from the kit's nmosHV and pmosHV PCells, with one substrate tie and one NWell tie of its own.
For comparison, ot_hv_dfrbp_tg_1 covers 91.93 um\ :sup:`2` in 38 sites.

- From left to right: the two output inverters, the latch NAND2 and NAND3, the reset inverter
  with MP_RESET_S and MP_PRE_S above it, one diffusion chain of MN_RESET_CLK, MN_RESET_R and
  MN_R, then MN_S, MN_SHORT, MN_DB and MN_D, MN_TAIL, the two ties, the D inverter and the two
  clock inverters.
- Devices of unequal width never share a diffusion, because the gate end cap of the narrower
  one would come 0.04 um from the wider Activ (Gat.d). The latch PMOS therefore sit offset
  from their NMOS gates, and MN_SHORT and MN_TAIL have islands of their own.
- The output inverters are one two-finger NMOS and one two-finger PMOS in the order Q,
  qn_latch, rail, q_latch, Q_N, and share their rail columns.
- qn_latch reaches the Q inverter in GatPoly all the way: a run at 2.27 um leaves the NAND2 gate,
  passes under the q_latch drain column and the Q_N bar, and goes through a cut in the Q_N
  inverter's gate. q_latch is contacted beside its drain column and runs in GatPoly at 1.86 um
  under the Q_N bar into the N half of that gate, whose P half is contacted at 2.68 um and joined
  to it by a Metal1 strap over the qn_latch run.
- The sense NMOS start at 0.78 um, which frees a Metal1 track below them. It carries s_b from
  MN_S to the MN_R gate, and s_stack from MN_S and MN_SHORT to MN_D. That s_stack wire is the
  one that the planted fault cuts.
- The channel holds seven Metal1 levels between 1.64 and 3.68 um. s_b and r_b change between
  the N and P halves through the shared gates of MN_R, MP_R and MN_S, MP_S.
- clk_p runs in GatPoly under the VDD rail, from the clock inverter to the precharge gates,
  and their gate polys take it down to MN_RESET_CLK and MN_TAIL. The gate of MN_SHORT reaches
  up into a gap of the P row and is contacted to VDD there.

The library's cells are tapless, and this one is not. A tapless cell wider than about 40 sites
leaves the filler in signoff's drc row (tap, cell, filler, cell, tap) more than 20 um from a tie
(LU.a, LU.b), and we did not find a 40-site arrangement that keeps to Metal1. The ties are
placed between MN_TAIL and the D inverter, and the pSD band leaves a gap over the NWell tie.
The cell stays on the pending list for this (``todo:layout:sa_tapless``).

Pins are vertical Metal1 bars at site edges, each crossing two pin tracks or more:

.. list-table::
   :header-rows: 1

   * - Pin
     - Site edge x (um)
     - y (um)
   * - Q
     - 0.48
     - 0.44 to 4.60
   * - Q_N
     - 1.92
     - 0.44 to 4.60
   * - RESET_B
     - 9.12
     - 0.695 to 1.72
   * - D
     - 20.16
     - 2.24 to 3.085
   * - CLK
     - 22.56
     - 1.955 to 2.665

Sign-off
--------

In ``.ci/run`` on a clean clone of f3b860c (under ``taskset -c 0-3``), ``signoff run
signoff/otrank.toml`` passed drc (the cell alone and in the rows of the check), abutment, lvs (35
devices and 7 ports), pex (29.36 fF of wiring capacitance, no resistors), lef, original, logic,
liberty, arcs and rebuilt for this cell, and routed with the cell in the block (the register
serial_out_register). The locked rows sa_ee16_capture_failures and sa_ee16_dq_sigma, the seven
rows of the reset bench, the nominal, width, recovery and hold rows of the constraint bench and
the row of the output load bench passed, and sa_constraint_slow_data stays on the pending list. The
fault sa_node_cut (tests/faults/sa_node_cut.patch) removes the s_stack wire under the sense
devices in the layout script, and lvs catches it: the layout then has 24 nets against 22, with
s_stack, r_stack and tail unmatched. tests/test_faults.py checks that the patched GDS loses Metal1
in that wire's box and nowhere else.

Timing
------

From the committed Liberty files (``make lib`` at 51d829b), with a 50 ps input edge. Delays
are into 16 C_u on the output named (23.7 fF at
tt, 22.8 fF at ss). Setup and hold are positive when D leads or trails the clock edge. Hold is a
table over the clock slew, and the second hold row is its value at a 2 ns clock edge.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss
     - ot_hv_dfrbp_tg_1, tt
   * - CLK to Q rise / fall
     - 812 / 583
     - 1242 / 883
     - 442 / 436
   * - CLK to Q_N rise / fall
     - 691 / 615
     - 1056 / 926
     - 568 / 565
   * - RESET_B to Q fall, to Q_N rise
     - 378, 593
     - 574, 912
     - 488, 621
   * - setup, D rise / fall
     - -111 / -89
     - -173 / -129
     - -19 / 12
   * - hold, D rise / fall
     - 186 / 328
     - 289 / 486
     - 93 / 35
   * - hold at a 2 ns clock edge, D rise / fall
     - 308 / 447
     - 496 / 689
     - 281 / 169
   * - recovery, removal of RESET_B
     - -85, 141
     - -138, 209
     - -63, 127
   * - least CLK high / low width
     - 295 / 635
     - 453 / 1014
     - 252 / 167

The stage decides after the two clock inverters and its own sense delay, so D may arrive about
0.1 ns after the pin's edge, and must then stay until the decision is made: the hold time of a
falling D is 328 ps at tt and 486 ps at ss with a 50 ps clock edge, and 447 ps and 689 ps with
a 2 ns one. In the routed block, the sense-amplifier register takes D from Q of a
transmission-gate bit, and OpenROAD reports a hold slack of 0.11 ns at tt and 0.18 ns at
ss on that path (``make block`` on the tree of fcc70bb). A low clock phase shorter than 635 ps
at tt and 1014 ps at ss leaves s_b and r_b short of a full precharge, and CLK to Q then grows by
more than the Liberty note's 10 %.

Q rises three gates after s_b falls (the latch NAND2, the NAND3 and the Q inverter), so CLK to Q
rise is the slow arc: 812 ps at tt into 16 C_u, where the cell drove Q from the NAND2 itself
before it had output inverters (600 ps, ``make lib`` at 2f4d244). In exchange, every arc of Q
and Q_N keeps its Liberty value for any load on the other output: the output load bench found
the cell at most 0.43 % slower than the tables, after the 2 ps allowed, at tt and ss (run
outputs_ot_hv_dfrbp_sa_1_20261221T093403Z_fcc70bb).

A clock edge inside reset discharges the stack nodes of the sense stage (s_stack, r_stack, tail
and reset_stack), which the operating point of reset has at 2.42 to 2.74 V at tt, and they come
back only by leakage. A release of RESET_B near the next rising edge then resolves late, so
recovery and removal are searched from both starts and the Liberty holds the worse value. Every
evaluation leaves the stack nodes discharged too, and the next edge resolves sooner, so a late
D has less time: setup is searched after a clock pulse that stored the old D, with CLK low for
3.46 ns before the edge under test, which gives 4 to 18 ps more than from the operating point.
From that start hold is 2 to 5 ps shorter, and it is searched from the operating point.

Reset bench
-----------

The reset bench (``python3 -m otrank.reset``) runs on the netlist that ``signoff extract``
writes, with 24 fF on Q and on Q_N. signoff runs it as the bench reset_sa at tt and ss, and
``make reset-bench`` runs it at fs and sf (3.3 V, 25 °C, with the edges of the tt Liberty),
judged by the same rows of signoff/otrank.toml. A deviation is the worst distance of Q or Q_N
from its expected rail after the input edge, as a share of VDD, and the limit of every
deviation row is 0.1.

- reset_clk_high: D = 1 is captured, and RESET_B is pulsed low and released while CLK is
  still high. Q must fall, stay 0 until the next rising CLK and then capture the 1 again.
- removal and recovery: RESET_B is released 30 % past the Liberty removal after the edge (Q
  stays 0) and 30 % ahead of the Liberty recovery before it (Q captures).
- setup at the slow clock: D moves at the Liberty setup time ahead of a clock edge of 2 ns (20
  to 80 %), the largest slew of the tables, and must be captured on both D edges.
- reset current: the supply current with RESET_B held low, averaged from 26 to 36 ns after the
  reset edge, at either CLK level, at most 100 nA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - fs
     - sf
   * - reset_clk_high (VDD)
     - 0.0001
     - 0.0002
     - 0.0001
     - 0.0001
   * - removal (VDD)
     - 0.0005
     - 0.0004
     - 0.0005
     - 0.0005
   * - recovery (VDD)
     - 0.0003
     - 0.0003
     - 0.0003
     - 0.0003
   * - setup, D rise / fall (VDD)
     - 0.0003 / 0.0003
     - 0.0003 / 0.0003
     - 0.0003 / 0.0003
     - 0.0003 / 0.0003
   * - reset current, CLK low (nA)
     - 2.90
     - 4.24
     - 2.83
     - 2.96
   * - reset current, CLK high (nA)
     - 0.0013
     - 0.156
     - 0.0011
     - 0.0032

All four columns come from run reset_ot_hv_dfrbp_sa_1_20261221T141938Z_51d829b.
The current with CLK low is mostly internal nodes still settling through subthreshold
conduction. The case of design review row S1, a copy of the schematic netlist without
MN_RESET_CLK, draws about 116 uA there and fails the row (tests/test_reset.py).

Stopped clock
-------------

``make stopped-clock`` holds CLK high for 10 us and then low for 10 us at tt and ss, while D
toggles every 1 us, with one copy of the cell holding Q = 1 and one Q = 0. Q, Q_N, q_latch,
qn_latch, s_b, r_b, d_b and reset are judged from 20 ns after each input edge to the next, and
must stay within 0.1 VDD of their rail. In run stopped_ot_hv_dfrbp_sa_1_20261221T093336Z_fcc70bb
the worst deviation was 10.5 mV (d_b at tt with CLK high), the latch nodes stayed within 3.0 mV
and s_b and r_b within 2.3 mV. The nodes between two
series devices are left out by name in tech/ot_hv_benches.toml: s_stack, r_stack, tail,
reset_stack, q_stack, qn_stack_q and qn_stack_r.

Study
-----

In the study testbench at tt (run study_20261221T093148Z_fcc70bb), the library cell at its drawn
sizes gives these minimum D-Q delays, worse data edge, beside ot_hv_dfrbp_tg_1 (run
study_20261220T104500Z_7550e2f). The study note gives both forms and the energies.

.. list-table::
   :header-rows: 1

   * - Load point
     - ot_hv_dfrbp_sa_1 (ps)
     - ot_hv_dfrbp_tg_1 (ps)
   * - EE4
     - 690.5
     - 427.3
   * - EE16
     - 788.4
     - 535.9
   * - EE64
     - 1126.4
     - 888.2
   * - EE4-big
     - 1069.8
     - 825.8

Monte Carlo
-----------

signoff's bench mc_sa_ee16 runs the CI bench of the study note (``python3 -m otrank.mc sample``)
on the extracted library cell at EE16 and tt, with the kit's hv mismatch, around the nominal
point that ``make build`` writes to build/mc/ot_hv_dfrbp_sa_1/EE16.toml (minimum D-Q 788.4 ps
rising and 552.9 ps falling, capture boundary at a setup of -121.9 ps and -218.1 ps). In the
signoff run of ``.ci/run`` on a clean clone of 28afa22 its 50 samples gave a D-Q mean of
788.87 ps, a sigma of 6.059 ps (778.4 to 809.5 ps), and no capture failure, so the locked rows
sa_ee16_capture_failures and sa_ee16_dq_sigma pass. ot_hv_dfrbp_tg_1 gave 536.92 ps and 3.714 ps
in the same run.

One sample takes about 9.4 s on one core (``signoff sim`` at 4 samples on the clone of 28afa22:
37.7 s on one core, with signoff's own set-up). That is over the 5 s of the CI budget and stands
on the pending list (``todo:budget:mc_sa_sample``).

``make mc`` ran the full searches of 200 samples at each load point (run
mc_20261221T093850Z_fcc70bb). At EE16 the D-Q mean was 788.9 ps with a sigma of 6.05 ps, against
3.60 ps for ot_hv_dfrbp_tg_1, and the setup shift had a sigma of 5.8 ps (D rise) and 4.2 ps
(D fall). No sample at any load point missed D at 20 ps ahead of the nominal capture boundary.
The study note gives the four load points.
