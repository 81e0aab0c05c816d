Study
=====

The study compares the flip-flop topologies of the library at the loads that a mixed-signal
team meets. It follows the testbench of "Load-Sensitive Flip-Flop Characterization" (section
2, Figure 1) and the energy accounting of "Energy-Delay Space Analysis for Clocked Storage
Elements Under Process Variations" (section 3.2). ot_hv_dfrbp_tg_1, ot_hv_dfrbp_sa_1 and
ot_hv_dfrbp_hl_1 are drawn, and these notes hold their figures at the drawn sizes and the
method. The re-sizing and the ranking follow.

Testbench
---------

``make study`` runs ``python3 -m otrank.study`` with the configuration in
``tech/ot_hv_study.toml``. It writes one ngspice deck per slice (topology, form and load point)
from ``otrank/templates/study.sp.j2``.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn as
     - Supply
   * - D input
     - an ideal ramp of 150 ps into a shaping inverter that carries the D driver and three
       more inverters of the driver's size (fan-out of four)
     - shaping supply, not counted
   * - D driver
     - the unit inverter of the template (NMOS and PMOS 0.30 um) or 16 of them in parallel
     - its own
   * - clock buffers
     - one inverter per clock pin (CLK and CLKB of the core, CLK of the library cell), driven
       by ideal complementary ramps
     - one each
   * - reference copies
     - a copy of the D driver and of each clock buffer with nothing on its output
     - one each
   * - load
     - a capacitor of EE times C_u on Q; Q_N is left open
     - none
   * - RESET_B
     - an ideal source, low for the first nanosecond
     - none

The reference copy of the D driver is one of the three extra inverters on the shaping
inverter, so the shaping inverter sees a fan-out of four in every run.

.. list-table::
   :header-rows: 1

   * - Load point
     - D driver
     - Load
   * - EE4
     - 1 unit inverter
     - 4 C_u
   * - EE16
     - 1 unit inverter
     - 16 C_u
   * - EE64
     - 1 unit inverter
     - 64 C_u
   * - EE4-big
     - 16 unit inverters
     - 64 C_u

C_u is measured at tt and ss at the start of each run by charge over swing (``otrank.cu``),
and both values are written into the run's ``config.toml``. The study runs at tt.

Two forms of each flip-flop are run. The core is the schematic netlist of the cell's core
subcircuit, driven on CLK and CLKB by two buffers. A capacitor to ground on every net carries
the wiring estimate of that net, which is the sum of every extracted capacitor that touches the
net in the extracted library cell. The library cell is the netlist that ``signoff extract``
writes, with its one CLK pin and its own clock inverters.

Clock buffers
-------------

Every clock pin of every cell sees a rise and a fall time of 40 ps (20 to 80 %), within 5 %.
Each buffer's PMOS sets the rise and its NMOS sets the fall, so each is sized on its own. We
took 40 ps because the lightest clock pin, the CLK pin of the library cell, already falls in
46 ps behind a buffer of minimum width. A slower target could not be met there.

The sizes are found per cell and form in two runs. In the first, copies of the cell, each with
its own buffers, see one ideal clock. The copies carry buffers of 0.30 to 19.2 um with equal
NMOS and PMOS widths. The width at which each pin's rise and fall time meets the target is
interpolated on log width against log time. The second run scales the widths found by 0.8 to
1.25 and interpolates again, because the PMOS found in the first run loads the fall of its own
buffer. The widths are then put on the 5 nm grid. Every later run measures the pin
transitions again and fails if one is off the target by more than 5 %.

Minimum D-Q delay
-----------------

One transient holds a slot for each offset of D ahead of the clock edge, from 0.9 ns before it
to 0.3 ns after it in steps of 0.1 ns, taken at the ideal sources. A slot has four clock cycles
of 3 ns: a restore edge with D low, the test of D rising, a restore edge with D high and the
test of D falling. A capture that is missed is made good by the next restore edge, so the
pattern never inverts for later slots. D-Q is measured from D at 50 % to Q at 50 %, and the
setup time at the pins from D at 50 % to CLK at 50 %. Q that moves only after the next clock
edge counts as a missed capture.

The search takes the least D-Q of each data edge and checks its bracket. The earliest offset
must capture, the latest must miss, and the least value must lie inside the range, otherwise
the run fails. Five bisection steps follow, each one transient with the two midpoints of each
edge's bracket, so the offset is found to 3 ps. A slice takes seven transients (sweep, five
steps, energy).

