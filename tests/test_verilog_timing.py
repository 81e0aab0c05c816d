import re
import subprocess
import sys
from pathlib import Path

import pytest

from otrank import verilog
from tools import TIMEOUT, run, tool

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
LIBERTY = CASES / "ot_hv_case.lib"
MODELS = ["ot_hv_dfrbp_tg_1", "ot_hv_inv_1", "ot_hv_tap"]

# Entry (slew i, load j) of delay table n in ot_hv_case.lib is 10 i + j + 0.011 n, so the
# entry at slew index 1 and load index 2 reads 12 + 0.011 n. Tables are numbered in file
# order: inverter 1 to 4, Q from CLK 5 to 8, Q from RESET_B 9 and 10, Q_N from CLK 11 to
# 14, Q_N from RESET_B 15 and 16.
SPECIFY = {
    "ot_hv_inv_1": [
        "(A => Y) = (12.011, 12.033);",
    ],
    "ot_hv_dfrbp_tg_1": [
        "(posedge CLK => (Q : D)) = (12.055, 12.077);",
        "(posedge CLK => (Q_N : D)) = (12.121, 12.143);",
        "(negedge RESET_B => (Q : RESET_B)) = (12.099, 12.099);",
        "(negedge RESET_B => (Q_N : RESET_B)) = (12.165, 12.165);",
        "$setuphold(posedge CLK, posedge D, 0.312, -0.143);",
        "$setuphold(posedge CLK, negedge D, -0.021, 0.254);",
        "$recrem(posedge RESET_B, posedge CLK, 0.365, -0.176);",
        "`ifndef YOSYS",
        "$width(posedge CLK, 0.487);",
        "$width(negedge CLK, 0.598);",
        "$width(negedge RESET_B, 0.619);",
        "`endif",
    ],
}

DESCRIPTIONS = {
    "ot_hv_inv_1": "// Inverter on 3.3 V thick-oxide devices, functional model with typical-corner timing.",
    "ot_hv_dfrbp_tg_1": "// Rising-edge D flip-flop with asynchronous active-low reset on 3.3 V thick-oxide "
                        "devices, functional model with typical-corner timing.",
    "ot_hv_tap": "// Well and substrate tie, which has no logic.",
}

TIMING_CHECK_WARNING = re.compile(r"^\S+\.v:\d+: warning: Timing checks are not supported\.$")
# Yosys warns for every real-valued delay or limit, once each for min, typ and max
YOSYS_REAL_WARNING = re.compile(r"^\S+\.v:\d+: Warning: Replacing floating point parameter "
                                r"\$specify\$\d+\.T_\w+ = -?\d+\.\d+ with string\.$")


# HELPERS

def generate(tmp_path, cell, liberty=LIBERTY):
    output = tmp_path / f"{cell}.v"
    assert verilog.main([cell, "--liberty", str(liberty), "-o", str(output)]) == 0
    return output


def specify_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    if "specify" not in lines:
        return None
    block = lines[lines.index("specify") + 1:lines.index("endspecify")]
    return [line for line in block if line and not line.startswith("//")]


def edited_liberty(tmp_path, old, new, before=None):
    """The case Liberty with one edit. With `before`, the last `old` ahead of that unique text."""
    text = LIBERTY.read_text()
    if before is None:
        assert text.count(old) == 1, old
        start = text.index(old)
    else:
        assert text.count(before) == 1, before
        start = text.rindex(old, 0, text.index(before))
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + new + text[start + len(old):])
    return path


def row(table, slew_index):
    """Values row of a delay table in the case Liberty, as it is written there."""
    return '"' + ", ".join(f"{10 * slew_index + load + 0.011 * table:.3f}" for load in range(5)) + '"'


def compile_model(sources, work):
    image = Path(work) / "sim.vvp"
    code, output = run([tool("iverilog"), "-g2001", "-gspecify", "-Wall", "-o", str(image),
                        *map(str, sources)], work)
    unexpected = [line for line in output.splitlines() if not TIMING_CHECK_WARNING.match(line.strip())]
    if code != 0 or unexpected:
        pytest.fail(f"{sources[0].name}: iverilog (exit {code}): {' '.join(unexpected) or 'no output'}")
    return image


def simulate(sources, work):
    image = compile_model(sources, work)
    code, output = run([tool("vvp"), "-n", str(image)], work)
    if code != 0:
        pytest.fail(f"{sources[-1].name}: vvp (exit {code}): {output or 'no output'}")
    return [line for line in output.splitlines() if "$finish called" not in line]


