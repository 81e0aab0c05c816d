Design review
=============

The architecture was examined against the specification before any design work
started. Each finding came with a concrete failing case and was fixed in the architecture.
The table below keeps every case with its severity, the fix and the test or run that covers
it. Where the part is not built yet, the row says so and names its row in signoff/pending.

The figures in the failing cases (currents, energies, run times) come with the findings.
Our own runs reproduce only what the covering tests named here check.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reset of the StrongARM cells does not hold Q low. With D = 1 the stage holds
       S_B = 0 after CLK rises, and RESET_B then falls while CLK is still high. Resetting
       one NAND of the output latch only forces Q_N high, so Q stays 1, and when reset is
       released with CLK high Q rises with no clock edge. ot_hv_dfrbp_msa_1 fails the
       same way.
     - high
     - Reset also forces the sense stage to its 0 decision and keeps it there after
       release until CLK falls. The ratioed reset devices are sized with margin at ss, fs
       and sf.
     - ot_hv_dfrbp_sa_1 forces its stage with MP_RESET_S and MN_RESET_R. Its reset bench
       reset_sa runs in ``signoff run`` at tt and ss and in ``make reset-bench`` at fs and
       sf (a CI stage): with D = 1 captured, RESET_B is pulsed and released while CLK is
       high, and released just after and just before the edge at removal and recovery plus
       30 %, and Q must stay 0 until the next rising CLK (rows sa_reset_clk_high,
       sa_reset_removal and sa_reset_recovery). tests/test_reset.py runs the bench on a copy
       without the two stage reset devices, and Q rises on release there. signoff's logic
       check and the recovery and removal arcs cover the cell as well.
       ot_hv_dfrbp_msa_1 is not built yet (``todo:cell:ot_hv_dfrbp_msa_1``).
   * - 2
     - The D-arrival search looked only before the clock. For ot_hv_dfrbp_hl_1 at EE16
       and tt the minimum D-Q delay lies at a negative setup time, inside a window of
       about 200 ps. A sweep of offsets before the clock returns its end point, the dense
       sweep over the same range agrees, and the test passes on a wrong minimum. One
       missed capture also inverts the data pattern for every later cycle.
     - high
     - D is swept from well before the clock to past the last offset that still captures
       after it, and the state is restored every cycle. Every bracket is checked, and a
       minimum at an end of the range is an error. Constraints may be negative.
     - tests/test_study.py: synthetic curves with the minimum at a negative offset
       (found) and outside the range (fails), a range that still captures at its latest
       offset (fails), and the dense sweep on ot_hv_dfrbp_tg_1 at EE16, which agrees with
       the search within one 20 ps step, and the same on the extracted ot_hv_dfrbp_hl_1 at
       EE16, whose least D-Q lies at a negative setup (about -160 ps at the pins, run
       study_20261220T192211Z_f300faf). tests/test_characterise.py: a constraint search
       whose value lies outside its first bracket fails.
   * - 3
     - A copy of the kit's .spiceinit loads the wrong kit. PDK is sky130A on these
       machines, so the copy loads psp103.osdi from the sky130A tree, then cannot find
       cornerMOShv.lib, and ngspice exits with status 1. Every simulation of ours fails.
     - high
     - The run-folder code writes its own .spiceinit with the four osdi paths taken from
       $PDK_ROOT/ihp-sg13g2 and names cornerMOShv.lib by its absolute path. It checks
       the four osdi files and the model file before the first run, and an osdi load
       error in a log fails the run.
     - tests/test_spice.py runs an hv deck through the run-folder code with PDK set to
       the made-up name nokit and with PDK unset (both pass), and with PDK_ROOT at a folder
       named nokit (fails and names the missing files).
   * - 4
     - The one-seed fault changed nothing, and nothing caught a zero sigma. Without a
       seed, ngspice draws a new one in every process, so a bench that ignores
       SIGNOFF_SEED still varies. A sigma row with only a maximum passes at 0. The
       harness's zero-variance error never runs under signoff, which runs one sample per
       call. A ``set rndseed`` in .control does not repeat, and only ``.option seed``
       does.
     - medium
     - The bench writes ``.option seed`` from SIGNOFF_SEED, and the fault patch writes a
       constant there instead. The locked rows bind the D-Q sigma to a minimum above
       zero. The fault has its own 5-sample sigma row, and the zero-variance error is
       raised by the ``make mc`` driver. The plan put the seed line after signoff's
       header, but ngspice keeps the first ``.option seed`` that it reads, and the header
       carries one of its own. A constant written after it would change nothing (in a
       deck with two seed lines, an hv NMOS took the draw of the first line in either
       order), so the bench writes its line ahead of the header.
     - The locked sigma rows (at least 0.01 ps) are in signoff/otrank.limits.toml and pass
       for ot_hv_dfrbp_tg_1. The fault tests/faults/mc_one_seed.patch makes
       ``otrank.mc.seed_option`` return one seed. In ``signoff run`` it stops the 5-sample
       row tg_ee16_dq_sigma_smoke, though only as an error: signoff stops a row whose
       samples are all equal before it judges the sigma, and its faults check counts that
       as no catch, so this entry stays on signoff/pending with a ``tool:`` reason. A
       3-sample ``make mc`` smoke run with the same patch prints the zero-variance error,
       and that second entry is caught. tests/test_mc.py checks that two seeds give
       different D-Q delays and one seed the same delay twice, that a seed line ahead of a
       header with its own seed decides the draw, and that the statistics of a point stop
       on equal samples. tests/test_faults.py applies the patch to a copy and finds one
       seed for all.
   * - 5
     - The planted reset-L fault was rounded away. The nmosHV PCell rounds L down to the
       5 nm grid, so 0.4546 um (+1.01 %) is drawn as 0.450 um. The GDS does not change,
       LVS passes and the fault is not caught.
     - medium
     - The fault moves L by one grid step, to 0.455 um (+1.1 %). The layout helpers fail
       any L or W/ng that is off the 5 nm grid.
     - tests/test_layout_grid.py runs the grid check with 0.4546 um (fails) and 0.455 um
       (passes), and tests/test_layout.py draws a 0.455 um gate and refuses 0.4546 um
       before the PCell is asked. The fault tests/faults/reset_l.patch moves MN_NAND_R of
       ot_hv_dfrbp_tg_1 to 0.455 um, and its [[fault]] entry must fail lvs, which it does
       in ``signoff run``. tests/test_faults.py builds the patched layout and finds exactly
       one gate changed, to 0.455 um, at the reset device.
   * - 6
     - The tap pitch given to OpenROAD leaves row ends 40 um from a tie. With
       ``tapcell -distance 40`` the checkerboard gives interior rows one tap every 80 um,
       and no row has a tap in its first 39.8 um. A cell at x = 0 is then about 39 um
       from a tie, against 20 um in LU.a and LU.b. LU.b is in the default deck, so the
       routed DRC fails.
     - high
     - The template keeps the latch-up distance and a separate tapcell distance of at
       most 18 um, which OpenROAD uses as its half pitch. ``-endcap_master ot_hv_tap``
       places a tie at both ends of every row.
     - tech/ot_hv_template.toml sets latchup_um to 20 um and tapcell_distance_um to
       17.76 um (37 sites), and otrank/template.py checks the distance against LU.a and
       LU.b when it reads the template. The routed block has 6 rows of 120 um, with
       bit_0 held against the left endcap of the second row, and signoff's routed DRC
       (default and maximal decks, so LU.a and LU.b) passes on it. ``make block`` measures
       the largest distance to a tie in every placed row (16.89 um), and
       tests/test_taps.py checks that arithmetic against OpenROAD's own ``tapcell``, with a
       tapcell distance just past the limit (21.12 um gives 20.49 um).
   * - 7
     - Integrating the current through the input ports lost most of the input cost. With
       C_u = 1.48 fF at tt, the port integral of its input is +8.7 fJ rising and -7.1 fJ
       falling, 1.6 fJ per cycle, while the driver's supply delivers 16.2 fJ. Cells with
       heavy inputs look cheap, and wider input devices look free in the sizing sweep.
     - high
     - The cell, the D driver and the clock buffers get separate supplies. A drivers-only
       reference run is subtracted, and so is C_L V^2 for every cycle in which Q rises.
     - tests/test_study.py: a stand-in cell of linear capacitors gives C_clk V^2 plus
       half C_D V^2 per toggling cycle within 5 %, again with the two values swapped, on
       the core and the library form. The drivers-only reference is an unloaded copy of
       the D driver and of each clock buffer in the same transient as the loaded ones,
       with its own supply (study note). The still cycles of the extracted
       ot_hv_dfrbp_tg_1 agree with its Liberty energy on CLK within 5 % (225.0 fJ against
       224.2 fJ in run study_20261220T104500Z_7550e2f).
   * - 8
     - The CI budget did not close. A Monte Carlo sample as first planned (sweep,
       bisection, setup search, capture test) costs about 35 s. 100 samples plus 50 for
       the seed fault take 44 min on 2 cores, and CI comes to about 87 min against the
       specification's 60.
     - high
     - The CI bench takes at most 5 s per sample, with one ngspice process and one
       transient around a cached nominal minimum. The setup shift is measured only by
       ``make mc``, the seed fault runs on a 5-sample row, CI prints the time of every
       stage, and the budget adds up to 48 min.
     - The CI bench mc_tg_ee16 runs one process and one transient of four slots per
       sample: ``signoff sim`` at 4 samples took 15.7 s on one core (``taskset -c 3``),
       under 4 s a sample with signoff's own set-up included. .ci/run prints the time of
       every stage. The bench mc_sa_ee16 of ot_hv_dfrbp_sa_1 takes about 7 s a sample on
       one core, over the budget, and stands on signoff/pending
       (``todo:budget:mc_sa_sample``).
   * - 9
     - The sizing grid had no bound. At about 16 s a point, 4 device groups of 6 widths
       give 15,552 points per topology (9 h on 8 cores), and 6 groups give 560,000
       points (311 h).
     - high
     - At most five device groups in steps of the minimum width, a budget of 500 points
       per topology and load point including buffering, a fixed taper for the output
       inverters and 10 to 20 sizings per deck. ``make study TOPOLOGY= LOAD=`` runs one
       slice.
     - Not built yet (``todo:study:resizing``). Planned: a dry run that prints the point
       count and core-hours, a test that fails a grid one point past the budget, and a
       timed run of one topology written to runs/.
   * - 10
     - Constraint tables would break the Liberty budget. There are 74 constraint
       searches per corner, which take about 14 min on 2 cores as scalars and about 2.4 h
       as 4 by 4 tables.
     - medium
     - Setup, recovery, removal and minimum pulse width are scalars at the nominal slew,
       and hold is a table over the five clock slews (finding B1), each value found in at
       most 10 bisection steps, with the searches spread over the workers. The budget is
       400 transients and 260,000 device-ns (transistors times simulated ns) per flip-flop
       and corner.
     - The characteriser's dry run plans 400 transients per corner for each flip-flop, 229
       of them the worst case of the eighteen bisections, and 255,788 device-ns for
       ot_hv_dfrbp_hl_1 at ss, the largest. tests/test_characterise.py passes a plan at each
       limit and fails one a unit past it. ``make lib`` took 103 s for both corners of
       every cell under ``taskset -c 0,1`` at cd46a6a, against 374 s for ot_hv_dfrbp_tg_1
       at tt alone at 7635c36, and ``.ci/run`` prints its time.
   * - 11
     - Faults that patch a source had no cheap rebuild. signoff's copy keeps the old GDS
       unless the fault rebuilds it, and the only rebuilding target was ``make`` (about
       28 min a copy). With D and SE swapped, the setup search never brackets and
       ``make`` fails, which counts as a crash and not as a catch.
     - medium
     - Per-cell Makefile targets. Each fault's build remakes only the netlist and GDS
       that the patch touches, never the characteriser, the block or the datasheets. A
       test checks that each patched build differs from the original.
     - Not built yet (every ``todo:fault:`` row). Planned: ``signoff run --only faults``,
       in which each fault's log must show the named check failing and no build error.
   * - 12
     - The xschem netlists were not reproducible and could lack the subcircuit. xschem
       writes an absolute sch_path line, and it comments out the .subckt line unless
       top_is_subckt is set.
     - low
     - The netlister sets xschem's top_is_subckt, removes the sch_path lines and fails
       when the .subckt line is missing.
     - signoff's [[rebuilt]] check on netlist/, in ``signoff run``, and
       tests/test_netlist.py (a commented .subckt fails, the sch_path lines are dropped,
       and netlists made with an empty HOME and PDK set to nokit hold the schematic's
       port order and device sizes).
   * - 13
     - [routed] was given a cell list. It takes only odb, def and gds, and any other key
       is a SIGNOFF ERROR.
     - low
     - The block contains every row cell that [library] lists, and [routed] names files
       only.
     - [routed] in signoff/otrank.toml names only the odb and the GDS of the block, and
       ``signoff validate`` and ``signoff run`` read it.
   * - 14
     - The library cells have no CLKB pin, so the study's second clock buffer had
       nothing to drive.
     - low
     - Each flip-flop schematic has a core subcircuit with CLK and CLKB, wrapped by the
       library cell together with its clock inverter. The study drives the core.
     - xschem/ot_hv_dfrbp_tg_1_core.sch has CLK and CLKB ports, and the library cell wraps
       it with its clock inverters. tests/test_netlist.py checks that the cell's instance
       connects clk_p to CLK and clk_n to CLKB. The study testbench drives the core with
       two clock buffers (run study_20261220T104500Z_7550e2f).

