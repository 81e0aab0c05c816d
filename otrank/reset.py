import argparse
import dataclasses
import math
import os
import re
import sys
import tomllib
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from otrank import bench, spice, verilog
from otrank.characterise import CharacteriseError, Wave, ramp_ns, read_ports
from otrank.mc import MonteCarloError, section_text

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "otrank.toml"
COMMAND = "python3 -m otrank.reset"
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")

# STIMULUS
EDGE_NS = 0.1            # 20 to 80 %, every edge but the slow clock
LOAD_F = 24e-15          # on Q and on Q_N
SETTLE_NS = 3.0
MARGIN = 0.3             # share of a recovery or removal added in the safe direction
CLOCK_NS = 6.0           # first rising clock edge
SLOW_CLOCK_NS = 20.0     # rising clock edge at the largest slew of the tables
STOP_NS = 50.0
AVERAGE_NS = (40.0, 50.0)
MAX_STEP_PS = 50

# Corners without a Liberty of their own take the supply, temperature and Liberty of a locked corner.
OWN_CORNERS = {"fs": "tt", "sf": "tt"}


class ResetError(RuntimeError):
    pass


# CELLS
# The cases of each cell's bench, in the order that it prints them. The supply current in reset
# is the sense-amplifier cell's own, because it guards the R_B reset path of design review S1.
# The hybrid latch keeps the setup at the slow clock: its window opens from clk_p of the same two
# clock inverters, so a slow pin edge moves the capture against the pin's 50 % point as it moves
# the sense stage's decision, and a negative setup is what that would break.

WINDOW = "window_pulse_deviation"
CELLS = {
    "ot_hv_dfrbp_sa_1": ("reset_clk_high_deviation", "removal_deviation", "recovery_deviation",
                         "setup_rise_deviation", "setup_fall_deviation", "reset_current_clk_low_na",
                         "reset_current_clk_high_na"),
    "ot_hv_dfrbp_hl_1": ("reset_clk_high_deviation", "removal_deviation", "recovery_deviation", WINDOW,
                         "setup_rise_deviation", "setup_fall_deviation"),
}


def figures_of(cell):
    if cell not in CELLS:
        raise ResetError(f"no reset bench for {cell}, only for {', '.join(CELLS)}")
    return CELLS[cell]


# LIBERTY

@dataclasses.dataclass(frozen=True)
class Timing:
    recovery_ns: float
    removal_ns: float
    setup_rise_ns: float
    setup_fall_ns: float
    clock_slew_ns: float     # the largest clock slew of the delay tables, 20 to 80 %
    reset_pulse_ns: float | None = None    # min_pulse_width of RESET_B, for the window case


def read_timing(path, cell, window=False):
    """Recovery, removal and setup of CELL, and the largest clock slew of its CLK to Q table. With
    WINDOW also the least width of a RESET_B pulse."""
    where = f"{bench.shown(path)} {cell}"
    try:
        found = verilog.find_cell(verilog.read_library(path), cell)
        reset, data = verilog._pin(found, "RESET_B"), verilog._pin(found, "D")
        slews = verilog.clock_slews_ns(found)
        timing = Timing(
            recovery_ns=verilog.constraint_ns(reset, "CLK", "recovery_rising", "rise_constraint"),
            removal_ns=verilog.constraint_ns(reset, "CLK", "removal_rising", "rise_constraint"),
            setup_rise_ns=verilog.constraint_ns(data, "CLK", "setup_rising", "rise_constraint"),
            setup_fall_ns=verilog.constraint_ns(data, "CLK", "setup_rising", "fall_constraint"),
            clock_slew_ns=max(slews),
        )
        if window:
            timing = dataclasses.replace(
                timing, reset_pulse_ns=verilog.constraint_ns(reset, "RESET_B", "min_pulse_width", "fall_constraint"))
    except verilog.VerilogError as error:
        raise ResetError(f"{where}: {error}") from None
    if not timing.clock_slew_ns > 0:
        raise ResetError(f"{where}: the largest clock slew of the CLK to Q table is {timing.clock_slew_ns} ns")
    if window and not timing.reset_pulse_ns > 0:
        raise ResetError(f"{where}: the least RESET_B pulse is {timing.reset_pulse_ns} ns")
    return timing


