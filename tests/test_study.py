import math
import re
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from otrank import spice, study
from tools import Synthetic, curve, write_config

CASES = Path(__file__).resolve().parent / "cases" / "study"
FEMTO = 1e-15


@pytest.fixture(scope="module")
def config():
    return study.load_config()


@pytest.fixture(scope="module")
def kit():
    return spice.kit_paths()


@pytest.fixture(scope="module")
def typical():
    return study.corner_of("tt")


# CONFIGURATION

def test_configuration_has_the_four_load_points(config):
    assert {name: (load.driver, load.load_cu) for name, load in config.loads.items()} == {
        "EE4": (1, 4), "EE16": (1, 16), "EE64": (1, 64), "EE4-big": (16, 64)}
    assert config.topologies == {"ot_hv_dfrbp_tg_1": "ot_hv_dfrbp_tg_1_core",
                                 "ot_hv_dfrbp_sa_1": "ot_hv_dfrbp_sa_1_core",
                                 "ot_hv_dfrbp_hl_1": "ot_hv_dfrbp_hl_1_core"}
    offsets = config.offsets
    assert offsets[0] == config.earliest_ns and offsets[-1] == config.latest_ns
    assert offsets[0] > 0 > offsets[-1]
    assert all(math.isclose(early - late, config.step_ns) for early, late in zip(offsets, offsets[1:]))


@pytest.mark.parametrize("old, new, message", [
    ("transition_ps = 40.0", "transition_ps = \"fast\"", "transition_ps is not a number"),
    ("bisection_steps = 5", "bisection_steps = 2.5", "not a whole number"),
    ("[energy]\nperiod_ns = 8.0", "[energy]", "energy: no period_ns"),
    ("[sweep]", "[sweeps]", "no sweep"),
    ("latest_ns = -0.3", "latest_ns = 1.0", "latest_ns below earliest_ns"),
    ("first_pass_um = [0.30,", "first_pass_um = [0.25,", "below 0.3 um"),
    ("second_pass = [0.80, 0.90", "second_pass = [0.90, 0.80", "does not rise"),
    ("driver = 16", "driver = 0", "at least one unit"),
    ("cell = \"ot_hv_dfrbp_tg_1\"\n", "", "a topology needs a cell"),
    ("tolerance = 0.05", "tolerance = -0.05", "must be positive"),
    ("step_ns = 0.1", "step_ns = 0.0", "must be positive"),
    ('name = "EE64"', 'name = "EE16"', "load EE16 twice"),
])
def test_garbled_configuration_fails(tmp_path, old, new, message):
    with pytest.raises(study.StudyError, match=re.escape(message)):
        study.load_config(write_config(tmp_path, old, new))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.load_config(tmp_path / "none.toml")


@pytest.mark.parametrize("earliest, passes", [(2.49, True), (2.5, False)])
def test_offset_just_past_the_cycle(tmp_path, earliest, passes):
    # 3 ns cycles leave D edges up to 2.5 ns from the clock edge
    path = write_config(tmp_path, "earliest_ns = 0.9", f"earliest_ns = {earliest}")
    if passes:
        assert study.load_config(path).offsets[0] == earliest
    else:
        with pytest.raises(study.StudyError, match="leave the 3 ns cycle"):
            study.load_config(path)


# WIRING ESTIMATE

def test_wiring_against_a_hand_sum():
    # worked out from toy_extracted.spice: every capacitor counts on each core net that it touches
    ports, _, totals = study.wiring(CASES / "toy_schematic.spice", CASES / "toy_extracted.spice", "toy", "toy_core")
    assert ports == ("Q", "CLK", "CLKB", "D", "VDD", "VSS")
    expected = {"inner": 1.7, "Q": 0.2, "CLKB": 0.4, "CLK": 1.0, "D": 0.4}
    assert totals.keys() == expected.keys()
    for net, femtofarads in expected.items():
        assert totals[net] == pytest.approx(femtofarads * FEMTO, rel=1e-9), net


