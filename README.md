# Otrank

Otrank is a 3.3 V flip-flop library for IHP SG13G2, drawn only with the thick-oxide devices
sg13_hv_nmos and sg13_hv_pmos, together with a load-aware study of the flip-flop topologies in
it. It is meant for mixed-signal teams whose 3.3 V control and configuration logic sits beside
analog blocks. The kit ships no 3.3 V core cells, so every cell here is our own, on our own
site (`ot_hv_site`), and never shares a row with sg13g2_stdcell.

## Cells

| Cell | Function | Views |
|---|---|---|
| ot_hv_inv_1 | Y = !A | schematic, netlist, layout script, LEF, Liberty (tt, ss), Verilog with timing |
| ot_hv_tap | NWell tie to VDD, substrate tie to VSS | schematic, netlist, layout script, LEF, Liberty (area only), Verilog, rail bench |
| ot_hv_fill_1 | filler, rails, wells, implants and thick oxide only | schematic, netlist, layout script, LEF, Liberty (area only), Verilog, rail bench |
| ot_hv_dfrbp_tg_1 | D flip-flop, rising edge, asynchronous active-low reset, Q and Q_N | two-level schematic (core with CLK and CLKB), netlist, layout script, LEF, Liberty (tt, ss), Verilog with timing, function bench |
| ot_hv_dfrbp_sa_1 | the same function, StrongARM sense-amplifier stage, NAND latch and output inverters | two-level schematic (core with CLK), netlist, layout script, LEF, Liberty (tt, ss), Verilog with timing, reset bench, stopped-clock bench, hold chain bench |
| ot_hv_dfrbp_hl_1 | the same function, hybrid latch with its own window | two-level schematic (core with CLK), netlist, layout script, LEF, Liberty (tt, ss), Verilog with timing, reset bench, stopped-clock bench, hold chain bench |

The other flip-flops and cells, datasheets, the re-sizing and the ranking of the study are not
built yet. Each has a row in `signoff/pending`. The cell notes ot_hv_dfrbp_tg_1,
ot_hv_dfrbp_sa_1 and ot_hv_dfrbp_hl_1 in doc/ describe the flip-flops and their bench results, the note on Liberty characterisation in doc/ describes how the Liberty files
are made, and the routed block note describes the block.

## Set-up on a fresh machine

The machine must have the kit under `$PDK_ROOT/ihp-sg13g2`, and xschem, KLayout, ngspice,
Magic, netgen, Icarus Verilog, Yosys, OpenROAD and the sign-off command `signoff` on the
PATH. CI installs patch and git from the Debian packages when they are missing. The Python
packages, pinned in `pyproject.toml`, are installed by `make setup`.

Build the library and sign it off:

```
make setup && make signoff
```

Run the tests:

```
make setup && make test
```

`make test` extracts the three cells that the tests simulate and then runs two pytest processes
side by side. One takes the files heaviest with simulation (the function bench, the Liberty
figures and the study testbench). The other first measures the nominal Monte Carlo point of
ot_hv_dfrbp_tg_1 at EE16 and then runs the rest, the tests of the stopped-clock, reset and hold
chain benches among them.

`make signoff` builds everything under `build/` first and then runs `signoff`, so it never
judges a file left by an earlier build. It does not copy `build/` over the committed views,
so signoff's rebuilt check fails when a source has changed and its netlist or LEF has not been
committed again.

signoff's lock check compares `signoff/otrank.limits.toml` with the locked copy in
`../shared/lock`, so the `shared` folder must sit beside the checkout.

## Sign-off

The project needs the command `signoff`, which judges what `make` has built: the kit's DRC,
abutment, LVS against the xschem netlists, DRC and LVS of the routed block, extraction, LEF
against the layout, originality against the kit's cells, the extracted cells in ngspice
against their Verilog and Liberty at tt and ss, the Liberty tables, constraints,
capacitances, energies and leakage against fresh ngspice runs, the Monte Carlo rows, the
rail benches of the tap and the filler, that the committed netlists, LEF, Liberty and Verilog
files equal the rebuilt ones, and that each planted fault of tests/faults/ is caught.
It is configured in `signoff/otrank.toml`, which includes the locked
`signoff/otrank.limits.toml`.

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every check
that failed is on the pending list, `signoff/pending`, with its reason. That list also holds a
`todo:` row for every cell, view, study step and fault of the specification that is not built
yet, and no release is cut while it holds a row.

