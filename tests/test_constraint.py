from pathlib import Path

import pytest

from otrank import characterise, constraint, reset, spice, verilog
from tools import crossings

ROOT = Path(__file__).resolve().parent.parent
TG = "ot_hv_dfrbp_tg_1"
TG_EXTRACTED = ROOT / "build" / "extracted" / f"{TG}.spice"
CASES = Path(__file__).parent / "cases" / "constraint"
VDD = 3.3
CLOCK = constraint.CLOCK_NS
SLEWS = (0.05, 0.2, 0.5, 1.0, 2.0)


def table(values):
    if isinstance(values, (int, float)):
        return verilog.ConstraintTable("hand", None, (), values)
    return verilog.ConstraintTable("hand", "related_pin_transition", SLEWS, tuple(values))


# Setup and hold of the extracted ot_hv_dfrbp_tg_1 at tt, hold over the clock slews of the tables,
# from make lib with the clock-slew hold tables.
TG_TT = {("setup", "rise"): -0.0190430, ("setup", "fall"): 0.0117188,
         ("hold", "rise"): (0.0932617, 0.129883, 0.178711, 0.227539, 0.28125),
         ("hold", "fall"): (0.034668, 0.0639648, 0.0981445, 0.132324, 0.168945),
         ("width_high", None): 0.172, ("width_low", None): 0.3, ("recovery", None): 0.2}


def timing(values=None, load_f=4 * 1.484e-15):
    return constraint.Timing({key: table(value) for key, value in (values or TG_TT).items()}, load_f)


# CASES

def test_groups_cover_both_edges_at_each_slow_slew():
    hold = constraint.cases(timing(), "hold_pushout")
    assert sorted((case.edge, case.clock_slew_ns, case.data_slew_ns) for case in hold) == [
        ("fall", 0.5, 0.05), ("fall", 2.0, 0.05), ("rise", 0.5, 0.05), ("rise", 2.0, 0.05)]
    data = constraint.cases(timing(), "data_slew_pushout")
    assert sorted((case.kind, case.edge, case.data_slew_ns) for case in data) == sorted(
        (kind, edge, slew) for kind in ("setup", "hold") for edge in ("rise", "fall") for slew in (0.5, 2.0))
    assert {case.clock_slew_ns for case in data} == {0.05}


# Hand edges: the capture 7 ns ahead of the clock under test and falling 4 ns ahead of it at the
# nominal slews, 11 and 7 ns ahead with a slow edge.
@pytest.mark.parametrize("group, clock_edges", [
    ("nominal_pushout", [7.0, 10.0, CLOCK]), ("hold_pushout", [3.0, 7.0, CLOCK]),
    ("data_slew_pushout", [3.0, 7.0, CLOCK])])
def test_capture_of_setup_and_hold_cases(group, clock_edges):
    found = constraint.cases(timing(), group)
    for case in found:
        for reference in (False, True):
            assert crossings(case.inputs(VDD, reference)["CLK"], VDD / 2) == pytest.approx(clock_edges)
    if group == "nominal_pushout":
        assert sorted((case.kind, case.edge, case.clock_slew_ns, case.data_slew_ns) for case in found) == sorted(
            (kind, edge, 0.05, 0.05) for kind in ("setup", "hold") for edge in ("rise", "fall"))


# A setup of 3.7 ns puts D at 10.115 ns, before the late capture has fallen (10.125 ns with the ramp
# and D's own half ramp); 3.6 ns puts it at 10.22 ns.
@pytest.mark.parametrize("value, inside", [(3.7, False), (3.6, True)])
def test_setup_before_the_late_capture_falls(value, inside):
    values = dict(TG_TT) | {("setup", "fall"): value}
    if inside:
        assert constraint.cases(timing(values), "nominal_pushout")
    else:
        with pytest.raises(constraint.ConstraintError, match="setup_fall_c0p05_d0p05: the Liberty value 3.700 ns"):
            constraint.cases(timing(values), "nominal_pushout")
    # the capture of the slow cases falls at 7 ns, so both lie inside there
    assert constraint.cases(timing(values), "data_slew_pushout")


@pytest.mark.parametrize("clock, value", [(0.5, 0.178711), (2.0, 0.28125)])
def test_hold_is_read_at_the_clock_slew(clock, value):
    (case,) = [case for case in constraint.cases(timing(), "hold_pushout")
               if case.edge == "rise" and case.clock_slew_ns == clock]
    assert case.value_ns == pytest.approx(value)


