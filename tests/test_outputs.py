from pathlib import Path

import pytest

from otrank import characterise, outputs, reset, spice
from tools import crossings

ROOT = Path(__file__).resolve().parent.parent
TG = "ot_hv_dfrbp_tg_1"
TG_EXTRACTED = ROOT / "build" / "extracted" / f"{TG}.spice"
HAND = Path(__file__).parent / "cases" / "outputs" / "hand.lib"
VDD = 3.3


# LIBERTY

def test_timing_of_a_hand_liberty():
    timing = outputs.read_timing(HAND, TG)
    assert timing.own_pf == pytest.approx(0.016)
    assert timing.max_pf == {"Q": pytest.approx(0.064), "Q_N": pytest.approx(0.064)}
    assert timing.tables[("Q", "CLK", "cell_fall")].at(2.0, 0.016) == pytest.approx(0.56)
    assert timing.tables[("Q", "RESET_B", "cell_fall")].at(0.05, 0.064) == pytest.approx(0.50)
    assert timing.tables[("Q_N", "RESET_B", "cell_rise")].at(2.0, 0.001) == pytest.approx(0.61)


def test_point_between_index_points_is_refused():
    timing = outputs.read_timing(HAND, TG)
    with pytest.raises(outputs.OutputsError, match="is not an index point"):
        timing.tables[("Q", "CLK", "cell_rise")].at(0.5, 0.016)


@pytest.mark.parametrize("old, new, message", [
    ("max_capacitance : 0.064;\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n"
     "        cell_rise (delay_2x4) {\n          index_1 (\"0.05, 2\");\n          index_2 (\"0.001, 0.004, 0.016, 0.064\");\n"
     "          values (\"0.40",
     "max_capacitance : 0.05;\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n"
     "        cell_rise (delay_2x4) {\n          index_1 (\"0.05, 2\");\n          index_2 (\"0.001, 0.004, 0.016, 0.064\");\n"
     "          values (\"0.40",
     "max_capacitance 0.05 pF of Q is not on the load axis"),
    ("timing_type : preset;", "timing_type : clear;", "no preset arc from RESET_B on pin Q_N"),
    ('values ("0.30, 0.32, 0.35, 0.50", "0.60, 0.62, 0.65, 0.80");', 'values ("0.30, 0.32, 0.35, 0.50");',
     "cell_fall in clear arc .* is not 2 by 4"),
    ('values ("0.31, 0.33, 0.36, 0.51"', 'values ("0.31, 0.33, 0.36, O.51"', "'O.51' is not a number"),
])
def test_broken_hand_liberty_fails(tmp_path, old, new, message):
    text = HAND.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "broken.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(outputs.OutputsError, match=message):
        outputs.read_timing(path, TG)


# COPIES

def test_copies_load_the_other_output_at_its_max_capacitance():
    found = outputs.copies(outputs.read_timing(HAND, TG))
    assert sorted((copy.slew_ns, copy.q_pf, copy.q_n_pf) for copy in found) == sorted(
        (slew, q, q_n) for slew in (0.05, 2.0) for q, q_n in ((0.016, 0.064), (0.064, 0.016), (0.064, 0.064)))
    assert len({copy.name for copy in found}) == 6


@pytest.mark.parametrize("slew", [0.05, 2.0])
def test_edges_of_a_copy(slew):
    waves = outputs.Copy(slew, 0.016, 0.064).inputs(VDD)
    assert crossings(waves["CLK"], VDD / 2) == pytest.approx([8.0, 14.0, 20.0, 26.0, 32.0, 38.0])
    assert crossings(waves["D"], VDD / 2) == pytest.approx([4.0, 17.0, 29.0])
    assert crossings(waves["RESET_B"], VDD / 2) == pytest.approx([2.0, 44.0])
    clock = waves["CLK"].points
    assert clock[2][0] - clock[1][0] == pytest.approx(slew / 0.6)
    reset_b = waves["RESET_B"].points
    assert reset_b[-1][0] - reset_b[-2][0] == pytest.approx(slew / 0.6)


# JUDGE
# Hand values: 5 % of the Liberty value after the 2 ps that signoff allows, and a cell faster than
# the Liberty counts as none.

@pytest.mark.parametrize("simulated, deviation", [(1.052, 0.05), (1.0531, 0.0511), (0.948, 0.0), (0.6, 0.0),
                                                  (1.0019, 0.0), (0.0119, 0.0), (0.0131, 0.11)])
def test_deviation(simulated, deviation):
    liberty = 1.0 if simulated > 0.5 else 0.01
    result = outputs.Result(outputs.Copy(0.05, 0.016, 0.064), "Q", "CLK", "cell_fall", simulated, liberty)
    assert result.deviation == pytest.approx(deviation, abs=1e-9)


