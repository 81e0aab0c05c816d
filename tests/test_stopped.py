import re
from pathlib import Path

import pytest

from otrank import spice, stopped

ROOT = Path(__file__).resolve().parent.parent
TG = "ot_hv_dfrbp_tg_1"
SA = "ot_hv_dfrbp_sa_1"
HL = "ot_hv_dfrbp_hl_1"
TG_SCHEMATIC = ROOT / "netlist" / f"{TG}.spice"
SA_SCHEMATIC = ROOT / "netlist" / f"{SA}.spice"
HL_SCHEMATIC = ROOT / "netlist" / f"{HL}.spice"
VDD = 3.3
LIMIT = 0.33                # a tenth of 3.3 V

# D edges at 0 and 1000 ns, CLK high before the second and low after it
STRETCHES = [stopped.Window(20.0, 1000.0, "high"), stopped.Window(1020.0, 2000.0, "low")]


def flat(level, step=5.0, stop=2000.0):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [level * VDD] * len(times)


def spiked(wave, at_ns, volts):
    times, values = (list(part) for part in wave)
    index = next(index for index, time in enumerate(times) if time >= at_ns)
    if times[index] == at_ns:
        values[index] = volts
    else:
        times.insert(index, at_ns)
        values.insert(index, volts)
    return times, values


def held_one(**extra):
    waves = {"Q": flat(1), "Q_N": flat(0), "master": flat(0)}
    waves.update(extra)
    return waves


def worst(rows, node, clock):
    (row,) = [row for row in rows if row.node == node and row.clock == clock]
    return row


def judged(waves, held=1):
    return stopped.judge(waves, VDD, held, "tt", STRETCHES)


# JUDGE

def test_nodes_at_their_rails_pass():
    rows = judged(held_one())
    assert len(rows) == 6
    assert all(row.passed and row.deviation_v == 0 for row in rows)
    assert worst(rows, "Q", "high").rail == 1 and worst(rows, "Q_N", "low").rail == 0


@pytest.mark.parametrize("rail, volts, passed", [
    (0, 0.329, True),
    (0, 0.331, False),
    (0, -0.331, False),          # kicked below VSS counts as well
    (1, VDD - 0.329, True),
    (1, VDD - 0.331, False),
])
def test_tenth_of_vdd(rail, volts, passed):
    rows = judged(held_one(master=spiked(flat(rail), 500.0, volts)))
    row = worst(rows, "master", "high")
    assert row.rail == rail
    assert row.deviation_v == pytest.approx(abs(volts - rail * VDD))
    assert row.passed is passed
    assert worst(rows, "master", "low").passed


def test_drift_inside_the_blanking_is_ignored():
    rows = judged(held_one(master=spiked(flat(0), 1019.0, 1.0)))
    assert all(row.passed for row in rows)


def test_drift_just_after_the_blanking_is_caught():
    rows = judged(held_one(master=spiked(flat(0), 1021.0, 1.0)))
    row = worst(rows, "master", "low")
    assert not row.passed and row.at_ns == 1021.0 and row.deviation_v == pytest.approx(1.0)
    assert worst(rows, "master", "high").passed


def test_node_follows_d_between_stretches():
    times, _ = flat(0)
    volts = [VDD if time <= 1000 else 0.0 for time in times]
    rows = judged(held_one(master=(times, volts)))
    assert worst(rows, "master", "high").rail == 1 and worst(rows, "master", "low").rail == 0
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("held", [1, 0])
def test_output_away_from_the_captured_state_fails(held):
    # Both outputs at one rail: the one that should be at the other rail fails.
    rows = judged({"Q": flat(1), "Q_N": flat(1)}, held)
    wrong = "Q_N" if held else "Q"
    assert {row.node for row in rows if not row.passed} == {wrong}
    assert worst(rows, wrong, "high").deviation_v == pytest.approx(VDD)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_worst_stretch_of_a_node(first, second):
    wave = spiked(spiked(flat(0), 300.0, first), 700.0, second)
    row = worst(judged(held_one(master=wave)), "master", "high")
    assert row.deviation_v == pytest.approx(0.2)
    assert row.at_ns == (300.0 if first > second else 700.0)


@pytest.mark.parametrize("master, slave", [(0.1, 0.25), (0.25, 0.1)])
def test_two_nodes_keep_their_own_worst(master, slave):
    rows = judged(held_one(master=spiked(flat(0), 300.0, master), slave=spiked(flat(0), 700.0, slave)))
    assert worst(rows, "master", "high").deviation_v == pytest.approx(master)
    assert worst(rows, "slave", "high").deviation_v == pytest.approx(slave)