## Function bench

`make bench` extracts ot_hv_dfrbp_tg_1 with `signoff extract` and runs
benches/ot_hv_dfrbp_tg_1_function.sp on that netlist at the corners of the locked limits (tt
and ss). It checks capture, hold through a sharp and a slow falling clock and asynchronous
reset, prints the delays, and writes its report to runs/. It is a designer's check beside
signoff's logic check, and CI runs only its tests.

## Stopped-clock bench

`make stopped-clock` runs `python3 -m otrank.stopped` on the extracted netlist of each cell in
the Makefile's STOPPED_CELLS (the three flip-flops) at the corners of the locked limits.
After reset, two copies of the cell capture Q = 1 and Q = 0 on one rising CLK edge. CLK then
stays high for 10 us and low for 10 us while D toggles every 1 us with 100 ps edges, and Q and
Q_N each carry 24 fF. One transient per corner holds both copies, with a largest time step of
5 ns.

Q, Q_N and the storage nodes listed for the cell in tech/ot_hv_benches.toml are judged from
20 ns after each input edge to the next. Each must stay within a tenth of VDD of the rail it
holds, and Q and Q_N must hold the captured state. Every other net of the cell is left out by
name in the same file, with its reason, and a net in neither list stops the bench, so a net
added to a schematic or layout has to be placed first. The report goes to runs/ and names the
worst deviation of each node in each clock level. CI runs the bench after the build, with its
reports in build/runs, and prints its time.

`--netlist` runs another netlist, for example the schematic one. ngspice names the core's nets
x1.NAME there and x1_NAME in the extracted netlist, and the bench reads both forms.

## Reset bench

The sense-amplifier cell resets its sense stage as well as its output latch, and the hybrid
latch closes its window while it resets its latch node. The reset bench (`python3 -m
otrank.reset`) checks both cells. signoff runs it as the benches reset_sa and reset_hl at tt and
ss on the extracted cells. `make reset-bench` runs it at fs and sf, which have no Liberty of
their own and take the tt Liberty, supply and temperature (3.3 V, 25 C). Both are judged by the
rows of `signoff/otrank.toml`, the one place where the limits are written, and the make target
writes its report to runs/ (CI: build/runs) and fails on a miss.

One ngspice process per corner simulates one copy of the cell per case for 50 ns, with 24 fF on
Q and on Q_N and 100 ps edges (20 to 80 %). The sense-amplifier cell has every case of the
table but the window pulse, and the hybrid latch every case but the two currents.

| Figure | Stimulus | Expected |
|---|---|---|
| reset_clk_high_deviation | D = 1 captured at 6 ns, RESET_B low from 12 to 17 ns while CLK is high until 22 ns | Q = 0 from the reset to the next rising CLK at 27 ns, then Q = 1 |
| removal_deviation | RESET_B released after the rising CLK by the Liberty removal plus 30 % | Q = 0 until the next rising CLK |
| recovery_deviation | RESET_B released before the rising CLK by the Liberty recovery plus 30 % | Q = 1 from that edge |
| setup_rise_deviation, setup_fall_deviation | D moves at the Liberty setup time before a CLK edge at the largest slew of the Liberty tables | Q takes the new D |
| reset_current_clk_low_na, reset_current_clk_high_na | Q = 1 captured, then RESET_B low from 14 ns with CLK low or high | supply current from 40 to 50 ns |
| window_pulse_deviation | D = 1, a RESET_B pulse of the Liberty min_pulse_width starting half the (negative) Liberty setup after the rising CLK, inside the window | Q at either rail with Q_N at the other until the next rising CLK, then Q = 1 |