def liberty_of(corner, cell, config=CONFIG):
    """The Liberty file of CORNER in the configuration that holds CELL."""
    name = OWN_CORNERS.get(corner, corner)
    table = _read_toml(config)
    entries = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(entries) != 1 or not entries[0].get("lib"):
        raise ResetError(f"{bench.shown(config)}: no [[corner]] {name} with a lib")
    holding = []
    for text in entries[0]["lib"]:
        path = ROOT / text
        if not path.is_file():
            raise ResetError(f"{bench.shown(config)}: corner {name} names {text}, which is missing")
        if re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", path.read_text(errors="replace"), re.MULTILINE):
            holding.append(path)
    if len(holding) != 1:
        raise ResetError(f"{bench.shown(config)}: {len(holding)} Liberty files of corner {name} hold {cell}, "
                         "expected one")
    return holding[0]


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ResetError(f"{bench.shown(path)}: cannot read ({error})") from None


# EDGE PLACEMENT
# Releases near the clock lie 30 % of the Liberty value past it, on the safe side: later for
# removal, earlier for recovery. A negative value gets 30 % of its size in the same direction.

def release_offset_ns(constraint_ns):
    return constraint_ns + MARGIN * abs(constraint_ns)


def removal_release_ns(timing):
    """50 % of the release in the case that must hold Q at 0 through the clock edge."""
    return CLOCK_NS + release_offset_ns(timing.removal_ns)


def recovery_release_ns(timing):
    """50 % of the release in the case that must capture on the clock edge."""
    return CLOCK_NS - release_offset_ns(timing.recovery_ns)


def window_pulse_ns(timing):
    """50 % of both edges of the least RESET_B pulse in the window. It starts halfway between the
    clock edge and the latest D rise that the edge still captures, so inside the window at the
    corner of the Liberty, and the reset inverter brings it into the core while the window is
    open."""
    if timing.reset_pulse_ns is None:
        raise ResetError("the window case needs the least RESET_B pulse")
    start = CLOCK_NS - timing.setup_rise_ns / 2
    return start, start + timing.reset_pulse_ns


# CASES

@dataclasses.dataclass(frozen=True)
class Stretch:
    start_ns: float          # 50 % of the input edge that sets the expected level
    ramp_ns: float           # full ramp of that edge
    q: int | None            # Q_N expected at the other rail; None takes either rail


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    inputs: dict             # pin to Wave
    stretches: tuple = ()
    current: bool = False    # average supply current over AVERAGE_NS in place of rail deviations

    def windows(self):
        """(start, stop, expected Q) of each judged stretch. Only an edge that moves the expected
        levels opens a settling time, so a glitch on any other edge counts in full. A stretch
        ends where the ramp of the next such edge starts."""
        moves = [stretch for index, stretch in enumerate(self.stretches)
                 if index == 0 or stretch.q != self.stretches[index - 1].q]
        found = []
        for index, stretch in enumerate(moves):
            start = stretch.start_ns + SETTLE_NS
            stop = moves[index + 1].start_ns - moves[index + 1].ramp_ns / 2 if index + 1 < len(moves) else STOP_NS
            if stop - start < 1.0:
                raise ResetError(f"{self.name}: stretch {index} from {start:g} to {stop:g} ns is too short to judge")
            found.append((start, stop, stretch.q))
        return found


def _wave(level, vdd, edges):
    wave = Wave(level, vdd)
    try:
        for t50, slew in edges:
            wave.edge(t50, slew)
    except CharacteriseError as error:
        raise ResetError(str(error)) from None
    return wave


