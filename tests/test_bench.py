from pathlib import Path

import pytest

from otrank import bench, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "bench"
CELL = "ot_hv_dfrbp_tg_1"
NETLIST = ROOT / "netlist" / f"{CELL}.spice"
BODY = ROOT / "benches" / f"{CELL}_function.sp"
VDD = 3.3


def clean_values():
    values = {}
    for name, level in bench.EXPECTED_Q.items():
        values[f"q_{name}"] = VDD * level
        values[f"qn_{name}"] = VDD * (1 - level)
    values.update({name: 400e-12 for name in bench.DELAYS})
    return values


def verdicts(values):
    rows, _ = bench.judge(values, VDD)
    return {name: passed for name, _, _, _, passed in rows}


# JUDGE

def test_clean_values_pass():
    rows, delays = bench.judge(clean_values(), VDD)
    assert all(passed for *_, passed in rows)
    assert delays["clk_q_rise"] == pytest.approx(400)


@pytest.mark.parametrize("prefix, level, value, passed", [
    ("q", 0, 0.329, True),          # 10 % of 3.3 V is 0.33 V
    ("q", 0, 0.331, False),
    ("q", 1, 2.971, True),
    ("q", 1, 2.969, False),
    ("qn", 1, 0.331, False),        # Q_N of a step that expects Q = 0
    ("qn", 0, 2.969, False),
])
def test_rail_limit(prefix, level, value, passed):
    step = next(name for name, expected in bench.EXPECTED_Q.items() if expected == level)
    values = clean_values()
    values[f"{prefix}_{step}"] = value
    assert verdicts(values)[step] is passed
    assert all(verdict for name, verdict in verdicts(values).items() if name != step)


def test_missing_measure_fails():
    values = clean_values()
    del values["q_hold_slow_fall"]
    with pytest.raises(bench.BenchError, match="measures missing: q_hold_slow_fall; not expected: none"):
        bench.judge(values, VDD)


def test_extra_measure_fails():
    values = clean_values()
    values["q_unplanned"] = 0.0
    with pytest.raises(bench.BenchError, match="not expected: q_unplanned"):
        bench.judge(values, VDD)


def test_measure_without_value_fails():
    values = clean_values()
    values["clk_q_fall"] = float("nan")
    with pytest.raises(bench.BenchError, match="without a value: clk_q_fall"):
        bench.judge(values, VDD)


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_delay_not_positive_fails(delay):
    values = clean_values()
    values["reset_q_fall"] = delay
    with pytest.raises(bench.BenchError, match="delays not positive: reset_q_fall"):
        bench.judge(values, VDD)


# CORNERS AND DECK

def test_corners_of_the_locked_limits():
    assert bench.corners() == {"tt": ("tt", 3.3, 25.0), "ss": ("ss", 3.0, 125.0)}


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("kind = \n", "cannot read"),
    ("kind = \"cells\"\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = \"tt\"\nvdd = 3.3\n", "corner without process, vdd and temp"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 25\n", "corner without process"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.corners(path)


def test_deck_lines():
    kit = spice.kit_paths()
    text = bench.deck(CELL, "ss", NETLIST, BODY, kit)
    lines = text.splitlines()
    assert lines[0] == f"* {CELL} function on {CELL}.spice at ss"
    assert lines[1] == spice.corner_lib("ss", kit)
    assert lines[2:4] == [".temp 125", ".param vdd=3"]
    assert lines[4] == f".include '{NETLIST}'"


def test_unknown_corner_fails():
    with pytest.raises(bench.BenchError, match="no corner nokit_corner in .*only tt, ss"):
        bench.deck(CELL, "nokit_corner", NETLIST, BODY, spice.kit_paths())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match=f"{CELL} tt: no file .*missing.spice"):
        bench.deck(CELL, "tt", tmp_path / "missing.spice", BODY, spice.kit_paths())


# WHOLE RUN AND A SECOND MEASUREMENT

