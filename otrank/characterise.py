import argparse
import math
import os
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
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
BUDGET = 400          # transients per flip-flop and corner
SEARCH_WINDOW_NS = 10.0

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
    kind: str                # inverter, flip_flop or tie
    ports: tuple = ()
    area_um2: float = 0.0


def read_ports(netlist, cell):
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
    return tuple(found.group(1).split())


def read_area(lef, cell):
    path = Path(lef)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no LEF {path}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not size:
        raise CharacteriseError(f"{cell}: {path} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 4)


def cell_kind(ports):
    names = set(ports)
    if names == set(FLIP_FLOP_PORTS):
        return "flip_flop"
    if names == set(INVERTER_PORTS):
        return "inverter"
    if names == {"VDD", "VSS"}:
        return "tie"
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

    def source(self, node, wave):
        self.sources.append({"name": node, "node": node, "value": f"PWL({wave.pwl()})"})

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
            nodesets=self.nodesets, operating_point=self.operating_point,
        )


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


def charge_measure(deck, name, source, start_ns, stop_ns):
    """Charge through a source between two times, from its running integral. ngspice's
    `.meas integ` misreads a window whose start falls in a long time step just before a
    current spike (10.5 fC in place of 8.5 fC seen here), so it is not used."""
    total = f"charge_{source}"
    if f"let {total} = integ(i({source}))" not in deck.control:
        deck.control.append(f"let {total} = integ(i({source}))")
    deck.control += [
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
    return round(2 * ramp_ns(slew_ns) + (10.0 if corner.process == "tt" else 14.0), 3)


def energy_measures(deck, prefix, instance, schedule, event):
    start, stop, _ = schedule.window(event)
    charge_measure(deck, f"{prefix}_q", f"vdd_{instance}", start, stop)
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
            prefix, span = energy_measures(deck, f"{name}_{event.name}", name, schedule, event)
            spans[prefix] = span
    return deck, spans


def flip_flop_clock_deck(cell, corner, netlist, slew_ns, cu_farads):
    """CLK to Q and Q_N, each on its own load."""
    period = period_ns(slew_ns, corner)
    schedule = Schedule({"RESET_B": 0, "CLK": 0, "D": 0}, corner.vdd, slew_ns, period, start_ns=3.0)
    events = {}
    for name, pin, level in (
        ("reset_rise", "RESET_B", 1),
        ("d_rise_clk0", "D", 1),
        ("clk_rise_q_rise", "CLK", 1),
        ("d_fall_clk1", "D", 0),
        ("d_rise_clk1", "D", 1),
        ("clk_fall_same", "CLK", 0),
        ("clk_rise_same", "CLK", 1),
        ("clk_fall_q_one", "CLK", 0),
        ("d_fall_clk0", "D", 0),
        ("clk_rise_q_fall", "CLK", 1),
        ("clk_fall_q_zero", "CLK", 0),
        ("reset_fall_same", "RESET_B", 0),
    ):
        events[name] = schedule.at(name, pin, level)
    deck = Deck(cell, corner, netlist, f"{cell.name} clock tables at {corner.name}, slew {slew_ns:g} ns",
                stop_ns=schedule.time_ns, max_step_ps=1000.0)
    for pin, wave in schedule.waves.items():
        deck.source(pin.lower(), wave)
    inputs = {"CLK": "clk", "D": "d", "RESET_B": "reset_b"}
    spans = {}
    q_rise, q_fall = events["clk_rise_q_rise"], events["clk_rise_q_fall"]
    for index, load in enumerate(loads_farads(cu_farads)):
        for output in ("Q", "Q_N"):
            name = f"{output.lower()}{index}"
            deck.instance(name, inputs, {output: load})
            out = node(name, output)
            rises_first = output == "Q"
            deck.measures += [
                delay_measure(f"{name}_first_delay", "clk", True, out, rises_first, q_rise.t50_ns - 1, corner.vdd),
                slew_measure(f"{name}_first_slew", out, rises_first, q_rise.t50_ns - 1, corner.vdd),
                delay_measure(f"{name}_second_delay", "clk", True, out, not rises_first, q_fall.t50_ns - 1, corner.vdd),
                slew_measure(f"{name}_second_slew", out, not rises_first, q_fall.t50_ns - 1, corner.vdd),
            ]
            for event in (q_rise, q_fall):
                prefix, span = energy_measures(deck, f"{name}_{event.name}", name, schedule, event)
                spans[prefix] = span
    return deck, spans


RESET_STATES = (("clk1_d1", 1, 1), ("clk1_d0", 1, 0), ("clk0_d1", 0, 1), ("clk0_d0", 0, 0))


def flip_flop_reset_deck(cell, corner, netlist, slew_ns, cu_farads):
    """RESET_B to Q and Q_N from Q = 1, once for every level of CLK and D."""
    period = period_ns(slew_ns, corner)
    schedule = Schedule({"RESET_B": 0, "CLK": 0, "D": 0}, corner.vdd, slew_ns, period, start_ns=3.0)
    schedule.at("release", "RESET_B", 1)
    resets = {}
    for state, clk, d in RESET_STATES:
        schedule.at(f"{state}_d_one", "D", 1)
        schedule.at(f"{state}_capture", "CLK", 1)
        if not clk:
            schedule.at(f"{state}_clk_low", "CLK", 0)
        if not d:
            schedule.at(f"{state}_d_zero", "D", 0)
        resets[state] = schedule.at(f"{state}_reset", "RESET_B", 0)
        schedule.at(f"{state}_release", "RESET_B", 1)
        if clk:
            schedule.at(f"{state}_clk_low", "CLK", 0)
    deck = Deck(cell, corner, netlist, f"{cell.name} reset tables at {corner.name}, slew {slew_ns:g} ns",
                stop_ns=schedule.time_ns, max_step_ps=1000.0)
    for pin, wave in schedule.waves.items():
        deck.source(pin.lower(), wave)
    inputs = {"CLK": "clk", "D": "d", "RESET_B": "reset_b"}
    spans = {}
    for index, load in enumerate(loads_farads(cu_farads)):
        for output in ("Q", "Q_N"):
            name = f"{output.lower()}{index}"
            deck.instance(name, inputs, {output: load})
            out = node(name, output)
            for state, event in resets.items():
                deck.measures += [
                    delay_measure(f"{name}_{state}_delay", "reset_b", False, out, output == "Q_N",
                                  event.t50_ns - 1, corner.vdd),
                    slew_measure(f"{name}_{state}_slew", out, output == "Q_N", event.t50_ns - 1, corner.vdd),
                ]
                prefix, span = energy_measures(deck, f"{name}_{state}", name, schedule, event)
                spans[prefix] = span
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
        ("reset_rise", "RESET_B", 1), ("d_rise_clk0", "D", 1), ("d_fall_clk0", "D", 0),
        ("clk_rise", "CLK", 1), ("d_rise_clk1", "D", 1), ("d_fall_clk1", "D", 0),
        ("clk_fall", "CLK", 0), ("reset_fall", "RESET_B", 0), ("release", "RESET_B", 1),
        ("d_one", "D", 1), ("capture_one", "CLK", 1), ("clk_low_one", "CLK", 0),
        ("d_zero", "D", 0), ("capture_zero", "CLK", 1), ("clk_low_zero", "CLK", 0),
        ("end", "CLK", 0),
    )
    charges = {"RESET_B": ("reset_rise", "reset_fall"), "D": ("d_rise_clk0", "d_fall_clk0"),
               "D@clk1": ("d_rise_clk1", "d_fall_clk1"), "CLK": ("clk_rise", "clk_fall")}
    states = {
        "reset": ("reset_rise", {"CLK": 0, "D": 0, "RESET_B": 0, "Q": 0}),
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
            charge_measure(deck, f"{label}_{edge}_charge", source, start, stop)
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
        for output in outputs:
            deck.nodesets.append((node(name, output), f"{values[f'{state}_{output.lower()}']:.6g}"))
        for net in inner:
            deck.nodesets.append((f"x{name}.{net}", f"{values[f'{state}__{net}']:.6g}"))
        drawn = [f"{corner.vdd:g} * i(vdd_{name})"]
        drawn += [f"{condition[pin] * corner.vdd:g} * i(v{source})" for pin, source in inputs.items()]
        deck.control.append(f"let {state}_leak = -({' + '.join(drawn)})")
        deck.control.append(f"print {state}_leak")
        for output in outputs:
            deck.control.append(f"let {state}_{output.lower()} = v({node(name, output)})")
            deck.control.append(f"print {state}_{output.lower()}")
    return deck


# INPUT ENERGY
# Each input pin toggles twice on a copy of its own that starts at a settled operating point,
# seeded like the leakage deck, so that no tail of an earlier edge falls into its windows.

INPUT_TOGGLES = (
    # name, pin, side state of the static deck, first level
    ("clk", "CLK", "q0_clk0", 1),
    ("d_clk0", "D", "q0_clk0", 1),
    ("d_clk1", "D", "q0_clk1", 1),
    ("reset", "RESET_B", "q0_clk0", 0),
)


def input_energy_deck(cell, corner, netlist, states, values):
    inner = internal_nodes(netlist, cell.name)
    outputs = [port for port in cell.ports if port in ("Q", "Q_N")]
    deck = Deck(cell, corner, netlist, f"{cell.name} input energy at {corner.name}", stop_ns=0, max_step_ps=1000.0)
    spans = {}
    for index, slew in enumerate(SLEWS_NS):
        period = period_ns(slew, corner)
        for toggle, pin, state, first in INPUT_TOGGLES:
            name = f"{toggle}{index}"
            condition = states[state][1]
            schedule = Schedule({key: level for key, level in condition.items() if key not in outputs},
                                corner.vdd, slew, period, start_ns=2.0)
            one = schedule.at("first", pin, first)
            two = schedule.at("second", pin, 1 - first)
            deck.stop_ns = max(deck.stop_ns, schedule.time_ns)
            inputs = {}
            for key, wave in schedule.waves.items():
                inputs[key] = f"{key.lower()}_{name}"
                deck.source(inputs[key], wave)
            deck.instance(name, inputs, {})
            for output in outputs:
                deck.nodesets.append((node(name, output), f"{values[f'{state}_{output.lower()}']:.6g}"))
            for net in inner:
                deck.nodesets.append((f"x{name}.{net}", f"{values[f'{state}__{net}']:.6g}"))
            for label, event in (("first", one), ("second", two)):
                prefix, span = energy_measures(deck, f"{name}_{label}", name, schedule, event)
                spans[prefix] = span
    return deck, spans


# CONSTRAINT SEARCHES
# Each step is one transient with a reference copy, whose constrained input moves long before
# or after the clock, and a test copy at the value tried. The bracket ends are tried first.

@dataclass(frozen=True)
class Search:
    name: str            # setup_rise, hold_fall, recovery, removal, width_clk_high, ...
    low_ns: float        # this end must fail
    high_ns: float       # this end must pass


SEARCHES = (
    Search("setup_rise", -1.5, 3.0),
    Search("setup_fall", -1.5, 3.0),
    Search("hold_rise", -1.5, 2.0),
    Search("hold_fall", -1.5, 2.0),
    Search("recovery", -1.5, 3.0),
    Search("removal", -1.5, 2.0),
    Search("width_clk_high", 0.02, 4.0),
    Search("width_clk_low", 0.02, 4.0),
    Search("width_reset_clk0", 0.02, 4.0),
    Search("width_reset_clk1", 0.02, 4.0),
)


def search_deck(cell, corner, netlist, search, value_ns, cu_farads):
    slew = SLEWS_NS[NOMINAL_SLEW]
    vdd = corner.vdd
    load = loads_farads(cu_farads)[CONSTRAINT_LOAD]
    clock_ns = 20.0                      # the edge under test
    stop_ns = clock_ns + max(value_ns, 0) + SEARCH_WINDOW_NS
    kind, _, edge = search.name.partition("_")
    waves = {}

    def copy(d, reset_b, clk):
        return {"D": d, "RESET_B": reset_b, "CLK": clk}

    if kind in ("setup", "hold"):
        # the edge named is the one of D at the constraint: for hold, the step back
        new = int(edge == "rise") if kind == "setup" else int(edge == "fall")
        clk = Wave(0, vdd)
        reset_b = Wave(0, vdd).edge(2.0, slew)
        if new == 0:
            clk.edge(6.0, slew).edge(10.0, slew)      # capture a one first
        clk.edge(clock_ns, slew)
        reference_d = Wave(1 - new, vdd).edge(12.0, slew)
        test_d = Wave(1 - new, vdd)
        if kind == "setup":
            test_d.edge(clock_ns - value_ns, slew)
        else:
            test_d.edge(12.0, slew).edge(clock_ns + value_ns, slew)
        waves = {"reference": copy(reference_d, reset_b, clk), "test": copy(test_d, reset_b, clk)}
        expect = new
        criterion = "pushout"
    elif kind == "recovery":
        clk = Wave(0, vdd).edge(clock_ns, slew)
        d = Wave(1, vdd)
        waves = {"reference": copy(d, Wave(0, vdd).edge(5.0, slew), clk),
                 "test": copy(d, Wave(0, vdd).edge(clock_ns - value_ns, slew), clk)}
        expect, criterion = 1, "pushout"
    elif kind == "removal":
        clk = Wave(0, vdd).edge(clock_ns, slew)
        d = Wave(1, vdd)
        waves = {"test": copy(d, Wave(0, vdd).edge(clock_ns + value_ns, slew), clk)}
        expect, criterion = 0, "hold_low"
    elif search.name == "width_clk_high":
        d = Wave(1, vdd)
        reset_b = Wave(0, vdd).edge(2.0, slew)
        waves = {"test": copy(d, reset_b, Wave(0, vdd).edge(clock_ns, slew).edge(clock_ns + value_ns, slew))}
        expect, criterion = 1, "final"
    elif search.name == "width_clk_low":
        d = Wave(1, vdd)
        reset_b = Wave(0, vdd).edge(2.0, slew)
        waves = {"test": copy(d, reset_b, Wave(1, vdd).edge(clock_ns, slew).edge(clock_ns + value_ns, slew))}
        expect, criterion = 1, "final"
    elif kind == "width" and search.name.startswith("width_reset"):
        clk_level = int(search.name.endswith("clk1"))
        clk = Wave(0, vdd).edge(6.0, slew)
        if not clk_level:
            clk.edge(10.0, slew)
        d = Wave(1, vdd)
        reset_b = Wave(0, vdd).edge(2.0, slew).edge(clock_ns, slew).edge(clock_ns + value_ns, slew)
        waves = {"test": copy(d, reset_b, clk)}
        expect, criterion = 0, "final"
    else:
        raise CharacteriseError(f"{cell.name} {corner.name}: no search named {search.name}")

    deck = Deck(cell, corner, netlist, f"{cell.name} {search.name} at {corner.name}, {value_ns:.4f} ns",
                stop_ns=stop_ns, max_step_ps=50.0)
    sources = {}
    for copy_name, pins in waves.items():
        inputs = {}
        for pin, wave in pins.items():
            key = id(wave)
            if key not in sources:
                sources[key] = f"{pin.lower()}_{copy_name}"
                deck.source(sources[key], wave)
            inputs[pin] = sources[key]
        deck.instance(copy_name, inputs, {"Q": load})
    clock_source = sources[id(waves["test"]["CLK"])]
    test_q = node("test", "Q")
    deck.measures.append(value_measure("q_final", test_q, stop_ns - 0.5))
    if criterion == "pushout":
        # the test copy is read where the reference has taken its delay plus the push-out
        deck.control += [
            delay_measure("reference_delay", clock_source, True, node("reference", "Q"),
                          expect == 1, clock_ns - 1, vdd).removeprefix("."),
            f"let check_time = {clock_ns * 1e-9:.6g} + {1 + PUSHOUT:g} * reference_delay",
            f"meas tran q_check find v({test_q}) at=$&check_time",
        ]
    elif criterion == "hold_low":
        deck.measures.append(f".meas tran q_peak max v({test_q}) from={clock_ns - 1:.6g}n to={stop_ns:.6g}n")
    return deck, expect, criterion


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
    action: object = None


def plan(cells, corners, netlists, cu):
    jobs = []
    for corner in corners:
        for cell in cells:
            if cell.kind == "tie":
                continue
            netlist = netlists[cell.name]
            cu_farads = cu[corner.name]
            if cell.kind == "inverter":
                builders = [("tables", lambda s, c=cell, k=corner: inverter_table_deck(c, k, netlists[c.name], s, cu[k.name]))]
            else:
                builders = [
                    ("clock", lambda s, c=cell, k=corner: flip_flop_clock_deck(c, k, netlists[c.name], s, cu[k.name])),
                    ("reset", lambda s, c=cell, k=corner: flip_flop_reset_deck(c, k, netlists[c.name], s, cu[k.name])),
                ]
            for kind, builder in builders:
                for index, slew in enumerate(SLEWS_NS):
                    deck, spans = builder(slew)
                    jobs.append(Job(cell.name, corner.name, f"{kind}/slew{index}", 1, deck.stop_ns,
                                    ("tables", kind, index, deck, spans)))
            deck, charges, states = static_deck(cell, corner, netlist, cu_farads)
            transients, simulated = 1, deck.stop_ns
            if cell.kind == "flip_flop":
                # the input energy deck is seeded from this run; its length does not depend on it
                seeds = {f"{state}_{output}": 0.0 for state in states for output in ("q", "q_n")}
                seeds |= {f"{state}__{net}": 0.0 for state in states for net in internal_nodes(netlist, cell.name)}
                transients += 1
                simulated += input_energy_deck(cell, corner, netlist, states, seeds)[0].stop_ns
            jobs.append(Job(cell.name, corner.name, "static", transients, simulated, ("static", deck, charges, states)))
            if cell.kind == "flip_flop":
                for search in SEARCHES:
                    longest = max(search_deck(cell, corner, netlist, search, value, cu_farads)[0].stop_ns
                                  for value in (search.low_ns, search.high_ns))
                    jobs.append(Job(cell.name, corner.name, search.name, 2 + STEPS, (2 + STEPS) * longest,
                                    ("search", search)))
    return jobs


def budget(jobs, limit=BUDGET):
    """Transients and simulated ns per cell and corner; a flip-flop past the limit fails."""
    totals = {}
    for job in jobs:
        count, simulated = totals.get((job.cell, job.corner), (0, 0.0))
        totals[(job.cell, job.corner)] = (count + job.transients, simulated + job.simulated_ns)
    over = [f"{cell} {corner}: {count} transients" for (cell, corner), (count, _) in totals.items() if count > limit]
    return totals, over


# RUN

class Runner:
    def __init__(self, cells, corners, netlists, folder, kit):
        self.cells = {cell.name: cell for cell in cells}
        self.corners = {corner.name: corner for corner in corners}
        self.netlists = netlists
        self.folder = Path(folder)
        self.kit = kit

    def simulate(self, job, deck, name):
        where = f"{job.cell} {job.corner} {job.name}"
        folder = self.folder / job.corner / job.cell / job.name.replace("/", "_")
        try:
            return spice.run_deck(folder, deck.text(self.kit), self.kit, name=name).values
        except spice.SpiceError as error:
            raise CharacteriseError(f"{where}: {one_line(error)}") from error

    def run(self, job, cu):
        kind = job.action[0]
        where = f"{job.cell} {job.corner} {job.name}"
        try:
            if kind == "tables":
                _, _, index, deck, spans = job.action
                return self.simulate(job, deck, f"slew{index}"), spans
            if kind == "static":
                _, deck, _, states = job.action
                values = self.simulate(job, deck, "static")
                cell, corner = self.cells[job.cell], self.corners[job.corner]
                leakage = leakage_deck(cell, corner, self.netlists[cell.name], states, values)
                leakage_values = self.simulate(job, leakage, "leakage")
                if cell.kind != "flip_flop":
                    return values, leakage_values, {}, {}
                energy, spans = input_energy_deck(cell, corner, self.netlists[cell.name], states, values)
                return values, leakage_values, self.simulate(job, energy, "energy"), spans
            search = job.action[1]
            cell, corner = self.cells[job.cell], self.corners[job.corner]
            steps = []

            def test(value):
                deck, expect, criterion = search_deck(cell, corner, self.netlists[cell.name], search, value, cu[corner.name])
                values = self.simulate(job, deck, f"step{len(steps):02d}")
                passed = judge_search(values, expect, criterion, corner.vdd)
                steps.append((value, passed))
                return passed

            return bisect(test, search.low_ns, search.high_ns), steps
        except CharacteriseError as error:
            if str(error).startswith(where):
                raise
            raise CharacteriseError(f"{where}: {error}") from error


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
    if cell.kind == "tie":
        return data
    outputs = [port for port in cell.ports if port in ("Y", "Q", "Q_N")]

    # LEAKAGE
    values, leakage, energy, energy_spans = results["static"]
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
    def grid(kind, pick):
        rows = []
        for index in range(len(SLEWS_NS)):
            table_values, spans = results[f"{kind}/slew{index}"]
            rows.append([pick(table_values, spans, load_index, f"{here} {kind} slew {SLEWS_NS[index]:g} ns")
                         for load_index in range(len(loads))])
        return rows

    def event_energy(table_values, spans, prefix, load_farads, where):
        need(table_values, f"{prefix}_q", where)
        return energy_pj(table_values, prefix, spans[prefix], vdd, leak, load_farads)

    if cell.kind == "inverter":
        def arc_table(measure):
            return grid("tables", lambda v, s, j, w: positive_ns(v, f"l{j}_{measure}", w))

        def power_table(event, rises):
            return grid("tables", lambda v, s, j, w: event_energy(v, s, f"l{j}_{event}", loads[j] if rises else 0.0, w))

        data["arcs"].append({
            "pin": "Y", "related": "A", "type": "combinational", "sense": "negative_unate",
            "cell_rise": arc_table("rise_delay"), "rise_transition": arc_table("rise_slew"),
            "cell_fall": arc_table("fall_delay"), "fall_transition": arc_table("fall_slew"),
        })
        data["energy"].append({"pin": "Y", "related": "A", "rise": power_table("a_fall", True),
                               "fall": power_table("a_rise", False)})
        return data

    for output, prefix in (("Q", "q"), ("Q_N", "q_n")):
        rises_first = output == "Q"
        first, second = ("rise", "fall") if rises_first else ("fall", "rise")

        def arc_table(measure, prefix=prefix):
            return grid("clock", lambda v, s, j, w: positive_ns(v, f"{prefix}{j}_{measure}", w))

        def power(event, rises, prefix=prefix):
            return grid("clock", lambda v, s, j, w: event_energy(v, s, f"{prefix}{j}_{event}",
                                                                 loads[j] if rises else 0.0, w))

        data["arcs"].append({
            "pin": output, "related": "CLK", "type": "rising_edge", "sense": "non_unate",
            f"cell_{first}": arc_table("first_delay"), f"{first}_transition": arc_table("first_slew"),
            f"cell_{second}": arc_table("second_delay"), f"{second}_transition": arc_table("second_slew"),
        })
        data["energy"].append({
            "pin": output, "related": "CLK",
            first: power("clk_rise_q_rise", rises_first), second: power("clk_rise_q_fall", not rises_first),
        })

        # the slowest side state at every grid point
        def reset_pick(table_values, spans, j, where, prefix=prefix, measure="delay"):
            found = {state: positive_ns(table_values, f"{prefix}{j}_{state}_{measure}", where)
                     for state, *_ in RESET_STATES}
            return worst(found)[1]

        def reset_energy(table_values, spans, j, where, prefix=prefix, output=output):
            found = {state: event_energy(table_values, spans, f"{prefix}{j}_{state}",
                                         loads[j] if output == "Q_N" else 0.0, where) for state, *_ in RESET_STATES}
            return worst(found)[1]

        edge = "fall" if output == "Q" else "rise"
        data["arcs"].append({
            "pin": output, "related": "RESET_B", "type": "clear" if output == "Q" else "preset",
            "sense": "positive_unate" if output == "Q" else "negative_unate",
            f"cell_{edge}": grid("reset", reset_pick),
            f"{edge}_transition": grid("reset", lambda v, s, j, w, p=prefix: reset_pick(v, s, j, w, p, "slew")),
        })
        data["energy"].append({"pin": output, "related": "RESET_B", edge: grid("reset", reset_energy)})

    # INPUT PINS
    def toggles(toggle, first):
        rows = {"first": [], "second": []}
        for index in range(len(SLEWS_NS)):
            for label in rows:
                rows[label].append(event_energy(energy, energy_spans, f"{toggle}{index}_{label}", 0.0,
                                                f"{here} input energy"))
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
    constraint = {search.name: results[search.name][0] for search in SEARCHES}
    data["constraints"] = {
        "setup_rise": constraint["setup_rise"], "setup_fall": constraint["setup_fall"],
        "hold_rise": constraint["hold_rise"], "hold_fall": constraint["hold_fall"],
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
                ports = read_ports(netlist, name) if cell_needs_netlist(name, args.lef) else ("VDD", "VSS")
                kind = cell_kind(ports)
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
                count, simulated = totals.get((cell.name, corner.name), (0, 0.0))
                print(f"{cell.name} {corner.name}: {count} transients, {simulated:.0f} ns simulated")
        if over:
            raise CharacteriseError("over the budget of " f"{BUDGET} transients: " + "; ".join(over))
        if args.dry_run:
            return 0

        runner = Runner(cells, corners, netlists, args.work, kit)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = [(job, pool.submit(runner.run, job, cu)) for job in jobs]
            results = {}
            failures = []
            for job, future in futures:
                try:
                    results[(job.cell, job.corner, job.name)] = future.result()
                except CharacteriseError as error:
                    failures.append(str(error))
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
    print(f"characterised {len(cells)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s")
    return 0


# SUMMARY
# Worst delays at the nominal slew and 16 C_u, the study's middle load, and the constraints.

SUMMARY_LOAD = LOADS_CU.index(16)


def summary_rows(corner, cells, cu_farads):
    rows = []
    for cell in cells:
        if cell["kind"] == "tie":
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
            row["hold_ns"] = worst({"rise": constraints["hold_rise"], "fall": constraints["hold_fall"]})[1]
            clock = {name: value for name, value in delays.items() if name.startswith("CLK to Q ")}
            row["clk_to_q_ns"] = worst(clock)[1]
        rows.append(row)
    return rows


def summary(rows):
    lines = [f"| cell | corner | C_u (fF) | worst delay at {LOADS_CU[SUMMARY_LOAD]} C_u (ps) | arc | "
             "CLK to Q (ps) | setup (ps) | hold (ps) |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        extra = [f"{row[key] * 1000:.0f}" if key in row else "" for key in ("clk_to_q_ns", "setup_ns", "hold_ns")]
        lines.append(f"| {row['cell']} | {row['corner']} | {row['cu_ff']:.3f} | {row['worst_delay_ns'] * 1000:.0f} | "
                     f"{row['worst_arc']} | " + " | ".join(extra) + " |")
    return "\n".join(lines) + "\n"


def cell_needs_netlist(name, lef_folder):
    # A tie cell has no logic and is not simulated; its LEF class says so.
    text = (Path(lef_folder) / f"{name}.lef").read_text()
    return not re.search(r"^\s*CLASS\s+CORE\s+WELLTAP\s*;", text, re.MULTILINE)


if __name__ == "__main__":
    sys.exit(main())
