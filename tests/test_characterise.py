import contextlib
import io
import math
import re
from pathlib import Path

import pytest

from otrank import characterise, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
INVERTER = "ot_hv_inv_1"
FLIP_FLOP = "ot_hv_dfrbp_tg_1"
VDD = 3.3


def crossing(points, level):
    """Time at which a piecewise-linear wave first reaches the level."""
    for (start, low), (end, high) in zip(points, points[1:]):
        if min(low, high) <= level <= max(low, high) and low != high:
            return start + (level - low) * (end - start) / (high - low)
    raise AssertionError(f"the wave never reaches {level}")


# WORST

@pytest.mark.parametrize("values, name, value", [
    ({"clk0": 0.5, "clk1": 0.7}, "clk1", 0.7),
    ({"clk1": 0.7, "clk0": 0.5}, "clk1", 0.7),
    ({"reset": -0.3, "q1_clk0": -0.1}, "q1_clk0", -0.1),
    ({"q1_clk0": -0.1, "reset": -0.3}, "q1_clk0", -0.1),
    ({"only": 0.2}, "only", 0.2),
])
def test_worst_takes_the_greatest(values, name, value):
    assert characterise.worst(values) == (name, value), "worst() did not return the greatest value"


@pytest.mark.parametrize("values, message", [
    ({}, "no values to pick the worst of"),
    ({"clk0": 0.5, "clk1": math.nan}, "no finite value for clk1"),
    ({"clk0": math.inf, "clk1": 0.5}, "no finite value for clk0"),
    ({"clk0": None, "clk1": "0.5"}, "no finite value for clk0, clk1"),
])
def test_worst_refuses(values, message):
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.worst(values)


# BISECTION

def threshold(at, calls):
    def passes(value):
        calls.append(value)
        return value >= at
    return passes


@pytest.mark.parametrize("at", [0.37, -0.8, 0.75, -1.5 + 1e-9, 3.0])
@pytest.mark.parametrize("steps", [0, 1, 10])
def test_bisect_lands_just_above_the_threshold(at, steps):
    low, high = -1.5, 3.0
    calls = []
    found = characterise.bisect(threshold(at, calls), low, high, steps=steps)
    assert at <= found <= at + (high - low) / 2 ** steps
    assert len(calls) == 2 + steps
    assert calls[:2] == [high, low]


@pytest.mark.parametrize("at, low, high, message", [
    (3.0 + 1e-9, -1.5, 3.0, "bracket does not hold: 3 ns fails, and it must pass"),
    (-1.5, -1.5, 3.0, "bracket does not hold: -1.5 ns passes, and it must fail"),
    (0.0, 1.0, 1.0, "bracket 1 to 1 ns is empty"),
    (0.0, 3.0, -1.5, "bracket 3 to -1.5 ns is empty"),
])
def test_bisect_refuses_a_bracket_that_does_not_hold(at, low, high, message):
    calls = []
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.bisect(threshold(at, calls), low, high)
    assert len(calls) <= 2


# BUDGET

def jobs(count, cell=FLIP_FLOP, corner="tt", device_ns=100.0):
    return [characterise.Job(cell, corner, f"step{index}", 1, 30.0, device_ns) for index in range(count)]


def test_budget_limit():
    totals, over = characterise.budget(jobs(400))
    assert over == []
    assert totals == {(FLIP_FLOP, "tt"): (400, pytest.approx(12000.0), pytest.approx(40000.0))}

    _, over = characterise.budget(jobs(401))
    assert over == [f"{FLIP_FLOP} tt: 401 transients, more than 400"]


@pytest.mark.parametrize("device_ns, passes", [
    (characterise.DEVICE_NS_BUDGET / 10, True),
    (characterise.DEVICE_NS_BUDGET / 10 + 0.1, False),
])
def test_device_ns_limit(device_ns, passes):
    _, over = characterise.budget(jobs(10, device_ns=device_ns))
    assert over == ([] if passes else [f"{FLIP_FLOP} tt: {10 * device_ns:.0f} device-ns, more than "
                                       f"{characterise.DEVICE_NS_BUDGET}"])