# Hand values: 5 % of the size on the safe side, and never less than 5 ps.
@pytest.mark.parametrize("value, offset", [(0.2, 0.21), (0.05, 0.055), (0.04, 0.045), (-0.2, -0.19),
                                           (-0.05, -0.045), (0.101, 0.10605), (0.099, 0.104)])
def test_offset_lies_on_the_safe_side(value, offset):
    assert constraint.Case("hold", "rise", 0.5, 0.05, value).offset_ns == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("kind, edge, new, sign", [
    ("hold", "rise", 0, 1), ("hold", "fall", 1, 1), ("setup", "rise", 1, -1), ("setup", "fall", 0, -1)])
def test_d_edges_of_test_and_reference(kind, edge, new, sign):
    case = constraint.Case(kind, edge, 2.0, 0.5, 0.3)
    assert case.new == new
    test, reference = case.inputs(VDD), case.inputs(VDD, reference=True)
    moved = CLOCK + sign * 0.315
    expected = [constraint.DATA_NS, moved] if kind == "hold" else [moved]
    assert crossings(test["D"], VDD / 2) == pytest.approx(expected)
    assert crossings(reference["D"], VDD / 2) == pytest.approx([constraint.DATA_NS])
    assert test["D"].points[0][1] == (1 - new) * VDD and test["D"].points[-1][1] == \
        (new if kind == "setup" else 1 - new) * VDD
    clock = test["CLK"].points
    assert crossings(test["CLK"], VDD / 2) == pytest.approx([constraint.CAPTURE_NS, constraint.CAPTURE_FALL_NS, CLOCK])
    assert clock[-1][0] - clock[-2][0] == pytest.approx(2.0 / 0.6)
    ramp = test["D"].points[-1][0] - test["D"].points[-2][0]
    assert ramp == pytest.approx(0.5 / 0.6)


@pytest.mark.parametrize("key, value", [
    (("hold", "rise"), 6.0), (("setup", "fall"), 6.0), (("hold", "fall"), -5.0), (("width_high", None), 7.0),
    (("width_low", None), 4.95), (("recovery", None), 7.0), (("recovery", None), -7.0)])
def test_value_outside_the_bench_fails(key, value):
    values = dict(TG_TT) | {key: value}
    with pytest.raises(constraint.ConstraintError, match="outside the bench"):
        for group in constraint.GROUPS:
            constraint.cases(timing(values), group)


def test_width_and_recovery_cases():
    widths = constraint.cases(timing(), "width_pushout")
    assert sorted((case.kind, case.edge, case.value_ns) for case in widths) == [
        ("width_high", "fall", 0.172), ("width_high", "rise", 0.172), ("width_low", "fall", 0.3),
        ("width_low", "rise", 0.3)]
    recovery = constraint.cases(timing(), "recovery_pushout")
    assert sorted((case.kind, case.new, case.value_ns) for case in recovery) == [
        ("recovery", 1, 0.2), ("recovery_clocked", 1, 0.2)]


# Hand edges: the pulse under test 5 % longer than the Liberty width, the reference 4 ns long.
@pytest.mark.parametrize("kind, edge, test_edges, reference_edges", [
    ("width_high", "rise", [3.0, 7.0, CLOCK, CLOCK + 0.21], [3.0, 7.0, CLOCK, CLOCK + 4.0]),
    ("width_high", "fall", [3.0, 7.0, CLOCK, CLOCK + 0.21], [3.0, 7.0, CLOCK, CLOCK + 4.0]),
    ("width_low", "rise", [3.0, CLOCK - 0.21, CLOCK], [3.0, CLOCK - 4.0, CLOCK]),
    ("width_low", "fall", [3.0, CLOCK - 0.21, CLOCK], [3.0, CLOCK - 4.0, CLOCK]),
])
def test_clock_of_a_width_case(kind, edge, test_edges, reference_edges):
    case = constraint.Case(kind, edge, 0.05, 0.05, 0.2)
    assert case.new == int(edge == "rise")
    test, reference = case.inputs(VDD), case.inputs(VDD, reference=True)
    assert crossings(test["CLK"], VDD / 2) == pytest.approx(test_edges)
    assert crossings(reference["CLK"], VDD / 2) == pytest.approx(reference_edges)
    # D holds the old level at the first clock and the new one from DATA_NS
    assert crossings(test["D"], VDD / 2) == pytest.approx([constraint.DATA_NS])
    assert test["D"].points[-1][1] == case.new * VDD
    assert crossings(test["RESET_B"], VDD / 2) == pytest.approx([constraint.RELEASE_NS])


