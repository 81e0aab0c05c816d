import re
import tomllib
from pathlib import Path

import pytest

from otrank import reset, spice

ROOT = Path(__file__).resolve().parent.parent
SA = "ot_hv_dfrbp_sa_1"
TG = "ot_hv_dfrbp_tg_1"
HL = "ot_hv_dfrbp_hl_1"
SA_SCHEMATIC = ROOT / "netlist" / f"{SA}.spice"
HL_SCHEMATIC = ROOT / "netlist" / f"{HL}.spice"
TG_EXTRACTED = ROOT / "build" / "extracted" / f"{TG}.spice"
TT_LIBERTY = ROOT / "lib" / "ot_hv_tt_3p30V_25C.lib"
HAND_LIBERTY = Path(__file__).resolve().parent / "cases" / "reset" / "hand.lib"
VDD = 3.3
FIGURES = reset.CELLS[SA]
HL_FIGURES = reset.CELLS[HL]


@pytest.fixture(autouse=True, scope="module")
def tg_as_sense_amplifier():
    """ot_hv_dfrbp_tg_1 has a Liberty and an extracted netlist, so it stands in for the
    sense-amplifier cell with that cell's cases."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(reset.CELLS, TG, FIGURES)
        yield


def timing(**changes):
    values = {"recovery_ns": -0.063, "removal_ns": 0.127, "setup_rise_ns": -0.019, "setup_fall_ns": 0.012,
              "clock_slew_ns": 2.0} | changes
    return reset.Timing(**values)


def hl_timing(**changes):
    """The hand netlist of ot_hv_dfrbp_hl_1 at tt, from a characterisation of a flat copy of it."""
    values = {"recovery_ns": 0.047, "removal_ns": -0.030, "setup_rise_ns": -0.182, "setup_fall_ns": -0.168,
              "clock_slew_ns": 2.0, "reset_pulse_ns": 0.265} | changes
    return reset.Timing(**values)


def case(name, timing_=None, figures=FIGURES):
    return next(found for found in reset.cases(timing_ or timing(), VDD, figures) if found.name == name)


def clean_values(cases, either=1):
    """Measures of every case with Q and Q_N on their rails and 2 nA from the supply. A stretch
    that takes either rail gets Q at EITHER."""
    values = {}
    for found in cases:
        if found.current:
            values[f"{found.name}_average"] = -2e-9
            continue
        for index, (_, _, q) in enumerate(found.windows()):
            q = either if q is None else q
            for port, level in (("q", q), ("q_n", 1 - q)):
                for kind in ("max", "min"):
                    values[f"{found.name}_{index}_{port}_{kind}"] = level * VDD
    return values


def config_copy(tmp_path, old, new):
    text = reset.CONFIG.read_text()
    assert old in text, old
    path = tmp_path / "otrank.toml"
    path.write_text(text.replace(old, new))
    return path


def tg_config(tmp_path):
    """The configuration with the reset bench and its rows on ot_hv_dfrbp_tg_1, which has a Liberty."""
    text = reset.CONFIG.read_text()
    head, rows = text.split("# RESET OF THE SENSE-AMPLIFIER CELL", 1)
    rows, tail = rows.split("# ROUTED BLOCK", 1)
    rows = rows.replace(f"sample {SA}", f"sample {TG}").replace(f'cell = "{SA}"', f'cell = "{TG}"')
    path = tmp_path / "otrank_tg.toml"
    path.write_text(head + "# RESET OF THE SENSE-AMPLIFIER CELL" + rows + "# ROUTED BLOCK" + tail)
    return path


@pytest.fixture(scope="module")
def kit():
    found = spice.kit_paths()
    spice.check_kit(found)
    return found


# EDGE PLACEMENT
# Hand values: 30 % of the constraint added on the safe side, later for removal and earlier for recovery.

@pytest.mark.parametrize("constraint, offset", [(0.2, 0.26), (-0.1, -0.07), (0.127, 0.1651), (-0.063, -0.0441)])
def test_release_offset(constraint, offset):
    assert reset.release_offset_ns(constraint) == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("removal, release", [(0.2, 6.26), (-0.1, 5.93)])
def test_removal_release_follows_the_clock(removal, release):
    assert reset.removal_release_ns(timing(removal_ns=removal)) == pytest.approx(release, abs=1e-9)
    wave = case("removal_deviation", timing(removal_ns=removal)).inputs["RESET_B"]
    (start, low), (stop, high) = wave.points[1:]
    assert (low, high) == (0, VDD) and (start + stop) / 2 == pytest.approx(release, abs=1e-9)


@pytest.mark.parametrize("recovery, release", [(0.2, 5.74), (-0.063, 6.0441)])
def test_recovery_release_precedes_the_clock(recovery, release):
    assert reset.recovery_release_ns(timing(recovery_ns=recovery)) == pytest.approx(release, abs=1e-9)
    wave = case("recovery_deviation", timing(recovery_ns=recovery)).inputs["RESET_B"]
    assert sum(point[0] for point in wave.points[1:]) / 2 == pytest.approx(release, abs=1e-9)


def test_setup_edges_and_the_slow_clock():
    found = case("setup_rise_deviation", timing(setup_rise_ns=0.25, clock_slew_ns=1.5))
    d = found.inputs["D"].points
    assert d[1][1] == 0 and d[2][1] == VDD and (d[1][0] + d[2][0]) / 2 == pytest.approx(reset.SLOW_CLOCK_NS - 0.25)
    start, stop = found.inputs["CLK"].points[-2][0], found.inputs["CLK"].points[-1][0]
    assert stop - start == pytest.approx(1.5 / 0.6) and (start + stop) / 2 == pytest.approx(reset.SLOW_CLOCK_NS)
    falling = case("setup_fall_deviation", timing(setup_fall_ns=-0.1)).inputs["D"].points
    assert falling[1][1] == VDD and (falling[1][0] + falling[2][0]) / 2 == pytest.approx(reset.SLOW_CLOCK_NS + 0.1)


@pytest.mark.parametrize("changes", [{"removal_ns": 12.0}, {"recovery_ns": 7.0}, {"setup_rise_ns": 9.0}])
def test_edges_outside_the_bench_fail(changes):
    with pytest.raises(reset.ResetError, match="outside the bench"):
        reset.cases(timing(**changes), VDD, FIGURES)


def test_windows_open_a_settling_time_only_where_q_moves():
    windows = case("reset_clk_high_deviation").windows()
    half = 0.1 / 0.6 / 2
    expected = [(3.0, 6 - half, 0), (9.0, 12 - half, 1), (15.0, 27 - half, 0), (30.0, 50.0, 1)]
    assert windows == [pytest.approx(window) for window in expected]
    # the release at 17 ns and the clock fall at 22 ns lie inside the third window
    assert case("removal_deviation").windows() == [pytest.approx((3.0, 25 - half, 0)), pytest.approx((28.0, 50.0, 1))]


# WINDOW PULSE OF THE HYBRID LATCH
# The least RESET_B pulse starts at half the setup of a rising D after the clock edge.

def falling_and_rising(wave):
    """50 % times of the RESET_B pulse after the release at 2 ns."""
    points = wave.points[3:]
    assert [level for _, level in points] == [VDD, 0, 0, VDD]
    return (points[0][0] + points[1][0]) / 2, (points[2][0] + points[3][0]) / 2


@pytest.mark.parametrize("setup, pulse, start, stop", [(-0.2, 0.3, 6.1, 6.4), (-0.5, 0.25, 6.25, 6.5)])
def test_window_pulse_follows_the_setup(setup, pulse, start, stop):
    found = hl_timing(setup_rise_ns=setup, reset_pulse_ns=pulse)
    assert reset.window_pulse_ns(found) == pytest.approx((start, stop), abs=1e-9)
    assert falling_and_rising(case(reset.WINDOW, found, HL_FIGURES).inputs["RESET_B"]) == \
        pytest.approx((start, stop), abs=1e-9)


def test_window_stretch_takes_either_rail_from_the_clock_edge():
    half = 0.1 / 0.6 / 2
    windows = case(reset.WINDOW, hl_timing(), HL_FIGURES).windows()
    assert windows == [pytest.approx((3.0, 6 - half, 0)), (pytest.approx(9.0), pytest.approx(25 - half), None),
                       pytest.approx((28.0, 50.0, 1))]


@pytest.mark.parametrize("setup, pulse, inside", [
    (-0.0002, 0.3, True),        # starts 0.1 ps after the clock edge
    (0.0002, 0.3, False),        # starts 0.1 ps ahead of it
    (-0.2, 1.3999, True),        # released 0.1 ps ahead of the half settling time
    (-0.2, 1.4001, False),
])
def test_window_pulse_outside_the_bench_fails(setup, pulse, inside):
    found = hl_timing(setup_rise_ns=setup, reset_pulse_ns=pulse)
    if inside:
        assert case(reset.WINDOW, found, HL_FIGURES)
    else:
        with pytest.raises(reset.ResetError, match="window pulse from .* lies outside the bench"):
            reset.cases(found, VDD, HL_FIGURES)


def test_window_case_without_the_pulse_width_fails():
    with pytest.raises(reset.ResetError, match="needs the least RESET_B pulse"):
        reset.cases(hl_timing(reset_pulse_ns=None), VDD, HL_FIGURES)
    assert [found.name for found in reset.cases(timing(), VDD, FIGURES)] == list(FIGURES)


def test_cases_of_each_cell():
    assert [found.name for found in reset.cases(hl_timing(), VDD, HL_FIGURES)] == list(HL_FIGURES)
    assert not any(found.current for found in reset.cases(hl_timing(), VDD, HL_FIGURES))
    with pytest.raises(reset.ResetError, match="no case removal_share"):
        reset.cases(timing(), VDD, ("removal_share",))
    with pytest.raises(reset.ResetError, match="no reset bench for ot_hv_dfrbp_nokit_1"):
        reset.figures_of("ot_hv_dfrbp_nokit_1")


# LIBERTY

@pytest.mark.parametrize("cell, expected", [
    ("ot_hv_dfrbp_case_1", reset.Timing(0.2, -0.1, 0.15, -0.05, 1.5)),       # largest slew not last in the index
    ("ot_hv_dfrbp_case_2", reset.Timing(-0.063, 0.127, -0.02, 0.04, 1.2)),
])
def test_timing_of_a_hand_liberty(cell, expected):
    assert reset.read_timing(HAND_LIBERTY, cell) == expected


@pytest.mark.parametrize("cell, removal_release, recovery_release", [
    ("ot_hv_dfrbp_case_1", 5.93, 5.74),
    ("ot_hv_dfrbp_case_2", 6.1651, 6.0441),
])
def test_releases_from_a_hand_liberty(cell, removal_release, recovery_release):
    found = reset.read_timing(HAND_LIBERTY, cell)
    assert reset.removal_release_ns(found) == pytest.approx(removal_release, abs=1e-9)
    assert reset.recovery_release_ns(found) == pytest.approx(recovery_release, abs=1e-9)


def hand_copy(tmp_path, old, new):
    text = HAND_LIBERTY.read_text()
    assert old in text, old
    path = tmp_path / "hand.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("kind", ["recovery_rising", "removal_rising", "setup_rising", "rising_edge"])
def test_missing_arc_fails(tmp_path, kind):
    path = hand_copy(tmp_path, f"timing_type : {kind};", "timing_type : non_seq_setup_rising;")
    with pytest.raises(reset.ResetError, match=f"no {kind} arc from CLK"):
        reset.read_timing(path, "ot_hv_dfrbp_case_1")


def test_missing_setup_fall_fails(tmp_path):
    path = hand_copy(tmp_path, 'fall_constraint (scalar) {\n          values ("-0.05");\n        }', "")
    with pytest.raises(reset.ResetError, match="no fall_constraint in setup_rising arc"):
        reset.read_timing(path, "ot_hv_dfrbp_case_1")


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.2");', 'values ("0.2x");', "is not a number"),
    ('values ("0.2");', 'values ("0.2, 0.3");', "is not a scalar"),
    ('index_1 ("0.05, 1.5, 0.3");', 'index_1 ("0.05, fast, 0.3");', "is not a number"),
    ('index_1 ("0.05, 1.5, 0.3");', 'index_1 ("-0.05, 0, -0.3");', "largest clock slew"),
])
def test_garbled_entry_fails(tmp_path, old, new, message):
    with pytest.raises(reset.ResetError, match=message):
        reset.read_timing(hand_copy(tmp_path, old, new), "ot_hv_dfrbp_case_1")


@pytest.mark.parametrize("text, message", [
    (None, "Liberty file not found"),
    ("library (nokit) {\n  cell (", "cannot parse Liberty"),
])
def test_missing_or_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "cells.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(reset.ResetError, match=message):
        reset.read_timing(path, "ot_hv_dfrbp_case_1")


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(reset.ResetError, match="no cell ot_hv_dfrbp_nokit_1"):
        reset.read_timing(HAND_LIBERTY, "ot_hv_dfrbp_nokit_1")


@pytest.mark.parametrize("corner, liberty", [("tt", "ot_hv_tt_3p30V_25C.lib"), ("ss", "ot_hv_ss_3p00V_125C.lib"),
                                             ("fs", "ot_hv_tt_3p30V_25C.lib"), ("sf", "ot_hv_tt_3p30V_25C.lib")])
def test_liberty_of_each_corner(corner, liberty):
    assert reset.liberty_of(corner, TG) == ROOT / "lib" / liberty


def test_liberty_of_an_unknown_corner_or_a_missing_file_fails(tmp_path):
    with pytest.raises(reset.ResetError, match="no \\[\\[corner\\]\\] ff"):
        reset.liberty_of("ff", TG)
    broken = config_copy(tmp_path, '"lib/ot_hv_tt_3p30V_25C.lib"', '"lib/nokit.lib"')
    with pytest.raises(reset.ResetError, match="names lib/nokit.lib, which is missing"):
        reset.liberty_of("fs", TG, broken)
    with pytest.raises(reset.ResetError, match="0 Liberty files of corner tt hold ot_hv_dfrbp_nokit_1"):
        reset.liberty_of("tt", "ot_hv_dfrbp_nokit_1")


PULSE = """    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.265");
        }
      }"""


def pulse_copy(tmp_path, old=None, new=None):
    """hand.lib with a least RESET_B pulse on ot_hv_dfrbp_case_1, changed from OLD to NEW."""
    text = HAND_LIBERTY.read_text().replace("    pin (RESET_B) {\n      direction : input;", PULSE, 1)
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "pulse.lib"
    path.write_text(text)
    return path


def test_pulse_width_of_a_hand_liberty(tmp_path):
    path = pulse_copy(tmp_path)
    assert reset.read_timing(path, "ot_hv_dfrbp_case_1", window=True) == \
        reset.Timing(0.2, -0.1, 0.15, -0.05, 1.5, 0.265)
    assert reset.read_timing(path, "ot_hv_dfrbp_case_1").reset_pulse_ns is None


def test_missing_pulse_width_fails(tmp_path):
    with pytest.raises(reset.ResetError, match="no min_pulse_width arc from RESET_B on pin RESET_B"):
        reset.read_timing(HAND_LIBERTY, "ot_hv_dfrbp_case_1", window=True)
    assert reset.read_timing(HAND_LIBERTY, "ot_hv_dfrbp_case_1").reset_pulse_ns is None
    path = pulse_copy(tmp_path, "fall_constraint (scalar) {\n          values (\"0.265\");\n        }", "")
    with pytest.raises(reset.ResetError, match="no fall_constraint in min_pulse_width arc"):
        reset.read_timing(path, "ot_hv_dfrbp_case_1", window=True)


@pytest.mark.parametrize("value, message", [
    ("0", "least RESET_B pulse is 0.0 ns"),
    ("-0.1", "least RESET_B pulse is -0.1 ns"),
    ("0.265ns", "is not a number"),
])
def test_garbled_pulse_width_fails(tmp_path, value, message):
    path = pulse_copy(tmp_path, 'values ("0.265");', f'values ("{value}");')
    with pytest.raises(reset.ResetError, match=message):
        reset.read_timing(path, "ot_hv_dfrbp_case_1", window=True)


# JUDGE

def test_clean_values_give_zero_deviation_and_the_current():
    cases = reset.cases(timing(), VDD, FIGURES)
    found, rows = reset.figures(clean_values(cases), cases, VDD)
    assert list(found) == list(FIGURES)
    assert all(found[name] == 0 for name in FIGURES if name.endswith("deviation"))
    assert found["reset_current_clk_low_na"] == pytest.approx(2.0)
    assert len(rows) == sum(len(found.windows()) for found in cases if not found.current)


@pytest.mark.parametrize("share, met", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("port, q_level, kind, sign", [
    ("q", 0, "max", 1),
    ("q", 1, "min", -1),
    ("q_n", 0, "min", -1),
    ("q_n", 1, "max", 1),
    ("q", 0, "min", -1),        # below ground
])
def test_deviation_against_the_signoff_row(share, met, port, q_level, kind, sign):
    cases = reset.cases(timing(), VDD, FIGURES)
    values = clean_values(cases)
    target = next(found for found in cases if found.name == "reset_clk_high_deviation")
    index = next(index for index, window in enumerate(target.windows()) if window[2] == q_level)
    rail = (q_level if port == "q" else 1 - q_level) * VDD
    values[f"reset_clk_high_deviation_{index}_{port}_{kind}"] = rail + sign * share * VDD
    found, _ = reset.figures(values, cases, VDD)
    assert found["reset_clk_high_deviation"] == pytest.approx(share)
    _, rows = reset.limits(SA)
    verdicts = {row.figure: passed for row, _, passed in reset.verdicts(found, rows)}
    assert verdicts["reset_sa.reset_clk_high_deviation"] is met
    assert all(passed for figure, passed in verdicts.items() if figure != "reset_sa.reset_clk_high_deviation")


@pytest.mark.parametrize("q_share, qn_share", [(0.05, 0.02), (0.02, 0.05)])
def test_worst_of_q_and_q_n_is_the_figure(q_share, qn_share):
    cases = reset.cases(timing(), VDD, FIGURES)
    values = clean_values(cases)
    values["removal_deviation_0_q_max"] = q_share * VDD          # Q at 0 in the first stretch
    values["removal_deviation_1_q_n_max"] = qn_share * VDD       # Q_N at 0 in the second
    found, rows = reset.figures(values, cases, VDD)
    assert found["removal_deviation"] == pytest.approx(0.05)
    removal = [row for row in rows if row[0] == "removal_deviation"]
    assert [row[5] for row in removal] == pytest.approx([q_share, 0]) and \
        [row[6] for row in removal] == pytest.approx([0, qn_share])


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_worst_stretch_is_the_figure(first, second):
    cases = reset.cases(timing(), VDD, FIGURES)
    values = clean_values(cases)
    values["reset_clk_high_deviation_2_q_max"] = first * VDD
    values["reset_clk_high_deviation_3_q_min"] = VDD - second * VDD
    assert reset.figures(values, cases, VDD)[0]["reset_clk_high_deviation"] == pytest.approx(0.07)


@pytest.mark.parametrize("value", [None, float("nan")])
def test_missing_or_empty_measure_fails(value):
    cases = reset.cases(timing(), VDD, FIGURES)
    values = clean_values(cases)
    if value is None:
        del values["setup_fall_deviation_1_q_n_min"]
    else:
        values["reset_current_clk_high_na_average"] = value
    with pytest.raises(reset.ResetError, match="setup_fall_deviation_1_q_n_min|reset_current_clk_high_na_average"):
        reset.figures(values, cases, VDD)


# Either rail, with Q_N the other: the window stretch of the hybrid latch is stretch 1.

def window_figure(q=None, q_n=None, either=1):
    """The window figure and its stretch row with Q and Q_N of the either-rail stretch at the
    (max, min) given."""
    cases = reset.cases(hl_timing(), VDD, HL_FIGURES)
    values = clean_values(cases, either)
    for port, extremes in (("q", q), ("q_n", q_n)):
        if extremes is not None:
            values[f"{reset.WINDOW}_1_{port}_max"], values[f"{reset.WINDOW}_1_{port}_min"] = extremes
    found, rows = reset.figures(values, cases, VDD)
    (row,) = [row for row in rows if row[0] == reset.WINDOW and row[1] == 1]
    return found[reset.WINDOW], row


@pytest.mark.parametrize("rail", [0, 1])
def test_either_rail_with_its_complement_passes(rail):
    figure, row = window_figure(either=rail)
    assert figure == 0 and row[4] == rail and row[7] is True


@pytest.mark.parametrize("share, met", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("rail, port", [(0, "q"), (0, "q_n"), (1, "q"), (1, "q_n")])
def test_either_rail_against_the_signoff_row(share, met, rail, port):
    level = rail if port == "q" else 1 - rail
    off = (level + (share if level == 0 else -share)) * VDD
    figure, row = window_figure(**{port: (max(off, level * VDD), min(off, level * VDD))}, either=rail)
    assert figure == pytest.approx(share) and row[4] == rail
    _, rows = reset.limits(HL)
    found = {name: 0.0 for name in HL_FIGURES} | {reset.WINDOW: figure}
    verdict = {row.figure: passed for row, _, passed in reset.verdicts(found, rows)}
    assert verdict[f"reset_hl.{reset.WINDOW}"] is met


@pytest.mark.parametrize("q, q_n, least", [
    ((VDD / 2, VDD / 2), (0, 0), 0.5),                 # Q between the rails
    ((VDD, VDD / 2), (VDD / 2, VDD / 2), 0.5),         # Q_N between the rails
    ((VDD, VDD), (VDD, VDD), 1.0),                     # Q equal to Q_N, high
    ((0, 0), (0, 0), 1.0),                             # Q equal to Q_N, low
    ((VDD, 0), (VDD, 0), 1.0),                         # both outputs change rail inside the stretch
])
def test_level_between_the_rails_or_no_complement_fails(q, q_n, least):
    figure, _ = window_figure(q, q_n)
    assert figure == pytest.approx(least)
    _, rows = reset.limits(HL)
    assert figure > rows[reset.WINDOW].high


@pytest.mark.parametrize("q, q_n, rail", [
    ((VDD, 0.97 * VDD), (0.05 * VDD, 0), 1),           # nearer VDD
    ((0.03 * VDD, 0), (VDD, 0.95 * VDD), 0),           # nearer VSS
])
def test_nearer_rail_is_taken(q, q_n, rail):
    figure, row = window_figure(q, q_n, either=1 - rail)
    assert figure == pytest.approx(0.05) and row[4] == rail
    assert (row[5], row[6]) == (pytest.approx(0.03), pytest.approx(0.05))


def test_either_rail_rows_in_the_stretch_table():
    _, row = window_figure(either=0)
    table = reset.stretch_table([row]).splitlines()
    assert table[0].endswith(",q_expected,q_deviation,q_n_deviation,either_rail")
    assert table[1] == f"{reset.WINDOW},1,9.0000,24.9167,0,0.00000,0.00000,1"


# LIMITS

def test_rows_of_the_configuration():
    name, rows = reset.limits(SA)
    table = tomllib.loads(reset.CONFIG.read_text())
    written = {row["figure"]: row for row in table["spec"] if row["figure"].startswith(f"{name}.")}
    assert name == "reset_sa" and set(rows) == set(FIGURES)
    for figure, row in rows.items():
        assert (row.low, row.high) == (None, written[row.figure]["max"])
        assert written[row.figure]["cell"] == SA


@pytest.mark.parametrize("share, met", [(1.0, True), (1.00001, False), (float("nan"), False)])
def test_current_against_its_row(share, met):
    _, rows = reset.limits(SA)
    limit = rows["reset_current_clk_low_na"].high
    found = {name: 0.0 for name in FIGURES} | {"reset_current_clk_low_na": share * limit}
    verdict = {row.figure: passed for row, _, passed in reset.verdicts(found, rows)}
    assert verdict["reset_sa.reset_current_clk_low_na"] is met


def test_missing_row_fails(tmp_path):
    broken = config_copy(tmp_path, 'figure = "reset_sa.reset_current_clk_low_na"',
                         'figure = "mc_tg_ee16.reset_current_clk_low_na"')
    with pytest.raises(reset.ResetError, match="has no row for reset_current_clk_low_na"):
        reset.limits(SA, broken)


def test_row_for_a_figure_not_printed_fails(tmp_path):
    broken = config_copy(tmp_path, 'figure = "reset_sa.removal_deviation"', 'figure = "reset_sa.removal_share"')
    with pytest.raises(reset.ResetError, match="rows for figures it does not print: removal_share"):
        reset.limits(SA, broken)


def test_row_without_a_limit_fails(tmp_path):
    broken = config_copy(tmp_path, 'figure = "reset_sa.recovery_deviation"\nmax = 0.1',
                         'figure = "reset_sa.recovery_deviation"')
    with pytest.raises(reset.ResetError, match="row sa_reset_recovery has no numeric min or max"):
        reset.limits(SA, broken)


def test_missing_bench_fails(tmp_path):
    broken = config_copy(tmp_path, f"python3 -m otrank.reset sample {SA}", f"python3 -m otrank.reset sample {TG}")
    with pytest.raises(reset.ResetError, match="0 benches run"):
        reset.limits(SA, broken)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(reset.ResetError, match="cannot read"):
        reset.limits(SA, tmp_path / "nokit.toml")


def test_rows_of_the_hybrid_latch():
    name, rows = reset.limits(HL)
    table = tomllib.loads(reset.CONFIG.read_text())
    written = {row["figure"]: row for row in table["spec"] if row["figure"].startswith(f"{name}.")}
    assert name == "reset_hl" and list(rows) == list(HL_FIGURES)
    assert not any(figure.startswith("reset_current") for figure in rows)
    for row in rows.values():
        assert (row.low, row.high, row.unit) == (None, 0.1, "VDD")
        assert written[row.figure]["cell"] == HL and row.name.startswith("hl_")


def test_hybrid_latch_without_its_window_row_fails(tmp_path):
    broken = config_copy(tmp_path, 'figure = "reset_hl.window_pulse_deviation"',
                         'figure = "mc_tg_ee16.window_pulse_deviation"')
    with pytest.raises(reset.ResetError, match="has no row for window_pulse_deviation"):
        reset.limits(HL, broken)


def test_cell_without_a_bench_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(reset.ResetError, match="no reset bench for ot_hv_dfrbp_nokit_1"):
        reset.limits("ot_hv_dfrbp_nokit_1")
    signoff_environment(monkeypatch, tmp_path, tmp_path / "header.spice", HL_SCHEMATIC)
    assert reset.main(["sample", "ot_hv_dfrbp_nokit_1"]) == 1
    assert "no reset bench for ot_hv_dfrbp_nokit_1" in capsys.readouterr().err


# CORNERS

def test_own_corners_take_the_tt_supply_and_temperature():
    assert reset.own_corner("fs") == reset.Corner("fs", "fs", 3.3, 25.0, "tt")
    assert reset.own_corner("sf") == reset.Corner("sf", "sf", 3.3, 25.0, "tt")
    assert reset.own_corner("ss") == reset.Corner("ss", "ss", 3.0, 125.0, "ss")
    with pytest.raises(reset.ResetError, match="no corner ff"):
        reset.own_corner("ff")


def test_kit_sections_of_the_own_corners(kit, tmp_path):
    for name in ("fs", "sf"):
        header = reset.write_header(reset.own_corner(name), kit, tmp_path / name)
        assert f"cornerMOShv.lib' mos_{name}" in header.read_text()
    models = tmp_path / "nokit" / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    models.parent.mkdir(parents=True)
    models.write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    with pytest.raises(reset.ResetError, match="no section mos_fs"):
        reset.write_header(reset.own_corner("fs"), spice.Kit(tmp_path / "nokit"), tmp_path / "header")


# SIGNOFF FORM

def signoff_environment(monkeypatch, tmp_path, header, netlist, **changes):
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
              "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25"} | changes
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def hand_header(tmp_path, kit, process="tt", vdd=3.3, temp=25):
    path = tmp_path / f"header_{process}.spice"
    path.write_text(f"* {process}\n.lib {kit.models} mos_{process}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_HEADER": "/nowhere/header.spice"}, "no header /nowhere/header.spice"),
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_NETLIST": "/nowhere/cells.spice"}, "no netlist /nowhere/cells.spice"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD 'high' is not a number"),
    ({"SIGNOFF_CORNER": "ff"}, "no \\[\\[corner\\]\\] ff"),
])
def test_signoff_form_with_a_broken_environment_fails(monkeypatch, tmp_path, kit, capsys, changes, message):
    signoff_environment(monkeypatch, tmp_path, hand_header(tmp_path, kit), TG_EXTRACTED, **changes)
    assert reset.main(["sample", TG]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_signoff_form_without_the_cell_in_its_liberty_fails(monkeypatch, tmp_path, kit, capsys):
    signoff_environment(monkeypatch, tmp_path, hand_header(tmp_path, kit), SA_SCHEMATIC)
    config = config_copy(tmp_path, '"lib/ot_hv_tt_3p30V_25C.lib"', f'"{HAND_LIBERTY}"')
    assert reset.main(["sample", SA, "--config", str(config)]) == 1
    assert "Liberty files of corner tt hold ot_hv_dfrbp_sa_1, expected one" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(monkeypatch, tmp_path, kit, capsys):
    signoff_environment(monkeypatch, tmp_path, hand_header(tmp_path, kit), SA_SCHEMATIC)
    assert reset.main(["sample", TG]) == 1
    assert f"has no .subckt {TG}" in capsys.readouterr().err


# SIMULATION
# The static current runs on the hand-written netlist of ot_hv_dfrbp_sa_1, and the cases new to
# the hybrid latch on its hand-written netlist; every other case that needs a Liberty runs on the
# extracted ot_hv_dfrbp_tg_1.

def currents(netlist, kit, folder, extra=()):
    found, _, result = reset.run(SA, "tt", hand_header(folder, kit), netlist, VDD, None, folder / "run", kit,
                                 extra=extra)
    return found, result.values


def without_reset_clock(tmp_path):
    """The netlist of design review row S1: MN_RESET_R with its source on VSS and no MN_RESET_CLK."""
    text = SA_SCHEMATIC.read_text()
    flags = re.MULTILINE | re.IGNORECASE
    clock = re.search(r"^XMN_RESET_CLK\s+(\S+)\s+\S+\s+(\S+)\s.*$", text, flags)
    assert clock, "no MN_RESET_CLK"
    text = text.replace(clock.group(0), "", 1)
    reset_r = re.search(rf"^(XMN_RESET_R\s+\S+\s+\S+\s+){re.escape(clock.group(1))}\s", text, flags)
    assert reset_r, "MN_RESET_R does not end on MN_RESET_CLK"
    text = text.replace(reset_r.group(0), f"{reset_r.group(1)}{clock.group(2)} ", 1)
    path = tmp_path / "sa_s1.spice"
    path.write_text(text)
    return path


def test_reset_current_of_the_sense_amplifier_cell(kit, tmp_path):
    found, _ = currents(SA_SCHEMATIC, kit, tmp_path)
    _, rows = reset.limits(SA)
    for figure in ("reset_current_clk_low_na", "reset_current_clk_high_na"):
        assert 0 < found[figure] <= rows[figure].high, (figure, found[figure])


def test_reset_path_without_its_clock_device_fails(kit, tmp_path):
    """About 100 uA of precharge PMOS current with CLK low. The same current is read a second time
    from a lone copy of MP_PRE_R at the r_b voltage of the transient."""
    node = "xreset_current_clk_low_na.x1.r_b"
    found, values = currents(without_reset_clock(tmp_path), kit, tmp_path,
                             [f".meas tran r_b_volts find v({node}) at=45n"])
    _, rows = reset.limits(SA)
    verdict = {row.figure: passed for row, _, passed in reset.verdicts(found | {
        name: 0.0 for name in FIGURES if name not in found}, rows)}
    assert verdict["reset_sa.reset_current_clk_low_na"] is False
    assert verdict["reset_sa.reset_current_clk_high_na"] is True
    assert 50e3 < found["reset_current_clk_low_na"] < 200e3

    precharge = re.search(r"^XMP_PRE_R\s+.*$", SA_SCHEMATIC.read_text(), re.MULTILINE).group(0)
    width, length = re.search(r"\bw=(\S+)", precharge).group(1), re.search(r"\bl=(\S+)", precharge).group(1)
    deck = "\n".join([
        "* lone precharge PMOS at the r_b voltage of the transient",
        hand_header(tmp_path, kit).read_text(),
        f"vdd vdd 0 {VDD}", f"vrb rb 0 {values['r_b_volts']:.6g}",
        f"xmp rb 0 vdd vdd sg13_hv_pmos w={width} l={length} ng=1 m=1",
        ".control", "op", "print -i(vdd)", ".endc", ".end", ""])
    lone = spice.run_deck(tmp_path / "lone", deck, kit, name="lone").values["-i(vdd)"] * 1e9
    assert found["reset_current_clk_low_na"] == pytest.approx(lone, rel=0.05)


def test_reset_of_the_output_latch_alone_fails(kit, tmp_path):
    """Design review finding 1: with the stage reset devices removed, Q stays 1 through a reset
    while CLK is high."""
    text = SA_SCHEMATIC.read_text()
    cut = re.sub(r"^XM(P_RESET_S|N_RESET_R|N_RESET_CLK)\s.*$", "", text, flags=re.MULTILINE | re.IGNORECASE)
    assert text.count("\n") == cut.count("\n") and len(cut) < len(text) - 150
    path = tmp_path / "sa_latch_reset.spice"
    path.write_text(cut)
    found, _, _ = reset.run(SA, "tt", hand_header(tmp_path, kit), path, VDD, timing(), tmp_path / "run", kit,
                            names={"reset_clk_high_deviation"})
    assert found["reset_clk_high_deviation"] > 0.9


def test_hybrid_latch_window_pulse(kit, tmp_path):
    """The least RESET_B pulse reaches the schematic netlist where the timing places it, and Q
    settles at a rail with Q_N the other."""
    half = VDD / 2
    extra = [f".meas tran window_clock when v({reset.WINDOW}_clk)={half} rise=1",
             f".meas tran window_start when v({reset.WINDOW}_reset_b)={half} fall=1",
             f".meas tran window_stop when v({reset.WINDOW}_reset_b)={half} rise=2"]
    names = {reset.WINDOW}
    found, rows, result = reset.run(HL, "tt", hand_header(tmp_path, kit), HL_SCHEMATIC, VDD, hl_timing(),
                                    tmp_path / "run", kit, names=names, extra=extra)
    assert set(found) == names and found[reset.WINDOW] < 0.1, found
    assert [row[7] for row in rows if row[0] == reset.WINDOW] == [False, True, False]
    values = result.values
    assert (values["window_start"] - values["window_clock"]) * 1e12 == pytest.approx(91, abs=1)
    assert (values["window_stop"] - values["window_start"]) * 1e12 == pytest.approx(265, abs=1)


@pytest.fixture(scope="module")
def tg_tt(kit, tmp_path_factory):
    """Every case on the extracted ot_hv_dfrbp_tg_1 at tt, with the 50 % times of the edges near the
    clock and the slew of the slow clock read from the waveforms."""
    folder = tmp_path_factory.mktemp("tg_tt")
    half = VDD / 2
    extra = [
        f".meas tran removal_clock when v(removal_deviation_clk)={half} rise=1",
        f".meas tran removal_release when v(removal_deviation_reset_b)={half} rise=1",
        f".meas tran recovery_clock when v(recovery_deviation_clk)={half} rise=1",
        f".meas tran recovery_release when v(recovery_deviation_reset_b)={half} rise=1",
        f".meas tran setup_clock when v(setup_rise_deviation_clk)={half} rise=2",
        f".meas tran setup_data when v(setup_rise_deviation_d)={half} rise=1",
        f".meas tran setup_fall_clock when v(setup_fall_deviation_clk)={half} rise=2",
        f".meas tran setup_fall_data when v(setup_fall_deviation_d)={half} fall=1",
        f".meas tran slow_slew trig v(setup_rise_deviation_clk) val={0.2 * VDD} rise=2 "
        f"targ v(setup_rise_deviation_clk) val={0.8 * VDD} rise=2",
    ]
    timing_ = reset.read_timing(TT_LIBERTY, TG)
    found, rows, result = reset.run(TG, "tt", hand_header(folder, kit), TG_EXTRACTED, VDD, timing_, folder / "run",
                                    kit, extra=extra)
    return found, timing_, result.values


def test_tg_meets_every_row_at_tt(tg_tt, tmp_path):
    found, _, _ = tg_tt
    _, rows = reset.limits(TG, tg_config(tmp_path))
    assert all(met for _, _, met in reset.verdicts(found, rows)), found


def test_edges_near_the_clock_against_the_waveform(tg_tt):
    _, timing_, values = tg_tt
    removal, recovery = timing_.removal_ns * 1e3, timing_.recovery_ns * 1e3
    assert (values["removal_release"] - values["removal_clock"]) * 1e12 == pytest.approx(
        removal + 0.3 * abs(removal), abs=1)
    assert (values["recovery_clock"] - values["recovery_release"]) * 1e12 == pytest.approx(
        recovery + 0.3 * abs(recovery), abs=1)
    assert (values["setup_clock"] - values["setup_data"]) * 1e12 == pytest.approx(timing_.setup_rise_ns * 1e3, abs=1)
    assert (values["setup_fall_clock"] - values["setup_fall_data"]) * 1e12 == pytest.approx(
        timing_.setup_fall_ns * 1e3, abs=1)
    assert values["slow_slew"] * 1e9 == pytest.approx(timing_.clock_slew_ns, abs=0.01)


def test_edges_past_the_cell_fail(kit, tmp_path):
    """Constraints far more lenient than ot_hv_dfrbp_tg_1 place every edge case on the wrong side:
    the removal release captures, the recovery release does not, and D comes after the sampling."""
    lenient = timing(recovery_ns=-0.5, removal_ns=-0.5, setup_rise_ns=-1.0, setup_fall_ns=-1.0)
    names = {"removal_deviation", "recovery_deviation", "setup_rise_deviation", "setup_fall_deviation"}
    found, _, _ = reset.run(TG, "tt", hand_header(tmp_path, kit), TG_EXTRACTED, VDD, lenient, tmp_path / "run", kit,
                            names=names)
    assert set(found) == names
    assert all(found[name] > 0.9 for name in names), found


def test_signoff_form_prints_the_figures(tg_tt, kit, monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, hand_header(tmp_path, kit), TG_EXTRACTED)
    assert reset.main(["sample", TG]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == list(FIGURES)
    found, _, _ = tg_tt
    for name, value in found.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-5, abs=1e-9)
    assert (tmp_path / "run" / "stretches.csv").read_text().startswith("case,stretch,")


def test_own_corner_run_misses_a_tightened_row(tmp_path, capsys):
    config = tg_config(tmp_path)
    text = config.read_text()
    tight = text.replace('figure = "reset_sa.reset_current_clk_high_na"\nmax = 100',
                         'figure = "reset_sa.reset_current_clk_high_na"\nmax = 0.001')
    assert tight != text
    config.write_text(tight)
    code = reset.main(["corners", TG, "--corners", "sf", "--config", str(config), "--runs", str(tmp_path / "runs"),
                       "--workers", "1"])
    captured = capsys.readouterr()
    assert code == 1
    assert re.search(r"missed sa_reset_current_clk_high at sf \([0-9.]+ nA\)$", captured.err.strip())
    report = next((tmp_path / "runs").iterdir())
    assert 'note = "no Liberty of its own: tt edges, supply and temperature"' in (report / "config.toml").read_text()
    results = (report / "results.csv").read_text().splitlines()
    assert sum(line.endswith(",0") for line in results[1:]) == 1 and len(results) == 1 + len(FIGURES)