def _level_cases(timing, vdd):
    fast = ramp_ns(EDGE_NS)
    slow = ramp_ns(timing.clock_slew_ns)
    after, before = removal_release_ns(timing), recovery_release_ns(timing)
    for label, value in (("removal", after), ("recovery", before)):
        if not fast < value < CLOCK_NS + 5.0:
            raise ResetError(f"the {label} release at {value:.3f} ns lies outside the bench")
    setup = {"rise": SLOW_CLOCK_NS - timing.setup_rise_ns, "fall": SLOW_CLOCK_NS - timing.setup_fall_ns}
    for edge, value in setup.items():
        if not CLOCK_NS + 6.0 < value < SLOW_CLOCK_NS + 2.0:
            raise ResetError(f"the setup of D {edge} puts its edge at {value:.3f} ns, outside the bench")

    cases = [
        # capture 1, reset raised and released with CLK high, then the next rising clock
        Case("reset_clk_high_deviation", {
            "CLK": _wave(0, vdd, [(CLOCK_NS, EDGE_NS), (22.0, EDGE_NS), (27.0, EDGE_NS)]),
            "D": _wave(1, vdd, []),
            "RESET_B": _wave(0, vdd, [(2.0, EDGE_NS), (12.0, EDGE_NS), (17.0, EDGE_NS)]),
        }, (Stretch(0.0, 0.0, 0), Stretch(CLOCK_NS, fast, 1), Stretch(12.0, fast, 0), Stretch(27.0, fast, 1))),
        Case("removal_deviation", {
            "CLK": _wave(0, vdd, [(CLOCK_NS, EDGE_NS), (15.0, EDGE_NS), (25.0, EDGE_NS)]),
            "D": _wave(1, vdd, []),
            "RESET_B": _wave(0, vdd, [(after, EDGE_NS)]),
        }, (Stretch(0.0, 0.0, 0), Stretch(25.0, fast, 1))),
        Case("recovery_deviation", {
            "CLK": _wave(0, vdd, [(CLOCK_NS, EDGE_NS), (15.0, EDGE_NS)]),
            "D": _wave(1, vdd, []),
            "RESET_B": _wave(0, vdd, [(before, EDGE_NS)]),
        }, (Stretch(0.0, 0.0, 0), Stretch(CLOCK_NS, fast, 1))),
    ]
    # D against the slow clock, from the state that it changes
    for edge, first in (("rise", 0), ("fall", 1)):
        cases.append(Case(f"setup_{edge}_deviation", {
            "CLK": _wave(0, vdd, [(CLOCK_NS, EDGE_NS), (11.0, EDGE_NS), (SLOW_CLOCK_NS, timing.clock_slew_ns)]),
            "D": _wave(first, vdd, [(setup[edge], EDGE_NS)]),
            "RESET_B": _wave(0, vdd, [(2.0, EDGE_NS)]),
        }, (Stretch(0.0, 0.0, 0), Stretch(CLOCK_NS, fast, first), Stretch(SLOW_CLOCK_NS, slow, 1 - first))))
    return cases


def _window_case(timing, vdd):
    """Capture of D = 1 with the least RESET_B pulse starting inside the window. Q may end at
    either rail, with Q_N the other, and the next rising clock must capture the 1."""
    fast = ramp_ns(EDGE_NS)
    start, stop = window_pulse_ns(timing)
    if not CLOCK_NS < start < stop < CLOCK_NS + SETTLE_NS / 2:
        raise ResetError(f"the window pulse from {start:.3f} to {stop:.3f} ns lies outside the bench")
    return Case(WINDOW, {
        "CLK": _wave(0, vdd, [(CLOCK_NS, EDGE_NS), (15.0, EDGE_NS), (25.0, EDGE_NS)]),
        "D": _wave(1, vdd, []),
        "RESET_B": _wave(0, vdd, [(2.0, EDGE_NS), (start, EDGE_NS), (stop, EDGE_NS)]),
    }, (Stretch(0.0, 0.0, 0), Stretch(CLOCK_NS, fast, None), Stretch(25.0, fast, 1)))


def _current_cases(vdd):
    """Q at 1 first, so that reset meets the state of the first review finding."""
    return [
        Case("reset_current_clk_low_na", {
            "CLK": _wave(0, vdd, [(CLOCK_NS, EDGE_NS), (10.0, EDGE_NS)]),
            "D": _wave(1, vdd, []),
            "RESET_B": _wave(0, vdd, [(2.0, EDGE_NS), (14.0, EDGE_NS)]),
        }, current=True),
        Case("reset_current_clk_high_na", {
            "CLK": _wave(0, vdd, [(CLOCK_NS, EDGE_NS)]),
            "D": _wave(1, vdd, []),
            "RESET_B": _wave(0, vdd, [(2.0, EDGE_NS), (14.0, EDGE_NS)]),
        }, current=True),
    ]


def cases(timing, vdd, figures):
    """The cases of FIGURES in their order, or those of the supply current alone without a timing."""
    found = _current_cases(vdd)
    if timing is not None:
        found += _level_cases(timing, vdd)
        if WINDOW in figures:
            found.append(_window_case(timing, vdd))
    named = {case.name: case for case in found}
    unknown = [name for name in figures if name not in named and timing is not None]
    if unknown:
        raise ResetError(f"no case {', '.join(unknown)}")
    return [named[name] for name in figures if name in named]


