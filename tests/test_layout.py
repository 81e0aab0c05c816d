import dataclasses
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from otrank.devices import DeviceError
from otrank.template import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import row  # noqa: E402

STEP = 0.005
TEMPLATE = row.TEMPLATE
WIDTH = 4 * TEMPLATE.site_width_um
N_LOW, N_HIGH = TEMPLATE.nmos_band_um
P_LOW, P_HIGH = TEMPLATE.pmos_band_um
MARGIN = TEMPLATE.side_margin_um


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))


def run_script(script, output, **environment):
    return subprocess.run([sys.executable, str(ROOT / "layout" / script), str(output)],
                          env=dict(os.environ, PYTHONPATH=str(ROOT), **environment),
                          capture_output=True, text=True)


# DEVICE SIZES

def test_grid_refused_before_the_pcell_rounds():
    cell = row.Cell("grid_case", sites=4)
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        cell.nmos(0.40, 0.44, w=0.60, l=0.4546)


def test_drawn_gate_length():
    cell = row.Cell("length_case", sites=4)
    device = cell.nmos(0.40, 0.44, w=0.60, l=0.455)
    (left, right), = device.gates
    assert right - left == pytest.approx(0.455, abs=1e-6)


# DEVICE BANDS AND SIDES

def activ_length(model):
    cell = row.Cell("probe", sites=4)
    device = cell.nmos(MARGIN, N_LOW, w=0.60) if model == "nmos" else cell.pmos(MARGIN, P_LOW, w=0.60)
    return device.right - device.left


PLACEMENTS = [
    ("nmos", lambda: MARGIN, lambda: N_LOW - STEP, "leaves its band"),
    ("nmos", lambda: MARGIN, lambda: N_LOW, None),
    ("nmos", lambda: MARGIN, lambda: N_HIGH - 0.60 + STEP, "leaves its band"),
    ("nmos", lambda: MARGIN, lambda: N_HIGH - 0.60, None),
    ("pmos", lambda: MARGIN, lambda: P_LOW - STEP, "leaves its band"),
    ("pmos", lambda: MARGIN, lambda: P_HIGH - 0.60 + STEP, "leaves its band"),
    ("pmos", lambda: MARGIN, lambda: P_HIGH - 0.60, None),
    ("nmos", lambda: MARGIN - STEP, lambda: N_LOW, "to a side"),
    ("nmos", lambda: WIDTH - MARGIN - activ_length("nmos") + STEP, lambda: N_LOW, "to a side"),
    ("nmos", lambda: WIDTH - MARGIN - activ_length("nmos"), lambda: N_LOW, None),
    ("pmos", lambda: MARGIN - STEP, lambda: P_LOW, "to a side"),
    ("pmos", lambda: WIDTH - MARGIN - activ_length("pmos") + STEP, lambda: P_LOW, "to a side"),
    ("pmos", lambda: WIDTH - MARGIN - activ_length("pmos"), lambda: P_LOW, None),
]
PLACEMENT_IDS = ["n band bottom", "n band bottom inside", "n band top", "n band top inside",
                 "p band bottom", "p band top", "p band top inside", "n left", "n right",
                 "n right inside", "p left", "p right", "p right inside"]


@pytest.mark.parametrize("model, x, y, message", PLACEMENTS, ids=PLACEMENT_IDS)
def test_device_placement(model, x, y, message):
    cell = row.Cell("placement_case", sites=4)
    place = cell.nmos if model == "nmos" else cell.pmos
    x, y = round(x(), 3), round(y(), 3)
    if message is None:
        place(x, y, w=0.60)
    else:
        with pytest.raises(row.LayoutError, match=message):
            place(x, y, w=0.60)


# PINS
# Site edges at 0.48 um steps carry the Metal2 tracks. A bar must cover the edge under its
# Via1 by 0.105 um on each side, and reach 0.145 um past each pin track it counts.

COVER = TEMPLATE.pin_edge_cover_um
REACH = TEMPLATE.rule("V1.a") / 2 + TEMPLATE.rule("V1.c1")


