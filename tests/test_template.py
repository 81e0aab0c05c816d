import dataclasses
import re
from pathlib import Path

import pytest

from otrank import template
from otrank.template import TemplateError

ORIGINAL = template.TEMPLATE.read_text()
CASES = Path(__file__).parent / "cases" / "template"
TRACKS = "pin_tracks_um = [0.84, 1.26, 1.68, 2.10, 2.52, 2.94, 3.36, 3.78, 4.20]"
UNIT_INVERTER = "[unit_inverter]\nnmos_w_um = 0.30\nnmos_l_um = 0.45\npmos_w_um = 0.30\npmos_l_um = 0.40\n"


def write_edited(tmp_path, *edits):
    text = ORIGINAL
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def load_edited(tmp_path, *edits):
    return template.load(write_edited(tmp_path, *edits))


def fails(tmp_path, edits, pattern):
    """The edited template fails with one line that starts with its own path."""
    path = write_edited(tmp_path, *edits)
    with pytest.raises(TemplateError, match=re.escape(f"{path}: ") + pattern) as error:
        template.load(path)
    assert "\n" not in str(error.value)


def rule(name, value_um):
    """Edit that sets one rule's value in [rules]."""
    line = next(line for line in ORIGINAL.splitlines() if line.startswith(f'"{name}" = '))
    old = re.search(r"value_um = [0-9.]+", line).group()
    return line, line.replace(old, f"value_um = {value_um}")


def cut(start, end=None):
    """Edit that removes the text from start up to end, or to the end of the file."""
    begin = ORIGINAL.index(start)
    stop = ORIGINAL.index(end, begin) if end else len(ORIGINAL)
    return ORIGINAL[begin:stop], ""


def test_template_loads():
    t = template.load()
    assert t.path == template.TEMPLATE
    assert t.site_name == "ot_hv_site"
    assert t.tracks == 12
    assert t.pin_edge_cover_um == 0.105
    assert t.rule("V1.a") == 0.19
    assert t.rule("V1.c1") == 0.05
    assert t.poly_edge_um == 0.09
    assert t.rule("Gat.b") == 0.18


# MISSING AND GARBLED INPUT
def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="template not found: .*none.toml"):
        template.load(tmp_path / "none.toml")


def test_garbled_toml(tmp_path):
    fails(tmp_path, [("nwell_edge_um = 2.10", "nwell_edge_um = = 2.10")], re.escape("Invalid value (at line"))


