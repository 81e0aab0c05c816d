import argparse
import bisect
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from otrank import bench, characterise, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tech" / "ot_hv_benches.toml"
SECTION = "stopped_clock"

# SCHEDULE (ns)
RELEASE_NS = 20.0          # RESET_B rises with CLK low
CAPTURE_NS = 50.0          # the one rising CLK edge, which captures the held state
STOP_NS = 10000.0          # CLK held high, then as long low
TOGGLE_NS = 1000.0         # D toggles this often in both stops
FIRST_TOGGLE_NS = 500.0    # after the capture, keeping D edges clear of CLK edges
EDGE_NS = 0.1
BLANK_NS = 20.0            # after each input edge, before the nodes are judged
MAX_STEP_NS = 5.0          # leakage drift takes hundreds of ns, and the solver shortens steps at edges itself
LOAD_FF = 24.0             # on Q and Q_N, as in the function bench
LIMIT = bench.SETTLED      # share of VDD

# Two copies share CLK and RESET_B and see D in opposite senses, so one transient holds both states.
COPIES = {"one": 1, "zero": 0}
INPUTS = ("CLK", "D", "RESET_B", "VDD", "VSS")
OUTPUTS = ("Q", "Q_N")
WAVES = "stopped.txt"


class StoppedError(RuntimeError):
    pass


@dataclass(frozen=True)
class Window:
    start_ns: float
    stop_ns: float
    clock: str           # high or low


@dataclass(frozen=True)
class Worst:
    corner: str
    held: int            # the Q captured before the clock stopped
    node: str
    clock: str
    rail: int            # the rail the node holds where its deviation is largest
    deviation_v: float
    at_ns: float
    limit_v: float

    @property
    def passed(self):
        return self.deviation_v <= self.limit_v


# CONFIGURATION

def read_config(cell, path=CONFIG):
    """Judged nodes and the nodes left out with their reasons, as written for the cell."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StoppedError(f"{path}: cannot read ({error})") from error
    section = table.get(SECTION)
    if not isinstance(section, dict):
        raise StoppedError(f"{path}: no [{SECTION}] section")
    entry = section.get(cell)
    if not isinstance(entry, dict):
        raise StoppedError(f"{path}: no [{SECTION}.{cell}] table")

    where = f"{path} [{SECTION}.{cell}]"
    unknown = sorted(set(entry) - {"core", "judged", "left_out"})
    if unknown:
        raise StoppedError(f"{where}: unknown keys {', '.join(unknown)}")
    core, judged, left_out = entry.get("core"), entry.get("judged"), entry.get("left_out")
    if not isinstance(core, str) or not re.fullmatch(r"[xX]\w+", core):
        raise StoppedError(f"{where}: core must name the core's instance (for example x1), not {core!r}")
    if not isinstance(judged, list) or not judged or not all(isinstance(name, str) and name for name in judged):
        raise StoppedError(f"{where}: judged must be a list of node names")
    if not isinstance(left_out, dict):
        raise StoppedError(f"{where}: no left_out table of nodes and reasons")
    unexplained = sorted(name for name, reason in left_out.items() if not isinstance(reason, str) or not reason.strip())
    if unexplained:
        raise StoppedError(f"{where}: left out without a reason: {', '.join(unexplained)}")

    names = [name.lower() for name in [*judged, *left_out]]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StoppedError(f"{where}: named twice: {', '.join(repeated)}")
    missing = [name for name in OUTPUTS if name.lower() not in {name.lower() for name in judged}]
    if missing:
        raise StoppedError(f"{where}: {', '.join(missing)} must be judged")
    return core, list(judged), dict(left_out)


# NETLIST

def subcircuits(path):
    """{name: (ports, element lines)} of every subcircuit, names in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StoppedError(f"{path}: cannot read ({error})") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split(";")[0].strip())

    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise StoppedError(f"{path}: unexpected line {line!r}")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise StoppedError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise StoppedError(f"{path}: no .ends after .subckt {current}")
    return found