Energy
------

The clock runs every cycle, and D is placed a quarter period ahead of each rising edge so that
Q goes 0, 0, 1, 1, 0, 0, 1, 1, 0. The last four cycles give the four transition types, each
read over one 8 ns period that starts 3 ns before its rising edge. The energy of a cycle is the
cell's supply energy plus what the D driver and each clock buffer draw less their reference
copies, less C_L V^2 in the cycle in which Q rises. The reference copies run in the same
transient as the loaded drivers, so their draw is taken over the same time steps. The energy
at 25 % activity is

    E = 0.75 (E(0 to 0) + E(1 to 1)) / 2 + 0.25 (E(0 to 1) + E(1 to 0)) / 2

and the energy with D toggling every cycle is the mean of E(0 to 1) and E(1 to 0).

Tests
-----

``tests/test_study.py`` holds the tests of the method.

* A stand-in cell of linear capacitors gives C_clk V^2 plus half C_D V^2 per toggling cycle
  and C_clk V^2 per still cycle, within 5 %, with C_clk = 20 fF and C_D = 5 fF and again
  swapped, on the core form and on the library form.
* The search finds a synthetic minimum at a negative offset and fails on one outside the range,
  on a range that still captures at its latest offset and on one that misses at its earliest.
  Unequal curves are given to both data edges in both orders.
* A dense sweep of ot_hv_dfrbp_tg_1 (library cell, EE16) in 20 ps steps agrees with the
  search within one step in offset and within the change of D-Q over one step.
* D-Q and setup of two slots are compared with crossings taken from the written waveforms.
* The energy of the extracted library cell with D still is compared with its Liberty file at
  tt: the internal energy of CLK rise and fall plus the CLK capacitance times V^2.
* The wiring estimate is compared with a hand sum on a toy netlist.

The C_u measurement has its own tests against a series-resistor step and a hand calculation
(``tests/test_cu.py``).

Results at tt
-------------

Run ``study_20261220T104500Z_7550e2f`` (``make study`` at 7550e2f, all load points and both
forms, 111 s on six cores). C_u was 1.484 fF at tt and 1.422 fF at ss. The clock buffers were
sized to NMOS 0.855 um and PMOS 2.13 um on CLK and 1.06 um and 2.68 um on CLKB of the core,
and 0.39 um and 1.00 um on CLK of the library cell. Setup is positive when D leads the clock.

.. list-table:: EE4, unit driver, 4 C_u
   :header-rows: 1

   * - Figure
     - core
     - library cell
   * - D-Q, D rise / fall (ps)
     - 482.8 / 423.8
     - 427.3 / 406.4
   * - optimum setup, D rise / fall (ps)
     - 231.6 / 172.5
     - 61.0 / 46.9
   * - energy 0 to 0, 0 to 1 (fJ)
     - 157.6, 461.2
     - 224.9, 474.8
   * - energy 1 to 0, 1 to 1 (fJ)
     - 441.8, 157.5
     - 460.7, 224.2
   * - energy at 25 % activity (fJ)
     - 231.1
     - 285.4

.. list-table:: EE16, unit driver, 16 C_u
   :header-rows: 1

   * - Figure
     - core
     - library cell
   * - D-Q, D rise / fall (ps)
     - 596.6 / 540.4
     - 535.9 / 519.1
   * - optimum setup, D rise / fall (ps)
     - 231.6 / 172.7
     - 60.9 / 46.9
   * - energy 0 to 0, 0 to 1 (fJ)
     - 157.6, 456.3
     - 225.0, 470.1
   * - energy 1 to 0, 1 to 1 (fJ)
     - 437.6, 157.5
     - 457.3, 224.2
   * - energy at 25 % activity (fJ)
     - 229.9
     - 284.4

.. list-table:: EE64, unit driver, 64 C_u
   :header-rows: 1

   * - Figure
     - core
     - library cell
   * - D-Q, D rise / fall (ps)
     - 951.9 / 889.7
     - 888.2 / 866.2
   * - optimum setup, D rise / fall (ps)
     - 234.8 / 172.6
     - 61.0 / 50.1
   * - energy 0 to 0, 0 to 1 (fJ)
     - 157.6, 451.9
     - 225.0, 466.5
   * - energy 1 to 0, 1 to 1 (fJ)
     - 434.7, 157.5
     - 455.1, 224.2
   * - energy at 25 % activity (fJ)
     - 229.0
     - 283.6