@pytest.mark.parametrize("one, zero", [(0.1, 0.2), (0.2, 0.1)])
def test_summary_shows_the_worse_held_state(one, zero):
    rows = [stopped.Worst("tt", 1, "Q", clock, 1, one, 500.0, LIMIT) for clock in ("high", "low")]
    rows += [stopped.Worst("tt", 0, "Q", clock, 0, zero, 500.0, LIMIT) for clock in ("high", "low")]
    text = stopped.summary(TG, "nokit.spice", rows, ["Q"], {}, ["tt"])
    assert "| Q | 200.0 | 200.0 |" in text


def test_failure_names_node_corner_level_and_time():
    rows = [stopped.Worst("ss", 0, "master", "high", 0, 0.45, 9550.0, 0.3),
            stopped.Worst("ss", 0, "slave", "low", 1, 0.2, 12000.0, 0.3)]
    assert stopped.failures(rows) == [
        "master at ss, CLK high, Q held 0: 0.450 V from VSS at 9550.0 ns (limit 0.30 V)"]


def test_stretch_beyond_the_samples_fails():
    times, volts = flat(0, stop=1990.0)
    with pytest.raises(stopped.StoppedError, match="master: no samples from 1020 to 2000 ns"):
        judged(held_one(master=(times, volts)))


def test_times_out_of_order_fail():
    times, volts = flat(0)
    times[5], times[6] = times[6], times[5]
    with pytest.raises(stopped.StoppedError, match="master: times out of order"):
        judged(held_one(master=(times, volts)))


@pytest.mark.parametrize("step", [7.0, 300.0])
def test_stretch_ends_are_interpolated(step):
    # A ramp from 0 V at 0 ns to 1 V at 2000 ns: the low stretch starts at 0.51 V wherever the steps fall.
    times = [index * step for index in range(int(2100 / step) + 1)]
    volts = [time / 2000 for time in times]
    row = worst(judged(held_one(master=(times, volts))), "master", "low")
    assert row.rail == 0
    assert row.deviation_v == pytest.approx(1.0, abs=1e-9) and row.at_ns == 2000.0
    row = worst(judged(held_one(master=(times, volts))), "master", "high")
    assert row.deviation_v == pytest.approx(0.5, abs=1e-9) and row.at_ns == 1000.0


def test_unequal_times_and_values_fail():
    times, volts = flat(0)
    with pytest.raises(stopped.StoppedError, match="master: 401 times and 400 values"):
        judged(held_one(master=(times, volts[:-1])))


# SCHEDULE AND DECK

def test_stretches_leave_out_every_edge():
    stretches = stopped.windows()
    edges = [stopped.CAPTURE_NS, stopped.CAPTURE_NS + stopped.STOP_NS, *stopped.toggles_ns()]
    assert len(stopped.toggles_ns()) == 20
    assert [window.clock for window in stretches] == ["high"] * 11 + ["low"] * 11
    assert stretches[0].start_ns == stopped.CAPTURE_NS + 20
    assert stretches[-1].stop_ns == stopped.end_ns() == 20050
    for window in stretches:
        assert any(window.start_ns == edge + 20 for edge in edges)
        assert not any(window.start_ns - 20 < edge < window.stop_ns for edge in edges)


def test_deck_holds_both_states():
    kit = spice.kit_paths()
    nodes = {"Q": "q", "master": "x1_master"}
    lines = stopped.deck(TG, "ss", TG_SCHEMATIC, nodes, kit).splitlines()
    assert lines[0] == f"* {TG} stopped clock on {TG}.spice at ss"
    assert lines[1:3] == [spice.corner_lib("ss", kit), ".temp 125"]
    assert f"Xone q_one q_n_one CLK d_one RESET_B VDD VSS {TG}" in lines
    assert f"Xzero q_zero q_n_zero CLK d_zero RESET_B VDD VSS {TG}" in lines
    assert next(line for line in lines if line.startswith("Vd_one")).startswith("Vd_one d_one 0 PWL(0n 3 550n 3 550.1n 0")
    assert next(line for line in lines if line.startswith("Vd_zero")).startswith("Vd_zero d_zero 0 PWL(0n 0 550n 0 550.1n 3")
    assert "Vclk CLK 0 PWL(0n 0 50n 0 50.1n 3 10050n 3 10050.1n 0)" in lines
    assert ".tran 0.1n 20050n 0 5n" in lines
    assert "save v(q_one) v(xone.x1_master) v(q_zero) v(xzero.x1_master)" in lines