def test_device_ns_limit_one_unit_past():
    limit = characterise.DEVICE_NS_BUDGET
    _, over = characterise.budget(jobs(1, device_ns=limit))
    assert over == []
    _, over = characterise.budget(jobs(1, device_ns=limit + 1))
    assert over == [f"{FLIP_FLOP} tt: {limit + 1} device-ns, more than {limit}"]


def test_budget_counts_each_cell_and_corner_on_its_own():
    plan = jobs(400) + jobs(400, corner="ss") + jobs(400, cell=INVERTER)
    _, over = characterise.budget(plan)
    assert over == []
    _, over = characterise.budget(plan + jobs(1, corner="ss"))
    assert over == [f"{FLIP_FLOP} ss: 401 transients, more than 400"]
    heavy = characterise.DEVICE_NS_BUDGET / 2
    _, over = characterise.budget(jobs(2, device_ns=heavy) + jobs(2, corner="ss", device_ns=heavy))
    assert over == []


def cells(folder, *names):
    found = []
    for name in names:
        netlist = folder / f"{name}.spice"
        ports = characterise.read_ports(netlist, name)
        area = characterise.read_area(ROOT / "lef" / f"{name}.lef", name)
        found.append(characterise.Cell(name, characterise.cell_kind(ports), ports, area))
    return found


def test_real_plan_is_within_the_budget(netlists):
    extracted = netlists["extracted"]
    corners = characterise.load_corners(["tt", "ss"])
    plan = characterise.plan(cells(extracted, FLIP_FLOP), corners, {FLIP_FLOP: extracted / f"{FLIP_FLOP}.spice"},
                             {"tt": 1.5e-15, "ss": 1.5e-15})
    totals, over = characterise.budget(plan)
    assert over == []
    for corner in ("tt", "ss"):
        count, simulated, device_ns = totals[(FLIP_FLOP, corner)]
        print(f"{FLIP_FLOP} {corner}: {count} transients, {simulated:.0f} ns, {device_ns:.0f} device-ns")
        assert 0 < count <= characterise.BUDGET
        assert 0 < device_ns <= characterise.DEVICE_NS_BUDGET


# WAVES

@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("slew", [0.05, 0.2, 2.0])
def test_edge_spans_the_slew_between_20_and_80_percent(level, slew):
    points = characterise.Wave(level, VDD).edge(5.0, slew).points
    assert [value for _, value in points] == [level * VDD, level * VDD, (1 - level) * VDD]
    assert crossing(points, 0.5 * VDD) == pytest.approx(5.0, abs=1e-12)
    assert abs(crossing(points, 0.8 * VDD) - crossing(points, 0.2 * VDD)) == pytest.approx(slew, abs=1e-12)


def test_pwl_text():
    assert characterise.Wave(0, VDD).edge(2.0, 0.2).pwl() == "0n 0 1.83333n 0 2.16667n 3.3"


@pytest.mark.parametrize("level, peak", [(0, 0.65), (1, 0.35)])
def test_narrow_pulse_turns_at_the_crossing_of_its_ramps(level, peak):
    # Both ramps last 1 ns. Rising from 0.5 ns, v = t - 0.5; falling from 0.8 ns, v = 1.8 - t.
    # They meet at 1.15 ns and 0.65 of the supply, and the second edge still crosses half
    # the supply at its own 50 % time, 1.3 ns.
    wave = characterise.Wave(level, 1.0).edge(1.0, 0.6).edge(1.3, 0.6)
    assert wave.points == [(0.0, level), (0.5, level), pytest.approx((1.15, peak)), (1.8, level)]
    assert wave.level == level
    assert crossing(wave.points[2:], 0.5) == pytest.approx(1.3)