# Hand edges: a recovery of -0.1 ns releases RESET_B 95 ps after the clock; the reference 4 ns ahead.
@pytest.mark.parametrize("kind, clock_edges", [
    ("recovery", [CLOCK]), ("recovery_clocked", [3.0, 7.0, CLOCK])])
def test_reset_and_clock_of_a_recovery_case(kind, clock_edges):
    case = constraint.Case(kind, "rise", 0.05, 0.05, -0.1)
    test, reference = case.inputs(VDD), case.inputs(VDD, reference=True)
    assert crossings(test["CLK"], VDD / 2) == pytest.approx(clock_edges)
    assert crossings(reference["CLK"], VDD / 2) == pytest.approx(clock_edges)
    assert crossings(test["RESET_B"], VDD / 2) == pytest.approx([CLOCK + 0.095])
    assert crossings(reference["RESET_B"], VDD / 2) == pytest.approx([CLOCK - 4.0])
    assert test["D"] == 1 and case.new == 1


def test_missing_liberty_value_fails():
    values = {key: value for key, value in TG_TT.items() if key != ("recovery", None)}
    with pytest.raises(constraint.ConstraintError, match="no Liberty value for recovery rise"):
        constraint.cases(timing(values), "recovery_pushout")


def test_unknown_group_fails():
    with pytest.raises(constraint.ConstraintError, match="^no group setup_pushout"):
        constraint.cases(timing(), "setup_pushout")


# LIBERTY

def test_timing_of_a_hand_liberty():
    found = constraint.read_timing(CASES / "hand.lib", TG)
    assert found.load_f == pytest.approx(0.006e-12)
    assert found.tables[("hold", "rise")].at(related_pin_transition=0.5) == pytest.approx(0.3)
    assert found.tables[("hold", "rise")].at(related_pin_transition=1.25) == pytest.approx(0.45)
    assert found.tables[("hold", "fall")].at(related_pin_transition=2.0) == pytest.approx(0.2)
    assert found.tables[("setup", "rise")].at() == pytest.approx(-0.02)
    # high pulse from rise_constraint, low pulse from fall_constraint
    assert found.tables[("width_high", None)].at() == pytest.approx(0.25)
    assert found.tables[("width_low", None)].at() == pytest.approx(0.5)
    assert found.tables[("recovery", None)].at() == pytest.approx(-0.1)


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.1, 0.2, 0.3, 0.4, 0.6");', 'values ("0.1, 0.2, 0.3, 0.4");', "has 4 values, expected 5"),
    ('values ("0.1, 0.2, 0.3, 0.4, 0.6");', 'values ("0.1, 0.2, 0.3, 0.4, O.6");', "'O.6' is not a number"),
    ("variable_1 : related_pin_transition;", "variable_1 : input_net_transition;",
     "template hold_5 has variable input_net_transition"),
    ("variable_1 : related_pin_transition;",
     "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
     "template hold_5 has more than one variable"),
    ('index_1 ("0.05, 0.2, 0.5, 1, 2");\n          values ("0.1,', 'index_1 ("0.05, 0.5, 0.2, 1, 2");\n          values ("0.1,',
     "index_1 does not rise"),
    ("rise_constraint (hold_5)", "rise_constraint (hold_7)", "no template .hold_7. of rise_constraint"),
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "no hold_rising arc from CLK on pin D"),
    ("timing_type : min_pulse_width;", "timing_type : minimum_period;", "no min_pulse_width arc from CLK on pin CLK"),
    ("timing_type : recovery_rising;", "timing_type : removal_rising;", "no recovery_rising arc from CLK on pin RESET"),
    ('values ("-0.1");', 'values ("-0.1, 0.2");', "rise_constraint of recovery_rising arc .* is not a scalar"),
    ('          index_2 (', '          index_3 (', "cell_rise of rising_edge arc from CLK on pin Q has no index_2"),
])
def test_broken_hand_liberty_fails(tmp_path, old, new, message):
    text = (CASES / "hand.lib").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "broken.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(constraint.ConstraintError, match=message):
        constraint.read_timing(path, TG)


@pytest.mark.parametrize("point", [0.04, 2.1])
def test_clock_slew_outside_the_table_fails(point):
    with pytest.raises(verilog.VerilogError, match="lies outside 0.05 to 2 ns"):
        table(TG_TT[("hold", "rise")]).at(related_pin_transition=point)