def test_unknown_corner_fails():
    with pytest.raises(stopped.StoppedError, match="no corner nokit_corner"):
        stopped.deck(TG, "nokit_corner", TG_SCHEMATIC, {"Q": "q"}, spice.kit_paths())


# CONFIGURATION

def test_project_configuration():
    core, judged_names, left_out = stopped.read_config(TG)
    assert core == "x1"
    assert judged_names == ["Q", "Q_N", "master", "master_b", "slave", "slave_b"]
    assert sorted(left_out) == ["clk_n", "clk_p", "master_keep_n", "master_keep_p", "nand_stack",
                                "slave_keep_n", "slave_keep_p", "slave_reset"]
    _, judged_names, left_out = stopped.read_config(SA)
    assert judged_names == ["Q", "Q_N", "q_latch", "qn_latch", "s_b", "r_b", "d_b", "reset"]
    assert len(left_out) == 9
    _, judged_names, left_out = stopped.read_config(HL)
    assert judged_names == ["Q", "Q_N", "x", "latch", "latch_b", "clk_d", "window_1", "window_2", "reset"]
    assert sorted(left_out) == ["clk_n", "clk_p", "latch_stack_1", "latch_stack_2", "window_stack", "x_stack_1",
                                "x_stack_2"]


GOOD = """[stopped_clock.cell]
core = "x1"
judged = ["Q", "Q_N", "master"]
[stopped_clock.cell.left_out]
stack = "between two off devices"
"""


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[stopped_clock.cell\n", "cannot read"),
    ("[other]\n", r"no \[stopped_clock\] section"),
    ("[stopped_clock.other]\ncore = \"x1\"\n", r"no \[stopped_clock.cell\] table"),
    (GOOD.replace('core = "x1"', 'core = "1x"'), "core must name"),
    (GOOD.replace('core = "x1"\n', ""), "core must name"),
    (GOOD.replace('["Q", "Q_N", "master"]', '"Q Q_N"'), "judged must be a list"),
    (GOOD.replace('["Q", "Q_N", "master"]', "[]"), "judged must be a list"),
    (GOOD.replace('"between two off devices"', '" "'), "left out without a reason: stack"),
    (GOOD.replace("[stopped_clock.cell.left_out]\nstack = \"between two off devices\"\n", ""), "no left_out"),
    (GOOD.replace('"master"]', '"master", "MASTER"]'), "named twice: master"),
    (GOOD.replace('stack =', 'master ='), "named twice: master"),
    (GOOD.replace('"Q_N", ', ""), "Q_N must be judged"),
    (GOOD.replace('core = "x1"', 'core = "x1"\nlimit = 0.2'), "unknown keys limit"),
])
def test_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "benches.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(stopped.StoppedError, match=message):
        stopped.read_config("cell", path)


def test_good_configuration(tmp_path):
    path = tmp_path / "benches.toml"
    path.write_text(GOOD)
    assert stopped.read_config("cell", path) == ("x1", ["Q", "Q_N", "master"], {"stack": "between two off devices"})


# NETS

def test_nodes_of_the_extracted_netlist(netlists):
    netlist = netlists["extracted"] / f"{TG}.spice"
    nodes = stopped.place_nodes(netlist, TG, *stopped.read_config(TG))
    assert nodes == {"Q": "q", "Q_N": "q_n", "master": "x1_master", "master_b": "x1_master_b",
                     "slave": "x1_slave", "slave_b": "x1_slave_b"}


def test_nodes_of_the_schematic_netlists():
    nodes = stopped.place_nodes(TG_SCHEMATIC, TG, *stopped.read_config(TG))
    assert nodes["master"] == "x1.master" and nodes["Q_N"] == "q_n"
    nodes = stopped.place_nodes(SA_SCHEMATIC, SA, *stopped.read_config(SA))
    assert nodes == {"Q": "q", "Q_N": "q_n", "q_latch": "q_latch", "qn_latch": "qn_latch", "s_b": "x1.s_b",
                     "r_b": "x1.r_b", "d_b": "x1.d_b", "reset": "x1.reset"}
    nodes = stopped.place_nodes(HL_SCHEMATIC, HL, *stopped.read_config(HL))
    assert nodes["x"] == "x1.x" and nodes["clk_d"] == "x1.clk_d" and len(nodes) == 9


def test_judged_node_missing_from_the_netlist_fails():
    core, judged_names, left_out = stopped.read_config(TG)
    with pytest.raises(stopped.StoppedError, match=f"{TG}: not in .*: master_hold$"):
        stopped.place_nodes(TG_SCHEMATIC, TG, core, [*judged_names, "master_hold"], left_out)


