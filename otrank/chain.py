import argparse
import bisect
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from otrank import bench, spice, verilog
from otrank.characterise import CharacteriseError, Corner, Wave, ramp_ns, read_ports
from otrank.mc import MonteCarloError, section_text
from otrank.stopped import StoppedError, read_waves, samples

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tech" / "ot_hv_benches.toml"
SIGNOFF = ROOT / "signoff" / "otrank.toml"
SECTION = "hold_chain"
COMMAND = "python3 -m otrank.chain"
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
WAVES = "chain.txt"
VECTORS = ("v(clk)", "v(q1)", "v(q2)")
PROBE = "probe.sp"
TAIL_NS = 1.0                      # simulated past the last judged sample

# Expected (Q1, Q2) after each rising clock edge, from (0, 0) out of reset. D of the first copy
# rises ahead of the first edge and falls ahead of the third.
EDGES = {"rise": (1, 0), "rise_next": (1, 1), "fall": (0, 1), "fall_next": (0, 0)}
RACES = {"rise": 1, "fall": 0}     # edges on which the second copy must keep its old Q, and D's new level
COPIES = ("q1", "q2")

# ngspice drops an alter of more than about 400 PWL points with a notice that is not an error,
# so the moved Q edge is resampled, and the D edge that ngspice then sees is measured.
EDGE_POINTS = 40
NEAR_RAIL = 0.02                   # share of VDD that bounds the moved Q edge
D_TOLERANCE_PS = 2.0

NUMBERS = ("load_ff", "limit", "edge_ns", "release_ns", "first_edge_ns", "period_ns", "data_lead_ns", "settle_ns",
           "max_step_ps", "margin_low_ns", "margin_high_ns", "probe_max_step_ps", "probe_capture_ns", "probe_race_ns")
SIGNED = ("margin_low_ns", "margin_high_ns")
CORNER_KEYS = ("process", "vdd", "temp")


class ChainError(RuntimeError):
    pass


# CONFIGURATION

@dataclass(frozen=True)
class Setup:
    liberty_corner: str
    load_ff: float
    limit: float
    edge_ns: float
    release_ns: float
    first_edge_ns: float
    period_ns: float
    data_lead_ns: float
    settle_ns: float
    max_step_ps: float
    probe_max_step_ps: float
    margin_low_ns: float
    margin_high_ns: float
    margin_steps: int
    probe_capture_ns: float
    probe_race_ns: float
    corners: dict


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_config(path=CONFIG):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ChainError(f"{bench.shown(path)}: cannot read ({error})") from None
    section = table.get(SECTION)
    if not isinstance(section, dict):
        raise ChainError(f"{bench.shown(path)}: no [{SECTION}] section")

    where = f"{bench.shown(path)} [{SECTION}]"
    known = {"liberty_corner", "margin_steps", "corner", *NUMBERS}
    unknown = sorted(set(section) - known)
    missing = sorted(known - set(section))
    if unknown or missing:
        raise ChainError(f"{where}: unknown keys {', '.join(unknown) or 'none'}; "
                         f"missing {', '.join(missing) or 'none'}")
    for key in NUMBERS:
        value = section[key]
        if not _number(value) or (key not in SIGNED and value <= 0):
            raise ChainError(f"{where}: {key} must be a {'' if key in SIGNED else 'positive '}number, not {value!r}")
    if not isinstance(section["liberty_corner"], str) or not section["liberty_corner"]:
        raise ChainError(f"{where}: liberty_corner must name a corner of the signoff configuration")
    steps = section["margin_steps"]
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 0:
        raise ChainError(f"{where}: margin_steps must be a count, not {steps!r}")
    if not section["margin_low_ns"] < section["margin_high_ns"]:
        raise ChainError(f"{where}: margin_low_ns must lie below margin_high_ns")
    if not section["limit"] < 0.5:
        raise ChainError(f"{where}: limit {section['limit']} VDD would take either rail")

    entries = section["corner"]
    if not isinstance(entries, dict) or not entries:
        raise ChainError(f"{where}: no [{SECTION}.corner.NAME] tables")
    corners = {}
    for name, entry in entries.items():
        here = f"{bench.shown(path)} [{SECTION}.corner.{name}]"
        if not isinstance(entry, dict) or sorted(entry) != sorted(CORNER_KEYS):
            raise ChainError(f"{here}: expected exactly {', '.join(CORNER_KEYS)}")
        if entry["process"] not in spice.CORNERS:
            raise ChainError(f"{here}: process {entry['process']!r} is none of {', '.join(spice.CORNERS)}")
        if not _number(entry["vdd"]) or entry["vdd"] <= 0 or not _number(entry["temp"]):
            raise ChainError(f"{here}: vdd must be a positive number and temp a number")
        corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    values = {key: float(section[key]) for key in NUMBERS}
    return Setup(liberty_corner=section["liberty_corner"], margin_steps=steps, corners=corners, **values)


