import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from otrank import template as row_template

ROOT = row_template.ROOT
COMMAND = "python3 -m otrank.lef"
DBU_UM = 0.001

OUTLINE = (189, 4)
METALS = (  # name, drawing, label
    ("Metal1", (8, 0), (8, 25)),
    ("Metal2", (10, 0), (10, 25)),
)
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER"}


class LefError(ValueError):
    pass


@dataclass
class Port:
    name: str
    direction: str


# NETLIST

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _input(path, what):
    if not path.exists():
        raise LefError(f"{what} not found: {path}")
    if not path.is_file():
        raise LefError(f"{path}: {what} is not a file")
    if path.stat().st_size == 0:
        raise LefError(f"{path}: {what} is empty")


def _keyword(line):
    words = line.split()
    return words[0].lower() if words else ""


def read_ports(netlist_path, cell):
    path = Path(netlist_path)
    _input(path, "netlist")
    try:
        lines = _logical_lines(path.read_text(encoding="utf-8"))
    except UnicodeDecodeError as error:
        raise LefError(f"{path}: netlist is not UTF-8 text (byte {error.start} is "
                       f"0x{error.object[error.start]:02x})") from error
    except OSError as error:
        raise LefError(f"{path}: cannot read netlist ({error.strerror})") from error

    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        raise LefError(f"{path}: no .subckt {cell}")
    names = lines[start].split()[2:]
    if not names:
        raise LefError(f"{path}: .subckt {cell} has no ports")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LefError(f"{path}: .subckt {cell} repeats port {', '.join(repeated)}")

    # cell body up to its own .ends
    body = []
    for line in lines[start + 1:]:
        if _keyword(line) == ".ends":
            break
        if _keyword(line) == ".subckt":
            raise LefError(f"{path}: .subckt {cell} has no .ends before the next .subckt")
        body.append(line)
    else:
        raise LefError(f"{path}: .subckt {cell} has no .ends")

    kinds = {}
    for line in body:
        if not line.upper().startswith("*.PININFO"):
            continue
        for item in line.split()[1:]:
            match = re.fullmatch(r"([^:\s]+):([IOB])", item)
            if not match:
                raise LefError(f"{path}: cannot read PININFO entry {item!r}")
            name, kind = match.groups()
            if kinds.setdefault(name, kind) != kind:
                raise LefError(f"{path}: PININFO gives port {name} both {kinds[name]} and {kind}")
    if not kinds:
        raise LefError(f"{path}: .subckt {cell} has no *.PININFO line")

    unknown = sorted(set(kinds) - set(names))
    if unknown:
        raise LefError(f"{path}: PININFO names what is not a port of {cell}: {', '.join(unknown)}")
    missing = [name for name in names if name not in kinds]
    if missing:
        raise LefError(f"{path}: no PININFO direction for {', '.join(missing)}")
    for supply in SUPPLIES:
        if supply not in names:
            raise LefError(f"{path}: {cell} has no {supply} port")
    return [Port(name, DIRECTIONS[kinds[name]]) for name in names]


# LAYOUT

