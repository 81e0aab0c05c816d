import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy
import pytest
from liberty.parser import parse_liberty

from otrank import characterise, cu, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
INVERTER = "ot_hv_inv_1"
FLIP_FLOP = "ot_hv_dfrbp_tg_1"
CORNER = "tt"

# AGREEMENT
DELAY = 0.02
SLEW = 0.03
CAPACITANCE = 0.15
ENERGY = 0.10

# THRESHOLDS, AS SHARES OF THE SUPPLY
HALF, LOW, HIGH = 0.5, 0.2, 0.8
SETTLED = 0.10
PUSHOUT = 0.10

# GRID POINTS (slew index, load index)
VERILOG_POINT = (1, 2)       # the point of the Verilog specify blocks
SPLIT_POINT = (4, 1)         # rise and fall delays differ by 70 % here, slews by 5 %

# INVERTER TESTBENCH
RISE_NS, FALL_NS, STOP_NS = 3.0, 15.0, 27.0
ENERGY_WINDOWS_NS = {"a_rise": (1.5, 13.5), "a_fall": (13.5, 25.5)}

# RESISTOR STEP INTO D
RESISTANCE = 100e3
LINEAR_F = 10e-15
STEP_NS = (0.5, 10.5, 20.5)  # rise, fall, stop

# SETUP SWEEP
SWEEP_FROM_NS = -0.100
SWEEP_STEP_NS = 0.005
SWEEP_COPIES = 31
RESET_NS, REFERENCE_NS, CLOCK_NS, SWEEP_STOP_NS = 1.0, 3.0, 6.0, 11.0

DECKS = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)


def agrees(theirs, mine, tolerance):
    return abs(theirs / mine - 1) <= tolerance


def test_agreement_limit():
    assert agrees(1.0199, 1.0, DELAY) and agrees(0.9801, 1.0, DELAY)
    assert not agrees(1.0201, 1.0, DELAY) and not agrees(0.9799, 1.0, DELAY)
    assert not agrees(2.0, 1.0, CAPACITANCE) and not agrees(0.5, 1.0, CAPACITANCE)


# WAVEFORMS