@pytest.mark.parametrize("edges, turn", [
    # Ramps of 1 ns then 0.5 ns: v = t - 0.5 meets v = 1 - (t - 1.35) / 0.5 at 1.4 ns, 0.9.
    (((1.0, 0.6), (1.6, 0.3)), (1.4, 0.9)),
    # A third edge into the turned pulse of the case above: v = 1.8 - t meets v = t - 1.1
    # at 1.45 ns, 0.35.
    (((1.0, 0.6), (1.3, 0.6), (1.6, 0.6)), (1.45, 0.35)),
])
def test_narrow_pulse_with_other_ramps(edges, turn):
    wave = characterise.Wave(0, 1.0)
    for t50, slew in edges:
        wave.edge(t50, slew)
    assert wave.points[-2] == pytest.approx(turn)
    assert crossing(wave.points[-2:], 0.5) == pytest.approx(edges[-1][0])


@pytest.mark.parametrize("second, fails", [(1.0, True), (1.005, False)])
def test_edge_that_cannot_form_a_pulse(second, fails):
    wave = characterise.Wave(0, 1.0).edge(1.0, 0.6)
    if fails:
        with pytest.raises(characterise.CharacteriseError, match=r"^edge at 1 ns overlaps the one before$"):
            wave.edge(second, 0.6)
    else:
        assert wave.edge(second, 0.6).points[2] == pytest.approx((1.0025, 0.5025))


@pytest.mark.parametrize("t50, fails", [(0.495, True), (0.505, False)])
def test_first_edge_must_start_after_zero(t50, fails):
    wave = characterise.Wave(0, 1.0)
    if fails:
        with pytest.raises(characterise.CharacteriseError, match=r"^edge at 0.495 ns overlaps the one before$"):
            wave.edge(t50, 0.6)
    else:
        assert wave.edge(t50, 0.6).points[1] == pytest.approx((0.005, 0.0))


# NETLISTS AND LEF

def test_read_ports(netlists):
    extracted = netlists["extracted"]
    assert characterise.read_ports(extracted / f"{INVERTER}.spice", INVERTER) == ("Y", "A", "VDD", "VSS")
    assert characterise.read_ports(extracted / f"{FLIP_FLOP}.spice", FLIP_FLOP) == characterise.FLIP_FLOP_PORTS


@pytest.mark.parametrize("path, message", [
    (CASES / "nowhere.spice", f"{INVERTER}: no extracted netlist {CASES / 'nowhere.spice'}"),
    (CASES / "no_subckt.spice", f"{INVERTER}: {CASES / 'no_subckt.spice'} has no .subckt {INVERTER}"),
    (CASES / "no_devices.spice", f"{INVERTER}: {CASES / 'no_devices.spice'} has no device in .subckt {INVERTER}"),
])
def test_read_ports_refuses(path, message):
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.read_ports(path, INVERTER)


def test_read_ports_refuses_a_netlist_without_ends(netlists):
    path = netlists["garbled"] / f"{INVERTER}.spice"
    message = f"{INVERTER}: {path} has no .ends after .subckt {INVERTER}"
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.read_ports(path, INVERTER)


def test_read_ports_looks_for_devices_inside_the_cell():
    path = CASES / "empty_then_other.spice"
    with pytest.raises(characterise.CharacteriseError, match=f"^{INVERTER}: .* has no device in .subckt {INVERTER}$"):
        characterise.read_ports(path, INVERTER)


def test_internal_nodes(netlists):
    extracted = netlists["extracted"]
    assert characterise.internal_nodes(extracted / f"{INVERTER}.spice", INVERTER) == ("untied_substrate",)
    nets = characterise.internal_nodes(extracted / f"{FLIP_FLOP}.spice", FLIP_FLOP)
    assert {"x1_master", "x1_master_b", "x1_slave", "x1_slave_b", "clk_n", "clk_p"} <= set(nets)
    assert not set(nets) & set(characterise.FLIP_FLOP_PORTS)
    assert "0" not in nets and len(nets) == len(set(nets))


