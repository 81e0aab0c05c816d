import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from otrank import template as row_template
from otrank.devices import DeviceError, check_size

# KIT PCELLS
# A missing kit ends in one line here, because the PCell import below would otherwise
# fail deep inside the kit's own modules.
if not os.environ.get("PDK_ROOT", "").strip():
    sys.exit("layout/row.py: PDK_ROOT is not set, so the SG13_dev PCells of ihp-sg13g2 cannot be loaded")
KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
if not (KIT_PYTHON / "sg13g2_pycell_lib").is_dir():
    sys.exit(f"layout/row.py: no SG13_dev PCells under {KIT_PYTHON}")
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]

# The kit writes each PCell module, preprocessed, to one fixed name in the temporary folder,
# runs it and deletes it. Two layout scripts started together then delete each other's copy
# (a fault build beside another GDS build failed so in signoff), so each run gets its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="otrank_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "DigiBnd": (16, 0),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# PCell layers that the row replaces with its own shapes
ROW_LAYERS = ("NWell", "pSD", "ThickGateOx", "nBuLay")
PCELL_PINS = ("Metal1.pin", "GatPoly.pin", "NWell.pin")

CONTACT = 0.16                    # Cnt.a
POLY_ENCLOSURE = 0.07             # Cnt.d
METAL1_ENCLOSURE = 0.05           # M1.c1
SIDE_METAL_UM = 0.11              # inner Metal1 from the left and right edge (half of M1.e)
PSD_TIE_ENCLOSURE = 0.03          # pSD.c1
PSD_TIE_SPACE = 0.03              # pSD.d1
EPSILON = 1e-9

try:
    TEMPLATE = row_template.load()
except row_template.TemplateError as error:
    sys.exit(f"layout/row.py: {error}")


class LayoutError(ValueError):
    pass


def dbu(value_um):
    return int(round(value_um * 1000))


class Device:
    """One placed transistor with its gate and diffusion columns in um."""

    def __init__(self, model, region_by_layer):
        self.model = model
        active = region_by_layer["Activ"].bbox()
        self.left, self.bottom = active.left / 1000, active.bottom / 1000
        self.right, self.top = active.right / 1000, active.top / 1000
        gates = region_by_layer["GatPoly"] & region_by_layer["Activ"]
        self.gates = sorted((box.left / 1000, box.right / 1000) for box in (polygon.bbox() for polygon in gates.each_merged()))
        self.columns = sorted((box.left / 1000, box.right / 1000)
                              for box in (polygon.bbox() for polygon in region_by_layer["Metal1"].each_merged()))


