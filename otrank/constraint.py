import dataclasses
import sys
import time
from pathlib import Path

from otrank import bench, reset, spice, verilog
from otrank.characterise import CONSTRAINT_LOAD, SETTLED, CharacteriseError, Wave, ramp_ns, read_ports, worst
from otrank.chain import crossing
from otrank.stopped import StoppedError, read_waves

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "otrank.toml"
COMMAND = "python3 -m otrank.constraint"
PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
WAVES = "constraint.txt"

# STIMULUS
EDGE_NS = 0.1            # 20 to 80 %, reset and the first clock
RELEASE_NS = 1.0
CAPTURE_NS = 3.0         # first rising clock, which stores the old level
CAPTURE_FALL_NS = 7.0
# A sense stage recovers from its last evaluation by leakage, so the nominal setup and hold cases
# have the capture 3 ns high and 4 ns low ahead of the clock under test.
LATE_CAPTURE_NS = 7.0
LATE_CAPTURE_FALL_NS = 10.0
DATA_NS = 9.0            # D takes the new level here where the constraint does not place it
CLOCK_NS = 14.0          # 50 % of the rising clock under test
STOP_NS = 26.0
MAX_STEP_PS = 50

# D moves this much past the Liberty value on the safe side: 5 % of its size, and never less than
# twice the hold search's resolution of 2.4 ps. At the value itself a boundary that is a cliff (the
# hybrid latch keeps or loses the old D outright) falls on either side with the time steps of the deck.
MARGIN = 0.05
MARGIN_FLOOR_NS = 0.005

# CASES
# Setup and hold of both D edges at the nominal slews after the late capture, the hold of both D
# edges after slow clock edges, and setup and hold of both D edges with slow D edges. The other
# edge of each case has the nominal slew of the tables. Then the least CLK high and low widths for
# both D levels, and the recovery of a D = 1 capture, from a reset in which CLK stays
# low and from one in which CLK has risen and fallen, at the nominal slew.
NOMINAL_SLEW_NS = 0.05
CLOCK_SLEWS_NS = (0.5, 2.0)
DATA_SLEWS_NS = (0.5, 2.0)
GROUPS = {
    "nominal_pushout": [(kind, edge, NOMINAL_SLEW_NS, NOMINAL_SLEW_NS) for kind in ("setup", "hold")
                        for edge in ("rise", "fall")],
    "hold_pushout": [("hold", edge, clock, NOMINAL_SLEW_NS) for clock in CLOCK_SLEWS_NS for edge in ("rise", "fall")],
    "data_slew_pushout": [(kind, edge, NOMINAL_SLEW_NS, data) for data in DATA_SLEWS_NS
                          for kind in ("setup", "hold") for edge in ("rise", "fall")],
    "width_pushout": [(kind, edge, NOMINAL_SLEW_NS, NOMINAL_SLEW_NS) for kind in ("width_high", "width_low")
                      for edge in ("rise", "fall")],
    "recovery_pushout": [(kind, "rise", NOMINAL_SLEW_NS, NOMINAL_SLEW_NS) for kind in ("recovery", "recovery_clocked")],
}
FIGURES = tuple(GROUPS)
LATE_CAPTURE_GROUPS = ("nominal_pushout",)

# the Liberty constraint that each kind of case is placed by
LIBERTY_KIND = {"setup": "setup", "hold": "hold", "width_high": "width_high", "width_low": "width_low",
                "recovery": "recovery", "recovery_clocked": "recovery"}
REFERENCE_NS = 4.0       # the long pulse of a width reference, and the early release of a recovery reference


class ConstraintError(RuntimeError):
    pass


# LIBERTY

@dataclasses.dataclass(frozen=True)
class Timing:
    tables: dict             # (setup or hold, rise or fall) or (width_high, width_low or recovery, None)
    load_f: float            # the load of the constraint searches, on Q and on Q_N