def test_internal_nodes_refuses_a_netlist_without_ends(netlists):
    path = netlists["garbled"] / f"{INVERTER}.spice"
    message = f"{INVERTER}: {path} has no .subckt {INVERTER} with its .ends"
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.internal_nodes(path, INVERTER)


@pytest.mark.parametrize("path, message", [
    (CASES / "no_subckt.spice", f"{INVERTER}: {CASES / 'no_subckt.spice'} has no .subckt {INVERTER} with its .ends"),
    (CASES / "unknown_element.spice", f"{INVERTER}: {CASES / 'unknown_element.spice'}: no rule for the element D0"),
])
def test_internal_nodes_refuses(path, message):
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.internal_nodes(path, INVERTER)


def test_internal_nodes_refuses_a_missing_netlist():
    with pytest.raises(characterise.CharacteriseError, match=f"^{INVERTER}: .*nowhere.spice"):
        characterise.internal_nodes(CASES / "nowhere.spice", INVERTER)


def test_read_area():
    assert characterise.read_area(ROOT / "lef" / f"{INVERTER}.lef", INVERTER) == pytest.approx(1.92 * 5.04)


@pytest.mark.parametrize("path, message", [
    (CASES / "nowhere.lef", f"{INVERTER}: no LEF {CASES / 'nowhere.lef'}"),
    (CASES / "no_size.lef", f"{INVERTER}: {CASES / 'no_size.lef'} has no SIZE"),
])
def test_read_area_refuses(path, message):
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.read_area(path, INVERTER)


@pytest.mark.parametrize("ports, kind", [
    (characterise.FLIP_FLOP_PORTS, "flip_flop"),
    (("D", "CLK", "RESET_B", "Q_N", "Q", "VSS", "VDD"), "flip_flop"),
    (("Y", "A", "VDD", "VSS"), "inverter"),
])
def test_cell_kind(ports, kind):
    assert characterise.cell_kind(ports) == kind


@pytest.mark.parametrize("ports", [
    ("VDD", "VSS"),
    ("Y", "A", "B", "VDD", "VSS"),
    ("Y", "A", "VDD"),
    ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
    (),
])
def test_cell_kind_refuses(ports):
    message = f"ports {' '.join(ports)} fit no cell kind that we characterise"
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.cell_kind(ports)


# SEARCH STEPS

def measures(**values):
    return {"q_final": VDD, "q_check": VDD, "reference_delay": 3e-10, "q_peak": 0.0} | values


@pytest.mark.parametrize("criterion, expect, values, passed", [
    # final level, within 10 % of the supply
    ("final", 1, measures(q_final=VDD - 0.329), True),
    ("final", 1, measures(q_final=VDD - 0.331), False),
    ("final", 1, measures(q_final=VDD + 0.331), False),
    ("final", 0, measures(q_final=0.329), True),
    ("final", 0, measures(q_final=0.331), False),
    ("final", 0, measures(q_final=-0.331), False),
    # push-out, read at half the supply
    ("pushout", 1, measures(q_check=1.651), True),
    ("pushout", 1, measures(q_check=1.649), False),
    ("pushout", 0, measures(q_final=0.0, q_check=1.649), True),
    ("pushout", 0, measures(q_final=0.0, q_check=1.651), False),
    ("pushout", 1, measures(q_final=VDD - 0.331, q_check=VDD), False),
    ("pushout", 0, measures(q_final=0.331, q_check=0.0), False),
    # removal, Q must stay low throughout
    ("hold_low", 0, measures(q_final=0.0, q_peak=0.329), True),
    ("hold_low", 0, measures(q_final=0.0, q_peak=0.331), False),
    ("hold_low", 0, measures(q_final=0.331, q_peak=0.0), False),
])
def test_judge_search(criterion, expect, values, passed):
    assert characterise.judge_search(values, expect, criterion, VDD) is passed