GARBLED = [
    ([("nwell_edge_um = 2.10\n", "")], "missing key nwell_edge_um"),
    ([("nwell_edge_um = 2.10", 'nwell_edge_um = "2.10"')], "nwell_edge_um must be a number, got '2.10'"),
    ([("nwell_edge_um = 2.10", "nwell_edge_um = true")], "nwell_edge_um must be a number, got True"),
    ([("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.44]")], re.escape("nmos_band_um must be [low, high]")),
    ([("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.44, true]")], "nmos_band_um must be a number, got True"),
    ([(TRACKS, "pin_tracks_um = []")], "pin_tracks_um must be a list"),
    ([(TRACKS, 'pin_tracks_um = [0.84, "1.26"]')], "pin_tracks_um must be a number, got '1.26'"),
    ([("nwell_edge_um = 2.10", "nwell_edge_um = 2.10\nnwell_edge = 2.10")], "unknown key nwell_edge$"),
    ([cut("poly_edge_um = 0.09", "\n")], "missing key poly_edge_um"),
    ([("poly_edge_um = 0.09", 'poly_edge_um = "0.09"')], "poly_edge_um must be a number, got '0.09'"),
    ([("poly_edge_um = 0.09", "poly_edge_um = 0.09 0.10")], re.escape("Expected newline or end of document")),
    # site_name
    ([('site_name = "ot_hv_site"', "site_name = 5")], "site_name must be a name, got 5"),
    ([('site_name = "ot_hv_site"', 'site_name = ""')], "site_name must be a name, got ''"),
    ([('site_name = "ot_hv_site"', 'site_name = "ot hv site"')], "site_name must be a name, got 'ot hv site'"),
    # pin_min_tracks
    ([("pin_min_tracks = 2", "pin_min_tracks = true")], "pin_min_tracks must be a whole number, got True"),
    ([("pin_min_tracks = 2", "pin_min_tracks = 2.0")], "pin_min_tracks must be a whole number, got 2.0"),
    # taps
    ([("tap_sites = 3", "tap_sites = 3.0")], "tap_sites must be a whole number, got 3.0"),
    ([("tap_sites = 3", "tap_sites = false")], "tap_sites must be a whole number, got False"),
    ([("tap_tie_um = [0.33, 1.11]", "tap_tie_um = [0.33]")], re.escape("tap_tie_um must be [left, right]")),
    ([("tap_tie_um = [0.33, 1.11]", 'tap_tie_um = [0.33, "1.11"]')], "tap_tie_um must be a number, got '1.11'"),
    # markers
    ([("tgo = true", "tgo = 1")], "tgo must be true or false, got 1"),
    ([("digibnd = true", 'digibnd = "yes"')], "digibnd must be true or false, got 'yes'"),
    # unit inverter
    ([(UNIT_INVERTER, "")], "missing table unit_inverter"),
    ([(UNIT_INVERTER, "unit_inverter = 5\n")], "unit_inverter must be a table"),
    ([("pmos_l_um = 0.40\n", "")], "missing key unit_inverter.pmos_l_um"),
    ([("pmos_l_um = 0.40\n", "pmos_l_um = 0.40\npmos_m = 1\n")], "unknown key unit_inverter.pmos_m"),
    ([("nmos_w_um = 0.30", 'nmos_w_um = "0.30"')], "unit_inverter.nmos_w_um must be a number, got '0.30'"),
    # rules
    ([cut("[rules]")], "missing table rules"),
    ([cut('"M1.a" = ')], "rules must be a table of rules"),
    ([('"M1.b" = { value_um = 0.18, deck = "default", text = "Metal1 space" }', '"M1.b" = 0.18')],
     "rule M1.b must be a table"),
    ([rule("M1.b", '"0.18"')], "rule M1.b value_um must be a number, got '0.18'"),
    ([("value_um = 0.18, deck", "deck")], "rule M1.b value_um must be a number, got None"),
    ([('"M1.b" = ', '"M1b" = ')], "'M1b' in \\[rules\\] is not a rule name"),
    ([('"NW.b" = { value_um = 0.62, deck = "default"', '"NW.b" = { value_um = 0.62, deck = "nokit"')],
     "rule NW.b: deck must be default, maximal or none"),
    # governed_by
    ([cut("# GOVERNING RULES", "# RULES")], "missing table governed_by"),
    ([cut("# GOVERNING RULES", "# RULES"), ("digibnd = true", "digibnd = true\ngoverned_by = 5")],
     "governed_by must be a table"),
    ([('psd_edge_um = ["pSD.i1", "pSD.j1", "pSD.c", "pSD.d"]\n', "")], "governed_by has no rule for psd_edge_um"),
    ([("[governed_by]\n", '[governed_by]\nnwell_edge = ["NW.c1"]\n')], "unknown key governed_by.nwell_edge"),
]


@pytest.mark.parametrize("edits, message", GARBLED, ids=[case[1] for case in GARBLED])
def test_garbled_template(tmp_path, edits, message):
    fails(tmp_path, edits, message)


@pytest.mark.parametrize("entry", ['"NW.z9"', '"NWc1"', '"NW.C1"', '"wells"', "0.31", '"two words."'])
def test_governing_entry_neither_rule_nor_prose(tmp_path, entry):
    edit = ('nwell_edge_um = ["NW.c1",', f'nwell_edge_um = [{entry}, "NW.c1",')
    shown = repr(entry.strip('"')) if entry.startswith('"') else entry
    fails(tmp_path, [edit], re.escape(f"governed_by.nwell_edge_um entry {shown} is neither"))


def test_governing_prose(tmp_path):
    t = load_edited(tmp_path, ('nwell_edge_um = ["NW.c1",', 'nwell_edge_um = ["NWell of the row", "NW.c1",'))
    assert t.governed_by["nwell_edge_um"][0] == "NWell of the row"