def read_timing(path, cell):
    """Setup and hold of both D edges of CELL, its least CLK widths, its recovery and the load that
    its constraints were found with."""
    where = f"{bench.shown(path)} {cell}"
    try:
        library = verilog.read_library(path)
        found = verilog.find_cell(library, cell)
        data, clock, reset_b = (verilog._pin(found, pin) for pin in ("D", "CLK", "RESET_B"))
        tables = {(kind, edge): verilog.constraint_table(library, data, "CLK", f"{kind}_rising", f"{edge}_constraint")
                  for kind in ("setup", "hold") for edge in ("rise", "fall")}
        tables |= {(kind, None): verilog.constraint_table(library, clock, "CLK", "min_pulse_width",
                                                          f"{edge}_constraint")
                   for kind, edge in (("width_high", "rise"), ("width_low", "fall"))}
        tables[("recovery", None)] = verilog.constraint_table(library, reset_b, "CLK", "recovery_rising",
                                                              "rise_constraint")
        arc, arc_where = verilog._arc(verilog._pin(found, "Q"), "CLK", "rising_edge")
        table = verilog._only(arc.get_groups("cell_rise"), f"cell_rise in {arc_where}")
        loads = [entry for item in verilog._attribute(table, "index_2", f"cell_rise of {arc_where}")
                 for entry in verilog._entries(item, f"index_2 of cell_rise in {arc_where}")]
    except verilog.VerilogError as error:
        raise ConstraintError(f"{where}: {error}") from None
    if len(loads) <= CONSTRAINT_LOAD or not loads[CONSTRAINT_LOAD] > 0:
        raise ConstraintError(f"{where}: the CLK to Q table has no load {CONSTRAINT_LOAD + 1} on its load axis")
    return Timing(tables, loads[CONSTRAINT_LOAD] * 1e-12)


# CASES

@dataclasses.dataclass(frozen=True)
class Case:
    kind: str                # setup, hold, width_high, width_low, recovery or recovery_clocked
    edge: str                # the edge of D at a setup or hold, the edge of Q for the others
    clock_slew_ns: float
    data_slew_ns: float
    value_ns: float          # from the Liberty at these slews
    late_capture: bool = False   # the capture at LATE_CAPTURE_NS, falling at LATE_CAPTURE_FALL_NS

    @property
    def capture_ns(self):
        """50 % of the rising and falling edges of the clock that stores the old level."""
        return (LATE_CAPTURE_NS, LATE_CAPTURE_FALL_NS) if self.late_capture else (CAPTURE_NS, CAPTURE_FALL_NS)

    @property
    def offset_ns(self):
        """The constrained edge from the clock: D before it for setup, after it for hold, the pulse
        width, and RESET_B before it for recovery."""
        return self.value_ns + max(MARGIN * abs(self.value_ns), MARGIN_FLOOR_NS)

    @property
    def name(self):
        return f"{self.kind}_{self.edge}_c{self.clock_slew_ns:g}_d{self.data_slew_ns:g}".replace(".", "p")

    @property
    def new(self):
        """Level that the clock under test must store: D's after a setup edge, before a hold edge,
        D's during a width, and 1 after a recovery."""
        return int(self.edge == "fall") if self.kind == "hold" else int(self.edge == "rise")

    @property
    def moved_ns(self):
        """50 % of the edge that the constraint places."""
        after = self.kind in ("hold", "width_high")
        return CLOCK_NS + self.offset_ns if after else CLOCK_NS - self.offset_ns

    @property
    def room_ns(self):
        """The earliest and latest 50 % time that the bench allows for the placed edge."""
        ramp = ramp_ns(self.data_slew_ns) / 2
        latest = STOP_NS - 6.0 - ramp
        if self.kind == "setup":
            return self.capture_ns[1] + ramp_ns(EDGE_NS) / 2 + ramp, latest
        if self.kind == "hold":
            return DATA_NS + 2 * ramp, latest
        if self.kind == "width_high":
            return CLOCK_NS + ramp_ns(self.clock_slew_ns) / 2 + ramp, latest
        if self.kind == "width_low":
            return DATA_NS + ramp_ns(EDGE_NS) / 2 + ramp, CLOCK_NS - ramp_ns(self.clock_slew_ns) / 2 - ramp
        return CAPTURE_FALL_NS + ramp_ns(EDGE_NS) / 2 + ramp, latest

    def inputs(self, vdd, reference=False):
        """CLK, D and RESET_B of the copy under test or of its reference: for setup and hold D takes
        the new level early and stays, a width reference has a pulse of REFERENCE_NS, and a
        recovery reference releases RESET_B REFERENCE_NS ahead of the clock."""
        old = 1 - self.new
        last = self.clock_slew_ns
        release = Wave(0, vdd).edge(RELEASE_NS, EDGE_NS)
        if self.kind in ("setup", "hold"):
            rise, fall = self.capture_ns
            clock = Wave(0, vdd).edge(rise, EDGE_NS).edge(fall, EDGE_NS).edge(CLOCK_NS, last)
            data = Wave(old, vdd)
            if self.kind == "setup" and not reference:
                data.edge(CLOCK_NS - self.offset_ns, self.data_slew_ns)
            else:
                data.edge(DATA_NS, self.data_slew_ns)
                if self.kind == "hold" and not reference:
                    data.edge(CLOCK_NS + self.offset_ns, self.data_slew_ns)
            return {"CLK": clock, "D": data, "RESET_B": release}
        data = Wave(old, vdd).edge(DATA_NS, EDGE_NS)
        if self.kind == "width_high":
            fall = CLOCK_NS + (REFERENCE_NS if reference else self.offset_ns)
            clock = Wave(0, vdd).edge(CAPTURE_NS, EDGE_NS).edge(CAPTURE_FALL_NS, EDGE_NS).edge(CLOCK_NS, last)
            return {"CLK": clock.edge(fall, self.data_slew_ns), "D": data, "RESET_B": release}
        if self.kind == "width_low":
            fall = CLOCK_NS - (REFERENCE_NS if reference else self.offset_ns)
            clock = Wave(0, vdd).edge(CAPTURE_NS, EDGE_NS).edge(fall, self.data_slew_ns).edge(CLOCK_NS, last)
            return {"CLK": clock, "D": data, "RESET_B": release}
        # recovery: D = 1 all through, RESET_B low from the start
        clock = Wave(0, vdd)
        if self.kind == "recovery_clocked":
            clock.edge(CAPTURE_NS, EDGE_NS).edge(CAPTURE_FALL_NS, EDGE_NS)
        reset_b = Wave(0, vdd).edge(CLOCK_NS - (REFERENCE_NS if reference else self.offset_ns), self.data_slew_ns)
        return {"CLK": clock.edge(CLOCK_NS, last), "D": self.new, "RESET_B": reset_b}