# DECK

def _measure(case, index, port, kind):
    return f"{case.name}_{index}_{port.lower()}_{kind}"


def deck(cell, title, header, netlist, cases_, vdd, extra=()):
    ports = read_ports(netlist, cell)
    if sorted(ports) != sorted(PORTS):
        raise ResetError(f"{cell}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    lines = [f"* {title}", f".include '{Path(header).resolve()}'", f".include '{Path(netlist).resolve()}'", ""]
    measures = []
    for case in cases_:
        nodes = {"VDD": f"vdd_{case.name}", "VSS": "0"}
        nodes.update({port: f"{case.name}_{port.lower()}" for port in PORTS if port not in nodes})
        lines += [f"* {case.name.upper()}", f"v{nodes['VDD']} {nodes['VDD']} 0 {vdd:g}"]
        lines += [f"v{nodes[pin]} {nodes[pin]} 0 PWL({wave.pwl()})" for pin, wave in case.inputs.items()]
        lines += [f"x{case.name} {' '.join(nodes[port] for port in ports)} {cell}",
                  f"c{nodes['Q']} {nodes['Q']} 0 {LOAD_F:g}", f"c{nodes['Q_N']} {nodes['Q_N']} 0 {LOAD_F:g}", ""]
        if case.current:
            measures.append(f".meas tran {case.name}_average avg i(v{nodes['VDD']}) "
                            f"from={AVERAGE_NS[0]:g}n to={AVERAGE_NS[1]:g}n")
        for index, (start, stop, _) in enumerate(case.windows()):
            for port in ("Q", "Q_N"):
                for kind in ("max", "min"):
                    measures.append(f".meas tran {_measure(case, index, port, kind)} {kind} v({nodes[port]}) "
                                    f"from={start:.6g}n to={stop:.6g}n")
    # Gear integration, because the trapezoidal rule rings in the quiet span where the current is read.
    lines += [".option method=gear trtol=0.1", f".tran 1p {STOP_NS:g}n 0 {MAX_STEP_PS}p", "", "* MEASURES",
              *measures, *extra, ".end", ""]
    return "\n".join(lines)


# JUDGE

def _value(values, name, where):
    if name not in values:
        raise ResetError(f"{where}: no measure {name}")
    value = values[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResetError(f"{where}: measure {name} has no value")
    return value


def figures(values, cases_, vdd, where="bench"):
    """The figure of every case, and a row (case, stretch, start, stop, expected Q, Q and Q_N
    deviations, either rail) of each judged stretch. A rail deviation is the worst of Q and Q_N
    over every stretch of its case, as a share of VDD. A stretch that takes either rail is judged
    against the pair of rails nearer to Q and Q_N, so a level between the rails or Q equal to Q_N
    is about half of VDD or all of it from either pair."""
    if not vdd > 0:
        raise ResetError(f"{where}: supply {vdd} V")
    found, rows = {}, []
    for case in cases_:
        if case.current:
            found[case.name] = -_value(values, f"{case.name}_average", where) * 1e9
            continue
        worst = 0.0
        for index, (start, stop, q) in enumerate(case.windows()):
            extremes = {port: [_value(values, _measure(case, index, port, kind), where) for kind in ("max", "min")]
                        for port in ("Q", "Q_N")}
            judged = []
            for rail in ((0, 1) if q is None else (q,)):
                deviation = {port: max(abs(value - level * vdd) for value in extremes[port]) / vdd
                             for port, level in (("Q", rail), ("Q_N", 1 - rail))}
                judged.append((max(deviation.values()), rail, deviation))
            share, rail, deviation = min(judged, key=lambda entry: entry[:2])
            rows.append((case.name, index, start, stop, rail, deviation["Q"], deviation["Q_N"], q is None))
            worst = max(worst, share)
        found[case.name] = worst
    return found, rows


def run(cell, corner, header, netlist, vdd, timing, folder, kit, names=None, extra=()):
    """Figures and stretch rows of one corner, from one ngspice process, of every case of the cell
    or of those named."""
    chosen = [case for case in cases(timing, vdd, figures_of(cell)) if names is None or case.name in names]
    unknown = set(names or ()) - {case.name for case in chosen}
    if unknown:
        raise ResetError(f"no case {', '.join(sorted(unknown))}")
    try:
        text = deck(cell, f"{cell} reset bench at {corner}", header, netlist, chosen, vdd, extra)
        result = spice.run_deck(folder, text, kit, name=f"reset_{corner}")
    except CharacteriseError as error:
        raise ResetError(str(error)) from None
    except spice.SpiceError as error:
        raise ResetError(f"{cell} {corner}: {error}") from None
    found, rows = figures(result.values, chosen, vdd, f"{cell} {corner}")
    return found, rows, result


def stretch_table(rows):
    """q_expected of a stretch that takes either rail is the rail found nearer."""
    lines = ["case,stretch,from_ns,to_ns,q_expected,q_deviation,q_n_deviation,either_rail"]
    lines += [f"{name},{index},{start:.4f},{stop:.4f},{q},{q_dev:.5f},{qn_dev:.5f},{int(either)}"
              for name, index, start, stop, q, q_dev, qn_dev, either in rows]
    return "\n".join(lines) + "\n"


# LIMITS
# The rows of signoff/otrank.toml that name the reset bench of the cell hold the limits, for
# signoff at tt and ss and for our own corners alike.

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str


def bench_name(cell, config=CONFIG, command=COMMAND):
    table = _read_toml(config)
    names = [entry.get("name") for entry in table.get("bench", [])
             if entry.get("cell") == cell and f"{command} sample {cell}" in str(entry.get("command", ""))]
    if len(names) != 1:
        raise ResetError(f"{bench.shown(config)}: {len(names)} benches run `{command} sample {cell}`, expected one")
    return names[0]


def limits(cell, config=CONFIG, command=COMMAND, printed=None):
    """The bench of CELL that COMMAND runs (the reset bench unless named) and its rows, one for each
    figure, in the order printed."""
    printed = figures_of(cell) if printed is None else printed
    name = bench_name(cell, config, command)
    rows = {}
    for entry in _read_toml(config).get("spec", []):
        figure = str(entry.get("figure", ""))
        if not figure.startswith(f"{name}."):
            continue
        short = figure.removeprefix(f"{name}.")
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None or any(value is not None and not isinstance(value, (int, float))
                                               for value in (low, high)):
            raise ResetError(f"{bench.shown(config)}: row {entry.get('name')} has no numeric min or max")
        if short in rows:
            raise ResetError(f"{bench.shown(config)}: two rows judge {figure}")
        rows[short] = Row(str(entry.get("name")), figure, low, high, str(entry.get("unit", "")))
    missing = [figure for figure in printed if figure not in rows]
    extra = [figure for figure in rows if figure not in printed]
    if missing or extra:
        raise ResetError(f"{bench.shown(config)}: bench {name} has no row for {', '.join(missing) or 'none'}; "
                         f"rows for figures it does not print: {', '.join(extra) or 'none'}")
    return name, {figure: rows[figure] for figure in printed}


def verdicts(found, rows):
    """(row, value, met) for each row, in the order of ROWS."""
    result = []
    for figure, row in rows.items():
        if figure not in found:
            raise ResetError(f"no figure {figure} for row {row.name}")
        value = found[figure]
        met = math.isfinite(value) and (row.low is None or value >= row.low) and \
            (row.high is None or value <= row.high)
        result.append((row, value, met))
    return result


# COMMANDS

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise ResetError(f"{name} is not set; signoff sets it for each run")
    return value


@dataclasses.dataclass(frozen=True)
class SignoffRun:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    liberty: Path


def signoff_run(cell, config=CONFIG):
    """The header, netlist, folder and corner that signoff gives a bench command, and the Liberty of
    that corner that holds CELL."""
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    for label, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise ResetError(f"no {label} {path}")
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise ResetError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return SignoffRun(header, netlist, folder, corner, vdd, liberty_of(corner, cell, config))


def sample_command(cell, config=CONFIG):
    """The signoff bench at the corner that signoff gives, on the netlist and header that it gives."""
    figures = figures_of(cell)
    given = signoff_run(cell, config)
    folder = given.folder
    timing = read_timing(given.liberty, cell, WINDOW in figures)
    found, rows, _ = run(cell, given.corner, given.header, given.netlist, given.vdd, timing, folder / "reset",
                         spice.kit_paths())
    (folder / "stretches.csv").write_text(stretch_table(rows))
    for name in figures:
        print(f"{name} = {found[name]:.6g}")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty_corner: str


def own_corner(name):
    locked = bench.corners()
    if name in locked:
        process, vdd, temp = locked[name]
        return Corner(name, process, vdd, temp, name)
    if name in OWN_CORNERS:
        _, vdd, temp = locked[OWN_CORNERS[name]]
        return Corner(name, name, vdd, temp, OWN_CORNERS[name])
    raise ResetError(f"no corner {name}: the locked ones are {', '.join(locked)}, our own {', '.join(OWN_CORNERS)}")


def write_header(corner, kit, folder):
    try:
        section_text(kit.models, f"mos_{corner.process}")
    except MonteCarloError as error:
        raise ResetError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join([
        f"* {corner.name}: {corner.process} models at {corner.vdd:g} V and {corner.temp:g} C",
        spice.corner_lib(corner.process, kit), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]))
    return path


def run_corner(cell, corner, netlist, liberty, folder, kit):
    started = time.monotonic()
    header = write_header(corner, kit, folder)
    timing = read_timing(liberty, cell, WINDOW in figures_of(cell))
    found, rows, _ = run(cell, corner.name, header, netlist, corner.vdd, timing, folder, kit)
    (folder / "stretches.csv").write_text(stretch_table(rows))
    return found, rows, time.monotonic() - started


def summary(cell, netlist, corners_, liberties, results, judged):
    lines = [f"# {cell} reset bench", "",
             f"Netlist: {netlist}. Load {LOAD_F * 1e15:g} fF on Q and on Q_N, edges {EDGE_NS * 1e3:g} ps "
             "(20 to 80 %) but the slow clock. Limits from the rows of the signoff configuration.", "",
             "| corner | models | supply (V) | temperature (C) | Liberty | seconds |", "|---|---|---|---|---|---|"]
    for corner in corners_:
        note = "" if corner.liberty_corner == corner.name else \
            f" ({corner.liberty_corner} edges, supply and temperature)"
        lines.append(f"| {corner.name} | mos_{corner.process} | {corner.vdd:g} | {corner.temp:g} | "
                     f"{liberties[corner.name]}{note} | {results[corner.name][2]:.1f} |")
    lines += ["", "| row | figure | limit | unit | " + " | ".join(corner.name for corner in corners_) + " |",
              "|---|---|---|---|" + "---|" * len(corners_)]
    for index, (row, _, _) in enumerate(judged[corners_[0].name]):
        figure = row.figure.partition(".")[2]
        limit = " and ".join(part for part in (f"at least {row.low:g}" if row.low is not None else "",
                                                f"at most {row.high:g}" if row.high is not None else "") if part)
        cells = []
        for corner in corners_:
            _, value, met = judged[corner.name][index]
            cells.append(f"{value:.4g}{'' if met else ' MISS'}")
        lines.append(f"| {row.name} | {figure} | {limit} | {row.unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def configuration(cell, netlist, config, corners_, liberties):
    lines = [f'cell = "{cell}"', f'netlist = "{netlist}"', f'limits = "{bench.shown(config)}"',
             f"edge_ns = {EDGE_NS}", f"load_ff = {LOAD_F * 1e15:g}", f"settle_ns = {SETTLE_NS}",
             f"margin = {MARGIN}", f"average_ns = [{AVERAGE_NS[0]:g}, {AVERAGE_NS[1]:g}]"]
    for corner in corners_:
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}", f'liberty = "{liberties[corner.name]}"']
        if corner.liberty_corner != corner.name:
            lines.append(f'note = "no Liberty of its own: {corner.liberty_corner} edges, supply and temperature"')
    return "\n".join(lines) + "\n"


def corners_command(args):
    cell, config = args.cell, args.config
    _, rows = limits(cell, config)
    corners_ = [own_corner(name) for name in args.corners.split(",")]
    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{cell}.spice")
    if not netlist.is_file():
        raise ResetError(f"no netlist {bench.shown(netlist)}")
    liberties = {corner.name: liberty_of(corner.name, cell, config) for corner in corners_}
    kit = spice.kit_paths()
    spice.check_kit(kit)

    run_id = f"reset_{cell}_{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}_{bench.commit()}"
    work = ROOT / "build" / "reset" / run_id
    with ThreadPoolExecutor(max_workers=max(args.workers, 1)) as pool:
        futures = {corner.name: pool.submit(run_corner, cell, corner, netlist, liberties[corner.name],
                                            work / corner.name, kit) for corner in corners_}
        results = {name: future.result() for name, future in futures.items()}
    judged = {name: verdicts(found, rows) for name, (found, _, _) in results.items()}

    shown = {name: bench.shown(path) for name, path in liberties.items()}
    text = summary(cell, bench.shown(netlist), corners_, shown, results, judged)
    report = write_report(args.runs / run_id, text, judged)
    (report / "config.toml").write_text(configuration(cell, bench.shown(netlist), config, corners_, shown))
    missed = missed_rows(judged)
    if missed:
        raise ResetError(f"{cell}: missed {', '.join(missed)}")


def write_report(report, text, judged):
    """The summary, printed and in the run folder, and the verdict of every row at every corner."""
    print(text, end="")
    report.mkdir(parents=True, exist_ok=True)
    (report / "summary.md").write_text(f"Run {report.name}.\n\n" + text)
    (report / "results.csv").write_text("corner,row,figure,value,met\n" + "".join(
        f"{name},{row.name},{row.figure},{value:.6g},{int(met)}\n"
        for name, rows_ in judged.items() for row, value, met in rows_))
    return report


def missed_rows(judged):
    return [f"{row.name} at {name} ({value:.4g} {row.unit})"
            for name, rows_ in judged.items() for row, value, met in rows_ if not met]


def bench_parser(command, corners):
    """The two forms of a bench command: signoff's sample and our own corners."""
    parser = argparse.ArgumentParser(prog=command)
    commands = parser.add_subparsers(dest="command", required=True)
    sample = commands.add_parser("sample", help="one corner for signoff, from its SIGNOFF_ variables")
    sample.add_argument("cell")
    sample.add_argument("--config", type=Path, default=CONFIG, help="the configuration whose corners name the Liberty")
    own = commands.add_parser("corners", help="corners of our own choice, judged by the rows of the configuration")
    own.add_argument("cell")
    own.add_argument("--corners", default=corners)
    own.add_argument("--config", type=Path, default=CONFIG)
    own.add_argument("--netlist", help="default: build/extracted/CELL.spice from signoff extract")
    own.add_argument("--runs", type=Path, default=ROOT / "runs", help="folder for the run report")
    own.add_argument("--workers", type=int, default=2)
    return parser


def run_own_corners(args, command, figures, prefix, run_corner, summarise):
    """A bench at the corners of ARGS, judged by the rows of its configuration, with a report in
    the runs folder. RUN_CORNER gives (figures with their cases, results, seconds) of a corner."""
    cell, config = args.cell, args.config
    _, rows = limits(cell, config, command=command, printed=figures)
    corners_ = [own_corner(name) for name in args.corners.split(",")]
    liberties = {corner.name: liberty_of(corner.name, cell, config) for corner in corners_}
    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{cell}.spice")
    if not netlist.is_file():
        raise ResetError(f"no netlist {bench.shown(netlist)}")
    kit = spice.kit_paths()
    spice.check_kit(kit)

    run_id = f"{prefix}_{cell}_{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}_{bench.commit()}"
    work = ROOT / "build" / prefix / run_id
    with ThreadPoolExecutor(max_workers=max(args.workers, 1)) as pool:
        futures = {corner.name: pool.submit(run_corner, cell, corner, netlist, liberties[corner.name],
                                            work / corner.name, kit) for corner in corners_}
        outcomes = {name: future.result() for name, future in futures.items()}
    judged = {name: verdicts({figure: value for figure, (_, value) in found.items()}, rows)
              for name, (found, _, _) in outcomes.items()}
    shown = {name: bench.shown(path) for name, path in liberties.items()}
    write_report(args.runs / run_id, summarise(cell, bench.shown(netlist), corners_, shown, outcomes, judged), judged)
    missed = missed_rows(judged)
    if missed:
        raise ResetError(f"{cell}: missed {', '.join(missed)}")


def main(argv=None):
    args = bench_parser(COMMAND, "fs,sf").parse_args(argv)
    try:
        if args.command == "sample":
            sample_command(args.cell, args.config)
        else:
            corners_command(args)
    except (ResetError, CharacteriseError, spice.KitError, spice.SpiceError, bench.BenchError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
