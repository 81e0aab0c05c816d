import bisect
import csv
import dataclasses
from pathlib import Path

import pytest

from otrank import chain, spice, verilog

ROOT = Path(__file__).resolve().parent.parent
HL = "ot_hv_dfrbp_hl_1"
HL_SCHEMATIC = ROOT / "netlist" / f"{HL}.spice"
TT_LIBERTY = ROOT / "lib" / "ot_hv_tt_3p30V_25C.lib"
VDD = 3.6
LIMIT_V = 0.36                  # a tenth of 3.6 V
DELAY_NS = 0.5                  # CLK at 50 % to Q of the ideal waves
STEP_NS = 0.05

SETUP = chain.read_config()
PLAN = chain.schedule(SETUP, 2.0)


# IDEAL WAVES

def level_at(points, time):
    times = [point[0] for point in points]
    index = bisect.bisect_left(times, time)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (start, low), (stop, high) = points[index - 1], points[index]
    return low + (high - low) * (time - start) / (stop - start)


def ideal(delay_ns=DELAY_NS):
    """CLK as the bench drives it, and both Q stepping to their expected levels DELAY_NS after
    each edge."""
    times = [index * STEP_NS for index in range(int((PLAN.stop_ns + 1) / STEP_NS) + 1)]
    clock = chain.clock_wave(SETUP, PLAN, VDD).points
    waves = {"v(clk)": (times, [level_at(clock, time) for time in times])}
    for copy_index, copy in enumerate(chain.COPIES):
        volts = []
        for time in times:
            passed = [levels for name, levels in chain.EDGES.items() if time >= PLAN.clock_ns[name] + delay_ns]
            volts.append((passed[-1][copy_index] if passed else 0) * VDD)
        waves[f"v({copy})"] = (times, volts)
    return waves


def spiked(waves, copy, at_ns, volts):
    times, values = (list(part) for part in waves[f"v({copy})"])
    index = bisect.bisect_left(times, at_ns)
    if times[index] == at_ns:
        values[index] = volts
    else:
        times.insert(index, at_ns)
        values.insert(index, volts)
    return {**waves, f"v({copy})": (times, values)}


def judged(waves):
    return chain.judge(waves, PLAN, VDD, SETUP.limit, "ff")


def figure(figures, edge, copy):
    (found,) = [row for row in figures if row.edge == edge and row.copy == copy]
    return found


# CONFIGURATION

def test_project_configuration():
    assert SETUP.liberty_corner == "tt"
    assert (SETUP.load_ff, SETUP.limit, SETUP.edge_ns) == (2.0, 0.1, 0.1)
    assert SETUP.corners == {"ff": chain.Corner("ff", "ff", 3.6, -40.0), "fs": chain.Corner("fs", "fs", 3.3, 25.0),
                             "sf": chain.Corner("sf", "sf", 3.3, 25.0)}


