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


def test_pin_on_one_track():
    cell = row.Cell("pin_case", sites=4)
    with pytest.raises(ValueError, match="crosses 1 pin tracks"):
        cell.pin("A", 0.36, 1.50, 0.62, 2.24)


def test_pin_on_two_tracks():
    cell = row.Cell("pin_case", sites=4)
    cell.pin("A", 0.36, 1.50, 0.62, 2.25)


def test_pin_too_narrow():
    cell = row.Cell("pin_case", sites=4)
    with pytest.raises(ValueError, match="narrower"):
        cell.pin("A", 0.36, 1.40, 0.61, 2.98)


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

    width = int(round(cell.width * 1000))
    assert bbox("NWell") == db.Box(0, int(t.nwell_edge_um * 1000), width, int(t.row_height_um * 1000))
    assert bbox("pSD") == db.Box(0, int(t.psd_edge_um * 1000), width, int(t.row_height_um * 1000))
    assert bbox("ThickGateOx") == db.Box(0, 0, width, int(t.row_height_um * 1000))
    assert bbox("nBuLay").empty()


def test_pin_off_the_metal2_tracks():
    cell = row.Cell("track_case", sites=4)
    with pytest.raises(ValueError, match="no Via1 on a Metal2 track"):
        cell.pin("Y", 1.23, 0.44, 1.54, 4.60)


def test_pin_on_a_metal2_track():
    cell = row.Cell("track_case", sites=4)
    cell.pin("Y", 1.23, 0.44, 1.545, 4.60)