def assert_delays(lines, expected):
    """Testbench lines (signal, value, delay in ns) against the expected ones, to 1 ps."""
    measured = [line.split() for line in lines]
    assert [item[:2] for item in measured] == [[signal, value] for signal, value, _ in expected], lines
    for (_, _, delay), (_, _, value) in zip(measured, expected):
        assert float(delay) == pytest.approx(value, abs=0.001), lines


# SPECIFY CONTENTS

@pytest.mark.parametrize("cell", ["ot_hv_inv_1", "ot_hv_dfrbp_tg_1"])
def test_specify_takes_entry_at_slew_1_load_2(tmp_path, cell):
    assert specify_lines(generate(tmp_path, cell).read_text()) == SPECIFY[cell]


def test_tap_has_no_specify(tmp_path):
    assert specify_lines(generate(tmp_path, "ot_hv_tap").read_text()) is None


@pytest.mark.parametrize("cell", MODELS)
def test_header(tmp_path, cell):
    lines = generate(tmp_path, cell).read_text().splitlines()
    assert lines[:3] == [
        f"// Generated by `make verilog` (python3 -m otrank.verilog) from ot_hv_case.lib. Do not edit.",
        DESCRIPTIONS[cell],
        "`timescale 1ns / 1ps",
    ]


def functional_body(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("//")]
    if "  specify" in lines:
        del lines[lines.index("  specify"):lines.index("  endspecify") + 1]
    return lines


@pytest.mark.parametrize("cell", MODELS)
def test_logic_matches_committed_model(tmp_path, cell):
    generated = generate(tmp_path, cell).read_text()
    assert functional_body(generated) == functional_body((ROOT / "verilog" / f"{cell}.v").read_text())


@pytest.mark.parametrize("old, new, line", [
    ('values ("0.312")', 'values ("-0.312")', "$setuphold(posedge CLK, posedge D, -0.312, -0.143);"),
    ('values ("-0.143")', 'values ("0.143")', "$setuphold(posedge CLK, posedge D, 0.312, 0.143);"),
    ('values ("-0.176")', 'values ("-0.0006")', "$recrem(posedge RESET_B, posedge CLK, 0.365, -0.001);"),
    ('values ("-0.176")', 'values ("-0.0004")', "$recrem(posedge RESET_B, posedge CLK, 0.365, 0.000);"),
    ('values ("0.365")', 'values ("3.65e-1")', "$recrem(posedge RESET_B, posedge CLK, 0.365, -0.176);"),
])
def test_constraint_sign_and_rounding(tmp_path, old, new, line):
    model = generate(tmp_path, "ot_hv_dfrbp_tg_1", edited_liberty(tmp_path, old, new))
    assert line in specify_lines(model.read_text())


@pytest.mark.parametrize("old, new, line", [
    ("12.077", "0.000", "(posedge CLK => (Q : D)) = (12.055, 0.000);"),
    ("0.598", "0.000", "$width(negedge CLK, 0.000);"),
    ("0.598", "0", "$width(negedge CLK, 0.000);"),
])
def test_zero_delay_and_width_pass(tmp_path, old, new, line):
    model = generate(tmp_path, "ot_hv_dfrbp_tg_1", edited_liberty(tmp_path, old, new))
    assert line in specify_lines(model.read_text())


@pytest.mark.parametrize("old, new, line", [
    ("library (ot_hv_case)", "/* Generated by nothing.\n   Load axis in C_u. */\nlibrary (ot_hv_case)",
     "(posedge CLK => (Q : D)) = (12.055, 12.077);"),
    ("12.077", "1.2077e+01", "(posedge CLK => (Q : D)) = (12.055, 12.077);"),
    ("0.598", "5.98e-1", "$width(negedge CLK, 0.598);"),
    ("pin (CLK)", 'pin ("CLK")', "$width(negedge CLK, 0.598);"),
])
def test_written_forms_accepted(tmp_path, old, new, line):
    model = generate(tmp_path, "ot_hv_dfrbp_tg_1", edited_liberty(tmp_path, old, new))
    assert line in specify_lines(model.read_text())


# TOOLS READ THE MODELS

@pytest.mark.parametrize("cell", MODELS)
def test_iverilog_compiles_with_specify(tmp_path, cell):
    compile_model([generate(tmp_path, cell)], tmp_path)