The 30 % always moves the release to the safe side, so a negative recovery or removal gets 30 %
of its size added. A deviation is the worst distance of Q or Q_N from its expected rail, as a
share of VDD. It is read from 3 ns after each edge that should move Q to the start of the next
such edge, and an edge that should leave Q alone opens no settling time, so a glitch on it
counts in full. The figures of every stretch go to stretches.csv in the run folder.

The current read 26 ns after the reset edge is mostly internal nodes still approaching a rail
through subthreshold conduction, not leakage: 0.7 nA for ot_hv_dfrbp_tg_1 at tt, where a DC
operating point gives 0.7 pA. The limit of the rows stands far above that and far below the
precharge current of about 100 uA that flows when the R_B reset path has no clock device in
series (design review S1).

## Constraint bench

The constraint bench (`python3 -m otrank.constraint`) puts each flip-flop at its own Liberty
setup, hold, least CLK widths and recovery in conditions that the characteriser's searches and
signoff's arcs check leave out. signoff runs it as the benches constraint_tg, constraint_sa and constraint_hl at tt and ss
on the extracted cells, against the committed Liberty of each corner, and `python3 -m
otrank.constraint corners CELL` runs the same cases into a report in runs/.

One ngspice process per corner holds two copies of the cell for each case, with the load of the
Liberty's constraint searches (4 C_u) on Q and on Q_N. Each copy first stores the old level on a
clock edge at 3 ns, falling at 7 ns, and D takes the new level at 9 ns. In the setup and hold cases
at the nominal 50 ps edges that clock edge comes at 7 ns and falls at 10 ns, so that CLK is low for
4 ns before the edge under test, as in a running clock. In the copy under test the constrained D
edge lies 5 % of the Liberty value past it on the safe side, and at least 5 ps, and in the
reference D stays. A width case makes the CLK high pulse or low phase of the Liberty width plus
5 %, against 4 ns in the reference. A recovery case holds D = 1 and RESET_B low from the start and
releases it at the Liberty recovery plus 5 % before the clock edge at 14 ns, against 4 ns ahead in
the reference. The push-out is CLK to Q of the copy under test over that of the reference, less 1,
with Q read at its last 50 % crossing. A Q that ends more than a tenth of VDD from the new rail
counts to the end of the run.

| Figure | Cases | Limit |
|---|---|---|
| nominal_pushout | setup and hold of a rising and a falling D, 50 ps D and clock edges | 0.1 |
| hold_pushout | hold of a rising and a falling D (50 ps edges) after clock edges of 0.5 ns and 2 ns | 0.1 |
| data_slew_pushout | setup and hold of a rising and a falling D with edges of 0.5 ns and 2 ns, 50 ps clock edge | 0.1 |
| width_pushout | CLK high pulse and CLK low phase of the Liberty widths, with D = 1 and with D = 0 | 0.1 |
| recovery_pushout | recovery with CLK low through the reset, and with CLK rising at 3 ns and falling at 7 ns inside it | 0.1 |

The limit is the Liberty note's rule for a constraint. The 5 % keeps a boundary that is a cliff
(the hybrid latch keeps or loses the old D outright) from falling on either side with the time
steps of the deck. The figures of every case go to cases.csv in the run folder.

## Output load bench

The output load bench (`python3 -m otrank.outputs`) checks that each arc of Q holds whatever the
load on Q_N, and the other way round, within what the Liberty allows. signoff runs it as the
benches outputs_tg, outputs_sa and outputs_hl at tt and ss on the extracted cells, against the
committed Liberty of each corner, and `python3 -m otrank.outputs corners CELL` writes the same
into a report in runs/.

One ngspice process per corner holds six copies of the cell: at clock and RESET_B edges of 50 ps
and of 2 ns (20 to 80 %), Q at the third load of the tables (16 C_u) with Q_N at its
max_capacitance, the other way round, and both at their max_capacitance. RESET_B is released at
2 ns, rising clock edges at 8, 20 and 32 ns take Q up, down and up, and RESET_B falls at 44 ns
with CLK low. Each output is judged at its own load against the Liberty's table entry at the
same edge and load, which the characteriser takes with the other output open.