# LIBERTY

def liberty_files(corner, config=SIGNOFF):
    """The Liberty files of a corner of the signoff configuration."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ChainError(f"{bench.shown(config)}: cannot read ({error})") from None
    entries = [entry for entry in table.get("corner", []) if entry.get("name") == corner]
    if len(entries) != 1 or not entries[0].get("lib"):
        raise ChainError(f"{bench.shown(config)}: no [[corner]] {corner} with a lib")
    paths = [ROOT / text for text in entries[0]["lib"]]
    missing = [bench.shown(path) for path in paths if not path.is_file()]
    if missing:
        raise ChainError(f"{bench.shown(config)}: corner {corner} names {', '.join(missing)}, which is missing")
    return paths


def clock_slew_ns(paths):
    """The largest clock slew of every CLK to Q table in the files, as the reset bench reads it
    for one cell, and how many cells hold such a table."""
    slews, cells = [], 0
    for path in paths:
        try:
            library = verilog.read_library(path)
        except verilog.VerilogError as error:
            raise ChainError(f"{bench.shown(path)}: {error}") from None
        for cell in library.get_groups("cell"):
            pins = {verilog._text(pin.args[0]) for pin in cell.get_groups("pin") if pin.args}
            if not {"CLK", "Q"} <= pins:
                continue
            where = f"{bench.shown(path)} {verilog._text(cell.args[0])}"
            try:
                slews += verilog.clock_slews_ns(cell)
            except verilog.VerilogError as error:
                raise ChainError(f"{where}: {error}") from None
            cells += 1
    if not cells:
        raise ChainError(f"no cell with a CLK to Q table in {', '.join(bench.shown(path) for path in paths)}")
    if not max(slews) > 0:
        raise ChainError(f"the largest clock slew of the CLK to Q tables is {max(slews)} ns")
    return max(slews), cells


# SCHEDULE

@dataclass(frozen=True)
class Window:
    edge: str
    copy: str            # q1 or q2
    level: int           # expected Q
    moves: bool          # the edge moves this Q
    clock_ns: float      # 50 % of the clock edge
    start_ns: float
    stop_ns: float


@dataclass(frozen=True)
class Schedule:
    slew_ns: float
    clock_ns: dict       # edge to the 50 % of its rising CLK
    data_ns: tuple       # 50 % of the rising and of the falling D of the first copy
    stop_ns: float
    windows: tuple

    @property
    def ramp_ns(self):
        return ramp_ns(self.slew_ns)


def schedule(setup, slew_ns):
    """Edges and judged windows. A Q that an edge moves is judged from settle_ns after it, a Q
    that must keep its level from the start of the clock ramp, so that a race counts in full.
    Every window ends where the next clock ramp starts."""
    ramp, fast = ramp_ns(slew_ns), ramp_ns(setup.edge_ns)
    period, lead = setup.period_ns, setup.data_lead_ns
    if not ramp < period / 2:
        raise ChainError(f"a clock ramp of {ramp:.3g} ns does not fit in half of the {period:g} ns period")
    if not ramp / 2 + fast / 2 < lead < period / 2 - ramp / 2 - fast / 2:
        raise ChainError(f"data_lead_ns must keep D clear of the clock ramps, between {ramp / 2 + fast / 2:.3g} "
                         f"and {period / 2 - ramp / 2 - fast / 2:.3g} ns")
    if not setup.release_ns + fast / 2 < setup.first_edge_ns - max(lead + fast / 2, ramp / 2):
        raise ChainError("RESET_B must rise ahead of the first D and CLK edges")
    if not ramp / 2 < setup.settle_ns < period - ramp:
        raise ChainError(f"settle_ns must lie between {ramp / 2:.3g} and {period - ramp:.3g} ns")

    clock = {name: setup.first_edge_ns + index * period for index, name in enumerate(EDGES)}
    stop = clock[list(EDGES)[-1]] + period - ramp / 2
    windows = []
    before = (0, 0)
    for index, (name, levels) in enumerate(EDGES.items()):
        edge = clock[name]
        end = clock[list(EDGES)[index + 1]] - ramp / 2 if index + 1 < len(EDGES) else stop
        for copy, level, old in zip(COPIES, levels, before):
            moves = level != old
            windows.append(Window(name, copy, level, moves, edge, edge + setup.settle_ns if moves else edge - ramp / 2,
                                  end))
        before = levels
    return Schedule(slew_ns, clock, (clock["rise"] - lead, clock["fall"] - lead), stop, tuple(windows))


def _wave(vdd, edges):
    """A wave from 0 that turns at each (50 % time, slew)."""
    wave = Wave(0, vdd)
    try:
        for middle, slew in edges:
            wave.edge(middle, slew)
    except CharacteriseError as error:
        raise ChainError(str(error)) from None
    return wave


def clock_wave(setup, plan, vdd):
    edges = []
    for edge in plan.clock_ns.values():
        edges += [(edge, plan.slew_ns), (edge + setup.period_ns / 2, plan.slew_ns)]
    return _wave(vdd, edges)


def data_wave(setup, plan, vdd):
    return _wave(vdd, [(time, setup.edge_ns) for time in plan.data_ns])


def reset_wave(setup, vdd):
    return _wave(vdd, [(setup.release_ns, setup.edge_ns)])


# DECKS

def _header(title, corner, netlist, kit):
    try:
        section_text(kit.models, f"mos_{corner.process}")
    except MonteCarloError as error:
        raise ChainError(str(error)) from None
    return [f"* {title}", spice.corner_lib(corner.process, kit), f".temp {corner.temp:g}",
            f".include '{Path(netlist).resolve()}'", ""]


def _instance(name, cell, ports, nets):
    return f"x{name} {' '.join(nets[port] for port in ports)} {cell}"


def chain_deck(cell, netlist, ports, corner, setup, plan, kit):
    vdd = corner.vdd
    common = {"CLK": "clk", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "0"}
    first = {**common, "Q": "q1", "Q_N": "q1_n", "D": "d1"}
    second = {**common, "Q": "q2", "Q_N": "q2_n", "D": "q1"}
    return "\n".join([
        *_header(f"{cell} hold chain at {corner.name}", corner, netlist, kit),
        "* SUPPLY AND INPUTS",
        f"vdd vdd 0 {vdd:g}",
        f"vclk clk 0 PWL({clock_wave(setup, plan, vdd).pwl()})",
        f"vd1 d1 0 PWL({data_wave(setup, plan, vdd).pwl()})",
        f"vreset reset_b 0 PWL({reset_wave(setup, vdd).pwl()})",
        "",
        "* CHAIN",
        _instance("first", cell, ports, first),
        _instance("second", cell, ports, second),
        f"cq1 q1 0 {setup.load_ff:g}f",
        f"cq2 q2 0 {setup.load_ff:g}f",
        ".end",
        "",
    ])


def chain_commands(setup, plan):
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"tran 1p {plan.stop_ns + TAIL_NS:.9g}n 0 {setup.max_step_ps:g}p", f"wrdata {WAVES} {' '.join(VECTORS)}"]


# JUDGE

@dataclass(frozen=True)
class Figure:
    corner: str
    edge: str
    copy: str
    level: int
    moves: bool
    deviation_v: float
    at_ns: float
    crossing_ps: float | None    # CLK at 50 % to this Q at 50 %, if it passes there after the edge
    limit_v: float

    @property
    def passed(self):
        return self.deviation_v <= self.limit_v


def crossing(times, volts, level, rising, start_ns, stop_ns):
    """The first time in the span at which the wave passes LEVEL in the sense given, interpolated."""
    for index in range(max(bisect.bisect_left(times, start_ns), 1), len(times)):
        if times[index - 1] > stop_ns:
            break
        before, after = volts[index - 1], volts[index]
        if (before < level <= after) if rising else (before > level >= after):
            found = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
            if start_ns <= found <= stop_ns:
                return found
    return None


def clock_middle(waves, plan, edge, vdd):
    times, volts = waves["v(clk)"]
    found = crossing(times, volts, vdd / 2, True, edge - plan.ramp_ns, edge + plan.ramp_ns)
    if found is None:
        raise ChainError(f"CLK does not pass 50 % near {edge:g} ns")
    return found


def load_waves(path, plan):
    try:
        waves = read_waves(path, list(VECTORS))
    except StoppedError as error:
        raise ChainError(str(error)) from None
    times = waves["v(clk)"][0]
    if times[0] > 0 or times[-1] < plan.stop_ns:
        raise ChainError(f"{bench.shown(path)}: samples from {times[0]:g} to {times[-1]:g} ns, the bench runs to "
                         f"{plan.stop_ns:g} ns")
    return waves


def judge(waves, plan, vdd, limit, corner=""):
    """One figure for each Q after each clock edge: its largest deviation from the expected rail
    over its window, and where it passes 50 % after the edge."""
    figures = []
    for window in plan.windows:
        name = f"v({window.copy})"
        if name not in waves:
            raise ChainError(f"no waveform {name}")
        times, volts = waves[name]
        try:
            inside = samples(times, volts, window)
        except StoppedError as error:
            raise ChainError(f"{window.copy} after the {window.edge} edge: {error}") from None
        target = window.level * vdd
        at, volt = max(inside, key=lambda sample: abs(sample[1] - target))
        middle = clock_middle(waves, plan, window.clock_ns, vdd)
        # a moved Q passes toward its new level, a kept one away from it
        rising = bool(window.level) == window.moves
        crossed = crossing(times, volts, vdd / 2, rising, window.clock_ns - plan.ramp_ns / 2, window.stop_ns)
        figures.append(Figure(corner, window.edge, window.copy, window.level, window.moves, abs(volt - target), at,
                              None if crossed is None else (crossed - middle) * 1000, limit * vdd))
    return figures


def worst(figures):
    """The figure furthest from its rail; the first of equals."""
    if not figures:
        raise ChainError("no figures to judge")
    return max(figures, key=lambda figure: figure.deviation_v)


# MARGIN
# A third copy, in its own circuit of the same session, sees the first copy's Q edge from the
# chain as an ideal source, moved earlier by a shift. The margin is the largest shift at which it
# still keeps its old Q on the same clock edge, bisected between the two bounds of the
# configuration. It is negative where the chain races.

@dataclass(frozen=True)
class Margin:
    corner: str
    edge: str
    keep_ns: float | None        # largest shift tried that keeps the old Q, None below the bracket
    take_ns: float | None        # least shift tried that takes the new one, None above the bracket
    transients: int
    note: str = ""

    def text(self):
        if self.note:
            return self.note
        if self.keep_ns is None:
            return f"below {self.take_ns * 1000:.0f}"
        if self.take_ns is None:
            return f"above {self.keep_ns * 1000:.0f}"
        return f"{self.keep_ns * 1000:.0f} to {self.take_ns * 1000:.0f}"


def q_edge(waves, plan, edge, vdd):
    """The first copy's Q edge after a clock edge, as EDGE_POINTS points (ns from CLK at 50 %,
    volts), from its last sample near the old rail to its first near the new, or None where Q
    does not pass 50 %."""
    new = RACES[edge]
    window = next(window for window in plan.windows if window.edge == edge and window.copy == "q1")
    times, volts = waves["v(q1)"]
    middle = clock_middle(waves, plan, window.clock_ns, vdd)
    crossed = crossing(times, volts, vdd / 2, bool(new), window.clock_ns - plan.ramp_ns / 2, window.stop_ns)
    if crossed is None:
        return None
    near = NEAR_RAIL * vdd
    first = bisect.bisect_left(times, crossed) - 1
    while first > 0 and abs(volts[first] - (1 - new) * vdd) > near:
        first -= 1
    last = bisect.bisect_left(times, crossed)
    while last < len(times) - 1 and abs(volts[last] - new * vdd) > near:
        last += 1
    if abs(volts[first] - (1 - new) * vdd) > near or abs(volts[last] - new * vdd) > near:
        raise ChainError(f"Q of the first copy does not settle at its rails around the {edge} edge")

    def at(time):
        index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
        share = (time - times[index - 1]) / (times[index] - times[index - 1])
        return volts[index - 1] + share * (volts[index] - volts[index - 1])

    start, stop = times[first], times[last]
    points = [start + (stop - start) * index / (EDGE_POINTS - 1) for index in range(EDGE_POINTS)]
    return [(time - middle, at(time)) for time in points]


def probe_times(setup, plan):
    """Capture edge, falling edge and race edge of the probe clock, and the judged span."""
    capture, race = setup.probe_capture_ns, setup.probe_race_ns
    fall = (capture + race) / 2
    ramp = plan.ramp_ns
    if not (setup.release_ns + ramp_ns(setup.edge_ns) / 2 < capture - ramp / 2 and capture + ramp / 2 < fall - ramp / 2
            and fall + ramp / 2 < race - ramp / 2):
        raise ChainError("probe_capture_ns and probe_race_ns must keep the probe's clock ramps and the reset apart")
    return capture, fall, race, (race - ramp / 2, race + setup.settle_ns)


def probe_points(edge_points, shift_ns, race_ns, old, vdd, earliest_ns, latest_ns):
    points = [(race_ns + time - shift_ns, volts) for time, volts in edge_points]
    if points[0][0] <= earliest_ns or points[-1][0] >= latest_ns:
        raise ChainError(f"a shift of {shift_ns:g} ns moves the Q edge from {points[0][0]:.3f} to "
                         f"{points[-1][0]:.3f} ns, outside {earliest_ns:.3f} to {latest_ns:.3f} ns of the probe")
    return [(0.0, old * vdd), *points]


def probe_deck(cell, netlist, ports, corner, setup, plan, kit):
    vdd = corner.vdd
    capture, fall, race, _ = probe_times(setup, plan)
    clock = _wave(vdd, [(capture, plan.slew_ns), (fall, plan.slew_ns), (race, plan.slew_ns)])
    lines = [*_header(f"{cell} hold chain margin at {corner.name}", corner, netlist, kit),
             "* SUPPLY AND INPUTS", f"vdd vdd 0 {vdd:g}", f"vclk clk 0 PWL({clock.pwl()})",
             f"vreset reset_b 0 PWL({reset_wave(setup, vdd).pwl()})", "", "* THIRD COPIES"]
    for edge, new in RACES.items():
        old = (1 - new) * vdd
        nets = {"CLK": "clk", "RESET_B": "reset_b", "VDD": "vdd", "VSS": "0", "Q": f"q_{edge}",
                "Q_N": f"q_n_{edge}", "D": f"d_{edge}"}
        lines += [f"vd_{edge} d_{edge} 0 PWL(0n {old:g} 1n {old:g})", _instance(edge, cell, ports, nets),
                  f"cq_{edge} q_{edge} 0 {setup.load_ff:g}f"]
    return "\n".join([*lines, ".end", ""])


def probe_commands(setup, plan, edge_points, shifts, vdd):
    """One transient of the probe circuit, with D of the copy of each edge in SHIFTS moved by its shift."""
    _, fall, race, (start, stop) = probe_times(setup, plan)
    lines = []
    for edge, shift in shifts.items():
        old = 1 - RACES[edge]
        points = probe_points(edge_points[edge], shift, race, old, vdd, fall + plan.ramp_ns / 2, stop)
        vector = " ".join(f"{time * 1e-9:.7g} {volts:.7g}" for time, volts in points)
        lines.append(f"alter @vd_{edge}[pwl] = [ {vector} ]")
    lines.append(f"tran 1p {stop + TAIL_NS:.9g}n 0 {setup.probe_max_step_ps:g}p")
    for edge in shifts:
        lines += [f"meas tran {edge}_d_middle when v(d_{edge})={vdd / 2:.6g} cross=1",
                  f"meas tran {edge}_before find v(q_{edge}) at={start:.6g}n",
                  f"meas tran {edge}_max max v(q_{edge}) from={start:.6g}n to={stop:.6g}n",
                  f"meas tran {edge}_min min v(q_{edge}) from={start:.6g}n to={stop:.6g}n"]
    return lines


def probe_outcome(values, shifts, edge_points, race_ns, vdd, limit):
    """{edge: True where the third copy keeps its old Q}. Missing or garbled measures fail, as
    does a D edge away from where it was written or a copy that was not at its old Q."""
    kept = {}
    for edge in shifts:
        names = [f"{edge}_{kind}" for kind in ("d_middle", "before", "max", "min")]
        for name in names:
            if name not in values:
                raise ChainError(f"probe: no measure {name}")
            if not _number(values[name]):
                raise ChainError(f"probe: measure {name} has no value")
        middle, before, high, low = (values[name] for name in names)
        old = (1 - RACES[edge]) * vdd
        written = race_ns - shifts[edge] + _middle_of(edge_points[edge], vdd)
        if abs(middle * 1e9 - written) * 1000 > D_TOLERANCE_PS:
            raise ChainError(f"probe: D of the {edge} copy passes 50 % at {middle * 1e9:.4f} ns, written for "
                             f"{written:.4f} ns")
        if abs(before - old) > limit * vdd:
            raise ChainError(f"probe: the {edge} copy is at {before:.3f} V ahead of the race edge, "
                             f"expected {old:g} V")
        kept[edge] = max(abs(high - old), abs(low - old)) <= limit * vdd
    return kept


def _middle_of(edge_points, vdd):
    times = [time for time, _ in edge_points]
    volts = [volts for _, volts in edge_points]
    rising = volts[-1] > volts[0]
    found = crossing(times, volts, vdd / 2, rising, times[0], times[-1])
    if found is None:
        raise ChainError("the moved Q edge does not pass 50 %")
    return found


def bisect_margins(test, edges, low, high, steps):
    """{edge: (keep, take)}: the largest shift tried that keeps the old Q and the least that takes
    the new one. TEST takes {edge: shift} and gives {edge: kept}. Both ends are tried first, and
    an edge that keeps or takes at both ends is left with None at the other."""
    if not edges:
        return {}
    at_low, at_high = test({edge: low for edge in edges}), test({edge: high for edge in edges})
    bounds, searching = {}, []
    for edge in edges:
        if not at_low[edge]:
            bounds[edge] = (None, low)
        elif at_high[edge]:
            bounds[edge] = (high, None)
        else:
            bounds[edge] = (low, high)
            searching.append(edge)
    for _ in range(steps):
        if not searching:
            break
        middle = {edge: sum(bounds[edge]) / 2 for edge in searching}
        kept = test(middle)
        for edge in searching:
            keep, take = bounds[edge]
            bounds[edge] = (middle[edge], take) if kept[edge] else (keep, middle[edge])
    return bounds


def margins(session, setup, plan, waves, corner):
    vdd = corner.vdd
    _, _, race, _ = probe_times(setup, plan)
    edge_points = {edge: q_edge(waves, plan, edge, vdd) for edge in RACES}
    searched = [edge for edge, points in edge_points.items() if points is not None]
    count = 0

    def test(shifts):
        nonlocal count
        count += 1
        values = session.command(probe_commands(setup, plan, edge_points, shifts, vdd))
        return probe_outcome(values, shifts, edge_points, race, vdd, setup.limit)

    session.command([f"source {PROBE}"])
    bounds = bisect_margins(test, searched, setup.margin_low_ns, setup.margin_high_ns, setup.margin_steps)
    found = {}
    for edge in RACES:
        if edge in bounds:
            found[edge] = Margin(corner.name, edge, *bounds[edge], count)
        else:
            found[edge] = Margin(corner.name, edge, None, None, count, "none: Q1 does not pass 50 %")
    return found


# RUN

@dataclass(frozen=True)
class Result:
    corner: Corner
    figures: list
    margins: dict
    seconds: float


def run_corner(cell, netlist, ports, corner, setup, slew_ns, folder, kit, margin=True):
    started = time.monotonic()
    plan = schedule(setup, slew_ns)
    folder = Path(folder)
    deck = chain_deck(cell, netlist, ports, corner, setup, plan, kit)
    try:
        with spice.Session(folder, deck, kit, name="chain") as session:
            session.command(chain_commands(setup, plan))
            waves = load_waves(folder / WAVES, plan)
            figures = judge(waves, plan, corner.vdd, setup.limit, corner.name)
            found = {}
            if margin:
                (folder / PROBE).write_text(probe_deck(cell, netlist, ports, corner, setup, plan, kit))
                found = margins(session, setup, plan, waves, corner)
    except spice.SpiceError as error:
        lines = [line.strip() for line in str(error).splitlines() if line.strip()]
        raise ChainError(f"{cell} {corner.name}: {' / '.join(lines[:4])}") from None
    except ChainError as error:
        raise ChainError(f"{cell} {corner.name}: {error}") from None
    return Result(corner, figures, found, time.monotonic() - started)


# REPORT

LABELS = {"q1": "Q1", "q2": "Q2"}


def _figure_label(figure):
    verb = "takes" if figure.moves else "keeps"
    return f"{figure.edge}: {LABELS[figure.copy]} {verb} {figure.level}"


def failures(results):
    found = []
    for result in results:
        for figure in result.figures:
            if not figure.passed:
                found.append(f"{_figure_label(figure)} at {figure.corner}: {figure.deviation_v:.3f} V off its rail "
                             f"at {figure.at_ns:.3f} ns (limit {figure.limit_v:.3f} V)")
    return found


def summary(cell, netlist, liberty, slew_ns, cells, setup, results, margin):
    lines = [f"# {cell} hold chain", "",
             f"Netlist: {netlist}. Two copies share CLK, Q of the first drives D of the second over "
             f"{setup.load_ff:g} fF, and Q of the second carries {setup.load_ff:g} fF. CLK has a slew of "
             f"{slew_ns:g} ns (20 to 80 %), the largest of the CLK to Q tables of {cells} cells in {liberty}. "
             f"D of the first copy rises {setup.data_lead_ns:g} ns ahead of the first edge and falls as far "
             f"ahead of the third. A Q that an edge moves is judged from {setup.settle_ns:g} ns after it, a Q "
             f"that must keep its level from the start of the clock ramp, both until the next ramp. The "
             f"limit is {setup.limit:g} VDD.", "",
             "| corner | models | supply (V) | temperature (C) | worst figure | seconds |", "|---|---|---|---|---|---|"]
    for result in results:
        corner, found = result.corner, worst(result.figures)
        lines.append(f"| {corner.name} | mos_{corner.process} | {corner.vdd:g} | {corner.temp:g} | "
                     f"{_figure_label(found)}, {found.deviation_v * 1000:.1f} mV{'' if found.passed else ' FAIL'} | "
                     f"{result.seconds:.1f} |")
    names = [result.corner.name for result in results]
    lines += ["", "Deviation from the expected rail in mV:", "",
              "| edge and Q | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for index, figure in enumerate(results[0].figures):
        cells = []
        for result in results:
            row = result.figures[index]
            cells.append(f"{row.deviation_v * 1000:.1f}{'' if row.passed else ' FAIL'}")
        lines.append(f"| {_figure_label(figure)} | " + " | ".join(cells) + " |")
    lines += ["", "CLK at 50 % to Q at 50 % in ps. A Q that keeps its level has no crossing unless it races:", "",
              "| edge and Q | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for index, figure in enumerate(results[0].figures):
        cells = []
        for result in results:
            value = result.figures[index].crossing_ps
            cells.append("none" if value is None else f"{value:.0f}")
        lines.append(f"| {_figure_label(figure)} | " + " | ".join(cells) + " |")
    if margin:
        lines += ["", f"Margin in ps: how much earlier the first copy's own Q edge can reach D of a third copy "
                  f"(an ideal source on the same clock edge) before that copy takes the new value. The shift is "
                  f"bisected {setup.margin_steps} times between {setup.margin_low_ns * 1000:.0f} and "
                  f"{setup.margin_high_ns * 1000:.0f} ps, and each entry gives the largest shift tried that keeps "
                  f"the old value and the least that takes the new one. It is negative where the chain races.", "",
                  "| edge | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for edge in RACES:
            lines.append(f"| {edge} | " + " | ".join(result.margins[edge].text() for result in results) + " |")
    else:
        lines += ["", "No margin search was run."]
    return "\n".join(lines) + "\n"


def table(results):
    lines = ["corner,edge,q,expected,moves,deviation_v,at_ns,limit_v,crossing_ps,passed"]
    for result in results:
        for row in result.figures:
            lines.append(f"{row.corner},{row.edge},{row.copy},{row.level},{int(row.moves)},{row.deviation_v:.5f},"
                         f"{row.at_ns:.4f},{row.limit_v:.4f},"
                         f"{'' if row.crossing_ps is None else f'{row.crossing_ps:.1f}'},{int(row.passed)}")
    return "\n".join(lines) + "\n"


def margin_table(results):
    lines = ["corner,edge,keep_ns,take_ns,transients,note"]
    for result in results:
        for row in result.margins.values():
            keep = "" if row.keep_ns is None else f"{row.keep_ns:.6g}"
            take = "" if row.take_ns is None else f"{row.take_ns:.6g}"
            lines.append(f"{row.corner},{row.edge},{keep},{take},{row.transients},{row.note}")
    return "\n".join(lines) + "\n"


def configuration(cell, netlist, liberty, slew_ns, setup, results, config):
    lines = [f'cell = "{cell}"', f'netlist = "{netlist}"', f'config = "{bench.shown(config)}"',
             f'liberty = "{liberty}"', f"clock_slew_ns = {slew_ns:g}"]
    lines += [f"{key} = {getattr(setup, key):g}" for key in (*NUMBERS, "margin_steps")]
    for result in results:
        corner = result.corner
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'models = "mos_{corner.process}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cell", help="the subcircuit to chain")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice from signoff extract")
    parser.add_argument("--corners", help="default: every corner of the configuration")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--signoff", type=Path, default=SIGNOFF,
                        help="the configuration whose corners name the Liberty")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs", help="folder for the run report")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--no-margin", dest="margin", action="store_false", help="skip the margin search")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice")
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    try:
        setup = read_config(args.config)
        names = args.corners.split(",") if args.corners else list(setup.corners)
        unknown = [name for name in names if name not in setup.corners]
        if unknown or not names:
            raise ChainError(f"no corner {', '.join(unknown) or '(none given)'} in {bench.shown(args.config)} "
                             f"[{SECTION}], only {', '.join(setup.corners)}")
        if not netlist.is_file():
            raise ChainError(f"no netlist {bench.shown(netlist)}")
        ports = read_ports(netlist, args.cell)
        if sorted(ports) != sorted(PORTS):
            raise ChainError(f"{args.cell}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
        liberty = liberty_files(setup.liberty_corner, args.signoff)
        slew, cells = clock_slew_ns(liberty)
        schedule(setup, slew)
        if args.workers < 1:
            raise ChainError(f"--workers {args.workers}: at least one is needed")
        kit = spice.kit_paths()
        spice.check_kit(kit)

        run_id = f"chain_{args.cell}_{stamp}_{bench.commit()}"
        work = ROOT / "build" / "chain" / run_id
        with ThreadPoolExecutor(max_workers=min(args.workers, len(names))) as pool:
            futures = [pool.submit(run_corner, args.cell, netlist, ports, setup.corners[name], setup, slew,
                                   work / name, kit, args.margin) for name in names]
            results = [future.result() for future in futures]
    except (ChainError, CharacteriseError, bench.BenchError, spice.KitError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    shown = ", ".join(bench.shown(path) for path in liberty)
    text = summary(args.cell, bench.shown(netlist), shown, slew, cells, setup, results, args.margin)
    print(text, end="")
    report = args.runs / run_id
    report.mkdir(parents=True, exist_ok=True)
    (report / "summary.md").write_text(f"Run {run_id}.\n\n" + text)
    (report / "results.csv").write_text(table(results))
    if args.margin:
        (report / "margins.csv").write_text(margin_table(results))
    (report / "config.toml").write_text(configuration(args.cell, bench.shown(netlist), shown, slew, setup, results,
                                                      args.config))
    failed = failures(results)
    if failed:
        print(f"{COMMAND}: {args.cell}: failed\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