@pytest.mark.parametrize("cell, selection", [
    ("ot_hv_dfrbp_tg_1", "select -assert-count 4 t:$specify3; select -assert-count 3 t:$specrule"),
    ("ot_hv_inv_1", "select -assert-count 1 t:$specify2"),
    ("ot_hv_tap", "select -assert-none t:$specify2 t:$specify3 t:$specrule"),
])
def test_yosys_reads_specify(tmp_path, cell, selection):
    model = generate(tmp_path, cell)
    script = f"read_verilog -specify {model}; hierarchy -check -top {cell}; proc; check -assert; {selection}"
    code, output = run([tool("yosys"), "-q", "-p", script], tmp_path)
    unexpected = [line for line in output.splitlines() if not YOSYS_REAL_WARNING.match(line.strip())]
    assert (code, unexpected) == (0, [])


def test_iverilog_error_fails(tmp_path):
    model = generate(tmp_path, "ot_hv_inv_1")
    model.write_text(model.read_text().replace("endspecify", ""))
    with pytest.raises(pytest.fail.Exception, match=r"^ot_hv_inv_1\.v: iverilog \(exit \d+\): .*syntax error"):
        compile_model([model], tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    model = generate(tmp_path, "ot_hv_inv_1")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="^iverilog is not on PATH$"):
        compile_model([model], tmp_path)


# SIMULATION

def test_inverter_delays_in_simulation(tmp_path):
    lines = simulate([generate(tmp_path, "ot_hv_inv_1"), CASES / "tb_inv_1_timing.v"], tmp_path)
    assert_delays(lines, [("Y", "0", 12.033), ("Y", "1", 12.011)])


def test_flip_flop_delays_in_simulation(tmp_path):
    lines = simulate([generate(tmp_path, "ot_hv_dfrbp_tg_1"), CASES / "tb_dfrbp_tg_1_timing.v"], tmp_path)
    assert_delays(lines, [
        ("Q", "1", 12.055), ("Q_N", "0", 12.143),  # capture 1
        ("Q", "0", 12.077), ("Q_N", "1", 12.121),  # capture 0
        ("Q", "1", 12.055), ("Q_N", "0", 12.143),  # capture 1
        ("Q", "0", 12.099), ("Q_N", "1", 12.165),  # reset
    ])


@pytest.mark.parametrize("line", ["Y 0 12.035", "Y 0 12.031", "Y 1 12.033"])
def test_wrong_simulated_delay_fails(line):
    with pytest.raises(AssertionError, match=re.escape(f"['{line}']")):
        assert_delays([line], [("Y", "0", 12.033)])


# COMMAND LINE