def crossing(times, volts, level, rising, after):
    """Time of the first crossing of level after a time, by linear interpolation."""
    for index in range(1, len(times)):
        if times[index - 1] < after:
            continue
        before, now = volts[index - 1], volts[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"no crossing of {level} V after {after} s")


def test_function_and_delays_against_a_waveform(tmp_path):
    rows, delays = bench.run(CELL, "tt", NETLIST, BODY, tmp_path / "bench")
    assert [name for name, *_, passed in rows if not passed] == []

    # Second run, delays read from the written waveform
    kit = spice.kit_paths()
    body = (CASES / "dfrbp_edges.sp").read_text()
    deck = "\n".join(["* edges", spice.corner_lib("tt", kit), ".temp 25", ".param vdd=3.3",
                      f".include '{NETLIST}'", body, ".end", ""])
    spice.run_deck(tmp_path / "edges", deck, kit)
    columns = [[float(word) for word in line.split()]
               for line in (tmp_path / "edges" / "edges.txt").read_text().splitlines() if line.strip()]
    times = [row[0] for row in columns]
    clock, q, q_n, reset = ([row[index] for row in columns] for index in (1, 3, 5, 7))
    half = VDD / 2
    edges = {"clk_q_rise": (clock, 5e-9, q, True), "clk_qn_fall": (clock, 5e-9, q_n, False),
             "clk_q_fall": (clock, 15e-9, q, False), "clk_qn_rise": (clock, 15e-9, q_n, True),
             "reset_q_fall": (reset, 35e-9, q, False)}
    for name, (source, start, output, rising) in edges.items():
        trigger = crossing(times, source, half, source is clock, start - 1e-10)
        target = crossing(times, output, half, rising, trigger)
        assert delays[name] == pytest.approx((target - trigger) * 1e12, abs=3), name


# COMMAND

def test_command_writes_the_run(tmp_path, capsys):
    assert bench.main([CELL, "--netlist", str(NETLIST), "--corners", "tt", "--runs", str(tmp_path)]) == 0
    (report,) = tmp_path.iterdir()
    assert report.name.startswith(f"bench_{CELL}_")
    assert sorted(path.name for path in report.iterdir()) == ["config.toml", "results.csv", "summary.md"]
    config = (report / "config.toml").read_text()
    assert f'netlist = "netlist/{CELL}.spice"' in config
    assert 'name = "tt"' in config and 'name = "ss"' not in config
    csv = (report / "results.csv").read_text().splitlines()
    assert csv[0] == "corner,item,expected,q_v,q_n_v,passed"
    assert len(csv) == 1 + len(bench.EXPECTED_Q) + len(bench.DELAYS)
    assert "| capture_one | 1 | 3.30, 0.00 |" in capsys.readouterr().out


def test_command_fails_on_swapped_outputs(tmp_path, capsys):
    swapped = tmp_path / "swapped.spice"
    text = NETLIST.read_text().replace(f".subckt {CELL} Q Q_N ", f".subckt {CELL} Q_N Q ")
    assert text != NETLIST.read_text()
    swapped.write_text(text)
    assert bench.main([CELL, "--netlist", str(swapped), "--corners", "tt", "--runs", str(tmp_path / "runs")]) == 1
    assert "failed reset_clk_low at tt" in capsys.readouterr().err


def test_command_fails_on_unknown_corner(tmp_path, capsys):
    assert bench.main([CELL, "--netlist", str(NETLIST), "--corners", "nokit_corner", "--runs", str(tmp_path)]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_command_fails_when_the_core_takes_clk_from_the_pin(tmp_path, capsys):
    # With one clock inverter the pin's slow fall drives the gates, and D races to Q.
    one_inverter = tmp_path / "one_inverter.spice"
    text = NETLIST.read_text().replace("x1 Q Q_N clk_p clk_n ", "x1 Q Q_N CLK clk_n ")
    assert text != NETLIST.read_text()
    one_inverter.write_text(text)
    assert bench.main([CELL, "--netlist", str(one_inverter), "--corners", "tt", "--runs", str(tmp_path / "runs")]) == 1
    assert capsys.readouterr().err.strip().endswith("failed hold_slow_fall at tt")