def test_pin_rule_values():
    assert COVER == pytest.approx(0.105)
    assert REACH == pytest.approx(0.145)


PIN_CASES = [
    ((0.36, 1.50, 0.62, 2.24), "crosses 1 pin tracks"),
    ((0.36, 1.50, 0.62, 2.25), None),
    ((0.36, 1.40, 0.615, 2.98), "narrower"),
    ((0.36, 1.40, 0.62, 2.98), None),
    ((0.48 - COVER + STEP, 1.40, 0.48 - COVER + STEP + 0.26, 2.98), "no Via1 on a Metal2 track"),
    ((0.48 - COVER, 1.40, 0.48 - COVER + 0.26, 2.98), None),
    ((0.48 + COVER - STEP - 0.26, 1.40, 0.48 + COVER - STEP, 2.98), "no Via1 on a Metal2 track"),
    ((0.48 + COVER - 0.26, 1.40, 0.48 + COVER, 2.98), None),
    ((0.36, 0.84 - REACH + STEP, 0.62, 1.26 + REACH), "crosses 1 pin tracks"),
    ((0.36, 0.84 - REACH, 0.62, 1.26 + REACH - STEP), "crosses 1 pin tracks"),
    ((0.36, 0.84 - REACH, 0.62, 1.26 + REACH), None),
    ((1.23, 0.44, 1.54, 4.60), "no Via1 on a Metal2 track"),
    ((1.23, 0.44, 1.545, 4.60), None),
]
PIN_IDS = ["one track", "two tracks", "narrow", "wide enough", "left cover short", "left cover",
           "right cover short", "right cover", "lower reach short", "upper reach short", "reach",
           "wide bar cover short", "wide bar cover"]


@pytest.mark.parametrize("bar, message", PIN_CASES, ids=PIN_IDS)
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_pin_rules(bar, message, order):
    bar = tuple(round(value, 3) for value in bar)
    if order == "reversed":
        bar = (bar[2], bar[3], bar[0], bar[1])
    cell = row.Cell("pin_case", sites=4)
    if message is None:
        cell.pin("A", *bar)
    else:
        with pytest.raises(row.LayoutError, match=message):
            cell.pin("A", *bar)


# SIDE METAL

@pytest.mark.parametrize("x0, x1, refused", [
    (row.SIDE_METAL_UM - STEP, 0.40, True),
    (row.SIDE_METAL_UM, 0.40, False),
    (1.40, WIDTH - row.SIDE_METAL_UM + STEP, True),
    (1.40, WIDTH - row.SIDE_METAL_UM, False),
], ids=["left", "left inside", "right", "right inside"])
def test_metal_near_a_side(tmp_path, x0, x1, refused):
    cell = row.Cell("side_metal_case", sites=4)
    cell.box("Metal1", round(x0, 3), 1.0, round(x1, 3), 1.3)
    if refused:
        with pytest.raises(row.LayoutError, match="of a side"):
            cell.write(tmp_path / "side.gds")
    else:
        cell.write(tmp_path / "side.gds")


# GATPOLY AT THE EDGES
# Poly of the flipped row and of the next cell lies mirrored across the outline, so every
# GatPoly box keeps poly_edge_um (half of Gat.b) from each edge.

EDGE = TEMPLATE.poly_edge_um
HEIGHT = TEMPLATE.row_height_um


def poly_line(side, gap):
    """A 0.20 um GatPoly box at gap from one edge of a 4-site cell."""
    return {
        "left": (gap, 1.00, gap + 0.20, 3.00),
        "right": (WIDTH - gap - 0.20, 1.00, WIDTH - gap, 3.00),
        "bottom": (0.40, gap, 1.50, gap + 0.20),
        "top": (0.40, HEIGHT - gap - 0.20, 1.50, HEIGHT - gap),
    }[side]


def test_poly_edge_value():
    assert EDGE == pytest.approx(TEMPLATE.rule("Gat.b") / 2)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("gap, refused", [(EDGE, False), (EDGE - STEP, True)],
                         ids=["at the limit", "one step closer"])
