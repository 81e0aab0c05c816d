Liberty characterisation
========================

We characterise every logic cell from ngspice runs on the netlist that ``signoff extract``
writes (build/extracted/CELL.spice), so the arcs that signoff simulates again see the same
parasitics. ``make lib`` runs otrank.characterise for both corners of the locked limits and
writes build/lib/ot_hv_tt_3p30V_25C.lib and build/lib/ot_hv_ss_3p00V_125C.lib. ``make
liberty`` copies them to lib/, where they are committed, and signoff's rebuilt check compares
the two. The Verilog models in verilog/ are generated from the tt file by otrank.verilog.

Tables and thresholds
---------------------

Delay and slew tables are 5 by 5, input slew by output load, with a linear input ramp. Delay
is taken at 50 % and slew from 20 to 80 %, as in the kit's Liberty.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - input slew (ns, 20 to 80 %)
     - 0.05, 0.2, 0.5, 1.0, 2.0
   * - output load
     - 1, 4, 16, 32 and 64 C_u

C_u is the input capacitance of the unit hv inverter of the row template (both devices
0.30 um wide), measured by otrank.cu at each corner by charge over swing, with a 0.2 ns ramp
and a fan-out of one. It is 1.484 fF at tt and 1.422 fF at ss, so each library's load axis
ends at its own 64 C_u (95.0 fF and 91.0 fF). The file header states the C_u it used.

The first slew, 50 ps, is the nominal slew. Setup, recovery, removal, pulse widths and pin
capacitances are scalar values at that slew. Hold is a table over the clock's slew
(``related_pin_transition``, template ``hold_5``) at the five slews of the delay tables, because
the cell's own clock inverters switch later on a slow pin edge and close the first stage later:
the hold of ot_hv_dfrbp_tg_1 for a rising D is 93 ps with a 50 ps clock edge and 281 ps with a
2 ns one at tt. Setup moves the safe way with the clock slew. Every constraint is taken with
50 ps edges on D and RESET_B, and setup and hold are optimistic for slower D edges (see below). The
Verilog specify delays are the table entries at 0.2 ns and 16 C_u, about what ot_hv_inv_1
itself gives into 16 C_u, and the hold of ``$setuphold`` is the table's value at the same
0.2 ns.

How each figure is measured
---------------------------

The static run comes first for each cell and corner. It is one copy of the cell driven
through a fixed sequence of input edges, and it records the node voltages of ten states
(reset with D low and high, and Q at 0 and 1 under each level of CLK and D). Every other
flip-flop deck starts its copies at the operating point of one of these states, seeded with
``.nodeset`` from those voltages, so a deck needs no input edges to reach its side state.
Each deck holds the copies of one load only, because every copy in a deck takes the time steps
of every other: ten copies with five loads in one deck took about four times as long as the
same copies in decks of two.

- CLK to Q and Q_N: one deck per load and per direction of Q, with Q loaded in one copy and
  Q_N in the other and the other output open. The copies start with D at the new value, and
  one clock edge is simulated per slew. The clock source is altered between the five
  transients, so the circuit is set up once (about 0.1 s per copy, as much as a transient).
- RESET_B to Q and Q_N: the same, once for each of the four levels of CLK and D with Q = 1.
  Each table entry is the slowest of the four.
- Energy of an output arc: the supply energy of the event, less the static leakage over its
  span and less C_L V^2 when the loaded output rises. Q and Q_N each carry the whole energy of
  the CLK event, as signoff measures it for each output pin. A power tool adds the energy of
  every pin that switches, so it counts a clock edge that moves Q on CLK, on Q and on Q_N, and
  overstates a cycle in which Q toggles. The CLK pin's energy is that of an edge with D = Q = 0.
- Energy of an input pin (CLK with D equal to Q, D with CLK low and with CLK high, RESET_B with
  Q already 0): a copy per pin toggles the pin twice at each slew, starting from its seeded
  operating point. A copy that has just seen other edges would carry their tails into the
  window: the stack nodes between the clocked keeper devices are kicked past the rails and
  drain through their junctions for tens of ns.