def config_copy(tmp_path, old, new):
    text = chain.CONFIG.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "benches.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("[hold_chain]\n", "[hold_chain\n", "cannot read"),
    ("load_ff = 2.0 ", 'load_ff = "2" ', "load_ff must be a positive number"),
    ("load_ff = 2.0 ", "load_ff = -2.0 ", "load_ff must be a positive number"),
    ("settle_ns = 5.0 ", "settle_ns = true ", "settle_ns must be a positive number"),
    ("margin_low_ns = -0.5", 'margin_low_ns = "low"', "margin_low_ns must be a number"),
    ("margin_low_ns = -0.5", "margin_low_ns = 1.0", "margin_low_ns must lie below margin_high_ns"),
    ("margin_steps = 7", "margin_steps = -1", "margin_steps must be a count"),
    ("margin_steps = 7", "margin_steps = 7.0", "margin_steps must be a count"),
    ("limit = 0.1 ", "limit = 0.5 ", "would take either rail"),
    ("period_ns = 20.0\n", "", "missing period_ns"),
    ("period_ns = 20.0\n", "period_ns = 20.0\nperiod_ps = 1\n", "unknown keys period_ps"),
    ('liberty_corner = "tt"', "liberty_corner = 1", "liberty_corner must name"),
    ('process = "fs"', 'process = "nokit"', "process 'nokit' is none of"),
    ("vdd = 3.6\n", "", "expected exactly process, vdd, temp"),
    ("vdd = 3.6\n", "vdd = 0\n", "vdd must be a positive number"),
])
def test_garbled_configuration_fails(tmp_path, old, new, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.read_config(config_copy(tmp_path, old, new))


def test_missing_configuration_or_section_fails(tmp_path):
    path = tmp_path / "benches.toml"
    with pytest.raises(chain.ChainError, match="cannot read"):
        chain.read_config(path)
    path.write_text('[stopped_clock.cell]\ncore = "x1"\n')
    with pytest.raises(chain.ChainError, match=r"no \[hold_chain\] section"):
        chain.read_config(path)


@pytest.mark.parametrize("corners, message", [
    ("", "missing corner"),
    ("corner = {}\n", r"no \[hold_chain.corner.NAME\]"),
])
def test_configuration_without_corners_fails(tmp_path, corners, message):
    text = chain.CONFIG.read_text()
    head = text[:text.index("[hold_chain.corner.ff]")].replace("[hold_chain]\n", "[hold_chain]\n" + corners)
    path = tmp_path / "benches.toml"
    path.write_text(head + text[text.index("# STOPPED CLOCK"):])
    with pytest.raises(chain.ChainError, match=message):
        chain.read_config(path)


# LIBERTY

def test_clock_slew_of_the_tt_liberty():
    assert chain.liberty_files("tt") == [TT_LIBERTY]
    slew, cells = chain.clock_slew_ns([TT_LIBERTY])
    assert slew == 2.0
    assert cells >= 2


def test_liberty_without_a_clocked_cell_fails(tmp_path):
    text = TT_LIBERTY.read_text()
    path = tmp_path / "plain.lib"
    assert text.count("pin (CLK)") >= 2
    path.write_text(text.replace("pin (CLK)", "pin (CK)"))
    with pytest.raises(chain.ChainError, match="no cell with a CLK to Q table"):
        chain.clock_slew_ns([path])


@pytest.mark.parametrize("text, message", [(None, "not found"), ("library (x) {\n", "cannot parse")])
def test_missing_or_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "tt.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(chain.ChainError, match=message):
        chain.clock_slew_ns([path])


def test_liberty_of_an_unknown_corner_fails():
    with pytest.raises(chain.ChainError, match=r"no \[\[corner\]\] nokit with a lib"):
        chain.liberty_files("nokit")


# SCHEDULE

def test_windows_of_kept_and_moved_q():
    ramp = PLAN.ramp_ns
    assert ramp == pytest.approx(2.0 / 0.6)
    assert list(PLAN.clock_ns.values()) == [20.0, 40.0, 60.0, 80.0]
    assert PLAN.data_ns == (15.0, 55.0)
    rise_q1, rise_q2 = (window for window in PLAN.windows if window.edge == "rise")
    assert (rise_q1.level, rise_q1.moves, rise_q1.start_ns) == (1, True, 25.0)
    assert (rise_q2.level, rise_q2.moves, rise_q2.start_ns) == (0, False, pytest.approx(20.0 - ramp / 2))
    assert rise_q1.stop_ns == rise_q2.stop_ns == pytest.approx(40.0 - ramp / 2)
    assert [(window.edge, window.copy) for window in PLAN.windows if not window.moves] == [
        ("rise", "q2"), ("rise_next", "q1"), ("fall", "q2"), ("fall_next", "q1")]
    assert PLAN.windows[-1].stop_ns == PLAN.stop_ns == pytest.approx(100.0 - ramp / 2)


@pytest.mark.parametrize("changes, message", [
    ({"data_lead_ns": 1.0}, "data_lead_ns must keep D clear"),
    ({"data_lead_ns": 9.0}, "data_lead_ns must keep D clear"),
    ({"settle_ns": 17.0}, "settle_ns must lie between"),
    ({"period_ns": 6.0, "data_lead_ns": 2.0}, "does not fit in half"),
    ({"release_ns": 15.0}, "RESET_B must rise ahead"),
])
def test_schedule_that_does_not_fit_fails(changes, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.schedule(dataclasses.replace(SETUP, **changes), 2.0)


# JUDGE

def test_ideal_waves_pass():
    figures = judged(ideal())
    assert len(figures) == 8
    assert all(row.passed and row.deviation_v == 0 for row in figures)
    for row in figures:
        if row.moves:
            assert row.crossing_ps == pytest.approx(DELAY_NS * 1000, abs=STEP_NS * 1000)
        else:
            assert row.crossing_ps is None


@pytest.mark.parametrize("edge, copy, rail, volts, passed", [
    ("fall", "q2", 1, VDD - 0.359, True),        # the second copy keeps its old Q
    ("fall", "q2", 1, VDD - 0.361, False),
    ("rise", "q2", 0, 0.359, True),
    ("rise", "q2", 0, 0.361, False),
    ("rise", "q2", 0, -0.361, False),            # kicked below VSS counts as well
    ("rise", "q1", 1, VDD - 0.361, False),       # the first copy takes the new D
    ("fall", "q1", 0, 0.361, False),
])
def test_tenth_of_vdd(edge, copy, rail, volts, passed):
    window = next(window for window in PLAN.windows if window.edge == edge and window.copy == copy)
    at = window.stop_ns - 1.0
    row = figure(judged(spiked(ideal(), copy, at, volts)), edge, copy)
    assert row.deviation_v == pytest.approx(abs(volts - rail * VDD))
    assert row.at_ns == at
    assert row.passed is passed


def test_race_on_the_clock_ramp_counts_in_full():
    # 0.3 ns ahead of CLK at 50 %, inside the ramp and before any settling time
    at = PLAN.clock_ns["fall"] - 0.3
    row = figure(judged(spiked(ideal(), "q2", at, 0.0)), "fall", "q2")
    assert not row.passed and row.deviation_v == pytest.approx(VDD)
    assert row.crossing_ps == pytest.approx(-300, abs=STEP_NS * 1000)


def test_moving_q_is_judged_after_the_settling_time():
    edge = PLAN.clock_ns["rise"]
    early = figure(judged(spiked(ideal(), "q1", edge + SETUP.settle_ns - 0.1, 0.0)), "rise", "q1")
    late = figure(judged(spiked(ideal(), "q1", edge + SETUP.settle_ns + 0.1, 0.0)), "rise", "q1")
    assert early.passed and not late.passed


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_sample_of_a_window(first, second):
    waves = spiked(spiked(ideal(), "q2", 25.0, first), "q2", 30.0, second)
    row = figure(judged(waves), "rise", "q2")
    assert row.deviation_v == pytest.approx(max(first, second))
    assert row.at_ns == (25.0 if first > second else 30.0)


@pytest.mark.parametrize("q1, q2", [(0.2, 0.4), (0.4, 0.2)])
def test_worst_figure_of_a_corner(q1, q2):
    waves = spiked(spiked(ideal(), "q1", 30.0, VDD - q1), "q2", 30.0, q2)
    worst = chain.worst(judged(waves))
    assert worst.deviation_v == pytest.approx(max(q1, q2))
    assert worst.copy == ("q1" if q1 > q2 else "q2")
    assert len(chain.failures([chain.Result(SETUP.corners["ff"], judged(waves), {}, 0.0)])) == 1


def test_failure_names_edge_copy_and_corner():
    waves = spiked(ideal(), "q2", 61.0, 0.0)
    (line,) = chain.failures([chain.Result(SETUP.corners["ff"], judged(waves), {}, 0.0)])
    assert line.startswith("fall: Q2 keeps 1 at ff: 3.600 V off its rail at 61.000 ns")


def test_missing_clock_edge_fails():
    waves = ideal()
    times, _ = waves["v(clk)"]
    with pytest.raises(chain.ChainError, match="CLK does not pass 50 %"):
        judged({**waves, "v(clk)": (times, [0.0] * len(times))})


def test_missing_waveform_fails():
    waves = ideal()
    del waves["v(q2)"]
    with pytest.raises(chain.ChainError, match=r"no waveform v\(q2\)"):
        judged(waves)


# WAVEFORM FILE

def write_waves(path, waves, header=None, last_ns=None):
    times = waves["v(clk)"][0]
    rows = [header or "time v(clk) v(q1) v(q2)"]
    for index, time in enumerate(times):
        if last_ns is not None and time > last_ns:
            break
        rows.append(f"{time * 1e-9:.7e} " + " ".join(f"{waves[name][1][index]:.7e}" for name in chain.VECTORS))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_waveform_file_reads_back(tmp_path):
    waves = chain.load_waves(write_waves(tmp_path / "chain.txt", ideal()), PLAN)
    for read, written in zip(judged(waves), judged(ideal()), strict=True):
        assert read.deviation_v == pytest.approx(written.deviation_v, abs=1e-6)
        assert (read.crossing_ps is None) == (written.crossing_ps is None)
        assert read.crossing_ps == pytest.approx(written.crossing_ps, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"header": "time v(clk) v(q1)"}, "columns"),
    ({"header": "time v(clk) v(q1) v(q3)"}, "columns"),
    ({"last_ns": 60.0}, "the bench runs to"),
])
def test_missing_figure_in_the_waveform_file_fails(tmp_path, change, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.load_waves(write_waves(tmp_path / "chain.txt", ideal(), **change), PLAN)


@pytest.mark.parametrize("old, new", [(" 3.6000000e+00", " 3.6O00000e+00"), (" 3.6000000e+00", " nan")])
def test_garbled_figure_in_the_waveform_file_fails(tmp_path, old, new):
    path = write_waves(tmp_path / "chain.txt", ideal())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(chain.ChainError, match="line"):
        chain.load_waves(path, PLAN)


def test_empty_or_missing_waveform_file_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="cannot read"):
        chain.load_waves(tmp_path / "chain.txt", PLAN)
    (tmp_path / "chain.txt").write_text("")
    with pytest.raises(chain.ChainError, match="empty"):
        chain.load_waves(tmp_path / "chain.txt", PLAN)