@pytest.mark.parametrize("criterion, values, message", [
    ("pushout", {"q_final": VDD, "reference_delay": 3e-10}, "measures missing: q_check"),
    ("pushout", {}, "measures missing: q_check, q_final, reference_delay"),
    ("hold_low", {"q_final": 0.0}, "measures missing: q_peak"),
    ("final", {"q_check": VDD}, "measures missing: q_final"),
    ("pushout", measures(reference_delay=0.0), "reference delay not positive: 0.0"),
    ("pushout", measures(reference_delay=-1e-12), "reference delay not positive: -1e-12"),
])
def test_judge_search_refuses(criterion, values, message):
    with pytest.raises(characterise.CharacteriseError, match=f"^{re.escape(message)}$"):
        characterise.judge_search(values, 1, criterion, VDD)


# COMMAND

def run_main(folder, cells, extracted, corners="tt", *extra):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = characterise.main([*cells, "--corners", corners, "--extracted", str(extracted),
                                  "--out", str(folder / "out"), "--work", str(folder / "work"),
                                  "--workers", "2", *extra])
    results = folder / "out"
    assert not results.exists() or not any(results.iterdir()), sorted(results.iterdir())
    return code, out.getvalue(), err.getvalue()


@pytest.mark.parametrize("name", ["nowhere", "garbled"])
def test_unreadable_netlist_fails(tmp_path, netlists, name):
    extracted = netlists.get(name, CASES / name)
    cause = {"nowhere": f"no extracted netlist {extracted / INVERTER}.spice",
             "garbled": f"{extracted / INVERTER}.spice has no .ends after .subckt {INVERTER}"}[name]
    code, _, err = run_main(tmp_path, [INVERTER], extracted)
    assert code == 1
    assert err == f"otrank.characterise: {INVERTER} tt: {cause}\n"


@pytest.mark.parametrize("name", ["nowhere", "garbled"])
def test_unreadable_netlist_names_the_corner(tmp_path, netlists, name):
    code, _, err = run_main(tmp_path, [INVERTER], netlists.get(name, CASES / name))
    assert code == 1
    assert f"{INVERTER} tt" in err, err


@pytest.fixture(scope="module")
def unknown_model(tmp_path_factory, netlists):
    return run_main(tmp_path_factory.mktemp("unknown_model"), [INVERTER], netlists["unknown_model"])


def test_ngspice_error_fails(unknown_model):
    code, _, err = unknown_model
    assert code == 1
    for job in ("tables/slew0", "tables/slew4", "static"):
        assert f"{INVERTER} tt {job}: " in err
    assert "Error: unknown subckt" in err and "sg13_hv_pmos_missing" in err


def test_ngspice_error_is_one_line_per_run(unknown_model):
    code, _, err = unknown_model
    assert code == 1
    lines = err.splitlines()
    # five table decks and the static run fail, and the leakage deck waits for the static run
    assert len(lines) == 7, lines
    assert lines.pop(1) == f"{INVERTER} tt leakage: not run, the static run failed"
    for line in lines:
        assert re.search(rf"{INVERTER} tt \S+: \S+\.sp.*unknown subckt", line), line


def test_failed_measure_fails(monkeypatch, tmp_path, netlists):
    # The stop time falls before the falling input edge, so the rise delay and slew
    # measures of every table deck find no edge.
    build = characterise.inverter_table_deck

    def stops_early(*args, **kwargs):
        deck, spans = build(*args, **kwargs)
        deck.stop_ns = 8.0
        return deck, spans

    monkeypatch.setattr(characterise, "inverter_table_deck", stops_early)
    code, _, err = run_main(tmp_path, [INVERTER], netlists["extracted"])
    assert code == 1
    assert re.search(rf"^otrank.characterise: {INVERTER} tt tables/slew0: ", err)
    assert re.search(r"Error: measure\s+l0_rise_delay\s+trig\(TRIG\) : out of interval", err)
    assert f"{INVERTER} tt static" not in err