.. list-table:: EE4-big, 16x driver, 64 C_u
   :header-rows: 1

   * - Figure
     - core
     - library cell
   * - D-Q, D rise / fall (ps)
     - 864.1 / 840.1
     - 815.9 / 825.8
   * - optimum setup, D rise / fall (ps)
     - 159.5 / 124.9
     - -12.7 / 20.1
   * - energy 0 to 0, 0 to 1 (fJ)
     - 157.7, 437.2
     - 225.2, 453.0
   * - energy 1 to 0, 1 to 1 (fJ)
     - 428.5, 157.6
     - 450.0, 224.6
   * - energy at 25 % activity (fJ)
     - 226.4
     - 281.5

Observations
------------

* D-Q grows by about 110 ps from EE4 to EE16 and by about 350 ps from EE16 to EE64, in both
  forms and for both data edges. The 16x driver takes 40 to 90 ps off at 64 C_u (EE4-big
  against EE64), because D moves faster at the pin.
* The library cell is 15 to 65 ps faster than the core, and its optimum setup at the pin is 105
  to 170 ps shorter. Most of the setup difference is the delay of its own clock inverters
  behind the pin. Those inverters also make CLKB fall before CLK rises, so for a short time
  the PMOS of the input gate and of the slave gate are both on, while the core sees both
  clocks at the same time from two buffers. We think that this overlap gives the shorter D-Q,
  but we have not checked it in the waveforms.
* A still cycle costs 158 fJ in the core and 225 fJ in the library cell, where the two clock
  inverters switch every cycle. The library figure agrees with the committed Liberty file at
  tt, whose internal energy on CLK (69.1 fJ rising, 120.6 fJ falling, at 50 ps) and CLK
  capacitance (3.17 fF, 34.5 fJ) add up to 224.2 fJ.
* Once C_L V^2 is taken off, the energy of a cycle in which Q moves changes by less than
  6 % over the load points. The energy of a still cycle, which is mostly the clock, is 69 %
  (core) and 79 % (library cell) of the energy at 25 % activity.

ot_hv_dfrbp_sa_1
~~~~~~~~~~~~~~~~

Run ``study_20261221T093148Z_fcc70bb`` (``make study TOPOLOGY=ot_hv_dfrbp_sa_1`` at fcc70bb, all
load points and both forms, 83 s on eight cores shared with other runs). The core takes CLK
alone, so it has one clock buffer, sized to NMOS 1.37 um and PMOS 3.675 um. The library cell's
buffer is 0.40 um and 1.04 um. The library cell drives Q and Q_N through its output inverters,
which the core does not have. Energies are in fJ at 25 % activity.

.. list-table:: ot_hv_dfrbp_sa_1, D-Q rise / fall (ps), optimum setup rise / fall (ps) and energy
   :header-rows: 1

   * - Load point
     - D-Q, core
     - D-Q, library cell
     - setup, core
     - setup, library cell
     - energy, core / library cell
   * - EE4
     - 497.2 / 529.4
     - 690.5 / 472.9
     - 44.8 / 3.1
     - -65.8 / -112.7
     - 390.3 / 468.7
   * - EE16
     - 613.4 / 610.3
     - 788.4 / 552.9
     - 44.9 / 3.1
     - -65.8 / -112.7
     - 390.6 / 468.0
   * - EE64
     - 1037.6 / 906.3
     - 1126.4 / 810.1
     - 44.9 / 6.0
     - -68.8 / -115.3
     - 393.1 / 467.4
   * - EE4-big
     - 981.6 / 890.1
     - 1069.8 / 793.8
     - 17.7 / -16.9
     - -92.4 / -127.8
     - 392.2 / 466.8

The two drawn topologies side by side, library cells, worse data edge, from the two runs above.
These are the drawn sizes, not the re-sized optimum of each load point, so they rank nothing
yet.