# MARGIN

def test_q_edge_of_the_first_copy():
    waves = ideal()
    points = chain.q_edge(waves, PLAN, "fall", VDD)
    assert len(points) == chain.EDGE_POINTS
    assert points[0][1] == VDD and points[-1][1] == 0.0
    assert points[0][0] < DELAY_NS <= points[-1][0]
    stuck = {**waves, "v(q1)": (waves["v(q1)"][0], [VDD] * len(waves["v(q1)"][0]))}
    assert chain.q_edge(stuck, PLAN, "fall", VDD) is None


def edge_points(old):
    return [(0.4, old * VDD), (0.5, VDD / 2), (0.6, (1 - old) * VDD)]


def probe_values(**changes):
    race = SETUP.probe_race_ns
    values = {"rise_d_middle": (race + 0.5 - 0.2) * 1e-9, "rise_before": 0.0, "rise_max": 0.01, "rise_min": -0.01,
              "fall_d_middle": (race + 0.5 + 0.1) * 1e-9, "fall_before": VDD, "fall_max": VDD, "fall_min": VDD - 0.1}
    return values | changes


def outcome(values, shifts=None):
    shifts = shifts or {"rise": 0.2, "fall": -0.1}
    points = {"rise": edge_points(0), "fall": edge_points(1)}
    return chain.probe_outcome(values, shifts, points, SETUP.probe_race_ns, VDD, SETUP.limit)


