import argparse
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from otrank import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "otrank.limits.toml"
SETTLED = 0.10                   # share of the supply within which an output counts as a rail

# Q after each step of the function deck; Q_N must be the other rail
EXPECTED_Q = {
    "reset_clk_low": 0,
    "reset_through_rise": 0,
    "release_clk_high": 0,
    "capture_one": 1,
    "hold_falling_edge": 1,
    "capture_zero": 0,
    "hold_slow_fall": 0,
    "capture_after_slow_fall": 1,
    "reset_clk_low_from_one": 0,
    "capture_after_release": 1,
    "reset_clk_high": 0,
    "release_clk_high_from_one": 0,
    "capture_last": 1,
}
DELAYS = ("clk_q_rise", "clk_q_fall", "clk_qn_fall", "clk_qn_rise", "reset_q_fall")


class BenchError(RuntimeError):
    pass


def corners(path=LIMITS):
    """The corners of the locked limits, as {name: (process, vdd, temp)}."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from error
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: corner without process, vdd and temp: {corner}") from error
    if not found:
        raise BenchError(f"{path}: no [[corner]]")
    return found


def deck(cell, corner, netlist, body, kit, limits=LIMITS):
    known = corners(limits)
    if corner not in known:
        raise BenchError(f"{cell}: no corner {corner} in {limits}, only {', '.join(known)}")
    process, vdd, temp = known[corner]
    for path in (netlist, body):
        if not Path(path).is_file():
            raise BenchError(f"{cell} {corner}: no file {path}")
    return "\n".join([
        f"* {cell} function on {Path(netlist).name} at {corner}",
        spice.corner_lib(process, kit),
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".include '{Path(netlist).resolve()}'",
        f".include '{Path(body).resolve()}'",
        ".end",
        "",
    ])


def judge(values, vdd, where="bench"):
    """One row per step (name, expected Q, Q, Q_N, passed) and the delays in ps. Missing,
    extra and unreadable measures fail."""
    expected = {f"q_{name}" for name in EXPECTED_Q} | {f"qn_{name}" for name in EXPECTED_Q} | set(DELAYS)
    missing = sorted(expected - values.keys())
    extra = sorted(values.keys() - expected)
    if missing or extra:
        raise BenchError(f"{where}: measures missing: {', '.join(missing) or 'none'}; "
                         f"not expected: {', '.join(extra) or 'none'}")
    bad = sorted(name for name, value in values.items() if not math.isfinite(value))
    if bad:
        raise BenchError(f"{where}: measures without a value: {', '.join(bad)}")

    rows = []
    for name, q_expected in EXPECTED_Q.items():
        q, q_n = values[f"q_{name}"], values[f"qn_{name}"]
        passed = _at_rail(q, q_expected, vdd) and _at_rail(q_n, 1 - q_expected, vdd)
        rows.append((name, q_expected, q, q_n, passed))
    delays = {name: values[name] * 1e12 for name in DELAYS}
    negative = sorted(name for name, delay in delays.items() if delay <= 0)
    if negative:
        raise BenchError(f"{where}: delays not positive: {', '.join(negative)}")
    return rows, delays


def _at_rail(voltage, level, vdd):
    target = vdd * level
    return abs(voltage - target) <= SETTLED * vdd


def run(cell, corner, netlist, body, folder, kit=None):
    kit = kit or spice.kit_paths()
    text = deck(cell, corner, netlist, body, kit)
    _, vdd, _ = corners()[corner]
    try:
        result = spice.run_deck(folder, text, kit, name=f"{cell}_{corner}")
    except spice.SpiceError as error:
        raise BenchError(f"{cell} {corner}: {error}") from error
    return judge(result.values, vdd, f"{cell} {corner}")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"git rev-parse failed: {result.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("-dirty" if dirty else "")


def summary(cell, netlist, results):
    lines = [f"# {cell} function bench", "", f"Netlist: {netlist}. Load 24 fF on Q and on Q_N.", ""]
    lines += ["| step | Q expected | " + " | ".join(f"Q, Q_N at {corner} (V)" for corner in results) + " |",
              "|---|---|" + "---|" * len(results)]
    names = [row[0] for row in next(iter(results.values()))[0]]
    for index, name in enumerate(names):
        cells = []
        for rows, _ in results.values():
            _, _, q, q_n, passed = rows[index]
            cells.append(f"{q:.2f}, {q_n:.2f}{'' if passed else ' FAIL'}")
        lines.append(f"| {name} | {EXPECTED_Q[name]} | " + " | ".join(cells) + " |")
    lines += ["", "| delay (ps) | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
    for name in DELAYS:
        lines.append(f"| {name} | " + " | ".join(f"{delays[name]:.0f}" for _, delays in results.values()) + " |")
    return "\n".join(lines) + "\n"


def shown(path):
    """A path inside the project relative to its root, so that reports name no machine."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def configuration(cell, netlist, body, names):
    known = corners()
    lines = [f'cell = "{cell}"', f'netlist = "{shown(netlist)}"', f'deck = "{shown(body)}"',
             f'limits = "{shown(LIMITS)}"', f"settled = {SETTLED}"]
    for name in names:
        process, vdd, temp = known[name]
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:g}",
                  f"temp = {temp:g}"]
    return "\n".join(lines) + "\n"


def table(results):
    lines = ["corner,item,expected,q_v,q_n_v,passed"]
    for corner, (rows, delays) in results.items():
        for name, expected, q, q_n, passed in rows:
            lines.append(f"{corner},{name},{expected},{q:.4f},{q_n:.4f},{int(passed)}")
        for name, delay in delays.items():
            lines.append(f"{corner},{name}_ps,,{delay:.1f},,")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m otrank.bench")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice from signoff extract")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs", help="folder for the run report")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice")
    body = ROOT / "benches" / f"{args.cell}_function.sp"
    names = args.corners.split(",")
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    try:
        run_id = f"bench_{args.cell}_{stamp}_{commit()}"
        folder = ROOT / "build" / "bench" / run_id
        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            futures = {name: pool.submit(run, args.cell, name, netlist, body, folder / name) for name in names}
            results = {name: future.result() for name, future in futures.items()}
    except (BenchError, spice.KitError) as error:
        print(f"otrank.bench: {error}", file=sys.stderr)
        return 1

    text = summary(args.cell, shown(netlist), results)
    print(text)
    report = args.runs / run_id
    report.mkdir(parents=True, exist_ok=True)
    (report / "summary.md").write_text(f"Run {run_id}.\n\n" + text)
    (report / "results.csv").write_text(table(results))
    (report / "config.toml").write_text(configuration(args.cell, netlist, body, names))
    failed = [f"{name} at {corner}" for corner, (rows, _) in results.items() for name, *_, passed in rows if not passed]
    if failed:
        print(f"otrank.bench: {args.cell}: failed {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