def test_left_out_node_missing_from_the_netlist_fails():
    core, judged_names, left_out = stopped.read_config(SA)
    with pytest.raises(stopped.StoppedError, match="not in .*: s_hold"):
        stopped.place_nodes(SA_SCHEMATIC, SA, core, judged_names, {**left_out, "s_hold": "stack node"})


def test_net_in_neither_list_fails():
    core, judged_names, left_out = stopped.read_config(TG)
    del left_out["slave_reset"]
    with pytest.raises(stopped.StoppedError, match="neither judged nor left out: slave_reset$"):
        stopped.place_nodes(TG_SCHEMATIC, TG, core, judged_names, left_out)


def test_new_net_of_the_extracted_core_fails(netlists, tmp_path):
    text = (netlists["extracted"] / f"{TG}.spice").read_text()
    spare = "X99 x1_spare x1_master VSS VSS sg13_hv_nmos w=0.3u l=0.45u\n.ends"
    changed = tmp_path / f"{TG}.spice"
    changed.write_text(text.replace("\n.ends", "\n" + spare, 1))
    with pytest.raises(stopped.StoppedError, match="neither judged nor left out: spare$"):
        stopped.place_nodes(changed, TG, *stopped.read_config(TG))


def test_unlabelled_net_of_a_layout_fails(netlists, tmp_path):
    text = (netlists["extracted"] / f"{TG}.spice").read_text()
    changed = tmp_path / f"{TG}.spice"
    changed.write_text(text.replace("x1_nand_stack", "a_120_340#"))
    with pytest.raises(stopped.StoppedError, match=r"not in .*: nand_stack"):
        stopped.place_nodes(changed, TG, *stopped.read_config(TG))
    core, judged_names, left_out = stopped.read_config(TG)
    del left_out["nand_stack"]
    with pytest.raises(stopped.StoppedError, match="neither judged nor left out: a_120_340#$"):
        stopped.place_nodes(changed, TG, core, judged_names, left_out)


def test_new_net_of_the_core_schematic_fails(tmp_path):
    text = SA_SCHEMATIC.read_text()
    changed = tmp_path / f"{SA}.spice"
    changed.write_text(text.replace("XMN_TAIL tail CLK VSS", "XMN_TAIL tail CLK tail_source"))
    with pytest.raises(stopped.StoppedError, match="neither judged nor left out: tail_source$"):
        stopped.place_nodes(changed, SA, *stopped.read_config(SA))


