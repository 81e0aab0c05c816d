import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from otrank import bench, spice, template

ROOT = Path(__file__).resolve().parent.parent

# C_u is the input capacitance of the unit inverter of the template, loaded by one more
# unit inverter whose output is open. An ideal source ramps the input from 0 to vdd and
# back. The charge that the source delivers over each edge, divided by vdd, gives that
# edge's value, and C_u is the mean of the two.
RAMP_S = 0.2e-9 / 0.6                 # 0.2 ns from 20 to 80 %
RISE_AT_S = 1e-9
FALL_AT_S = 5e-9
STOP_S = 9e-9
STEP_S = 2e-12
# Each window opens 0.5 ns before its edge and closes more than 3 ns after its ramp ends.
WINDOWS_S = {"qrise": (0.5e-9, 4.5e-9), "qfall": (4.5e-9, 9e-9)}

# PLAUSIBLE RANGE OF EACH EDGE
LEAST_F = 0.1e-15
MOST_F = 100e-15

WINDOW = re.compile(r"^\s*\S+\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("otrank", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


class CuError(RuntimeError):
    pass


@dataclass(frozen=True)
class Capacitance:
    corner: str
    rise_f: float
    fall_f: float
    value_f: float

    def __str__(self):
        return (f"{self.corner} C_u = {self.value_f * 1e15:.3f} fF "
                f"(rise {self.rise_f * 1e15:.2f}, fall {self.fall_f * 1e15:.2f})")


def _one_line(error):
    text = "; ".join(line.strip() for line in str(error).splitlines() if line.strip())
    return text.replace(":; ", ": ")


# DECK

def locked(corner):
    """Process, vdd and temperature of a corner of the locked limits."""
    try:
        known = bench.corners()
    except bench.BenchError as error:
        raise CuError(f"{corner}: {_one_line(error)}") from error
    if corner not in known:
        raise CuError(f"corner {corner!r} is not in {bench.shown(bench.LIMITS)}, "
                      f"which has {', '.join(known)}")
    return known[corner]


def deck(corner, process, vdd, temp, kit):
    try:
        unit = template.load().unit_inverter
        models = spice.corner_lib(process, kit)
    except ValueError as error:
        raise CuError(f"{corner}: {_one_line(error)}") from error

    times = {
        "rise_at": RISE_AT_S, "rise_end": RISE_AT_S + RAMP_S,
        "fall_at": FALL_AT_S, "fall_end": FALL_AT_S + RAMP_S,
        "step": STEP_S, "stop": STOP_S,
        "rise_from": WINDOWS_S["qrise"][0], "rise_to": WINDOWS_S["qrise"][1],
        "fall_from": WINDOWS_S["qfall"][0], "fall_to": WINDOWS_S["qfall"][1],
    }
    return TEMPLATES.get_template("cu.sp.j2").render(
        corner=corner, models=models, temp=f"{temp:g}", vdd=f"{vdd:g}",
        **{name: f"{value:.6g}" for name, value in unit.items()},
        **{name: f"{value:.6g}" for name, value in times.items()},
    )


# LOG

def parse(log, corner, vdd, source="log"):
    try:
        spice.check_log(log, source)
    except spice.SpiceError as error:
        raise CuError(f"{corner}: {_one_line(error)}") from error

    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        name = line.split("=", 1)[0].strip()
        if name in WINDOWS_S and name not in found:
            found[name] = (number, line)

    charges = {}
    for name, (start, end) in WINDOWS_S.items():
        if name not in found:
            raise CuError(f"{corner}: no measure {name} in {source}")
        number, line = found[name]
        unparsed = CuError(f"{corner}: {source} line {number}: unparsed measure line: {line.strip()}")
        window = WINDOW.match(line)
        if not window:
            raise unparsed
        try:
            charge, ran_from, ran_to = (float(text) for text in window.groups())
        except ValueError:
            raise unparsed from None

        # ngspice clamps a window that ends past the run and prints 0 for one that starts
        # past it, so the window that was integrated is checked here.
        if not (math.isclose(ran_from, start, rel_tol=1e-5) and math.isclose(ran_to, end, rel_tol=1e-5)):
            raise CuError(f"{corner}: measure {name} integrated from {ran_from:g} s to {ran_to:g} s, "
                          f"not over its window {start:g} s to {end:g} s")
        charges[name] = charge

    # The source delivers charge on the rising edge and takes it back on the falling edge.
    # Subtract from 0.0 rather than negate, so that a zero charge is not reported as -0.
    rise = _edge(corner, "rising", 0.0 - charges["qrise"], vdd)
    fall = _edge(corner, "falling", charges["qfall"], vdd)
    return Capacitance(corner, rise, fall, (rise + fall) / 2)


def _edge(corner, edge, charge, vdd):
    if charge <= 0:
        raise CuError(f"{corner}: {edge} edge charge {charge:.4g} C is not positive")
    capacitance = charge / vdd
    if not LEAST_F <= capacitance <= MOST_F:
        raise CuError(f"{corner}: {edge} edge gives {capacitance * 1e15:.4g} fF, "
                      f"outside {LEAST_F * 1e15:g} fF to {MOST_F * 1e15:g} fF")
    return capacitance


# RUN

def run(corner, vdd, text, folder, kit):
    name = f"cu_{corner}"
    try:
        result = spice.run_deck(folder, text, kit, name=name)
    except spice.SpiceError as error:
        raise CuError(f"{corner}: {_one_line(error)}") from error
    return parse(result.log, corner, vdd, source=str(Path(folder) / f"{name}.log"))


def measure(corner, folder, kit=None):
    process, vdd, temp = locked(corner)
    kit = kit or spice.kit_paths()
    spice.check_kit(kit)
    return run(corner, vdd, deck(corner, process, vdd, temp, kit), folder, kit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m otrank.cu")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "cu")
    args = parser.parse_args(argv)
    try:
        for corner in args.corners.split(","):
            print(measure(corner, args.folder / corner))
    except (CuError, spice.KitError) as error:
        print(f"otrank.cu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
