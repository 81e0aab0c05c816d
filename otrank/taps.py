import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

EPSILON = 1e-9


class TapError(ValueError):
    pass


# OPENROAD TAPCELL
# The arithmetic of OpenROAD's `tapcell -distance d -endcap_master`: an endcap at both ends of
# every row, and taps on a pitch of whole tap widths up to d in the first and last rows and up
# to 2 d in the rows between. Those start half a pitch in when unflipped and a whole pitch in
# when flipped, so that neighbouring rows form a checkerboard.

def tap_pitch(tap_width_um, distance_um, edge):
    multiple = 1 if edge else 2
    pitch = tap_width_um * math.floor(multiple * distance_um / tap_width_um + EPSILON)
    if pitch <= 0:
        raise TapError(f"tapcell distance {distance_um} um is less than the tap width {tap_width_um} um")
    return pitch


def tap_positions(row_width_um, tap_width_um, site_um, distance_um, edge, flipped):
    """Left edges of the endcaps and taps of one row, from its start, in increasing x."""
    if row_width_um < 2 * tap_width_um - EPSILON:
        raise TapError(f"row of {row_width_um} um holds no two endcaps of {tap_width_um} um")
    pitch = tap_pitch(tap_width_um, distance_um, edge)
    placed = [0.0, round(row_width_um - tap_width_um, 6)]

    def overlaps(x, left):
        return x < left + tap_width_um - EPSILON and left < x + tap_width_um - EPSILON

    x = pitch if flipped and not edge else pitch / (1 if edge else 2)
    while x < row_width_um - EPSILON:
        x = round(site_um * math.floor(x / site_um + EPSILON), 6)
        blocker = next((left for left in sorted(placed) if overlaps(x, left)), None)
        if blocker is None:
            location = x
        elif x < blocker - EPSILON:
            location = round(blocker - tap_width_um, 6)
        elif x > blocker + EPSILON:
            location = round(blocker + tap_width_um, 6)
        else:
            location = None
        if location is not None and location + tap_width_um <= row_width_um + EPSILON \
                and not any(overlaps(location, left) for left in placed):
            placed.append(location)
            x = location
        x += pitch
    return sorted(placed)


def tie_spans(positions, tie_um, tap_width_um, mirrored=()):
    """Tie spans of taps at the given left edges; a tap in mirrored (FN or S) has its ties
    mirrored about its own centre."""
    low, high = tie_um
    return [(x + tap_width_um - high, x + tap_width_um - low) if x in mirrored else (x + low, x + high)
            for x in positions]


def largest_distance(row_width_um, spans):
    """Largest distance from any point of the row to its nearest tie, with ties as x spans."""
    if not spans:
        raise TapError("a row with no tie")
    spans = sorted(spans)
    largest = max(spans[0][0], row_width_um - max(high for _, high in spans))
    reach = spans[0][1]
    for low, high in spans[1:]:
        if low > reach:
            largest = max(largest, (low - reach) / 2)
        reach = max(reach, high)
    return max(largest, 0.0)


@dataclass(frozen=True)
class Row:
    name: str
    x_um: float
    y_um: float
    sites: int
    flipped: bool


def row_distance(row, positions, template, mirrored=()):
    width = row.sites * template.site_width_um
    tap_width = template.tap_sites * template.site_width_um
    return largest_distance(width, tie_spans(positions, template.tap_tie_um, tap_width, mirrored))


def worst_case(template):
    """The bound over every row width: ties in a row never lie further apart than the pitch of
    the rows between the first and the last."""
    tap_width = template.tap_sites * template.site_width_um
    pitch = max(tap_pitch(tap_width, template.tapcell_distance_um, edge) for edge in (True, False))
    low, high = template.tap_tie_um
    return (pitch - (high - low)) / 2


# ROUTED BLOCK
# The check reads the rows and the tap instances of a DEF and measures every row as placed.

ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;",
                 re.MULTILINE)
