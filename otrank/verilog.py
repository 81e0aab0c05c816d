import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty
from liberty.tokenized import ParserError
from liberty.types import EscapedString

COMMAND = "python3 -m otrank.verilog"
TEMPLATES = Path(__file__).resolve().parent / "templates" / "verilog"

# Delay table point used for every specify path: a load of 16 C_u, and a 0.2 ns input slew,
# which is about what ot_hv_inv_1 itself gives into 16 C_u
TABLE_SIZE = 5
SLEW_INDEX = 1  # index_1
LOAD_INDEX = 2  # index_2
TIME_UNIT = "1ns"

NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


class VerilogError(ValueError):
    pass


# LIBERTY ACCESS

def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise VerilogError(f"{where}: {text.strip()!r} is not a number")
    return float(text)


def _ns(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def _only(groups, what):
    if not groups:
        raise VerilogError(f"no {what}")
    if len(groups) > 1:
        raise VerilogError(f"{len(groups)} groups for {what}")
    return groups[0]


def _named(parent, kind, name, what):
    return _only([group for group in parent.groups
                  if group.group_name == kind and group.args and _text(group.args[0]) == name], what)


def _attribute(group, name, where):
    values = group.get_attributes(name)
    if not values:
        raise VerilogError(f"{where} has no {name}")
    if len(values) > 1:
        raise VerilogError(f"{where} has {len(values)} {name} attributes")
    return values[0]


def read_library(path):
    path = Path(path)
    if not path.exists():
        raise VerilogError("Liberty file not found")
    if not path.is_file():
        raise VerilogError("Liberty path is not a file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise VerilogError(f"Liberty file is not UTF-8 text (byte {error.start})") from None
    except OSError as error:
        raise VerilogError(f"cannot read Liberty file ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except ParserError as error:
        raise VerilogError(f"cannot parse Liberty ({error})") from None
    if library.group_name != "library":
        raise VerilogError(f"top group is {library.group_name}, not library")

    unit = _text(_attribute(library, "time_unit", "library"))
    if unit != TIME_UNIT:
        raise VerilogError(f"time_unit is {unit}, expected {TIME_UNIT}")
    return library


def find_cell(library, cell):
    return _named(library, "cell", cell, f"cell {cell}")


def _pin(cell, name):
    return _named(cell, "pin", name, f"pin {name}")


def _arc(pin, related, timing_type):
    where = f"{timing_type} arc from {related} on pin {pin.args[0]}"
    arcs = [group for group in pin.get_groups("timing")
            if [_text(value) for value in group.get_attributes("related_pin")] == [related]
            and [_text(value) for value in group.get_attributes("timing_type")] == [timing_type]]
    return _only(arcs, where), where


def _axis(table, name, where):
    values = _attribute(table, name, where)
    entries = [entry for item in values for entry in _text(item).split(",")]
    if len(entries) != TABLE_SIZE:
        raise VerilogError(f"{where} {name} has {len(entries)} entries, expected {TABLE_SIZE}")
    for entry in entries:
        _number(entry, f"{where} {name}")


def delay(pin, related, timing_type, table_name):
    """The table entry at SLEW_INDEX, LOAD_INDEX, without interpolation."""
    arc, where = _arc(pin, related, timing_type)
    table = _only(arc.get_groups(table_name), f"{table_name} table in {where}")
    where = f"{table_name} of {where}"
    _axis(table, "index_1", where)
    _axis(table, "index_2", where)

    rows = [_text(row) for row in _attribute(table, "values", where)]
    if len(rows) != TABLE_SIZE:
        raise VerilogError(f"{where} has {len(rows)} rows of values, expected {TABLE_SIZE}")
    grid = []
    for number, row in enumerate(rows, start=1):
        entries = row.split(",")
        if len(entries) != TABLE_SIZE:
            raise VerilogError(f"{where} values row {number} has {len(entries)} entries, expected {TABLE_SIZE}")
        grid.append([_number(entry, f"{where} values row {number}") for entry in entries])

    value = grid[SLEW_INDEX][LOAD_INDEX]
    if value < 0:
        raise VerilogError(f"{where} is negative ({value}) at slew index {SLEW_INDEX}, load index {LOAD_INDEX}")
    return _ns(value)


def constraint_ns(pin, related, timing_type, name):
    """A scalar constraint in ns."""
    return constraint_table(None, pin, related, timing_type, name).values


def clock_slews_ns(cell):
    """The input slews (index_1) of the cell's CLK to Q cell_rise table, in ns."""
    arc, where = _arc(_pin(cell, "Q"), "CLK", "rising_edge")
    table = _only(arc.get_groups("cell_rise"), f"cell_rise in {where}")
    index = _attribute(table, "index_1", f"cell_rise of {where}")
    return [entry for item in index for entry in _entries(item, f"index_1 of cell_rise in {where}")]


# CONSTRAINT TABLES
# A constraint is a scalar or a table over one transition, the clock's (related_pin_transition) or
# the constrained pin's own. Values between index points are interpolated linearly as STA does; a
# point outside the index is refused, never extrapolated.

TRANSITIONS = ("related_pin_transition", "constrained_pin_transition")


@dataclasses.dataclass(frozen=True)
class ConstraintTable:
    where: str
    variable: str | None     # the template's variable, none for a scalar
    index: tuple             # index points in ns
    values: object           # a number, or a tuple along the index

    def at(self, **transitions):
        """The value at the transitions given in ns, keyed by variable name. A transition that the
        table is not indexed by has no effect, as in STA."""
        unknown = sorted(set(transitions) - set(TRANSITIONS))
        if unknown:
            raise VerilogError(f"{self.where}: no variable {', '.join(unknown)}")
        if self.variable is None:
            return self.values
        if self.variable not in transitions:
            raise VerilogError(f"{self.where}: no value given for {self.variable}")
        point, index = transitions[self.variable], self.index
        if not index[0] <= point <= index[-1]:
            raise VerilogError(f"{self.where}: {self.variable} {point:g} ns lies outside {index[0]:g} to "
                               f"{index[-1]:g} ns")
        upper = next(position for position, entry in enumerate(index) if entry >= point)
        if index[upper] == point:
            return self.values[upper]
        share = (point - index[upper - 1]) / (index[upper] - index[upper - 1])
        return self.values[upper - 1] + share * (self.values[upper] - self.values[upper - 1])


def _entries(text, where):
    return [_number(entry, where) for entry in _text(text).split(",")]


def constraint_table(library, pin, related, timing_type, name):
    """The constraint NAME of an arc; without a LIBRARY to look its template up in, only a scalar."""
    arc, where = _arc(pin, related, timing_type)
    table = _only(arc.get_groups(name), f"{name} in {where}")
    where = f"{name} of {where}"
    rows = _attribute(table, "values", where)
    template = _text(table.args[0]) if table.args else ""
    if template == "scalar" or library is None:
        if len(rows) != 1 or "," in _text(rows[0]):
            raise VerilogError(f"{where} is not a scalar")
        return ConstraintTable(where, None, (), _number(_text(rows[0]), where))

    found = _named(library, "lu_table_template", template, f"template {template!r} of {where}")
    if found.get_attributes("variable_2"):
        raise VerilogError(f"{where}: template {template} has more than one variable")
    variable = _text(_attribute(found, "variable_1", f"template {template}"))
    if variable not in TRANSITIONS:
        raise VerilogError(f"{where}: template {template} has variable {variable}")
    own = table if table.get_attributes("index_1") else found
    items = _attribute(own, "index_1", where if own is table else f"template {template}")
    index = tuple(entry for item in items for entry in _entries(item, f"{where} index_1"))
    if list(index) != sorted(set(index)):
        raise VerilogError(f"{where} index_1 does not rise")
    grid = [_entries(row, f"{where} values row {number}") for number, row in enumerate(rows, start=1)]
    if len(grid) != 1 or len(grid[0]) != len(index):
        raise VerilogError(f"{where} has {sum(map(len, grid))} values, expected {len(index)}")
    return ConstraintTable(where, variable, index, tuple(grid[0]))


def constraint(library, cell, pin, related, timing_type, name):
    """A constraint in ns at the input slew of the specify delays, for every transition that its
    table is indexed by."""
    slew = clock_slews_ns(cell)[SLEW_INDEX]
    table = constraint_table(library, pin, related, timing_type, name)
    return _ns(table.at(related_pin_transition=slew, constrained_pin_transition=slew))


def pulse_width(pin, name):
    """A scalar of the pin's min_pulse_width arc: rise_constraint for a high pulse, fall_constraint
    for a low one."""
    width = _ns(constraint_ns(pin, pin.args[0], "min_pulse_width", name))
    if width.startswith("-"):
        raise VerilogError(f"{name} of the min_pulse_width arc on pin {pin.args[0]} is negative ({width})")
    return width


# CELLS

def _inverter(library, cell):
    output = _pin(cell, "Y")
    return {
        "rise": delay(output, "A", "combinational", "cell_rise"),
        "fall": delay(output, "A", "combinational", "cell_fall"),
    }


def _flip_flop(library, cell):
    q, q_n = _pin(cell, "Q"), _pin(cell, "Q_N")
    clock, data, reset = _pin(cell, "CLK"), _pin(cell, "D"), _pin(cell, "RESET_B")

    def constraint_of(pin, related, timing_type, name):
        return constraint(library, cell, pin, related, timing_type, name)

    return {
        "clock_q_rise": delay(q, "CLK", "rising_edge", "cell_rise"),
        "clock_q_fall": delay(q, "CLK", "rising_edge", "cell_fall"),
        "clock_q_n_rise": delay(q_n, "CLK", "rising_edge", "cell_rise"),
        "clock_q_n_fall": delay(q_n, "CLK", "rising_edge", "cell_fall"),
        "clear": delay(q, "RESET_B", "clear", "cell_fall"),
        "preset": delay(q_n, "RESET_B", "preset", "cell_rise"),
        "setup_rise": constraint_of(data, "CLK", "setup_rising", "rise_constraint"),
        "setup_fall": constraint_of(data, "CLK", "setup_rising", "fall_constraint"),
        "hold_rise": constraint_of(data, "CLK", "hold_rising", "rise_constraint"),
        "hold_fall": constraint_of(data, "CLK", "hold_rising", "fall_constraint"),
        "recovery": constraint_of(reset, "CLK", "recovery_rising", "rise_constraint"),
        "removal": constraint_of(reset, "CLK", "removal_rising", "rise_constraint"),
        "clock_high": pulse_width(clock, "rise_constraint"),
        "clock_low": pulse_width(clock, "fall_constraint"),
        "reset_low": pulse_width(reset, "fall_constraint"),
    }


def _no_logic(library, cell):
    return {}


# Cell to its values and its template. The flip-flops of one function share a template.
MODELS = {
    "ot_hv_inv_1": (_inverter, "ot_hv_inv_1.v.j2"),
    "ot_hv_dfrbp_tg_1": (_flip_flop, "ot_hv_dfrbp.v.j2"),
    "ot_hv_dfrbp_sa_1": (_flip_flop, "ot_hv_dfrbp.v.j2"),
    "ot_hv_dfrbp_hl_1": (_flip_flop, "ot_hv_dfrbp.v.j2"),
    "ot_hv_tap": (_no_logic, "ot_hv_tap.v.j2"),
    "ot_hv_fill_1": (_no_logic, "ot_hv_fill_1.v.j2"),
}


# WRITING

def model_text(cell, liberty_path):
    if cell not in MODELS:
        raise VerilogError(f"no model template, expected one of {', '.join(sorted(MODELS))}")
    library = read_library(liberty_path)
    model, name = MODELS[cell]
    values = model(library, find_cell(library, cell))

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False)
    try:
        template = environment.get_template(name)
        return template.render(cell=cell, command=COMMAND, liberty=Path(liberty_path).name, **values)
    except jinja2.TemplateError as error:
        raise VerilogError(f"template {name}: {error}") from None


def write_model(cell, liberty_path, output):
    """Write through a temporary file, and leave no output at all on an error."""
    output = Path(output)
    temporary = output.with_name(f".{output.name}.{os.getpid()}")
    try:
        text = model_text(cell, liberty_path)
        try:
            output.parent.mkdir(parents=True, exist_ok=True)
            temporary.write_text(text)
            os.replace(temporary, output)
        except OSError as error:
            raise VerilogError(f"cannot write {output} ({error.strerror})") from None
    except BaseException:
        for path in (temporary, output):
            if path.is_file():
                path.unlink()
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write a Verilog model with a specify block "
                                                               "from a Liberty file.")
    parser.add_argument("cell")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        write_model(args.cell, args.liberty, args.output)
    except VerilogError as error:
        message = " ".join(str(error).split())  # parser and template errors can span lines
        print(f"{COMMAND}: {args.cell}: {args.liberty}: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
