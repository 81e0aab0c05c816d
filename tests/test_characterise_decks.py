import re
import threading
from pathlib import Path

import pytest

from otrank import characterise, verilog
from tools import crossings

ROOT = Path(__file__).resolve().parent.parent
FLIP_FLOP = "ot_hv_dfrbp_tg_1"
VDD = 3.3
CU = 1.5e-15


@pytest.fixture(scope="module")
def corner():
    return characterise.load_corners(["tt"])[0]


@pytest.fixture(scope="module")
def seeds(flip_flop):
    cell, netlist = flip_flop
    return characterise.blank_seeds(cell, netlist)


def states():
    return characterise.static_sequence(characterise.Cell(FLIP_FLOP, "flip_flop"))[3]


def start_level(value):
    return value.points[0][1] / VDD if isinstance(value, characterise.Wave) else value


# SIDE STATES

@pytest.mark.parametrize("side, q_after, state", characterise.CLOCK_SIDES)
def test_clock_side_state_fits_its_inputs(side, q_after, state):
    condition = states()[state][1]
    assert condition == {"CLK": 0, "D": q_after, "RESET_B": 1, "Q": 1 - q_after}


@pytest.mark.parametrize("side, clk, d, state", characterise.RESET_STATES)
def test_reset_side_state_fits_its_inputs(side, clk, d, state):
    condition = states()[state][1]
    assert condition == {"CLK": clk, "D": d, "RESET_B": 1, "Q": 1}


def test_reset_side_states_differ():
    assert len({(clk, d) for _, clk, d, _ in characterise.RESET_STATES}) == 4


SENSE = characterise.Cell("ot_hv_dfrbp_sa_1", "flip_flop", characterise.FLIP_FLOP_PORTS)
# hold of both starts, which no cell takes now
CLOCKED_HOLDS = tuple(characterise.dataclasses.replace(search, starts=("plain", "clocked"))
                      for search in characterise.SEARCHES if search.name in characterise.HOLD_TABLES)


@pytest.mark.parametrize("search", characterise.searches(SENSE) + characterise.SEARCHES + CLOCKED_HOLDS,
                         ids=lambda search: f"{search.job}-{'-'.join(search.copies)}")
def test_search_starts_at_its_side_state(search):
    for stimulus in characterise.search_stimuli(search, 0.3, VDD):
        condition = states()[stimulus.state][1]
        assert {pin: start_level(value) for pin, value in stimulus.inputs.items()} == \
            {pin: level for pin, level in condition.items() if pin != "Q"}
        # every search but removal asks Q to change
        assert (condition["Q"] == stimulus.expect) == (search.name == "removal")


@pytest.mark.parametrize("toggle, pin, state, first", characterise.INPUT_TOGGLES)
def test_input_toggle_starts_at_its_side_state(toggle, pin, state, first):
    assert states()[state][1][pin] == 1 - first


# SEARCH EDGES

@pytest.mark.parametrize("name, pin, sign", [
    ("setup_rise", "D", -1), ("setup_fall", "D", -1), ("hold_rise", "D", 1), ("hold_fall", "D", 1),
    ("recovery", "RESET_B", -1), ("removal", "RESET_B", 1),
])
@pytest.mark.parametrize("value", [-0.4, 0.0, 0.7])
def test_constrained_edge_is_placed_by_the_value(name, pin, sign, value):
    search = search_named(name)
    stimulus = characterise.search_stimulus(search, value, VDD)
    assert crossings(stimulus.inputs[pin], VDD / 2) == pytest.approx([search.clock_ns + sign * value])
    assert crossings(stimulus.inputs["CLK"], VDD / 2) == pytest.approx([search.clock_ns])


def test_hold_is_searched_at_every_clock_slew_of_the_tables():
    found = {(search.name, search.clock_slew) for search in characterise.SEARCHES if search.name.startswith("hold")}
    assert found == {(name, index) for name in ("hold_rise", "hold_fall") for index in range(len(characterise.SLEWS_NS))}
    assert all(search.clock_slew == characterise.NOMINAL_SLEW for search in characterise.SEARCHES
               if not search.name.startswith("hold"))