.. list-table:: Library cells at the drawn sizes, tt
   :header-rows: 1

   * - Load point
     - D-Q, ot_hv_dfrbp_tg_1 (ps)
     - D-Q, ot_hv_dfrbp_sa_1 (ps)
     - energy at 25 %, ot_hv_dfrbp_tg_1 (fJ)
     - energy at 25 %, ot_hv_dfrbp_sa_1 (fJ)
   * - EE4
     - 427.3
     - 690.5
     - 285.4
     - 468.7
   * - EE16
     - 535.9
     - 788.4
     - 284.4
     - 468.0
   * - EE64
     - 888.2
     - 1126.4
     - 283.6
     - 467.4
   * - EE4-big
     - 825.8
     - 1069.8
     - 281.5
     - 466.8

* ot_hv_dfrbp_sa_1 is 238 to 263 ps slower than ot_hv_dfrbp_tg_1 at the drawn sizes, on the D
  rise edge. Q rises three gates after s_b falls (the latch NAND2, the NAND3 and the Q inverter),
  because the output inverters that keep Q's arcs free of the load on Q_N are driven from the
  far side of the latch. In the core, where Q is the NAND2 itself, D-Q of that edge is 89 to
  193 ps shorter at the unit driver. That is the weak output stage that the paper finds in this
  flip-flop.
* A still cycle costs 390 to 416 fJ in the library cell (tg: 225 fJ), because the stage precharges
  s_b and r_b and discharges one of them on every rising clock edge, whatever D does.
* The optimum setup of the library cell is negative (D may arrive 69 to 116 ps after the pin's
  edge), because the stage decides after the two clock inverters and the sense delay. The
  core, clocked straight by its buffer, has its optimum between 17 ps after and 45 ps ahead of
  the clock.

ot_hv_dfrbp_hl_1
~~~~~~~~~~~~~~~~

Run ``study_20261220T192211Z_f300faf`` (``make study TOPOLOGY=ot_hv_dfrbp_hl_1`` at f300faf, all
load points and both forms, 160 s on two cores). The core takes CLK alone, and its buffer is NMOS
1.74 um and PMOS 4.765 um. The library cell's buffer is 0.395 um and 1.02 um. Energies are in fJ
at 25 % activity.

.. list-table:: ot_hv_dfrbp_hl_1, D-Q rise / fall (ps), optimum setup rise / fall (ps) and energy
   :header-rows: 1

   * - Load point
     - D-Q, core
     - D-Q, library cell
     - setup, core
     - setup, library cell
     - energy, core / library cell
   * - EE4
     - 502.4 / 335.9
     - 432.2 / 307.4
     - -36.0 / -43.2
     - -160.8 / -166.4
     - 602.9 / 616.2
   * - EE16
     - 591.3 / 426.7
     - 519.3 / 396.1
     - -32.2 / -43.4
     - -160.8 / -166.4
     - 602.6 / 615.9
   * - EE64
     - 924.0 / 754.8
     - 851.4 / 722.8
     - -36.0 / -43.2
     - -160.8 / -163.7
     - 602.3 / 615.3
   * - EE4-big
     - 884.0 / 752.2
     - 825.1 / 719.0
     - -42.9 / -42.6
     - -178.7 / -166.2
     - 601.4 / 615.4

* The least D-Q lies at a negative setup in both forms: D arrives after the clock edge at the
  pins, inside the window, and Q follows D through the X stage and the latch stage. The dense
  sweep of tests/test_study.py on the extracted library cell at EE16 agrees with the search
  within one 20 ps step and finds the setup of both data edges negative.
* At the ideal sources the least point still has D a little ahead (9 ps rising and 31 ps
  falling at EE16), because the shaping inverter and the D driver are slower than the clock
  buffer and the cell's own clock inverters together.
* D rising is 100 to 190 ps slower than D falling. Q rises after x falls through the three-high
  NMOS stack and latch rises through MP_L, two stages that the falling data edge passes through
  a PMOS and the latch stack with the clock devices already on.
* A still cycle costs about 480 fJ (0 to 0) and 630 fJ (1 to 1) in the library cell, against
  225 fJ for ot_hv_dfrbp_tg_1: the window chain, the X stage and the clock inputs of both stacks
  switch on every edge, and with D high x discharges and precharges every cycle.

Three topologies
~~~~~~~~~~~~~~~~