- Pin capacitance: the charge that the input source delivers over an edge of the static run,
  divided by vdd, on the worse side state (D is read with CLK low, where the master follows
  it, and high).
- Leakage: the power of all sources at the operating point of each of the ten states, seeded
  from the static run. The current just after an edge is no measure of it, for the same reason
  as above.
- Charges are read from a running integral of the source current. ngspice's ``.meas integ``
  gave 10.5 fC in place of 8.5 fC for a window that opened inside a long time step just
  before a current spike.
- Setup, hold, recovery, removal and the pulse widths: a bisection after a check of the
  bracket, 10 steps for setup, hold, recovery and removal and 9 steps over 2 ns for the widths.
  One ngspice process in pipe mode holds the seeded copies of one search with 4 C_u on Q, and
  each step alters the input sources and runs one transient. The clock edge under test comes
  5 ns after the start for setup, recovery and removal, right after the 0.5 ns lead for a high
  pulse and a RESET_B pulse, and after a low phase of up to 2 ns for a low pulse. A hold search
  has its own session for each clock slew, with the clock edge as soon after the lead as its
  ramp and a D edge at the bracket's low end (-0.5 ns) allow. Each transient ends 4 ns after
  the clock edge or the constrained edge, whichever is later.
- A constraint passes while CLK to Q stays within 10 % of the value of a reference run and Q
  ends at the expected rail. In the reference the constrained input moves 4.46 ns before the
  clock (3.46 ns in a clocked setup copy) or not at all, and a CLK pulse lasts 2 ns. Removal passes while Q stays below 10 % of vdd.
- A CLK width search holds two copies, one with D = 1 and Q = 0 and one with D = 0 and Q = 1,
  and a step passes only when both pass. The RESET_B pulse width is the longer of the values
  with CLK low and with CLK high.
- The recovery and removal of ot_hv_dfrbp_sa_1 are searched on two copies as well. One starts
  at the operating point of reset, and in the other CLK rises and falls inside the reset (1 ns
  high, then 1 ns low before the reference release), as with reset held over a running clock.
  That edge leaves the stack nodes of the sense stage discharged, and they come back only by
  leakage, so a release near the next edge resolves late. The static run at tt has them at 2.42
  to 2.74 V in reset (``make lib`` at fcc70bb).
- The setup of ot_hv_dfrbp_sa_1 is searched on a clocked copy alone, as in a running clock: CLK
  rises at the end of the lead to store the old D and falls 1 ns later, D's reference edge comes
  as it falls, and CLK is then low for 3.46 ns before the edge under test. The stage resolves
  sooner with its stack nodes discharged, so a late D has less time: from the clocked start the
  setup of a rising and a falling D is 4.4 and 8.7 ps later at tt, and 4.3 and 17.6 ps later at
  ss, than from the operating point. The same searches of hold from the clocked start alone gave
  2.4 to 4.9 ps less at every clock slew at tt and ss, so hold starts at the operating point.
  (The Liberty files of 51d829b, and the same code with the clocked start given to hold.) Both starts in one session would
  take the plan of ot_hv_dfrbp_sa_1 at ss to 269,503 device-ns for setup and 325,354 for hold,
  past the limit below.
- Every transient uses Gear integration with ``trtol=0.1``, because signoff's arcs check
  allows 5 % or 2 ps and the fastest slews need the tight truncation error. Against
  ``trtol=0.1`` at tt, the largest change of a slew on nine seeded decks (1, 16 and 64 C_u of
  each clock direction and of one reset state) was 10 % with ``trtol=1`` (the 44 ps slew of Q_N
  into 1 C_u), 3 % with 0.3 and 1.5 % with 0.15, which would have saved 12 % of the time. With the
  default truncation error the shortest reset slews of the earlier ten-copy deck came out 46 %
  long, and with the trapezoidal rule 140 %. Steps of up to 1 ns are allowed in the quiet
  spans.