def test_table_needs_its_variable():
    with pytest.raises(verilog.VerilogError, match="no value given for related_pin_transition"):
        table(TG_TT[("hold", "rise")]).at()


# JUDGE

def wave(points):
    times = [time for time, _ in points]
    return times, [volts for _, volts in points]


@pytest.mark.parametrize("points, new, settled", [
    ([(0, 0), (14.5, 0), (14.6, 3.3), (26, 3.3)], 1, 14.55),
    # a glitch back: the last crossing counts
    ([(0, 0), (14.5, 0), (14.6, 3.3), (15.0, 3.3), (15.1, 0.0), (15.2, 3.3), (26, 3.3)], 1, 15.15),
    ([(0, 3.3), (14.5, 3.3), (14.6, 0), (26, 0)], 0, 14.55),
    # off its rail at the end, or never moved: the end of the run
    ([(0, 0), (14.5, 0), (14.6, 3.3), (20, 3.3), (20.1, 2.9), (26, 2.9)], 1, 26.0),
    ([(0, 0), (26, 0)], 1, 26.0),
])
def test_settle_time(points, new, settled):
    times, volts = wave(points)
    assert constraint.settle_time(times, volts, new, VDD, 13.0) == pytest.approx(settled)


def clean_waves(cases, delays_ns):
    """Q of each copy stepping to the new level DELAY after the clock, the reference at 0.5 ns."""
    waves = {}
    for case, delay in zip(cases, delays_ns):
        for role, at in (("test", CLOCK + delay), ("reference", CLOCK + 0.5)):
            old, new = (1 - case.new) * VDD, case.new * VDD
            waves[f"v({constraint.node(case, role, 'Q')})"] = wave([(0, old), (at - 0.01, old), (at + 0.01, new),
                                                                    (constraint.STOP_NS, new)])
    return waves


@pytest.mark.parametrize("delays, worst", [
    ((0.52, 0.6, 0.5, 0.5), ("hold_fall_c0p5_d0p05", 0.2)),
    ((0.6, 0.52, 0.5, 0.5), ("hold_rise_c0p5_d0p05", 0.2)),
    ((0.5, 0.5, 0.5, 0.56), ("hold_fall_c2_d0p05", 0.12)),
])
def test_worst_case_of_the_group_is_the_figure(delays, worst):
    cases = constraint.cases(timing(), "hold_pushout")
    results = constraint.judge(clean_waves(cases, delays), cases, VDD)
    name, value = constraint.figures(results)["hold_pushout"]
    assert (name, value) == (worst[0], pytest.approx(worst[1]))


@pytest.mark.parametrize("group, delays, worst", [
    ("nominal_pushout", (0.5, 0.56, 0.52, 0.5), ("setup_fall_c0p05_d0p05", 0.12)),
    ("nominal_pushout", (0.5, 0.52, 0.56, 0.5), ("hold_rise_c0p05_d0p05", 0.12)),
    ("width_pushout", (0.5, 0.56, 0.52, 0.5), ("width_high_fall_c0p05_d0p05", 0.12)),
    ("width_pushout", (0.5, 0.52, 0.56, 0.5), ("width_low_rise_c0p05_d0p05", 0.12)),
    ("recovery_pushout", (0.53, 0.51), ("recovery_rise_c0p05_d0p05", 0.06)),
    ("recovery_pushout", (0.51, 0.53), ("recovery_clocked_rise_c0p05_d0p05", 0.06)),
])
def test_worst_width_and_recovery_case(group, delays, worst):
    cases = constraint.cases(timing(), group)
    results = constraint.judge(clean_waves(cases, delays), cases, VDD)
    name, value = constraint.figures(results)[group]
    assert (name, value) == (worst[0], pytest.approx(worst[1]))


@pytest.mark.parametrize("pushout, met", [(0.099, True), (0.101, False)])
def test_push_out_against_the_signoff_row(pushout, met):
    cases = constraint.cases(timing(), "hold_pushout")
    results = constraint.judge(clean_waves(cases, (0.5 * (1 + pushout), 0.5, 0.5, 0.5)), cases, VDD)
    _, rows = reset.limits(TG, command=constraint.COMMAND, printed=constraint.FIGURES)
    found = {figure: value for figure, (_, value) in constraint.figures(results).items()}
    others = {figure: 0.0 for figure in constraint.FIGURES if figure != "hold_pushout"}
    verdicts = {row.figure.partition(".")[2]: ok for row, _, ok in reset.verdicts(found | others, rows)}
    assert verdicts["hold_pushout"] is met


