ot_hv_dfrbp_hl_1
================

ot_hv_dfrbp_hl_1 is a rising-edge D flip-flop with asynchronous active-low reset, built as the
hybrid latch flip-flop of "Load-Sensitive Flip-Flop Characterization" (section 3, Figure 2(d)):
a latch that is transparent only for a short window after the rising clock edge, made from a
chain of inverters on the clock inside the cell. It is the study's third topology. Its ports
and their order are those of the kit's sg13g2_dfrbp_1.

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
     - D is captured in the window that opens on the rising edge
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

The schematic has two levels. ot_hv_dfrbp_hl_1_core takes one clock, CLK, and makes its window
itself. The library cell regenerates CLK with two inverters (CLK to clk_n, clk_n to clk_p) and
drives the core's CLK from clk_p, so that a slow pin edge reaches the window chain and both
stacks as a sharp one (design review, finding 15).

The window chain is two inverters (window_1, window_2) and a NOR of window_2 and reset, whose
output clk_d is the clock inverted and delayed by three gates. The window is open while CLK and
clk_d are both high. In it, x = NAND3(D, CLK, clk_d) follows the inverse of D, and the latch
stage writes latch: MP_L (gate x) pulls latch up for D = 1, and the stack MN_LX (x), MN_LC
(CLK), MN_LW (clk_d) pulls it down for D = 0. Outside the window x is held high, by MP_XC while
CLK is low and by MP_XW once clk_d has fallen, so both paths into latch are off and the keeper
holds it. latch_b is the inverse of latch and drives Q through one inverter. latch drives Q_N
through another. The keeper is a weak inverter from latch_b back to latch.

D sits at the top of the x stack, so a D that arrives inside the open window discharges x
through clock devices that are already on. The least D-Q therefore lies with D after the clock
edge, at a negative setup time.

While RESET_B is low, reset (the inverse of RESET_B) holds clk_d low through the NOR, so the
window is shut whatever CLK does, and MN_RESET pulls latch low against the keeper alone. Q falls
through latch_b and Q_N rises. After release the window opens only on the next rising CLK, so Q
cannot rise without a clock edge. A release while CLK is high and clk_d already low leaves the
window shut until the next edge.

Every node is held at both clock levels: x by MP_XC or MP_XW, latch and latch_b by the keeper
pair, and the chain and the inverters are static gates. The nodes between series devices
(x_stack_1, x_stack_2, latch_stack_1, latch_stack_2 and window_stack) are named in the
stopped-clock bench below.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W (um)
     - Reason
   * - clock inverters
     - MN_CLKN, MP_CLKN; MN_CLKP, MP_CLKP
     - 0.45, 1.00; 0.60, 1.50
     - clk_p drives the window chain and both stacks
   * - reset inverter
     - MN_RINV, MP_RINV
     - 0.30, 0.30
     - reset drives the NOR and MN_RESET only
   * - window chain
     - MN_W1, MP_W1; MN_W2, MP_W2; MN_WC, MN_WR; MP_WC, MP_WR
     - 0.30, 0.60 each; 0.45, 0.30; 1.20 each
     - three gates of delay, the window is open for 254 ps at tt and 386 ps at ss
   * - X stage
     - MP_XC, MP_XW, MP_XD; MN_XD, MN_XC, MN_XW
     - 0.60 each; 1.20 each
     - x must fall well inside the window at ss
   * - latch stage
     - MP_L; MN_LX, MN_LC, MN_LW; MN_RESET
     - 1.50; 1.20 each; 0.60
     - one finger each in the 1.26 um NMOS band of the row
   * - keeper and latch_b
     - MP_KEEP, MN_KEEP; MP_LB, MN_LB
     - 0.30 each; 0.90, 0.45
     - MP_L and the latch stack overpower the keeper at fs and sf
   * - outputs
     - MP_Q, MN_Q; MP_QN, MN_QN
     - 1.50, 0.70 each
     - as in ot_hv_dfrbp_tg_1