The three drawn topologies side by side, library cells at tt, worse data edge, from runs
study_20261220T104500Z_7550e2f (tg), study_20261221T093148Z_fcc70bb (sa) and
study_20261220T192211Z_f300faf (hl). These are the drawn sizes, not the re-sized optimum of
each load point, so they rank nothing yet, and no test asserts an order.

.. list-table:: Library cells at the drawn sizes, tt, D-Q (ps) and energy at 25 % activity (fJ)
   :header-rows: 1

   * - Load point
     - D-Q, tg
     - D-Q, sa
     - D-Q, hl
     - energy, tg
     - energy, sa
     - energy, hl
   * - EE4
     - 427.3
     - 690.5
     - 432.2
     - 285.4
     - 468.7
     - 616.2
   * - EE16
     - 535.9
     - 788.4
     - 519.3
     - 284.4
     - 468.0
     - 615.9
   * - EE64
     - 888.2
     - 1126.4
     - 851.4
     - 283.6
     - 467.4
     - 615.3
   * - EE4-big
     - 825.8
     - 1069.8
     - 825.1
     - 281.5
     - 466.8
     - 615.4

* The hybrid latch is the fastest of the three at EE16 and EE64 (16 and 37 ps ahead of the
  transmission-gate cell) and costs about 2.2 times its energy per cycle. At EE4 the
  transmission-gate cell leads by 5 ps, and at EE4-big the two are within 1 ps. The paper finds
  the hybrid latch fastest at its heaviest load and expensive in energy, and the drawn cells
  agree in direction.
* The sense-amplifier cell is the slowest at every load and sits between the other two in
  energy.

Monte Carlo
-----------

Mismatch is drawn by the kit's own hv model library, section mos_tt_mismatch of
cornerMOShv.lib, with the statistics of sg13g2_moshv_mismatch.lib (threshold, mobility, width
and length of each hv NMOS and PMOS, scaled by the device area). Before any sample runs,
``otrank.mc`` reads that section and its includes and fails, naming what is missing, unless
all eight hv mismatch parameters are defined, above zero and drawn on by the devices. No sigma
of our own is ever used. The shaping inverter, the D driver and the clock buffer are drawn
with ``mm_ok=0``, so only the cell varies.

Every sample runs on the extracted library cell in the Figure 1 testbench at tt, with the
clock buffer and C_u of the nominal point, one ngspice process per sample and its seed in
``.option seed``. That line is written ahead of any other model line, because ngspice keeps
the first seed line that it reads and the header that signoff supplies carries one of its own.

The nominal point of each load comes from ``python3 -m otrank.mc nominal`` on the mos_tt
models: the minimum D-Q search of the study, then six bisection steps between the last
offset that captures and the first that misses, which give the capture boundary to 1.6 ps.
The setup time of a sample is the setup at the pins at its own capture boundary, and the
setup shift is that value less the nominal cell's. A capture failure is a sample that misses
D on either edge when D arrives 20 ps ahead of the nominal capture boundary. D-Q of a sample
is the least D-Q of its worse data edge.

Two benches use this.

* ``make mc`` runs the full searches of every sample (sweep and bisection for the minimum
  D-Q, the capture boundary, and the capture test) in one ngspice session of 13 transients.
  A point whose samples all give the same D-Q stops the run with a zero-variance error.
* signoff's bench mc_tg_ee16 (``python3 -m otrank.mc sample``) runs one transient of four
  slots per sample: D-Q at the nominal minimum and 10 ps either side of it, and the capture
  test. The locked rows bind its 50 samples at EE16 to no capture failure and a D-Q sigma of
  at least 0.01 ps.

Results of run ``mc_20261220T124643Z_2f19c3d`` (``make mc`` at 2f19c3d, ot_hv_dfrbp_tg_1,
200 samples at each load point with seeds 1 to 200, 4247 s on six cores, 13 transients and
about 32 s of one core per sample). The nominal setup is
the setup at the pins at the nominal capture boundary, from the nominal points that the same
``make mc`` built.

