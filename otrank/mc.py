import argparse
import dataclasses
import math
import os
import re
import statistics
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from otrank import bench, cu, spice, study
from otrank.characterise import one_line
from otrank.study import EDGES, Buffer, StudyError

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "build" / "mc"
HV_LIBRARY = "cornerMOShv.lib"
MISMATCH_PARAMETERS = tuple(f"sg13g2_hv_{device}_{name}_mm" for device in ("nmos", "pmos")
                            for name in ("delvto", "factuo", "dw", "dl"))
GENERATOR = "python3 -m otrank.mc"


class MonteCarloError(RuntimeError):
    pass


# CONFIGURATION

@dataclasses.dataclass(frozen=True)
class Settings:
    section: str
    first_seed: int
    samples: int
    spacing_ns: float
    margin_ns: float
    setup_steps: int
    topologies: tuple

    @property
    def seeds(self):
        return tuple(range(self.first_seed, self.first_seed + self.samples))


def settings(path=study.CONFIG):
    path = Path(path)
    where = f"{bench.shown(path)} monte_carlo"
    try:
        table = tomllib.loads(path.read_text()).get("monte_carlo")
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MonteCarloError(f"{bench.shown(path)}: cannot read ({error})") from error
    if not isinstance(table, dict):
        raise MonteCarloError(f"{bench.shown(path)}: no [monte_carlo]")
    try:
        found = Settings(
            section=str(table["section"]),
            first_seed=study._number(table, "first_seed", where, int),
            samples=study._number(table, "samples", where, int),
            spacing_ns=study._number(table, "spacing_ps", where) / 1000,
            margin_ns=study._number(table, "capture_margin_ps", where) / 1000,
            setup_steps=study._number(table, "setup_steps", where, int),
            topologies=tuple(table["topologies"]),
        )
    except KeyError as error:
        raise MonteCarloError(f"{where}: no {error.args[0]}") from None
    except StudyError as error:
        raise MonteCarloError(str(error)) from None
    if not found.topologies or not all(isinstance(name, str) for name in found.topologies) \
            or not isinstance(table["topologies"], list):
        raise MonteCarloError(f"{where}: topologies is not a list of cell names")
    if not found.section.endswith("_mismatch"):
        raise MonteCarloError(f"{where}: section {found.section} is not a mismatch section")
    if found.first_seed < 1 or found.samples < 2 or found.setup_steps < 1:
        raise MonteCarloError(f"{where}: seeds start at 1 or above, and a point needs at least two samples "
                              "and one setup step")
    if found.spacing_ns <= 0 or found.margin_ns < 0:
        raise MonteCarloError(f"{where}: the spacing must be positive and the margin at least zero")
    return found


# SEED
# ngspice keeps the first `.option seed` that it reads and ignores any later one, so this
# line goes ahead of the header that signoff supplies, which carries a seed line of its own.

def seed_option(seed):
    text = str(seed).strip()
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise MonteCarloError(f"seed {seed!r} is not a whole number from 1")
    return f".option seed={int(text)}"


# KIT MISMATCH
# The statistics come from the kit's hv model library alone. A section that lacks any of the
# hv mismatch parameters, gives one as zero, or whose devices never draw on it, fails.