def test_wired_core_is_read_by_ngspice(kit, tmp_path):
    form, totals = study.wired_core(CASES / "toy_schematic.spice", CASES / "toy_extracted.spice", "toy",
                                    "toy_core", tmp_path)
    text = form.include.read_text()
    assert form.subckt == "toy_core_wired" and form.ports == ("Q", "CLK", "CLKB", "D", "VDD", "VSS")
    assert "cwire_inner inner 0 1.7e-15" in text
    deck = "\n".join([
        "* wired core", spice.corner_lib("tt", kit), f".include '{form.include}'",
        "vdd vdd 0 3.3", "vclk clk 0 3.3", "vclkb clkb 0 0", "vd d 0 3.3",
        "x1 q clk clkb d vdd 0 toy_core_wired", ".op", ".control", "run", "print v(q)", ".endc", ".end", ""])
    values = spice.run_deck(tmp_path / "run", deck, kit, name="wired").values
    assert values["v(q)"] < 0.1


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 x1_inner VSS 1e-15", "Cw0 x1_inner VSS one", "capacitor line"),
    ("Cw0 x1_inner VSS 1e-15", "Cw0 x1_inner VSS", "has no value"),
    ("Cw2 x1_inner Q 2e-16", "Cw2 x1_unknown Q 2e-16", "no net unknown"),
    (".subckt toy Q", ".subckt other Q", "no .subckt toy"),
])
def test_garbled_extraction_fails(tmp_path, old, new, message):
    path = tmp_path / "extracted.spice"
    path.write_text((CASES / "toy_extracted.spice").read_text().replace(old, new))
    with pytest.raises(study.StudyError, match=message):
        study.wiring(CASES / "toy_schematic.spice", path, "toy", "toy_core")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no netlist"):
        study.wiring(CASES / "toy_schematic.spice", tmp_path / "none.spice", "toy", "toy_core")