@pytest.mark.parametrize("index", range(5))
@pytest.mark.parametrize("name", ["hold_rise", "hold_fall"])
def test_hold_clock_edge_has_the_slew_of_its_table_point(name, index):
    (search,) = [search for search in characterise.SEARCHES if search.job == f"{name}/slew{index}"]
    slew = characterise.SLEWS_NS[index]
    for value in (search.low_ns, search.high_ns):
        stimulus = characterise.search_stimulus(search, value, VDD)
        clock, data = stimulus.inputs["CLK"], stimulus.inputs["D"]
        assert abs(crossings(clock, 0.8 * VDD)[0] - crossings(clock, 0.2 * VDD)[0]) == pytest.approx(slew)
        assert abs(crossings(data, 0.8 * VDD)[0] - crossings(data, 0.2 * VDD)[0]) == pytest.approx(0.05)
        # both edges start after the quiet lead from the operating point
        assert min(clock.points[1][0], data.points[1][0]) >= characterise.LEAD_NS - 1e-6
    ramp = characterise.ramp_ns(slew)
    assert search.clock_ns == pytest.approx(characterise.LEAD_NS + max(ramp / 2, characterise.ramp_ns(0.05) / 2 + 0.5))
    assert characterise.search_stop_ns(search, 0.3) == pytest.approx(search.clock_ns + 0.3 + characterise.SEARCH_WINDOW_NS)
    assert search.job == f"{name}/slew{index}"


@pytest.mark.parametrize("name, edge, expect", [
    # the edge named is the one of D at the constraint, and Q takes the value D had at the clock
    ("setup_rise", "rise", 1), ("setup_fall", "fall", 0), ("hold_rise", "rise", 0), ("hold_fall", "fall", 1),
])
def test_constrained_d_edge_is_the_one_named(name, edge, expect):
    search = search_named(name)
    stimulus = characterise.search_stimulus(search, 0.3, VDD)
    points = stimulus.inputs["D"].points
    assert (points[-1][1] > points[0][1]) == (edge == "rise")
    assert stimulus.expect == expect


# A high pulse and a reset pulse start after the lead; a low phase ends in the clock edge under test.
FIRST = characterise.LEAD_NS + characterise.ramp_ns(0.05) / 2


@pytest.mark.parametrize("name, pin, start", [
    ("width_clk_high", "CLK", FIRST), ("width_clk_low", "CLK", FIRST + 2.0),
    ("width_reset_clk0", "RESET_B", FIRST), ("width_reset_clk1", "RESET_B", FIRST),
])
@pytest.mark.parametrize("value", [0.3, 1.2])
def test_pulse_is_as_wide_as_the_value(name, pin, start, value):
    search = search_named(name)
    for stimulus in characterise.search_stimuli(search, value, VDD):
        first, second = crossings(stimulus.inputs[pin], VDD / 2)
        if name == "width_clk_low":
            assert (second, second - first) == pytest.approx((start, value))
            assert characterise.search_stop_ns(search, value) == pytest.approx(start + characterise.SEARCH_WINDOW_NS)
        else:
            assert (first, second - first) == pytest.approx((start, value))
            assert characterise.search_stop_ns(search, value) == pytest.approx(
                start + value + characterise.SEARCH_WINDOW_NS)
    assert search.clock_ns == pytest.approx(start)
    # 9 steps over 2 ns: finer than 10 over 4 ns
    assert (search.high_ns - search.low_ns) / 2 ** search.steps < 4 / 2 ** 10


@pytest.mark.parametrize("name", ["width_clk_high", "width_clk_low"])
def test_width_searches_take_both_data_levels_and_a_long_pulse_for_reference(name):
    search = search_named(name)
    stimuli = characterise.search_stimuli(search, 0.3, VDD)
    assert [(stimulus.copy, stimulus.inputs["D"], stimulus.expect, stimulus.criterion) for stimulus in stimuli] == [
        ("d1", 1, 1, "pushout"), ("d0", 0, 0, "pushout")]
    for stimulus in stimuli:
        assert states()[stimulus.state][1]["Q"] == 1 - stimulus.expect
        reference = characterise.search_stimulus(search, 0.3, VDD, reference=True, copy=stimulus.copy)
        first, second = crossings(reference.inputs["CLK"], VDD / 2)
        assert second - first == pytest.approx(search.high_ns)
        # the clock edge under test rises at the same time in both
        rising = 0 if name == "width_clk_high" else 1
        assert crossings(stimulus.inputs["CLK"], VDD / 2)[rising] == pytest.approx((first, second)[rising])


