import dataclasses
import sys
import time
from pathlib import Path

from otrank import bench, reset, spice, verilog
from otrank.characterise import CharacteriseError, Wave, read_ports, worst
from otrank.chain import crossing
from otrank.stopped import StoppedError, read_waves

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "otrank.toml"
COMMAND = "python3 -m otrank.outputs"
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
WAVES = "outputs.txt"
FIGURES = ("arc_deviation",)

# STIMULUS
# RESET_B is released, three rising clock edges take Q up, down and up, and RESET_B falls with CLK
# low. The measured edges (CLK and the falling RESET_B) have the slew of the copy.
EDGE_NS = 0.1            # 20 to 80 %, D and the release
RELEASE_NS = 2.0
CLOCK_NS = (8.0, 20.0, 32.0)
CLOCK_FALL_NS = (14.0, 26.0, 38.0)
DATA_NS = (4.0, 17.0, 29.0)
RESET_NS = 44.0
STOP_NS = 56.0
MAX_STEP_PS = 50
SLEWS_NS = (0.05, 2.0)
ALLOWED_PS = 2.0         # a difference within this counts as none, as in signoff's arcs check

# ARCS
# (output, input, edge of the input at 50 %, Liberty arc, table, Q rising)
ARCS = (
    ("Q", "CLK", CLOCK_NS[0], "rising_edge", "cell_rise", True),
    ("Q", "CLK", CLOCK_NS[1], "rising_edge", "cell_fall", False),
    ("Q", "RESET_B", RESET_NS, "clear", "cell_fall", False),
    ("Q_N", "CLK", CLOCK_NS[0], "rising_edge", "cell_fall", False),
    ("Q_N", "CLK", CLOCK_NS[1], "rising_edge", "cell_rise", True),
    ("Q_N", "RESET_B", RESET_NS, "preset", "cell_rise", True),
)


class OutputsError(RuntimeError):
    pass


# LIBERTY

@dataclasses.dataclass(frozen=True)
class Table:
    slews: tuple             # index_1 in ns
    loads: tuple             # index_2 in pF
    values: tuple            # rows over the slews

    def at(self, slew_ns, load_pf):
        """An entry at index points; a point between them is refused, never interpolated."""
        try:
            row, column = self.slews.index(slew_ns), self.loads.index(load_pf)
        except ValueError:
            raise OutputsError(f"{slew_ns:g} ns, {load_pf:g} pF is not an index point of the table") from None
        return self.values[row][column]


@dataclasses.dataclass(frozen=True)
class Timing:
    tables: dict             # (output, input, table) to Table
    own_pf: float            # the load of each output in the light copies, the third on the load axis
    max_pf: dict             # output to its max_capacitance


def read_table(arc, name, where):
    table = verilog._only(arc.get_groups(name), f"{name} in {where}")
    axes = []
    for index in ("index_1", "index_2"):
        items = verilog._attribute(table, index, f"{name} of {where}")
        axes.append(tuple(entry for item in items for entry in verilog._entries(item, f"{index} of {name} in {where}")))
    rows = tuple(tuple(verilog._entries(row, f"values of {name} in {where}"))
                 for row in verilog._attribute(table, "values", f"{name} of {where}"))
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise OutputsError(f"{name} in {where} is not {len(axes[0])} by {len(axes[1])}")
    return Table(axes[0], axes[1], rows)


def read_timing(path, cell):
    where = f"{bench.shown(path)} {cell}"
    try:
        found = verilog.find_cell(verilog.read_library(path), cell)
        tables, max_pf = {}, {}
        for output, related, _, kind, name, _ in ARCS:
            pin = verilog._pin(found, output)
            arc, arc_where = verilog._arc(pin, related, kind)
            tables[(output, related, name)] = read_table(arc, name, arc_where)
        for output in ("Q", "Q_N"):
            value = verilog._attribute(verilog._pin(found, output), "max_capacitance", f"pin {output}")
            max_pf[output] = verilog._number(verilog._text(value), f"max_capacitance of {output}")
    except verilog.VerilogError as error:
        raise OutputsError(f"{where}: {error}") from None
    loads = tables[("Q", "CLK", "cell_rise")].loads
    if len(loads) < 3:
        raise OutputsError(f"{where}: the CLK to Q table has {len(loads)} loads, expected at least 3")
    for output, value in max_pf.items():
        if value not in loads:
            raise OutputsError(f"{where}: max_capacitance {value:g} pF of {output} is not on the load axis")
    return Timing(tables, loads[2], max_pf)


# COPIES

