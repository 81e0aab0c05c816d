from pathlib import Path

import pytest

from tools import run, tool, vvp

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "verilog"
CASES = Path(__file__).parent / "cases" / "verilog"
FLIP_FLOP = VERILOG / "ot_hv_dfrbp_tg_1.v"
TESTBENCH = CASES / "tb_dfrbp_tg_1.v"
MODELS = ["ot_hv_dfrbp_tg_1", "ot_hv_dfrbp_sa_1", "ot_hv_dfrbp_hl_1", "ot_hv_inv_1", "ot_hv_tap", "ot_hv_fill_1"]


def compile_verilog(sources, work):
    image = Path(work) / "sim.vvp"
    code, output = run([tool("iverilog"), "-g2001", "-Wall", "-o", str(image), *map(str, sources)], work)
    if code != 0 or output:
        pytest.fail(f"{sources[-1].name}: iverilog (exit {code}): {output or 'no output'}")
    return image


def simulate(sources, work):
    return vvp(compile_verilog(sources, work), work, sources[-1].name)


# MODELS

@pytest.mark.parametrize("model", MODELS)
def test_model_compiles(tmp_path, model):
    compile_verilog([VERILOG / f"{model}.v"], tmp_path)


@pytest.mark.parametrize("model", MODELS)
def test_yosys_reads_model(tmp_path, model):
    script = f"read_verilog {VERILOG / f'{model}.v'}; hierarchy -check -top {model}; proc; check -assert"
    code, output = run([tool("yosys"), "-q", "-p", script], tmp_path)
    assert (code, output) == (0, "")


def test_flip_flop_testbench_passes(tmp_path):
    assert simulate([FLIP_FLOP, TESTBENCH], tmp_path) == ["PASS"]


@pytest.mark.parametrize("model", ["ot_hv_dfrbp_sa_1", "ot_hv_dfrbp_hl_1"])
def test_other_flip_flops_pass_the_same_testbench(tmp_path, model):
    testbench = tmp_path / f"tb_{model}.v"
    testbench.write_text(TESTBENCH.read_text().replace("ot_hv_dfrbp_tg_1 dut", f"{model} dut"))
    assert simulate([VERILOG / f"{model}.v", testbench], tmp_path) == ["PASS"]


# TESTBENCH AGAINST WRONG MODELS

def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_wrong_expectation_fails(tmp_path):
    testbench = edited(tmp_path, TESTBENCH, 'expect_q(1\'b0, "capture 0")', 'expect_q(1\'b1, "capture 0")')
    assert simulate([FLIP_FLOP, testbench], tmp_path) == [
        "FAIL capture 0: Q = 0 Q_N = 1, expected Q = 1", "FAIL 1 errors"]


@pytest.mark.parametrize("old, new, first", [
    ("posedge CLK or negedge RESET_B", "posedge CLK", "FAIL reset with CLK low: Q = 1 Q_N = 0, expected Q = 0"),
    ("posedge CLK or negedge RESET_B", "CLK or negedge RESET_B",
     "FAIL falling edge after 1: Q = 0 Q_N = 1, expected Q = 1"),
    ("state <= 1'b0", "state <= 1'b1", "FAIL reset with CLK low: Q = 1 Q_N = 0, expected Q = 0"),
    ("not (Q_N, state)", "buf (Q_N, state)", "FAIL at 5010 ps: Q = 1 Q_N = 1"),
])
def test_wrong_model_fails(tmp_path, old, new, first):
    lines = simulate([edited(tmp_path, FLIP_FLOP, old, new), TESTBENCH], tmp_path)
    assert lines[0] == first
    assert lines[-1].startswith("FAIL ") and lines[-1].endswith(" errors")


# BROKEN INPUTS

def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="^iverilog is not on PATH$"):
        compile_verilog([FLIP_FLOP, TESTBENCH], tmp_path)


def test_syntax_error_fails(tmp_path):
    model = edited(tmp_path, FLIP_FLOP, "endmodule", "")
    with pytest.raises(pytest.fail.Exception, match=r"^ot_hv_dfrbp_tg_1\.v: iverilog \(exit \d+\): .*syntax error"):
        compile_verilog([model], tmp_path)


def test_testbench_without_flip_flop_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception,
                       match=r"^tb_dfrbp_tg_1\.v: iverilog \(exit \d+\): .*Unknown module type: ot_hv_dfrbp_tg_1"):
        compile_verilog([TESTBENCH], tmp_path)