def instance_nets(words):
    """Nets and model of an X or M line. Parameters follow the model and hold an equals sign."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise StoppedError(f"cannot read the element {' '.join(words)!r}")
    return plain[:-1], plain[-1].lower()


def device_nets(lines):
    nets = set()
    for words in lines:
        if words[0][0].lower() in "xm":
            nets.update(instance_nets(words)[0])
    return nets


def cell_nets(netlist, cell, core):
    """{configuration name in lower case: node inside the cell} for every net on a device of
    the cell, other than its inputs and supplies. The extracted netlist is flat and names the
    core's nets CORE_NAME, and in the schematic netlist ngspice names them CORE.NAME. A net that
    only capacitors reach (the extracted substrate node) is not a net of the circuit."""
    found = subcircuits(netlist)
    if cell.lower() not in found:
        raise StoppedError(f"{netlist}: no .subckt {cell}")
    ports, lines = found[cell.lower()]
    if sorted(port.lower() for port in ports) != sorted(port.lower() for port in (*INPUTS, *OUTPUTS)):
        raise StoppedError(f"{netlist}: {cell} has ports {' '.join(ports)}, expected {' '.join((*OUTPUTS, *INPUTS))}")
    inputs = {port.lower() for port in INPUTS}
    outputs = {port.lower() for port in OUTPUTS}
    core = core.lower()

    nodes = {}

    def place(name, node):
        if name in nodes and nodes[name] != node:
            raise StoppedError(f"{netlist}: {name} names two nets ({nodes[name]} and {node})")
        nodes[name] = node

    children = [words for words in lines if words[0][0].lower() == "x" and instance_nets(words)[1] in found]
    if children:
        if len(children) != 1 or children[0][0].lower() != core or instance_nets(children[0])[1] != f"{cell}_core".lower():
            named = ", ".join(f"{words[0]} ({instance_nets(words)[1]})" for words in children)
            raise StoppedError(f"{netlist}: {cell} must hold only {core} of {cell}_core, holds {named}")
        core_ports, core_lines = found[f"{cell}_core".lower()]
        deeper = [words[0] for words in core_lines if words[0][0].lower() == "x" and instance_nets(words)[1] in found]
        if deeper:
            raise StoppedError(f"{netlist}: {cell}_core holds subcircuits ({', '.join(deeper)}), expected devices only")
        connected, _ = instance_nets(children[0])
        if len(connected) != len(core_ports):
            raise StoppedError(f"{netlist}: {core} connects {len(connected)} nets to {len(core_ports)} ports")
        outside = dict(zip((port.lower() for port in core_ports), (net.lower() for net in connected)))
        inner = device_nets(core_lines)
        if not inner:
            raise StoppedError(f"{netlist}: no devices in {cell}_core")
        for net in inner:
            net = net.lower()
            if net not in outside:
                place(net, f"{core}.{net}")
            elif outside[net] in outputs:
                place(outside[net], outside[net])
        wrapper = device_nets([words for words in lines if words is not children[0]])
    else:
        wrapper = device_nets(lines)
        if not wrapper:
            raise StoppedError(f"{netlist}: no devices in {cell}")
        for net in list(wrapper):
            if net.lower().startswith(f"{core}_"):
                place(net.lower()[len(core) + 1:], net.lower())
                wrapper.discard(net)

    for net in wrapper:
        net = net.lower()
        if net not in inputs:
            place(net, net)
    return nodes


def place_nodes(netlist, cell, core, judged, left_out):
    """Simulation nodes of the judged names. Every net must be judged or left out, and every
    name of either list must be a net of the netlist."""
    nets = cell_nets(netlist, cell, core)
    listed = {name.lower() for name in [*judged, *left_out]}
    absent = sorted(name for name in [*judged, *left_out] if name.lower() not in nets)
    if absent:
        raise StoppedError(f"{cell}: not in {netlist}: {', '.join(absent)}")
    unlisted = sorted(name for name in nets if name not in listed)
    if unlisted:
        raise StoppedError(f"{cell}: nets of {netlist} neither judged nor left out: {', '.join(unlisted)}")
    return {name: nets[name.lower()] for name in judged}


# STIMULUS

def toggles_ns():
    count = int(2 * STOP_NS / TOGGLE_NS)
    return [CAPTURE_NS + FIRST_TOGGLE_NS + index * TOGGLE_NS for index in range(count)]


def end_ns():
    return CAPTURE_NS + 2 * STOP_NS


def windows():
    """Stretches from BLANK_NS after each input edge to the next edge, after the capture."""
    fall = CAPTURE_NS + STOP_NS
    edges = sorted([CAPTURE_NS, fall, *toggles_ns()])
    stops = edges[1:] + [end_ns()]
    return [Window(start + BLANK_NS, stop, "high" if start < fall else "low") for start, stop in zip(edges, stops)]


def pwl(start_level, edges_ns, vdd):
    """Edges that start at the times given and take EDGE_NS from rail to rail."""
    wave = characterise.Wave(start_level, vdd)
    for edge in edges_ns:
        wave.edge(edge + EDGE_NS / 2, EDGE_NS / characterise.RAMP_PER_SLEW)
    return f"PWL({wave.pwl()})"


def vector(copy, node):
    node = node.lower()
    if node in {name.lower() for name in OUTPUTS}:
        return f"v({node}_{copy})"
    return f"v(x{copy}.{node})"


def deck(cell, corner, netlist, nodes, kit, limits=bench.LIMITS):
    known = bench.corners(limits)
    if corner not in known:
        raise StoppedError(f"{cell}: no corner {corner} in {limits}, only {', '.join(known)}")
    process, vdd, temp = known[corner]
    found = subcircuits(netlist)
    if cell.lower() not in found:
        raise StoppedError(f"{netlist}: no .subckt {cell}")
    ports = found[cell.lower()][0]

    lines = [
        f"* {cell} stopped clock on {Path(netlist).name} at {corner}",
        spice.corner_lib(process, kit),
        f".temp {temp:g}",
        f".include '{Path(netlist).resolve()}'",
        "",
        "* SUPPLIES AND INPUTS",
        f"Vdd VDD 0 {vdd:g}",
        "Vss VSS 0 0",
        f"Vreset RESET_B 0 {pwl(0, [RELEASE_NS], vdd)}",
        f"Vclk CLK 0 {pwl(0, [CAPTURE_NS, CAPTURE_NS + STOP_NS], vdd)}",
        "",
        "* COPIES",
    ]
    for copy, held in COPIES.items():
        nets = {"q": f"q_{copy}", "q_n": f"q_n_{copy}", "d": f"d_{copy}"}
        connected = " ".join(nets.get(port.lower(), port) for port in ports)
        lines += [
            f"Vd_{copy} d_{copy} 0 {pwl(held, toggles_ns(), vdd)}",
            f"X{copy} {connected} {cell}",
            f"Cq_{copy} q_{copy} 0 {LOAD_FF:g}f",
            f"Cqn_{copy} q_n_{copy} 0 {LOAD_FF:g}f",
        ]

    vectors = [vector(copy, node) for copy in COPIES for node in nodes.values()]
    lines += [
        "",
        f".tran {EDGE_NS:g}n {end_ns():g}n 0 {MAX_STEP_NS:g}n",
        "",
        ".control",
        "save " + " ".join(vectors),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {WAVES} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# WAVEFORMS

def read_waves(path, expected):
    """{vector: (times in ns, volts)} from wrdata with one time column and a header."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise StoppedError(f"{path}: cannot read ({error})") from error
    if not rows:
        raise StoppedError(f"{path}: empty")
    header = [name.lower() for name in rows[0]]
    if header[0] != "time" or sorted(header[1:]) != sorted(name.lower() for name in expected):
        raise StoppedError(f"{path}: columns {' '.join(rows[0])}, expected time {' '.join(expected)}")
    columns = [[] for _ in header]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise StoppedError(f"{path}: line {number} has {len(row)} values, expected {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise StoppedError(f"{path}: line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise StoppedError(f"{path}: line {number} has a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    times = [time * 1e9 for time in columns[0]]
    return {name: (times, column) for name, column in zip(header[1:], columns[1:])}


# JUDGE

def samples(times, volts, window):
    """The samples inside a stretch, with both ends interpolated, because a stretch rarely
    starts or stops on a time step."""
    if not times or times[0] > window.start_ns or times[-1] < window.stop_ns:
        raise StoppedError(f"no samples from {window.start_ns:g} to {window.stop_ns:g} ns")

    def at(time):
        index = bisect.bisect_left(times, time)
        if times[index] == time:
            return volts[index]
        share = (time - times[index - 1]) / (times[index] - times[index - 1])
        return volts[index - 1] + share * (volts[index] - volts[index - 1])

    first = bisect.bisect_right(times, window.start_ns)
    last = bisect.bisect_left(times, window.stop_ns)
    return [(window.start_ns, at(window.start_ns)), *zip(times[first:last], volts[first:last]),
            (window.stop_ns, at(window.stop_ns))]


def judge(waves, vdd, held, corner="", stretches=None):
    """Worst deviation from a rail of each node in each clock level. Q and Q_N are held at the
    captured state and its complement, any other node at the rail nearest its value where each
    stretch starts. waves: {node: (times in ns, volts)}."""
    stretches = windows() if stretches is None else stretches
    limit = LIMIT * vdd
    outputs = {"q": held, "q_n": 1 - held}
    found = {}
    for node, (times, volts) in waves.items():
        if len(times) != len(volts):
            raise StoppedError(f"{node}: {len(times)} times and {len(volts)} values")
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise StoppedError(f"{node}: times out of order")
        for window in stretches:
            try:
                inside = samples(times, volts, window)
            except StoppedError as error:
                raise StoppedError(f"{node}: {error}") from None
            rail = outputs.get(node.lower(), round(min(max(inside[0][1] / vdd, 0), 1)))
            time, volt = max(inside, key=lambda sample: abs(sample[1] - rail * vdd))
            deviation = abs(volt - rail * vdd)
            key = (node, window.clock)
            if key not in found or deviation > found[key].deviation_v:
                found[key] = Worst(corner, held, node, window.clock, rail, deviation, time, limit)
    return list(found.values())


def run(cell, corner, netlist, nodes, folder, kit=None):
    kit = kit or spice.kit_paths()
    text = deck(cell, corner, netlist, nodes, kit)
    _, vdd, _ = bench.corners()[corner]
    try:
        spice.run_deck(folder, text, kit, name=f"{cell}_{corner}")
    except spice.SpiceError as error:
        raise StoppedError(f"{cell} {corner}: {error}") from error

    vectors = {(copy, name): vector(copy, node) for copy in COPIES for name, node in nodes.items()}
    waves = read_waves(Path(folder) / WAVES, list(vectors.values()))
    results = []
    for copy, held in COPIES.items():
        mine = {name: waves[vectors[(copy, name)].lower()] for name in nodes}
        results += judge(mine, vdd, held, corner)
    return results


# REPORT

def failures(results):
    return [f"{row.node} at {row.corner}, CLK {row.clock}, Q held {row.held}: {row.deviation_v:.3f} V from "
            f"{'VDD' if row.rail else 'VSS'} at {row.at_ns:.1f} ns (limit {row.limit_v:.2f} V)"
            for row in results if not row.passed]


def summary(cell, netlist, results, judged, left_out, corners):
    lines = [f"# {cell} stopped clock", "",
             f"Netlist: {netlist}. CLK stopped high for {STOP_NS / 1000:g} us, then low for as long, "
             f"while D toggles every {TOGGLE_NS / 1000:g} us. One copy holds Q = 1 and one Q = 0, "
             f"with {LOAD_FF:g} fF on Q and on Q_N. Nodes are judged from {BLANK_NS:g} ns after each input "
             f"edge to the next and must stay within {LIMIT:g} VDD of their rail.", "",
             "Worst deviation in mV, over both held states:", ""]
    columns = [(corner, clock) for corner in corners for clock in ("high", "low")]
    lines += ["| node | " + " | ".join(f"{corner}, CLK {clock}" for corner, clock in columns) + " |",
              "|---|" + "---|" * len(columns)]
    for node in judged:
        cells = []
        for corner, clock in columns:
            rows = [row for row in results if row.node == node and row.corner == corner and row.clock == clock]
            worst = max(rows, key=lambda row: row.deviation_v)
            cells.append(f"{worst.deviation_v * 1000:.1f}{'' if all(row.passed for row in rows) else ' FAIL'}")
        lines.append(f"| {node} | " + " | ".join(cells) + " |")
    lines += ["", "Left out:", "", "| node | reason |", "|---|---|"]
    lines += [f"| {name} | {reason} |" for name, reason in left_out.items()]
    return "\n".join(lines) + "\n"


def table(results):
    lines = ["corner,held,node,clock,rail,deviation_v,at_ns,passed"]
    for row in results:
        lines.append(f"{row.corner},{row.held},{row.node},{row.clock},{row.rail},{row.deviation_v:.5f},"
                     f"{row.at_ns:.2f},{int(row.passed)}")
    return "\n".join(lines) + "\n"


def configuration(cell, netlist, corners, config):
    known = bench.corners()
    lines = [f'cell = "{cell}"', f'netlist = "{bench.shown(netlist)}"', f'nodes = "{bench.shown(config)}"',
             f'limits = "{bench.shown(bench.LIMITS)}"', f"stop_ns = {STOP_NS:g}", f"toggle_ns = {TOGGLE_NS:g}",
             f"edge_ns = {EDGE_NS:g}", f"blank_ns = {BLANK_NS:g}", f"max_step_ns = {MAX_STEP_NS:g}",
             f"load_ff = {LOAD_FF:g}", f"limit = {LIMIT:g}"]
    for name in corners:
        process, vdd, temp = known[name]
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:g}",
                  f"temp = {temp:g}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m otrank.stopped")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice from signoff extract")
    parser.add_argument("--corners", help="default: every corner of the locked limits")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--runs", type=Path, default=ROOT / "runs", help="folder for the run report")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice")
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    try:
        names = args.corners.split(",") if args.corners else list(bench.corners())
        unknown = [name for name in names if name not in bench.corners()]
        if unknown:
            raise StoppedError(f"no corner {', '.join(unknown)} in {bench.LIMITS}, only {', '.join(bench.corners())}")
        core, judged, left_out = read_config(args.cell, args.config)
        nodes = place_nodes(netlist, args.cell, core, judged, left_out)
        run_id = f"stopped_{args.cell}_{stamp}_{bench.commit()}"
        folder = ROOT / "build" / "stopped" / run_id
        with ThreadPoolExecutor(max_workers=min(len(names), 2)) as pool:
            futures = [pool.submit(run, args.cell, name, netlist, nodes, folder / name) for name in names]
            results = [row for future in futures for row in future.result()]
    except (StoppedError, bench.BenchError, spice.KitError) as error:
        print(f"otrank.stopped: {error}", file=sys.stderr)
        return 1

    text = summary(args.cell, bench.shown(netlist), results, judged, left_out, names)
    print(text)
    report = args.runs / run_id
    report.mkdir(parents=True, exist_ok=True)
    (report / "summary.md").write_text(f"Run {run_id}.\n\n" + text)
    (report / "results.csv").write_text(table(results))
    (report / "config.toml").write_text(configuration(args.cell, netlist, names, args.config))
    failed = failures(results)
    if failed:
        print(f"otrank.stopped: {args.cell}: failed\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