def test_poly_near_an_edge(tmp_path, side, gap, refused):
    cell = row.Cell("poly_edge_case", sites=4)
    box = tuple(round(value, 3) for value in poly_line(side, gap))
    cell.box("GatPoly", *box)
    if refused:
        shown = db.Box(*(round(value * 1000) for value in box))
        message = f"poly_edge_case: GatPoly within {EDGE} um of an edge: {shown}"
        with pytest.raises(row.LayoutError, match=re.escape(message)):
            cell.write(tmp_path / "poly.gds")
    else:
        cell.write(tmp_path / "poly.gds")


def pcell_poly_gap(place):
    """GatPoly of a PCell placed at the band edge, from the nearer row edge."""
    cell = row.Cell("probe", sites=4)
    place(cell)
    cell.finish()
    box = db.Region(cell.top.begin_shapes_rec(cell.layer("GatPoly"))).bbox()
    return round(min(box.bottom, round(HEIGHT * 1000) - box.top) / 1000, 3)


PCELLS = {
    "nmos": lambda cell: cell.nmos(MARGIN, N_LOW, w=0.60),
    "pmos": lambda cell: cell.pmos(MARGIN, P_HIGH - 0.60, w=0.60),
}


@pytest.mark.parametrize("model", ["nmos", "pmos"])
def test_pcell_poly_passes(tmp_path, model):
    cell = row.Cell("pcell_poly_case", sites=4)
    PCELLS[model](cell)
    cell.write(tmp_path / "pcell.gds")


@pytest.mark.parametrize("model", ["nmos", "pmos"])
@pytest.mark.parametrize("raise_by, refused", [(0.0, False), (STEP, True)], ids=["at the limit", "one step closer"])
def test_pcell_poly_is_checked(tmp_path, model, raise_by, refused):
    # A raised limit puts the PCell's own gate end at or just inside it.
    limit = round(pcell_poly_gap(PCELLS[model]) + raise_by, 3)
    cell = row.Cell("pcell_poly_case", sites=4)
    cell.template = dataclasses.replace(TEMPLATE, poly_edge_um=limit)
    PCELLS[model](cell)
    if refused:
        with pytest.raises(row.LayoutError, match=re.escape(f"pcell_poly_case: GatPoly within {limit} um of an edge")):
            cell.write(tmp_path / "pcell.gds")
    else:
        cell.write(tmp_path / "pcell.gds")


# DRAWN SHAPES

def test_poly_contact_shapes(tmp_path):
    cell = row.Cell("contact_case", sites=4)
    cell.poly_contact(0.96, 2.10)
    cell.write(tmp_path / "contact.gds")
    layout, top = read(tmp_path / "contact.gds")

    # Cont 0.16 um, GatPoly 0.07 um around it, Metal1 0.05 um at the ends
    assert region(layout, top, 6, 0).bbox() == db.Box(880, 2020, 1040, 2180)
    assert region(layout, top, 5, 0).bbox() == db.Box(810, 1950, 1110, 2250)
    metal = region(layout, top, 8, 0) & db.Region(db.Box(500, 1000, 1400, 3000))
    assert metal.bbox() == db.Box(830, 1950, 1090, 2250)


def test_flat_poly_contact_shapes(tmp_path):
    cell = row.Cell("flat_contact_case", sites=4)
    cell.poly_contact(0.96, 2.10, flat=True)
    cell.write(tmp_path / "contact.gds")
    layout, top = read(tmp_path / "contact.gds")

    # Metal1 0.05 um at the ends and flush with the Cont above and below
    assert region(layout, top, 6, 0).bbox() == db.Box(880, 2020, 1040, 2180)
    assert region(layout, top, 5, 0).bbox() == db.Box(810, 1950, 1110, 2250)
    metal = region(layout, top, 8, 0) & db.Region(db.Box(500, 1000, 1400, 3000))
    assert metal.bbox() == db.Box(830, 2020, 1090, 2180)