L is 0.45 um for every NMOS and 0.40 um for every PMOS. The widths were chosen on a
hand-written netlist at tt, ss, fs, sf and ff of cornerMOShv.lib (3.3 V and 25 °C for fs and sf,
3.6 V and -40 °C for ff), with 24 fF on Q and Q_N: capture of both data edges, a reset raised
inside an open window with D = 1 (Q went to 0 at every corner), release with CLK high, and a
chain of two cells at a 2 ns clock edge. The latch stack was first sized at 1.50 um. That needs
two fingers per device in the NMOS band, and the 36 devices of such a layout put the cell over
the characteriser's budget at ss, so the stack is 1.20 um, which made CLK to Q rise 15 ps
faster and fall 19 ps slower on the hand netlist. Those runs are design notes and are not
repeated in CI. The window figures above are from the extracted cell at tt and ss, from clk_p
at 50 % rising to clk_d at 50 % falling, with a 50 ps pin edge and 16 C_u on Q and Q_N (231 ps
and 346 ps on the schematic netlist, which the schematic's text line gives).

Layout
------

The cell is 47 sites wide (22.56 um by 5.04 um, 113.70 um\ :sup:`2`) and holds 33 transistors from the kit's nmosHV and pmosHV PCells, with one
substrate tie and one NWell tie of its own.

- From left to right: the two clock inverters, the reset inverter, the window inverters on
  shared supply columns, the clk_d NOR, the X stage as one three-gate NMOS and one three-gate
  PMOS, MN_RESET, the latch stack as one three-gate NMOS with MP_L on its x gate, the keeper,
  the latch_b inverter and the Q and Q_N inverters.
- Devices of unequal width never share a diffusion, because the gate end cap of the narrower
  one would come 0.04 um from the wider Activ (Gat.d).
- The wiring is Metal1 only. Nets cross through GatPoly bridges and through the gate poly of
  the next stage, and clk_p runs in GatPoly under the VDD rail from its inverter to the window
  chain and both stacks.
- The substrate tie sits over the VSS column of MN_WR, and its pSD joins the band. The NWell tie
  sits over the clk_d gate of the latch stack, and the pSD band closes above it, so that the gap
  never meets the pSD gap of a tap in the flipped row above (pSD.b). The same closure was added
  over the NWell tie of ot_hv_dfrbp_sa_1, and ot_hv_tap got a pSD strip along its top edge, for
  the same reason: with the hybrid latch in the library, signoff's abutment array put two taps
  corner to corner and a tap beside the sense-amplifier cell's tie, and both met pSD.a and pSD.b
  there. Neither change moves a device or a wire, and the extracted netlist of
  ot_hv_dfrbp_sa_1 is unchanged.

The library's cells are tapless, and this one is not (``todo:layout:hl_tapless``). Its devices
packed as tightly as the rules allow, without wiring, need 47 sites of NMOS row, and a tapless
cell wider than about 40 sites leaves the filler in signoff's drc row more than 20 um from a tie
(LU.a, LU.b).

Pins are vertical Metal1 bars:

.. list-table::
   :header-rows: 1

   * - Pin
     - x (um)
     - y (um)
   * - CLK
     - 0.83 to 1.09
     - 1.535 to 2.245
   * - RESET_B
     - 3.255 to 3.85
     - 1.535 to 2.245
   * - D
     - 11.4 to 11.675
     - 1.535 to 2.245
   * - Q
     - 20.055 to 20.865
     - 0.44 to 1.53
   * - Q_N
     - 21.6 to 22.185
     - 0.44 to 4.38

Sign-off
--------

In ``.ci/run`` on a clean clone of 5db3284, ``signoff run signoff/otrank.toml`` passed drc (the
cell alone and in the rows of the check), abutment, lvs (33 devices and 7 ports), pex (24.1 fF of
wiring capacitance, no resistors), lef, original, logic, liberty, arcs and rebuilt for this
cell, routed with the two cells in the block, and the six rows of the reset bench reset_hl. No
planted fault targets this cell yet.

Timing
------

From the committed Liberty files, with a 50 ps input edge: hold from ``make lib`` at 9be1405,
the pulse widths from ``make lib`` at 2f4d244, the rest unchanged since ``make lib`` at f300faf. Delays are into 16 C_u on the output named
(23.7 fF at tt, 22.8 fF at ss). Setup and hold are positive when D leads or trails the clock
edge. Hold is a table over the clock slew, and the second hold row is its value at a 2 ns clock
edge.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss
     - ot_hv_dfrbp_tg_1, tt
     - ot_hv_dfrbp_sa_1, tt
   * - CLK to Q rise / fall
     - 635 / 538
     - 973 / 810
     - 441 / 436
     - 600 / 577
   * - CLK to Q_N rise / fall
     - 432 / 534
     - 655 / 816
     - 568 / 565
     - 570 / 730
   * - RESET_B to Q fall, to Q_N rise
     - 645, 537
     - 977, 818
     - 488, 621
     - 522, 446
   * - setup, D rise / fall
     - -190 / -177
     - -283 / -265
     - -19 / 12
     - -111 / -98
   * - hold, D rise / fall
     - 296 / 347
     - 447 / 552
     - 93 / 35
     - 184 / 352
   * - hold at a 2 ns clock edge, D rise / fall
     - 438 / 484
     - 679 / 779
     - 281 / 169
     - 306 / 472
   * - recovery, removal of RESET_B
     - 100, -78
     - 174, -143
     - -63, 127
     - -111, 141
   * - least CLK high / low width
     - 182 / 279
     - 298 / 445
     - 252 / 167
     - 283 / 643
   * - least RESET_B low width
     - 356
     - 554
     -
     -

D may arrive up to about 180 ps after the pin's edge at tt and 270 ps at ss, and must stay
until the window has closed, so the hold time is long. The cell's own shortest CLK to Q, from
the same tables (Q falling at a 50 ps clock edge into one C_u), is 421 ps at tt and 644 ps at
ss, against a longest hold of 347 ps and 552 ps. A chain of two cells with no wire delay between
them therefore holds by 74 ps at tt and 92 ps at ss in the Liberty's own terms, and by 76 ps and
97 ps with a 2 ns clock edge on both, where CLK to Q grows with the hold.

Hold
----

The hold chain bench (``make hold-chain``) clocks two extracted cells in a chain, Q driving D
over 2 fF, with a clock slew of 2 ns (20 to 80 %), the largest of the Liberty tables. In run
chain_ot_hv_dfrbp_hl_1_20261220T194220Z_ee7ddff the second cell kept its old value at ff, fs
and sf on both data edges, and no Q left its rail by more than 115 mV (a dip of the first
cell's Q on the edge after it captured a 1).
The margin, the largest shift by which the first cell's Q edge could arrive earlier at the
second cell's D and still be held off, was:

.. list-table::
   :header-rows: 1

   * - D of the second cell
     - ff (3.6 V, -40 °C)
     - fs
     - sf
   * - rising
     - 191 to 203 ps
     - 332 to 344 ps
     - 273 to 285 ps
   * - falling
     - 168 to 180 ps
     - 238 to 250 ps
     - 238 to 250 ps

The core of the schematic netlist, clocked straight from its pin, keeps 27 to 39 ps at ff. The
stand-in of design review finding 15 raced there, and so did this core with the 1.50 um latch
stack it was first sized with. tests/test_chain.py keeps that case as a listed miss and shows
the bench catching a copy whose window closes late.

In the routed block, serial_latch_0 and serial_latch_1 form such a chain, Q wired to D. The flow
runs no timing repair and inserts no hold buffer, and ``make block`` checks every min path in
OpenROAD's reports at tt and ss. With hold read from the Liberty's clock-slew tables (``make
block`` on the tree of 9be1405), serial_latch_1/D (the hybrid latch to hybrid latch path) holds
with 0.09 ns at tt and 0.11 ns at ss, and serial_latch_0/D (from the sense-amplifier register)
with 0.14 ns and 0.20 ns.

Reset bench
-----------

The reset bench (``python3 -m otrank.reset``) runs on the extracted netlist, with 24 fF on Q and
on Q_N. signoff runs it as the bench reset_hl at tt and ss, and ``make reset-bench`` runs it at
fs and sf with the edges of the tt Liberty. Every row allows 0.1 VDD.

- reset_clk_high: D = 1 is captured, RESET_B is pulsed low while CLK is high and the window has
  closed, and is released there. Q must fall, stay 0 until the next rising CLK and then capture
  the 1 again.
- removal and recovery: RESET_B is released 30 % past the Liberty removal after the edge (Q
  stays 0) and 30 % ahead of the Liberty recovery before it (Q captures).
- window pulse: with D = 1, a RESET_B pulse of the Liberty's least width starts half the setup
  time after the rising edge, inside the window (the core's reset node rises at 301 ps at tt,
  between clk_p at 153 ps and clk_d falling at 387 ps). Q may end at either rail with Q_N at the
  other, and the next edge must capture the 1.
- setup at the slow clock: D moves at the Liberty setup time ahead of a 2 ns clock edge and
  must be captured on both D edges, because the window opens from clk_p of the same clock
  inverters.

.. list-table::
   :header-rows: 1

   * - Figure (VDD)
     - tt
     - ss
     - fs
     - sf
   * - reset_clk_high
     - 0.0015
     - 0.0015
     - 0.0016
     - 0.0014
   * - removal
     - 0.048
     - 0.040
     - 0.029
     - 0.079
   * - recovery
     - 0.00021
     - 0.00023
     - 0.00023
     - 0.00019
   * - window pulse
     - 0.0015
     - 0.0015
     - 0.0016
     - 0.0014
   * - setup, D rise / fall
     - 0.0014 / 0.00022
     - 0.0014 / 0.00020
     - 0.0015 / 0.00024
     - 0.0013 / 0.00020

The tt and ss columns come from the signoff run of ``.ci/run`` on a clean clone of 5db3284, and
the fs and sf columns from run
reset_ot_hv_dfrbp_hl_1_20261220T193957Z_9cdbb54. At tt and ss the window pulse left Q at 0
(the stretch table of the signoff run). The run at fs and sf keeps no stretch table, and its
deviations say only that Q sat at a rail with Q_N at the other. The removal case has the least room, because Q_N dips when the release comes that
close to the edge. The characteriser's removal search judges Q alone, which stays within
0.003 VDD there.

Stopped clock
-------------

``make stopped-clock`` holds CLK high for 10 us and then low for 10 us at tt and ss while D
toggles every 1 us. Q, Q_N, x, latch, latch_b, clk_d, window_1, window_2 and reset are judged
from 20 ns after each input edge to the next. In run
stopped_ot_hv_dfrbp_hl_1_20261220T194206Z_ee7ddff the worst was window_1 at ss with CLK low
(7.2 mV), and Q and Q_N stayed within 0.2 mV.

Study
-----

In the study testbench at tt (run study_20261220T192211Z_f300faf), the library cell at its drawn
sizes gives these minimum D-Q delays, worse data edge, beside the other two topologies (runs
study_20261221T093148Z_fcc70bb and study_20261220T104500Z_7550e2f). The least D-Q lies at a
setup of about -160 ps at the pins, and the study note gives both forms and the energies.

.. list-table::
   :header-rows: 1

   * - Load point
     - ot_hv_dfrbp_hl_1 (ps)
     - ot_hv_dfrbp_sa_1 (ps)
     - ot_hv_dfrbp_tg_1 (ps)
   * - EE4
     - 432.2
     - 690.5
     - 427.3
   * - EE16
     - 519.3
     - 788.4
     - 535.9
   * - EE64
     - 851.4
     - 1126.4
     - 888.2
   * - EE4-big
     - 825.1
     - 1069.8
     - 825.8

Monte Carlo
-----------

``make mc`` ran the full searches of 200 samples at each load point on the extracted library
cell at tt with the kit's hv mismatch (run mc_20261220T192606Z_f300faf, 6217 s on six cores). At
EE16 the D-Q mean was 519.3 ps with a sigma of 5.09 ps, against 3.60 ps for ot_hv_dfrbp_tg_1 and
6.05 ps for ot_hv_dfrbp_sa_1, and the setup shift had a sigma of 4.3 ps (D rise) and 1.7 ps
(D fall). No sample at any load point missed D at 20 ps ahead of the nominal capture boundary.
The locked Monte Carlo rows of signoff name ot_hv_dfrbp_tg_1 and ot_hv_dfrbp_sa_1 only, so this
cell has no CI bench. The study note gives the four load points.
