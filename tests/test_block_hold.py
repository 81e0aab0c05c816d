from pathlib import Path

import pytest

from otrank import block

CASES = Path(__file__).parent / "cases" / "block"
REPORT = CASES / "hold_tt.rpt"     # OpenROAD's min-path report of the routed block at tt, before ot_hv_dfrbp_hl_1

ASYNC = """min_delay/hold group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
first/RESET_B (ot_hv_dfrbp_tg_1)        0.13    2.00    1.87 (MET)
"""


def clock_group(*rows):
    lines = ["min_delay/hold group clock", "", "                                     Required  Actual",
             "Endpoint                               Delay   Delay   Slack",
             "------------------------------------------------------------"]
    lines += [f"{name} ({master})    0.35    {0.35 + slack:.2f}    {slack:.2f} ({'MET' if slack >= 0 else 'VIOLATED'})"
              for name, master, slack in rows]
    return "\n".join(lines) + "\n"


def folder_with(tmp_path, tt, ss=None):
    (tmp_path / "hold_tt.rpt").write_text(tt)
    (tmp_path / "hold_ss.rpt").write_text(tt if ss is None else ss)
    return tmp_path


# REPORT OF THE ROUTED BLOCK

def test_reads_the_routed_report():
    groups = block.read_hold(REPORT)
    assert sorted(groups) == ["asynchronous", "clock"]
    assert len(groups["asynchronous"]) == 9 and len(groups["clock"]) == 18
    # labelled by reading the report: the sense-amplifier register's D is the least
    assert min(groups["clock"], key=lambda row: row[2]) == ("serial_out_register/D", "ot_hv_dfrbp_sa_1", 0.07)
    assert ("config_bits[0]", "output", 2.39) in groups["clock"]


# LIMIT AND WORST

def test_zero_slack_passes_and_just_below_fails(tmp_path):
    lines, failed = block.hold_summary(folder_with(tmp_path, ASYNC + clock_group(("a/D", "cell", 0.00))))
    assert failed == []
    lines, failed = block.hold_summary(folder_with(tmp_path, ASYNC + clock_group(("a/D", "cell", -0.01))))
    assert failed == ["tt a/D (cell) -0.01 ns", "ss a/D (cell) -0.01 ns"]


@pytest.mark.parametrize("rows", [
    (("early/D", "cell", 0.30), ("late/D", "cell", 0.10)),
    (("late/D", "cell", 0.10), ("early/D", "cell", 0.30)),
])
def test_worst_is_the_least_slack_in_either_order(tmp_path, rows):
    lines, failed = block.hold_summary(folder_with(tmp_path, ASYNC + clock_group(*rows)))
    assert lines[1] == "tt clock worst min-path slack 0.10 ns at late/D (cell), 2 endpoints"
    assert failed == []


def test_corners_are_judged_each(tmp_path):
    lines, failed = block.hold_summary(folder_with(tmp_path, ASYNC + clock_group(("a/D", "cell", 0.20)),
                                                   ASYNC + clock_group(("a/D", "cell", -0.20))))
    assert failed == ["ss a/D (cell) -0.20 ns"]


# BROKEN REPORTS

def test_missing_corner_fails(tmp_path):
    (tmp_path / "hold_tt.rpt").write_text(REPORT.read_text())
    with pytest.raises(block.HoldError, match="hold_ss.rpt: cannot read"):
        block.hold_summary(tmp_path)


@pytest.mark.parametrize("text, message", [
    (ASYNC, "no endpoint in the min-path group of the clock"),
    (ASYNC + clock_group(("a/D", "cell", 0.2)).replace("0.20 (MET)", "0.20 (VIOLATED)"), "slack 0.20 ns is marked VIOLATED"),
    (ASYNC + clock_group(("a/D", "cell", 0.2)) + "a/D (cell) 0.35 0.55\n", "cannot read the line 'a/D \\(cell\\) 0.35 0.55'"),
    ("a/D (cell)    0.35    0.55    0.20 (MET)\n", "cannot read the line"),
    ("", "no endpoint in the min-path group of the clock"),
])
def test_garbled_report_fails(tmp_path, text, message):
    with pytest.raises(block.HoldError, match=message):
        block.hold_summary(folder_with(tmp_path, text))


def test_command_fails_on_negative_slack(tmp_path, capsys):
    folder = folder_with(tmp_path, ASYNC + clock_group(("a/D", "cell", -0.05)))
    assert block.main(["hold", str(folder)]) == 1
    assert capsys.readouterr().err == ("python3 -m otrank.block: negative hold slack: tt a/D (cell) -0.05 ns; "
                                       "ss a/D (cell) -0.05 ns\n")


def test_command_writes_the_summary(tmp_path, capsys):
    folder = folder_with(tmp_path, REPORT.read_text())
    assert block.main(["hold", str(folder)]) == 0
    assert (folder / "hold.txt").read_text().splitlines()[1] == (
        "tt clock worst min-path slack 0.07 ns at serial_out_register/D (ot_hv_dfrbp_sa_1), 18 endpoints")