| Figure | Cases | Limit |
|---|---|---|
| arc_deviation | CLK to Q and Q_N rise and fall, RESET_B to Q fall and to Q_N rise, in every copy | 0.05 |

A deviation is how far the cell is slower than the Liberty, less 2 ps, over the Liberty value,
so the limit is the 5 % or 2 ps to which the Liberty must re-simulate, in the sense in which STA
would be optimistic. A cell faster than the table counts as none, because a RESET_B table holds
the slowest of four levels of CLK and D and is pessimistic for the others by design. The figures
of every arc go to arcs.csv in the run folder.

## Hold chain bench

`make hold-chain` runs `python3 -m otrank.chain` on the extracted netlist of each cell in the
Makefile's CHAIN_CELLS (ot_hv_dfrbp_sa_1 and ot_hv_dfrbp_hl_1) at ff (3.6 V, -40 C), fs and sf
(3.3 V, 25 C), one ngspice process per corner. Two copies of the cell share CLK, whose slew is
the largest of the CLK to Q tables in the tt Liberty (2 ns, 20 to 80 %), and Q of the first
drives D of the second over 2 fF. D of the first copy rises ahead of one edge and falls ahead of
a later one. A Q that the edge moves is judged from 5 ns after the edge, and a Q that must keep
its level from the start of the clock ramp, to the next ramp, against a tenth of VDD. A third
copy, driven by the first copy's own Q edge moved earlier, gives the margin: the largest shift
at which it still keeps its old value, bisected 7 times between -500 and 1000 ps. The numbers are
in the [hold_chain] section of tech/ot_hv_benches.toml, and the report goes to runs/ (CI:
build/runs). ot_hv_dfrbp_tg_1 is not in the list while its pending row stands.

## Liberty

`make lib` characterises the logic cells on the netlists that `signoff extract` writes, at the
corners of the locked limits, into `build/lib/`. It took 435 s on two cores at fcc70bb, and
`.ci/run` prints its time. Hold is a table over the clock slew, and the other constraints are
scalars at the nominal slew, as the note on Liberty characterisation in doc/ describes, with what
a power tool makes of the internal energies. `make liberty` copies the result to `lib/` for a
commit, and `make verilog` writes the Verilog models, whose specify blocks come from the tt file. A dry run prints the transients, the simulated time
and the device-ns (transistors times simulated ns, which set the budget) per cell and corner:

```
python3 -m otrank.characterise ot_hv_inv_1 ot_hv_tap ot_hv_fill_1 ot_hv_dfrbp_tg_1 ot_hv_dfrbp_sa_1 ot_hv_dfrbp_hl_1 --dry-run
```

## Routed block

`make block` places and routes `block/ot_hv_config_bank.v`, an eight-bit configuration
register whose serial output passes a sense-amplifier register and two hybrid latches, which
uses every row cell, with OpenROAD on our rows, merges the cell GDS into it with KLayout and
checks the distance from every placed row to its ties. It then fails on a negative slack in
OpenROAD's min-path reports at tt and ss (`python3 -m otrank.block hold`), which it keeps in
`build/block/hold_tt.rpt` and `hold_ss.rpt` with a summary in `hold.txt`. It writes
`build/block/6_final.odb` and `6_final.gds`, which signoff's routed check reads, and takes
about 6 s on two cores once the Liberty files are built. `make signoff` runs it first.

## Study