def test_probe_copies_that_keep():
    assert outcome(probe_values()) == {"rise": True, "fall": True}


@pytest.mark.parametrize("changes, kept", [
    ({"rise_max": 0.359}, {"rise": True, "fall": True}),
    ({"rise_max": 0.361}, {"rise": False, "fall": True}),
    ({"fall_min": VDD - 0.361}, {"rise": True, "fall": False}),
])
def test_probe_copy_against_the_limit(changes, kept):
    assert outcome(probe_values(**changes)) == kept


@pytest.mark.parametrize("changes, message", [
    ({"fall_min": None}, "no measure fall_min"),
    ({"rise_max": float("nan")}, "measure rise_max has no value"),
    ({"rise_d_middle": (SETUP.probe_race_ns + 0.5) * 1e-9}, "D of the rise copy passes 50 % at"),
    ({"fall_before": 0.0}, "the fall copy is at 0.000 V ahead of the race edge"),
])
def test_missing_or_garbled_probe_measure_fails(changes, message):
    values = {name: value for name, value in probe_values(**changes).items() if value is not None}
    with pytest.raises(chain.ChainError, match=message):
        outcome(values)


def test_probe_edge_outside_the_probe_fails():
    with pytest.raises(chain.ChainError, match="outside"):
        chain.probe_points(edge_points(0), 10.0, SETUP.probe_race_ns, 0, VDD, 10.0, 21.0)