.. list-table::
   :header-rows: 1

   * - Load point
     - Nominal D-Q (ps)
     - D-Q mean (ps)
     - D-Q sigma (ps)
     - Sigma, D rise / fall (ps)
     - Nominal setup, D rise / fall (ps)
     - Setup shift, D rise (ps)
     - Setup shift, D fall (ps)
     - Capture failures
   * - EE4
     - 427.3
     - 427.7
     - 3.08
     - 3.08 / 2.41
     - 28.9 / 15.2
     - -0.46 ± 2.49
     - -1.64 ± 2.17
     - 0 of 200
   * - EE16
     - 535.9
     - 536.5
     - 3.60
     - 3.60 / 3.09
     - 29.0 / 13.1
     - -0.47 ± 2.53
     - +0.54 ± 2.11
     - 0 of 200
   * - EE64
     - 888.2
     - 889.2
     - 6.22
     - 6.23 / 6.14
     - 27.5 / 13.5
     - +0.93 ± 2.51
     - +0.11 ± 2.12
     - 0 of 200
   * - EE4-big
     - 825.9
     - 827.0
     - 5.59
     - 5.86 / 6.06
     - -48.1 / -5.2
     - +0.11 ± 1.74
     - -0.05 ± 1.32
     - 0 of 200

D-Q is the worse data edge of each sample (D rise, except at EE4-big). The setup shifts are the
mean and sigma over the samples.

* The D-Q sigma is 0.67 to 0.72 % of the mean at every load point, so mismatch scales the
  delay rather than adding a fixed spread. It grows from 3.1 ps at EE4 to 6.2 ps at EE64.
* The mean lies 0.4 to 1.1 ps above the nominal D-Q at every load point.
* The setup shift has a sigma of 1.3 to 2.5 ps. The capture boundary is found to 1.6 ps, so
  these sigmas are coarse, and the shift means (1.64 ps at the most) are about one step.
* No sample missed D at 20 ps ahead of the nominal boundary, which is about eight times the
  largest shift sigma.

The CI bench and the full search read the same draws, because the seeds and the device order
are the same. In the signoff run of .ci/run at 2420e49, its 50 samples at EE16 gave a D-Q
mean of 536.92 ps and a sigma of 3.714 ps, as they did at 97d7a2b. The full searches of seeds 1 to 50 in the run above
gave 536.79 ps and 3.714 ps, and no sample differed by more than 0.55 ps.

ot_hv_dfrbp_sa_1, run ``mc_20261221T093850Z_fcc70bb`` (``make mc TOPOLOGY=ot_hv_dfrbp_sa_1`` at
fcc70bb, 200 samples at each load point with seeds 1 to 200, 8461 s on six and then eight cores
shared with other runs). Its nominal capture boundary lies after the clock edge at the pins.

.. list-table::
   :header-rows: 1

   * - Load point
     - Nominal D-Q (ps)
     - D-Q mean (ps)
     - D-Q sigma (ps)
     - Sigma, D rise / fall (ps)
     - Nominal setup, D rise / fall (ps)
     - Setup shift, D rise (ps)
     - Setup shift, D fall (ps)
     - Capture failures
   * - EE4
     - 690.5
     - 691.0
     - 5.87
     - 5.87 / 3.33
     - -122.0 / -218.1
     - -0.50 ± 5.81
     - -0.97 ± 4.21
     - 0 of 200
   * - EE16
     - 788.4
     - 788.9
     - 6.05
     - 6.05 / 3.54
     - -121.9 / -218.1
     - -0.52 ± 5.80
     - -0.94 ± 4.21
     - 0 of 200
   * - EE64
     - 1126.4
     - 1127.1
     - 7.53
     - 7.53 / 4.89
     - -121.9 / -218.1
     - -0.55 ± 5.81
     - -0.93 ± 4.21
     - 0 of 200
   * - EE4-big
     - 1069.8
     - 1070.2
     - 7.18
     - 7.18 / 4.86
     - -138.9 / -209.4
     - +0.80 ± 2.86
     - -0.65 ± 3.48
     - 0 of 200

* D rise is the worse edge of every sample at every load point, so the D-Q sigma is that of the
  rising edge, which passes the latch NAND2, the NAND3 and the Q inverter.
* The D-Q sigma of the D rise edge is 0.67 to 0.85 % of its mean, against 0.67 to 0.72 % for
  ot_hv_dfrbp_tg_1, and 1.2 to 1.9 times as large in ps. The stage decides on the difference of
  two sides, so its threshold and mobility mismatch reach the delay directly.
* The setup shift has a sigma of 4.2 to 5.8 ps at the unit driver, about twice that of
  ot_hv_dfrbp_tg_1. The capture margin of 20 ps is about 3.4 times the largest, and no sample
  missed D.