class Cell:
    """A row cell drawn on the template: devices and ties from the kit PCells, rows of
    NWell, pSD, ThickGateOx and DigiBnd drawn once over the whole cell."""

    def __init__(self, name, sites, psd_band=True):
        self.template = TEMPLATE
        self.name = name
        self.width = round(sites * TEMPLATE.site_width_um, 6)
        self.height = TEMPLATE.row_height_um
        self.psd_band = psd_band
        self.psd_islands = []
        self.psd_gaps = []
        self.pins = []
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise LayoutError("SG13_dev PCell library did not load")

    # SHAPES
    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer(layer)).insert(
            db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def label(self, name, x, y):
        self.top.shapes(self.layer("Metal1.text")).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))

    def pin(self, name, x0, y0, x1, y1):
        """A Metal1 pin bar with its pin shape and label."""
        if name not in ("VDD", "VSS"):
            self._check_pin(name, x0, y0, x1, y1)
        self.box("Metal1", x0, y0, x1, y1)
        self.pins.append((name, (x0, y0, x1, y1)))

    def _check_pin(self, name, x0, y0, x1, y1):
        t = self.template
        left, right = min(x0, x1), max(x0, x1)
        bottom, top = min(y0, y1), max(y0, y1)
        if right - left < t.pin_width_um - EPSILON:
            raise LayoutError(f"{self.name}: pin {name} narrower than {t.pin_width_um} um")

        # Via1 on a Metal2 track at a site edge
        cover = t.pin_edge_cover_um
        first = math.ceil((left + cover) / t.site_width_um - EPSILON)
        if first * t.site_width_um + cover > right + EPSILON:
            raise LayoutError(f"{self.name}: pin {name} holds no Via1 on a Metal2 track at a site edge "
                              f"({cover} um of Metal1 each side of the edge)")

        # Via1 on the pin tracks
        reach = t.rule("V1.a") / 2 + t.rule("V1.c1")
        crossed = [y for y in t.pin_tracks_um if bottom <= y - reach + EPSILON and y + reach <= top + EPSILON]
        if len(crossed) < t.pin_min_tracks:
            raise LayoutError(f"{self.name}: pin {name} crosses {len(crossed)} pin tracks, "
                              f"fewer than {t.pin_min_tracks}")

    def poly_contact(self, x, y, flat=False):
        """Cont on GatPoly centred at (x, y), with its poly and Metal1 pads. A flat pad is
        only as tall as the Cont, for a horizontal Metal1 run through it."""
        half = CONTACT / 2
        poly = half + POLY_ENCLOSURE
        metal_half_height = half if flat else poly
        self.box("GatPoly", x - poly, y - poly, x + poly, y + poly)
        self.box("Cont", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - METAL1_ENCLOSURE, y - metal_half_height,
                 x + half + METAL1_ENCLOSURE, y + metal_half_height)

    # DEVICES
    def _place(self, pcell, params, x, y):
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise LayoutError(f"PCell {pcell} not found in SG13_dev")
        active = db.Region(variant.begin_shapes_rec(self.layer("Activ"))).bbox()
        shift = db.Trans(dbu(x) - active.left, dbu(y) - active.bottom)
        self.top.insert(db.CellInstArray(variant.cell_index(), shift))
        return {name: db.Region(variant.begin_shapes_rec(self.layer(name))).transformed(shift)
                for name in ("Activ", "GatPoly", "Metal1")}

    def _device(self, model, x, y, w, l, ng):
        pcell = check_size(model, w, l, ng)
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}
        return Device(model, self._place(pcell, params, x, y))

    def nmos(self, x, y, w, l=0.45, ng=1):
        """NMOS with the lower left corner of its Activ at (x, y)."""
        device = self._device("sg13_hv_nmos", x, y, w, l, ng)
        low, high = self.template.nmos_band_um
        self._in_band(device, low, high)
        return device

    def pmos(self, x, y, w, l=0.40, ng=1):
        device = self._device("sg13_hv_pmos", x, y, w, l, ng)
        low, high = self.template.pmos_band_um
        self._in_band(device, low, high)
        return device

    def _in_band(self, device, low, high):
        margin = self.template.side_margin_um
        if device.bottom < low - EPSILON or device.top > high + EPSILON:
            raise LayoutError(f"{self.name}: {device.model} Activ {device.bottom}..{device.top} "
                             f"leaves its band {low}..{high}")
        if device.left < margin - EPSILON or device.right > self.width - margin + EPSILON:
            raise LayoutError(f"{self.name}: {device.model} Activ closer than {margin} um to a side")

    def ntap(self, x, y, w, l):
        """NWell tie, lower left corner of its Activ at (x, y)."""
        # A tie under the pSD band would turn P+, so the band leaves a gap over it.
        if self.psd_band:
            self.psd_gaps.append((x - PSD_TIE_SPACE, x + w + PSD_TIE_SPACE))
        return self._place("ntap1", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)

    def ptap(self, x, y, w, l):
        shapes = self._place("ptap1", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)
        self.psd_islands.append((x - PSD_TIE_ENCLOSURE, y - PSD_TIE_ENCLOSURE,
                                 x + w + PSD_TIE_ENCLOSURE, y + l + PSD_TIE_ENCLOSURE))
        return shapes

    # FINISH
    def finish(self):
        t = self.template
        self.top.flatten(-1, True)

        # ntap1 draws an nBuLay under every tie. A buried layer per tap would break NBL.b
        # between the taps of neighbouring rows, and the digital well needs none, so it goes.
        for name in ROW_LAYERS + PCELL_PINS:
            self.top.shapes(self.layer(name)).clear()

        self.box("NWell", 0, t.nwell_edge_um, self.width, self.height)
        if self.psd_band:
            left = 0
            for gap_left, gap_right in sorted(self.psd_gaps):
                self.box("pSD", left, t.psd_edge_um, gap_left, self.height)
                left = gap_right
            self.box("pSD", left, t.psd_edge_um, self.width, self.height)
        for island in self.psd_islands:
            self.box("pSD", *island)
        if t.tgo:
            self.box("ThickGateOx", 0, 0, self.width, self.height)
        if t.digibnd:
            self.box("DigiBnd", 0, 0, self.width, self.height)
        self.box("prBoundary", 0, 0, self.width, self.height)

        half = t.rail_width_um / 2
        self.pin("VSS", 0, -half, self.width, half)
        self.pin("VDD", 0, self.height - half, self.width, self.height + half)
        for name, (x0, y0, x1, y1) in self.pins:
            self.box("Metal1.pin", x0, y0, x1, y1)
            self.label(name, (x0 + x1) / 2, (y0 + y1) / 2)
        self._check_sides()
        self._check_poly()

    def _check_sides(self):
        inner = db.Region(self.top.begin_shapes_rec(self.layer("Metal1")))
        half = self.template.rail_width_um / 2
        rails = db.Region(db.Box(0, dbu(-half), dbu(self.width), dbu(half)))
        rails.insert(db.Box(0, dbu(self.height - half), dbu(self.width), dbu(self.height + half)))
        inner = (inner - rails).merged()
        keep = db.Box(dbu(SIDE_METAL_UM), dbu(-half), dbu(self.width - SIDE_METAL_UM), dbu(self.height + half))
        outside = inner - db.Region(keep)
        if not outside.is_empty():
            raise LayoutError(f"{self.name}: inner Metal1 within {SIDE_METAL_UM} um of a side: {outside.bbox()}")

    def _check_poly(self):
        poly = db.Region(self.top.begin_shapes_rec(self.layer("GatPoly"))).merged()
        edge = self.template.poly_edge_um
        keep = db.Box(dbu(edge), dbu(edge), dbu(self.width - edge), dbu(self.height - edge))
        outside = poly - db.Region(keep)
        if not outside.is_empty():
            offending = next(poly.interacting(outside).each()).bbox()
            raise LayoutError(f"{self.name}: GatPoly within {edge} um of an edge: {offending}")

    def write(self, path):
        self.finish()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)


