import argparse
import dataclasses
import math
import os
import re
import sys
import tempfile
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from otrank import bench, spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"

# TABLE AXES
SLEWS_NS = (0.05, 0.2, 0.5, 1.0, 2.0)   # 20 to 80 % of the input ramp
NOMINAL_SLEW = 0                         # index of the slew that constraints and capacitances use
LOADS_CU = (1, 4, 16, 32, 64)
CONSTRAINT_LOAD = 1                      # index of the load on Q and Q_N in the constraint searches

# THRESHOLDS
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)   # a linear ramp spends 60 % of its time between 20 and 80 %
SETTLED = 0.10        # share of the supply within which a node counts as a rail
PUSHOUT = 0.10        # a constraint passes while CLK to Q stays within 10 % of its unconstrained value

# SEARCHES
STEPS = 10
SEARCH_WINDOW_NS = 4.0   # simulated past the clock edge or a later constrained edge
CLOCK_NS = 5.0        # 50 % of the clock edge under test, in a copy that starts at an operating point

# SEEDED DECKS
LEAD_NS = 0.5         # quiet time from the operating point to the first edge

# BUDGET
BUDGET = 400          # transients per flip-flop and corner
DEVICE_NS_BUDGET = 260000  # transistors times simulated ns per flip-flop and corner, see budget()

FLIP_FLOP_PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
INVERTER_PORTS = ("Y", "A", "VDD", "VSS")


class CharacteriseError(RuntimeError):
    pass