def step_waves(copies_, delays):
    """Q and Q_N of each copy stepping at each measured edge plus DELAYS[output] ns."""
    waves = {}
    for copy in copies_:
        for output in ("Q", "Q_N"):
            # the third clock edge takes Q up again before the reset
            arcs = sorted([(at, rising) for out, _, at, _, _, rising in outputs.ARCS if out == output]
                          + [(outputs.CLOCK_NS[2], output == "Q")])
            level = 0.0 if output == "Q" else VDD
            points = [(0.0, level)]
            for at, rising in arcs:
                moved = at + delays[output]
                points += [(moved - 0.01, level), (moved + 0.01, VDD if rising else 0.0)]
                level = VDD if rising else 0.0
            points.append((outputs.STOP_NS, level))
            waves[f"v({outputs.node(copy, output)})"] = ([time for time, _ in points], [volts for _, volts in points])
    return waves


@pytest.mark.parametrize("delays, worst", [
    ({"Q": 0.90, "Q_N": 0.75}, "q"),
    ({"Q": 0.70, "Q_N": 0.90}, "q_n"),
])
def test_worst_case_in_both_orders(delays, worst):
    timing = outputs.read_timing(HAND, TG)
    chosen = outputs.copies(timing)
    results = outputs.judge(step_waves(chosen, delays), chosen, timing, VDD)
    name, value = outputs.figures(results)["arc_deviation"]
    top = max(results, key=lambda result: result.deviation)
    assert (name, value) == (top.name, pytest.approx(top.deviation))
    assert top.output.lower() == worst
    # the greatest of all is the figure, not the last or the first
    assert value == max(result.deviation for result in results) > min(result.deviation for result in results)


def test_missing_wave_fails():
    timing = outputs.read_timing(HAND, TG)
    chosen = outputs.copies(timing)
    waves = step_waves(chosen, {"Q": 0.5, "Q_N": 0.5})
    del waves[f"v({outputs.node(chosen[3], 'Q_N')})"]
    with pytest.raises(outputs.OutputsError, match=f"no wave of Q_N in copy {chosen[3].name}"):
        outputs.judge(waves, chosen, timing, VDD)


def test_output_that_does_not_move_fails():
    timing = outputs.read_timing(HAND, TG)
    chosen = outputs.copies(timing)
    waves = step_waves(chosen, {"Q": 0.5, "Q_N": 0.5})
    waves[f"v({outputs.node(chosen[0], 'Q')})"] = ([0.0, outputs.STOP_NS], [0.0, 0.0])
    with pytest.raises(outputs.OutputsError, match="does not pass 50 % within 10 ns"):
        outputs.judge(waves, chosen, timing, VDD)


def test_short_waves_fail():
    timing = outputs.read_timing(HAND, TG)
    chosen = outputs.copies(timing)
    waves = {name: (times[:-1], volts[:-1]) for name, (times, volts) in
             step_waves(chosen, {"Q": 0.5, "Q_N": 0.5}).items()}
    with pytest.raises(outputs.OutputsError, match="waves end at"):
        outputs.judge(waves, chosen, timing, VDD)


@pytest.mark.parametrize("value, met", [(0.0499, True), (0.0501, False)])
def test_deviation_against_the_signoff_row(value, met):
    _, rows = reset.limits(TG, command=outputs.COMMAND, printed=outputs.FIGURES)
    ((row, _, ok),) = reset.verdicts({"arc_deviation": value}, rows)
    assert row.name == "tg_arcs_other_output_load" and ok is met


def test_rows_of_the_configuration():
    for cell, short in (("ot_hv_dfrbp_tg_1", "tg"), ("ot_hv_dfrbp_sa_1", "sa"), ("ot_hv_dfrbp_hl_1", "hl")):
        name, rows = reset.limits(cell, command=outputs.COMMAND, printed=outputs.FIGURES)
        assert name == f"outputs_{short}"
        assert [(row.figure, row.low, row.high) for row in rows.values()] == [(f"outputs_{short}.arc_deviation", None, 0.05)]


def test_signoff_form_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert outputs.main(["sample", TG]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# SIMULATION
# A second simulation of the Liberty: ot_hv_dfrbp_tg_1, whose latch the outputs do not reach,
# against the tt tables that the characteriser made with the other output open.

def test_transmission_gate_cell_meets_its_liberty(tmp_path):
    kit = spice.kit_paths()
    spice.check_kit(kit)
    corner = reset.own_corner("tt")
    header = reset.write_header(corner, kit, tmp_path)
    timing = outputs.read_timing(ROOT / "lib" / "ot_hv_tt_3p30V_25C.lib", TG)
    found, results = outputs.run(TG, "tt", header, TG_EXTRACTED, VDD, timing, tmp_path / "run", kit)
    print(outputs.arc_table(results))
    assert len(results) == 36
    assert found["arc_deviation"][1] < 0.05
    # a swapped edge or a factor of 2 would show here: every arc within 5 % of the table
    for result in results:
        assert result.simulated_ns == pytest.approx(result.liberty_ns, rel=0.05), result.name
    # and the figure is taken in the sense in which the Liberty would be optimistic
    slowest = max(results, key=lambda result: result.simulated_ns - result.liberty_ns)
    assert found["arc_deviation"][1] == pytest.approx(slowest.deviation)
    assert characterise.SLEWS_NS[0] in outputs.SLEWS_NS and characterise.SLEWS_NS[-1] in outputs.SLEWS_NS