`make study` runs the study testbench on the core and on the extracted library cell of each
flip-flop at EE4, EE16, EE64 and EE4-big at tt, and writes its configuration, a CSV and a
summary to `runs/RUN_ID/`, where RUN_ID names the target, the UTC time and the commit. `make
study TOPOLOGY=ot_hv_dfrbp_tg_1 LOAD=EE16` runs one slice, and `RUNS=` moves the report. The
whole set took 111 s on six cores (run study_20261220T104500Z_7550e2f), and `.ci/run` runs
the EE16 slice of ot_hv_dfrbp_tg_1 as a smoke. ot_hv_dfrbp_sa_1 took 83 s on eight cores shared
with other runs (run study_20261221T093148Z_fcc70bb), and ot_hv_dfrbp_hl_1 160 s on two (run
study_20261220T192211Z_f300faf). The study note in doc/ gives the method and the
figures.

## Monte Carlo

Mismatch comes from the kit's hv model library (section mos_tt_mismatch of cornerMOShv.lib).
Every Monte Carlo run first checks that the section defines the eight hv mismatch parameters
and that the devices draw on them, and it fails and names them where they are missing. The
bench drivers take no mismatch, so a sample varies the cell alone.

signoff samples the benches mc_tg_ee16 and mc_sa_ee16 50 times each for the locked rows at
EE16: one ngspice process
and one transient per sample, D-Q at the nominal minimum and 10 ps either side, and a capture
test with D 20 ps ahead of the nominal capture boundary. The nominal point comes from
`python3 -m otrank.mc nominal`, which `make build` runs into `build/mc/`.

`make mc` runs the full searches of every sample (minimum D-Q, capture boundary and capture
test) for the three flip-flops at the four load points with seeds 1 to 200,
and writes its report to `runs/RUN_ID/`. ot_hv_dfrbp_tg_1 took 4247 s on six cores (run
mc_20261220T124643Z_2f19c3d), about 32 s of one core per sample, and ot_hv_dfrbp_sa_1 8461 s
on six and then eight cores shared with other runs (run mc_20261221T093850Z_fcc70bb, `make mc
TOPOLOGY=ot_hv_dfrbp_sa_1`), about 75 s a sample,
and ot_hv_dfrbp_hl_1 6217 s (run mc_20261220T192606Z_f300faf), about 47 s a sample.
The study note in doc/ gives their figures. `make mc
TOPOLOGY=ot_hv_dfrbp_tg_1 LOAD=EE16 SAMPLES=3` runs a smoke. A point whose samples all give the
same D-Q stops the run with a zero-variance error.

## Layout

| Path | Contents |
|---|---|
| tech/ot_hv_template.toml | row template: site, height, rails, pin tracks, well and implant edges, tap distance |
| tech/ot_hv_study.toml | study configuration: clock target, sweep, energy cycle, load points, topologies, Monte Carlo |
| tech/ot_hv_benches.toml | judged and left-out nodes of the stopped-clock bench per cell, and the hold chain bench |
| xschem/ | schematics and symbols, the source of truth |
| netlist/ | netlists written from the schematics by `make netlist` |
| layout/ | klayout.db layout scripts and the row helpers |
| benches/ | ngspice decks of our own benches |
| block/ | structural netlist, SDC, OpenROAD flow and GDS merge of the routed block |
| lef/, lib/, verilog/ | library views |
| otrank/ | Python: template reader, netlister, LEF and Verilog writers, ngspice run folders, C_u, characteriser, function bench, study testbench, Monte Carlo, tap arithmetic, block settings, package pins |
| otrank/templates/ | jinja2 templates of the decks, the Liberty file and the Verilog models |
| signoff/ | signoff configuration, locked limits, pending list |
| doc/ | design review, row template, routed block, study and cell notes |
| runs/ | short reports of bench and study runs, named by target, UTC time and commit |
| tests/ | pytest files, our own inputs in tests/cases/, planted faults in tests/faults/ |

`make build` writes everything under `build/` and leaves the committed views alone, so
signoff's rebuilt check can compare them. `make` (or `make views` after a build) also copies
the rebuilt netlists, LEF, Liberty and Verilog files over the committed ones, for a commit
after a change.

## Packages

Python 3.11 with klayout, jinja2 and liberty-parser, and pytest for the tests, all from PyPI by
`make setup` at the versions pinned in `pyproject.toml`. Packages join that list with the first code that imports
them.