def threshold_test(margins, calls):
    """The copy of each edge keeps its old Q up to a shift of its margin."""
    def test(shifts):
        calls.append(dict(shifts))
        return {edge: shift <= margins[edge] for edge, shift in shifts.items()}
    return test


@pytest.mark.parametrize("rise, fall", [(0.062, -0.137), (-0.137, 0.062)])
def test_bisection_of_unequal_margins(rise, fall):
    calls = []
    bounds = chain.bisect_margins(threshold_test({"rise": rise, "fall": fall}, calls), ["rise", "fall"], -0.5, 1.0, 7)
    for edge, margin in (("rise", rise), ("fall", fall)):
        keep, take = bounds[edge]
        assert keep <= margin < take
        assert take - keep == pytest.approx(1.5 / 2 ** 7)
    assert len(calls) == 2 + 7


@pytest.mark.parametrize("margin, expected", [(-0.6, (None, -0.5)), (1.2, (1.0, None))])
def test_margin_outside_the_bracket(margin, expected):
    calls = []
    bounds = chain.bisect_margins(threshold_test({"rise": margin, "fall": 0.1}, calls), ["rise", "fall"], -0.5, 1.0, 3)
    assert bounds["rise"] == expected
    assert all("rise" not in shifts for shifts in calls[2:])
    assert chain.Margin("ff", "rise", *expected, len(calls)).text() == ("below -500" if margin < 0 else "above 1000")
    assert chain.Margin("ff", "fall", 0.0625, 0.07421875, len(calls)).text() == "62 to 74"


# DECKS

def test_chain_deck():
    kit = spice.kit_paths()
    ports = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    text = chain.chain_deck(HL, HL_SCHEMATIC, ports, SETUP.corners["ff"], SETUP, PLAN, kit)
    assert ".lib" in text and text.splitlines()[1].endswith(" mos_ff")
    assert ".temp -40" in text and "vdd vdd 0 3.6" in text
    assert f"xfirst q1 q1_n clk d1 reset_b vdd 0 {HL}" in text
    assert f"xsecond q2 q2_n clk q1 reset_b vdd 0 {HL}" in text
    assert "cq1 q1 0 2f" in text and "cq2 q2 0 2f" in text
    assert "18.3333n 0 21.6667n 3.6" in text               # 2 ns from 20 to 80 % around 20 ns
    assert chain.chain_commands(SETUP, PLAN)[3] == f"tran 1p {PLAN.stop_ns + chain.TAIL_NS:.9g}n 0 20p"


# COMMAND