@pytest.mark.parametrize("old, new, message", [
    (f".subckt {SA} ", ".subckt nokit_cell ", f"no .subckt {SA}"),
    (f"x1 q_latch qn_latch clk_p D RESET_B VDD VSS {SA}_core", f"x2 q_latch qn_latch clk_p D RESET_B VDD VSS {SA}_core",
     "must hold only x1"),
    (f"x1 q_latch qn_latch clk_p D RESET_B VDD VSS {SA}_core", f"x1 q_latch qn_latch clk_p D RESET_B VDD {SA}_core",
     "connects 6 nets to 7"),
    (f".subckt {SA} Q Q_N CLK D RESET_B VDD VSS", f".subckt {SA} Q Q_N CLK D VDD VSS", "has ports"),
    ("XMN_QN_RESET qn_stack_r RESET_B VSS VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1\n.ends",
     "XMN_QN_RESET qn_stack_r RESET_B VSS VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1\n", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = SA_SCHEMATIC.read_text()
    assert old in text
    changed = tmp_path / f"{SA}.spice"
    changed.write_text(text.replace(old, new))
    with pytest.raises(stopped.StoppedError, match=re.escape(message)):
        stopped.place_nodes(changed, SA, *stopped.read_config(SA))


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "capacitors.spice"
    path.write_text(f".subckt {TG} Q Q_N CLK D RESET_B VDD VSS\nC1 Q VSS 1f\n.ends\n")
    with pytest.raises(stopped.StoppedError, match=f"no devices in {TG}"):
        stopped.place_nodes(path, TG, *stopped.read_config(TG))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stopped.StoppedError, match="cannot read"):
        stopped.place_nodes(tmp_path / "missing.spice", TG, *stopped.read_config(TG))


# WAVEFORM FILE

@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "empty"),
    ("time v(q_one)\n0 0\n", "columns time v\\(q_one\\), expected"),
    ("time v(q_one) v(q_zero)\n0 0\n", "line 2 has 2 values, expected 3"),
    ("time v(q_one) v(q_zero)\n0 0 x\n", "line 2"),
    ("time v(q_one) v(q_zero)\n0 0 nan\n", "not finite"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(stopped.StoppedError, match=message):
        stopped.read_waves(path, ["v(q_one)", "v(q_zero)"])


def test_waveform_file_in_ns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(q_zero) v(q_one)\n 0.0e+00 0.1 3.2\n 2.5e-09 0.2 3.3\n")
    waves = stopped.read_waves(path, ["v(q_one)", "v(q_zero)"])
    assert waves["v(q_one)"] == (pytest.approx([0.0, 2.5]), [3.2, 3.3])
    assert waves["v(q_zero)"] == (pytest.approx([0.0, 2.5]), [0.1, 0.2])


# SIMULATION

def without_device(netlist, folder, gate, terminals):
    """A copy of the extracted netlist without the one NMOS of that gate and channel nets."""
    text = netlist.read_text()
    pattern = re.compile(r"^X\S+ (\S+) (\S+) (\S+) VSS sg13_hv_nmos .*\n", re.MULTILINE)
    found = [match for match in pattern.finditer(text)
             if match.group(2) == gate and {match.group(1), match.group(3)} == set(terminals)]
    assert len(found) == 1, [match.group(0) for match in found]
    copy = folder / netlist.name
    copy.write_text(text.replace(found[0].group(0), ""))
    return copy


def test_extracted_tg_holds(netlists, tmp_path, capsys):
    netlist = netlists["extracted"] / f"{TG}.spice"
    assert stopped.main([TG, "--netlist", str(netlist), "--corners", "tt", "--runs", str(tmp_path)]) == 0
    (report,) = tmp_path.iterdir()
    assert report.name.startswith(f"stopped_{TG}_")
    assert sorted(path.name for path in report.iterdir()) == ["config.toml", "results.csv", "summary.md"]
    rows = (report / "results.csv").read_text().splitlines()
    assert rows[0] == "corner,held,node,clock,rail,deviation_v,at_ns,passed"
    assert len(rows) == 1 + 2 * 6 * 2
    assert all(row.endswith(",1") for row in rows[1:])
    assert 'name = "tt"' in (report / "config.toml").read_text()
    assert "| master_keep_n | keeper stack node" in capsys.readouterr().out


def test_missing_master_keeper_fails(netlists, tmp_path, capsys):
    # The master holds 0 by its keeper NMOS alone while CLK is high.
    netlist = without_device(netlists["extracted"] / f"{TG}.spice", tmp_path, "x1_master_b",
                             ("VSS", "x1_master_keep_n"))
    assert stopped.main([TG, "--netlist", str(netlist), "--corners", "tt", "--runs", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    assert "master at tt, CLK high, Q held 0: " in error
    assert "from VSS" in error and "slave at" not in error


@pytest.mark.xfail(strict=True, reason="listed miss: the slave drifts by less than 0.15 V in a 10 us stop "
                   "without its keeper NMOS, because hv leakage is too small to show it")
def test_missing_slave_keeper_fails(netlists, tmp_path):
    netlist = without_device(netlists["extracted"] / f"{TG}.spice", tmp_path, "x1_slave_b",
                             ("x1_slave_reset", "x1_slave_keep_n"))
    assert stopped.main([TG, "--netlist", str(netlist), "--corners", "tt", "--runs", str(tmp_path / "runs")]) == 1


def test_deviation_against_ngspice_measures(netlists, tmp_path):
    # Second reading: ngspice's own MAX over each stretch with CLK high, in the same run.
    netlist = without_device(netlists["extracted"] / f"{TG}.spice", tmp_path, "x1_master_b",
                             ("VSS", "x1_master_keep_n"))
    nodes = stopped.place_nodes(netlist, TG, *stopped.read_config(TG))
    kit = spice.kit_paths()
    high = [window for window in stopped.windows() if window.clock == "high"]
    measures = [f".meas tran high_{index} MAX v(xzero.x1_master) FROM={window.start_ns:g}n TO={window.stop_ns:g}n"
                for index, window in enumerate(high)]
    deck = stopped.deck(TG, "tt", netlist, nodes, kit).replace(".control", "\n".join(measures) + "\n.control")
    result = spice.run_deck(tmp_path / "run", deck, kit, name="measured")

    vectors = [stopped.vector(copy, node) for copy in stopped.COPIES for node in nodes.values()]
    waves = stopped.read_waves(tmp_path / "run" / stopped.WAVES, vectors)
    rows = stopped.judge({"master": waves["v(xzero.x1_master)"]}, VDD, 0, "tt")
    row = worst(rows, "master", "high")
    measured = max(result.values[f"high_{index}"] for index in range(len(high)))
    assert row.rail == 0
    assert measured > LIMIT
    assert row.deviation_v == pytest.approx(measured, abs=1e-3)
