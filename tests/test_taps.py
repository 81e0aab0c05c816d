import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from otrank import block, taps, template
from tools import TIMEOUT, tool
from otrank.taps import TapError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "taps"
TEMPLATE = template.load()
TAP_WIDTH = TEMPLATE.tap_sites * TEMPLATE.site_width_um


def with_distance(distance_um):
    return dataclasses.replace(TEMPLATE, tapcell_distance_um=distance_um)


# WORST CASE OF THE TEMPLATE

def test_template_values_stay_within_the_latchup_distance():
    # Interior rows: a tap every 24 tap widths (34.56 um), ties 0.78 um wide.
    assert taps.worst_case(TEMPLATE) == pytest.approx((34.56 - 0.78) / 2)
    assert taps.worst_case(TEMPLATE) <= TEMPLATE.latchup_um


@pytest.mark.parametrize("distance, reach, within", [
    (20.64, (40.32 - 0.78) / 2, True),     # 43 sites, the largest distance that holds
    (21.12, (41.76 - 0.78) / 2, False),    # one site more: 29 tap widths between ties
])
def test_tapcell_distance_just_past_the_limit(distance, reach, within):
    assert taps.worst_case(with_distance(distance)) == pytest.approx(reach)
    assert (taps.worst_case(with_distance(distance)) <= TEMPLATE.latchup_um) is within


def test_worst_case_takes_the_wider_pitch():
    # The edge rows' pitch (17.28 um) is the narrower one, so it must not set the bound.
    assert taps.tap_pitch(TAP_WIDTH, 17.76, edge=True) == pytest.approx(17.28)
    assert taps.tap_pitch(TAP_WIDTH, 17.76, edge=False) == pytest.approx(34.56)
    assert taps.worst_case(TEMPLATE) == pytest.approx((34.56 - 0.78) / 2)


def test_distance_below_the_tap_width_fails():
    with pytest.raises(TapError, match="less than the tap width"):
        taps.tap_pitch(TAP_WIDTH, 1.0, edge=True)


# POSITIONS IN ONE ROW

@pytest.mark.parametrize("edge, flipped, expected", [
    (True, False, [0, 17.28, 34.56, 51.84, 69.12, 86.4, 103.68, 118.56]),
    (True, True, [0, 17.28, 34.56, 51.84, 69.12, 86.4, 103.68, 118.56]),
    (False, False, [0, 17.28, 51.84, 86.4, 118.56]),
    (False, True, [0, 34.56, 69.12, 103.68, 118.56]),
])
def test_positions(edge, flipped, expected):
    positions = taps.tap_positions(120.0, TAP_WIDTH, TEMPLATE.site_width_um, 17.76, edge, flipped)
    assert positions == pytest.approx(expected)


@pytest.mark.parametrize("width, expected", [
    (36.48, [0, 17.28, 33.60, 35.04]),   # the last tap moves left against the endcap
    (36.00, [0, 17.28, 34.56]),          # a tap would sit on the endcap, so none is placed
    (35.52, [0, 17.28, 34.08]),          # a tap would reach past the row end
])
def test_positions_at_the_row_end(width, expected):
    positions = taps.tap_positions(width, TAP_WIDTH, TEMPLATE.site_width_um, 17.76, True, False)
    assert positions == pytest.approx(expected)


def test_row_narrower_than_two_endcaps_fails():
    with pytest.raises(TapError, match="holds no two endcaps"):
        taps.tap_positions(2.40, TAP_WIDTH, TEMPLATE.site_width_um, 17.76, True, False)


# LARGEST DISTANCE

@pytest.mark.parametrize("spans", [
    [(0, 1), (5, 6), (15, 16)],      # gaps of 4 and 9 um
    [(0, 1), (10, 11), (15, 16)],    # gaps of 9 and 4 um
    [(15, 16), (0, 1), (10, 11)],    # out of order
])
def test_largest_distance_takes_the_widest_gap(spans):
    assert taps.largest_distance(16, spans) == pytest.approx(4.5)


@pytest.mark.parametrize("width, spans, expected", [
    (26, [(0, 1), (10, 11), (15, 16)], 10),     # beyond the last tie
    (16, [(6, 7), (10, 11), (15, 16)], 6),      # before the first tie
    (16, [(0, 8), (4, 16)], 0),                 # overlapping ties
])
def test_largest_distance_at_the_ends(width, spans, expected):
    assert taps.largest_distance(width, spans) == pytest.approx(expected)