# RULES AND FILES NAMED IN ERRORS
def test_rule_missing_from_template(tmp_path):
    path = write_edited(tmp_path, cut('"V1.c1" = ', '"Act.b" = '))
    t = template.load(path)
    with pytest.raises(TemplateError, match=re.escape(f"{path}: rule V1.c1 is not in [rules]")):
        t.rule("V1.c1")


def test_rule_missing_in_check():
    t = template.load()
    rules = {name: value for name, value in t.rules.items() if name != "LU.b"}
    with pytest.raises(TemplateError, match=re.escape(f"{t.path}: rule LU.b is not in [rules]")):
        template.check(dataclasses.replace(t, rules=rules))


def test_sites():
    t = template.load()
    assert t.sites(0.48) == 1
    assert t.sites(1.92) == 4
    assert t.sites(17.76) == 37


@pytest.mark.parametrize("width", [1.915, 1.925])
def test_sites_off_by_one_step(width):
    with pytest.raises(TemplateError, match=re.escape(f"{template.TEMPLATE}: width {width} um is not a whole")):
        template.load().sites(width)


# TECHNOLOGY LEF
def test_missing_tech_lef(tmp_path):
    with pytest.raises(TemplateError, match="technology LEF not found: .*nokit.lef"):
        template.load(template.TEMPLATE, tech_lef=tmp_path / "nokit.lef")


@pytest.mark.parametrize("name, message", [
    ("garbled_pitch.lef", "garbled PITCH of Metal2: PITCH 0,48 ;"),
    ("bare_pitch.lef", "garbled PITCH of Metal1: PITCH ;"),
])
def test_garbled_pitch(name, message):
    lef = CASES / name
    with pytest.raises(TemplateError, match=re.escape(f"{lef}: {message}")):
        template.load(template.TEMPLATE, tech_lef=lef)


def test_binary_technology_lef(tmp_path):
    lef = tmp_path / "binary.lef"
    lef.write_bytes(b"LAYER Metal2\n\xff\xfe PITCH 0.48 ;\n")
    with pytest.raises(TemplateError, match=re.escape(f"{lef}: technology LEF is not UTF-8 text (byte 13)")):
        template.load(template.TEMPLATE, tech_lef=lef)


def test_binary_template(tmp_path):
    path = tmp_path / "template.toml"
    path.write_bytes(b"\xff\xfe\x00bin")
    with pytest.raises(TemplateError, match=re.escape(f"{path}: template is not UTF-8 text (byte 0)")):
        template.load(path)