@pytest.mark.parametrize("arguments, message", [
    (["--netlist", "nokit.spice"], "no netlist nokit.spice"),
    (["--netlist", str(HL_SCHEMATIC), "--corners", "tt"], "no corner tt"),
    (["--netlist", str(TT_LIBERTY)], "has no .subckt"),
])
def test_command_that_cannot_run_fails(tmp_path, capsys, arguments, message):
    assert chain.main([HL, *arguments, "--runs", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_cell_with_other_ports_fails(tmp_path, capsys):
    netlist = tmp_path / "inverter.spice"
    netlist.write_text(f".subckt {HL} Y A VDD VSS\nXMN Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u\n.ends\n")
    assert chain.main([HL, "--netlist", str(netlist), "--runs", str(tmp_path / "runs")]) == 1
    assert "ports Y A VDD VSS, expected Q Q_N CLK D RESET_B VDD VSS" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    signoff = tmp_path / "otrank.toml"
    signoff.write_text('[[corner]]\nname = "tt"\nlib = ["lib/nokit_tt.lib"]\n')
    assert chain.main([HL, "--netlist", str(HL_SCHEMATIC), "--signoff", str(signoff), "--runs", str(tmp_path)]) == 1
    assert "names lib/nokit_tt.lib, which is missing" in capsys.readouterr().err


# SIMULATION

def read_rows(path):
    with path.open() as handle:
        return {(row["edge"], row["q"]): row for row in csv.DictReader(handle)}


def coarse_config(tmp_path):
    """The coarser step of the margin search, and only the two ends of a bracket up to no shift."""
    config = config_copy(tmp_path, "margin_high_ns = 1.0", "margin_high_ns = 0.0")
    text = config.read_text().replace("margin_steps = 7", "margin_steps = 0")
    config.write_text(text.replace("max_step_ps = 20", "max_step_ps = 50"))
    return config


# Listed miss (signoff/pending, miss:hold_chain:core_race). The stand-in of design review finding 15
# raced with its core clocked from the pin. The drawn core, with its 1.20 um latch stack, keeps its
# old value at ff with 27 to 39 ps to spare, so this case no longer shows a race.
@pytest.mark.xfail(strict=True, reason="the drawn core does not race at ff; signoff/pending miss:hold_chain:core_race")
def test_core_clocked_from_its_pin_races_at_ff(tmp_path, capsys):
    # The core of the hybrid latch without the two clock inverters, as design review finding 15 found it.
    config = coarse_config(tmp_path)
    runs = tmp_path / "runs"
    assert chain.main([f"{HL}_core", "--netlist", str(HL_SCHEMATIC), "--corners", "ff", "--config", str(config),
                       "--runs", str(runs)]) == 1
    assert "fall: Q2 keeps 1 at ff" in capsys.readouterr().err
    (report,) = runs.iterdir()
    rows = read_rows(report / "results.csv")
    assert float(rows[("fall", "q2")]["deviation_v"]) > 3.0
    assert rows[("fall", "q2")]["passed"] == "0" and rows[("fall", "q1")]["passed"] == "1"
    # the second copy takes D on the same edge, so a third copy still takes it with no shift
    margins = {row["edge"]: row for row in csv.DictReader((report / "margins.csv").open())}
    assert (margins["fall"]["keep_ns"], margins["fall"]["take_ns"]) == ("-0.5", "0")
    assert (margins["rise"]["keep_ns"], margins["rise"]["take_ns"]) == ("0", "")


def test_slow_window_races_at_ff(tmp_path, capsys):
    # Deliberate test bug on a copy of the schematic netlist: the NOR device that closes the window
    # drawn long and narrow, so the second copy's window is still open when the first copy's Q moves.
    old = "XMN_WC clk_d window_2 VSS VSS sg13_hv_nmos w=0.45u l=0.45u"
    text = HL_SCHEMATIC.read_text()
    assert text.count(old) == 1
    netlist = tmp_path / f"{HL}.spice"
    netlist.write_text(text.replace(old, "XMN_WC clk_d window_2 VSS VSS sg13_hv_nmos w=0.30u l=3.00u"))
    runs = tmp_path / "runs"
    assert chain.main([HL, "--netlist", str(netlist), "--corners", "ff", "--config", str(coarse_config(tmp_path)),
                       "--runs", str(runs)]) == 1
    error = capsys.readouterr().err
    assert "rise: Q2 keeps 0 at ff" in error and "fall: Q2 keeps 1 at ff" in error
    (report,) = runs.iterdir()
    rows = read_rows(report / "results.csv")
    for edge in ("rise", "fall"):
        assert float(rows[(edge, "q2")]["deviation_v"]) > 3.0
        assert rows[(edge, "q2")]["passed"] == "0" and rows[(edge, "q1")]["passed"] == "1"


def test_library_cell_holds_at_ff(tmp_path, capsys):
    runs = tmp_path / "runs"
    assert chain.main([HL, "--netlist", str(HL_SCHEMATIC), "--corners", "ff", "--no-margin", "--runs", str(runs)]) == 0
    (report,) = runs.iterdir()
    assert report.name.startswith(f"chain_{HL}_")
    assert sorted(path.name for path in report.iterdir()) == ["config.toml", "results.csv", "summary.md"]
    rows = read_rows(report / "results.csv")
    assert len(rows) == 8 and all(row["passed"] == "1" for row in rows.values())
    assert rows[("fall", "q2")]["crossing_ps"] == "" and float(rows[("fall", "q1")]["crossing_ps"]) > 0
    assert "| fall: Q2 keeps 1 |" in capsys.readouterr().out


# SECOND SIMULATION
# The crossings of the extracted cell at tt against the characteriser's own CLK to Q tables at the
# largest clock slew, interpolated in load: Q of the first copy carries 2 fF and the D pin of the
# second, Q of the second 2 fF alone. Rise and fall differ by about 15 %, so 5 % tells them apart.

def liberty_delay_ps(edge, load_pf):
    found = verilog.find_cell(verilog.read_library(TT_LIBERTY), HL)
    arc, where = verilog._arc(verilog._pin(found, "Q"), "CLK", "rising_edge")
    table = verilog._only(arc.get_groups(f"cell_{edge}"), where)
    slews, loads = ([float(value) for item in table[index] for value in verilog._text(item).split(",")]
                    for index in ("index_1", "index_2"))
    values = [float(value) for item in table["values"] for value in verilog._text(item).split(",")]
    row = values[len(loads) * slews.index(max(slews)):][:len(loads)]
    upper = next(index for index, load in enumerate(loads) if load >= load_pf)
    share = (load_pf - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
    return 1000 * (row[upper - 1] + share * (row[upper] - row[upper - 1]))


def test_crossings_match_the_liberty_at_tt(tmp_path, netlists):
    config = config_copy(tmp_path, "[hold_chain.corner.ff]",
                         '[hold_chain.corner.tt]\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n\n[hold_chain.corner.ff]')
    runs = tmp_path / "runs"
    assert chain.main([HL, "--netlist", str(netlists["extracted"] / f"{HL}.spice"), "--corners", "tt",
                       "--no-margin", "--config", str(config), "--runs", str(runs)]) == 0
    (report,) = runs.iterdir()
    rows = read_rows(report / "results.csv")
    pin_pf = float(verilog._attribute(verilog._pin(verilog.find_cell(verilog.read_library(TT_LIBERTY), HL), "D"),
                                      "capacitance", "D"))
    for (edge, copy), liberty_edge, load_pf in ((("rise", "q1"), "rise", 0.002 + pin_pf),
                                                 (("fall", "q1"), "fall", 0.002 + pin_pf),
                                                 (("rise_next", "q2"), "rise", 0.002),
                                                 (("fall_next", "q2"), "fall", 0.002)):
        expected = liberty_delay_ps(liberty_edge, load_pf)
        assert float(rows[(edge, copy)]["crossing_ps"]) == pytest.approx(expected, rel=0.05), (edge, copy)