SECTION = r"^\s*\.lib\s+{name}\s*$(.*?)^\s*\.endl\b"
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
LIBRARY_LINE = re.compile(r"^\s*\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def section_text(models, section):
    """The text of one .lib section with its includes read in, from files beside MODELS."""
    models = Path(models)
    if not models.is_file():
        raise MonteCarloError(f"no hv model library {models}")
    found = re.search(SECTION.format(name=re.escape(section)), models.read_text(errors="replace"),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise MonteCarloError(f"{models}: no section {section}")
    parts = [found.group(1)]
    for name in INCLUDE.findall(found.group(1)):
        path = models.parent / name
        if not path.is_file():
            raise MonteCarloError(f"{models}: section {section} includes {name}, which is missing")
        parts.append(path.read_text(errors="replace"))
    return "\n".join(parts)


def check_mismatch(models, section):
    """The hv mismatch parameters of the section, by name, in SI units."""
    text = section_text(models, section)
    defined = {name.lower(): value for name, value in PARAMETER.findall(text)}
    missing = [name for name in MISMATCH_PARAMETERS if name not in defined]
    if missing:
        raise MonteCarloError(f"{models} section {section} defines no {', '.join(missing)}; Monte Carlo takes "
                              "its sigmas from the kit and invents none")
    values = {}
    for name in MISMATCH_PARAMETERS:
        try:
            values[name] = study.spice_number(defined[name])
        except StudyError:
            raise MonteCarloError(f"{models} section {section}: {name} = {defined[name]} is not a number") from None
    zero = [name for name, value in values.items() if not value > 0]
    if zero:
        raise MonteCarloError(f"{models} section {section}: {', '.join(zero)} not above zero, so mismatch "
                              "would not act")
    unused = [name for name in MISMATCH_PARAMETERS
              if not re.search(rf"agauss\([^)]*\b{name}\b", text, re.IGNORECASE)]
    if unused:
        raise MonteCarloError(f"{models} section {section}: no device draws on {', '.join(unused)}")
    return values


def header_library(header):
    """The hv model library and section that a signoff header loads."""
    header = Path(header)
    if not header.is_file():
        raise MonteCarloError(f"no header {header}")
    found = [(Path(path), section) for path, section in LIBRARY_LINE.findall(header.read_text(errors="replace"))
             if Path(path).name == HV_LIBRARY]
    if len(found) != 1:
        raise MonteCarloError(f"{header}: {len(found)} lines load {HV_LIBRARY}, expected one")
    path, section = found[0]
    if not section.lower().endswith("_mismatch"):
        raise MonteCarloError(f"{header}: {HV_LIBRARY} is loaded with {section}, which has no mismatch")
    return path, section


# NOMINAL POINT
# The cell's own minimum D-Q and capture boundary at tt without mismatch, in the study's
# Figure 1 bench on the extracted library cell. Offsets are D ahead of the clock at the ideal
# sources; setup is taken at the pins.

@dataclasses.dataclass(frozen=True)
class Nominal:
    topology: str
    load: str
    cu_farads: float
    clock: Buffer
    minimum_ns: dict         # edge to the offset of the least D-Q
    dq_ps: dict              # edge to the least D-Q
    boundary_ns: dict        # edge to the latest offset that still captures
    setup_ps: dict           # edge to the setup at the pins at that offset


def nominal_path(topology, load, folder=NOMINAL):
    return Path(folder) / topology / f"{load}.toml"


def write_nominal(nominal, path, source):
    lines = [f"# Written by {GENERATOR} nominal from {source}: the nominal point of the Monte Carlo bench.",
             f'topology = "{nominal.topology}"', f'load = "{nominal.load}"',
             f"cu_ff = {nominal.cu_farads * 1e15:.6f}",
             f"clock_nmos_um = {nominal.clock.wn_um:g}", f"clock_pmos_um = {nominal.clock.wp_um:g}"]
    for edge in EDGES:
        lines += [f"minimum_{edge}_ns = {nominal.minimum_ns[edge]:.6f}", f"dq_{edge}_ps = {nominal.dq_ps[edge]:.3f}",
                  f"boundary_{edge}_ns = {nominal.boundary_ns[edge]:.6f}",
                  f"setup_{edge}_ps = {nominal.setup_ps[edge]:.3f}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_nominal(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no nominal point {bench.shown(path)}; make builds it")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MonteCarloError(f"{bench.shown(path)}: cannot read ({error})") from None
    where = bench.shown(path)
    try:
        number = {key: study._number(table, key, where) for key in
                  ["cu_ff", "clock_nmos_um", "clock_pmos_um"]
                  + [f"{kind}_{edge}_{unit}" for edge in EDGES
                     for kind, unit in (("minimum", "ns"), ("dq", "ps"), ("boundary", "ns"), ("setup", "ps"))]}
        topology, load = str(table["topology"]), str(table["load"])
    except KeyError as error:
        raise MonteCarloError(f"{where}: no {error.args[0]}") from None
    except StudyError as error:
        raise MonteCarloError(str(error)) from None
    return Nominal(topology, load, number["cu_ff"] * 1e-15, Buffer(number["clock_nmos_um"], number["clock_pmos_um"]),
                   {edge: number[f"minimum_{edge}_ns"] for edge in EDGES},
                   {edge: number[f"dq_{edge}_ps"] for edge in EDGES},
                   {edge: number[f"boundary_{edge}_ns"] for edge in EDGES},
                   {edge: number[f"setup_{edge}_ps"] for edge in EDGES})


# SEARCHES
# The full search is the study's: the sweep and bisection for the least D-Q, then a bisection
# of the capture boundary between the last capturing and the first missing offset of the sweep.

@dataclasses.dataclass(frozen=True)
class Found:
    minimum: dict            # edge to the Point of least D-Q
    boundary: dict           # edge to the latest capturing Point
    transients: int


def last_capture(points, edge):
    """The last capturing point of a sweep in offset order and the missing point after it."""
    for earlier, later in zip(points, points[1:]):
        if earlier.captured and not later.captured:
            return earlier, later
    raise MonteCarloError(f"D {edge}: the sweep has no capturing offset followed by a missing one")


def full_search(evaluate, config, setup_steps):
    minima = study.search(evaluate, config.offsets, config.bisection_steps)
    brackets = {edge: last_capture(minima[edge].sweep, edge) for edge in EDGES}
    for _ in range(setup_steps):
        middle = {edge: (early.offset_ns + late.offset_ns) / 2 for edge, (early, late) in brackets.items()}
        found = evaluate([middle])
        for edge in EDGES:
            point = found[edge][0]
            early, late = brackets[edge]
            brackets[edge] = (point, late) if point.captured else (early, point)
    return Found({edge: minima[edge].point for edge in EDGES}, {edge: brackets[edge][0] for edge in EDGES},
                 evaluate.transients)


def capture_slot(nominal, margin_ns):
    """D ahead of the nominal capture boundary by the margin, on both edges."""
    return {edge: nominal.boundary_ns[edge] + margin_ns for edge in EDGES}


def quick_slots(nominal, spacing_ns, margin_ns):
    """Three D-Q slots around the nominal minimum, from early to late, and the capture slot."""
    slots = [{edge: nominal.minimum_ns[edge] + shift for edge in EDGES} for shift in (spacing_ns, 0.0, -spacing_ns)]
    return [*slots, capture_slot(nominal, margin_ns)]


def quick_figures(found):
    """D-Q of each edge (least of the first three slots), D-Q of the worse edge and the capture
    failure, from {edge: [Point]} of the quick slots."""
    dq = {}
    for edge in EDGES:
        points = found[edge]
        if len(points) != 4:
            raise MonteCarloError(f"D {edge}: {len(points)} slots, expected four")
        least = min(point.dq_ns for point in points[:3])
        if not math.isfinite(least):
            raise MonteCarloError(f"D {edge}: no capture at any of the three offsets around the nominal minimum")
        dq[edge] = least * 1e3
    failure = int(not all(found[edge][3].captured for edge in EDGES))
    return dq, max(dq.values()), failure


# BENCHES

def bench_for(form, corner, nominal, config, models):
    if nominal.topology != form.subckt:
        raise MonteCarloError(f"nominal point of {nominal.topology} given for {form.subckt}")
    return study.Bench(form, corner, config.loads[nominal.load], nominal.cu_farads, {"CLK": nominal.clock}, config,
                       models="\n".join(models))


def mismatch_models(seed, kit, section):
    return [seed_option(seed), f".lib '{kit.models}' {section}"]


def measure_nominal(topology, load, config, kit, folder, setup_steps):
    """The nominal point of one topology and load, on the extracted library cell at the study's corner."""
    corner = study.corner_of(config.corner)
    extracted = ROOT / "build" / "extracted" / f"{topology}.spice"
    form = study.library_form(extracted, topology)
    cu_farads = cu.measure(corner.name, Path(folder) / "cu", kit).value_f
    buffers, _ = study.size_buffers(form, corner, kit, config, Path(folder) / "buffers")
    bench_ = study.Bench(form, corner, config.loads[load], cu_farads, buffers, config)
    where = f"{topology} {load} nominal"
    with spice.Session(Path(folder) / "search", bench_.text(kit), kit, name="nominal") as session:
        found = full_search(study.Evaluator(session, bench_, where), config, setup_steps)
    return Nominal(topology, load, cu_farads, buffers["CLK"],
                   {edge: found.minimum[edge].offset_ns for edge in EDGES},
                   {edge: found.minimum[edge].dq_ns * 1e3 for edge in EDGES},
                   {edge: found.boundary[edge].offset_ns for edge in EDGES},
                   {edge: found.boundary[edge].setup_ns * 1e3 for edge in EDGES})


def run_quick(form, corner, nominal, config, mc, models, folder, kit):
    """One sample of the CI bench: one ngspice process and one transient."""
    bench_ = bench_for(form, corner, nominal, config, models)
    where = f"{form.subckt} {nominal.load} sample"
    with spice.Session(folder, bench_.text(kit), kit, name="sample") as session:
        found = study.Evaluator(session, bench_, where)(quick_slots(nominal, mc.spacing_ns, mc.margin_ns))
    return quick_figures(found)


@dataclasses.dataclass(frozen=True)
class Sample:
    seed: int
    dq_ps: dict              # edge to the least D-Q
    setup_ps: dict           # edge to the setup at the capture boundary, at the pins
    captured: bool           # both edges captured with D at the nominal boundary plus the margin
    transients: int

    @property
    def worse_dq_ps(self):
        return max(self.dq_ps[edge] for edge in EDGES)


def run_full(topology, load, seed, config, mc, nominal, kit, folder):
    """One sample of make mc: the full searches and the capture test in one ngspice session."""
    corner = study.corner_of(config.corner)
    form = study.library_form(ROOT / "build" / "extracted" / f"{topology}.spice", topology)
    bench_ = bench_for(form, corner, nominal, config, mismatch_models(seed, kit, mc.section))
    where = f"{topology} {load} seed {seed}"
    try:
        with spice.Session(folder, bench_.text(kit), kit, name="sample") as session:
            evaluate = study.Evaluator(session, bench_, where)
            found = full_search(evaluate, config, mc.setup_steps)
            capture = evaluate([capture_slot(nominal, mc.margin_ns)])
    except (spice.SpiceError, StudyError) as error:
        raise MonteCarloError(f"{where}: {one_line(error)}") from error
    return Sample(seed, {edge: found.minimum[edge].dq_ns * 1e3 for edge in EDGES},
                  {edge: found.boundary[edge].setup_ns * 1e3 for edge in EDGES},
                  all(capture[edge][0].captured for edge in EDGES), evaluate.transients)


# STATISTICS

@dataclasses.dataclass(frozen=True)
class Statistics:
    samples: int
    dq_mean_ps: float
    dq_sigma_ps: float
    shift_mean_ps: dict      # edge to the mean setup shift against the nominal cell
    shift_sigma_ps: dict
    capture_failures: int


def point_statistics(samples, nominal):
    """Figures of one topology and load. D-Q is the worse data edge of each sample; a point
    whose samples all give the same D-Q stops the run, because then one seed served them all."""
    where = f"{nominal.topology} at {nominal.load}"
    if len(samples) < 2:
        raise MonteCarloError(f"{where}: {len(samples)} samples, a sigma needs two")
    for sample in samples:
        figures = [*(sample.dq_ps.get(edge) for edge in EDGES), *(sample.setup_ps.get(edge) for edge in EDGES)]
        if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in figures):
            raise MonteCarloError(f"{where}: seed {sample.seed} has no finite D-Q or setup for both edges")
    delays = [sample.worse_dq_ps for sample in samples]
    if len(set(delays)) == 1:
        raise MonteCarloError(f"{where}: zero variance, all {len(samples)} samples give D-Q {delays[0]:.3f} ps, "
                              "so the seeds did not reach the devices")
    shifts = {edge: [sample.setup_ps[edge] - nominal.setup_ps[edge] for sample in samples] for edge in EDGES}
    return Statistics(len(samples), statistics.fmean(delays), statistics.stdev(delays),
                      {edge: statistics.fmean(values) for edge, values in shifts.items()},
                      {edge: statistics.stdev(values) for edge, values in shifts.items()},
                      sum(not sample.captured for sample in samples))


# REPORT

CSV_COLUMNS = ("topology", "load", "seed", "dq_rise_ps", "dq_fall_ps", "dq_ps", "setup_rise_ps", "setup_fall_ps",
               "captured", "transients")


def sample_row(topology, load, sample):
    values = {"topology": topology, "load": load, "seed": sample.seed, "dq_ps": f"{sample.worse_dq_ps:.2f}",
              "captured": int(sample.captured), "transients": sample.transients}
    for edge in EDGES:
        values[f"dq_{edge}_ps"] = f"{sample.dq_ps[edge]:.2f}"
        values[f"setup_{edge}_ps"] = f"{sample.setup_ps[edge]:.2f}"
    return ",".join(str(values[column]) for column in CSV_COLUMNS)


def summary(run_id, mc, section_values, nominals, results):
    lines = [f"# Monte Carlo run {run_id}", "", f"Written by make mc ({GENERATOR} run).", "",
             f"Library cells extracted by signoff, study bench of Figure 1 at tt, kit section {mc.section}, "
             f"seeds {mc.seeds[0]} to {mc.seeds[-1]} ({len(mc.seeds)} per point). D-Q is the least D-Q of the "
             "worse data edge of each sample. The setup shift is the capture boundary at the pins against the "
             f"nominal cell's. A capture failure is a sample that misses D at the nominal boundary plus "
             f"{mc.margin_ns * 1e3:g} ps on either edge.", "",
             "| hv mismatch parameter | value |", "|---|---|"]
    lines += [f"| {name} | {value:g} |" for name, value in section_values.items()]
    lines += ["", "| cell | load | samples | nominal D-Q (ps) | D-Q mean (ps) | D-Q sigma (ps) | "
              "setup shift, D rise (ps) | setup shift, D fall (ps) | capture failures |",
              "|---|---|---|---|---|---|---|---|---|"]
    for (topology, load), figures in results.items():
        nominal = nominals[(topology, load)]
        shifts = [f"{figures.shift_mean_ps[edge]:+.2f} ± {figures.shift_sigma_ps[edge]:.2f}" for edge in EDGES]
        lines.append(f"| {topology} | {load} | {figures.samples} | {max(nominal.dq_ps.values()):.1f} | "
                     f"{figures.dq_mean_ps:.1f} | {figures.dq_sigma_ps:.2f} | {shifts[0]} | {shifts[1]} | "
                     f"{figures.capture_failures} |")
    return "\n".join(lines) + "\n"


# COMMANDS

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MonteCarloError(f"{name} is not set; signoff sets it for each sample")
    return value


def sample_command(topology, load):
    """The signoff bench: one sample at the corner and seed that signoff gives, printed as figures."""
    config, mc = study.load_config(), settings()
    header = Path(environment("SIGNOFF_HEADER"))
    library, section = header_library(header)
    check_mismatch(library, section)
    name = environment("SIGNOFF_CORNER")
    if name != config.corner:
        raise MonteCarloError(f"the nominal point is at {config.corner}, signoff asks for {name}")
    try:
        corner = study.Corner(name, environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_VDD")),
                              float(environment("SIGNOFF_TEMP")))
    except ValueError as error:
        raise MonteCarloError(f"corner of signoff not readable: {error}") from None
    nominal = read_nominal(nominal_path(topology, load))
    form = study.library_form(environment("SIGNOFF_NETLIST"), topology)
    models = [seed_option(environment("SIGNOFF_SEED")), f".include '{header}'"]
    kit = spice.kit_paths()
    dq, worse, failure = run_quick(form, corner, nominal, config, mc, models, Path(environment("SIGNOFF_DIR")) / "sample",
                                   kit)
    for edge in EDGES:
        print(f"dq_{edge}_ps = {dq[edge]:.3f}")
    print(f"dq_ps = {worse:.3f}")
    print(f"capture_failures = {failure}")


def nominal_command(topology, load, output):
    config, mc = study.load_config(), settings()
    if topology not in config.topologies or load not in config.loads:
        raise MonteCarloError(f"{topology} at {load} is not in {bench.shown(config.path)}")
    kit = spice.kit_paths()
    spice.check_kit(kit)
    folder = Path(output).with_suffix("")
    nominal = measure_nominal(topology, load, config, kit, folder.parent / f"{folder.name}_work", mc.setup_steps)
    write_nominal(nominal, output, f"build/extracted/{topology}.spice")
    print(f"{topology} {load}: D-Q {nominal.dq_ps['rise']:.1f} / {nominal.dq_ps['fall']:.1f} ps, setup "
          f"{nominal.setup_ps['rise']:.1f} / {nominal.setup_ps['fall']:.1f} ps, wrote {bench.shown(output)}")


def run_command(args):
    started = time.monotonic()
    config, mc = study.load_config(), settings()
    topologies = [args.topology] if args.topology else list(mc.topologies)
    loads = [args.load] if args.load else list(config.loads)
    unknown = [name for name in topologies if name not in config.topologies] + \
        [name for name in loads if name not in config.loads]
    if unknown:
        raise MonteCarloError(f"not in {bench.shown(config.path)}: {', '.join(unknown)}")
    seeds = mc.seeds[:args.samples] if args.samples else mc.seeds
    kit = spice.kit_paths()
    spice.check_kit(kit)
    section_values = check_mismatch(kit.models, mc.section)
    points = [(topology, load) for topology in topologies for load in loads]
    nominals = {point: read_nominal(nominal_path(*point)) for point in points}

    run_id = f"mc_{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}_{bench.commit()}"
    work = args.work / run_id
    with ThreadPoolExecutor(max_workers=max(args.workers, 1)) as pool:
        futures = {(point, seed): pool.submit(run_full, *point, seed, config, mc, nominals[point], kit,
                                              work / point[0] / point[1] / f"seed_{seed}")
                   for point in points for seed in seeds}
        samples = {point: [futures[(point, seed)].result() for seed in seeds] for point in points}
    results = {point: point_statistics(samples[point], nominals[point]) for point in points}

    text = summary(run_id, dataclasses.replace(mc, samples=len(seeds)), section_values, nominals, results)
    report = args.runs / run_id
    report.mkdir(parents=True, exist_ok=True)
    (report / "summary.md").write_text(text)
    rows = [sample_row(*point, sample) for point in points for sample in samples[point]]
    (report / "results.csv").write_text("\n".join([f"# Written by make mc ({GENERATOR} run), run {run_id}.",
                                                    ",".join(CSV_COLUMNS), *rows]) + "\n")
    configuration = [f"# Written by make mc ({GENERATOR} run): the study configuration as read, then the run.", "",
                     config.path.read_text().rstrip(), "", "# RUN", "[run]", f'id = "{run_id}"',
                     "points = [" + ", ".join(f'"{topology} {load}"' for topology, load in points) + "]",
                     f"seeds = [{seeds[0]}, {seeds[-1]}]"]
    for (topology, load), nominal in nominals.items():
        configuration += ["", "[[nominal]]", f'cell = "{topology}"', f'load = "{load}"',
                          f'path = "{bench.shown(nominal_path(topology, load))}"']
        configuration += [f"{kind}_{edge}_{unit} = {getattr(nominal, f'{kind}_{unit}')[edge]:.6g}" for edge in EDGES
                          for kind, unit in (("minimum", "ns"), ("dq", "ps"), ("boundary", "ns"), ("setup", "ps"))]
    (report / "config.toml").write_text("\n".join(configuration) + "\n")
    print(text)
    print(f"wrote {bench.shown(report)} in {time.monotonic() - started:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    commands = parser.add_subparsers(dest="command", required=True)
    sample = commands.add_parser("sample", help="one sample for signoff, from its SIGNOFF_ variables")
    sample.add_argument("topology")
    sample.add_argument("load")
    nominal = commands.add_parser("nominal", help="the nominal point of one topology and load")
    nominal.add_argument("topology")
    nominal.add_argument("load")
    nominal.add_argument("-o", "--output", type=Path)
    run = commands.add_parser("run", help="the full Monte Carlo set")
    run.add_argument("--topology")
    run.add_argument("--load")
    run.add_argument("--samples", type=int, help="the first N seeds of the configuration")
    run.add_argument("--runs", type=Path, default=ROOT / "runs")
    run.add_argument("--work", type=Path, default=ROOT / "build" / "mc_runs")
    run.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        if args.command == "sample":
            sample_command(args.topology, args.load)
        elif args.command == "nominal":
            nominal_command(args.topology, args.load, args.output or nominal_path(args.topology, args.load))
        else:
            if args.samples is not None and args.samples < 2:
                raise MonteCarloError(f"--samples {args.samples}: a sigma needs two")
            run_command(args)
    except (MonteCarloError, StudyError, cu.CuError, spice.KitError, spice.SpiceError, bench.BenchError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
