import re

import pytest

from otrank import template
from otrank.template import TemplateError

ORIGINAL = template.TEMPLATE.read_text()


def load_edited(tmp_path, old, new):
    assert old in ORIGINAL, old
    path = tmp_path / "template.toml"
    path.write_text(ORIGINAL.replace(old, new, 1))
    return template.load(path)


def test_template_loads():
    t = template.load()
    assert t.site_name == "ot_hv_site"
    assert t.tracks == 12
    assert t.sites(1.92) == 4


# MISSING AND GARBLED INPUT
def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        template.load(tmp_path / "none.toml")


def test_missing_key(tmp_path):
    with pytest.raises(TemplateError, match="missing key nwell_edge_um"):
        load_edited(tmp_path, "nwell_edge_um = 2.10\n", "")


def test_garbled_value(tmp_path):
    with pytest.raises(TemplateError, match="nwell_edge_um must be a number"):
        load_edited(tmp_path, "nwell_edge_um = 2.10", 'nwell_edge_um = "2.10"')


def test_garbled_band(tmp_path):
    with pytest.raises(TemplateError, match="nmos_band_um must be"):
        load_edited(tmp_path, "nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.44]")


def test_garbled_toml(tmp_path):
    with pytest.raises(TemplateError):
        load_edited(tmp_path, "nwell_edge_um = 2.10", "nwell_edge_um = = 2.10")


def test_value_without_rule(tmp_path):
    with pytest.raises(TemplateError, match="governed_by has no rule for psd_edge_um"):
        load_edited(tmp_path, 'psd_edge_um = ["pSD.i1", "pSD.j1", "pSD.c", "pSD.d"]\n', "")


def test_rule_not_listed(tmp_path):
    with pytest.raises(TemplateError, match="names rule NW.z9"):
        load_edited(tmp_path, 'nwell_edge_um = ["NW.c1",', 'nwell_edge_um = ["NW.z9", "NW.c1",')


def test_unknown_deck(tmp_path):
    with pytest.raises(TemplateError, match="deck must be"):
        load_edited(tmp_path, '"NW.b" = { value_um = 0.62, deck = "default"',
                    '"NW.b" = { value_um = 0.62, deck = "nokit"')


def test_missing_tech_lef(tmp_path):
    with pytest.raises(TemplateError, match="technology LEF not found"):
        template.load(template.TEMPLATE, tech_lef=tmp_path / "nokit.lef")


# ONE STEP PAST EACH LIMIT
PAST = [
    ("psd_edge_um = 2.10", "psd_edge_um = 2.095", "pSD.j1"),
    ("psd_edge_um = 2.10", "psd_edge_um = 2.105", "pSD.i1"),
    ("nwell_edge_um = 2.10", "nwell_edge_um = 2.195", "NW.c1"),
    ("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.44, 1.795]", "NW.d1"),
    ("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.435, 1.70]", "M1.e"),
    ("pmos_band_um = [2.50, 4.60]", "pmos_band_um = [2.50, 4.605]", "M1.e"),
    ("side_margin_um = 0.31", "side_margin_um = 0.305", "NW.c1"),
    ("pin_tracks_um = [0.84,", "pin_tracks_um = [0.42, 0.84,", "M1.e"),
    ("pin_width_um = 0.26", "pin_width_um = 0.205", "V1.a"),
    ("site_width_um = 0.48", "site_width_um = 0.475", "site"),
    ('site_name = "ot_hv_site"', 'site_name = "CoreSite"', "site"),
    ("row_height_um = 5.04", "row_height_um = 4.62", "height"),
    ("row_height_um = 5.04", "row_height_um = 5.045", "height"),
    ("latchup_um = 20.0", "latchup_um = 20.005", "LU.a"),
    ("tapcell_distance_um = 17.76", "tapcell_distance_um = 18.24", "LU.b"),
    ("tapcell_distance_um = 17.76", "tapcell_distance_um = 17.755", "tapcell"),
    ("nwell_edge_um = 2.10", "nwell_edge_um = 2.102", "grid"),
    ("nmos_l_um = 0.45", "nmos_l_um = 0.445", "Gat.a3"),
    ("pmos_l_um = 0.40", "pmos_l_um = 0.395", "Gat.a4"),
    ("tgo = true", "tgo = false", "TGO.e"),
]


@pytest.mark.parametrize("old, new, rule", PAST, ids=[case[1] for case in PAST])
def test_one_step_past(tmp_path, old, new, rule):
    with pytest.raises(TemplateError, match=re.escape(rule)):
        load_edited(tmp_path, old, new)


@pytest.mark.parametrize("old, new", [
    ("nwell_edge_um = 2.10", "nwell_edge_um = 2.19"),
    ("nmos_band_um = [0.44, 1.70]", "nmos_band_um = [0.44, 1.69]"),
    ("tapcell_distance_um = 17.76", "tapcell_distance_um = 17.28"),
])
def test_inside_limits(tmp_path, old, new):
    load_edited(tmp_path, old, new)