def test_core_without_its_instance_fails(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text((CASES / "toy_schematic.spice").read_text().replace("VDD VSS toy_core\n", "VDD VSS other\n"))
    with pytest.raises(study.StudyError, match="exactly one instance of toy_core"):
        study.wiring(path, CASES / "toy_extracted.spice", "toy", "toy_core")


@pytest.mark.parametrize("text, farads", [("57f", 57e-15), ("1.9401e-16", 1.9401e-16), ("0.5p", 0.5e-12),
                                          ("2meg", 2e6), ("3", 3.0)])
def test_spice_numbers(text, farads):
    assert study.spice_number(text) == pytest.approx(farads)


# CLOCK BUFFER SIZING

def test_crossing_interpolates_between_the_points_around_the_target():
    points = [(0.3, 200.0), (0.6, 100.0), (1.2, 50.0)]
    assert study.crossing(points, 100.0) == pytest.approx(0.6)
    # time inversely proportional to width: the log-log line is exact
    assert study.crossing(points, 80.0) == pytest.approx(0.75)


@pytest.mark.parametrize("target, passes", [(50.0, True), (49.9, False), (200.0, True), (200.1, False)])
def test_crossing_just_past_the_ladder(target, passes):
    points = [(0.3, 200.0), (0.6, 100.0), (1.2, 50.0)]
    if passes:
        assert 0.3 <= study.crossing(points, target) <= 1.2
    else:
        with pytest.raises(study.StudyError, match="no width in the ladder"):
            study.crossing(points, target)


@pytest.mark.parametrize("width, grid", [(0.2, 0.3), (0.8541, 0.855), (2.1326, 2.135), (2.1324, 2.13)])
def test_widths_on_the_grid(width, grid):
    assert study.on_grid(width) == grid


@pytest.mark.parametrize("value, passes", [(41.9, True), (42.1, False), (38.1, True), (37.9, False)])
def test_clock_transition_just_past_the_tolerance(config, value, passes):
    values = {"pin_clk_rise": value * 1e-12, "pin_clk_fall": 40e-12}
    if passes:
        assert study.check_transitions(values, ["CLK"], config, "test")["CLK_rise"] == pytest.approx(value)
    else:
        with pytest.raises(study.StudyError, match="CLK rise time"):
            study.check_transitions(values, ["CLK"], config, "test")


def test_missing_transition_fails(config):
    with pytest.raises(study.StudyError, match="measure pin_clk_fall missing"):
        study.check_transitions({"pin_clk_rise": 40e-12}, ["CLK"], config, "test")


# MINIMUM D-Q SEARCH ON SYNTHETIC CURVES

OFFSETS = tuple(round(0.9 - 0.1 * index, 3) for index in range(13))     # 0.9 to -0.3 ns


def test_minimum_at_a_negative_offset_is_found():
    evaluate = Synthetic({"rise": curve(-0.137, 0.5, late_limit=-0.25), "fall": curve(-0.137, 0.5, late_limit=-0.25)})
    minima = study.search(evaluate, OFFSETS, 5)
    for edge in study.EDGES:
        assert minima[edge].point.offset_ns == pytest.approx(-0.137, abs=0.1 / 2 ** 5)
        assert minima[edge].point.offset_ns < 0
    assert evaluate.transients == 6


def test_minimum_outside_the_range_fails():
    evaluate = Synthetic({"rise": curve(-0.5, 0.5), "fall": curve(0.2, 0.5, late_limit=-0.25)})
    with pytest.raises(study.StudyError, match="D rise: the least D-Q lies at the end of the range"):
        study.search(evaluate, OFFSETS, 5)


@pytest.mark.parametrize("centre, passes", [(0.8, True), (0.95, False)])
def test_minimum_just_inside_the_earliest_offset(centre, passes):
    evaluate = Synthetic({edge: curve(centre, 0.5, late_limit=-0.25) for edge in study.EDGES})
    if passes:
        assert study.search(evaluate, OFFSETS, 3)["rise"].point.offset_ns == pytest.approx(0.8, abs=0.1 / 8)
    else:
        with pytest.raises(study.StudyError, match="at the end of the range \\(0.9 ns\\)"):
            study.search(evaluate, OFFSETS, 3)


def test_unequal_curves_in_both_orders():
    early, late = curve(0.4, 0.6, late_limit=-0.1), curve(0.1, 0.45, late_limit=-0.25)
    for rise, fall in ((early, late), (late, early)):
        minima = study.search(Synthetic({"rise": rise, "fall": fall}), OFFSETS, 5)
        assert minima["rise"].point.dq_ns == pytest.approx(rise(minima["rise"].point.offset_ns))
        assert minima["rise"].point.offset_ns == pytest.approx(0.4 if rise is early else 0.1, abs=0.004)
        assert minima["fall"].point.offset_ns == pytest.approx(0.4 if fall is early else 0.1, abs=0.004)


@pytest.mark.parametrize("values, least", [([5, 2, 4, 1, 3, math.inf], 3), ([5, 1, 4, 2, 3, math.inf], 1)])
def test_bracket_takes_the_least_of_unequal_dips(values, least):
    points = [study.Point(1.0 - 0.1 * index, 0, value) for index, value in enumerate(values)]
    assert study.bracket(points)[1] is points[least]


def test_range_that_ends_capturing_fails():
    evaluate = Synthetic({edge: curve(0.3, 0.5) for edge in study.EDGES})
    with pytest.raises(study.StudyError, match="still captures"):
        study.search(evaluate, OFFSETS, 2)


def test_range_that_starts_missing_fails():
    def missing_early(offset):
        return math.inf if offset > 0.85 or offset < -0.25 else curve(0.3, 0.5)(offset)
    with pytest.raises(study.StudyError, match="earliest offset 0.9 ns does not capture"):
        study.search(Synthetic({edge: missing_early for edge in study.EDGES}), OFFSETS, 2)


@pytest.mark.parametrize("offsets, values, message", [
    ([0.5, 0.4], [1.0, math.inf], "has no interior"),
    ([0.5, 0.3, 0.4, 0.1], [1.0, 0.5, 0.7, math.inf], "do not run from early to late"),
])
def test_bracket_refuses_a_short_or_unordered_sweep(offsets, values, message):
    points = [study.Point(offset, 0, value) for offset, value in zip(offsets, values)]
    with pytest.raises(study.StudyError, match=message):
        study.bracket(points)


@pytest.mark.parametrize("early, late, kept", [(0.9, 1.2, "early"), (1.2, 0.9, "late"), (1.1, 1.2, "middle")])
def test_narrow_keeps_the_least(early, late, kept):
    before, middle, after = (study.Point(offset, 0, value) for offset, value in ((0.6, 2.0), (0.4, 1.0), (0.2, 2.0)))
    early_point, late_point = study.Point(0.5, 0, early), study.Point(0.3, 0, late)
    bracket = study.narrow(before, middle, after, early_point, late_point)
    assert bracket[1] is {"early": early_point, "late": late_point, "middle": middle}[kept]
    assert bracket[2].offset_ns - bracket[0].offset_ns == pytest.approx(-0.2)


# READING A SWEEP

def sweep_values(bench, slots, shift=0.3, clock=0.05, delay=0.6, missed=()):
    values = {}
    period = bench.config.sweep_period_ns
    for index, slot in enumerate(slots):
        for edge, test in study.slot_times(index, period).items():
            d = test - slot[edge] + shift
            q = test + period + 0.5 if (index, edge) in missed else d + delay
            values |= {f"d_{edge}{index}": d * 1e-9, f"c_{edge}{index}": (test + clock) * 1e-9, f"q_{edge}{index}": q * 1e-9}
    return values


@pytest.fixture
def paper_bench(config, typical):
    form = study.Form("core", "stand_in", ("Q", "Q_N", "CLK", "CLKB", "D", "RESET_B", "VDD", "VSS"), Path("none"))
    return study.Bench(form, typical, config.loads["EE16"], 1.5 * FEMTO, {}, config)


def test_read_slots_gives_dq_and_setup(paper_bench):
    slots = [{"rise": 0.4, "fall": 0.2}, {"rise": -0.1, "fall": 0.0}]
    found = study.read_slots(sweep_values(paper_bench, slots, missed={(1, "rise")}), paper_bench, slots, "test")
    assert found["rise"][0] == study.Point(0.4, pytest.approx(0.4 - 0.3 + 0.05), pytest.approx(0.6))
    assert found["fall"][0].setup_ns == pytest.approx(0.2 - 0.3 + 0.05)
    assert not found["rise"][1].captured and found["fall"][1].captured


def test_read_slots_missing_measure_fails(paper_bench):
    slots = [{"rise": 0.4, "fall": 0.2}]
    values = sweep_values(paper_bench, slots)
    del values["q_fall0"]
    with pytest.raises(study.StudyError, match="measure q_fall0 missing"):
        study.read_slots(values, paper_bench, slots, "test")


@pytest.mark.parametrize("shift, passes", [(0.99, True), (1.01, False)])
def test_read_slots_d_edge_just_past_its_place(paper_bench, shift, passes):
    slots = [{"rise": 0.4, "fall": 0.2}]
    values = sweep_values(paper_bench, slots, shift=shift)
    if passes:
        study.read_slots(values, paper_bench, slots, "test")
    else:
        with pytest.raises(study.StudyError, match="D rise of slot 0"):
            study.read_slots(values, paper_bench, slots, "test")


def test_sweep_step_places_each_edge(paper_bench):
    slots = [{"rise": 0.4, "fall": -0.2}]
    commands, stop = study.sweep_step(paper_bench, slots)
    period = paper_bench.config.sweep_period_ns
    assert stop == pytest.approx(study.FIRST_EDGE_NS + 5 * period)
    d_source = next(line for line in commands if line.startswith("alter @vd_in[pwl]"))
    times = [float(value) for value in d_source.split("[")[2].split("]")[0].split()[::2]]
    middles = [(times[index] + times[index + 1]) / 2 * 1e9 for index in (1, 3)]
    assert middles == pytest.approx([study.FIRST_EDGE_NS + period - 0.4, study.FIRST_EDGE_NS + 3 * period + 0.2])


# ENERGY ACCOUNTING

def test_cycle_energy_against_a_hand_calculation():
    # the cell takes 10 fC, the D driver 4 fC against 1 fC unloaded, the buffer 6 fC against 2 fC
    charges = {"cell": -10e-15, "data": -4e-15, "data_reference": -1e-15, "buffer_clk": -6e-15,
               "buffer_clk_reference": -2e-15}
    assert study.cycle_energy(charges, 3.0, 1e-15, False) == pytest.approx(3.0 * 17e-15)
    assert study.cycle_energy(charges, 3.0, 1e-15, True) == pytest.approx(3.0 * 17e-15 - 9e-15)


def test_cycle_energy_without_a_reference_fails():
    with pytest.raises(study.StudyError, match="no reference charge for buffer_clk"):
        study.cycle_energy({"cell": -1e-15, "buffer_clk": -1e-15}, 3.3, 0, False)


def test_activity_energy_weights_the_four_types():
    energies = {"0to0": 1.0, "1to1": 3.0, "0to1": 10.0, "1to0": 30.0}
    assert study.activity_energy(energies) == pytest.approx(0.75 * 2.0 + 0.25 * 20.0)
    assert study.activity_energy(energies, 1.0) == pytest.approx(20.0)
    swapped = {"0to0": 10.0, "1to1": 30.0, "0to1": 1.0, "1to0": 3.0}
    assert study.activity_energy(swapped) == pytest.approx(0.75 * 20.0 + 0.25 * 2.0)


def test_activity_energy_missing_type_fails():
    with pytest.raises(study.StudyError, match="no energy for 1to1"):
        study.activity_energy({"0to0": 1.0, "0to1": 1.0, "1to0": 1.0})


def energy_values(bench, levels, charge=-1e-15):
    values = {}
    for cycle in study.MEASURED:
        values[f"q_start_{cycle}"] = study.SEQUENCE[cycle - 1] * bench.corner.vdd
        values[f"q_end_{cycle}"] = levels.get(cycle, study.SEQUENCE[cycle]) * bench.corner.vdd
        values |= {f"{supply}_{cycle}": charge for supply in bench.supplies}
    return values


def test_read_energy_takes_the_load_off_where_q_rises(config, typical):
    form = study.Form("library", "cell", ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"), Path("none"))
    bench = study.Bench(form, typical, config.loads["EE4"], 2 * FEMTO, {}, config)
    energies = study.read_energy(energy_values(bench, {}), bench, "test")
    cell_only = typical.vdd * 1e-15
    assert energies["0to0"] == energies["1to1"] == energies["1to0"] == pytest.approx(cell_only)
    assert energies["0to1"] == pytest.approx(cell_only - 8 * FEMTO * typical.vdd ** 2)


def test_read_energy_missed_capture_fails(config, typical):
    form = study.Form("library", "cell", ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"), Path("none"))
    bench = study.Bench(form, typical, config.loads["EE4"], 2 * FEMTO, {}, config)
    with pytest.raises(study.StudyError, match="Q is 0.000 V at the end of cycle 6, expected 1"):
        study.read_energy(energy_values(bench, {6: 0}), bench, "test")


STAND_IN = """* Linear capacitors in place of a cell, for the energy accounting.
.subckt stand_in {ports}
{clock}
c_d D VSS {data}
c_reset RESET_B VSS 1f
r_q Q VSS 1meg
r_q_n Q_N VSS 1meg
.ends
"""


@pytest.mark.parametrize("form_kind", ["core", "core", "library"], ids=["two clocks", "one clock", "library"])
@pytest.mark.parametrize("clock_ff, data_ff", [(20.0, 5.0), (5.0, 20.0)])
def test_stand_in_of_linear_capacitors(kit, typical, config, tmp_path, request, form_kind, clock_ff, data_ff):
    if "two clocks" in request.node.callspec.id:
        ports = ("Q", "Q_N", "CLK", "CLKB", "D", "RESET_B", "VDD", "VSS")
        clock = f"c_clk CLK VSS {clock_ff / 2}f\nc_clkb CLKB VSS {clock_ff / 2}f"
        buffers = {"CLK": study.Buffer(1.0, 2.5), "CLKB": study.Buffer(1.0, 2.5)}
    else:
        ports = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
        clock = f"c_clk CLK VSS {clock_ff}f"
        buffers = {"CLK": study.Buffer(1.0, 2.5)}
    path = tmp_path / "stand_in.spice"
    path.write_text(STAND_IN.format(ports=" ".join(ports), clock=clock, data=f"{data_ff}f"))
    bench = study.Bench(study.Form(form_kind, "stand_in", ports, path), typical, config.loads["EE16"],
                        1.5 * FEMTO, buffers, config)
    commands, _ = study.energy_step(bench)
    with spice.Session(tmp_path / "run", bench.text(kit), kit, name="stand_in") as session:
        energies = study.read_energy(session.command(commands), bench, "stand-in", check_capture=False)

    volts_squared = typical.vdd ** 2
    toggling = (energies["0to1"] + energies["1to0"]) / 2
    assert toggling == pytest.approx((clock_ff + data_ff / 2) * FEMTO * volts_squared, rel=0.05)
    for still in ("0to0", "1to1"):
        assert energies[still] == pytest.approx(clock_ff * FEMTO * volts_squared, rel=0.05)


@pytest.mark.parametrize("kind, ports, message", [
    ("core", ("Q", "CLK", "CLKB", "D"), None),
    ("core", ("Q", "CLK", "D"), None),
    ("core", ("Q", "CLKB", "D"), "a core needs CLK, with or without CLKB"),
    ("core", ("Q", "D"), "a core needs CLK, with or without CLKB"),
    ("library", ("Q", "CLK", "D"), None),
    ("library", ("Q", "CLK", "CLKB", "D"), "a library cell has CLK and no CLKB"),
    ("library", ("Q", "D"), "a library cell has CLK and no CLKB"),
])
def test_clock_pins_of_each_form(kind, ports, message):
    form = study.Form(kind, "cell", ports, Path("cell.spice"))
    if message is None:
        assert study.clock_pins(form) == [pin for pin in ("CLK", "CLKB") if pin in ports]
    else:
        with pytest.raises(study.StudyError, match=message):
            study.clock_pins(form)


# RUN ON THE FLIP-FLOP

LIBRARY_BUFFERS = {"CLK": study.Buffer(0.39, 1.0)}      # sized by otrank.study for the extracted cell
DENSE_STEP_NS = 0.02


def dense_offsets(earliest_ns, count):
    return tuple(round(earliest_ns - DENSE_STEP_NS * index, 3) for index in range(count))


# The hybrid latch has its least D-Q with D after the clock edge at its pins, a negative setup.
# At the ideal sources D still leads a little, because the D drivers are slower than the clock
# buffer (study run study_20261220T192211Z_f300faf: 9 and 31 ps).
@pytest.mark.parametrize("cell, buffers, offsets, late", [
    ("ot_hv_dfrbp_tg_1", LIBRARY_BUFFERS, dense_offsets(0.5, 16), False),                     # 0.5 to 0.2 ns
    ("ot_hv_dfrbp_hl_1", {"CLK": study.Buffer(0.395, 1.02)}, dense_offsets(0.13, 10), True),  # 0.13 to -0.05 ns
])
def test_dense_sweep_agrees_with_the_search(netlists, kit, typical, config, tmp_path, cell, buffers, offsets, late):
    form = study.library_form(netlists["extracted"] / f"{cell}.spice", cell)
    bench = study.Bench(form, typical, config.loads["EE16"], 1.484 * FEMTO, buffers, config)
    with spice.Session(tmp_path, bench.text(kit), kit, name="dense") as session:
        evaluate = study.Evaluator(session, bench, "dense test")
        minima = study.search(evaluate, config.offsets, config.bisection_steps)
        dense = evaluate([{edge: offset for edge in study.EDGES} for offset in offsets])

    for edge in study.EDGES:
        points = dense[edge]
        best = min(range(len(points)), key=lambda index: points[index].dq_ns)
        assert 0 < best < len(points) - 1, f"D {edge}: dense minimum at the end of its range"
        found = minima[edge].point
        assert abs(found.offset_ns - points[best].offset_ns) <= DENSE_STEP_NS + 1e-9, edge
        change = max(abs(points[index].dq_ns - points[best].dq_ns) for index in (best - 1, best + 1)
                     if points[index].captured)
        assert abs(found.dq_ns - points[best].dq_ns) <= change, edge
        assert (found.setup_ns < 0) == late, edge


def crossing(time, wave, level, rising, after):
    for index in range(len(time) - 1):
        if time[index + 1] <= after:
            continue
        before, now = wave[index], wave[index + 1]
        if (before < level <= now) if rising else (before > level >= now):
            return time[index] + (level - before) * (time[index + 1] - time[index]) / (now - before)
    return math.inf


def test_dq_against_the_waveform(netlists, kit, typical, config, tmp_path):
    # D-Q and setup from the measures against crossings of the written waveform
    form = study.library_form(netlists["extracted"] / "ot_hv_dfrbp_tg_1.spice", "ot_hv_dfrbp_tg_1")
    bench = study.Bench(form, typical, config.loads["EE16"], 1.484 * FEMTO, LIBRARY_BUFFERS, config)
    slots = [{"rise": 0.5, "fall": 0.45}, {"rise": -0.3, "fall": -0.3}]
    commands, _ = study.sweep_step(bench, slots)
    commands += ["set wr_singlescale", "set wr_vecnames", "wrdata waves.dat v(d) v(clk) v(q)"]
    with spice.Session(tmp_path, bench.text(kit), kit, name="waves") as session:
        values = session.command(commands)
    found = study.read_slots(values, bench, slots, "test")
    transitions = study.check_transitions(values, ["CLK"], config, "test")
    header, *rows = (tmp_path / "waves.dat").read_text().splitlines()
    assert header.split() == ["time", "v(d)", "v(clk)", "v(q)"]
    columns = list(zip(*(map(float, line.split()) for line in rows)))
    time, d, clock, q = ([value * 1e9 for value in columns[0]], *columns[1:])
    half = typical.vdd / 2
    period = config.sweep_period_ns
    for index, slot in enumerate(slots):
        for edge, test in study.slot_times(index, period).items():
            rising = edge == "rise"
            d_time = crossing(time, d, half, rising, test - period)
            clock_time = crossing(time, clock, half, True, test - period / 2)
            q_time = crossing(time, q, half, rising, test - period / 2)
            point = found[edge][index]
            assert point.setup_ns == pytest.approx(clock_time - d_time, abs=0.001), (index, edge)
            if q_time < test + period:
                assert point.dq_ns == pytest.approx(q_time - d_time, abs=0.001), (index, edge)
            else:
                assert not point.captured, (index, edge)
    assert all(found[edge][0].captured and not found[edge][1].captured for edge in study.EDGES)

    # first clock edges at the pin, 20 to 80 %
    low, high = 0.2 * typical.vdd, 0.8 * typical.vdd
    after = study.FIRST_EDGE_NS - period / 4
    rise = crossing(time, clock, high, True, after) - crossing(time, clock, low, True, after)
    fall_after = crossing(time, clock, high, True, after)
    fall = crossing(time, clock, low, False, fall_after) - crossing(time, clock, high, False, fall_after)
    assert transitions["CLK_rise"] == pytest.approx(rise * 1e3, abs=1.0)
    assert transitions["CLK_fall"] == pytest.approx(fall * 1e3, abs=1.0)


def test_still_cycles_against_the_liberty_energy(netlists, kit, typical, config, tmp_path):
    # Liberty at the nominal slew: CLK rise and fall internal energy plus its pin charge
    library = parse_liberty((study.ROOT / "lib" / "ot_hv_tt_3p30V_25C.lib").read_text())
    pin = library.get_group("cell", "ot_hv_dfrbp_tg_1").get_group("pin", "CLK")
    (power,) = pin.get_groups("internal_power")
    internal_pj = sum(float(str(power.get_group(name).get_array("values")[0][0])) for name in ("rise_power", "fall_power"))
    expected = internal_pj * 1e-12 + float(pin["capacitance"]) * 1e-12 * typical.vdd ** 2

    form = study.library_form(netlists["extracted"] / "ot_hv_dfrbp_tg_1.spice", "ot_hv_dfrbp_tg_1")
    bench = study.Bench(form, typical, config.loads["EE16"], 1.484 * FEMTO, LIBRARY_BUFFERS, config)
    commands, _ = study.energy_step(bench)
    with spice.Session(tmp_path, bench.text(kit), kit, name="still") as session:
        energies = study.read_energy(session.command(commands), bench, "still cycles")
    for name in ("0to0", "1to1"):
        assert energies[name] == pytest.approx(expected, rel=0.05), name


def test_failed_simulation_fails_the_slice(netlists, kit, typical, config, tmp_path):
    broken = tmp_path / "ot_hv_dfrbp_tg_1.spice"
    broken.write_text((netlists["extracted"] / "ot_hv_dfrbp_tg_1.spice").read_text()
                      .replace(" sg13_hv_pmos ", " sg13_hv_pmos_missing "))
    form = study.library_form(broken, "ot_hv_dfrbp_tg_1")
    with pytest.raises(study.StudyError, match="ot_hv_dfrbp_tg_1 library EE16 tt: .*failed"):
        study.run_slice("ot_hv_dfrbp_tg_1", form, config.loads["EE16"], typical, 1.484 * FEMTO, LIBRARY_BUFFERS,
                        config, tmp_path / "run", kit)


def test_missing_measure_in_a_session_fails(netlists, kit, typical, config, tmp_path):
    form = study.library_form(netlists["extracted"] / "ot_hv_dfrbp_tg_1.spice", "ot_hv_dfrbp_tg_1")
    bench = study.Bench(form, typical, config.loads["EE16"], 1.484 * FEMTO, LIBRARY_BUFFERS, config)
    slots = [{"rise": 0.4, "fall": 0.4}]
    commands, _ = study.sweep_step(bench, slots)
    commands = [line for line in commands if not line.startswith("meas tran q_fall0")]
    with spice.Session(tmp_path, bench.text(kit), kit, name="missing") as session:
        values = session.command(commands)
    with pytest.raises(study.StudyError, match="measure q_fall0 missing"):
        study.read_slots(values, bench, slots, "test")


# REPORT

def fake_slice(load, form="core"):
    point = study.Point(0.3, 0.1, 0.55)
    minima = {edge: study.Minimum(edge, point, [point]) for edge in study.EDGES}
    energies = {"0to0": 100e-15, "0to1": 400e-15, "1to0": 380e-15, "1to1": 101e-15}
    return study.Slice("ot_hv_dfrbp_tg_1", form, load, minima, energies,
                       {"CLK_rise": 40.1, "CLK_fall": 39.9}, {}, load.load_cu * 1.484 * FEMTO, 7, 60.0)


def test_run_configuration_carries_cu_and_parses(config):
    text = study.run_configuration(config, "study_test", {"tt": 1.484 * FEMTO, "ss": 1.422 * FEMTO},
                                   {("ot_hv_dfrbp_tg_1", "library"): LIBRARY_BUFFERS},
                                   {("ot_hv_dfrbp_tg_1", "library"): study.ROOT / "build" / "x.spice"},
                                   [("ot_hv_dfrbp_tg_1", "library", "EE16")])
    table = tomllib.loads(text)
    assert table["run"]["cu_tt_ff"] == 1.484 and table["run"]["cu_ss_ff"] == 1.422
    assert table["buffer"][0]["pmos_w_um"] == 1.0
    assert table["netlist"][0]["path"] == "build/x.spice"
    assert table["load"][1]["load_cu"] == 16


def test_csv_row_and_summary(config):
    result = fake_slice(config.loads["EE64"])
    line = study.row(result)
    fields = dict(zip(study.CSV_COLUMNS, line.split(",")))
    assert fields["load_ff"] == f"{64 * 1.484:.3f}"
    assert fields["energy_25_fj"] == f"{(0.75 * 100.5 + 0.25 * 390):.2f}"
    assert fields["clkb_rise_ps"] == ""
    text = study.summary("study_test", config, {"tt": 1.484 * FEMTO}, {}, [result])
    assert "## EE64: driver 1x, load 64 C_u" in text and "## EE16" not in text
    assert "| energy at 25 % activity (fJ) | 172.9 |" in text
    assert "| energy, D toggling every cycle (fJ) | 390.0 |" in text


def test_command_line_refuses_unknown_names(capsys):
    assert study.main(["--topology", "nokit_cell"]) == 1
    assert "not in tech/ot_hv_study.toml: nokit_cell" in capsys.readouterr().err
    assert study.main(["--load", "EE8", "--forms", "flat"]) == 1
    assert "EE8, flat" in capsys.readouterr().err


class FailingSession:
    def command(self, lines):
        raise spice.SpiceError("bench.log command 2:\n  line 7: tq_0 has no numeric value: tq_0 = garbled")


def test_garbled_session_output_fails_with_a_message(paper_bench):
    evaluate = study.Evaluator(FailingSession(), paper_bench, "tg core EE16 tt")
    with pytest.raises(study.StudyError, match="tg core EE16 tt transient 1: .*tq_0 has no numeric value"):
        evaluate([{"rise": 0.4, "fall": 0.4}])


def test_command_line_reports_a_failed_slice(monkeypatch, capsys, tmp_path, config):
    class Measured:
        value_f = 1.5 * FEMTO

    def failing_slice(topology, form, load, *rest):
        raise study.StudyError(f"{topology} {form.kind} {load.name} tt: measure q_rise3 missing")

    monkeypatch.setattr(study.cu, "measure", lambda *arguments: Measured())
    monkeypatch.setattr(study, "size_buffers", lambda form, *rest: ({pin: study.Buffer(1.0, 2.0)
                                                                    for pin in study.clock_pins(form)}, []))
    monkeypatch.setattr(study, "run_slice", failing_slice)
    code = study.main(["--topology", "ot_hv_dfrbp_tg_1", "--load", "EE16", "--forms", "library",
                       "--runs", str(tmp_path / "runs"),
                       "--work", str(tmp_path / "work")])
    assert code == 1
    assert "otrank.study: ot_hv_dfrbp_tg_1 library EE16 tt: measure q_rise3 missing" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