@pytest.mark.parametrize("name, pin, sign", [("recovery", "RESET_B", -1), ("removal", "RESET_B", 1)])
def test_clocked_reset_copy_sees_the_clock_inside_reset(name, pin, sign):
    (search,) = [search for search in characterise.searches(SENSE) if search.name == name]
    plain, clocked = characterise.search_stimuli(search, 0.2, VDD)
    pulse = characterise.CLOCKED_PULSE_NS
    assert (plain.copy, clocked.copy) == ("plain", "clocked") and search.job == name
    assert search.clock_ns == pytest.approx(characterise.CLOCK_NS + 2 * pulse)
    assert crossings(plain.inputs["CLK"], VDD / 2) == pytest.approx([search.clock_ns])
    assert crossings(clocked.inputs["CLK"], VDD / 2) == pytest.approx([FIRST, FIRST + pulse, search.clock_ns])
    for stimulus in (plain, clocked):
        assert crossings(stimulus.inputs[pin], VDD / 2) == pytest.approx([search.clock_ns + sign * 0.2])
    # RESET_B stays low through the pulse at both ends of the bracket
    for value in (search.low_ns, search.high_ns):
        release = crossings(characterise.search_stimulus(search, value, VDD, copy="clocked").inputs[pin], VDD / 2)[0]
        assert release > FIRST + pulse + characterise.ramp_ns(0.05)
    if name == "recovery":
        for copy in search.copies:
            reference = characterise.search_stimulus(search, 0.2, VDD, reference=True, copy=copy)
            assert crossings(reference.inputs[pin], VDD / 2) == pytest.approx([FIRST + 2 * pulse])


def test_clocked_starts_go_to_the_sense_amplifier_cell_only():
    def named(name):
        return characterise.Cell(name, "flip_flop", characterise.FLIP_FLOP_PORTS)
    starts = {search.job: search.copies for search in characterise.searches(named("ot_hv_dfrbp_sa_1"))
              if search.clocked}
    assert starts == {"setup_rise": ("clocked",), "setup_fall": ("clocked",), "recovery": ("plain", "clocked"),
                      "removal": ("plain", "clocked")}
    assert characterise.searches(named("ot_hv_dfrbp_tg_1")) == characterise.SEARCHES
    assert characterise.searches(named("ot_hv_dfrbp_hl_1")) == characterise.SEARCHES


# Hand edges of a clocked setup: the pulse at FIRST stores the old D and falls 1 ns later, the
# reference D moves as it falls, and the edge under test stays at CLOCK_NS.
@pytest.mark.parametrize("name, old", [("setup_rise", 0), ("setup_fall", 1)])
def test_clocked_setup_stores_the_old_level_first(name, old):
    (search,) = [search for search in characterise.searches(SENSE) if search.name == name]
    pulse = characterise.CLOCKED_PULSE_NS
    assert search.clock_ns == characterise.CLOCK_NS
    (stimulus,) = characterise.search_stimuli(search, 0.2, VDD)
    reference = characterise.search_stimulus(search, 0.2, VDD, reference=True)
    for found in (stimulus, reference):
        assert found.copy == "clocked" and found.state == ("q0_clk0" if old == 0 else "q1_clk0")
        assert crossings(found.inputs["CLK"], VDD / 2) == pytest.approx([FIRST, FIRST + pulse, characterise.CLOCK_NS])
        assert start_level(found.inputs["D"]) == old
    assert crossings(stimulus.inputs["D"], VDD / 2) == pytest.approx([characterise.CLOCK_NS - 0.2])
    assert crossings(reference.inputs["D"], VDD / 2) == pytest.approx([FIRST + pulse])
    # the clocked copy adds nothing to the plan: one copy, the same transients
    plain = search_named(name)
    assert search.copies == ("clocked",) and search_stop(search) == search_stop(plain)


def search_stop(search):
    return [characterise.search_stop_ns(search, value) for value in (search.low_ns, search.high_ns)]


# Hand edges of a clocked hold: D takes the new level as the pulse falls and steps back after the
# clock under test, which comes at CLOCK_NS at every clock slew; the plain copy keeps the new level.
@pytest.mark.parametrize("search", CLOCKED_HOLDS, ids=lambda search: search.job)
def test_clocked_hold_stores_the_old_level_first(search):
    pulse = characterise.CLOCKED_PULSE_NS
    assert search.clock_ns == characterise.CLOCK_NS
    plain, clocked = characterise.search_stimuli(search, 0.3, VDD)
    new = int(search.name == "hold_fall")
    assert (start_level(plain.inputs["D"]), start_level(clocked.inputs["D"])) == (new, 1 - new)
    assert crossings(plain.inputs["D"], VDD / 2) == pytest.approx([characterise.CLOCK_NS + 0.3])
    assert crossings(clocked.inputs["D"], VDD / 2) == pytest.approx([FIRST + pulse, characterise.CLOCK_NS + 0.3])
    assert crossings(clocked.inputs["CLK"], VDD / 2) == pytest.approx([FIRST, FIRST + pulse, characterise.CLOCK_NS])
    reference = characterise.search_stimulus(search, 0.3, VDD, reference=True, copy="clocked")
    assert crossings(reference.inputs["D"], VDD / 2) == pytest.approx([FIRST + pulse])