def test_dry_run(monkeypatch, tmp_path, netlists):
    def refuse(*args, **kwargs):
        raise AssertionError("a dry run started ngspice")

    monkeypatch.setattr(spice, "run_deck", refuse)
    code, out, err = run_main(tmp_path, [INVERTER, FLIP_FLOP], netlists["extracted"], "tt,ss", "--dry-run")
    assert code == 0, err
    assert not (tmp_path / "work").exists()
    lines = out.splitlines()
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\S+) (\S+): (\d+) transients, (\d+) ns simulated, (\d+) device-ns", line)
        assert match, line
        found[match.group(1, 2)] = int(match.group(3))
    assert len(lines) == 4
    assert set(found) == {(cell, corner) for cell in (INVERTER, FLIP_FLOP) for corner in ("tt", "ss")}
    assert found[(FLIP_FLOP, "tt")] <= characterise.BUDGET and found[(FLIP_FLOP, "ss")] <= characterise.BUDGET


@pytest.mark.parametrize("text, message", [
    (None, "no LEF {path}"),
    ("MACRO ot_hv_tap\n  SIZE 1.44 BY 5.04 ;\nEND ot_hv_tap\n", "{path} has no CLASS"),
])
def test_lef_class_refuses(tmp_path, text, message):
    path = tmp_path / "ot_hv_tap.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=f"^ot_hv_tap: {re.escape(message.format(path=path))}$"):
        characterise.lef_class(path, "ot_hv_tap")


@pytest.mark.parametrize("line, kind", [
    ("CLASS CORE WELLTAP ;", "tap"),
    ("CLASS CORE SPACER ;", "fill"),
    ("CLASS  CORE   SPACER ;", "fill"),
    ("CLASS CORE ;", None),
])
def test_lef_class_picks_the_kind(tmp_path, line, kind):
    path = tmp_path / "case.lef"
    path.write_text(f"MACRO case\n  {line}\n  SIZE 0.48 BY 5.04 ;\nEND case\n")
    assert characterise.PHYSICAL.get(characterise.lef_class(path, "case")) == kind


def test_unknown_corner(tmp_path, netlists):
    code, _, err = run_main(tmp_path, [INVERTER], netlists["extracted"], "nokit", "--dry-run")
    assert code == 1
    assert err == "otrank.characterise: no corner nokit in the locked limits, only tt, ss\n"


def test_dry_run_lists_the_cells_without_logic(monkeypatch, tmp_path, netlists):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: pytest.fail("a dry run started ngspice"))
    code, out, err = run_main(tmp_path, [INVERTER, "ot_hv_tap", "ot_hv_fill_1"], netlists["extracted"], "tt", "--dry-run")
    assert code == 0, err
    assert out.splitlines() == [f"{INVERTER} tt: 6 transients, 170 ns simulated, 1419 device-ns",
                                "ot_hv_tap tt: 0 transients, 0 ns simulated, 0 device-ns",
                                "ot_hv_fill_1 tt: 0 transients, 0 ns simulated, 0 device-ns"]


# CELLS WITHOUT LOGIC

def test_liberty_of_the_tap_and_the_fill():
    corner = characterise.Corner("tt", "tt", 3.3, 25.0)
    cells = [{"name": "ot_hv_tap", "kind": "tap", "area": 7.2576},
             {"name": "ot_hv_fill_1", "kind": "fill", "area": 2.4192}]
    text = characterise.liberty(corner, cells, 1.5e-15, "python3 -m otrank.characterise")
    groups = {cell: text[text.index(f"cell ({cell})"):] for cell in ("ot_hv_tap", "ot_hv_fill_1")}
    groups["ot_hv_tap"] = groups["ot_hv_tap"][:groups["ot_hv_tap"].index("cell (ot_hv_fill_1)")]
    assert 'cell_footprint : "tap";' in groups["ot_hv_tap"]
    assert "is_filler_cell" not in groups["ot_hv_tap"]
    assert 'cell_footprint : "fill";' in groups["ot_hv_fill_1"]
    assert "is_filler_cell : true;" in groups["ot_hv_fill_1"]
    for group in groups.values():
        assert "dont_use : true;" in group and "cell_leakage_power : 0;" in group
        assert "  pin (" not in group.replace("pg_pin (", "")