The worst of several values (the slowest reset side state, the longer RESET_B pulse width, the
worse capacitance and the summary's worst delay) is picked by one function,
otrank.characterise.worst.
The named fault "reported worst delay taken as min" patches it.

ot_hv_tap
---------

The tie has no output and no logic. Following ``signoff help models``, a ``[[cell]]`` entry
names a bench (benches/ot_hv_tap_rails.sp) and the reason, and the bench's binding row
``tap_rail_current`` (at most 1 nA between VDD and VSS) stands in for logic and arcs. The tie
is also a cell of both Liberty files, with its area, ``dont_use`` and ``dont_touch`` and no
pins, so that OpenROAD and OpenSTA can read a block that places it.

Results
-------

The figures below are read from lib/ as committed at 51d829b, where ``make lib`` wrote them.
Delays are at the nominal slew of 50 ps and a load of 16 C_u (23.7 fF at tt, 22.8 fF at ss).
In ``.ci/run`` on a clean clone of f3b860c, with the files of 51d829b, signoff's logic, liberty
and rebuilt checks passed on both files, and its arcs check held one open item, described under
the constraint bench below.

.. list-table:: ot_hv_dfrbp_tg_1
   :header-rows: 1

   * - Figure
     - tt, 3.3 V, 25 C
     - ss, 3.0 V, 125 C
   * - CLK to Q, rise / fall (ps)
     - 442 / 436
     - 661 / 658
   * - CLK to Q_N, rise / fall (ps)
     - 568 / 565
     - 858 / 849
   * - RESET_B to Q fall, to Q_N rise (ps)
     - 488 / 621
     - 755 / 955
   * - setup, D rise / fall (ps)
     - -19 / 12
     - -15 / 25
   * - hold, D rise / fall (ps)
     - 93 / 35
     - 130 / 44
   * - hold at a 2 ns clock edge, D rise / fall (ps)
     - 281 / 169
     - 416 / 262
   * - recovery / removal of RESET_B (ps)
     - -63 / 127
     - -81 / 185
   * - least pulse, CLK high / low, RESET_B low (ps)
     - 252 / 167, 368
     - 384 / 260, 569
   * - pin capacitance, CLK / D / RESET_B (fF)
     - 3.17 / 9.16 / 5.66
     - 3.05 / 9.02 / 5.45
   * - leakage, mean of ten states (pW)
     - 3.3
     - 380

The least CLK high pulse is set by D = 0, where the slave is slower to flip before the falling
clock closes it.

D is the heaviest input because, with CLK low, it drives the master node through the open
transmission gate. With CLK high it is 1.2 fF. The hold time is positive because the two clock
inverters delay the close of the master gates, and it grows three to five times from a 50 ps to
a 2 ns clock edge because those inverters switch later on a slow pin edge.

ot_hv_inv_1 gives 150 ps rising and 158 ps falling into 16 C_u at tt (217 ps and 215 ps at
ss), with 3.96 fF on A.

Constraint bench
----------------

The constraint bench (``python3 -m otrank.constraint``, the signoff benches constraint_tg,
constraint_sa and constraint_hl) sets D 5 % past each Liberty value on the safe side and judges
CLK to Q by the rule above, with 4 C_u on Q and on Q_N. Each case first stores the old D on an
earlier clock edge, as in a running clock. At the nominal 50 ps edges, with CLK low for 4 ns
before the edge under test, every flip-flop meets the rule for setup and hold of both D edges at
tt and ss, with push-outs of at most 8.8 % (rows ``*_constraint_nominal``). With hold read from
its table, every flip-flop meets the rule after clock edges of 0.5 ns and 2 ns at tt and ss (rows
``*_hold_slow_clock``). With the earlier scalar hold from a 50 ps clock edge, ot_hv_dfrbp_tg_1
and ot_hv_dfrbp_hl_1 took the D that moved back on every case, and ot_hv_dfrbp_sa_1 on a rising
D.

The same bench places a CLK high pulse and a CLK low phase of the Liberty's least widths, with
D = 1 and with D = 0, against pulses of 4 ns, and releases RESET_B at the Liberty recovery before a
D = 1 capture, from a reset with CLK low and from one with a clock edge inside it, against a
release 4 ns ahead (rows ``*_clock_width`` and ``*_recovery``). Every flip-flop meets both rows
at tt and ss. The largest push-out is 9.2 %, the recovery of ot_hv_dfrbp_tg_1 after a clocked
reset at ss (runs constraint_*_20261221T141932Z_51d829b).

Setup and hold are still taken with a 50 ps D edge. With D edges of 0.5 ns and 2 ns they are
optimistic: at the Liberty setup each flip-flop misses the new D on some cases. At the Liberty
hold ot_hv_dfrbp_hl_1 loses the captured D with a 2 ns D edge, and the other two push CLK to Q
out by up to 62 % (rows ``*_constraint_slow_data``). signoff's arcs check finds the same. It
judged the hold table of ot_hv_dfrbp_hl_1 at a 500 ps clock edge and gave D a 500 ps edge as
well, where the cell still loses a falling D at 436 ps against the table's 415.5 ps at tt. A D slew
axis on setup and hold does not fit the budget below, and the three rows and the arcs item are
listed on the pending list. Until that axis is in, a block whose D edges are much slower than
50 ps needs its own margin on setup and hold.

Budget
------

A dry run (``python3 -m otrank.characterise CELLS --dry-run``) prints, per cell and corner,
the transients, the simulated ns, and the device-ns: the transistors of every copy times the
ns that it is simulated for, summed over the plan. Run time follows the device-ns, and a plan
fails past 260,000 device-ns or 400 transients for one cell at one corner.

The limit was set from ``make lib`` at cd46a6a, which took 99 s of worker time for
ot_hv_dfrbp_tg_1 at tt (197,397 device-ns, 0.50 ms per device-ns) and 98 s at ss (237,717
device-ns, 0.41 ms), with two workers on two cores. At those rates the limit allows 130 s at tt
and 107 s at ss, so that seven flip-flops at both corners fit the 14 minutes of the CI budget on
two cores.

The period of a table event is 10 ns at tt and 11 ns at ss, plus twice the ramp, and every
deck and search starts with a quiet lead of 0.5 ns from its operating point. The longest delay
in the ss tables is 2.5 ns, well inside 11 ns. ot_hv_dfrbp_sa_1 has 35 transistors with its
output inverters, against 28 in ot_hv_dfrbp_tg_1 and 33 in ot_hv_dfrbp_hl_1, and it sets the
limit: at a period of 12 ns and a lead of 1 ns its plan came to 280,283 device-ns at ss.

The plans (``make lib`` at fcc70bb) are 398 transients for
each flip-flop and corner, and 185,922 and 196,002 device-ns for ot_hv_dfrbp_tg_1 at tt and ss,
245,983 and 258,583 for ot_hv_dfrbp_sa_1, and 219,122 and 231,002 for ot_hv_dfrbp_hl_1. Against
the files made with 12 ns and 1 ns, the tables of ot_hv_dfrbp_tg_1 and ot_hv_dfrbp_hl_1 moved by
less than 0.05 % in delay and slew, and by up to 3.9 % in a few internal power entries near zero.

Hold is a table of five searches per data edge. A width search holds a D = 1 copy and a
D = 0 copy, and the recovery and removal searches of ot_hv_dfrbp_sa_1 a second copy with the
clocked reset. Its clocked setup copy has its pulse inside the 5 ns before the clock edge, and
costs no more than the copy from the operating point. They fit because the width and RESET_B pulse searches take 9 steps over 2 ns, a
high pulse and a RESET_B pulse start right after the lead, and every search transient ends 4 ns
after its last edge. A table deck with all five loads would save 120 transients, but on one core
the CLK decks of ot_hv_dfrbp_tg_1 took 18.0 s that way against 9.8 s for the five decks of one
load each.

``make lib`` at 9be1405 took 422 s for both corners of every cell under ``taskset -c 0,1``,
against 269 s at e00e678 with a scalar hold. ot_hv_dfrbp_tg_1 took 134 s of worker time at tt
(0.68 ms per device-ns) and 109 s at ss, ot_hv_dfrbp_sa_1 159 s and 135 s, and ot_hv_dfrbp_hl_1
152 s and 147 s. A hold search after a slow clock edge takes more time per device-ns than the
searches that the limit was set on, so the limit no longer keeps seven flip-flops within the
14 minutes of the CI budget (about 16 minutes at these rates). The pending list holds that row.