def test_row_without_a_tie_fails():
    with pytest.raises(TapError, match="a row with no tie"):
        taps.largest_distance(16, [])


def test_mirrored_tap_moves_its_ties():
    spans = taps.tie_spans([0, 10], (0.2, 0.5), 1.44, mirrored=[10])
    assert [x for span in spans for x in span] == pytest.approx([0.2, 0.5, 10.94, 11.24])


# DEF OF A PLACED BLOCK

def write(tmp_path, *edits, source="two_taps.def"):
    text = (CASES / source).read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "case.def"
    path.write_text(text)
    return path


def test_taps_just_past_the_latchup_distance(tmp_path):
    # Ties 40.80 um apart, less their 0.78 um width, leave 20.01 um to the middle.
    measured, over = taps.check_def(CASES / "two_taps.def", TEMPLATE)
    assert [(row.name, distance) for row, distance in measured] == [("ROW_0", pytest.approx(20.01))]
    assert [row.name for row, _ in over] == ["ROW_0"]


def test_taps_just_within_the_latchup_distance(tmp_path):
    path = write(tmp_path, ("DO 88 BY", "DO 87 BY"), ("( 45600 5040 )", "( 45120 5040 )"))
    measured, over = taps.check_def(path, TEMPLATE)
    assert [distance for _, distance in measured] == [pytest.approx(19.77)]
    assert over == []


def test_rows_in_both_orders(tmp_path):
    second = ("ROW ROW_0 ot_hv_site 4800 5040 N DO 88 BY 1 STEP 480 0 ;",
              "ROW ROW_0 ot_hv_site 4800 5040 N DO 88 BY 1 STEP 480 0 ;\n"
              "ROW ROW_1 ot_hv_site 4800 10080 FS DO 88 BY 1 STEP 480 0 ;")
    taps_of_second = ("END COMPONENTS",
                      "    - a ot_hv_tap + FIXED ( 4800 10080 ) FS ;\n"
                      "    - b ot_hv_tap + FIXED ( 24000 10080 ) FS ;\n"
                      "    - c ot_hv_tap + FIXED ( 45600 10080 ) S ;\nEND COMPONENTS")
    forward = taps.check_def(write(tmp_path, second, taps_of_second), TEMPLATE)[1]
    assert [row.name for row, _ in forward] == ["ROW_0"]
    swapped = (second[1].replace("ROW_0", "ROW_X").replace("ROW_1", "ROW_0").replace("ROW_X", "ROW_1"),)
    moved = taps.check_def(write(tmp_path, (second[0], swapped[0]), taps_of_second), TEMPLATE)[1]
    assert [row.name for row, _ in moved] == ["ROW_1"]


@pytest.mark.parametrize("edits, message", [
    ([("UNITS DISTANCE MICRONS 1000 ;", "")], "no UNITS DISTANCE MICRONS line"),
    ([("N DO 88 BY 1 STEP 480 0 ;", "N DO 88 BY 2 STEP 480 0 ;")], "1 ROW lines could not be read"),
    ([("ROW ROW_0 ot_hv_site 4800 5040 N DO 88 BY 1 STEP 480 0 ;", "")], "no rows"),
    ([("ot_hv_site 4800", "CoreSite 4800")], "row ROW_0 is on site CoreSite, not ot_hv_site"),
    ([("STEP 480 0", "STEP 420 0")], "row ROW_0 steps 0.42 um, not one site"),
    ([("5040 N DO", "5040 FN DO")], "row ROW_0 has orientation FN, expected N or FS"),
    ([("COMPONENTS 3 ;", "COMPONENT 3 ;")], "no COMPONENTS section"),
    ([("END COMPONENTS", "END COMPONENT")], "no COMPONENTS section"),
    ([("+ SOURCE DIST + FIXED ( 45600 5040 ) FN", "+ SOURCE DIST")], "tap right is not placed"),
    ([("( 45600 5040 )", "( 45600 10080 )")], "tap right at (45.6, 10.08) lies in no row"),
    ([("- left ot_hv_tap", "- left ot_hv_fill_1"), ("- right ot_hv_tap", "- right ot_hv_fill_1")], "a row with no tie"),
])
def test_garbled_def_fails(tmp_path, edits, message):
    with pytest.raises(TapError, match=re.escape(message)):
        taps.check_def(write(tmp_path, *edits), TEMPLATE)