Second review
-------------

Two more cases were raised later as an issue against the architecture. Both were found by
reading it, and nothing was simulated for them, so their currents and times are estimates.
Both change cells that are not built yet, so their rules are written into the cell rows of
signoff/pending as well as into the rows named below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The sense-amplifier cells draw static supply current in reset while CLK is low.
       With RESET_B = 0 and CLK = 0, the StrongARM precharge PMOS from VDD to R_B and the
       reset NMOS from R_B to VSS are both on. About 100 uA of PMOS on-current flows per
       flip-flop for as long as reset lasts, about 100 mA for 1000 bits.
     - high, because 100 mA per 1000 bits flows next to analog blocks
     - An NMOS gated by CLK is placed in series with the R_B reset device. While CLK is
       low the latch reset already holds Q. The reset bench limits the static supply
       current with CLK low and with CLK high.
     - ot_hv_dfrbp_sa_1 has MN_RESET_CLK in series with MN_RESET_R. Its reset bench limits
       the supply current with RESET_B low to 100 nA at both CLK levels (rows
       sa_reset_current_clk_low and sa_reset_current_clk_high, at tt, ss, fs and sf), and
       tests/test_reset.py runs a copy without MN_RESET_CLK, which draws about 116 uA with
       CLK low and fails the row. ot_hv_dfrbp_msa_1 is not built yet
       (``todo:review:sa_reset_current``, ``todo:cell:ot_hv_dfrbp_msa_1``).
   * - S2
     - A slow CLK edge can race new data through the transmission-gate cells. The
       library cell makes CLKB with one inverter, so the CLK pin drives the transmission
       gates directly. With CLK falling at a 20 to 80 % slew of 1 ns, the master PMOS and
       the slave NMOS overlap for about 1 ns, longer than the delay of the master
       inverter. New D can then overwrite the slave, and Q changes on the falling edge.
     - high, because the flip-flop captures the wrong data
     - The transmission-gate library cells get two clock inverters, so both core clocks
       are regenerated inside the cell. A falling-edge bench with D unlike Q runs at the
       largest clock slew of the Liberty tables, at a fast corner (ff) as well.
     - ot_hv_dfrbp_tg_1 has two clock inverters. Our function bench holds Q through a
       20 ns clock fall with D unlike Q at tt and ss on the extracted netlist (run
       bench_ot_hv_dfrbp_tg_1_20261220T011209Z_b317336). tests/test_bench.py runs the same
       bench at tt with the core clocked straight from the pin, and there Q takes the new
       D during the fall. The bench at the largest Liberty
       clock slew and at ff is not built yet (``todo:bench:tg_falling_edge``), nor are the
       other two cells (``todo:review:tg_slow_clock``, ``todo:cell:ot_hv_sdfrbp_tg_1``,
       ``todo:cell:ot_hv_edfrbp_tg_1``).