def render(template, corner, kit, netlist, **values):
    return DECKS.get_template(template).render(
        corner=corner.name, models=spice.corner_lib(corner.process, kit), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", netlist=str(netlist), **values)


def simulate(folder, template, corner, kit, netlist, **values):
    name = Path(template).name.split(".")[0]
    spice.run_deck(folder, render(template, corner, kit, netlist, output=f"{name}.dat", **values), kit, name=name)
    path = Path(folder) / f"{name}.dat"
    header = path.read_text().split("\n", 1)[0].split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape[1] == len(header), f"{path}: {data.shape[1]} columns under {len(header)} names"
    return {label: data[:, index] for index, label in enumerate(header)}


def crossing(time, wave, level, rising, after=0.0):
    before, now = wave[:-1], wave[1:]
    hits = (before < level) & (now >= level) if rising else (before > level) & (now <= level)
    found = numpy.flatnonzero(hits & (time[1:] > after))
    if not found.size:
        raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    index = found[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def test_crossing():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = numpy.array([0.0, 1.0, 3.0, 1.0, 0.0])
    assert crossing(time, wave, 2.0, True) == pytest.approx(1.5)
    assert crossing(time, wave, 2.0, False) == pytest.approx(2.5)
    assert crossing(time, wave, 0.5, False, after=3.0) == pytest.approx(3.5)
    with pytest.raises(AssertionError, match=r"^no rising crossing of 2 V after 2 s$"):
        crossing(time, wave, 2.0, True, after=2.0)


def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    return numpy.trapezoid(numpy.interp(points, time, current), points)


def test_charge():
    time = numpy.array([0.0, 1.0, 2.0, 4.0])
    current = numpy.array([0.0, 2.0, 2.0, 0.0])
    assert charge(time, current, 0.0, 4.0) == pytest.approx(5.0)
    assert charge(time, current, 0.5, 3.0) == pytest.approx(0.5 * 1.5 + 2.0 + 1.5)


def ramp_ns(slew_ns):
    return slew_ns / (HIGH - LOW)


def pwl(points):
    return " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)


def edge_points(t50_ns, slew_ns, vdd, rising=True):
    half = ramp_ns(slew_ns) / 2
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    return [(t50_ns - half, before), (t50_ns + half, after)]


# FIXTURES

@pytest.fixture(scope="module")
def kit():
    return spice.kit_paths()


@pytest.fixture(scope="module")
def corner():
    return characterise.load_corners([CORNER])[0]


@pytest.fixture(scope="module")
def unit_f(kit, tmp_path_factory):
    return cu.measure(CORNER, tmp_path_factory.mktemp("cu"), kit).value_f


@pytest.fixture(scope="module")
def inverter_library(tmp_path_factory, netlists):
    folder = tmp_path_factory.mktemp("inverter")
    code = characterise.main([INVERTER, "--corners", CORNER, "--extracted", str(netlists["extracted"]),
                              "--out", str(folder / "lib"), "--work", str(folder / "work"), "--workers", "2"])
    assert code == 0
    (path,) = (folder / "lib").glob("*.lib")
    library = parse_liberty(path.read_text())
    pin = library.get_group("cell", INVERTER).get_group("pin", "Y")
    (timing,) = pin.get_groups("timing")
    (power,) = pin.get_groups("internal_power")
    return library, timing, power


def table(group, name):
    return numpy.asarray(group.get_group(name).get_array("values"))


def axes(timing):
    cell_rise = timing.get_group("cell_rise")
    return (numpy.asarray(cell_rise.get_array("index_1"))[0], numpy.asarray(cell_rise.get_array("index_2"))[0])


@pytest.fixture(scope="module")
def inverter_waves(inverter_library, corner, kit, tmp_path_factory, netlists):
    slews, loads_pf = axes(inverter_library[1])
    copies = []
    for name, (slew, load) in (("verilog", VERILOG_POINT), ("split", SPLIT_POINT)):
        points = [(0.0, 0.0), *edge_points(RISE_NS, slews[slew], corner.vdd),
                  *edge_points(FALL_NS, slews[slew], corner.vdd, rising=False)]
        copies.append({"name": name, "pwl": pwl(points), "load": f"{loads_pf[load]:g}p"})
    copies.append({"name": "quiet", "pwl": "0 0", "load": f"{loads_pf[VERILOG_POINT[1]]:g}p"})
    return simulate(tmp_path_factory.mktemp("edges"), "inverter_edges.sp.j2", corner, kit,
                    netlists["extracted"] / f"{INVERTER}.spice",
                    copies=copies, stop=f"{STOP_NS:g}n")


def edges(waves, name, vdd):
    """Delays and 20 to 80 % slews of one copy, in ns."""
    time, a, y = waves["time"], waves[f"v(a_{name})"], waves[f"v(y_{name})"]
    found = {}
    for output, rises, after in (("fall", False, 0.0), ("rise", True, (RISE_NS + FALL_NS) / 2 * 1e-9)):
        start = crossing(time, a, HALF * vdd, not rises, after)
        first, second = (LOW, HIGH) if rises else (HIGH, LOW)
        found[f"{output}_delay"] = crossing(time, y, HALF * vdd, rises, after) - start
        found[f"{output}_slew"] = (crossing(time, y, second * vdd, rises, after)
                                   - crossing(time, y, first * vdd, rises, after))
    return {key: value * 1e9 for key, value in found.items()}


# INVERTER TABLES

def test_library_axes(inverter_library, unit_f):
    library, timing, _ = inverter_library
    for name, value in (("input_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                        ("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_fall", 80)):
        assert library[name] == value, name
    slews, loads_pf = axes(timing)
    assert list(slews) == list(characterise.SLEWS_NS)
    assert loads_pf == pytest.approx([multiple * unit_f * 1e12 for multiple in characterise.LOADS_CU], rel=1e-3)


@pytest.mark.parametrize("name, point", [("verilog", VERILOG_POINT), ("split", SPLIT_POINT)])
@pytest.mark.parametrize("figure, tolerance, rise, fall", [
    ("delay", DELAY, "cell_rise", "cell_fall"),
    ("slew", SLEW, "rise_transition", "fall_transition"),
])
def test_inverter_table_point(inverter_library, inverter_waves, corner, name, point, figure, tolerance, rise, fall):
    timing = inverter_library[1]
    mine = edges(inverter_waves, name, corner.vdd)
    theirs = {"rise": table(timing, rise)[point], "fall": table(timing, fall)[point]}
    for edge in ("rise", "fall"):
        print(f"{figure} {edge} at {point}: characteriser {theirs[edge]:.5f} ns, "
              f"own testbench {mine[f'{edge}_{figure}']:.5f} ns")
        assert agrees(theirs[edge], mine[f"{edge}_{figure}"], tolerance), (edge, theirs[edge], mine)


@pytest.mark.parametrize("figure, tolerance, rise, fall", [
    ("delay", DELAY, "cell_rise", "cell_fall"),
    ("slew", SLEW, "rise_transition", "fall_transition"),
])
def test_swapped_rise_and_fall_would_fail(inverter_library, inverter_waves, corner, figure, tolerance, rise, fall):
    timing = inverter_library[1]
    mine = edges(inverter_waves, "split", corner.vdd)
    theirs_rise, theirs_fall = table(timing, rise)[SPLIT_POINT], table(timing, fall)[SPLIT_POINT]
    assert not (agrees(theirs_rise, mine[f"fall_{figure}"], tolerance)
                and agrees(theirs_fall, mine[f"rise_{figure}"], tolerance)), (theirs_rise, theirs_fall, mine)


def test_inverter_internal_energy(inverter_library, inverter_waves, corner):
    # Supply charge of the switching copy less that of a copy whose input stays low, so
    # that leakage drops out. The load's C V^2 is drawn on the rising output.
    _, timing, power = inverter_library
    load_f = axes(timing)[1][VERILOG_POINT[1]] * 1e-12
    time = inverter_waves["time"]
    drawn = inverter_waves["i(vdd_quiet)"] - inverter_waves["i(vdd_verilog)"]
    vdd = corner.vdd
    mine = {
        "fall": vdd * charge(time, drawn, *(edge * 1e-9 for edge in ENERGY_WINDOWS_NS["a_rise"])) * 1e12,
        "rise": (vdd * charge(time, drawn, *(edge * 1e-9 for edge in ENERGY_WINDOWS_NS["a_fall"]))
                 - load_f * vdd ** 2) * 1e12,
    }
    theirs = {"rise": table(power, "rise_power")[VERILOG_POINT], "fall": table(power, "fall_power")[VERILOG_POINT]}
    total = mine["rise"] + mine["fall"]
    print(f"internal energy at {VERILOG_POINT}: characteriser rise {theirs['rise']:.5f} + fall {theirs['fall']:.5f} "
          f"pJ, own testbench rise {mine['rise']:.5f} + fall {mine['fall']:.5f} pJ")
    assert total > 0
    assert agrees(theirs["rise"] + theirs["fall"], total, ENERGY), (theirs, mine)
    # each edge on its own, against a tenth of the sum, so that swapped edges fail
    for edge in ("rise", "fall"):
        assert abs(theirs[edge] - mine[edge]) <= ENERGY * total, (edge, theirs, mine)


# D PIN CAPACITANCE

@pytest.fixture(scope="module")
def static_values(flip_flop, corner, unit_f, kit, tmp_path_factory):
    cell, netlist = flip_flop
    deck, _, _ = characterise.static_deck(cell, corner, netlist, unit_f)
    return spice.run_deck(tmp_path_factory.mktemp("static"), deck.text(kit), kit, name="static").values


def characterised_d(values, vdd):
    """The characteriser's D capacitance in F: the worse of CLK low and CLK high on each edge."""
    found = {}
    for edge, sign in (("rise", -1), ("fall", 1)):
        found[edge] = characterise.worst({label: sign * values[f"{label}_{edge}_charge"] / vdd
                                          for label in ("d", "d_clk1")})[1]
    return found


@pytest.fixture(scope="module")
def pin_step(corner, kit, tmp_path_factory, flip_flop):
    rise, fall, stop = STEP_NS
    points = [(0.0, 0.0), (rise, 0.0), (rise + 0.001, corner.vdd), (fall, corner.vdd), (fall + 0.001, 0.0)]
    return simulate(tmp_path_factory.mktemp("pin"), "pin_step.sp.j2", corner, kit, flip_flop[1], step=pwl(points),
                    resistance=f"{RESISTANCE:g}", linear=f"{LINEAR_F:g}", stop=f"{stop:g}n")


def matched_f(waves, node, vdd):
    """Linear capacitors that give the same 50 % delay through the resistor, rise and fall."""
    time, step, pin = waves["time"], waves["v(step)"], waves[f"v({node})"]
    middle = (STEP_NS[0] + STEP_NS[1]) / 2 * 1e-9
    found = []
    for rising, after in ((True, 0.0), (False, middle)):
        delay = crossing(time, pin, HALF * vdd, rising, after) - crossing(time, step, HALF * vdd, rising, after)
        found.append(delay / (RESISTANCE * math.log(2)))
    return found


def test_d_capacitance(static_values, pin_step, corner):
    vdd = corner.vdd
    assert matched_f(pin_step, "d_linear", vdd) == pytest.approx([LINEAR_F, LINEAR_F], rel=0.005)
    matched = {node: sum(matched_f(pin_step, node, vdd)) / 2 for node in ("d_clk0", "d_clk1")}
    theirs = characterised_d(static_values, vdd)
    capacitance = (theirs["rise"] + theirs["fall"]) / 2
    print(f"D capacitance: characteriser {capacitance * 1e15:.3f} fF, resistor step "
          f"{matched['d_clk0'] * 1e15:.3f} fF with CLK low, {matched['d_clk1'] * 1e15:.3f} fF with CLK high")
    assert agrees(capacitance, max(matched.values()), CAPACITANCE), (theirs, matched)


def test_d_charge_over_swing(static_values, pin_step, corner):
    # The charge through the resistor over each edge of the step, by the same definition
    # as the characteriser's but integrated here from the waveform.
    vdd = corner.vdd
    time = pin_step["time"]
    rise, fall, stop = (edge * 1e-9 for edge in STEP_NS)
    mine = {}
    for edge, start, end, sign in (("rise", 0.0, (rise + fall) / 2, 1), ("fall", (rise + fall) / 2, stop, -1)):
        mine[edge] = max(sign * charge(time, (pin_step["v(step)"] - pin_step[f"v({node})"]) / RESISTANCE,
                                       start, end) / vdd for node in ("d_clk0", "d_clk1"))
    theirs = characterised_d(static_values, vdd)
    for edge in ("rise", "fall"):
        print(f"D {edge} charge over the swing: characteriser {theirs[edge] * 1e15:.3f} fF, "
              f"own testbench {mine[edge] * 1e15:.3f} fF")
        assert agrees(theirs[edge], mine[edge], 0.02), (edge, theirs, mine)


# SETUP TIME

def setup_sweep(corner, kit, unit_f, offsets_ns, folder, netlist):
    """Pass or fail of each offset of D before CLK, with the search's criterion."""
    slew = characterise.SLEWS_NS[characterise.NOMINAL_SLEW]
    load = characterise.LOADS_CU[characterise.CONSTRAINT_LOAD] * unit_f
    vdd = corner.vdd
    waves = simulate(
        folder, "setup_sweep.sp.j2", corner, kit, netlist, load=f"{load:g}", stop=f"{SWEEP_STOP_NS:g}n",
        clock=pwl([(0.0, 0.0), *edge_points(CLOCK_NS, slew, vdd)]),
        reset=pwl([(0.0, 0.0), *edge_points(RESET_NS, slew, vdd)]),
        reference=pwl([(0.0, 0.0), *edge_points(REFERENCE_NS, slew, vdd)]),
        copies=[pwl([(0.0, 0.0), *edge_points(CLOCK_NS - offset, slew, vdd)]) for offset in offsets_ns])
    time = waves["time"]
    clock = crossing(time, waves["v(clk)"], HALF * vdd, True)
    reference = crossing(time, waves["v(q_reference)"], HALF * vdd, True, clock) - clock
    passed = []
    for index in range(len(offsets_ns)):
        q = waves[f"v(q{index})"]
        final = numpy.interp((SWEEP_STOP_NS - 0.5) * 1e-9, time, q)
        try:
            delay = crossing(time, q, HALF * vdd, True, clock) - clock
        except AssertionError:
            delay = math.inf
        passed.append(delay <= (1 + PUSHOUT) * reference and abs(final - vdd) <= SETTLED * vdd)
    return passed


def test_setup_rise(flip_flop, corner, unit_f, kit, tmp_path, static_values):
    cell, netlist = flip_flop
    netlists = {FLIP_FLOP: netlist}
    units = {corner.name: unit_f}
    (job,) = [job for job in characterise.plan([cell], [corner], netlists, units) if job.name == "setup_rise"]
    (search,) = [search for search in characterise.SEARCHES if search.name == "setup_rise"]
    runner = characterise.Runner([cell], [corner], netlists, tmp_path / "search", kit)
    offsets = [SWEEP_FROM_NS + index * SWEEP_STEP_NS for index in range(SWEEP_COPIES)]

    # the sweep runs beside the search, which is one transient at a time
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(setup_sweep, corner, kit, unit_f, offsets, tmp_path / "sweep", netlist)
        found, _ = runner.run(job, units, static_values)
        passed = sweep.result()

    first = next((index for index in range(len(passed)) if all(passed[index:])), None)
    assert first is not None, "the last offset of the sweep fails"
    assert first > 0, "every offset of the sweep passes"
    resolution = (search.high_ns - search.low_ns) / 2 ** characterise.STEPS
    print(f"setup_rise: search {found * 1e3:.2f} ps, sweep {offsets[first] * 1e3:.0f} ps")
    assert abs(found - offsets[first]) <= SWEEP_STEP_NS + resolution, (found, offsets[first], passed)


# SEEDED TABLE DECKS

SEQUENCE_NS = {"release": 1.0, "d_rise": 3.0, "clock": 6.0, "clock_fall": 9.0, "d_fall": 11.0, "reset": 14.0,
               "stop": 24.0}


@pytest.fixture(scope="module")
def sequence_start(flip_flop, corner, kit, unit_f, tmp_path_factory):
    """CLK to Q rise and RESET_B to Q fall into 4 C_u, from copies that reach their side states
    through their inputs rather than from a seeded operating point."""
    slew = characterise.SLEWS_NS[0]
    vdd = corner.vdd
    at = SEQUENCE_NS

    def wave(start, *edges):
        points, level = [(0.0, start * vdd)], start
        for edge in edges:
            points += edge_points(edge, slew, vdd, rising=not level)
            level = 1 - level
        return pwl(points)

    waves = simulate(
        tmp_path_factory.mktemp("sequence"), "sequence_start.sp.j2", corner, kit, flip_flop[1],
        load=f"{characterise.LOADS_CU[1] * unit_f:g}", stop=f"{at['stop']:g}n",
        clock_reset=wave(0, at["release"]), clock_d=wave(0, at["d_rise"]), clock_clk=wave(0, at["clock"]),
        reset_reset=wave(0, at["release"], at["reset"]), reset_d=wave(0, at["d_rise"], at["d_fall"]),
        reset_clk=wave(0, at["d_rise"] + 1.0, at["clock_fall"]))
    time, half = waves["time"], HALF * vdd
    clock = crossing(time, waves["v(clk_clock)"], half, True, 4e-9)
    reset = crossing(time, waves["v(reset_reset)"], half, False, 12e-9)
    return {"clock": crossing(time, waves["v(q_clock)"], half, True, clock) - clock,
            "reset": crossing(time, waves["v(q_reset)"], half, False, reset) - reset}


@pytest.fixture(scope="module")
def seeded(flip_flop, corner, kit, unit_f, static_values, tmp_path_factory):
    cell, netlist = flip_flop
    found = {}
    for kind, side in (("clock", "rise"), ("reset", "clk0_d0")):
        deck, _ = characterise.flip_flop_table_deck(cell, corner, netlist, kind, side, 1, unit_f, static_values)
        folder = tmp_path_factory.mktemp(kind)
        found[kind] = spice.run_deck(folder, deck.text(kit), kit, name=kind).values
    return found


def test_seeded_start_agrees_with_a_start_through_the_inputs(seeded, sequence_start):
    for kind in ("clock", "reset"):
        mine = seeded[kind]["q_delay_s0"]
        print(f"{kind} to Q into 4 C_u at 50 ps: seeded {mine * 1e12:.1f} ps, "
              f"through the inputs {sequence_start[kind] * 1e12:.1f} ps")
        assert agrees(mine, sequence_start[kind], DELAY / 4), (kind, mine, sequence_start[kind])


def test_later_slews_come_from_the_altered_source(flip_flop, corner, kit, unit_f, static_values, seeded, tmp_path):
    # The last transient alone, with its ramp written into the netlist and no alter, must give
    # what the fifth transient after four alters gave.
    cell, netlist = flip_flop
    deck, _ = characterise.flip_flop_table_deck(cell, corner, netlist, "clock", "rise", 1, unit_f, static_values)
    last = deck.runs[-1]
    ((source, wave),) = [(line.split("[")[0].removeprefix("alter @v"), line) for line in last["alters"]]
    slew = characterise.SLEWS_NS[-1]
    written = characterise.Wave(0, corner.vdd).edge(characterise.LEAD_NS + characterise.ramp_ns(slew) / 2, slew)
    assert wave == f"alter @v{source}[pwl] = [ {written.vector()} ]"
    deck.sources = [entry for entry in deck.sources if entry["name"] != source]
    deck.source(source, written)
    deck.runs = [{**last, "alters": []}]
    alone = spice.run_deck(tmp_path, deck.text(kit), kit, name="alone").values
    for name in ("q_delay_s4", "q_slew_s4", "q_n_delay_s4"):
        assert alone[name] == pytest.approx(seeded["clock"][name], rel=1e-6), name
    assert seeded["clock"]["q_delay_s4"] > 1.5 * seeded["clock"]["q_delay_s0"]