def test_missing_wave_fails():
    cases = constraint.cases(timing(), "hold_pushout")
    waves = clean_waves(cases, (0.5,) * 4)
    del waves[f"v({constraint.node(cases[2], 'reference', 'Q')})"]
    with pytest.raises(constraint.ConstraintError, match="no wave of Q in the reference copy of hold_rise_c2_d0p05"):
        constraint.judge(waves, cases, VDD)


def test_reference_that_does_not_move_fails():
    cases = constraint.cases(timing(), "hold_pushout")
    waves = clean_waves(cases, (0.5,) * 4)
    old = (1 - cases[0].new) * VDD
    waves[f"v({constraint.node(cases[0], 'reference', 'Q')})"] = wave([(0, old), (constraint.STOP_NS, old)])
    with pytest.raises(constraint.ConstraintError, match="reference copy of hold_rise_c0p5_d0p05 ends at"):
        constraint.judge(waves, cases, VDD)


def test_short_waves_fail():
    cases = constraint.cases(timing(), "hold_pushout")
    waves = {name: (times[:-1], volts[:-1]) for name, (times, volts) in clean_waves(cases, (0.5,) * 4).items()}
    with pytest.raises(constraint.ConstraintError, match="waves end at"):
        constraint.judge(waves, cases, VDD)


def test_rows_of_the_configuration():
    for cell, short in (("ot_hv_dfrbp_tg_1", "tg"), ("ot_hv_dfrbp_sa_1", "sa"), ("ot_hv_dfrbp_hl_1", "hl")):
        name, rows = reset.limits(cell, command=constraint.COMMAND, printed=constraint.FIGURES)
        assert name == f"constraint_{short}"
        assert [(row.figure, row.low, row.high) for row in rows.values()] == [
            (f"constraint_{short}.{figure}", None, characterise.PUSHOUT) for figure in constraint.FIGURES]


def test_signoff_form_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert constraint.main(["sample", TG]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# SIMULATION
# The extracted ot_hv_dfrbp_tg_1 at tt, against its clock-slew hold tables and against the hold
# that a 50 ps clock gives, used at every slew.

@pytest.fixture(scope="module")
def tg_runs(tmp_path_factory):
    kit = spice.kit_paths()
    spice.check_kit(kit)
    folder = tmp_path_factory.mktemp("constraint")
    corner = reset.own_corner("tt")
    header = reset.write_header(corner, kit, folder)
    scalar = dict(TG_TT) | {("hold", edge): TG_TT[("hold", edge)][0] for edge in ("rise", "fall")}
    found = {}
    for label, values in (("tables", TG_TT), ("scalar", scalar)):
        found[label] = constraint.run(TG, "tt", header, TG_EXTRACTED, VDD, timing(values), folder / label, kit,
                                      groups=("hold_pushout",))
    return found


def test_tables_meet_the_row_and_a_scalar_hold_misses_it(tg_runs):
    tables, _ = tg_runs["tables"]
    scalar, results = tg_runs["scalar"]
    print(constraint.case_table(tg_runs["tables"][1]) + constraint.case_table(results))
    assert tables["hold_pushout"][1] <= characterise.PUSHOUT
    assert scalar["hold_pushout"][1] > characterise.PUSHOUT
    # the old D is taken on every case: Q ends at the wrong rail
    assert all(result.final > 0.9 for result in results)


def test_reference_against_the_liberty_clock_to_q(tg_runs):
    """A second simulation: the bench's CLK to Q with D still against the tt Liberty's table, at the
    bench's load on Q, whose own table has Q_N open."""
    _, results = tg_runs["tables"]
    library = verilog.read_library(ROOT / "lib" / "ot_hv_tt_3p30V_25C.lib")
    cell = verilog.find_cell(library, TG)
    arc, _ = verilog._arc(verilog._pin(cell, "Q"), "CLK", "rising_edge")
    for result in results:
        group = "cell_fall" if result.case.new == 0 else "cell_rise"
        table_ = verilog._only(arc.get_groups(group), group)
        rows = [[float(entry) for entry in verilog._text(row).split(",")]
                for row in verilog._attribute(table_, "values", group)]
        liberty_ns = rows[SLEWS.index(result.case.clock_slew_ns)][characterise.CONSTRAINT_LOAD]
        print(f"{result.case.name}: bench {result.reference_ns * 1e3:.1f} ps, Liberty {liberty_ns * 1e3:.1f} ps")
        assert result.reference_ns == pytest.approx(liberty_ns, rel=0.05)