@dataclasses.dataclass(frozen=True)
class Copy:
    slew_ns: float
    q_pf: float
    q_n_pf: float

    @property
    def name(self):
        return f"s{self.slew_ns:g}_q{self.q_pf * 1e3:g}_qn{self.q_n_pf * 1e3:g}".replace(".", "p")

    def inputs(self, vdd):
        clock = Wave(0, vdd)
        for rise, fall in zip(CLOCK_NS, CLOCK_FALL_NS):
            clock.edge(rise, self.slew_ns).edge(fall, self.slew_ns)
        data = Wave(0, vdd)
        for at in DATA_NS:
            data.edge(at, EDGE_NS)
        reset_b = Wave(0, vdd).edge(RELEASE_NS, EDGE_NS).edge(RESET_NS, self.slew_ns)
        return {"CLK": clock, "D": data, "RESET_B": reset_b}


def copies(timing):
    """At each slew: the other output at its max_capacitance with this one at the third load, and
    both outputs at their max_capacitance."""
    own = timing.own_pf
    loads = [(own, timing.max_pf["Q_N"]), (timing.max_pf["Q"], own), (timing.max_pf["Q"], timing.max_pf["Q_N"])]
    return [Copy(slew, q, q_n) for slew in SLEWS_NS for q, q_n in loads]


# DECK

def node(copy, port):
    return f"{copy.name}_{port.lower()}"