Stage 2 review
--------------

Before the sense-amplifier and hybrid latch cells were drawn, the plan for them was examined
again for faults in ordinary operation and at mode changes. The reviewer simulated stand-in
netlists of both cells and the committed netlist of ot_hv_dfrbp_tg_1, so the figures in the
failing cases depend on the stand-in sizes and were not reproduced here except where the
covering run says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A hybrid latch clocked straight from its pin races in a shift chain when the clock
       edge is slow. Two cells in a chain, Q driving D over 2 fF, at ff (3.6 V, -40 °C):
       with a clock slew of 1.5 or 2 ns the second cell takes the first one's new value on
       the same edge. The window opens where the pin crosses the NMOS threshold, while
       OpenROAD's hold report knows only one hold value at 50 ps.
     - high
     - Every flip-flop library cell regenerates CLK with two inverters ahead of its core.
     - All three flip-flops have the two inverters (tests/test_netlist.py checks that the
       core's CLK is clk_p). The hold chain bench (``python3 -m otrank.chain``, ``make
       hold-chain``, a CI stage) clocks two extracted cells, Q driving D over 2 fF, with the
       largest clock slew of the Liberty tables (2 ns) at ff (3.6 V, -40 °C), fs and sf, and
       fails when the second cell takes the first one's new value on the same edge. It runs on
       ot_hv_dfrbp_sa_1 and ot_hv_dfrbp_hl_1. A copy of the hl schematic netlist whose window
       closes late races and is caught (tests/test_chain.py). The drawn hl core clocked
       straight from its pin no longer races at ff (27 to 39 ps to spare), a listed miss.
       ot_hv_dfrbp_tg_1 does not race, but the bench fails it on a dip of the first cell's Q
       and waits on the pending list (``todo:review:tg_chain_kickback``). The routed block
       holds two ot_hv_dfrbp_hl_1 with Q wired to D, and ``make block`` fails on a negative
       slack in OpenROAD's min-path report at tt or ss (``python3 -m otrank.block hold``). The
       flow runs no timing repair and inserts no hold buffer.
   * - 16
     - A StrongARM stage clocked straight from its pin needs D long before the edge at slow
       clock slews (about 0.5 ns at tt with a 2 ns slew), while the Liberty holds one setup
       value at 50 ps, so static timing accepts D at the edge.
     - high
     - The same two clock inverters as in case 15.
     - ot_hv_dfrbp_sa_1 takes its core clock from two inverters. The reset bench reset_sa
       (rows sa_setup_rise_slow_clock and sa_setup_fall_slow_clock, at tt and ss in
       ``signoff run`` and at fs and sf in ``make reset-bench``) clocks the extracted cell
       with the largest slew of its Liberty tables (2 ns) and requires capture of D at the
       Liberty setup time, for both D edges.
   * - 17
     - Reset bench edges placed 50 ps around the clock fall inside a cell's legal recovery
       and removal window. ot_hv_dfrbp_tg_1 has a recovery of -63 ps at tt, so it may
       legally capture on a release 50 ps after the edge, and such a bench either fails a
       correct cell or passes it by a few ps.
     - medium
     - Releases near the clock are placed from the cell's own Liberty: removal plus 30 %
       after the edge must leave Q at 0, and recovery plus 30 % before it must capture.
     - The reset bench reset_sa reads recovery, removal and setup from the cell's Liberty
       at each corner (rows sa_reset_removal and sa_reset_recovery). tests/test_reset.py
       places the edges from a hand-written Liberty with positive and negative values and
       checks them against the waveform. The bench reset_hl does the same for
       ot_hv_dfrbp_hl_1 (rows hl_reset_removal and hl_reset_recovery) and adds a RESET_B pulse
       of the least legal width (the Liberty min_pulse_width) inside the window, after which Q
       may take either rail with Q_N its complement (row hl_reset_window_pulse).
   * - 18
     - "No internal node drifts by more than a tenth of VDD" fails the reference cell.
       With the clock stopped, the keeper stack nodes of ot_hv_dfrbp_tg_1 swing past the
       rails on every D edge (master_keep_n from -0.25 to 1.73 V at tt) while Q holds
       within 1 mV.
     - medium
     - The stopped-clock bench judges Q, Q_N and the storage nodes named per cell, from
       20 ns after each D edge to the next, and leaves stack nodes out by name with the
       reason.
     - ``make stopped-clock`` (a CI stage) holds CLK high and then low for 10 us each at tt
       and ss while D toggles every 1 us, on the extracted ot_hv_dfrbp_tg_1,
       ot_hv_dfrbp_sa_1 and ot_hv_dfrbp_hl_1. tech/ot_hv_benches.toml names the judged and the left-out nodes,
       and a net of the cell in neither list fails the bench. tests/test_stopped.py checks
       the judge and a copy of tg without its master keeper NMOS, which fails. A copy
       without a slave keeper device is not caught (a listed miss on signoff/pending).