def _load_cell(gds_path, cell):
    path = Path(gds_path)
    _input(path, "GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from error
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{path}: database unit is {layout.dbu} um, expected {DBU_UM}")
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{path}: no cell named {cell}")
    return layout, top


def _outline(layout, top, template):
    index = layout.find_layer(*OUTLINE)
    shapes = list(top.shapes(index).each()) if index is not None else []
    if len(shapes) != 1:
        raise LefError(f"{top.name}: the outline on {OUTLINE[0]}/{OUTLINE[1]} must be exactly one "
                       f"rectangle, found {len(shapes)} shape(s)")
    (shape,) = shapes
    if not shape.is_box():
        raise LefError(f"{top.name}: the outline on {OUTLINE[0]}/{OUTLINE[1]} is not a rectangle")
    box = shape.box
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{top.name}: outline starts at ({_um(box.left)}, {_um(box.bottom)}), not at (0, 0)")

    height = _dbu(template.row_height_um)
    if box.height() != height:
        raise LefError(f"{top.name}: outline height {_um(box.height())} um is not the row height "
                       f"{_um(height)} um")
    site = _dbu(template.site_width_um)
    if box.width() <= 0 or box.width() % site:
        raise LefError(f"{top.name}: width {_um(box.width())} um is not a whole number of "
                       f"{_um(site)} um sites")
    return box


def _labels(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    labels = []
    for shape in top.shapes(index).each():
        if shape.is_text():
            text = shape.text
            labels.append((text.string, text.trans.disp.x, text.trans.disp.y))
    return labels


def _rectangles(region, what):
    if not region.non_rectilinear().is_empty():
        raise LefError(f"{what} has metal that is not rectilinear")

    # A rectilinear polygon splits into horizontal trapezoids that are all rectangles
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def extract(gds_path, cell, ports, template):
    layout, top = _load_cell(gds_path, cell)
    box = _outline(layout, top, template)
    names = {port.name for port in ports}

    pins = {port.name: {} for port in ports}
    obstructions = {}
    labelled = set()
    for metal, drawing, label_layer in METALS:
        index = layout.find_layer(*drawing)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        polygons = list(region.merged().each())
        owners = [set() for _ in polygons]

        for name, x, y in _labels(layout, top, label_layer):
            if name not in names:
                raise LefError(f"{cell}: label {name} on {metal} names no port of the netlist")
            point = db.Point(x, y)
            hits = [number for number, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise LefError(f"{cell}: label {name} at ({_um(x)}, {_um(y)}) is not on {metal}")
            for number in hits:
                owners[number].add(name)
            labelled.add(name)

        free = db.Region()
        taken = {}
        for polygon, owner in zip(polygons, owners):
            if len(owner) > 1:
                raise LefError(f"{cell}: labels {' and '.join(sorted(owner))} sit on one {metal} "
                               f"polygon, a short")
            if owner:
                taken.setdefault(owner.pop(), db.Region()).insert(polygon)
            else:
                free.insert(polygon)
        for name, piece in taken.items():
            pins[name][metal] = _rectangles(piece, f"{cell} pin {name}")
        if not free.is_empty():
            obstructions[metal] = _rectangles(free, f"{cell} OBS")

    unlabelled = [port.name for port in ports if port.name not in labelled]
    if unlabelled:
        raise LefError(f"{cell}: no label for port {', '.join(unlabelled)}")
    return box, pins, obstructions


# WRITING

def _dbu(value_um):
    return round(value_um / DBU_UM)


def _um(value_dbu):
    text = f"{value_dbu * DBU_UM:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _shown(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name  # outside the repository, so no machine path is written


def _head(sources, command):
    listed = sources[0] if len(sources) == 1 else ", ".join(sources[:-1]) + " and " + sources[-1]
    return [
        f"# Generated by {command} from {listed}. Do not edit, rebuild instead.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]


def _rect_lines(boxes, indent):
    return [f"{indent}RECT {' '.join(_um(value) for value in box)} ;" for box in boxes]


def macro_text(cell, gds_path, netlist_path, cell_class="core", template=None,
               template_path=row_template.TEMPLATE):
    if cell_class not in CLASSES:
        raise LefError(f"unknown class {cell_class}, expected one of {', '.join(CLASSES)}")
    template = template or row_template.load(template_path)
    ports = read_ports(netlist_path, cell)
    if cell_class != "core" and sorted(port.name for port in ports) != sorted(SUPPLIES):
        raise LefError(f"{cell}: class {cell_class} needs a netlist with only VDD and VSS")
    box, pins, obstructions = extract(gds_path, cell, ports, template)

    command = COMMAND + (f" --class {cell_class}" if cell_class != "core" else "")
    lines = _head([_shown(gds_path), _shown(netlist_path), _shown(template_path)], command)
    lines += [
        f"MACRO {cell}",
        f"  CLASS {CLASSES[cell_class]} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site_name} ;",
    ]

    for port in ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;"]
        if port.name in SUPPLIES:
            lines += [f"    USE {SUPPLIES[port.name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        for metal, _, _ in METALS:
            if metal in pins[port.name]:
                lines.append(f"      LAYER {metal} ;")
                lines += _rect_lines(pins[port.name][metal], "        ")
        lines += ["    END", f"  END {port.name}"]

    if obstructions:
        lines.append("  OBS")
        for metal, _, _ in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += _rect_lines(obstructions[metal], "      ")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def site_text(template=None, template_path=row_template.TEMPLATE):
    template = template or row_template.load(template_path)
    name = template.site_name
    lines = _head([_shown(template_path)], COMMAND + " --site")
    lines += [
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_um(_dbu(template.site_width_um))} BY {_um(_dbu(template.row_height_um))} ;",
        f"END {name}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write a cell LEF from its GDS, or the site LEF.")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--gds")
    parser.add_argument("--netlist")
    parser.add_argument("--class", dest="cell_class", choices=sorted(CLASSES), default="core")
    parser.add_argument("--site", action="store_true", help="write the site LEF from the template")
    parser.add_argument("--template", default=str(row_template.TEMPLATE))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    if args.site and (args.cell or args.gds or args.netlist):
        parser.error("--site takes no cell, --gds or --netlist")
    if not args.site and not (args.cell and args.gds and args.netlist):
        parser.error("a cell LEF needs CELL, --gds and --netlist")

    try:
        if args.site:
            text = site_text(template_path=args.template)
        else:
            text = macro_text(args.cell, args.gds, args.netlist, args.cell_class,
                              template_path=args.template)
    except (LefError, row_template.TemplateError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except OSError as error:
        print(f"{COMMAND}: {output}: cannot write LEF ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