def deck(cell, title, header, netlist, copies_, vdd):
    ports = read_ports(netlist, cell)
    if sorted(ports) != sorted(PORTS):
        raise OutputsError(f"{cell}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    lines = [f"* {title}", f".include '{Path(header).resolve()}'", f".include '{Path(netlist).resolve()}'", ""]
    vectors = []
    for copy in copies_:
        nodes = {port: node(copy, port) for port in PORTS if port not in ("VDD", "VSS")}
        nodes |= {"VDD": f"vdd_{copy.name}", "VSS": "0"}
        lines += [f"* {copy.name.upper()}", f"v{nodes['VDD']} {nodes['VDD']} 0 {vdd:g}"]
        lines += [f"v{nodes[pin]} {nodes[pin]} 0 PWL({wave.pwl()})" for pin, wave in copy.inputs(vdd).items()]
        lines += [f"x{copy.name} {' '.join(nodes[port] for port in ports)} {cell}",
                  f"c{nodes['Q']} {nodes['Q']} 0 {copy.q_pf * 1e-12:g}",
                  f"c{nodes['Q_N']} {nodes['Q_N']} 0 {copy.q_n_pf * 1e-12:g}", ""]
        vectors += [f"v({nodes['Q']})", f"v({nodes['Q_N']})"]
    lines += [".option method=gear trtol=0.1", f".tran 1p {STOP_NS:g}n 0 {MAX_STEP_PS}p", "", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {WAVES} " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines)


# JUDGE

@dataclasses.dataclass(frozen=True)
class Result:
    copy: Copy
    output: str
    related: str
    table: str
    simulated_ns: float
    liberty_ns: float

    @property
    def name(self):
        return f"{self.copy.name}_{self.related.lower()}_{self.output.lower()}_{self.table.removeprefix('cell_')}"

    @property
    def deviation(self):
        """How far the cell is slower than the Liberty, less the 2 ps that signoff allows, over the
        Liberty value. A faster cell counts as none: a RESET_B arc is the slowest of four side
        states, so it is pessimistic for the others by design."""
        excess = max(self.simulated_ns - self.liberty_ns - ALLOWED_PS * 1e-3, 0.0)
        return excess / self.liberty_ns


def judge(waves, copies_, timing, vdd, where="bench"):
    results = []
    for copy in copies_:
        for output, related, at, _, table, rising in ARCS:
            vector = waves.get(f"v({node(copy, output)})")
            if vector is None:
                raise OutputsError(f"{where}: no wave of {output} in copy {copy.name}")
            times, volts = vector
            if times[-1] < STOP_NS - 1e-3:
                raise OutputsError(f"{where}: waves end at {times[-1]:g} ns, the bench runs to {STOP_NS:g} ns")
            found = crossing(times, volts, vdd / 2, rising, at, at + 10.0)
            if found is None:
                raise OutputsError(f"{where}: {output} of copy {copy.name} does not pass 50 % within 10 ns "
                                   f"of the {related} edge at {at:g} ns")
            own = copy.q_pf if output == "Q" else copy.q_n_pf
            liberty = timing.tables[(output, related, table)].at(copy.slew_ns, own)
            if not liberty > 0:
                raise OutputsError(f"{where}: Liberty {table} of {output} from {related} is {liberty:g} ns")
            results.append(Result(copy, output, related, table, found - at, liberty))
    return results


def figures(results):
    return {"arc_deviation": worst({result.name: result.deviation for result in results})}


def run(cell, corner, header, netlist, vdd, timing, folder, kit):
    chosen = copies(timing)
    try:
        spice.run_deck(folder, deck(cell, f"{cell} output load bench at {corner}", header, netlist, chosen, vdd),
                       kit, name=f"outputs_{corner}")
        waves = read_waves(Path(folder) / WAVES, [f"v({node(copy, port)})" for copy in chosen for port in ("Q", "Q_N")])
    except CharacteriseError as error:
        raise OutputsError(str(error)) from None
    except (StoppedError, spice.SpiceError) as error:
        raise OutputsError(f"{cell} {corner}: {error}") from None
    results = judge(waves, chosen, timing, vdd, f"{cell} {corner}")
    return figures(results), results


def arc_table(results):
    lines = ["case,simulated_ps,liberty_ps,deviation"]
    lines += [f"{result.name},{result.simulated_ns * 1e3:.2f},{result.liberty_ns * 1e3:.2f},{result.deviation:.4f}"
              for result in results]
    return "\n".join(lines) + "\n"


# COMMANDS

def sample_command(cell, config=CONFIG):
    try:
        given = reset.signoff_run(cell, config)
    except reset.ResetError as error:
        raise OutputsError(str(error)) from None
    found, results = run(cell, given.corner, given.header, given.netlist, given.vdd,
                         read_timing(given.liberty, cell), given.folder / "outputs", spice.kit_paths())
    (given.folder / "arcs.csv").write_text(arc_table(results))
    for name in FIGURES:
        print(f"{name} = {found[name][1]:.6g}")


def run_corner(cell, corner, netlist, liberty, folder, kit):
    started = time.monotonic()
    try:
        header = reset.write_header(corner, kit, folder)
    except reset.ResetError as error:
        raise OutputsError(str(error)) from None
    found, results = run(cell, corner.name, header, netlist, corner.vdd, read_timing(liberty, cell), folder, kit)
    (folder / "arcs.csv").write_text(arc_table(results))
    return found, results, time.monotonic() - started


def summary(cell, netlist, corners_, liberties, outcomes, judged):
    lines = [f"# {cell} output load bench", "",
             f"Netlist: {netlist}. Each output of a copy is judged at its own load against the Liberty, "
             "with the other output at the third load of the tables or at its max_capacitance. A deviation "
             f"is how far the cell is slower than the Liberty, less {ALLOWED_PS:g} ps, over the Liberty value.", "",
             "| corner | supply (V) | temperature (C) | Liberty | seconds |", "|---|---|---|---|---|"]
    for corner in corners_:
        lines.append(f"| {corner.name} | {corner.vdd:g} | {corner.temp:g} | {liberties[corner.name]} | "
                     f"{outcomes[corner.name][2]:.1f} |")
    lines += ["", "| row | figure | limit | " + " | ".join(corner.name for corner in corners_) + " |",
              "|---|---|---|" + "---|" * len(corners_)]
    for index, (row, _, _) in enumerate(judged[corners_[0].name]):
        cells = [f"{value:.4g}{'' if met else ' MISS'}" for _, value, met in [judged[c.name][index] for c in corners_]]
        lines.append(f"| {row.name} | {row.figure.partition('.')[2]} | at most {row.high:g} | " + " | ".join(cells) + " |")
    lines += ["", "| corner | worst case | simulated (ps) | Liberty (ps) | deviation |", "|---|---|---|---|---|"]
    for corner in corners_:
        results = outcomes[corner.name][1]
        for output in ("Q", "Q_N"):
            mine = [result for result in results if result.output == output]
            top = max(mine, key=lambda result: result.deviation)
            lines.append(f"| {corner.name} | {top.name} | {top.simulated_ns * 1e3:.0f} | {top.liberty_ns * 1e3:.0f} | "
                         f"{top.deviation:.3f} |")
    return "\n".join(lines) + "\n"


def corners_command(args):
    try:
        reset.run_own_corners(args, COMMAND, FIGURES, "outputs", run_corner, summary)
    except reset.ResetError as error:
        raise OutputsError(str(error)) from None


def main(argv=None):
    args = reset.bench_parser(COMMAND, "tt,ss").parse_args(argv)
    try:
        if args.command == "sample":
            sample_command(args.cell, args.config)
        else:
            corners_command(args)
    except (OutputsError, CharacteriseError, spice.KitError, spice.SpiceError, bench.BenchError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