Found in the built library
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Liberty hold came from a 50 ps clock edge, and after 0.5 and 2 ns edges every
       flip-flop took D moving back there.
     - high
     - Hold tables over the clock slew.
     - Constraint bench rows ``*_hold_slow_clock``.
   * - B2
     - Widths were searched with D = 1 and Q's end level only, and the recovery of
       ot_hv_dfrbp_sa_1 from an unclocked reset only.
     - high
     - Both D levels under the 10 % rule, and a clocked-reset copy.
     - Rows ``*_clock_width`` and ``*_recovery``.
   * - B3
     - Q of ot_hv_dfrbp_sa_1 fell only after Q_N charged its own load, up to 2.7 times the
       Liberty within max_capacitance.
     - high
     - Output inverters from the other side of the latch.
     - Rows ``*_arcs_other_output_load``.
   * - B4
     - A power tool adds the internal energy of CLK, Q and Q_N for one clock edge that moves Q,
       and the documents did not say so.
     - low
     - The Liberty note says what a power tool counts.
     - None, a note only.
   * - B5
     - Setup of ot_hv_dfrbp_sa_1 was searched from the operating point; after an evaluation a
       late falling D pushed CLK to Q out 10.8 % at ss.
     - low
     - Setup searched after a clock pulse.
     - Rows ``*_constraint_nominal``.