def command(tmp_path, *arguments):
    package = Path(verilog.__file__).resolve().parent.parent
    return subprocess.run([sys.executable, "-m", "otrank.verilog", *map(str, arguments)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=TIMEOUT,
                          env={"PYTHONPATH": str(package), "PATH": "/usr/bin:/bin"})


def test_command_runs_from_another_folder(tmp_path):
    output = tmp_path / "out" / "ot_hv_inv_1.v"
    result = command(tmp_path, "ot_hv_inv_1", "--liberty", LIBERTY, "-o", output)
    assert (result.returncode, result.stdout, result.stderr) == (0, "", "")
    assert output.read_text() == verilog.model_text("ot_hv_inv_1", LIBERTY)
    assert [path.name for path in output.parent.iterdir()] == ["ot_hv_inv_1.v"]


def test_command_error_exits_1(tmp_path):
    output = tmp_path / "ot_hv_tap.v"
    liberty = tmp_path / "missing.lib"
    result = command(tmp_path, "ot_hv_tap", "--liberty", liberty, "-o", output)
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr == f"python3 -m otrank.verilog: ot_hv_tap: {liberty}: Liberty file not found\n"
    assert not output.exists()


# BROKEN INPUTS

def assert_fails(capsys, tmp_path, cell, liberty, message):
    """The command fails with one line over a stale output, and leaves nothing in its folder."""
    folder = tmp_path / "out"
    folder.mkdir()
    output = folder / f"{cell}.v"
    output.write_text("stale\n")
    code = verilog.main([cell, "--liberty", str(liberty), "-o", str(output)])
    captured = capsys.readouterr()
    assert (code, captured.out) == (1, "")
    assert re.fullmatch(f"python3 -m otrank\\.verilog: {cell}: {re.escape(str(liberty))}: {message}\n",
                        captured.err), captured.err
    assert list(folder.iterdir()) == []


INVERTER, FLIP_FLOP, TAP = "ot_hv_inv_1", "ot_hv_dfrbp_tg_1", "ot_hv_tap"
TAP_CELL = "  cell (ot_hv_tap) {\n    area : 1.44;\n  }\n"
INDEX_1 = 'index_1 ("0.05, 0.1, 0.2, 0.4, 0.8")'
INDEX_2 = '          index_2 ("0.004, 0.008, 0.016, 0.032, 0.064");\n'
CLOCK_Q = "cell_fall of rising_edge arc from CLK on pin Q"
HOLD_FALL = "fall_constraint of hold_rising arc from CLK on pin D"


@pytest.mark.parametrize("cell, old, new, before, message", [
    # cells and pins
    (INVERTER, "cell (ot_hv_inv_1)", "cell (ot_hv_inv_9)", None, "no cell ot_hv_inv_1"),
    (TAP, "cell (ot_hv_tap)", "cell (ot_hv_tap_9)", None, "no cell ot_hv_tap"),
    (TAP, TAP_CELL, TAP_CELL * 2, None, "2 groups for cell ot_hv_tap"),
    (FLIP_FLOP, "pin (Q_N)", "pin (QN)", None, "no pin Q_N"),

    # arcs and tables
    (FLIP_FLOP, "timing_type : recovery_rising", "timing_type : recovery_falling", None,
     "no recovery_rising arc from CLK on pin RESET_B"),
    (FLIP_FLOP, "timing_type : removal_rising", "timing_type : recovery_rising", None,
     "2 groups for recovery_rising arc from CLK on pin RESET_B"),
    (INVERTER, "cell_rise (", "cell_rose (", row(1, 0), "no cell_rise table in combinational arc from A on pin Y"),
    (FLIP_FLOP, "cell_fall (", "cell_fell (", row(7, 0), "no cell_fall table in rising_edge arc from CLK on pin Q"),
    (FLIP_FLOP, "cell_fall (", "cell_fell (", row(9, 0), "no cell_fall table in clear arc from RESET_B on pin Q"),
    (FLIP_FLOP, "cell_rise (", "cell_rose (", row(15, 0),
     "no cell_rise table in preset arc from RESET_B on pin Q_N"),

    # table shape
    (FLIP_FLOP, row(7, 2) + ", \\\n", "", None, f"{CLOCK_Q} has 4 rows of values, expected 5"),
    (FLIP_FLOP, row(7, 2), f"{row(7, 2)}, {row(7, 2)}", None, f"{CLOCK_Q} has 6 rows of values, expected 5"),
    (FLIP_FLOP, "12.077, 13.077, 14.077", "12.077, 13.077", None,
     f"{CLOCK_Q} values row 2 has 4 entries, expected 5"),
    (FLIP_FLOP, "12.077, 13.077, 14.077", "12.077, 13.077, 14.077, 15.077", None,
     f"{CLOCK_Q} values row 2 has 6 entries, expected 5"),
    (FLIP_FLOP, INDEX_1, 'index_1 ("0.05, 0.1, 0.2, 0.4")', row(5, 0),
     "cell_rise of rising_edge arc from CLK on pin Q index_1 has 4 entries, expected 5"),
    (FLIP_FLOP, INDEX_2, "", row(13, 0), "cell_fall of rising_edge arc from CLK on pin Q_N has no index_2"),
    (FLIP_FLOP, "0.064", "0.064, 0.128", row(9, 0),
     "cell_fall of clear arc from RESET_B on pin Q index_2 has 6 entries, expected 5"),

    # numbers
    (FLIP_FLOP, "12.077", "12.0x7", None, f"{CLOCK_Q} values row 2: '12.0x7' is not a number"),
    (FLIP_FLOP, "44.077", "44.07?", None, f"{CLOCK_Q} values row 5: '44.07\\?' is not a number"),
    (FLIP_FLOP, "12.077", "nan", None, f"{CLOCK_Q} values row 2: 'nan' is not a number"),
    (FLIP_FLOP, "0.016", "0.0l6", row(11, 0),
     "cell_rise of rising_edge arc from CLK on pin Q_N index_2: '0.0l6' is not a number"),
    (FLIP_FLOP, "12.077", "-0.001", None, f"{CLOCK_Q} is negative \\(-0.001\\) at slew index 1, load index 2"),

    # constraints
    (FLIP_FLOP, "fall_constraint (", "fall_constrain (", 'values ("0.254")',
     "no fall_constraint in hold_rising arc from CLK on pin D"),
    (FLIP_FLOP, 'values ("0.254");', "", None, f"{HOLD_FALL} has no values"),
    (FLIP_FLOP, 'values ("0.254")', 'values ("0.2.54")', None, f"{HOLD_FALL}: '0.2.54' is not a number"),
    (FLIP_FLOP, 'values ("0.254")', 'values ("0.254", "0.1")', None, f"{HOLD_FALL} is not a scalar"),
    (FLIP_FLOP, 'values ("0.254")', 'values ("0.254, 0.1")', None, f"{HOLD_FALL} is not a scalar"),

    # pulse widths
    (FLIP_FLOP, 'values ("0.619")', 'value ("0.619")', None,
     "fall_constraint of min_pulse_width arc from RESET_B on pin RESET_B has no values"),
    (FLIP_FLOP, "rise_constraint (scalar) {\n          values (\"0.487\");\n        }\n", "", None,
     "no rise_constraint in min_pulse_width arc from CLK on pin CLK"),
    (FLIP_FLOP, "0.598", "0.598ps", None,
     "fall_constraint of min_pulse_width arc from CLK on pin CLK: '0.598ps' is not a number"),
    (FLIP_FLOP, "0.598", "0.5x98", None,
     "fall_constraint of min_pulse_width arc from CLK on pin CLK: '0.5x98' is not a number"),
    (FLIP_FLOP, "0.619", "-0.001", None,
     "fall_constraint of the min_pulse_width arc on pin RESET_B is negative \\(-0.001\\)"),

    # library
    (TAP, '"1ns"', '"1ps"', None, "time_unit is 1ps, expected 1ns"),
    (TAP, '  time_unit : "1ns";\n', "", None, "library has no time_unit"),
    (TAP, "library (ot_hv_case)", "libary (ot_hv_case)", None, "top group is libary, not library"),
    (TAP, "  }\n}\n", "  }\n", None, "cannot parse Liberty \\(.*\\)"),
])
def test_broken_liberty_fails(capsys, tmp_path, cell, old, new, before, message):
    assert_fails(capsys, tmp_path, cell, edited_liberty(tmp_path, old, new, before), message)


def test_missing_liberty_fails(capsys, tmp_path):
    assert_fails(capsys, tmp_path, TAP, tmp_path / "missing.lib", "Liberty file not found")


def test_liberty_folder_fails(capsys, tmp_path):
    assert_fails(capsys, tmp_path, TAP, CASES, "Liberty path is not a file")


def test_liberty_not_text_fails(capsys, tmp_path):
    liberty = tmp_path / "binary.lib"
    liberty.write_bytes(b"library (x) {\n\xff\n}\n")
    assert_fails(capsys, tmp_path, TAP, liberty, "Liberty file is not UTF-8 text \\(byte 14\\)")


def test_unreadable_liberty_fails(capsys, tmp_path, monkeypatch):
    def refuse(self, *arguments, **options):
        raise OSError(5, "Input/output error")
    monkeypatch.setattr(Path, "read_text", refuse)
    assert_fails(capsys, tmp_path, TAP, LIBERTY, "cannot read Liberty file \\(Input/output error\\)")


def test_unknown_cell_fails(capsys, tmp_path):
    assert_fails(capsys, tmp_path, "ot_hv_nocell", LIBERTY,
                 "no model template, expected one of ot_hv_dfrbp_tg_1, ot_hv_inv_1, ot_hv_tap")


@pytest.mark.parametrize("template, message", [
    (None, "template ot_hv_tap.v.j2: 'ot_hv_tap.v.j2' not found in search path: '.*/templates'"),
    ("{{ cell }} {{ rise }}\n", "template ot_hv_tap.v.j2: 'rise' is undefined"),
    ("{% if %}\n", "template ot_hv_tap.v.j2: Expected an expression, got 'end of statement block'"),
])
def test_template_error_fails(capsys, tmp_path, monkeypatch, template, message):
    folder = tmp_path / "templates"
    folder.mkdir()
    if template is not None:
        (folder / "ot_hv_tap.v.j2").write_text(template)
    monkeypatch.setattr(verilog, "TEMPLATES", folder)
    assert_fails(capsys, tmp_path, TAP, LIBERTY, message)


def test_unwritable_output_fails(capsys, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    output = blocker / "ot_hv_tap.v"
    assert verilog.main([TAP, "--liberty", str(LIBERTY), "-o", str(output)]) == 1
    assert capsys.readouterr().err == (f"python3 -m otrank.verilog: {TAP}: {LIBERTY}: "
                                       f"cannot write {output} (File exists)\n")