UNITS = re.compile(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", re.MULTILINE)
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)([^;]*);", re.MULTILINE)
PLACEMENT = re.compile(r"\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


def read_def(path, template, tap_cell):
    """Rows of the template's site, each with the left edges of its taps from the row start."""
    path = Path(path)
    if not path.is_file():
        raise TapError(f"no DEF {path}")
    text = path.read_text(errors="replace")
    units = UNITS.search(text)
    if not units:
        raise TapError(f"{path}: no UNITS DISTANCE MICRONS line")
    scale = int(units.group(1))
    row_lines = [line for line in text.splitlines() if re.match(r"^\s*ROW\s", line)]
    rows = []
    for match in ROW.finditer(text):
        name, site, x, y, orient, count, step = match.groups()
        if site != template.site_name:
            raise TapError(f"{path}: row {name} is on site {site}, not {template.site_name}")
        if abs(int(step) / scale - template.site_width_um) > EPSILON:
            raise TapError(f"{path}: row {name} steps {int(step) / scale} um, not one site")
        if orient not in ("N", "FS"):
            raise TapError(f"{path}: row {name} has orientation {orient}, expected N or FS")
        rows.append(Row(name, int(x) / scale, int(y) / scale, int(count), orient == "FS"))
    if len(rows) != len(row_lines):
        raise TapError(f"{path}: {len(row_lines) - len(rows)} ROW lines could not be read")
    if not rows:
        raise TapError(f"{path}: no rows")

    start, end = re.search(r"^\s*COMPONENTS\s+\d+\s*;", text, re.MULTILINE), text.find("END COMPONENTS")
    if not start or end < start.end():
        raise TapError(f"{path}: no COMPONENTS section")
    components = text[start.end():end]
    taps = {row.name: [] for row in rows}
    mirrored = {row.name: [] for row in rows}
    tap_width = template.tap_sites * template.site_width_um
    for name, master, rest in COMPONENT.findall(components):
        if master != tap_cell:
            continue
        placement = PLACEMENT.search(rest)
        if not placement:
            raise TapError(f"{path}: tap {name} is not placed")
        x, y = int(placement.group(1)) / scale, int(placement.group(2)) / scale

        # Tap wholly inside a row
        row = next((row for row in rows if abs(row.y_um - y) < EPSILON
                    and row.x_um - EPSILON <= x
                    and x + tap_width <= row.x_um + row.sites * template.site_width_um + EPSILON), None)
        if row is None:
            raise TapError(f"{path}: tap {name} at ({x}, {y}) lies in no row")
        taps[row.name].append(round(x - row.x_um, 6))
        if placement.group(3) in ("FN", "S"):
            mirrored[row.name].append(round(x - row.x_um, 6))
    return [(row, sorted(taps[row.name]), mirrored[row.name]) for row in rows]


def check_def(path, template, tap_cell="ot_hv_tap"):
    """Largest distance of each row, and the rows over the latch-up distance."""
    measured = [(row, row_distance(row, positions, template, mirrored))
                for row, positions, mirrored in read_def(path, template, tap_cell)]
    over = [(row, distance) for row, distance in measured if distance > template.latchup_um + EPSILON]
    return measured, over


def main(argv=None):
    from otrank import template as row_template

    parser = argparse.ArgumentParser(prog="python3 -m otrank.taps")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("--tap", default="ot_hv_tap")
    args = parser.parse_args(argv)
    try:
        template = row_template.load()
        measured, over = check_def(args.def_file, template, args.tap)
    except (TapError, row_template.TemplateError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    for row, distance in measured:
        print(f"{row.name}: largest distance to a tie {distance:.2f} um")
    if over:
        for row, distance in over:
            print(f"{parser.prog}: row {row.name} reaches {distance:.2f} um from a tie, "
                  f"over the latch-up distance of {template.latchup_um} um", file=sys.stderr)
        return 1
    print(f"every row within {template.latchup_um} um of a tie (worst {max(d for _, d in measured):.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