def test_row_layers_span_the_cell(tmp_path):
    cell = row.Cell("layers_case", sites=4)
    cell.pmos(0.42, 3.34, w=1.26)
    cell.write(tmp_path / "layers.gds")
    layout, top = read(tmp_path / "layers.gds")
    t = cell.template

    def bbox(name):
        return region(layout, top, *row.LAYERS[name]).bbox()

    width = round(cell.width * 1000)
    assert bbox("NWell") == db.Box(0, round(t.nwell_edge_um * 1000), width, round(t.row_height_um * 1000))
    assert bbox("pSD") == db.Box(0, round(t.psd_edge_um * 1000), width, round(t.row_height_um * 1000))
    assert bbox("ThickGateOx") == db.Box(0, 0, width, round(t.row_height_um * 1000))
    assert bbox("nBuLay").empty()


def test_tap_ties(tmp_path):
    path = tmp_path / "ot_hv_tap.gds"
    result = run_script("ot_hv_tap.py", path)
    assert result.returncode == 0, result.stderr
    layout, top = read(path)
    active, nwell, psd = region(layout, top, 1, 0), region(layout, top, 31, 0), region(layout, top, 14, 0)

    nwell_tie = active & nwell
    substrate_tie = active - nwell
    assert nwell_tie.count() == 1 and substrate_tie.count() == 1
    assert (nwell_tie & psd).is_empty()
    assert (substrate_tie - psd).is_empty()
    assert region(layout, top, 32, 0).is_empty()


def test_tap_ties_at_the_template_span(tmp_path):
    # The tap arithmetic of the block reads the ties' x span from the template.
    path = tmp_path / "ot_hv_tap.gds"
    assert run_script("ot_hv_tap.py", path).returncode == 0
    layout, top = read(path)
    left, right = (round(x * 1000) for x in TEMPLATE.tap_tie_um)
    for tie in region(layout, top, 1, 0).each():
        assert (tie.bbox().left, tie.bbox().right) == (left, right)
    assert top.bbox().width() == round(TEMPLATE.tap_sites * TEMPLATE.site_width_um * 1000)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_nwell_ties_cut_the_psd_band(tmp_path, order):
    # pSD.d1 keeps the band 0.03 um off each tie.
    ties = [(0.80, 0.30), (2.10, 0.40)]
    cell = row.Cell("tie_case", sites=8)
    for x, w in (ties if order == "forward" else ties[::-1]):
        cell.ntap(x, 3.78, w, 0.60)
    cell.write(tmp_path / "ties.gds")
    layout, top = read(tmp_path / "ties.gds")
    active, psd = region(layout, top, 1, 0), region(layout, top, 14, 0)
    t = cell.template
    band = db.Region(db.Box(0, round(t.psd_edge_um * 1000), round(cell.width * 1000), round(t.row_height_um * 1000)))
    assert (active & psd).is_empty()
    gaps = sorted((box.bbox().left, box.bbox().right) for box in (band - psd).each())
    assert gaps == [(770, 1130), (2070, 2530)]


@pytest.mark.parametrize("name", ["ot_hv_dfrbp_sa_1", "ot_hv_dfrbp_hl_1"])
def test_wide_cell_ties_its_own_wells(tmp_path, name):
    # The cell is wider than the latch-up reach from the taps of a row, so every device must
    # lie within that reach of the cell's own ties.
    path = tmp_path / f"{name}.gds"
    result = run_script(f"{name}.py", path)
    assert result.returncode == 0, result.stderr
    layout, top = read(path)
    active, nwell, psd = region(layout, top, 1, 0), region(layout, top, 31, 0), region(layout, top, 14, 0)
    assert top.bbox().width() > TEMPLATE.latchup_um * 1000

    nwell_tie = (active & nwell) - psd
    substrate_tie = (active - nwell) & psd
    assert nwell_tie.count() == 1 and substrate_tie.count() == 1
    reach = TEMPLATE.latchup_um * 1000
    for devices, tie in (((active & nwell) & psd, nwell_tie), ((active - nwell) - psd, substrate_tie)):
        tie_box = tie.bbox()
        for device in devices.each():
            box = device.bbox()
            assert max(tie_box.left - box.left, box.right - tie_box.right) <= reach