* In the signoff run of ``.ci/run`` on a clean clone of 28afa22, the CI bench mc_sa_ee16 gave a
  D-Q mean of 788.87 ps and a sigma of 6.059 ps over its 50 samples. The full searches of seeds 1
  to 50 above gave 788.68 ps and 6.135 ps, and no sample differed by more than 0.73 ps.

ot_hv_dfrbp_hl_1, run ``mc_20261220T192606Z_f300faf`` (``make mc TOPOLOGY=ot_hv_dfrbp_hl_1`` at
f300faf, 200 samples at each load point with seeds 1 to 200, 6217 s on six cores, about 47 s of
one core per sample). Its nominal capture boundary lies about 210 ps after the clock edge at
the pins.

.. list-table::
   :header-rows: 1

   * - Load point
     - Nominal D-Q (ps)
     - D-Q mean (ps)
     - D-Q sigma (ps)
     - Sigma, D rise / fall (ps)
     - Nominal setup, D rise / fall (ps)
     - Setup shift, D rise (ps)
     - Setup shift, D fall (ps)
     - Capture failures
   * - EE4
     - 432.2
     - 432.3
     - 4.78
     - 4.78 / 2.44
     - -211.7 / -209.9
     - +1.16 ± 4.32
     - +0.13 ± 1.70
     - 0 of 200
   * - EE16
     - 519.3
     - 519.3
     - 5.09
     - 5.09 / 2.92
     - -211.7 / -209.9
     - +1.19 ± 4.32
     - +0.09 ± 1.75
     - 0 of 200
   * - EE64
     - 851.4
     - 851.2
     - 6.93
     - 6.93 / 5.91
     - -211.7 / -209.9
     - +1.15 ± 4.32
     - +0.12 ± 1.74
     - 0 of 200
   * - EE4-big
     - 825.1
     - 825.0
     - 6.51
     - 6.51 / 5.89
     - -236.7 / -208.4
     - -0.16 ± 3.94
     - +0.54 ± 1.74
     - 0 of 200

* D rise is the worse edge of every sample at every load point, so the D-Q sigma is that of the
  rising edge: 1.1 % of the mean at EE4 and 0.8 % at EE64 and EE4-big, against 0.67 to 0.72 % for
  ot_hv_dfrbp_tg_1 and 0.67 to 0.85 % for ot_hv_dfrbp_sa_1. Q rises through x
  falling in the three-high stack and MP_L pulling latch up, and both are decided by single
  devices whose threshold mismatch reaches the delay directly.
* The setup shift of a rising D has a sigma of 3.9 to 4.3 ps and a mean of about +1.2 ps, a
  little less than one step of the capture boundary search. That of a falling D is 1.7 ps. The
  capture margin of 20 ps is about 4.6 times the larger sigma, and no sample missed D.
* The hybrid latch has no CI bench of its own in signoff (the locked rows cover
  ot_hv_dfrbp_tg_1 and ot_hv_dfrbp_sa_1), so these figures come only from ``make mc``.

``tests/test_mc.py`` holds the tests: the kit's section and a copy of the model files with
parameters removed, zeroed or unused (fails), a kit folder named nokit (fails), the header, the
seed line and the settings, the CI figures with unequal edges and offsets in both orders, the
full search on synthetic curves, the statistics against a hand calculation, equal samples
(zero-variance error) and broken samples (fail). On the extracted cell, two seeds give
different D-Q, one seed gives the same twice, a seed line ahead of a header with its own seed
decides the draw, the CI bench without mismatch gives the nominal minimum within 0.5 ps, and
D 5 ps either side of the nominal capture boundary captures and misses.

What was not run
----------------

* Only tt. The clock target and the sweep range were chosen for tt and are not checked at ss.
* Monte Carlo ran on ot_hv_dfrbp_tg_1, ot_hv_dfrbp_sa_1 and ot_hv_dfrbp_hl_1, at tt and with the
  library cells only. The core forms and the other corners were not run.
* No re-sizing per load point, no output buffering and no energy-delay envelope yet
  (``todo:study:resizing``, ``todo:study:envelope`` on the pending list). The figures above are
  for the drawn sizes of both cells.
* The wiring estimate lumps every coupling capacitor to ground, so a coupling between two
  switching nets is counted once on each net and without its Miller factor.
