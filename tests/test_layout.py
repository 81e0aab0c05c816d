import os
import subprocess
import sys

import klayout.db as db
import pytest

from otrank.devices import DeviceError
from otrank.template import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import row  # noqa: E402


def test_grid_refused_before_the_pcell_rounds():
    cell = row.Cell("grid_case", sites=4)
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        cell.nmos(0.40, 0.44, w=0.60, l=0.4546)


def test_drawn_gate_length():
    cell = row.Cell("length_case", sites=4)
    device = cell.nmos(0.40, 0.44, w=0.60, l=0.455)
    (left, right), = device.gates
    assert right - left == pytest.approx(0.455, abs=1e-6)


def test_device_outside_its_band():
    cell = row.Cell("band_case", sites=4)
    with pytest.raises(ValueError, match="leaves its band"):
        cell.nmos(0.40, 1.20, w=0.60)


def test_device_near_a_side():
    cell = row.Cell("side_case", sites=4)
    with pytest.raises(ValueError, match="to a side"):
        cell.pmos(0.30, 3.34, w=1.26)


PIN_CASES = [
    ((0.36, 1.50, 0.62, 2.24), "crosses 1 pin tracks"),
    ((0.36, 1.50, 0.62, 2.25), None),
    ((0.36, 1.40, 0.61, 2.98), "narrower"),
    ((1.23, 0.44, 1.54, 4.60), "no Via1 on a Metal2 track"),
    ((1.23, 0.44, 1.545, 4.60), None),
]


@pytest.mark.parametrize("bar, message", PIN_CASES)
def test_pin_rules(bar, message):
    cell = row.Cell("pin_case", sites=4)
    if message is None:
        cell.pin("A", *bar)
    else:
        with pytest.raises(ValueError, match=message):
            cell.pin("A", *bar)


def test_metal_on_a_side(tmp_path):
    cell = row.Cell("side_metal_case", sites=4)
    cell.box("Metal1", 0.05, 1.0, 0.40, 1.3)
    with pytest.raises(ValueError, match="of a side"):
        cell.write(tmp_path / "side.gds")


def test_row_layers_span_the_cell(tmp_path):
    cell = row.Cell("layers_case", sites=4)
    cell.pmos(0.42, 3.34, w=1.26)
    cell.write(tmp_path / "layers.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "layers.gds"))
    top = layout.top_cell()
    t = cell.template

    def bbox(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*row.LAYERS[name]))).bbox()

    width = round(cell.width * 1000)
    assert bbox("NWell") == db.Box(0, round(t.nwell_edge_um * 1000), width, round(t.row_height_um * 1000))
    assert bbox("pSD") == db.Box(0, round(t.psd_edge_um * 1000), width, round(t.row_height_um * 1000))
    assert bbox("ThickGateOx") == db.Box(0, 0, width, round(t.row_height_um * 1000))
    assert bbox("nBuLay").empty()


def test_tap_ties(tmp_path):
    path = tmp_path / "ot_hv_tap.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "ot_hv_tap.py"), str(path)], check=True,
                   env=dict(os.environ, PYTHONPATH=str(ROOT)))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*row.LAYERS[name])))

    active = region("Activ")
    nwell_tie = active & region("NWell")
    substrate_tie = active - region("NWell")
    assert nwell_tie.count() == 1 and substrate_tie.count() == 1
    assert (nwell_tie & region("pSD")).is_empty()
    assert (substrate_tie - region("pSD")).is_empty()
    assert region("nBuLay").is_empty()


def test_pin_shapes_and_labels(tmp_path):
    cell = row.Cell("pin_shape_case", sites=4)
    cell.nmos(0.40, 0.44, w=0.60)
    cell.pin("A", 0.36, 1.40, 0.62, 2.98)
    cell.write(tmp_path / "pins.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "pins.gds"))
    top = layout.top_cell()
    pins = db.Region(top.begin_shapes_rec(layout.layer(*row.LAYERS["Metal1.pin"])))
    labels = sorted(shape.shape().text.string
                    for shape in top.begin_shapes_rec(layout.layer(*row.LAYERS["Metal1.text"])))
    assert labels == ["A", "VDD", "VSS"]
    assert pins.count() == 3