# The latest setup that a clocked copy allows puts D's ramp start at the start of the pulse's fall:
# CLOCK_NS less 1 ns less FIRST. 1 ps more fails.
@pytest.mark.parametrize("extra, allowed", [(0.0, True), (0.001, False)])
def test_clocked_copy_refuses_an_edge_before_its_pulse_falls(extra, allowed):
    (search,) = [search for search in characterise.searches(SENSE) if search.name == "setup_fall"]
    value = characterise.CLOCK_NS - FIRST - characterise.CLOCKED_PULSE_NS + extra
    if allowed:
        assert characterise.search_stimulus(search, value, VDD)
    else:
        with pytest.raises(characterise.CharacteriseError, match="^setup_fall: D moves at .* before the pulse"):
            characterise.search_stimulus(search, value, VDD)


def test_unknown_copy_fails():
    with pytest.raises(characterise.CharacteriseError, match="^setup_rise has no copy clocked$"):
        characterise.search_stimulus(search_named("setup_rise"), 0.3, VDD, copy="clocked")


@pytest.mark.parametrize("name, pin, moves", [
    ("setup_rise", "D", True), ("setup_fall", "D", True), ("recovery", "RESET_B", True),
    ("hold_rise", "D", False), ("hold_fall", "D", False),
])
def test_reference_moves_long_before_the_clock_or_not_at_all(name, pin, moves):
    search = search_named(name)
    stimulus = characterise.search_stimulus(search, 0.0, VDD, reference=True)
    early = characterise.LEAD_NS + characterise.ramp_ns(characterise.SLEWS_NS[0]) / 2
    assert crossings(stimulus.inputs[pin], VDD / 2) == (pytest.approx([early]) if moves else [])
    assert stimulus.criterion == "pushout"


@pytest.mark.parametrize("name", ["removal", "width_reset_clk1"])
def test_only_push_out_tests_have_a_reference(name):
    search = search_named(name)
    with pytest.raises(characterise.CharacteriseError, match=f"^{name} has no reference$"):
        characterise.search_stimulus(search, 0.0, VDD, reference=True)


def test_unknown_search():
    with pytest.raises(characterise.CharacteriseError, match="^no search named width_d$"):
        characterise.search_stimulus(characterise.Search("width_d", 0.02, 4.0), 0.3, VDD)


# SEARCH STEPS

def search_named(name):
    """The search of NAME at the nominal slew."""
    (search,) = [search for search in characterise.SEARCHES
                 if search.name == name and search.clock_slew == characterise.NOMINAL_SLEW]
    return search


def test_push_out_step_reads_q_at_the_reference_delay_and_a_tenth(flip_flop, corner, seeds):
    cell, netlist = flip_flop
    search = search_named("setup_rise")
    deck, _ = characterise.search_deck(cell, corner, netlist, search, CU, seeds)
    lines = characterise.search_step(deck, search, 0.2, VDD, reference_delays={"test": 4e-10})
    (check,) = [line for line in lines if line.startswith("meas tran q_check_test")]
    assert float(check.split("at=")[1]) == pytest.approx(characterise.CLOCK_NS * 1e-9 + 1.1 * 4e-10)
    stop = characterise.CLOCK_NS + 0.2 + characterise.SEARCH_WINDOW_NS
    assert f"tran 1p {stop:.6g}n 0 1000p" in lines
    assert any(line.startswith("alter @vd_test[pwl]") for line in lines)
    assert not any(line.startswith("alter @vreset_b") for line in lines)


def test_each_copy_is_read_at_its_own_reference(flip_flop, corner, seeds):
    cell, netlist = flip_flop
    search = search_named("width_clk_low")
    deck, stimuli = characterise.search_deck(cell, corner, netlist, search, CU, seeds)
    assert [instance["name"] for instance in deck.instances] == ["d1", "d0"]
    lines = characterise.search_step(deck, search, 0.2, VDD, reference_delays={"d1": 4e-10, "d0": 5e-10})
    for copy, delay in (("d1", 4e-10), ("d0", 5e-10)):
        (check,) = [line for line in lines if line.startswith(f"meas tran q_check_{copy} ")]
        assert f"v({copy}_q)" in check
        assert float(check.split("at=")[1]) == pytest.approx(search.clock_ns * 1e-9 + 1.1 * delay)
        assert any(line.startswith(f"alter @vclk_{copy}[pwl]") for line in lines)
    reference = characterise.reference_step(deck, search, VDD)
    assert sum(line.startswith("meas tran reference_delay_") for line in reference) == 2