def worst(values):
    """The name and value of the greatest entry of {name: value}: the slowest side state, the
    longest constraint, the worst delay of a summary."""
    if not values:
        raise CharacteriseError("no values to pick the worst of")
    bad = [name for name, value in values.items() if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise CharacteriseError(f"no finite value for {', '.join(map(str, bad))}")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# WAVEFORMS

class Wave:
    """A piecewise-linear input. Edges are placed by their 50 % point and ramp linearly,
    so that the 20 to 80 % time equals the slew."""

    def __init__(self, level, vdd):
        self.vdd = vdd
        self.level = level
        self.points = [(0.0, level * vdd)]

    def edge(self, t50_ns, slew_ns):
        ramp = slew_ns * RAMP_PER_SLEW
        start, end = t50_ns - ramp / 2, t50_ns + ramp / 2
        last_time, last_value = self.points[-1]
        if start <= last_time:
            # A pulse narrower than its ramps turns back before it reaches the rail: the two
            # ramps meet where the earlier one would have crossed the later one.
            if len(self.points) < 3 or end <= last_time:
                raise CharacteriseError(f"edge at {t50_ns:g} ns overlaps the one before")
            first_time, first_value = self.points[-2]
            slope = (last_value - first_value) / (last_time - first_time)
            back = ((1 - self.level) - self.level) * self.vdd / ramp
            turn = (last_value - first_value + slope * first_time - back * start) / (slope - back)
            if not first_time < turn < last_time:
                raise CharacteriseError(f"edge at {t50_ns:g} ns starts before the edge before it")
            peak = first_value + slope * (turn - first_time)
            self.points[-1] = (turn, peak)
            self.level = 1 - self.level
            self.points.append((end, self.level * self.vdd))
            return self
        self.points.append((start, self.level * self.vdd))
        self.level = 1 - self.level
        self.points.append((end, self.level * self.vdd))
        return self

    def to(self, level, t50_ns, slew_ns):
        if level != self.level:
            self.edge(t50_ns, slew_ns)
        return self

    def pwl(self):
        return " ".join(f"{t:.6g}n {v:.6g}" for t, v in self.points)

    def vector(self):
        """The points in seconds, for `alter @source[pwl]` between transients of one circuit."""
        return " ".join(f"{t * 1e-9:.6g} {v:.6g}" for t, v in self.points)


def ramp_ns(slew_ns):
    return slew_ns * RAMP_PER_SLEW


# CELLS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    name: str
    kind: str                # inverter, flip_flop, or tap and fill with no logic
    ports: tuple = ()
    area_um2: float = 0.0


def subckt_body(netlist, cell):
    """Ports and body of the cell's subcircuit, which must hold a device."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no extracted netlist {path}")
    text = path.read_text(errors="replace")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise CharacteriseError(f"{cell}: {path} has no .subckt {cell}")
    ends = re.search(r"^\.ends\b", text[found.end():], re.IGNORECASE | re.MULTILINE)
    if not ends:
        raise CharacteriseError(f"{cell}: {path} has no .ends after .subckt {cell}")
    body = text[found.end():found.end() + ends.start()]
    if not re.search(r"^[xXmM]\S*\s", body, re.MULTILINE):
        raise CharacteriseError(f"{cell}: {path} has no device in .subckt {cell}")
    return tuple(found.group(1).split()), body


def read_ports(netlist, cell):
    return subckt_body(netlist, cell)[0]


def count_devices(netlist, cell):
    """Transistors of the cell, which set the cost of each simulated ns of a copy."""
    return len(re.findall(r"^[xXmM]\S*\s", subckt_body(netlist, cell)[1], re.MULTILINE))


def lef_statement(lef, cell, keyword, pattern):
    """The first LEF statement KEYWORD with its values, or an error naming what is missing."""
    path = Path(lef)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no LEF {path}")
    found = re.search(rf"^\s*{keyword}\s+{pattern}\s*;", path.read_text(), re.MULTILINE)
    if not found:
        raise CharacteriseError(f"{cell}: {path} has no {keyword}")
    return found.groups()


def read_area(lef, cell):
    width, height = lef_statement(lef, cell, "SIZE", r"([0-9.]+)\s+BY\s+([0-9.]+)")
    return round(float(width) * float(height), 4)


def lef_class(lef, cell):
    return " ".join(lef_statement(lef, cell, "CLASS", r"([A-Z ]+?)")[0].split())


# Cells with no logic, known by their LEF class, are not simulated.
PHYSICAL = {"CORE WELLTAP": "tap", "CORE SPACER": "fill"}


def cell_kind(ports):
    names = set(ports)
    if names == set(FLIP_FLOP_PORTS):
        return "flip_flop"
    if names == set(INVERTER_PORTS):
        return "inverter"
    raise CharacteriseError(f"ports {' '.join(ports)} fit no cell kind that we characterise")


# DECKS

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True, trim_blocks=False,
)


@dataclass
class Deck:
    cell: Cell
    corner: Corner
    netlist: Path
    title: str
    stop_ns: float
    max_step_ps: float
    sources: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    measures: list = field(default_factory=list)
    control: list = field(default_factory=list)
    nodesets: list = field(default_factory=list)
    operating_point: bool = False
    runs: list = field(default_factory=list)   # transients of one circuit, with the sources altered
    session: bool = False                      # the transients come from a spice.Session

    def source(self, node, wave):
        self.sources.append({"name": node, "node": node, "value": f"PWL({wave.pwl()})"})

    def run(self, stop_ns, waves, lines):
        """One more transient: each named source takes its wave, then the control lines run."""
        self.runs.append({"stop_ns": stop_ns, "alters": alter_lines(waves), "lines": lines})

    def tran(self, stop_ns):
        return f"tran 1p {stop_ns:.6g}n 0 {self.max_step_ps:g}p"

    @property
    def transients(self):
        if self.operating_point:
            return 0
        return len(self.runs) or 1

    @property
    def copy_ns(self):
        """Copies times simulated ns; times the cell's transistors it is the unit of the budget."""
        if self.operating_point:
            return 0.0
        stops = [run["stop_ns"] for run in self.runs] or [self.stop_ns]
        return len(self.instances) * sum(stops)

    def level(self, node, volts):
        self.sources.append({"name": node, "node": node, "value": f"{volts:.6g}"})

    def instance(self, name, inputs, loads):
        """Inputs map the cell's input ports to deck nodes; outputs are named NAME_PORT."""
        nodes = []
        for port in self.cell.ports:
            if port == "VDD":
                nodes.append(f"vdd_{name}")
            elif port == "VSS":
                nodes.append("0")
            elif port in inputs:
                nodes.append(inputs[port])
            else:
                nodes.append(f"{name}_{port.lower()}")
        self.instances.append({
            "name": name, "nodes": nodes,
            "loads": [(f"{name}_{port.lower()}", f"{farads:.6g}") for port, farads in loads.items() if farads > 0],
        })

    def text(self, kit):
        return _environment.get_template("characterise.sp.j2").render(
            title=self.title, models=spice.corner_lib(self.corner.process, kit), temp=f"{self.corner.temp:g}",
            netlist=str(Path(self.netlist).resolve()), sources=self.sources, instances=self.instances,
            cell=self.cell.name, vdd=f"{self.corner.vdd:g}", step="1p", stop=f"{self.stop_ns:.6g}n",
            max_step=f"{self.max_step_ps:g}p", measures=self.measures, control=self.control,
            nodesets=self.nodesets, operating_point=self.operating_point, session=self.session,
            runs=[{"alters": run["alters"], "tran": self.tran(run["stop_ns"]), "lines": run["lines"]}
                  for run in self.runs],
        )


def alter_lines(waves):
    return [f"alter @v{source}[pwl] = [ {wave.vector()} ]" for source, wave in waves.items()]


def seed(deck, name, state, values, inner, outputs):
    """Nodesets that put copy NAME at the operating point of a state of the static run."""
    where = f"seed of state {state}"
    for output in outputs:
        deck.nodesets.append((node(name, output), f"{need(values, f'{state}_{output.lower()}', where):.6g}"))
    for net in inner:
        deck.nodesets.append((f"x{name}.{net}", f"{need(values, f'{state}__{net}', where):.6g}"))


def node(instance, port):
    return f"{instance}_{port.lower()}"


def delay_measure(name, trigger, trigger_rise, target, target_rise, after_ns, vdd):
    half = DELAY_SHARE * vdd
    return (f".meas tran {name} trig v({trigger}) val={half:.6g} {'rise' if trigger_rise else 'fall'}=1 "
            f"td={after_ns:.6g}n targ v({target}) val={half:.6g} {'rise' if target_rise else 'fall'}=1 "
            f"td={after_ns:.6g}n")


def slew_measure(name, target, rise, after_ns, vdd):
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = (low, high) if rise else (high, low)
    edge = "rise" if rise else "fall"
    return (f".meas tran {name} trig v({target}) val={first:.6g} {edge}=1 td={after_ns:.6g}n "
            f"targ v({target}) val={second:.6g} {edge}=1 td={after_ns:.6g}n")


def charge_measure(control, name, source, start_ns, stop_ns):
    """Charge through a source between two times, from its running integral. ngspice's
    `.meas integ` misreads a window whose start falls in a long time step just before a
    current spike (10.5 fC in place of 8.5 fC seen here), so it is not used."""
    total = f"charge_{source}"
    if f"let {total} = integ(i({source}))" not in control:
        control.append(f"let {total} = integ(i({source}))")
    control += [
        f"meas tran {name}_from find {total} at={start_ns:.6g}n",
        f"meas tran {name}_to find {total} at={stop_ns:.6g}n",
        f"let {name} = {name}_to - {name}_from",
        f"print {name}",
    ]


def value_measure(name, target, at_ns):
    return f".meas tran {name} find v({target}) at={at_ns:.6g}n"


# EVENTS
# An event is one input edge at a 50 % time. Each event owns the time up to the next one:
# its energy is integrated over that span, and the supply current in the quiet time just
# before it gives the leakage that is taken off.

@dataclass
class Event:
    name: str
    pin: str
    level: int
    t50_ns: float


class Schedule:
    def __init__(self, levels, vdd, slew_ns, period_ns, start_ns):
        self.waves = {pin: Wave(level, vdd) for pin, level in levels.items()}
        self.slew_ns = slew_ns
        self.period_ns = period_ns
        self.time_ns = start_ns
        self.events = []

    def at(self, name, pin, level):
        self.waves[pin].to(level, self.time_ns, self.slew_ns)
        self.events.append(Event(name, pin, level, self.time_ns))
        self.time_ns += self.period_ns
        return self.events[-1]

    def window(self, event):
        """Start and end of the span that an event owns, and of the quiet time before it."""
        ramp = ramp_ns(self.slew_ns)
        start = event.t50_ns - ramp / 2 - 0.05
        stop = event.t50_ns + self.period_ns - ramp / 2 - 0.1
        return start, stop, (start - 1.0, start - 0.05)


def period_ns(slew_ns, corner):
    # The 64 C_u load needs a few ns to settle at ss; the slowest ramp adds its own length.
    return round(2 * ramp_ns(slew_ns) + (10.0 if corner.process == "tt" else 11.0), 3)


def energy_measures(control, prefix, instance, schedule, event):
    start, stop, _ = schedule.window(event)
    charge_measure(control, f"{prefix}_q", f"vdd_{instance}", start, stop)
    return prefix, stop - start


def energy_pj(values, prefix, span_ns, vdd, leak_watts, load_farads=0.0):
    """Supply energy of an event less the static leakage over its span and less the load's C V^2.
    The current just before an event is no measure of leakage here: floating stack nodes of the
    keepers are kicked past the rails and drain through their junctions for tens of ns."""
    charge = -values[f"{prefix}_q"]
    joules = vdd * charge - leak_watts * span_ns * 1e-9 - load_farads * vdd * vdd
    return joules * 1e12


# TABLE DECKS

def loads_farads(cu_farads):
    return [round(multiple * cu_farads, 18) for multiple in LOADS_CU]


def inverter_table_deck(cell, corner, netlist, slew_ns, cu_farads):
    period = period_ns(slew_ns, corner)
    schedule = Schedule({"A": 0}, corner.vdd, slew_ns, period, start_ns=2.0)
    rise_a = schedule.at("a_rise", "A", 1)
    fall_a = schedule.at("a_fall", "A", 0)
    deck = Deck(cell, corner, netlist, f"{cell.name} tables at {corner.name}, slew {slew_ns:g} ns",
                stop_ns=schedule.time_ns, max_step_ps=1000.0)
    deck.source("a", schedule.waves["A"])
    spans = {}
    for index, load in enumerate(loads_farads(cu_farads)):
        name = f"l{index}"
        deck.instance(name, {"A": "a"}, {"Y": load})
        y = node(name, "Y")
        deck.measures += [
            delay_measure(f"{name}_fall_delay", "a", True, y, False, rise_a.t50_ns - 1, corner.vdd),
            slew_measure(f"{name}_fall_slew", y, False, rise_a.t50_ns - 1, corner.vdd),
            delay_measure(f"{name}_rise_delay", "a", False, y, True, fall_a.t50_ns - 1, corner.vdd),
            slew_measure(f"{name}_rise_slew", y, True, fall_a.t50_ns - 1, corner.vdd),
        ]
        for event in (rise_a, fall_a):
            prefix, span = energy_measures(deck.control, f"{name}_{event.name}", name, schedule, event)
            spans[prefix] = span
    return deck, spans


# SEEDED TABLE DECKS
# A flip-flop table deck holds one load, on Q in one copy and on Q_N in the other. Both copies
# start at the operating point of a side state, seeded from the static run, and see one clock
# or reset edge per slew. The edge's source is altered between the five transients, so the
# circuit is set up once. Copies of one load only, because every copy in a deck takes the time
# steps of every other: ten copies with five loads cost about four times the same copies in
# decks of two.

CLOCK_SIDES = (
    # name, Q after the clock edge, side state before it
    ("rise", 1, "q0_clk0_d1"),
    ("fall", 0, "q1_clk0_d0"),
)

RESET_STATES = (
    # name, CLK, D, side state with Q = 1
    ("clk1_d1", 1, 1, "q1_clk1"),
    ("clk1_d0", 1, 0, "q1_clk1_d0"),
    ("clk0_d1", 0, 1, "q1_clk0"),
    ("clk0_d0", 0, 0, "q1_clk0_d0"),
)


def flip_flop_table_deck(cell, corner, netlist, kind, side, load_index, cu_farads, seeds):
    """CLK to Q and Q_N (kind clock, side rise or fall of Q) or RESET_B to Q and Q_N (kind reset,
    side one of RESET_STATES) at one load and every slew."""
    vdd = corner.vdd
    if kind == "clock":
        ((q_after, state),) = [(q, state) for name, q, state in CLOCK_SIDES if name == side]
        levels, pin, rising = {"RESET_B": 1, "D": q_after}, "CLK", True
    elif kind == "reset":
        ((clk, d, state),) = [(clk, d, state) for name, clk, d, state in RESET_STATES if name == side]
        levels, pin, rising, q_after = {"CLK": clk, "D": d}, "RESET_B", False, 0
    else:
        raise CharacteriseError(f"{cell.name} {corner.name}: no table deck of kind {kind}")
    load = loads_farads(cu_farads)[load_index]
    deck = Deck(cell, corner, netlist, f"{cell.name} {kind} tables at {corner.name}, {side}, "
                f"{LOADS_CU[load_index]} C_u", stop_ns=0, max_step_ps=1000.0)
    inputs = {name: name.lower() for name in (*levels, pin)}
    for name, level in levels.items():
        deck.level(name.lower(), level * vdd)
    inner = internal_nodes(netlist, cell.name)
    for output in ("Q", "Q_N"):
        deck.instance(output.lower(), inputs, {output: load})
        seed(deck, output.lower(), state, seeds, inner, ("Q", "Q_N"))

    spans = {}
    for index, slew in enumerate(SLEWS_NS):
        period = period_ns(slew, corner)
        schedule = Schedule({pin: int(not rising)}, vdd, slew, period, start_ns=LEAD_NS + ramp_ns(slew) / 2)
        event = schedule.at("edge", pin, int(rising))
        wave = schedule.waves[pin]
        if index == 0:
            deck.source(pin.lower(), wave)
        lines = []
        for output in ("Q", "Q_N"):
            copy = output.lower()
            rises = (output == "Q") == bool(q_after)
            lines += [
                delay_measure(f"{copy}_delay_s{index}", pin.lower(), rising, node(copy, output), rises, 0, vdd)[1:],
                slew_measure(f"{copy}_slew_s{index}", node(copy, output), rises, 0, vdd)[1:],
            ]
            prefix, span = energy_measures(lines, f"{copy}_s{index}", copy, schedule, event)
            spans[prefix] = span
        deck.run(LEAD_NS + period, {pin.lower(): wave}, lines)
    return deck, spans


# STATIC DECK
# Pin capacitance by charge over swing at the nominal slew, and leakage in the quiet time
# at the end of each state.

def static_sequence(cell):
    """Input levels at the start, the edges, the edges over which each pin's charge is read,
    and the states whose node voltages are read before the named edge."""
    if cell.kind == "inverter":
        levels = {"A": 0}
        steps = (("a_rise", "A", 1), ("a_fall", "A", 0), ("end", "A", 0))
        charges = {"A": ("a_rise", "a_fall")}
        states = {"a0": ("a_rise", {"A": 0}), "a1": ("a_fall", {"A": 1})}
        return levels, steps, charges, states
    levels = {"RESET_B": 0, "CLK": 0, "D": 0}
    steps = (
        ("d_rise_reset", "D", 1), ("d_fall_reset", "D", 0),
        ("reset_rise", "RESET_B", 1), ("d_rise_clk0", "D", 1), ("d_fall_clk0", "D", 0),
        ("clk_rise", "CLK", 1), ("d_rise_clk1", "D", 1), ("d_fall_clk1", "D", 0),
        ("clk_fall", "CLK", 0), ("reset_fall", "RESET_B", 0), ("release", "RESET_B", 1),
        ("d_one", "D", 1), ("capture_one", "CLK", 1), ("d_zero_clk1", "D", 0), ("d_one_clk1", "D", 1),
        ("clk_low_one", "CLK", 0), ("d_zero", "D", 0), ("capture_zero", "CLK", 1), ("clk_low_zero", "CLK", 0),
        ("end", "CLK", 0),
    )
    charges = {"RESET_B": ("reset_rise", "reset_fall"), "D": ("d_rise_clk0", "d_fall_clk0"),
               "D@clk1": ("d_rise_clk1", "d_fall_clk1"), "CLK": ("clk_rise", "clk_fall")}
    # Every state also seeds the copies of the table, energy and search decks.
    states = {
        "reset_d1": ("d_fall_reset", {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0}),
        "reset": ("reset_rise", {"CLK": 0, "D": 0, "RESET_B": 0, "Q": 0}),
        "q0_clk0_d1": ("d_fall_clk0", {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0}),
        "q0_clk1_d1": ("d_fall_clk1", {"CLK": 1, "D": 1, "RESET_B": 1, "Q": 0}),
        "q1_clk1_d0": ("d_one_clk1", {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1}),
        "q1_clk1": ("clk_low_one", {"CLK": 1, "D": 1, "RESET_B": 1, "Q": 1}),
        "q1_clk0": ("d_zero", {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}),
        "q1_clk0_d0": ("capture_zero", {"CLK": 0, "D": 0, "RESET_B": 1, "Q": 1}),
        "q0_clk1": ("clk_low_zero", {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 0}),
        "q0_clk0": ("end", {"CLK": 0, "D": 0, "RESET_B": 1, "Q": 0}),
    }
    return levels, steps, charges, states


def static_deck(cell, corner, netlist, cu_farads):
    slew = SLEWS_NS[NOMINAL_SLEW]
    period = period_ns(slew, corner)
    load = loads_farads(cu_farads)[CONSTRAINT_LOAD]
    levels, steps, charges, states = static_sequence(cell)
    schedule = Schedule(levels, corner.vdd, slew, period, start_ns=4.0)
    events = {name: schedule.at(name, pin, level) for name, pin, level in steps}
    deck = Deck(cell, corner, netlist, f"{cell.name} capacitance and leakage at {corner.name}",
                stop_ns=schedule.time_ns, max_step_ps=1000.0)
    for pin, wave in schedule.waves.items():
        deck.source(pin.lower(), wave)
    outputs = [port for port in cell.ports if port in ("Y", "Q", "Q_N")]
    deck.instance("s", {pin: pin.lower() for pin in levels}, {output: load for output in outputs})
    for pin, (rise, fall) in charges.items():
        source = f"v{pin.split('@')[0].lower()}"
        label = pin.replace("@", "_").lower()
        for edge, event_name in (("rise", rise), ("fall", fall)):
            start, stop, _ = schedule.window(events[event_name])
            charge_measure(deck.control, f"{label}_{edge}_charge", source, start, stop)
    # the node voltages of each state seed its operating point in the leakage deck
    inner = internal_nodes(netlist, cell.name)
    for state, (event_name, _) in states.items():
        _, _, (_, quiet_stop) = schedule.window(events[event_name])
        for output in outputs:
            deck.measures.append(value_measure(f"{state}_{output.lower()}", node("s", output), quiet_stop))
        for name in inner:
            deck.measures.append(value_measure(f"{state}__{name}", f"xs.{name}", quiet_stop))
    return deck, charges, states


def internal_nodes(netlist, cell):
    """Nets of the cell's subcircuit that are not its ports."""
    if not Path(netlist).is_file():
        raise CharacteriseError(f"{cell}: no extracted netlist {netlist}")
    text = Path(netlist).read_text(errors="replace")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise CharacteriseError(f"{cell}: {netlist} has no .subckt {cell} with its .ends")
    ports = {port.lower() for port in found.group(1).split()}
    nets = []
    for line in found.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*+.":
            continue
        count = {"x": 4, "m": 4, "c": 2, "r": 2}.get(fields[0][0].lower())
        if count is None:
            raise CharacteriseError(f"{cell}: {netlist}: no rule for the element {fields[0]}")
        for net in fields[1:1 + count]:
            if net.lower() not in ports and net != "0" and net not in nets:
                nets.append(net)
    return tuple(nets)


def leakage_deck(cell, corner, netlist, states, values):
    """One copy per state with its inputs held, at an operating point seeded from the transient."""
    deck = Deck(cell, corner, netlist, f"{cell.name} leakage at {corner.name}", stop_ns=0, max_step_ps=0,
                operating_point=True)
    inner = internal_nodes(netlist, cell.name)
    outputs = [port for port in cell.ports if port in ("Y", "Q", "Q_N")]
    for state, (_, condition) in states.items():
        name = f"l_{state}"
        inputs = {}
        for pin, level in condition.items():
            if pin in outputs:
                continue
            inputs[pin] = f"{pin.lower()}_{state}"
            deck.level(inputs[pin], level * corner.vdd)
        deck.instance(name, inputs, {})
        seed(deck, name, state, values, inner, outputs)
        drawn = [f"{corner.vdd:g} * i(vdd_{name})"]
        drawn += [f"{condition[pin] * corner.vdd:g} * i(v{source})" for pin, source in inputs.items()]
        deck.control.append(f"let {state}_leak = -({' + '.join(drawn)})")
        deck.control.append(f"print {state}_leak")
        for output in outputs:
            deck.control.append(f"let {state}_{output.lower()} = v({node(name, output)})")
            deck.control.append(f"print {state}_{output.lower()}")
    return deck


# INPUT ENERGY
# Each input pin toggles twice, once per slew, on a copy of its own that starts at a settled
# operating point, seeded like the leakage deck, so that no tail of an earlier edge falls
# into its windows.

INPUT_TOGGLES = (
    # name, pin, side state of the static deck, first level
    ("clk", "CLK", "q0_clk0", 1),
    ("d_clk0", "D", "q0_clk0", 1),
    ("d_clk1", "D", "q0_clk1", 1),
    ("reset", "RESET_B", "q0_clk0", 0),
)


def input_energy_deck(cell, corner, netlist, states, toggle, values):
    ((pin, state, first),) = [(pin, state, first) for name, pin, state, first in INPUT_TOGGLES if name == toggle]
    outputs = [port for port in cell.ports if port in ("Q", "Q_N")]
    condition = states[state][1]
    deck = Deck(cell, corner, netlist, f"{cell.name} {pin} energy at {corner.name}", stop_ns=0, max_step_ps=1000.0)
    for key, level in condition.items():
        if key not in outputs and key != pin:
            deck.level(key.lower(), level * corner.vdd)
    deck.instance(toggle, {key: key.lower() for key in condition if key not in outputs}, {})
    seed(deck, toggle, state, values, internal_nodes(netlist, cell.name), outputs)
    spans = {}
    for index, slew in enumerate(SLEWS_NS):
        schedule = Schedule({pin: 1 - first}, corner.vdd, slew, period_ns(slew, corner),
                            start_ns=LEAD_NS + ramp_ns(slew) / 2)
        one = schedule.at("first", pin, first)
        two = schedule.at("second", pin, 1 - first)
        if index == 0:
            deck.source(pin.lower(), schedule.waves[pin])
        lines = []
        for label, event in (("first", one), ("second", two)):
            prefix, span = energy_measures(lines, f"{toggle}{index}_{label}", toggle, schedule, event)
            spans[prefix] = span
        deck.run(schedule.time_ns, {pin.lower(): schedule.waves[pin]}, lines)
    return deck, spans


# CONSTRAINT SEARCHES
# One copy starts at the operating point of a side state and sees the clock edge under test
# at CLOCK_NS, and a clocked copy an earlier pulse as well. Every step of a bisection alters the
# input sources of that one circuit in one ngspice session. For a push-out test the session first
# runs the reference, in which the constrained input moves long before the clock or not at all.

@dataclass(frozen=True)
class Search:
    name: str            # setup_rise, hold_fall, recovery, removal, width_clk_high, ...
    low_ns: float        # this end must fail
    high_ns: float       # this end must pass
    clock_slew: int = NOMINAL_SLEW   # index in SLEWS_NS of the clock edge under test
    steps: int = STEPS
    starts: tuple = ("test",)        # the operating point alone, or plain and clocked, or clocked alone

    @property
    def job(self):
        return f"{self.name}/slew{self.clock_slew}" if self.name in HOLD_TABLES else self.name

    @property
    def copies(self):
        """The copies of the session. A step passes only when every copy passes, so the value
        is the worse of theirs: both levels of D for a clock width, and the starts of the search
        otherwise."""
        if self.name in ("width_clk_high", "width_clk_low"):
            return ("d1", "d0")
        return self.starts

    @property
    def clocked(self):
        """A copy sees a clock pulse ahead of the edge under test."""
        return "clocked" in self.copies

    @property
    def clock_ns(self):
        """50 % of the clock edge under test. A search needs room before it only for the edges
        that its bracket can place there: a hold search for its clock ramp and a D edge at the low
        end, a high width or a reset width for nothing, a low width for the whole low phase, and a
        clocked reset for the pulse inside the reset. A clocked setup or hold has its pulse inside
        the lead of CLOCK_NS."""
        first = LEAD_NS + ramp_ns(SLEWS_NS[NOMINAL_SLEW]) / 2
        if self.name in HOLD_TABLES:
            ramp = ramp_ns(SLEWS_NS[self.clock_slew]) / 2
            at = LEAD_NS + max(ramp, first - LEAD_NS - self.low_ns)
            if self.clocked:
                at = max(at, CLOCK_NS)
            return round(at, 6)
        if self.name in ("width_clk_high", "width_reset_clk0", "width_reset_clk1"):
            return round(first, 6)
        if self.name == "width_clk_low":
            return round(first + self.high_ns, 6)
        if self.name in ("recovery", "removal") and self.clocked:
            return CLOCK_NS + 2 * CLOCKED_PULSE_NS
        return CLOCK_NS


# Hold grows with the clock slew, because the cell's own clock inverters switch later on a slow pin
# edge, so hold is a table over every clock slew of the delay tables. Setup moves the other way.
HOLD_TABLES = ("hold_rise", "hold_fall")

# An evaluation leaves the stack nodes of a sense stage discharged, and they come back only by
# leakage, so the next clock edge resolves sooner than one from the operating point. A clocked copy
# sees a pulse that stores the old level: in a setup or hold CLK is then low for 3.46 ns before the
# edge under test, and for a recovery or removal the pulse comes inside the reset. From that start
# setup is later and hold shorter than from the operating point at every slew at tt and ss, so each
# search of such a cell starts where its value is the worse, and recovery and removal from both.
CLOCKED_CELLS = {"ot_hv_dfrbp_sa_1": {"setup_rise": ("clocked",), "setup_fall": ("clocked",),
                                      "recovery": ("plain", "clocked"), "removal": ("plain", "clocked")}}
CLOCKED_PULSE_NS = 1.0   # CLK high in a clocked copy, and low after it before the earliest release of a clocked reset

# The widths take 9 steps over 2 ns, a finer step than 10 over 4 ns.
SEARCHES = (
    Search("setup_rise", -1.5, 3.0),
    Search("setup_fall", -1.5, 3.0),
    *(Search(name, -0.5, 2.0, index) for name in HOLD_TABLES for index in range(len(SLEWS_NS))),
    Search("recovery", -1.5, 3.0),
    Search("removal", -1.5, 2.0),
    Search("width_clk_high", 0.02, 2.0, steps=9),
    Search("width_clk_low", 0.02, 2.0, steps=9),
    Search("width_reset_clk0", 0.02, 2.0, steps=9),
    Search("width_reset_clk1", 0.02, 2.0, steps=9),
)


def searches(cell):
    starts = CLOCKED_CELLS.get(cell.name, {})
    return tuple(dataclasses.replace(search, starts=starts[search.name]) if search.name in starts else search
                 for search in SEARCHES)


@dataclass
class Stimulus:
    inputs: dict         # pin to Wave, or to a level held from the start
    state: str           # side state of the static run at the start
    expect: int          # level of Q at the end
    criterion: str       # pushout, hold_low or final
    copy: str = "test"


def search_stimuli(search, value_ns, vdd, reference=False):
    return [search_stimulus(search, value_ns, vdd, reference, copy) for copy in search.copies]


def search_stimulus(search, value_ns, vdd, reference=False, copy=None):
    """Inputs of one copy under test at one value of the search, by default the first. The
    reference of a push-out test moves the constrained input early (see below), keeps it still,
    or gives the pulse of the bracket's high end."""
    copy = copy or search.copies[0]
    if copy not in search.copies:
        raise CharacteriseError(f"{search.name} has no copy {copy}")
    slew = SLEWS_NS[NOMINAL_SLEW]
    first = LEAD_NS + ramp_ns(slew) / 2
    clock_at = search.clock_ns
    kind, _, edge = search.name.partition("_")
    pulsed = copy == "clocked"
    pulse_fall = first + CLOCKED_PULSE_NS
    # the early edge of a reference, or the one that gives D its new level before a hold: in a
    # clocked setup or hold as the pulse falls, and in a clocked reset after the low time that follows
    early = first
    if kind in ("recovery", "removal") and search.clocked:
        early = pulse_fall + CLOCKED_PULSE_NS
    elif pulsed:
        early = pulse_fall

    def clock():
        wave = Wave(0, vdd)
        if pulsed:
            wave.edge(first, slew).edge(pulse_fall, slew)
        return wave.edge(clock_at, SLEWS_NS[search.clock_slew])

    def made(inputs, state, expect, criterion):
        if pulsed:
            for pin, wave in inputs.items():
                # the pulse stores the old level, so nothing else moves before it falls
                if isinstance(wave, Wave) and pin != "CLK" and len(wave.points) > 1 and \
                        wave.points[1][0] < pulse_fall - ramp_ns(slew) / 2 - 1e-9:
                    raise CharacteriseError(f"{search.name}: {pin} moves at {wave.points[1][0]:g} ns, before the "
                                            f"pulse of the clocked copy falls")
        return Stimulus(inputs, state, expect, criterion, copy)

    if kind == "setup":
        new = int(edge == "rise")
        d = Wave(1 - new, vdd).edge(early if reference else clock_at - value_ns, slew)
        return made({"CLK": clock(), "D": d, "RESET_B": 1}, "q0_clk0" if new else "q1_clk0", new, "pushout")
    if kind == "hold":
        # the edge named is the one of D at the constraint: the step back after the clock. A
        # clocked copy starts at the old level, which the pulse stores.
        new = int(edge == "fall")
        d = Wave(new, vdd)
        state = "q0_clk0_d1" if new else "q1_clk0_d0"
        if pulsed:
            d = Wave(1 - new, vdd).edge(early, slew)
            state = "q0_clk0" if new else "q1_clk0"
        if not reference:
            d.edge(clock_at + value_ns, slew)
        return made({"CLK": clock(), "D": d, "RESET_B": 1}, state, new, "pushout")
    if kind == "recovery":
        reset_b = Wave(0, vdd).edge(early if reference else clock_at - value_ns, slew)
        return made({"CLK": clock(), "D": 1, "RESET_B": reset_b}, "reset_d1", 1, "pushout")
    if search.name in ("width_clk_high", "width_clk_low"):
        # a high pulse from the clock edge under test, or a low phase that ends in it
        low = search.name.endswith("low")
        new = int(copy == "d1")
        width = search.high_ns if reference else value_ns
        clk = Wave(int(low), vdd)
        if low:
            clk.edge(clock_at - width, slew).edge(clock_at, slew)
        else:
            clk.edge(clock_at, slew).edge(clock_at + width, slew)
        return made({"CLK": clk, "D": new, "RESET_B": 1}, f"q{1 - new}_clk{int(low)}_d{new}", new, "pushout")
    if reference:
        raise CharacteriseError(f"{search.name} has no reference")
    if kind == "removal":
        reset_b = Wave(0, vdd).edge(clock_at + value_ns, slew)
        return made({"CLK": clock(), "D": 1, "RESET_B": reset_b}, "reset_d1", 0, "hold_low")
    if search.name in ("width_reset_clk0", "width_reset_clk1"):
        high = search.name.endswith("clk1")
        reset_b = Wave(1, vdd).edge(clock_at, slew).edge(clock_at + value_ns, slew)
        return made({"CLK": int(high), "D": 1, "RESET_B": reset_b}, "q1_clk1" if high else "q1_clk0", 0, "final")
    raise CharacteriseError(f"no search named {search.name}")


def search_stop_ns(search, value_ns):
    """The end of a run: SEARCH_WINDOW_NS past the clock edge under test or a later constrained
    edge. The low phase of a width search lies before the clock."""
    after = 0.0 if search.name == "width_clk_low" else max(value_ns, 0)
    return search.clock_ns + after + SEARCH_WINDOW_NS


def search_deck(cell, corner, netlist, search, cu_farads, seeds):
    """The circuit of a search session: a copy for each of the search's copies with Q loaded, at
    its side state, with a source for every input pin. The sources that move are altered by
    search_step."""
    stimuli = search_stimuli(search, search.high_ns, corner.vdd)
    deck = Deck(cell, corner, netlist, f"{cell.name} {search.name} at {corner.name}", stop_ns=0,
                max_step_ps=1000.0, session=True)
    inner = internal_nodes(netlist, cell.name)
    for stimulus in stimuli:
        for pin, value in stimulus.inputs.items():
            if isinstance(value, Wave):
                deck.source(input_node(pin, stimulus.copy), value)
            else:
                deck.level(input_node(pin, stimulus.copy), value * corner.vdd)
        deck.instance(stimulus.copy, {pin: input_node(pin, stimulus.copy) for pin in stimulus.inputs},
                      {"Q": loads_farads(cu_farads)[CONSTRAINT_LOAD]})
        seed(deck, stimulus.copy, stimulus.state, seeds, inner, ("Q", "Q_N"))
    return deck, stimuli


def input_node(pin, copy):
    return f"{pin.lower()}_{copy}"


def moving_sources(stimuli):
    return alter_lines({input_node(pin, stimulus.copy): wave for stimulus in stimuli
                        for pin, wave in stimulus.inputs.items() if isinstance(wave, Wave)})


def reference_step(deck, search, vdd):
    """Commands of the reference run of a push-out test: the CLK to Q delay of each copy."""
    stimuli = search_stimuli(search, 0.0, vdd, reference=True)
    lines = [*moving_sources(stimuli), deck.tran(search_stop_ns(search, 0.0))]
    for stimulus in stimuli:
        lines.append(delay_measure(f"reference_delay_{stimulus.copy}", input_node("CLK", stimulus.copy), True,
                                   node(stimulus.copy, "Q"), stimulus.expect == 1, search.clock_ns - 1, vdd)[1:])
    return lines


def search_step(deck, search, value_ns, vdd, reference_delays=None):
    """Commands of one step: the altered sources, the transient and the measures of each copy."""
    stimuli = search_stimuli(search, value_ns, vdd)
    pushout = stimuli[0].criterion == "pushout"
    if pushout != (reference_delays is not None):
        raise CharacteriseError(f"{search.name}: reference delays go with a push-out test, and only there")
    stop = search_stop_ns(search, value_ns)
    lines = [*moving_sources(stimuli), deck.tran(stop)]
    for stimulus in stimuli:
        copy, q = stimulus.copy, node(stimulus.copy, "Q")
        lines.append(value_measure(f"q_final_{copy}", q, stop - 0.5)[1:])
        if pushout:
            # the copy is read where its reference has taken its delay plus the push-out
            at = search.clock_ns * 1e-9 + (1 + PUSHOUT) * reference_delays[copy]
            lines.append(f"meas tran q_check_{copy} find v({q}) at={at:.6g}")
        elif stimulus.criterion == "hold_low":
            lines.append(f"meas tran q_peak_{copy} max v({q}) from={search.clock_ns - 1:.6g}n to={stop:.6g}n")
    return lines


def copy_values(values, copy):
    """The measures of one copy, without its suffix."""
    suffix = f"_{copy}"
    return {name.removesuffix(suffix): value for name, value in values.items() if name.endswith(suffix)}


def judge_search(values, expect, criterion, vdd):
    """Pass or fail of one constraint step, fixed in the code."""
    needed = {"q_final"} | {"pushout": {"q_check", "reference_delay"}, "hold_low": {"q_peak"}, "final": set()}[criterion]
    missing = sorted(needed - values.keys())
    if missing:
        raise CharacteriseError(f"measures missing: {', '.join(missing)}")
    target = expect * vdd
    if abs(values["q_final"] - target) > SETTLED * vdd:
        return False
    if criterion == "pushout":
        if values["reference_delay"] <= 0:
            raise CharacteriseError(f"reference delay not positive: {values['reference_delay']}")
        crossed = values["q_check"] >= DELAY_SHARE * vdd if expect else values["q_check"] <= DELAY_SHARE * vdd
        return crossed
    if criterion == "hold_low":
        return values["q_peak"] <= SETTLED * vdd
    return True


def judge_copies(values, stimuli, references, vdd):
    """A step passes when every copy passes; each copy is judged, so a missing measure of any
    copy is an error."""
    found = []
    for stimulus in stimuli:
        own = copy_values(values, stimulus.copy)
        if references is not None:
            own["reference_delay"] = references[stimulus.copy]
        found.append(judge_search(own, stimulus.expect, stimulus.criterion, vdd))
    return all(found)


def bisect(test, low, high, steps=STEPS):
    """Least value that passes, between a failing low end and a passing high end. The bracket is
    tried first, and a bracket that does not hold is an error."""
    if not low < high:
        raise CharacteriseError(f"bracket {low:g} to {high:g} ns is empty")
    if test(high) is not True:
        raise CharacteriseError(f"bracket does not hold: {high:g} ns fails, and it must pass")
    if test(low) is not False:
        raise CharacteriseError(f"bracket does not hold: {low:g} ns passes, and it must fail")
    for _ in range(steps):
        middle = (low + high) / 2
        if test(middle):
            high = middle
        else:
            low = middle
    return high


# PLAN

@dataclass
class Job:
    cell: str
    corner: str
    name: str
    transients: int
    simulated_ns: float
    device_ns: float         # transistors of every copy times simulated ns, the unit of run time
    action: tuple = ()
    seeded: bool = False     # runs after the static run of its cell and corner, from its states


def blank_seeds(cell, netlist):
    """Seed names of every state with zero values, to build a seeded deck for the plan."""
    _, _, _, states = static_sequence(cell)
    outputs = [port.lower() for port in cell.ports if port in ("Y", "Q", "Q_N")]
    seeds = {f"{state}_{output}": 0.0 for state in states for output in outputs}
    return seeds | {f"{state}__{net}": 0.0 for state in states for net in internal_nodes(netlist, cell.name)}


def deck_job(cell, corner, name, builder, seeded, blank, devices):
    deck, _ = builder(blank)
    return Job(cell.name, corner.name, name, deck.transients, sum(run["stop_ns"] for run in deck.runs) or deck.stop_ns,
               deck.copy_ns * devices, ("deck", builder), seeded)


def plan(cells, corners, netlists, cu):
    jobs = []
    for corner in corners:
        for cell in cells:
            if cell.kind in PHYSICAL.values():
                continue
            netlist = netlists[cell.name]
            cu_farads = cu[corner.name]
            blank = blank_seeds(cell, netlist)
            devices = count_devices(netlist, cell.name)
            deck, charges, states = static_deck(cell, corner, netlist, cu_farads)
            jobs.append(Job(cell.name, corner.name, "static", 1, deck.stop_ns, deck.copy_ns * devices, ("static", deck)))
            jobs.append(deck_job(cell, corner, "leakage", lambda seeds, c=cell, k=corner, n=netlist, s=states:
                                 (leakage_deck(c, k, n, s, seeds), None), True, blank, devices))
            if cell.kind == "inverter":
                for index, slew in enumerate(SLEWS_NS):
                    jobs.append(deck_job(cell, corner, f"tables/slew{index}", lambda seeds, c=cell, k=corner, n=netlist,
                                         s=slew, u=cu_farads: inverter_table_deck(c, k, n, s, u), False, blank, devices))
                continue
            for toggle, *_ in INPUT_TOGGLES:
                jobs.append(deck_job(cell, corner, f"energy/{toggle}", lambda seeds, c=cell, k=corner, n=netlist,
                                     s=states, t=toggle: input_energy_deck(c, k, n, s, t, seeds), True, blank, devices))
            sides = [("clock", side) for side, *_ in CLOCK_SIDES] + [("reset", side) for side, *_ in RESET_STATES]
            for kind, side in sides:
                for load_index in range(len(LOADS_CU)):
                    jobs.append(deck_job(cell, corner, f"{kind}/{side}{load_index}",
                                         lambda seeds, c=cell, k=corner, n=netlist, t=kind, s=side, j=load_index,
                                         u=cu_farads: flip_flop_table_deck(c, k, n, t, s, j, u, seeds), True, blank, devices))
            for search in searches(cell):
                runs = 2 + search.steps + (search_stimulus(search, search.high_ns, corner.vdd).criterion == "pushout")
                longest = max(search_stop_ns(search, value) for value in (search.low_ns, search.high_ns))
                copy_ns = runs * longest * len(search.copies)
                jobs.append(Job(cell.name, corner.name, search.job, runs, runs * longest, copy_ns * devices,
                                ("search", search), True))
    return jobs


def budget(jobs, limit=BUDGET, device_ns_limit=DEVICE_NS_BUDGET):
    """Transients, simulated ns and device-ns per cell and corner; a cell past either limit fails.
    Run time follows the transistors simulated times the ns they are simulated for. Seven
    flip-flops at two corners must fit 14 minutes on two cores, 240 s of worker time for each
    flip-flop. ot_hv_dfrbp_tg_1 took 0.50 ms of worker time per device-ns at tt and 0.41 ms at ss,
    so the limit gives at most 130 s and 107 s."""
    totals = {}
    for job in jobs:
        count, simulated, device_ns = totals.get((job.cell, job.corner), (0, 0.0, 0.0))
        totals[(job.cell, job.corner)] = (count + job.transients, simulated + job.simulated_ns,
                                          device_ns + job.device_ns)
    over = []
    for (cell, corner), (count, _, device_ns) in totals.items():
        if count > limit:
            over.append(f"{cell} {corner}: {count} transients, more than {limit}")
        if device_ns > device_ns_limit:
            over.append(f"{cell} {corner}: {device_ns:.0f} device-ns, more than {device_ns_limit}")
    return totals, over


# RUN

class Runner:
    def __init__(self, cells, corners, netlists, folder, kit):
        self.cells = {cell.name: cell for cell in cells}
        self.corners = {corner.name: corner for corner in corners}
        self.netlists = netlists
        self.folder = Path(folder)
        self.kit = kit

    def folder_of(self, job):
        return self.folder / job.corner / job.cell / job.name.replace("/", "_")

    def simulate(self, job, deck, name):
        where = f"{job.cell} {job.corner} {job.name}"
        try:
            return spice.run_deck(self.folder_of(job), deck.text(self.kit), self.kit, name=name).values
        except spice.SpiceError as error:
            raise CharacteriseError(f"{where}: {one_line(error)}") from error

    def run(self, job, cu, seeds=None):
        """The values of a deck job with what its builder gave besides the deck, the values of the
        static run, or a search's result and its steps."""
        kind = job.action[0]
        where = f"{job.cell} {job.corner} {job.name}"
        if job.seeded and seeds is None:
            raise CharacteriseError(f"{where}: no static run to seed it from")
        try:
            if kind == "deck":
                deck, extra = job.action[1](seeds)
                return self.simulate(job, deck, job.name.split("/")[-1]), extra
            if kind == "static":
                return self.simulate(job, job.action[1], "static")
            return self.search(job, job.action[1], cu, seeds)
        except CharacteriseError as error:
            if str(error).startswith(where):
                raise
            raise CharacteriseError(f"{where}: {error}") from error

    def search(self, job, search, cu, seeds):
        cell, corner = self.cells[job.cell], self.corners[job.corner]
        vdd = corner.vdd
        deck, stimuli = search_deck(cell, corner, self.netlists[cell.name], search, cu[corner.name], seeds)
        steps = []
        try:
            with spice.Session(self.folder_of(job), deck.text(self.kit), self.kit, name=search.name) as session:
                references = None
                if stimuli[0].criterion == "pushout":
                    values = session.command(reference_step(deck, search, vdd))
                    references = {stimulus.copy: need(values, f"reference_delay_{stimulus.copy}", "reference run")
                                  for stimulus in stimuli}

                def test(value):
                    passed = judge_copies(session.command(search_step(deck, search, value, vdd, references)),
                                          stimuli, references, vdd)
                    steps.append((value, passed))
                    return passed

                return bisect(test, search.low_ns, search.high_ns, search.steps), steps
        except spice.SpiceError as error:
            raise CharacteriseError(one_line(error)) from error


def one_line(error):
    """The deck, its first error and how many more, so that each failed run takes one line."""
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    if not lines:
        return "failed with no message"
    details = [line for line in lines[1:] if line.startswith("line ")] or lines[1:2]
    if not details:
        return lines[0]
    more = f" ({len(details) - 1} more in the log)" if len(details) > 1 else ""
    return f"{lines[0]} {details[0]}{more}"


def need(values, name, where):
    if name not in values:
        raise CharacteriseError(f"{where}: measure {name} missing")
    value = values[name]
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: measure {name} is not a number")
    return value


def positive_ns(values, name, where):
    value = need(values, name, where) * 1e9
    if value <= 0:
        raise CharacteriseError(f"{where}: {name} is {value:g} ns, not positive")
    return value


# RESULTS TO LIBERTY DATA

def collect(cell, corner, results, cu_farads):
    """Tables, constraints, capacitances, leakage and energies of one cell at one corner."""
    vdd = corner.vdd
    loads = loads_farads(cu_farads)
    data = {"name": cell.name, "kind": cell.kind, "area": cell.area_um2, "pins": {}, "leakage": [],
            "arcs": [], "energy": []}
    here = f"{cell.name} {corner.name}"
    if cell.kind in PHYSICAL.values():
        return data
    outputs = [port for port in cell.ports if port in ("Y", "Q", "Q_N")]

    # LEAKAGE
    values = results["static"]
    leakage, _ = results["leakage"]
    _, _, charges, states = static_sequence(cell)
    for state, (_, condition) in states.items():
        watts = need(leakage, f"{state}_leak", f"{here} leakage")
        if watts < 0:
            raise CharacteriseError(f"{here} leakage: the sources take power back in state {state} ({watts:g} W)")
        for output in outputs:
            level = need(leakage, f"{state}_{output.lower()}", f"{here} leakage")
            expected = (1 - condition["Q"]) if output == "Q_N" else condition.get("Q", 1 - condition.get("A", 0))
            if abs(level - expected * vdd) > SETTLED * vdd:
                raise CharacteriseError(f"{here} leakage: {output} is {level:.3f} V in state {state}, "
                                        f"expected {expected * vdd:g} V")
        data["leakage"].append({"when": condition, "nanowatts": watts * 1e9})
    leak = sum(state["nanowatts"] for state in data["leakage"]) / len(data["leakage"]) * 1e-9

    # CAPACITANCE
    for pin, (rise, fall) in charges.items():
        label = pin.replace("@", "_").lower()
        # a source that drives current into the pin reads negative
        rise_f = -need(values, f"{label}_rise_charge", f"{here} static") / vdd
        fall_f = need(values, f"{label}_fall_charge", f"{here} static") / vdd
        for edge, farads in (("rise", rise_f), ("fall", fall_f)):
            if farads <= 0:
                raise CharacteriseError(f"{here} static: {pin} {edge} charge is not positive ({farads:g} F)")
        entry = data["pins"].setdefault(pin.split("@")[0], {"rise": {}, "fall": {}})
        entry["rise"][pin] = rise_f * 1e12
        entry["fall"][pin] = fall_f * 1e12
    for pin, entry in data["pins"].items():
        entry["rise_capacitance"] = worst(entry["rise"])[1]
        entry["fall_capacitance"] = worst(entry["fall"])[1]
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2

    # TABLES
    def event_energy(table_values, spans, prefix, load_farads, where):
        need(table_values, f"{prefix}_q", where)
        return energy_pj(table_values, prefix, spans[prefix], vdd, leak, load_farads)

    if cell.kind == "inverter":
        def grid(pick):
            rows = []
            for index in range(len(SLEWS_NS)):
                table_values, spans = results[f"tables/slew{index}"]
                rows.append([pick(table_values, spans, load_index, f"{here} tables slew {SLEWS_NS[index]:g} ns")
                             for load_index in range(len(loads))])
            return rows

        def arc_table(measure):
            return grid(lambda v, s, j, w: positive_ns(v, f"l{j}_{measure}", w))

        def power_table(event, rises):
            return grid(lambda v, s, j, w: event_energy(v, s, f"l{j}_{event}", loads[j] if rises else 0.0, w))

        data["arcs"].append({
            "pin": "Y", "related": "A", "type": "combinational", "sense": "negative_unate",
            "cell_rise": arc_table("rise_delay"), "rise_transition": arc_table("rise_slew"),
            "cell_fall": arc_table("fall_delay"), "fall_transition": arc_table("fall_slew"),
        })
        data["energy"].append({"pin": "Y", "related": "A", "rise": power_table("a_fall", True),
                               "fall": power_table("a_rise", False)})
        return data

    def grid(kind, sides, pick):
        """A table over slew and load, from the decks of each side at each load: pick gets the
        values, spans, slew index and place of every side and keeps one value."""
        rows = []
        for index in range(len(SLEWS_NS)):
            row = []
            for load_index in range(len(loads)):
                found = {}
                for side in sides:
                    job = f"{kind}/{side}{load_index}"
                    table_values, spans = results[job]
                    found[side] = pick(table_values, spans, index, load_index, f"{here} {job}")
                row.append(worst(found)[1])
            rows.append(row)
        return rows

    def timing(copy, measure):
        return lambda v, s, i, j, w: positive_ns(v, f"{copy}_{measure}_s{i}", w)

    def power(copy, rises):
        return lambda v, s, i, j, w: event_energy(v, s, f"{copy}_s{i}", loads[j] if rises else 0.0, w)

    resets = [state for state, *_ in RESET_STATES]
    for output in ("Q", "Q_N"):
        copy = output.lower()
        # the clock deck of side rise takes Q up and Q_N down
        edges = {"rise": "rise", "fall": "fall"} if output == "Q" else {"rise": "fall", "fall": "rise"}
        data["arcs"].append({
            "pin": output, "related": "CLK", "type": "rising_edge", "sense": "non_unate",
            **{f"cell_{edge}": grid("clock", [side], timing(copy, "delay")) for edge, side in edges.items()},
            **{f"{edge}_transition": grid("clock", [side], timing(copy, "slew")) for edge, side in edges.items()},
        })
        data["energy"].append({"pin": output, "related": "CLK",
                               **{edge: grid("clock", [side], power(copy, edge == "rise"))
                                  for edge, side in edges.items()}})

        # the slowest side state at every grid point
        edge = "fall" if output == "Q" else "rise"
        data["arcs"].append({
            "pin": output, "related": "RESET_B", "type": "clear" if output == "Q" else "preset",
            "sense": "positive_unate" if output == "Q" else "negative_unate",
            f"cell_{edge}": grid("reset", resets, timing(copy, "delay")),
            f"{edge}_transition": grid("reset", resets, timing(copy, "slew")),
        })
        data["energy"].append({"pin": output, "related": "RESET_B",
                               edge: grid("reset", resets, power(copy, edge == "rise"))})

    # INPUT PINS
    def toggles(toggle, first):
        energy, spans = results[f"energy/{toggle}"]
        rows = {"first": [], "second": []}
        for index in range(len(SLEWS_NS)):
            for label in rows:
                rows[label].append(event_energy(energy, spans, f"{toggle}{index}_{label}", 0.0,
                                                f"{here} energy/{toggle}"))
        rises, falls = (rows["first"], rows["second"]) if first else (rows["second"], rows["first"])
        return {"rise": rises, "fall": falls}

    found = {toggle: toggles(toggle, first) for toggle, _, _, first in INPUT_TOGGLES}
    data["energy"] += [
        {"pin": "CLK", **found["clk"]},
        {"pin": "D", "when": "!CLK", **found["d_clk0"]},
        {"pin": "D", "when": "CLK", **found["d_clk1"]},
        {"pin": "RESET_B", **found["reset"]},
    ]

    # CONSTRAINTS
    constraint = {search.job: results[search.job][0] for search in searches(cell)}
    data["constraints"] = {
        "setup_rise": constraint["setup_rise"], "setup_fall": constraint["setup_fall"],
        **{name: [constraint[f"{name}/slew{index}"] for index in range(len(SLEWS_NS))] for name in HOLD_TABLES},
        "recovery": constraint["recovery"], "removal": constraint["removal"],
        "clk_high": constraint["width_clk_high"], "clk_low": constraint["width_clk_low"],
        "reset_low": worst({"clk0": constraint["width_reset_clk0"], "clk1": constraint["width_reset_clk1"]})[1],
    }
    return data


# LIBERTY

def library_name(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"ot_hv_{corner.name}_{volts}V_{temp}C"


def when(condition, outputs):
    terms = []
    for pin, level in condition.items():
        if pin == "Q":
            terms.append("Q" if level else "!Q")
            if "Q_N" in outputs:
                terms.append("!Q_N" if level else "Q_N")
        else:
            terms.append(pin if level else f"!{pin}")
    return " & ".join(terms)


def number(value):
    return f"{value:.6g}"


_environment.filters["number"] = number


def liberty(corner, cells, cu_farads, generator):
    loads_pf = [load * 1e12 for load in loads_farads(cu_farads)]
    return _environment.get_template("liberty.lib.j2").render(
        name=library_name(corner), corner=corner, cells=cells, slews=SLEWS_NS, loads=loads_pf,
        cu_ff=cu_farads * 1e15, generator=generator, number=number, when=when,
        thresholds={"delay": DELAY_SHARE * 100, "low": SLEW_LOW * 100, "high": SLEW_HIGH * 100},
        max_transition=SLEWS_NS[-1], max_capacitance=loads_pf[-1],
    )


# COMMAND

def load_corners(names):
    known = bench.corners()
    missing = [name for name in names if name not in known]
    if missing:
        raise CharacteriseError(f"no corner {', '.join(missing)} in the locked limits, only {', '.join(known)}")
    return [Corner(name, *known[name]) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m otrank.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lib", help="folder for the Liberty files")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "characterise")
    parser.add_argument("--dry-run", action="store_true")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        corners = load_corners(args.corners.split(","))
        cells, netlists = [], {}
        for name in args.cells:
            area = read_area(args.lef / f"{name}.lef", name)
            netlist = args.extracted / f"{name}.spice"
            where = f"{name} {','.join(corner.name for corner in corners)}"
            try:
                physical = PHYSICAL.get(lef_class(args.lef / f"{name}.lef", name))
                ports = ("VDD", "VSS") if physical else read_ports(netlist, name)
                kind = physical or cell_kind(ports)
            except CharacteriseError as error:
                raise CharacteriseError(f"{where}: {str(error).removeprefix(f'{name}: ')}") from error
            cells.append(Cell(name, kind, ports, area))
            netlists[name] = netlist
        kit = spice.kit_paths()
        spice.check_kit(kit)

        if args.dry_run:
            cu = {corner.name: 1.5e-15 for corner in corners}
        else:
            from otrank import cu as unit
            cu = {}
            for corner in corners:
                try:
                    cu[corner.name] = unit.measure(corner.name, args.work / corner.name / "cu", kit).value_f
                except unit.CuError as error:
                    raise CharacteriseError(f"C_u {corner.name}: {error}") from error

        jobs = plan(cells, corners, netlists, cu)
        totals, over = budget(jobs)
        for cell in cells:
            for corner in corners:
                count, simulated, device_ns = totals.get((cell.name, corner.name), (0, 0.0, 0.0))
                print(f"{cell.name} {corner.name}: {count} transients, {simulated:.0f} ns simulated, "
                      f"{device_ns:.0f} device-ns")
        if over:
            raise CharacteriseError("over the budget: " + "; ".join(over))
        if args.dry_run:
            return 0

        results, failures, seconds = execute(Runner(cells, corners, netlists, args.work, kit), jobs, cu, args.workers)
        if failures:
            raise CharacteriseError("\n".join(failures))

        texts = {}
        rows = []
        for corner in corners:
            data = []
            for cell in cells:
                mine = {name: value for (cell_name, corner_name, name), value in results.items()
                        if cell_name == cell.name and corner_name == corner.name}
                data.append(collect(cell, corner, mine, cu[corner.name]))
            generator = f"make lib (python3 -m otrank.characterise {' '.join(args.cells)})"
            texts[corner] = liberty(corner, data, cu[corner.name], generator)
            rows += summary_rows(corner, data, cu[corner.name])
    except (CharacteriseError, spice.KitError, bench.BenchError) as error:
        print(f"otrank.characterise: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for corner, text in texts.items():
        path = args.out / f"{library_name(corner)}.lib"
        with tempfile.NamedTemporaryFile("w", dir=args.out, delete=False, suffix=".tmp") as handle:
            handle.write(text)
        os.replace(handle.name, path)
        print(f"wrote {path}")
    table = summary(rows)
    (args.out / "summary.md").write_text(table)
    print(table, end="")
    for (cell, corner), spent in sorted(seconds.items()):
        print(f"{cell} {corner}: {spent:.0f} s of worker time")
    print(f"characterised {len(cells)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s")
    return 0


def execute(runner, jobs, cu, workers):
    """Runs every job on a pool of workers. A seeded job starts once the static run of its cell
    and corner is in, and a failed static run fails its seeded jobs. Longer jobs go first, and
    failures are listed in the order of the plan."""
    results, failures, seconds = {}, {}, {}
    order = {id(job): index for index, job in enumerate(jobs)}
    waiting = {}
    for job in jobs:
        if job.seeded:
            waiting.setdefault((job.cell, job.corner), []).append(job)

    lock = threading.Lock()

    def timed(job, seeds):
        started = time.monotonic()
        try:
            return runner.run(job, cu, seeds)
        finally:
            with lock:
                key = (job.cell, job.corner)
                seconds[key] = seconds.get(key, 0.0) + time.monotonic() - started

    def by_cost(batch):
        return sorted(batch, key=lambda job: -job.device_ns)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(timed, job, None): job for job in by_cost([job for job in jobs if not job.seeded])}
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                job = running.pop(future)
                key = (job.cell, job.corner)
                try:
                    results[(job.cell, job.corner, job.name)] = future.result()
                except CharacteriseError as error:
                    failures[order[id(job)]] = str(error)
                    if job.action[0] == "static":
                        for other in waiting.pop(key, []):
                            failures[order[id(other)]] = (f"{other.cell} {other.corner} {other.name}: "
                                                          "not run, the static run failed")
                    continue
                if job.action[0] == "static":
                    for other in by_cost(waiting.pop(key, [])):
                        running[pool.submit(timed, other, results[(job.cell, job.corner, job.name)])] = other
    return results, [failures[index] for index in sorted(failures)], seconds


# SUMMARY
# Worst delays at the nominal slew and 16 C_u, the study's middle load, and the constraints.

SUMMARY_LOAD = LOADS_CU.index(16)


def summary_rows(corner, cells, cu_farads):
    rows = []
    for cell in cells:
        if cell["kind"] in PHYSICAL.values():
            continue
        delays = {}
        for arc in cell["arcs"]:
            for group in ("cell_rise", "cell_fall"):
                if group in arc:
                    edge = group.removeprefix("cell_")
                    delays[f"{arc['related']} to {arc['pin']} {edge}"] = arc[group][NOMINAL_SLEW][SUMMARY_LOAD]
        arc, delay = worst(delays)
        row = {"cell": cell["name"], "corner": corner.name, "cu_ff": cu_farads * 1e15,
               "worst_arc": arc, "worst_delay_ns": delay}
        if "constraints" in cell:
            constraints = cell["constraints"]
            row["setup_ns"] = worst({"rise": constraints["setup_rise"], "fall": constraints["setup_fall"]})[1]
            for label, index in (("hold_ns", NOMINAL_SLEW), ("hold_slow_clock_ns", len(SLEWS_NS) - 1)):
                row[label] = worst({"rise": constraints["hold_rise"][index], "fall": constraints["hold_fall"][index]})[1]
            clock = {name: value for name, value in delays.items() if name.startswith("CLK to Q ")}
            row["clk_to_q_ns"] = worst(clock)[1]
        rows.append(row)
    return rows


def summary(rows):
    lines = [f"| cell | corner | C_u (fF) | worst delay at {LOADS_CU[SUMMARY_LOAD]} C_u (ps) | arc | "
             f"CLK to Q (ps) | setup (ps) | hold (ps) | hold at a {SLEWS_NS[-1]:g} ns clock (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        extra = [f"{row[key] * 1000:.0f}" if key in row else ""
                 for key in ("clk_to_q_ns", "setup_ns", "hold_ns", "hold_slow_clock_ns")]
        lines.append(f"| {row['cell']} | {row['corner']} | {row['cu_ff']:.3f} | {row['worst_delay_ns'] * 1000:.0f} | "
                     f"{row['worst_arc']} | " + " | ".join(extra) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