def cases(timing, group):
    if group not in GROUPS:
        raise ConstraintError(f"no group {group}, only {', '.join(GROUPS)}")
    found = []
    for kind, edge, clock, data in GROUPS[group]:
        key = (kind, edge) if kind in ("setup", "hold") else (LIBERTY_KIND[kind], None)
        if key not in timing.tables:
            raise ConstraintError(f"no Liberty value for {kind} {edge}")
        try:
            value = timing.tables[key].at(related_pin_transition=clock, constrained_pin_transition=data)
        except verilog.VerilogError as error:
            raise ConstraintError(str(error)) from None
        case = Case(kind, edge, clock, data, value, late_capture=group in LATE_CAPTURE_GROUPS)
        earliest, latest = case.room_ns
        if not earliest < case.moved_ns < latest:
            raise ConstraintError(f"{case.name}: the Liberty value {value:.3f} ns puts its edge at "
                                  f"{case.moved_ns:.3f} ns, outside the bench")
        found.append(case)
    return found


# DECK

def node(case, role, port):
    return f"{case.name}_{role}_{port.lower()}"


def deck(cell, title, header, netlist, cases_, vdd, load_f):
    ports = read_ports(netlist, cell)
    if sorted(ports) != sorted(PORTS):
        raise ConstraintError(f"{cell}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    lines = [f"* {title}", f".include '{Path(header).resolve()}'", f".include '{Path(netlist).resolve()}'", ""]
    vectors = []
    for case in cases_:
        for role in ("test", "reference"):
            nodes = {port: node(case, role, port) for port in PORTS if port not in ("VDD", "VSS")}
            nodes |= {"VDD": f"vdd_{case.name}_{role}", "VSS": "0"}
            lines += [f"* {case.name.upper()} {role.upper()}", f"v{nodes['VDD']} {nodes['VDD']} 0 {vdd:g}"]
            lines += [f"v{nodes[pin]} {nodes[pin]} 0 " + (f"PWL({wave.pwl()})" if isinstance(wave, Wave)
                                                           else f"{wave * vdd:g}")
                      for pin, wave in case.inputs(vdd, role == "reference").items()]
            lines += [f"x{case.name}_{role} {' '.join(nodes[port] for port in ports)} {cell}",
                      f"c{nodes['Q']} {nodes['Q']} 0 {load_f:g}", f"c{nodes['Q_N']} {nodes['Q_N']} 0 {load_f:g}", ""]
            vectors.append(f"v({nodes['Q']})")
    lines += [".option method=gear trtol=0.1", f".tran 1p {STOP_NS:g}n 0 {MAX_STEP_PS}p", "", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {WAVES} " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines)


# JUDGE

@dataclasses.dataclass(frozen=True)
class Result:
    case: Case
    reference_ns: float      # CLK at 50 % to Q at 50 % in the reference copy
    settled_ns: float        # CLK at 50 % to the last time Q passes 50 % toward the new level
    final: float             # distance of Q from the new rail at the end, a share of VDD

    @property
    def pushout(self):
        return self.settled_ns / self.reference_ns - 1


def settle_time(times, volts, new, vdd, start_ns):
    """The last time after START at which Q passes 50 % toward NEW, or the end of the run when Q
    never does or ends more than a tenth of VDD from that rail."""
    if abs(volts[-1] - new * vdd) > SETTLED * vdd:
        return times[-1]
    found, after = times[-1], start_ns
    while (time := crossing(times, volts, vdd / 2, bool(new), after, times[-1])) is not None:
        found, after = time, time + 1e-6
    return found


def judge(waves, cases_, vdd, where="bench"):
    results = []
    for case in cases_:
        start = CLOCK_NS - ramp_ns(case.clock_slew_ns) / 2
        vectors = {role: waves.get(f"v({node(case, role, 'Q')})") for role in ("test", "reference")}
        missing = [role for role, vector in vectors.items() if vector is None]
        if missing:
            raise ConstraintError(f"{where}: no wave of Q in the {' or '.join(missing)} copy of {case.name}")
        times, volts = vectors["reference"]
        if times[-1] < STOP_NS - 1e-3:
            raise ConstraintError(f"{where}: waves end at {times[-1]:g} ns, the bench runs to {STOP_NS:g} ns")
        if abs(volts[-1] - case.new * vdd) > SETTLED * vdd:
            raise ConstraintError(f"{where}: the reference copy of {case.name} ends at {volts[-1]:.3f} V")
        reference = crossing(times, volts, vdd / 2, bool(case.new), start, times[-1])
        if reference is None or not reference > CLOCK_NS:
            raise ConstraintError(f"{where}: Q of the reference copy of {case.name} does not move after the clock")
        test_times, test_volts = vectors["test"]
        settled = settle_time(test_times, test_volts, case.new, vdd, start)
        results.append(Result(case, reference - CLOCK_NS, max(settled - CLOCK_NS, 0.0),
                              abs(test_volts[-1] - case.new * vdd) / vdd))
    return results


def figures(results):
    """The worst push-out of each group, with the case that gives it."""
    found = {}
    for group in GROUPS:
        mine = {result.case.name: result.pushout for result in results
                if (result.case.kind, result.case.edge, result.case.clock_slew_ns, result.case.data_slew_ns)
                in GROUPS[group]}
        if mine:
            found[group] = worst(mine)
    return found


def run(cell, corner, header, netlist, vdd, timing, folder, kit, groups=FIGURES):
    chosen = [case for group in groups for case in cases(timing, group)]
    try:
        text = deck(cell, f"{cell} constraint bench at {corner}", header, netlist, chosen, vdd, timing.load_f)
        spice.run_deck(folder, text, kit, name=f"constraint_{corner}")
        waves = read_waves(Path(folder) / WAVES, [f"v({node(case, role, 'Q')})" for case in chosen
                                                  for role in ("test", "reference")])
    except CharacteriseError as error:
        raise ConstraintError(str(error)) from None
    except StoppedError as error:
        raise ConstraintError(f"{cell} {corner}: {error}") from None
    except spice.SpiceError as error:
        raise ConstraintError(f"{cell} {corner}: {error}") from None
    results = judge(waves, chosen, vdd, f"{cell} {corner}")
    return figures(results), results


def case_table(results):
    lines = ["case,liberty_ns,offset_ns,reference_ps,settled_ps,pushout,final_share"]
    lines += [f"{result.case.name},{result.case.value_ns:.4f},{result.case.offset_ns:.4f},{result.reference_ns * 1e3:.2f},"
              f"{result.settled_ns * 1e3:.2f},{result.pushout:.4f},{result.final:.4f}" for result in results]
    return "\n".join(lines) + "\n"


# COMMANDS

def sample_command(cell, config=CONFIG):
    """The signoff bench at the corner that signoff gives, on the netlist and header that it gives."""
    try:
        given = reset.signoff_run(cell, config)
    except reset.ResetError as error:
        raise ConstraintError(str(error)) from None
    found, results = run(cell, given.corner, given.header, given.netlist, given.vdd, read_timing(given.liberty, cell),
                         given.folder / "constraint", spice.kit_paths())
    (given.folder / "cases.csv").write_text(case_table(results))
    for name in FIGURES:
        print(f"{name} = {found[name][1]:.6g}")


def run_corner(cell, corner, netlist, liberty, folder, kit):
    started = time.monotonic()
    try:
        header = reset.write_header(corner, kit, folder)
    except reset.ResetError as error:
        raise ConstraintError(str(error)) from None
    found, results = run(cell, corner.name, header, netlist, corner.vdd, read_timing(liberty, cell), folder, kit)
    (folder / "cases.csv").write_text(case_table(results))
    return found, results, time.monotonic() - started


def summary(cell, netlist, corners_, liberties, outcomes, judged):
    lines = [f"# {cell} constraint bench", "",
             f"Netlist: {netlist}. The load of the Liberty's constraint searches on Q and on Q_N, D and the clock "
             f"under test at the slews of each case, other edges {EDGE_NS * 1e3:g} ps (20 to 80 %). A push-out is "
             "CLK to Q at the Liberty value against CLK to Q of a reference, less 1, and a Q that ends off its rail "
             f"counts to the end of the run. A setup or hold case starts with a clock edge that stores the old "
             f"D, {CLOCK_NS - LATE_CAPTURE_NS:g} ns ahead of the clock under test at the nominal slews and "
             f"{CLOCK_NS - CAPTURE_NS:g} ns ahead with a slow edge. A setup or hold reference keeps D still, "
             "a width reference has a "
             f"pulse of {REFERENCE_NS:g} ns and a recovery reference releases RESET_B {REFERENCE_NS:g} ns ahead of "
             "the clock.", "",
             "| corner | supply (V) | temperature (C) | Liberty | seconds |", "|---|---|---|---|---|"]
    for corner in corners_:
        lines.append(f"| {corner.name} | {corner.vdd:g} | {corner.temp:g} | {liberties[corner.name]} | "
                     f"{outcomes[corner.name][2]:.1f} |")
    lines += ["", "| row | figure | limit | " + " | ".join(corner.name for corner in corners_) + " |",
              "|---|---|---|" + "---|" * len(corners_)]
    for index, (row, _, _) in enumerate(judged[corners_[0].name]):
        cells = [f"{value:.4g}{'' if met else ' MISS'}" for _, value, met in [judged[c.name][index] for c in corners_]]
        lines.append(f"| {row.name} | {row.figure.partition('.')[2]} | at most {row.high:g} | " + " | ".join(cells) + " |")
    lines += ["", "| corner | case | Liberty (ps) | reference CLK to Q (ps) | CLK to Q (ps) | push-out |",
              "|---|---|---|---|---|---|"]
    for corner in corners_:
        for result in outcomes[corner.name][1]:
            lines.append(f"| {corner.name} | {result.case.name} | {result.case.value_ns * 1e3:.0f} | "
                         f"{result.reference_ns * 1e3:.0f} | {result.settled_ns * 1e3:.0f} | {result.pushout:.3f} |")
    return "\n".join(lines) + "\n"


def corners_command(args):
    try:
        reset.run_own_corners(args, COMMAND, FIGURES, "constraint", run_corner, summary)
    except reset.ResetError as error:
        raise ConstraintError(str(error)) from None


def main(argv=None):
    args = reset.bench_parser(COMMAND, "tt,ss").parse_args(argv)
    try:
        if args.command == "sample":
            sample_command(args.cell, args.config)
        else:
            corners_command(args)
    except (ConstraintError, CharacteriseError, spice.KitError, spice.SpiceError, bench.BenchError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