# Unequal copies in both orders: a step passes only when both copies pass.
@pytest.mark.parametrize("d1, d0, passed", [(3.2, 0.1, True), (3.2, 3.2, False), (0.1, 0.1, False)])
def test_step_needs_every_copy(d1, d0, passed):
    stimuli = characterise.search_stimuli(search_named("width_clk_high"), 0.3, VDD)
    values = {"q_final_d1": d1, "q_check_d1": d1, "q_final_d0": d0, "q_check_d0": d0}
    assert characterise.judge_copies(values, stimuli, {"d1": 4e-10, "d0": 4e-10}, VDD) is passed


def test_missing_measure_of_one_copy_fails():
    stimuli = characterise.search_stimuli(search_named("width_clk_high"), 0.3, VDD)
    values = {"q_final_d1": 0.1, "q_check_d1": 0.1, "q_final_d0": 0.1}
    with pytest.raises(characterise.CharacteriseError, match="measures missing: q_check"):
        characterise.judge_copies(values, stimuli, {"d1": 4e-10, "d0": 4e-10}, VDD)


@pytest.mark.parametrize("name, reference", [("setup_rise", None), ("removal", 4e-10)])
def test_reference_delay_goes_with_push_out_only(flip_flop, corner, seeds, name, reference):
    cell, netlist = flip_flop
    search = search_named(name)
    deck, _ = characterise.search_deck(cell, corner, netlist, search, CU, seeds)
    with pytest.raises(characterise.CharacteriseError, match="reference delays go with a push-out test"):
        characterise.search_step(deck, search, 0.2, VDD, reference_delays=None if reference is None
                                 else {"test": reference})


def test_reference_step_measures_clk_to_q(flip_flop, corner, seeds):
    cell, netlist = flip_flop
    search = search_named("setup_fall")
    deck, _ = characterise.search_deck(cell, corner, netlist, search, CU, seeds)
    lines = characterise.reference_step(deck, search, VDD)
    (measure,) = [line for line in lines if line.startswith("meas tran reference_delay")]
    assert "trig v(clk_test) val=1.65 rise=1" in measure and "targ v(test_q) val=1.65 fall=1" in measure


# TABLE DECKS

@pytest.mark.parametrize("kind, side", [("clock", "rise"), ("clock", "fall"), ("reset", "clk1_d0")])
def test_table_deck_has_one_load_on_each_output(flip_flop, corner, seeds, kind, side):
    cell, netlist = flip_flop
    deck, spans = characterise.flip_flop_table_deck(cell, corner, netlist, kind, side, 3, CU, seeds)
    load = characterise.loads_farads(CU)[3]
    assert [(instance["name"], instance["loads"]) for instance in deck.instances] == \
        [("q", [("q_q", f"{load:.6g}")]), ("q_n", [("q_n_q_n", f"{load:.6g}")])]
    assert len(deck.runs) == len(characterise.SLEWS_NS)
    pin = "clk" if kind == "clock" else "reset_b"
    for slew, run in zip(characterise.SLEWS_NS, deck.runs):
        assert run["stop_ns"] == pytest.approx(characterise.LEAD_NS + characterise.period_ns(slew, corner))
        (alter,) = run["alters"]
        assert alter.startswith(f"alter @v{pin}[pwl] = [ ")
    assert sorted(spans) == sorted(f"{copy}_s{index}" for copy in ("q", "q_n") for index in range(5))
    assert deck.transients == 5
    assert deck.copy_ns == pytest.approx(2 * sum(run["stop_ns"] for run in deck.runs))


@pytest.mark.parametrize("kind, side, trigger, q, q_n", [
    ("clock", "rise", "v(clk) val=1.65 rise=1", "rise", "fall"),
    ("clock", "fall", "v(clk) val=1.65 rise=1", "fall", "rise"),
    ("reset", "clk1_d1", "v(reset_b) val=1.65 fall=1", "fall", "rise"),
])
def test_table_deck_measures_the_edge_that_each_output_takes(flip_flop, corner, seeds, kind, side, trigger, q, q_n):
    cell, netlist = flip_flop
    deck, _ = characterise.flip_flop_table_deck(cell, corner, netlist, kind, side, 2, CU, seeds)
    for run, index in zip(deck.runs, range(5)):
        (delay_q,) = [line for line in run["lines"] if line.startswith(f"meas tran q_delay_s{index} ")]
        (delay_q_n,) = [line for line in run["lines"] if line.startswith(f"meas tran q_n_delay_s{index} ")]
        assert f"trig {trigger}" in delay_q and f"targ v(q_q) val=1.65 {q}=1" in delay_q
        assert f"trig {trigger}" in delay_q_n and f"targ v(q_n_q_n) val=1.65 {q_n}=1" in delay_q_n


