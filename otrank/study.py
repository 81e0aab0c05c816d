import argparse
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import jinja2

from otrank import bench, characterise, cu, spice, template
from otrank.characterise import Wave, one_line

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tech" / "ot_hv_study.toml"
TEMPLATES = Path(__file__).resolve().parent / "templates"

HALF = 0.5
TRANSITION = (0.2, 0.8)
SETTLED = 0.10                # share of the supply within which Q counts as a rail
GRID_UM = 0.005
LEAST_WIDTH_UM = 0.30
MAX_STEP_PS = 200

# TIMELINE
RESET_NS = 1.0                # 50 % of the reset release
FIRST_EDGE_NS = 2.5           # first rising clock edge at the ideal sources
EDGE_MARGIN_NS = 0.5          # least time between a D edge and the clock edge before or after it
PLACEMENT_NS = 1.0            # how far a D edge at the pin may lie from its ideal time

# ENERGY CYCLES
# Q after each rising edge; the last four give 0 to 0, 0 to 1, 1 to 1 and 1 to 0.
SEQUENCE = (0, 0, 1, 1, 0, 0, 1, 1, 0)
MEASURED = range(5, 9)
D_LEAD = 0.25                 # of a period, D ahead of the rising edge
WINDOW_START = 0.375          # of a period, window start ahead of the rising edge
TYPES = ("0to0", "0to1", "1to0", "1to1")

EDGES = ("rise", "fall")
PORT_NODES = {"Q": "q", "Q_N": "q_n", "CLK": "clk", "CLKB": "clkb", "D": "d", "RESET_B": "reset_b",
              "VDD": "vdd_cell", "VSS": "0"}
FORMS = ("core", "library")

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


class StudyError(RuntimeError):
    pass


# CONFIGURATION

@dataclass(frozen=True)
class LoadPoint:
    name: str
    driver: int
    load_cu: int


@dataclass(frozen=True)
class Config:
    corner: str
    clock_transition_ps: float
    clock_tolerance: float
    first_pass_um: tuple
    second_pass: tuple
    data_transition_ps: float
    sweep_period_ns: float
    earliest_ns: float
    latest_ns: float
    step_ns: float
    bisection_steps: int
    energy_period_ns: float
    loads: dict
    topologies: dict         # library cell to its core subcircuit
    path: Path = CONFIG

    @property
    def offsets(self):
        """Sweep offsets from early to late, the latest included."""
        count = round((self.earliest_ns - self.latest_ns) / self.step_ns)
        return tuple(round(self.earliest_ns - index * self.step_ns, 6) + 0.0 for index in range(count + 1))


def _number(table, key, where, kind=float):
    if key not in table:
        raise StudyError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {key} is not a number: {value!r}")
    if kind is int and value != int(value):
        raise StudyError(f"{where}: {key} is not a whole number: {value!r}")
    return kind(value)