# ROUTING
WIRE = 0.16                      # Metal1 width of a level or a drop
METAL_PAD = CONTACT / 2 + METAL1_ENCLOSURE   # half width of Metal1 on a poly contact


def gate_x(device, index=0):
    left, right = device.gates[index]
    return round((left + right) / 2, 3)


def column_x(device, index):
    left, right = device.columns[index]
    return round((left + right) / 2, 3)


class Router:
    """Metal1 and GatPoly wiring of a cell by levels, drops and rail straps."""

    def __init__(self, cell):
        self.cell = cell

    def metal(self, x0, y0, x1, y1):
        self.cell.box("Metal1", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        self.cell.box("GatPoly", x0, y0, x1, y1)

    def contact(self, x, y):
        self.cell.poly_contact(x, y, flat=True)

    def level(self, y, x0, x1):
        """Horizontal Metal1 run at a level, reaching over the pads at both ends."""
        left, right = min(x0, x1), max(x0, x1)
        self.metal(left - METAL_PAD, y - WIRE / 2, right + METAL_PAD, y + WIRE / 2)

    def drop(self, x, y0, y1):
        """Vertical Metal1 from a diffusion column or pad to a level."""
        self.metal(x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)

    def to_vss(self, device, index):
        left, right = device.columns[index]
        self.metal(left, 0, right, device.bottom + 0.1)

    def to_vdd(self, device, index):
        left, right = device.columns[index]
        self.metal(left, device.top - 0.1, right, self.cell.height)


def main(draw):
    """Run a cell script's draw() and write its GDS, with any error as one line."""
    script = Path(sys.argv[0]).name
    if len(sys.argv) != 2:
        sys.exit(f"usage: {script} OUTPUT.gds")
    try:
        draw().write(sys.argv[1])
    except (LayoutError, DeviceError, row_template.TemplateError) as error:
        sys.exit(f"layout/{script}: {error}")