def test_table_deck_edges_sit_after_the_lead(flip_flop, corner, seeds):
    cell, netlist = flip_flop
    deck, _ = characterise.flip_flop_table_deck(cell, corner, netlist, "reset", "clk0_d1", 0, CU, seeds)
    for slew, run in zip(characterise.SLEWS_NS, deck.runs):
        values = [float(number) for number in re.findall(r"[-0-9.e]+", run["alters"][0].split("=", 1)[1])]
        times, volts = values[0::2], values[1::2]
        assert volts == [VDD, VDD, 0.0]
        ramp = characterise.ramp_ns(slew)
        assert [time * 1e9 for time in times] == pytest.approx([0.0, characterise.LEAD_NS, characterise.LEAD_NS + ramp],
                                                              abs=1e-5)


def test_table_deck_refuses_an_unknown_kind(flip_flop, corner, seeds):
    cell, netlist = flip_flop
    with pytest.raises(characterise.CharacteriseError, match="no table deck of kind removal"):
        characterise.flip_flop_table_deck(cell, corner, netlist, "removal", "rise", 0, CU, seeds)


def test_table_deck_needs_the_seed_of_its_state(flip_flop, corner, seeds):
    cell, netlist = flip_flop
    partial = {name: value for name, value in seeds.items() if not name.startswith("q1_clk1_d0_")}
    with pytest.raises(characterise.CharacteriseError, match="seed of state q1_clk1_d0: measure q1_clk1_d0_q missing"):
        characterise.flip_flop_table_deck(cell, corner, netlist, "reset", "clk1_d0", 0, CU, partial)
    garbled = seeds | {"q1_clk0__x1_master": float("nan")}
    with pytest.raises(characterise.CharacteriseError, match="q1_clk0__x1_master is not a number"):
        characterise.flip_flop_table_deck(cell, corner, netlist, "reset", "clk0_d1", 0, CU, garbled)


def test_runs_render_as_one_control_block(flip_flop, corner, seeds):
    cell, netlist = flip_flop
    deck, _ = characterise.flip_flop_table_deck(cell, corner, netlist, "clock", "fall", 0, CU, seeds)
    text = deck.text(characterise.spice.kit_paths())
    assert text.count(".control") == 1 and ".tran " not in text
    assert text.count("\ntran 1p ") == 5 and text.count("\nalter @vclk[pwl]") == 5
    assert text.index("alter @vclk") < text.index("\ntran 1p ") < text.index("meas tran q_delay_s0")
    assert text.count(".nodeset ") == 2 * (2 + len(characterise.internal_nodes(netlist, FLIP_FLOP)))


# EXECUTION ORDER

class StandIn:
    """A runner that records what it ran and with which seeds, and fails where it is told to."""

    def __init__(self, failing=()):
        self.failing = set(failing)
        self.ran = []
        self.lock = threading.Lock()

    def run(self, job, cu, seeds):
        with self.lock:
            self.ran.append((job.cell, job.corner, job.name, seeds))
        if (job.cell, job.corner, job.name) in self.failing:
            raise characterise.CharacteriseError(f"{job.cell} {job.corner} {job.name}: failed here")
        return f"{job.cell} {job.corner} {job.name} values"


def stand_in_jobs():
    jobs = []
    for cell in ("first", "second"):
        jobs.append(characterise.Job(cell, "tt", "static", 1, 1.0, 1.0, ("static",)))
        for name, device_ns in (("small", 1.0), ("large", 9.0)):
            jobs.append(characterise.Job(cell, "tt", name, 1, 1.0, device_ns, ("deck",), seeded=True))
        jobs.append(characterise.Job(cell, "tt", "free", 1, 1.0, 5.0, ("deck",)))
    return jobs


def test_seeded_jobs_get_the_static_run_of_their_cell():
    runner = StandIn()
    results, failures, seconds = characterise.execute(runner, stand_in_jobs(), {}, workers=2)
    assert failures == []
    assert len(results) == 8 and set(seconds) == {("first", "tt"), ("second", "tt")}
    for cell, corner, name, seeds in runner.ran:
        if name in ("small", "large"):
            assert seeds == f"{cell} tt static values"
            position = runner.ran.index((cell, corner, "static", None))
            assert runner.ran.index((cell, corner, name, seeds)) > position
        else:
            assert seeds is None


def test_larger_jobs_start_first():
    runner = StandIn()
    characterise.execute(runner, stand_in_jobs(), {}, workers=1)
    names = [name for cell, _, name, _ in runner.ran if cell == "first"]
    assert names.index("large") < names.index("small")
    assert [name for _, _, name, seeds in runner.ran if seeds is None][:2] == ["free", "free"]