def test_no_pitch():
    lef = CASES / "no_pitch.lef"
    with pytest.raises(TemplateError, match=re.escape(f"no PITCH for Metal1 in {lef}")):
        template.load(template.TEMPLATE, tech_lef=lef)


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_not_set(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(TemplateError, match="PDK_ROOT is not set, so the kit's technology LEF .* cannot be found"):
        template.load()


# ONE STEP PAST EACH LIMIT
# With M1.e raised to 0.54 um and the bands pulled in, pin tracks 0.84 and 4.20 and both
# bands sit exactly at M1.e from the rails.
RAISED_M1E_BANDS = [("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.76, 1.70]"),
                    ("pmos_band_um = [2.50, 4.60]", "pmos_band_um = [2.50, 4.28]")]
PAST = [
    # site and pitches
    ([('site_name = "ot_hv_site"', 'site_name = "CoreSite"')], "site", "not CoreSite"),
    ([("site_width_um = 0.48", "site_width_um = 0.475")], "site", "Metal2 pitch"),
    ([("site_width_um = 0.48", "site_width_um = 0.485")], "site", "Metal2 pitch"),
    ([("metal1_pitch_um = 0.42", "metal1_pitch_um = 0.415")], "site", "Metal1 pitch"),
    ([("metal1_pitch_um = 0.42", "metal1_pitch_um = 0.425")], "site", "Metal1 pitch"),
    ([("row_height_um = 5.04", "row_height_um = 4.62")], "height", "12 or more"),
    ([("row_height_um = 5.04", "row_height_um = 5.045")], "height", "12 or more"),
    # positive values and the grid
    ([("side_margin_um = 0.31", "side_margin_um = 0.0")], "range", "side_margin_um must be positive"),
    ([("pin_edge_cover_um = 0.105", "pin_edge_cover_um = 0")], "range", "pin_edge_cover_um must be positive"),
    ([("poly_edge_um = 0.09", "poly_edge_um = 0.0")], "range", "poly_edge_um must be positive"),
    ([("latchup_um = 20.0", "latchup_um = -0.005")], "range", "latchup_um must be positive"),
    ([("nwell_edge_um = 2.10", "nwell_edge_um = 2.102")], "grid", "nwell_edge_um = 2.102"),
    ([("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.442, 1.70]")], "grid", "nmos_band_um value 0.442"),
    ([("pmos_band_um = [2.50, 4.60]", "pmos_band_um = [2.50, 4.598]")], "grid", "pmos_band_um value 4.598"),
    ([(TRACKS, TRACKS.replace("[0.84,", "[0.842,"))], "grid", "pin_tracks_um value 0.842"),
    ([("nmos_w_um = 0.30", "nmos_w_um = 0.302")], "grid", "unit_inverter.nmos_w_um"),
    ([("nmos_l_um = 0.45", "nmos_l_um = 0.452")], "grid", "unit_inverter.nmos_l_um"),
    ([("pmos_w_um = 0.30", "pmos_w_um = 0.302")], "grid", "unit_inverter.pmos_w_um"),
    ([("pmos_l_um = 0.40", "pmos_l_um = 0.402")], "grid", "unit_inverter.pmos_l_um"),
    # rails and pins
    ([("rail_width_um = 0.44", "rail_width_um = 0.155")], "M1.a", "rail narrower"),
    ([("rail_width_um = 0.44", "rail_width_um = 0.30")], "M1.e", "wider than 0.3 um"),
    ([rule("M1.a", 0.445)], "M1.a", "rail narrower"),
    ([("pin_width_um = 0.26", "pin_width_um = 0.205")], "V1.a", "too narrow for a Via1"),
    ([("pin_edge_cover_um = 0.105", "pin_edge_cover_um = 0.100")], "V1.c", "covers the site edge"),
    ([("pin_edge_cover_um = 0.105", "pin_edge_cover_um = 0.102")], "grid", "pin_edge_cover_um"),
    ([rule("V1.a", 0.20)], "V1.c", "covers the site edge"),
    ([rule("V1.c", 0.015)], "V1.c", "covers the site edge"),
    ([(TRACKS, TRACKS.replace("[0.84,", "[0.845,"))], "tracks", "pin track 0.845 is off the Metal1 grid"),
    ([(TRACKS, TRACKS.replace("[0.84,", "[0.42, 0.84,"))], "M1.e", "pin track 0.42 too close to the VSS rail"),
    ([(TRACKS, TRACKS.replace("4.20]", "4.20, 4.62]"))], "M1.e", "pin track 4.62 too close to the VDD rail"),
    ([rule("M1.e", 0.545), *RAISED_M1E_BANDS], "M1.e", "pin track 0.84 too close to the VSS rail"),
    ([rule("M1.e", 0.545), *RAISED_M1E_BANDS, (TRACKS, TRACKS.replace("[0.84, ", "["))],
     "M1.e", "pin track 4.2 too close to the VDD rail"),
    ([(TRACKS, TRACKS.replace("1.26, 1.68", "1.68, 1.26"))], "tracks", "must rise"),
    ([(TRACKS, TRACKS.replace("[0.84,", "[0.84, 0.84,"))], "tracks", "must rise"),
    ([("pin_min_tracks = 2", "pin_min_tracks = 0")], "tracks", "pin_min_tracks out of range"),
    ([("pin_min_tracks = 2", "pin_min_tracks = 10")], "tracks", "pin_min_tracks out of range"),
    # bands
    ([("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [1.405, 1.70]")], "band", "NMOS band narrower"),
    ([("pmos_band_um = [2.50, 4.60]", "pmos_band_um = [2.50, 2.795]")], "band", "PMOS band narrower"),
    ([("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.435, 1.70]")], "M1.e", "NMOS source Metal1"),
    ([("pmos_band_um = [2.50, 4.60]", "pmos_band_um = [2.50, 4.605]")], "M1.e", "PMOS source Metal1"),
    ([rule("TGO.c", 0.445)], "TGO.c", "bottom edge"),
    ([rule("TGO.c", 0.445), ("nmos_band_um = [0.44,", "nmos_band_um = [0.445,")], "TGO.c", "top edge"),
    ([rule("Act.b", 0.885)], "Act.b", "flipped rows"),
    # wells and implants
    ([("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.44, 1.795]")], "NW.d1", "N\\+Activ"),
    ([("nwell_edge_um = 2.10", "nwell_edge_um = 2.005")], "NW.d1", "N\\+Activ"),
    ([rule("NW.f1", 0.405)], "NW.f1", "substrate tie"),
    ([("nwell_edge_um = 2.10", "nwell_edge_um = 2.195")], "NW.c1", "encloses P\\+Activ too little$"),
    ([rule("NW.e1", 0.405)], "NW.e1", "NWell tie"),
    ([rule("NW.c1", 0.445), ("nwell_edge_um = 2.10", "nwell_edge_um = 2.05")], "NW.c1", "at the top edge"),
    ([rule("NW.a", 2.945)], "NW.a", "NWell band too narrow"),
    ([rule("NW.b", 4.205)], "NW.b", "NWell of flipped rows"),
    ([("psd_edge_um = 2.10", "psd_edge_um = 2.095")], "pSD.j1", "NFET gate"),
    ([rule("pSD.d", 0.405)], "pSD.d", "pSD too close to N\\+Activ"),
    ([("psd_edge_um = 2.10", "psd_edge_um = 2.105")], "pSD.i1", "PFET gate"),
    ([rule("pSD.c", 0.405)], "pSD.c", "encloses P\\+Activ too little"),
    # sides
    ([("side_margin_um = 0.31", "side_margin_um = 0.305")], "NW.c1", "side margin"),
    ([rule("TGO.a", 0.315)], "TGO.a", "side margin"),
    ([rule("pSD.c", 0.315)], "pSD.c", "side margin"),
    # GatPoly at the edges
    ([("poly_edge_um = 0.09", "poly_edge_um = 0.085")], "Gat.b", "closer than Gat.b"),
    ([("poly_edge_um = 0.09", "poly_edge_um = 0.092")], "grid", "poly_edge_um = 0.092"),
    ([rule("Gat.b", 0.185)], "Gat.b", "closer than Gat.b"),
    ([rule("Gat.b", 0.20)], "Gat.b", "closer than Gat.b"),
    # ties, the smaller of LU.a and LU.b binds
    ([("latchup_um = 20.0", "latchup_um = 20.005")], "LU.a", "latch-up distance"),
    ([("latchup_um = 20.0", "latchup_um = 20.005"), rule("LU.a", 20.005)], "LU.b", "latch-up distance"),
    ([("latchup_um = 20.0", "latchup_um = 20.005"), rule("LU.b", 20.005)], "LU.a", "latch-up distance"),
    ([("tapcell_distance_um = 17.76", "tapcell_distance_um = 18.24")], "LU.b", "no room for the tap"),
    ([("latchup_um = 20.0", "latchup_um = 19.755")], "LU.b", "no room for the tap"),
    ([("tapcell_distance_um = 17.76", "tapcell_distance_um = 17.755")], "tapcell", "whole number of sites"),
    ([("tap_sites = 3", "tap_sites = 0")], "tap", "tap_sites must be at least 1"),
    ([("tap_tie_um = [0.33, 1.11]", "tap_tie_um = [0.333, 1.11]")], "grid", "tap_tie_um is off the 5 nm grid"),
    ([("tap_tie_um = [0.33, 1.11]", "tap_tie_um = [0.33, 1.44]")], "tap", "tap_tie_um must lie inside the tap"),
    ([("tap_tie_um = [0.33, 1.11]", "tap_tie_um = [1.11, 0.33]")], "tap", "tap_tie_um must lie inside the tap"),
    ([("tap_tie_um = [0.33, 1.11]", "tap_tie_um = [0, 1.11]")], "tap", "tap_tie_um must lie inside the tap"),
    # markers
    ([("tgo = true", "tgo = false")], "TGO.e", "ThickGateOx"),
    ([("digibnd = true", "digibnd = false")], "DigiBnd", "DigiBnd must cover"),
    # unit inverter
    ([("nmos_w_um = 0.30", "nmos_w_um = 0.295")], "W", "unit NMOS narrower"),
    ([("pmos_w_um = 0.30", "pmos_w_um = 0.295")], "W", "unit PMOS narrower"),
    ([("nmos_l_um = 0.45", "nmos_l_um = 0.445")], "Gat.a3", "unit NMOS shorter"),
    ([("pmos_l_um = 0.40", "pmos_l_um = 0.395")], "Gat.a4", "unit PMOS shorter"),
]


def case_id(edits):
    return " ".join(new.split("#")[0].strip() for _, new in edits)


@pytest.mark.parametrize("edits, name, message", PAST, ids=[case_id(case[0]) for case in PAST])
def test_one_step_past(tmp_path, edits, name, message):
    fails(tmp_path, edits, re.escape(f"{name}: ") + ".*" + message)


# AT THE LIMIT
INSIDE = [
    [("nwell_edge_um = 2.10", "nwell_edge_um = 2.19")],
    [("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.44, 1.69]")],
    [("tapcell_distance_um = 17.76", "tapcell_distance_um = 17.28")],
    [("rail_width_um = 0.44", "rail_width_um = 0.305")],
    [rule("M1.a", 0.44)],
    [rule("M1.e", 0.54), *RAISED_M1E_BANDS],
    [("nwell_edge_um = 2.10", "nwell_edge_um = 2.01")],
    [("latchup_um = 20.0", "latchup_um = 19.76")],
    [("pin_width_um = 0.26", "pin_width_um = 0.21")],
    [rule("V1.a", 0.19), rule("V1.c", 0.01)],
    [("pin_min_tracks = 2", "pin_min_tracks = 1")],
    [("pin_min_tracks = 2", "pin_min_tracks = 9")],
    [("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [1.40, 1.70]")],
    [("pmos_band_um = [2.50, 4.60]", "pmos_band_um = [2.50, 2.80]")],
    [rule("TGO.c", 0.44)],
    [rule("Act.b", 0.88)],
    [rule("NW.f1", 0.40)],
    [rule("NW.e1", 0.40)],
    [rule("NW.c1", 0.44), ("nwell_edge_um = 2.10", "nwell_edge_um = 2.05"),
     ("side_margin_um = 0.31", "side_margin_um = 0.44")],
    [rule("NW.a", 2.94)],
    [rule("NW.b", 4.20)],
    [rule("pSD.d", 0.40)],
    [rule("pSD.c", 0.40), ("side_margin_um = 0.31", "side_margin_um = 0.40")],
    [rule("TGO.a", 0.31)],
    [rule("Gat.b", 0.20), ("poly_edge_um = 0.09", "poly_edge_um = 0.10")],
    [("latchup_um = 20.0", "latchup_um = 20.005"), rule("LU.a", 20.005), rule("LU.b", 20.005)],
    [("nmos_w_um = 0.30", "nmos_w_um = 0.305"), ("pmos_w_um = 0.30", "pmos_w_um = 0.305")],
]


@pytest.mark.parametrize("edits", INSIDE, ids=[case_id(case) for case in INSIDE])
def test_at_the_limit(tmp_path, edits):
    load_edited(tmp_path, *edits)


# DECK MARKS
def deck_text(deck):
    drc = template.kit_tech_lef().parents[3] / "libs.tech" / "klayout" / "tech" / "drc"
    if deck == "maximal":
        return (drc / "rule_decks" / "sg13g2_maximal.drc").read_text()
    main = (drc / "ihp-sg13g2.drc").read_text()
    included = re.findall(r"^# %include (\S+)", main, re.MULTILINE)
    assert included, "the default deck includes no rule files"
    return main + "".join((drc / name).read_text() for name in included)


def test_deck_marks():
    # A mark names the lightest kit deck whose output carries the rule or its digital variant
    texts = {deck: deck_text(deck) for deck in ("default", "maximal")}
    for name, entry in template.load().rules.items():
        output = re.compile(r"output\(\s*['\"]" + re.escape(name) + r"['\".]")
        decks = [deck for deck, text in texts.items() if output.search(text)]
        assert entry["deck"] == (decks[0] if decks else "none"), name