def _numbers(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise StudyError(f"{where}: {key} is not a list of numbers")
    for value in values:
        _number({key: value}, key, where)
    if list(values) != sorted(values) or len(set(values)) != len(values):
        raise StudyError(f"{where}: {key} does not rise: {values}")
    return tuple(float(value) for value in values)


def load_config(path=CONFIG):
    path = Path(path)
    where = bench.shown(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{where}: cannot read ({error})") from error
    try:
        clock, data, sweep, energy = (table[name] for name in ("clock", "data", "sweep", "energy"))
        corner = table["corner"]
    except KeyError as error:
        raise StudyError(f"{where}: no {error.args[0]}") from error

    loads = {}
    for entry in table.get("load", []):
        if not isinstance(entry, dict):
            raise StudyError(f"{where}: a load is not a table: {entry!r}")
        name = entry.get("name")
        if name in loads:
            raise StudyError(f"{where}: load {name} twice")
        point = LoadPoint(str(name), _number(entry, "driver", f"{where} load {name}", int),
                          _number(entry, "load_cu", f"{where} load {name}", int))
        if point.driver < 1 or point.load_cu < 1:
            raise StudyError(f"{where}: load {name} needs a driver and a load of at least one unit")
        loads[point.name] = point
    topologies = {}
    for entry in table.get("topology", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str) \
                or not isinstance(entry.get("core"), str):
            raise StudyError(f"{where}: a topology needs a cell and a core name: {entry}")
        topologies[entry["cell"]] = entry["core"]
    if not loads or not topologies:
        raise StudyError(f"{where}: no [[load]] or no [[topology]]")

    config = Config(
        corner=str(corner),
        clock_transition_ps=_number(clock, "transition_ps", f"{where} clock"),
        clock_tolerance=_number(clock, "tolerance", f"{where} clock"),
        first_pass_um=_numbers(clock, "first_pass_um", f"{where} clock"),
        second_pass=_numbers(clock, "second_pass", f"{where} clock"),
        data_transition_ps=_number(data, "transition_ps", f"{where} data"),
        sweep_period_ns=_number(sweep, "period_ns", f"{where} sweep"),
        earliest_ns=_number(sweep, "earliest_ns", f"{where} sweep"),
        latest_ns=_number(sweep, "latest_ns", f"{where} sweep"),
        step_ns=_number(sweep, "step_ns", f"{where} sweep"),
        bisection_steps=_number(sweep, "bisection_steps", f"{where} sweep", int),
        energy_period_ns=_number(energy, "period_ns", f"{where} energy"),
        loads=loads, topologies=topologies, path=path,
    )
    positive = ("clock_transition_ps", "clock_tolerance", "data_transition_ps", "sweep_period_ns", "step_ns",
                "energy_period_ns")
    if any(getattr(config, name) <= 0 for name in positive) or config.clock_tolerance >= 1 \
            or config.bisection_steps < 0:
        raise StudyError(f"{where}: times, the tolerance and the step must be positive, the tolerance "
                         "below one and the bisection steps at least zero")
    if not config.latest_ns < config.earliest_ns:
        raise StudyError(f"{where}: the sweep needs latest_ns below earliest_ns")
    if min(config.first_pass_um) < LEAST_WIDTH_UM:
        raise StudyError(f"{where}: clock buffer widths below {LEAST_WIDTH_UM} um")
    check_offsets(config.offsets, config.sweep_period_ns)
    return config


def check_offsets(offsets, period_ns):
    """Every D edge stays between the clock edges that restore the state around it."""
    reach = period_ns - EDGE_MARGIN_NS
    outside = [offset for offset in offsets if not -reach < offset < reach]
    if outside:
        raise StudyError(f"offsets {', '.join(f'{offset:g}' for offset in outside)} ns leave the "
                         f"{period_ns:g} ns cycle, which allows -{reach:g} to {reach:g} ns")


# NETLISTS

@dataclass(frozen=True)
class Form:
    kind: str                # core or library
    subckt: str
    ports: tuple
    include: Path


UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    found = SPICE_NUMBER.match(text.strip())
    if not found:
        raise StudyError(f"not a number: {text!r}")
    return float(found.group(1)) * UNITS.get((found.group(2) or "").lower(), 1.0)


def subckt(text, name, source):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise StudyError(f"{source}: no .subckt {name} with its .ends")
    return tuple(found.group(1).split()), found.group(2)


def wiring(schematic, extracted, cell, core):
    """Wiring capacitance per net of the core, from the extracted library cell. Each capacitor
    counts in full on every core net that it touches, and its other end is taken as ground."""
    schematic, extracted = Path(schematic), Path(extracted)
    for path in (schematic, extracted):
        if not path.is_file():
            raise StudyError(f"{cell}: no netlist {path}")
    core_ports, core_body = subckt(schematic.read_text(), core, schematic)
    _, library_body = subckt(schematic.read_text(), cell, schematic)
    instances = [line.split() for line in library_body.splitlines() if line.split() and line.split()[-1] == core]
    if len(instances) != 1 or len(instances[0]) != len(core_ports) + 2:
        raise StudyError(f"{cell}: {schematic} needs exactly one instance of {core} with {len(core_ports)} nets")
    instance, *nets, _ = instances[0]
    supplies = {"VDD", "VSS"}
    to_core = {net: port for net, port in zip(nets, core_ports) if port not in supplies}
    core_nets = core_net_names(core_body) | set(core_ports)

    _, body = subckt(extracted.read_text(), cell, extracted)
    prefix = f"{instance.lower()}_"
    totals = {}
    for number, line in enumerate(body.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise StudyError(f"{extracted}: capacitor line {number} has no value: {line.strip()}")
        try:
            farads = spice_number(fields[3])
        except StudyError as error:
            raise StudyError(f"{extracted}: capacitor line {number}: {error}") from None
        for end in fields[1:3]:
            net = to_core.get(end) or (end[len(prefix):] if end.lower().startswith(prefix) else None)
            if net is None:
                continue
            if net not in core_nets:
                raise StudyError(f"{extracted}: net {end} has no net {net} in {core} of {schematic}")
            totals[net] = totals.get(net, 0.0) + farads
    if not totals:
        raise StudyError(f"{extracted}: no wiring capacitance on any net of {core}")
    return core_ports, core_body, totals


def core_net_names(body):
    nets = set()
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXmM":
            nets.update(fields[1:5])
    return nets


def wired_core(schematic, extracted, cell, core, folder):
    """The core subcircuit of the schematic with its wiring estimate, written into the run folder."""
    ports, body, totals = wiring(schematic, extracted, cell, core)
    name = f"{core}_wired"
    lines = [f"* {core} from {bench.shown(schematic)} with the wiring capacitance per net of "
             f"{bench.shown(extracted)}, written by otrank.study",
             f".subckt {name} {' '.join(ports)}", body.strip("\n")]
    lines += [f"cwire_{net} {net} 0 {farads:.6g}" for net, farads in sorted(totals.items())]
    lines += [f".ends {name}", ""]
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return Form("core", name, ports, path), totals


def library_form(extracted, cell):
    extracted = Path(extracted)
    if not extracted.is_file():
        raise StudyError(f"{cell}: no extracted netlist {extracted}")
    ports, _ = subckt(extracted.read_text(), cell, extracted)
    return Form("library", cell, ports, extracted)


# DECKS

@dataclass(frozen=True)
class Buffer:
    wn_um: float
    wp_um: float


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner_of(name):
    known = bench.corners()
    if name not in known:
        raise StudyError(f"no corner {name} in {bench.shown(bench.LIMITS)}")
    process, vdd, temp = known[name]
    return Corner(name, process, vdd, temp)


def clock_pins(form):
    """CLK, and CLKB for a core whose topology takes both clocks (the sense-amplifier stage takes
    CLK alone)."""
    pins = [pin for pin in ("CLK", "CLKB") if pin in form.ports]
    if form.kind == "core" and pins not in (["CLK"], ["CLK", "CLKB"]):
        raise StudyError(f"{form.subckt}: a core needs CLK, with or without CLKB, it has {' '.join(form.ports)}")
    if form.kind == "library" and pins != ["CLK"]:
        raise StudyError(f"{form.subckt}: a library cell has CLK and no CLKB, it has {' '.join(form.ports)}")
    return pins


def cell_nodes(form, suffix=""):
    nodes = []
    for port in form.ports:
        if port not in PORT_NODES:
            raise StudyError(f"{form.subckt}: no node for port {port}")
        node = PORT_NODES[port]
        shared = port in ("VDD", "VSS", "RESET_B", "D")
        nodes.append(f"{node}_{suffix}" if suffix and not shared else node)
    return nodes


def render(title, corner, kit, includes, sources, buffers, cells, loads, data=None, supplies=(), tran=None,
           lines=(), models=None):
    unit = template.load().unit_inverter
    return _environment.get_template("study.sp.j2").render(
        title=title, models=models or spice.corner_lib(corner.process, kit), temp=f"{corner.temp:g}",
        includes=[str(Path(path).resolve()) for path in includes], vdd=f"{corner.vdd:g}",
        nmos_l_um=f"{unit['nmos_l_um']:g}", pmos_l_um=f"{unit['pmos_l_um']:g}",
        supplies=supplies, sources=sources, data=data, buffers=buffers, cells=cells, loads=loads,
        tran=tran, lines=lines,
    )


def tran(stop_ns):
    return f"tran 1p {stop_ns:.6g}n 0 {MAX_STEP_PS}p"


def clock_waves(edges_ns, period_ns, vdd, transition_ps):
    """Ideal inputs of the two clock buffers: the CLK buffer's falls at each rising edge, the
    CLKB buffer's rises there."""
    slew = transition_ps / 1000
    clock, complement = Wave(1, vdd), Wave(0, vdd)
    for edge in edges_ns:
        for wave in (clock, complement):
            wave.edge(edge, slew).edge(edge + period_ns / 2, slew)
    return clock, complement


def reset_wave(vdd, transition_ps):
    return Wave(0, vdd).edge(RESET_NS, transition_ps / 1000)


def transition_measures(pins, after_ns, vdd):
    lines = []
    low, high = (share * vdd for share in TRANSITION)
    for pin in pins:
        node = PORT_NODES[pin]
        for edge, (first, second) in (("rise", (low, high)), ("fall", (high, low))):
            lines.append(f"meas tran pin_{node}_{edge} trig v({node}) val={first:.6g} {edge}=1 "
                         f"td={after_ns:.6g}n targ v({node}) val={second:.6g} {edge}=1 td={after_ns:.6g}n")
    return lines


def need(values, name, where):
    try:
        return characterise.need(values, name, where)
    except characterise.CharacteriseError as error:
        raise StudyError(str(error)) from None


def check_transitions(values, pins, config, where):
    """Clock pin transitions in ps; a pin off the target by more than the tolerance fails."""
    found = {}
    target = config.clock_transition_ps
    for pin in pins:
        for edge in EDGES:
            name = f"pin_{PORT_NODES[pin]}_{edge}"
            value = need(values, name, where) * 1e12
            if abs(value - target) > config.clock_tolerance * target:
                raise StudyError(f"{where}: {pin} {edge} time {value:.1f} ps, target {target:g} ps "
                                 f"within {config.clock_tolerance:.0%}")
            found[f"{pin}_{edge}"] = value
    return found


# CLOCK BUFFER SIZING
# Copies of the cell, each with its own clock buffers, see the same ideal clock. The first pass
# gives both devices one width per copy, the second scales the widths found by factors around
# one. Each pass interpolates the width at which the pin's rise (PMOS) or fall (NMOS) time meets
# the target.

SIZING_PERIOD_NS = 4.0


def sizing_deck(form, corner, kit, config, copies):
    """COPIES holds, for each copy, the (NMOS, PMOS) widths of the buffer of each clock pin."""
    pins = clock_pins(form)
    edges = [FIRST_EDGE_NS, FIRST_EDGE_NS + SIZING_PERIOD_NS]
    clock, complement = clock_waves(edges, SIZING_PERIOD_NS, corner.vdd, config.clock_transition_ps)
    sources = [{"name": "clk_in", "pwl": clock.pwl()}, {"name": "clkb_in", "pwl": complement.pwl()},
               {"name": "d", "pwl": "0 0"},
               {"name": "reset_b", "pwl": reset_wave(corner.vdd, config.data_transition_ps).pwl()}]
    buffers, cells, lines = [], [], []
    low, high = (share * corner.vdd for share in TRANSITION)

    # second edges of each pin: CLK rises at the clock edge, CLKB falls there
    later_edge = FIRST_EDGE_NS + 0.75 * SIZING_PERIOD_NS
    later_half = FIRST_EDGE_NS + 1.25 * SIZING_PERIOD_NS
    for index, widths in enumerate(copies):
        for pin in pins:
            node = f"{PORT_NODES[pin]}_{index}"
            wn, wp = widths[pin]
            buffers.append({"name": f"buffer_{node}", "input": "clk_in" if pin == "CLK" else "clkb_in",
                            "output": node, "supply": "clock", "wn": f"{wn:.6g}", "wp": f"{wp:.6g}"})
            rise_td, fall_td = (later_edge, later_half) if pin == "CLK" else (later_half, later_edge)
            lines.append(f"meas tran rise_{node} trig v({node}) val={low:.6g} rise=1 td={rise_td:.6g}n "
                         f"targ v({node}) val={high:.6g} rise=1 td={rise_td:.6g}n")
            lines.append(f"meas tran fall_{node} trig v({node}) val={high:.6g} fall=1 td={fall_td:.6g}n "
                         f"targ v({node}) val={low:.6g} fall=1 td={fall_td:.6g}n")
        cells.append({"name": f"cell_{index}", "nodes": cell_nodes(form, str(index)), "subckt": form.subckt})
    stop = FIRST_EDGE_NS + 2 * SIZING_PERIOD_NS
    return render(f"clock buffers of {form.subckt} at {corner.name}", corner, kit, [form.include], sources,
                  buffers, cells, [], supplies=("cell", "clock"), tran=tran(stop), lines=lines)


def crossing(points, target):
    """Width at which a falling time-against-width curve meets the target, by log-log
    interpolation between the two points around it."""
    for (width_a, time_a), (width_b, time_b) in zip(points, points[1:]):
        if time_a >= target >= time_b and time_a > time_b:
            share = math.log(time_a / target) / math.log(time_a / time_b)
            return math.exp(math.log(width_a) + share * math.log(width_b / width_a))
    shown = ", ".join(f"{width:.3g}: {value:.0f} ps" for width, value in points)
    raise StudyError(f"no width in the ladder gives {target:g} ps ({shown})")


def on_grid(width_um):
    return max(LEAST_WIDTH_UM, round(round(width_um / GRID_UM) * GRID_UM, 3))


def size_buffers(form, corner, kit, config, folder):
    """A Buffer per clock pin of the form, and the widths and times of both passes."""
    pins = clock_pins(form)
    target = config.clock_transition_ps
    passes = []

    def measure(copies, label):
        text = sizing_deck(form, corner, kit, config, copies)
        try:
            values = spice.run_deck(Path(folder) / label, text, kit, name="sizing").values
        except spice.SpiceError as error:
            raise StudyError(f"{form.subckt} clock buffers: {one_line(error)}") from error
        times = {(pin, edge): [need(values, f"{edge}_{PORT_NODES[pin]}_{index}", f"{form.subckt} sizing") * 1e12
                               for index in range(len(copies))]
                 for pin in pins for edge in EDGES}
        passes.append((copies, times))
        return times

    def solve(ladder, times, label):
        try:
            return {pin: (crossing(list(zip(ladder, times[(pin, "fall")])), target),
                          crossing(list(zip(ladder, times[(pin, "rise")])), target)) for pin in pins}
        except StudyError as error:
            raise StudyError(f"{form.subckt} clock buffers, {label} pass: {error}") from None

    ladder = config.first_pass_um
    first = solve(ladder, measure([{pin: (width, width) for pin in pins} for width in ladder], "first"), "first")
    scales = config.second_pass
    copies = [{pin: (wn * scale, wp * scale) for pin, (wn, wp) in first.items()} for scale in scales]
    second = solve(scales, measure(copies, "second"), "second")
    sized = {pin: Buffer(on_grid(first[pin][0] * second[pin][0]), on_grid(first[pin][1] * second[pin][1]))
             for pin in pins}
    return sized, passes


# FIGURE 1 BENCH
# One circuit per slice, run in one ngspice session: the D-Q sweep, the bisection steps and the
# energy run alter the ideal sources of the same circuit. The reference copies of the D driver
# and of each clock buffer drive nothing and have their own supplies, so their draw is the
# drivers-only reference, taken over the same time steps as the loaded drivers.

@dataclass
class Bench:
    form: Form
    corner: Corner
    load: LoadPoint
    cu_farads: float
    buffers: dict            # clock pin to Buffer
    config: Config
    models: str = ""         # model lines in place of the corner's section, for Monte Carlo

    @property
    def pins(self):
        return clock_pins(self.form)

    @property
    def load_farads(self):
        return self.load.load_cu * self.cu_farads

    @property
    def supplies(self):
        names = ["cell", "data", "data_reference"]
        for pin in self.pins:
            node = PORT_NODES[pin]
            names += [f"buffer_{node}", f"buffer_{node}_reference"]
        return names

    def text(self, kit):
        unit = template.load().unit_inverter
        data = {"wn": f"{unit['nmos_w_um'] * self.load.driver:.6g}", "wp": f"{unit['pmos_w_um'] * self.load.driver:.6g}"}
        buffers = []
        for pin in self.pins:
            node = PORT_NODES[pin]
            size = self.buffers[pin]
            source = "clk_in" if pin == "CLK" else "clkb_in"
            for suffix, output in (("", node), ("_reference", f"{node}_reference")):
                buffers.append({"name": f"buffer_{node}{suffix}", "input": source, "output": output,
                                "supply": f"buffer_{node}{suffix}", "wn": f"{size.wn_um:.6g}",
                                "wp": f"{size.wp_um:.6g}"})
        cells = [{"name": "cell", "nodes": cell_nodes(self.form), "subckt": self.form.subckt}]
        loads = [{"name": "load", "node": "q", "farads": f"{self.load_farads:.6g}"}]
        vdd = self.corner.vdd
        clock, complement = clock_waves([FIRST_EDGE_NS], self.config.sweep_period_ns, vdd,
                                         self.config.clock_transition_ps)
        sources = [{"name": "d_in", "pwl": "0 0"}, {"name": "clk_in", "pwl": clock.pwl()},
                   {"name": "clkb_in", "pwl": complement.pwl()},
                   {"name": "reset_b", "pwl": reset_wave(vdd, self.config.data_transition_ps).pwl()}]
        return render(f"{self.form.subckt} at {self.load.name}, {self.corner.name}", self.corner, kit,
                      [self.form.include], sources, buffers, cells, loads, data=data,
                      supplies=["shape", *self.supplies], models=self.models)

    def alter(self, d_wave, clock_edges, period_ns):
        clock, complement = clock_waves(clock_edges, period_ns, self.corner.vdd, self.config.clock_transition_ps)
        waves = {"d_in": d_wave, "clk_in": clock, "clkb_in": complement}
        return [f"alter @v{name}[pwl] = [ {wave.vector()} ]" for name, wave in waves.items()]


# MINIMUM D-Q SWEEP
# A slot tests D rising and then D falling at one offset each, in four clock cycles: a restore
# edge with D low, the rising test, a restore edge with D high, the falling test. A missed
# capture is made good by the restore edge after it, so it never inverts the later slots.

@dataclass(frozen=True)
class Point:
    offset_ns: float         # D ahead of the clock edge at the ideal sources
    setup_ns: float          # the same at the pins, from D at 50 % to CLK at 50 %
    dq_ns: float             # D at 50 % to Q at 50 %, infinite where Q missed the edge

    @property
    def captured(self):
        return math.isfinite(self.dq_ns)


def slot_times(index, period_ns):
    base = FIRST_EDGE_NS + 4 * index * period_ns
    return {"rise": base + period_ns, "fall": base + 3 * period_ns}


def sweep_step(bench, slots):
    """Commands of one transient over SLOTS, a list of {edge: offset_ns}, and the stop time."""
    period = bench.config.sweep_period_ns
    check_offsets([offset for slot in slots for offset in slot.values()], period)
    vdd = bench.corner.vdd
    half = HALF * vdd
    slew = bench.config.data_transition_ps / 1000
    d_wave = Wave(0, vdd)
    lines = []
    for index, slot in enumerate(slots):
        times = slot_times(index, period)
        for edge in EDGES:
            test = times[edge]
            d_wave.edge(test - slot[edge], slew)
            lines += [
                f"meas tran d_{edge}{index} when v(d)={half:.6g} {edge}=1 td={test - period:.6g}n",
                f"meas tran c_{edge}{index} when v(clk)={half:.6g} rise=1 td={test - period / 2:.6g}n",
                f"meas tran q_{edge}{index} when v(q)={half:.6g} {edge}=1 td={test - period / 2:.6g}n",
            ]
    edges = [FIRST_EDGE_NS + cycle * period for cycle in range(4 * len(slots) + 1)]
    stop = edges[-1] + period
    lines += transition_measures(bench.pins, FIRST_EDGE_NS - period / 4, vdd)
    return [*bench.alter(d_wave, edges, period), tran(stop), *lines], stop


def read_slots(values, bench, slots, where):
    """{edge: [Point]} in the order of SLOTS."""
    period = bench.config.sweep_period_ns
    found = {edge: [] for edge in EDGES}
    for index, slot in enumerate(slots):
        times = slot_times(index, period)
        for edge in EDGES:
            d, c, q = (need(values, f"{kind}_{edge}{index}", where) * 1e9 for kind in "dcq")
            test = times[edge]
            if abs(d - (test - slot[edge])) > PLACEMENT_NS:
                raise StudyError(f"{where}: D {edge} of slot {index} at {d:.3f} ns, placed at "
                                 f"{test - slot[edge]:.3f} ns")
            if not test < c < test + period / 2:
                raise StudyError(f"{where}: CLK edge of slot {index} at {c:.3f} ns, not after {test:g} ns")
            # Q moving after the next clock edge belongs to the restore edge
            dq = q - d if q < test + period else math.inf
            found[edge].append(Point(slot[edge], c - d, dq))
    return found


# SEARCH
# The sweep runs from early to late offsets. The least D-Q must lie inside the range, the
# earliest offset must capture and the latest must miss, so that the range reaches past the
# last capturing offset. Each bisection step halves the bracket around the least point with the
# midpoints on both sides, for both data edges in one transient.

@dataclass
class Minimum:
    edge: str
    point: Point
    sweep: list
    steps: list = field(default_factory=list)


def bracket(points, edge="rise"):
    """The points before, at and after the least D-Q of a sweep in offset order from early to late."""
    if len(points) < 3:
        raise StudyError(f"D {edge}: a sweep of {len(points)} offsets has no interior")
    offsets = [point.offset_ns for point in points]
    if any(later >= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise StudyError(f"D {edge}: offsets do not run from early to late: {offsets}")
    if not points[0].captured:
        raise StudyError(f"D {edge}: the earliest offset {offsets[0]:g} ns does not capture")
    least = min(range(len(points)), key=lambda index: points[index].dq_ns)
    if least in (0, len(points) - 1):
        raise StudyError(f"D {edge}: the least D-Q lies at the end of the range ({offsets[least]:g} ns)")
    if points[-1].captured:
        raise StudyError(f"D {edge}: the latest offset {offsets[-1]:g} ns still captures, so the range "
                         "does not reach past the last capturing offset")
    return points[least - 1], points[least], points[least + 1]


def narrow(before, middle, after, early, late):
    """The bracket after one step, from the midpoints EARLY (between BEFORE and MIDDLE) and LATE."""
    candidates = [middle, early, late]
    least = min(candidates, key=lambda point: point.dq_ns)
    if least is early:
        return before, early, middle
    if least is late:
        return middle, late, after
    return early, middle, late


def search(evaluate, offsets, steps):
    """Minimum D-Q of both data edges. EVALUATE runs one transient for a list of slots
    ({edge: offset_ns}) and returns {edge: [Point]} in slot order."""
    if steps < 0:
        raise StudyError(f"{steps} bisection steps")
    sweep = evaluate([{edge: offset for edge in EDGES} for offset in offsets])
    brackets = {edge: bracket(sweep[edge], edge) for edge in EDGES}
    minima = {edge: Minimum(edge, brackets[edge][1], sweep[edge]) for edge in EDGES}
    for _ in range(steps):
        trial = {edge: ((before.offset_ns + middle.offset_ns) / 2, (middle.offset_ns + after.offset_ns) / 2)
                 for edge, (before, middle, after) in brackets.items()}
        found = evaluate([{edge: trial[edge][0] for edge in EDGES}, {edge: trial[edge][1] for edge in EDGES}])
        for edge in EDGES:
            early, late = found[edge]
            minima[edge].steps += [early, late]
            brackets[edge] = narrow(*brackets[edge], early, late)
            minima[edge].point = brackets[edge][1]
    return minima


# ENERGY
# The clock runs every cycle and D follows SEQUENCE, a quarter period ahead of each rising
# edge. Each measured cycle is read over one period. The energy of a cycle is what the cell's
# supply gives, plus what each driver gives less its unloaded reference copy, less C_L V^2
# when Q rises, because that energy goes to the load.

def energy_step(bench):
    period = bench.config.energy_period_ns
    vdd = bench.corner.vdd
    slew = bench.config.data_transition_ps / 1000
    edges = [FIRST_EDGE_NS + cycle * period for cycle in range(len(SEQUENCE))]
    d_wave = Wave(0, vdd)
    for edge, level in zip(edges, SEQUENCE):
        d_wave.to(level, edge - D_LEAD * period, slew)
    lines = []
    for supply in bench.supplies:
        lines.append(f"let charge_{supply} = integ(i(v{supply}))")
    for cycle in MEASURED:
        start, stop = window(edges[cycle], period)
        for supply in bench.supplies:
            name = f"{supply}_{cycle}"
            lines += [f"meas tran {name}_from find charge_{supply} at={start:.6g}n",
                      f"meas tran {name}_to find charge_{supply} at={stop:.6g}n",
                      f"let {name} = {name}_to - {name}_from", f"print {name}"]
        lines += [f"meas tran q_start_{cycle} find v(q) at={start:.6g}n",
                  f"meas tran q_end_{cycle} find v(q) at={stop:.6g}n"]
    stop = window(edges[-1], period)[1] + 0.1
    lines += transition_measures(bench.pins, FIRST_EDGE_NS - period / 4, vdd)
    return [*bench.alter(d_wave, edges, period), tran(stop), *lines], stop


def window(edge_ns, period_ns):
    start = edge_ns - WINDOW_START * period_ns
    return start, start + period_ns


def cycle_energy(charges, vdd, load_farads, q_rose):
    """Energy of one cycle in J from the charge in C that each supply's source took, as ngspice
    gives it (negative while the supply delivers). Every driver supply X has its reference X_reference."""
    if "cell" not in charges:
        raise StudyError("no charge of the cell's supply")
    delivered = -charges["cell"]
    for name, charge in charges.items():
        if name == "cell" or name.endswith("_reference"):
            continue
        reference = f"{name}_reference"
        if reference not in charges:
            raise StudyError(f"no reference charge for {name}")
        delivered += -(charge - charges[reference])
    return vdd * delivered - (load_farads * vdd * vdd if q_rose else 0.0)


def activity_energy(energies, activity=0.25):
    """Energy per cycle at a data activity: the share of cycles in which D differs from Q."""
    missing = [name for name in TYPES if name not in energies]
    if missing:
        raise StudyError(f"no energy for {', '.join(missing)}")
    if not 0 <= activity <= 1:
        raise StudyError(f"activity {activity} is not a share")
    still = (energies["0to0"] + energies["1to1"]) / 2
    toggle = (energies["0to1"] + energies["1to0"]) / 2
    return (1 - activity) * still + activity * toggle


def read_energy(values, bench, where, check_capture=True):
    """The energy of each transition type in J, from the values of an energy run."""
    vdd = bench.corner.vdd
    energies = {}
    for cycle in MEASURED:
        before, after = SEQUENCE[cycle - 1], SEQUENCE[cycle]
        start, end = (need(values, f"q_{side}_{cycle}", where) for side in ("start", "end"))
        if check_capture:
            for level, volts, side in ((before, start, "start"), (after, end, "end")):
                if abs(volts - level * vdd) > SETTLED * vdd:
                    raise StudyError(f"{where}: Q is {volts:.3f} V at the {side} of cycle {cycle}, "
                                     f"expected {level}")
        q_rose = start < HALF * vdd < end
        charges = {supply: need(values, f"{supply}_{cycle}", where) for supply in bench.supplies}
        energies[f"{before}to{after}"] = cycle_energy(charges, vdd, bench.load_farads, q_rose)
    return energies


# SLICE

@dataclass
class Slice:
    topology: str
    form: str
    load: LoadPoint
    minima: dict
    energies: dict           # transition type to J
    transitions: dict        # clock pin and edge to ps, from the sweep
    buffers: dict
    load_farads: float
    transients: int
    seconds: float

    @property
    def activity_j(self):
        return activity_energy(self.energies)


class Evaluator:
    """Runs sweep transients in a session and counts them."""

    def __init__(self, session, bench, where):
        self.session, self.bench, self.where = session, bench, where
        self.transients = 0
        self.transitions = None

    def __call__(self, slots):
        commands, _ = sweep_step(self.bench, slots)
        self.transients += 1
        label = f"{self.where} transient {self.transients}"
        try:
            values = self.session.command(commands)
        except spice.SpiceError as error:
            raise StudyError(f"{label}: {one_line(error)}") from error
        transitions = check_transitions(values, self.bench.pins, self.bench.config, label)
        self.transitions = self.transitions or transitions
        return read_slots(values, self.bench, slots, label)


def run_slice(topology, form, load, corner, cu_farads, buffers, config, folder, kit):
    started = time.monotonic()
    bench = Bench(form, corner, load, cu_farads, buffers, config)
    where = f"{topology} {form.kind} {load.name} {corner.name}"
    try:
        with spice.Session(folder, bench.text(kit), kit, name="bench") as session:
            evaluate = Evaluator(session, bench, where)
            minima = search(evaluate, config.offsets, config.bisection_steps)
            commands, _ = energy_step(bench)
            label = f"{where} energy"
            values = session.command(commands)
            check_transitions(values, bench.pins, config, label)
            energies = read_energy(values, bench, label)
    except spice.SpiceError as error:
        raise StudyError(f"{where}: {one_line(error)}") from error
    except StudyError as error:
        if str(error).startswith(where):
            raise
        raise StudyError(f"{where}: {error}") from error
    return Slice(topology, form.kind, load, minima, energies, evaluate.transitions, buffers, bench.load_farads,
                 evaluate.transients + 1, time.monotonic() - started)


# REPORT

GENERATOR = "make study (python3 -m otrank.study)"
CSV_COLUMNS = ("topology", "form", "load", "driver", "load_ff", "dq_rise_ps", "dq_fall_ps", "setup_rise_ps",
               "setup_fall_ps", "offset_rise_ns", "offset_fall_ns", "energy_0to0_fj", "energy_0to1_fj",
               "energy_1to0_fj", "energy_1to1_fj", "energy_toggle_fj", "energy_25_fj", "clk_rise_ps", "clk_fall_ps", "clkb_rise_ps",
               "clkb_fall_ps", "transients", "seconds")


def row(result):
    rise, fall = (result.minima[edge].point for edge in EDGES)
    values = {
        "topology": result.topology, "form": result.form, "load": result.load.name,
        "driver": result.load.driver, "load_ff": f"{result.load_farads * 1e15:.3f}",
        "dq_rise_ps": f"{rise.dq_ns * 1e3:.1f}", "dq_fall_ps": f"{fall.dq_ns * 1e3:.1f}",
        "setup_rise_ps": f"{rise.setup_ns * 1e3:.1f}", "setup_fall_ps": f"{fall.setup_ns * 1e3:.1f}",
        "offset_rise_ns": f"{rise.offset_ns:.5f}", "offset_fall_ns": f"{fall.offset_ns:.5f}",
        "energy_toggle_fj": f"{activity_energy(result.energies, 1.0) * 1e15:.2f}",
        "energy_25_fj": f"{result.activity_j * 1e15:.2f}",
        "transients": result.transients, "seconds": f"{result.seconds:.0f}",
    }
    for name in TYPES:
        values[f"energy_{name}_fj"] = f"{result.energies[name] * 1e15:.2f}"
    for column in ("clk_rise_ps", "clk_fall_ps", "clkb_rise_ps", "clkb_fall_ps"):
        pin, edge, _ = column.split("_")
        value = result.transitions.get(f"{pin.upper()}_{edge}")
        values[column] = "" if value is None else f"{value:.1f}"
    return ",".join(str(values[column]) for column in CSV_COLUMNS)


def summary(run_id, config, capacitances, buffers, results):
    lines = [f"# Study run {run_id}", "", f"Written by {GENERATOR}.", "",
             f"Corner {config.corner}. Clock pins at {config.clock_transition_ps:g} ps (20 to 80 %), "
             "D-Q from D at 50 % to Q at 50 %, setup from D at 50 % to CLK at 50 % (positive when D "
             "leads). Energies per clock cycle, with the load's C_L V^2 taken off.", "",
             "| C_u | fF |", "|---|---|"]
    lines += [f"| {corner} | {value * 1e15:.3f} |" for corner, value in capacitances.items()]
    lines += ["", "| cell | form | pin | NMOS W (um) | PMOS W (um) |", "|---|---|---|---|---|"]
    for (topology, form), sizes in buffers.items():
        lines += [f"| {topology} | {form} | {pin} | {size.wn_um:g} | {size.wp_um:g} |" for pin, size in sizes.items()]
    for load in config.loads.values():
        mine = [result for result in results if result.load.name == load.name]
        if not mine:
            continue
        lines += ["", f"## {load.name}: driver {load.driver}x, load {load.load_cu} C_u", "",
                  "| figure | " + " | ".join(f"{result.topology} {result.form}" for result in mine) + " |",
                  "|---|" + "---|" * len(mine)]
        figures = [
            ("D-Q, D rise (ps)", lambda result: f"{result.minima['rise'].point.dq_ns * 1e3:.1f}"),
            ("D-Q, D fall (ps)", lambda result: f"{result.minima['fall'].point.dq_ns * 1e3:.1f}"),
            ("optimum setup, D rise (ps)", lambda result: f"{result.minima['rise'].point.setup_ns * 1e3:.1f}"),
            ("optimum setup, D fall (ps)", lambda result: f"{result.minima['fall'].point.setup_ns * 1e3:.1f}"),
        ]
        figures += [(f"energy {name.replace('to', ' to ')} (fJ)",
                     lambda result, name=name: f"{result.energies[name] * 1e15:.1f}") for name in TYPES]
        figures.append(("energy, D toggling every cycle (fJ)",
                        lambda result: f"{activity_energy(result.energies, 1.0) * 1e15:.1f}"))
        figures.append(("energy at 25 % activity (fJ)", lambda result: f"{result.activity_j * 1e15:.1f}"))
        for label, value in figures:
            lines.append(f"| {label} | " + " | ".join(value(result) for result in mine) + " |")
    return "\n".join(lines) + "\n"


def run_configuration(config, run_id, capacitances, buffers, netlists, slices):
    lines = [f"# Written by {GENERATOR}: the study configuration as read, then the run.", "",
             config.path.read_text().rstrip(), "", "# RUN", "[run]", f'id = "{run_id}"',
             f'configuration = "{bench.shown(config.path)}"']
    lines += [f"cu_{corner}_ff = {value * 1e15:.4f}" for corner, value in capacitances.items()]
    lines.append("slices = [" + ", ".join(f'"{topology} {form} {load}"' for topology, form, load in slices) + "]")
    for (topology, form), path in netlists.items():
        lines += ["", "[[netlist]]", f'cell = "{topology}"', f'form = "{form}"', f'path = "{bench.shown(path)}"']
    for (topology, form), sizes in buffers.items():
        for pin, size in sizes.items():
            lines += ["", "[[buffer]]", f'cell = "{topology}"', f'form = "{form}"', f'pin = "{pin}"',
                      f"nmos_w_um = {size.wn_um:g}", f"pmos_w_um = {size.wp_um:g}"]
    return "\n".join(lines) + "\n"


# RUN

def forms_of(topology, core, kinds, folder):
    schematic = ROOT / "build" / "netlist" / f"{topology}.spice"
    extracted = ROOT / "build" / "extracted" / f"{topology}.spice"
    found = {}
    if "core" in kinds:
        found["core"], _ = wired_core(schematic, extracted, topology, core, folder)
    if "library" in kinds:
        found["library"] = library_form(extracted, topology)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m otrank.study")
    parser.add_argument("--topology", help="one library cell of the configuration, default all")
    parser.add_argument("--load", help="one load point of the configuration, default all")
    parser.add_argument("--forms", default="core,library")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--runs", type=Path, default=ROOT / "runs", help="folder for the run report")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    try:
        config = load_config(args.config)
        topologies = [args.topology] if args.topology else list(config.topologies)
        loads = [args.load] if args.load else list(config.loads)
        kinds = args.forms.split(",")
        unknown = ([name for name in topologies if name not in config.topologies]
                   + [name for name in loads if name not in config.loads]
                   + [kind for kind in kinds if kind not in FORMS])
        if unknown:
            raise StudyError(f"not in {bench.shown(config.path)}: {', '.join(unknown)}")
        run_id = f"study_{stamp}_{bench.commit()}"
        work = args.work / run_id
        kit = spice.kit_paths()
        spice.check_kit(kit)
        corner = corner_of(config.corner)

        with ThreadPoolExecutor(max_workers=max(args.workers, 1)) as pool:
            measured = {name: pool.submit(cu.measure, name, work / "cu" / name, kit) for name in ("tt", "ss")}
            forms = {topology: forms_of(topology, config.topologies[topology], kinds, work / topology)
                     for topology in topologies}
            sizing = {(topology, kind): pool.submit(size_buffers, form, corner, kit, config,
                                                    work / topology / f"{kind}_buffers")
                      for topology, found in forms.items() for kind, form in found.items()}
            capacitances = {name: future.result().value_f for name, future in measured.items()}
            buffers = {key: future.result()[0] for key, future in sizing.items()}
            slices = [(topology, kind, load) for topology in topologies for kind in kinds for load in loads]
            futures = [pool.submit(run_slice, topology, forms[topology][kind], config.loads[load], corner,
                                   capacitances[config.corner], buffers[(topology, kind)], config,
                                   work / topology / f"{kind}_{load}", kit)
                       for topology, kind, load in slices]
            results = [future.result() for future in futures]
    except (StudyError, cu.CuError, spice.KitError, bench.BenchError) as error:
        print(f"otrank.study: {error}", file=sys.stderr)
        return 1

    text = summary(run_id, config, capacitances, buffers, results)
    report = args.runs / run_id
    report.mkdir(parents=True, exist_ok=True)
    (report / "summary.md").write_text(text)
    (report / "results.csv").write_text("\n".join([f"# Written by {GENERATOR}, run {run_id}.", ",".join(CSV_COLUMNS),
                                                    *map(row, results)]) + "\n")
    netlists = {(topology, kind): form.include for topology, found in forms.items() for kind, form in found.items()}
    (report / "config.toml").write_text(run_configuration(config, run_id, capacitances, buffers, netlists, slices))
    print(text)
    print(f"wrote {bench.shown(report)} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