def test_failed_static_run_fails_its_seeded_jobs_only():
    runner = StandIn(failing=[("first", "tt", "static")])
    results, failures, _ = characterise.execute(runner, stand_in_jobs(), {}, workers=2)
    assert failures == [
        "first tt static: failed here",
        "first tt small: not run, the static run failed",
        "first tt large: not run, the static run failed",
    ]
    assert ("second", "tt", "large") in results and ("first", "tt", "free") in results
    assert not any(cell == "first" and name in ("small", "large") for cell, _, name, _ in runner.ran)


def test_failures_are_listed_in_plan_order():
    runner = StandIn(failing=[("second", "tt", "small"), ("first", "tt", "free"), ("first", "tt", "large")])
    _, failures, _ = characterise.execute(runner, stand_in_jobs(), {}, workers=2)
    assert failures == ["first tt large: failed here", "first tt free: failed here", "second tt small: failed here"]


def test_seeded_job_needs_seeds(flip_flop, corner):
    cell, netlist = flip_flop
    job = characterise.Job(FLIP_FLOP, "tt", "clock/rise0", 5, 1.0, 1.0, ("deck", None), seeded=True)
    runner = characterise.Runner([cell], [corner], {FLIP_FLOP: netlist}, ROOT / "build" / "unused", None)
    with pytest.raises(characterise.CharacteriseError, match="^ot_hv_dfrbp_tg_1 tt clock/rise0: no static run"):
        runner.run(job, {}, None)


# TABLES FROM THE DECKS

BASE_PJ = 0.2    # supply energy of every event beyond the load's C V^2


def delay_ns(kind, side, load_index, slew_index, copy):
    """A value that names its deck, so that a table entry shows where it came from."""
    sides = {"rise": 0, "fall": 1, **{state: 2 + index for index, (state, *_) in enumerate(characterise.RESET_STATES)}}
    return 1 + slew_index + 0.1 * load_index + 0.01 * sides[side] + 0.001 * (copy == "q_n") + 0.5 * (kind == "reset")


def synthetic_results(corner, cu):
    vdd = corner.vdd
    loads = characterise.loads_farads(cu)
    cell = characterise.Cell(FLIP_FLOP, "flip_flop", characterise.FLIP_FLOP_PORTS, 1.0)
    _, _, charges, states = characterise.static_sequence(cell)
    static = {}
    for pin in charges:
        label = pin.replace("@", "_").lower()
        static |= {f"{label}_rise_charge": -1e-15 * vdd, f"{label}_fall_charge": 1e-15 * vdd}
    leakage = {}
    for state, (_, condition) in states.items():
        leakage |= {f"{state}_leak": 0.0, f"{state}_q": condition["Q"] * vdd, f"{state}_q_n": (1 - condition["Q"]) * vdd}
    results = {"static": static, "leakage": (leakage, None)}
    for toggle, *_ in characterise.INPUT_TOGGLES:
        values, spans = {}, {}
        for index in range(len(characterise.SLEWS_NS)):
            for label in ("first", "second"):
                values[f"{toggle}{index}_{label}_q"] = -1e-15
                spans[f"{toggle}{index}_{label}"] = 10.0
        results[f"energy/{toggle}"] = (values, spans)
    sides = [("clock", side) for side, *_ in characterise.CLOCK_SIDES]
    sides += [("reset", state) for state, *_ in characterise.RESET_STATES]
    for kind, side in sides:
        for load_index, load in enumerate(loads):
            values, spans = {}, {}
            for index in range(len(characterise.SLEWS_NS)):
                for copy in ("q", "q_n"):
                    delay = delay_ns(kind, side, load_index, index, copy)
                    values[f"{copy}_delay_s{index}"] = delay * 1e-9
                    values[f"{copy}_slew_s{index}"] = 2 * delay * 1e-9
                    # every event draws C V^2 of its load and the same base energy
                    values[f"{copy}_s{index}_q"] = -(load * vdd + BASE_PJ * 1e-12 / vdd)
                    spans[f"{copy}_s{index}"] = 10.0
            results[f"{kind}/{side}{load_index}"] = (values, spans)
    for search in characterise.SEARCHES:
        results[search.job] = (0.1 + 0.01 * search.clock_slew, [])
    return cell, results


def arc(data, pin, related):
    (found,) = [arc for arc in data["arcs"] if arc["pin"] == pin and arc["related"] == related]
    return found


def power(data, pin, related):
    (found,) = [power for power in data["energy"] if power["pin"] == pin and power.get("related") == related]
    return found