# The row runs from 4.80 to 47.04 um and the tap is three sites (1.44 um) wide.
@pytest.mark.parametrize("case, message", [
    ("tap_past_row_end.def", "tap right at (47.52, 5.04) lies in no row"),
    ("tap_over_row_end.def", "tap right at (46.08, 5.04) lies in no row"),
    ("tap_before_row_start.def", "tap left at (4.32, 5.04) lies in no row"),
])
def test_tap_outside_its_row_fails(case, message):
    with pytest.raises(TapError, match=re.escape(message)):
        taps.check_def(CASES / case, TEMPLATE)


def test_taps_at_both_row_ends_are_in_the_row():
    [(row, positions, _)] = taps.read_def(CASES / "two_taps.def", TEMPLATE, "ot_hv_tap")
    assert positions == [0.0, pytest.approx(row.sites * TEMPLATE.site_width_um - TAP_WIDTH)]


def test_missing_def_fails(tmp_path):
    with pytest.raises(TapError, match="no DEF"):
        taps.check_def(tmp_path / "nowhere.def", TEMPLATE)


def test_command_fails_over_the_limit(tmp_path):
    result = subprocess.run(["python3", "-m", "otrank.taps", str(CASES / "two_taps.def")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == "ROW_0: largest distance to a tie 20.01 um\n"
    assert result.stderr == ("python3 -m otrank.taps: row ROW_0 reaches 20.01 um from a tie, "
                             "over the latch-up distance of 20.0 um\n")


# OPENROAD
# A second reckoning of the positions: OpenROAD's own tapcell on an empty floorplan.

@pytest.mark.parametrize("sites, rows", [(250, 6), (203, 4)])
def test_positions_match_openroad(tmp_path, sites, rows):
    settings = tmp_path / "template.tcl"
    settings.write_text(block.template_tcl(TEMPLATE))
    environment = dict(os.environ, TEMPLATE_TCL=str(settings), TECH_LEF=str(template.kit_tech_lef()),
                       SITE_LEF=str(ROOT / "lef" / "ot_hv_site.lef"), TAP_LEF=str(ROOT / "lef" / "ot_hv_tap.lef"),
                       SITES=str(sites), ROWS=str(rows), DEF=str(tmp_path / "taps.def"))
    result = subprocess.run([tool("openroad"), "-exit", "-no_splash", "-no_init", str(CASES / "tapcell.tcl")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    placed = taps.read_def(tmp_path / "taps.def", TEMPLATE, "ot_hv_tap")
    assert len(placed) == rows
    for index, (row, positions, _) in enumerate(placed):
        edge = index in (0, rows - 1)
        expected = taps.tap_positions(sites * TEMPLATE.site_width_um, TAP_WIDTH, TEMPLATE.site_width_um,
                                      TEMPLATE.tapcell_distance_um, edge, row.flipped)
        assert positions == pytest.approx(expected), row.name


# FLOW SETTINGS

def test_template_tcl():
    lines = block.template_tcl(TEMPLATE).splitlines()
    assert lines[0] == "# Generated by python3 -m otrank.block template from ot_hv_template.toml. Do not edit."
    assert lines[1:] == ["set site_name ot_hv_site", "set site_width_um 0.48", "set metal1_pitch_um 0.42",
                         "set row_height_um 5.04", "set rail_width_um 0.44", "set tapcell_distance_um 17.76",
                         "set tap_sites 3"]


def test_template_tcl_without_a_template(tmp_path, monkeypatch):
    monkeypatch.setattr(template, "TEMPLATE", tmp_path / "nowhere.toml")
    monkeypatch.setattr(template.load, "__defaults__", (tmp_path / "nowhere.toml", None))
    assert block.main(["template", "-o", str(tmp_path / "out.tcl")]) == 1
    assert not (tmp_path / "out.tcl").exists()


def test_command_passes_within_the_limit(tmp_path):
    path = write(tmp_path, ("DO 88 BY", "DO 87 BY"), ("( 45600 5040 )", "( 45120 5040 )"))
    result = subprocess.run(["python3", "-m", "otrank.taps", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout == ("ROW_0: largest distance to a tie 19.77 um\n"
                             "every row within 20.0 um of a tie (worst 19.77 um)\n")


def test_tech_lef_of_a_missing_kit(tmp_path):
    result = subprocess.run(["python3", "-m", "otrank.block", "tech-lef"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == (f"python3 -m otrank.block: no technology LEF {tmp_path / 'nokit'}"
                             "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef\n")


def test_tech_lef_of_the_kit():
    result = subprocess.run(["python3", "-m", "otrank.block", "tech-lef"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{template.kit_tech_lef()}\n"