def test_fill_holds_rows_and_no_device(tmp_path):
    path = tmp_path / "ot_hv_fill_1.gds"
    result = run_script("ot_hv_fill_1.py", path)
    assert result.returncode == 0, result.stderr
    layout, top = read(path)
    t = TEMPLATE
    width, height = round(t.site_width_um * 1000), round(t.row_height_um * 1000)
    for layer in ((1, 0), (5, 0), (6, 0)):
        assert region(layout, top, *layer).is_empty(), layer
    assert region(layout, top, 31, 0).bbox() == db.Box(0, round(t.nwell_edge_um * 1000), width, height)
    assert region(layout, top, 14, 0).bbox() == db.Box(0, round(t.psd_edge_um * 1000), width, height)
    assert region(layout, top, 44, 0).bbox() == db.Box(0, 0, width, height)
    assert region(layout, top, 16, 0).bbox() == db.Box(0, 0, width, height)
    half = round(t.rail_width_um * 500)
    rails = region(layout, top, 8, 0).merged()
    assert sorted(box.bbox().bottom for box in rails.each()) == [-half, height - half]


def test_pcell_pins_are_dropped(tmp_path):
    # ntap1 draws NWell.pin (31/2) and every device draws Metal1.pin (8/2); only the
    # ports keep pin shapes.
    path = tmp_path / "ot_hv_tap.gds"
    assert run_script("ot_hv_tap.py", path).returncode == 0
    layout, top = read(path)
    assert region(layout, top, 31, 2).is_empty()
    assert region(layout, top, 5, 2).is_empty()
    rails = db.Region(db.Box(0, -220, 1440, 220)) + db.Region(db.Box(0, 4820, 1440, 5260))
    assert (region(layout, top, 8, 2) - rails).is_empty()


def test_pin_shapes_and_labels(tmp_path):
    cell = row.Cell("pin_shape_case", sites=4)
    cell.nmos(0.40, 0.44, w=0.60)
    cell.pin("A", 0.36, 1.40, 0.62, 2.98)
    cell.write(tmp_path / "pins.gds")
    layout, top = read(tmp_path / "pins.gds")
    pins = region(layout, top, 8, 2)
    labels = sorted(shape.shape().text.string for shape in top.begin_shapes_rec(layout.layer(8, 25)))
    assert labels == ["A", "VDD", "VSS"]
    assert pins.count() == 3


# SCRIPT ERRORS

def test_unset_pdk_root_is_one_line(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ot_hv_tap.py"), str(tmp_path / "tap.gds")],
                            env=dict(environment, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        "layout/row.py: PDK_ROOT is not set, so the SG13_dev PCells of ihp-sg13g2 cannot be loaded"]


def test_kit_without_pcells_is_one_line(tmp_path):
    result = run_script("ot_hv_tap.py", tmp_path / "tap.gds", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        f"layout/row.py: no SG13_dev PCells under {tmp_path / 'nokit'}/ihp-sg13g2/libs.tech/klayout/python"]


def test_missing_output_argument(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ot_hv_tap.py")],
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.splitlines() == ["usage: ot_hv_tap.py OUTPUT.gds"]


# KIT PCELL TEMPORARY FILES

@pytest.mark.parametrize("name", ["ot_hv_dfrbp_sa_1", "ot_hv_dfrbp_hl_1"])
def test_layout_scripts_started_together(tmp_path, name):
    # A folder in the place of the kit's fixed file name fails any run that writes there.
    shared = tmp_path / "tmp"
    (shared / "via_stack_code_pre.py").mkdir(parents=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), TMPDIR=str(shared))
    runs = [subprocess.Popen([sys.executable, str(ROOT / "layout" / f"{name}.py"), str(tmp_path / f"{index}.gds")],
                             env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for index in range(4)]
    outputs = [run.communicate(timeout=600)[0] for run in runs]
    assert [run.returncode for run in runs] == [0, 0, 0, 0], outputs
    assert [path.name for path in shared.iterdir()] == ["via_stack_code_pre.py"]