def test_clock_tables_come_from_the_deck_of_their_edge(corner):
    cell, results = synthetic_results(corner, CU)
    data = characterise.collect(cell, corner, results, CU)
    for pin, copy, edges in (("Q", "q", {"rise": "rise", "fall": "fall"}), ("Q_N", "q_n", {"rise": "fall", "fall": "rise"})):
        found = arc(data, pin, "CLK")
        for edge, side in edges.items():
            for index in range(5):
                for load_index in range(5):
                    delay = delay_ns("clock", side, load_index, index, copy)
                    assert found[f"cell_{edge}"][index][load_index] == pytest.approx(delay)
                    assert found[f"{edge}_transition"][index][load_index] == pytest.approx(2 * delay)


def test_reset_tables_take_the_slowest_side_state(corner):
    cell, results = synthetic_results(corner, CU)
    data = characterise.collect(cell, corner, results, CU)
    slowest = characterise.RESET_STATES[-1][0]
    for pin, copy, group in (("Q", "q", "cell_fall"), ("Q_N", "q_n", "cell_rise")):
        found = arc(data, pin, "RESET_B")
        assert set(found) == {"pin", "related", "type", "sense", group, group.replace("cell", "").strip("_") + "_transition"}
        assert found[group][4][2] == pytest.approx(delay_ns("reset", slowest, 2, 4, copy))
    # the slowest state is the first one in the other order
    reordered = dict(results)
    first, last = characterise.RESET_STATES[0][0], slowest
    for load_index in range(5):
        reordered[f"reset/{first}{load_index}"] = results[f"reset/{last}{load_index}"]
        reordered[f"reset/{last}{load_index}"] = results[f"reset/{first}{load_index}"]
    data = characterise.collect(cell, corner, reordered, CU)
    assert arc(data, "Q", "RESET_B")["cell_fall"][4][2] == pytest.approx(delay_ns("reset", slowest, 2, 4, "q"))


def test_load_energy_comes_off_where_the_loaded_output_rises(corner):
    cell, results = synthetic_results(corner, CU)
    data = characterise.collect(cell, corner, results, CU)
    loads = characterise.loads_farads(CU)
    for pin in ("Q", "Q_N"):
        found = power(data, pin, "CLK")
        for load_index, load in enumerate(loads):
            assert found["rise"][0][load_index] == pytest.approx(BASE_PJ)
            assert found["fall"][0][load_index] == pytest.approx(BASE_PJ + load * corner.vdd ** 2 * 1e12)
    assert power(data, "Q_N", "RESET_B")["rise"][0][4] == pytest.approx(BASE_PJ)
    assert power(data, "Q", "RESET_B")["fall"][0][4] == pytest.approx(BASE_PJ + loads[4] * corner.vdd ** 2 * 1e12)


@pytest.mark.parametrize("job, name", [("clock/fall3", "q_n_delay_s2"), ("reset/clk1_d0", "q_slew_s0"),
                                       ("energy/d_clk1", "d_clk11_second_q")])
def test_missing_measure_of_a_deck_fails(corner, job, name):
    cell, results = synthetic_results(corner, CU)
    key = job if job in results else f"{job}0"
    values, spans = results[key]
    results[key] = ({entry: value for entry, value in values.items() if entry != name}, spans)
    with pytest.raises(characterise.CharacteriseError, match=f"measure {name} missing"):
        characterise.collect(cell, corner, results, CU)


def test_hold_tables_follow_the_clock_slews(corner):
    cell, results = synthetic_results(corner, CU)
    constraints = characterise.collect(cell, corner, results, CU)["constraints"]
    for name in ("hold_rise", "hold_fall"):
        assert constraints[name] == pytest.approx([0.1 + 0.01 * index for index in range(5)])
    assert constraints["setup_rise"] == pytest.approx(0.1)


def test_hold_tables_read_back_from_the_liberty(corner, tmp_path):
    cell, results = synthetic_results(corner, CU)
    data = characterise.collect(cell, corner, results, CU)
    data["constraints"]["hold_fall"] = [0.3, 0.2, 0.25, 0.4, 0.5]
    path = tmp_path / "synthetic.lib"
    path.write_text(characterise.liberty(corner, [data], CU, "a test"))
    library = verilog.read_library(path)
    pin = verilog._pin(verilog.find_cell(library, cell.name), "D")
    rise = verilog.constraint_table(library, pin, "CLK", "hold_rising", "rise_constraint")
    fall = verilog.constraint_table(library, pin, "CLK", "hold_rising", "fall_constraint")
    assert rise.variable == "related_pin_transition" and rise.index == characterise.SLEWS_NS
    assert rise.values == pytest.approx((0.1, 0.11, 0.12, 0.13, 0.14))
    assert fall.at(related_pin_transition=0.35) == pytest.approx(0.225)
    setup = verilog.constraint_table(library, pin, "CLK", "setup_rising", "rise_constraint")
    assert setup.variable is None and setup.values == pytest.approx(0.1)
