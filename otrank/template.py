import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "ot_hv_template.toml"
GRID_UM = 0.005
EPSILON = 1e-9

RULE_ID = re.compile(r"^[A-Za-z][A-Za-z0-9]*\.[a-z][0-9a-z]*$")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

FLOAT_KEYS = (
    "site_width_um", "metal1_pitch_um", "row_height_um", "rail_width_um", "pin_width_um",
    "pin_edge_cover_um", "nwell_edge_um", "psd_edge_um", "side_margin_um", "poly_edge_um",
    "latchup_um", "tapcell_distance_um",
)
BAND_KEYS = ("nmos_band_um", "pmos_band_um")
VALUE_KEYS = FLOAT_KEYS + BAND_KEYS + (
    "site_name", "pin_tracks_um", "pin_min_tracks", "tap_sites", "tap_tie_um", "tgo", "digibnd",
)
UNIT_INVERTER_KEYS = ("nmos_w_um", "nmos_l_um", "pmos_w_um", "pmos_l_um")
TABLE_KEYS = ("unit_inverter", "rules", "governed_by")
KIT_TECH_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

# Least sizes of the thick-oxide devices (Gat.a3, Gat.a4 and the least W of both)
MIN_W_UM = 0.30
MIN_L_NMOS_UM = 0.45
MIN_L_PMOS_UM = 0.40

# OpenROAD's tapcell checkerboard gives interior rows one tap every two distances, and
# the tap itself and the first cell beside it take up to 2 um of the latch-up reach.
TAP_RESERVE_UM = 2.0


class TemplateError(ValueError):
    pass


@dataclass
class Template:
    path: Path                      # the file it was read from
    site_name: str
    site_width_um: float
    metal1_pitch_um: float
    row_height_um: float
    rail_width_um: float
    pin_tracks_um: list
    pin_width_um: float
    pin_min_tracks: int
    pin_edge_cover_um: float
    nwell_edge_um: float
    psd_edge_um: float
    nmos_band_um: tuple
    pmos_band_um: tuple
    side_margin_um: float
    poly_edge_um: float
    latchup_um: float
    tapcell_distance_um: float
    tap_sites: int
    tap_tie_um: tuple
    tgo: bool
    digibnd: bool
    unit_inverter: dict
    rules: dict = field(default_factory=dict)
    governed_by: dict = field(default_factory=dict)

    def rule(self, name):
        if name not in self.rules:
            raise TemplateError(f"{self.path}: rule {name} is not in [rules]")
        return self.rules[name]["value_um"]

    @property
    def tracks(self):
        return round(self.row_height_um / self.metal1_pitch_um)

    def sites(self, width_um):
        count = width_um / self.site_width_um
        if abs(count - round(count)) > EPSILON:
            raise TemplateError(f"{self.path}: width {width_um} um is not a whole number of sites")
        return round(count)


def on_grid(value_um, grid_um=GRID_UM):
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


def kit_tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError(f"PDK_ROOT is not set, so the kit's technology LEF ({KIT_TECH_LEF}) cannot be found")
    return Path(root) / KIT_TECH_LEF


def _text(path, what):
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise TemplateError(f"{path}: {what} is not UTF-8 text (byte {error.start})") from None
    except OSError as error:
        raise TemplateError(f"{path}: cannot read {what} ({error.strerror})") from None


def lef_pitch(lef_path, layer):
    """PITCH of a routing layer in a technology LEF."""
    path = Path(lef_path)
    if not path.is_file():
        raise TemplateError(f"technology LEF not found: {path}")
    inside = False
    for line in _text(path, "technology LEF").splitlines():
        words = line.split()
        if words[:2] == ["LAYER", layer]:
            inside = True
        elif inside and words[:1] == ["END"]:
            break
        elif inside and words[:1] == ["PITCH"]:
            try:
                return float(words[1].rstrip(";"))
            except (IndexError, ValueError):
                raise TemplateError(f"{path}: garbled PITCH of {layer}: {line.strip()}") from None
    raise TemplateError(f"no PITCH for {layer} in {path}")


def _number(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{path}: {name} must be a number, got {value!r}")
    return float(value)


def _prose(entry):
    return len(entry.split()) >= 2 and "." not in entry


def _parse(data, path):
    def fail(message):
        raise TemplateError(f"{path}: {message}")

    # VALUES
    for key in VALUE_KEYS:
        if key not in data:
            fail(f"missing key {key}")
    for key in TABLE_KEYS:
        if key not in data:
            fail(f"missing table {key}")
    for key in data:
        if key not in VALUE_KEYS + TABLE_KEYS:
            fail(f"unknown key {key}")
    values = {"path": path}
    values.update({key: _number(data[key], key, path) for key in FLOAT_KEYS})
    for key in BAND_KEYS:
        band = data[key]
        if not isinstance(band, list) or len(band) != 2:
            fail(f"{key} must be [low, high]")
        values[key] = tuple(_number(y, key, path) for y in band)
    tracks = data["pin_tracks_um"]
    if not isinstance(tracks, list) or not tracks:
        fail("pin_tracks_um must be a list of y values")
    values["pin_tracks_um"] = [_number(y, "pin_tracks_um", path) for y in tracks]
    if not isinstance(data["site_name"], str) or not NAME.match(data["site_name"]):
        fail(f"site_name must be a name, got {data['site_name']!r}")
    values["site_name"] = data["site_name"]
    for key in ("pin_min_tracks", "tap_sites"):
        if not isinstance(data[key], int) or isinstance(data[key], bool):
            fail(f"{key} must be a whole number, got {data[key]!r}")
        values[key] = data[key]
    tie = data["tap_tie_um"]
    if not isinstance(tie, list) or len(tie) != 2:
        fail("tap_tie_um must be [left, right]")
    values["tap_tie_um"] = tuple(_number(x, "tap_tie_um", path) for x in tie)
    for key in ("tgo", "digibnd"):
        if not isinstance(data[key], bool):
            fail(f"{key} must be true or false, got {data[key]!r}")
        values[key] = data[key]

    # UNIT INVERTER
    unit = data["unit_inverter"]
    if not isinstance(unit, dict):
        fail("unit_inverter must be a table")
    for key in UNIT_INVERTER_KEYS:
        if key not in unit:
            fail(f"missing key unit_inverter.{key}")
    for key in unit:
        if key not in UNIT_INVERTER_KEYS:
            fail(f"unknown key unit_inverter.{key}")
    values["unit_inverter"] = {key: _number(unit[key], f"unit_inverter.{key}", path)
                               for key in UNIT_INVERTER_KEYS}

    # RULES
    rules = data["rules"]
    if not isinstance(rules, dict) or not rules:
        fail("rules must be a table of rules")
    for name, rule in rules.items():
        if not RULE_ID.match(name):
            fail(f"{name!r} in [rules] is not a rule name such as NW.c1")
        if not isinstance(rule, dict):
            fail(f"rule {name} must be a table")
        _number(rule.get("value_um"), f"rule {name} value_um", path)
        if rule.get("deck") not in ("default", "maximal", "none"):
            fail(f"rule {name}: deck must be default, maximal or none")
    values["rules"] = rules

    # GOVERNING RULES
    # An entry is a rule of [rules] or prose of two or more words without a dot, so a
    # misspelled rule such as NW.C1 cannot pass as prose.
    governed = data["governed_by"]
    if not isinstance(governed, dict):
        fail("governed_by must be a table")
    for key in governed:
        if key not in VALUE_KEYS:
            fail(f"unknown key governed_by.{key}")
    for key in VALUE_KEYS:
        entries = governed.get(key)
        if not isinstance(entries, list) or not entries:
            fail(f"governed_by has no rule for {key}")
        for entry in entries:
            if not isinstance(entry, str) or not (entry in rules or _prose(entry)):
                fail(f"governed_by.{key} entry {entry!r} is neither a rule in [rules] nor prose")
    values["governed_by"] = governed
    return Template(**values)


def check(template, tech_lef=None):
    """Raise TemplateError for the first value that breaks its rule."""
    t = template
    r = t.rule
    tech_lef = tech_lef or kit_tech_lef()

    def require(condition, rule, message):
        if not condition:
            raise TemplateError(f"{t.path}: {rule}: {message}")

    require(t.site_name != "CoreSite", "site", "the site must be our own, not CoreSite")
    for key in FLOAT_KEYS:
        value = getattr(t, key)
        require(value > 0, "range", f"{key} must be positive")
        require(on_grid(value), "grid", f"{key} = {value} is off the 5 nm grid")
    for key in ("pin_tracks_um",) + BAND_KEYS:
        for y in getattr(t, key):
            require(on_grid(y), "grid", f"{key} value {y} is off the 5 nm grid")

    # PITCHES
    require(math.isclose(t.site_width_um, lef_pitch(tech_lef, "Metal2")), "site",
            "site width must equal the Metal2 pitch")
    require(math.isclose(t.metal1_pitch_um, lef_pitch(tech_lef, "Metal1")), "site",
            "metal1_pitch_um must equal the Metal1 pitch")
    tracks = t.row_height_um / t.metal1_pitch_um
    require(abs(tracks - round(tracks)) < 1e-6 and round(tracks) >= 12, "height",
            "row height must be 12 or more whole Metal1 tracks")

    # RAILS AND PINS
    rail_inner = t.rail_width_um / 2
    require(t.rail_width_um >= r("M1.a") - EPSILON, "M1.a", "rail narrower than Metal1 width")
    require(t.rail_width_um > 0.3, "M1.e", "rails are drawn wider than 0.3 um")
    require(t.pin_width_um >= r("V1.a") + 2 * r("V1.c") - EPSILON, "V1.a",
            "pin bar too narrow for a Via1")
    require(t.pin_edge_cover_um >= r("V1.a") / 2 + r("V1.c") - EPSILON, "V1.c",
            "pin bar covers the site edge under its Via1 too little")
    previous = 0.0
    for y in t.pin_tracks_um:
        steps = y / t.metal1_pitch_um
        require(abs(steps - round(steps)) < 1e-6, "tracks", f"pin track {y} is off the Metal1 grid")
        require(y > previous, "tracks", "pin tracks must rise")
        previous = y
        wire = r("M1.a") / 2
        require(y - wire - rail_inner >= r("M1.e") - EPSILON, "M1.e",
                f"pin track {y} too close to the VSS rail")
        require(t.row_height_um - rail_inner - y - wire >= r("M1.e") - EPSILON, "M1.e",
                f"pin track {y} too close to the VDD rail")
    require(1 <= t.pin_min_tracks <= len(t.pin_tracks_um), "tracks", "pin_min_tracks out of range")

    # BANDS
    n_low, n_high = t.nmos_band_um
    p_low, p_high = t.pmos_band_um
    require(n_high - n_low >= MIN_W_UM - EPSILON, "band", "NMOS band narrower than one device")
    require(p_high - p_low >= MIN_W_UM - EPSILON, "band", "PMOS band narrower than one device")
    require(n_low - rail_inner >= r("M1.e") - EPSILON, "M1.e",
            "NMOS source Metal1 too close to the VSS rail")
    require(t.row_height_um - rail_inner - p_high >= r("M1.e") - EPSILON, "M1.e",
            "PMOS source Metal1 too close to the VDD rail")
    require(n_low >= r("TGO.c") - EPSILON, "TGO.c", "NMOS gate too close to the row's bottom edge")
    require(t.row_height_um - p_high >= r("TGO.c") - EPSILON, "TGO.c",
            "PMOS gate too close to the row's top edge")
    require(2 * n_low >= r("Act.b") - EPSILON, "Act.b", "Activ of flipped rows too close")

    # NWELL
    require(t.nwell_edge_um - n_high >= r("NW.d1") - EPSILON, "NW.d1", "NWell too close to N+Activ")
    require(t.nwell_edge_um - n_high >= r("NW.f1") - EPSILON, "NW.f1", "NWell too close to a substrate tie")
    require(p_low - t.nwell_edge_um >= r("NW.c1") - EPSILON, "NW.c1", "NWell encloses P+Activ too little")
    require(p_low - t.nwell_edge_um >= r("NW.e1") - EPSILON, "NW.e1", "NWell encloses an NWell tie too little")
    require(t.row_height_um - p_high >= r("NW.c1") - EPSILON, "NW.c1",
            "NWell encloses P+Activ too little at the top edge")
    require(t.row_height_um - t.nwell_edge_um >= r("NW.a") - EPSILON, "NW.a", "NWell band too narrow")
    require(2 * t.nwell_edge_um >= r("NW.b") - EPSILON, "NW.b", "NWell of flipped rows too close")

    # PSD
    require(t.psd_edge_um - n_high >= r("pSD.j1") - EPSILON, "pSD.j1", "pSD too close to an NFET gate")
    require(t.psd_edge_um - n_high >= r("pSD.d") - EPSILON, "pSD.d", "pSD too close to N+Activ")
    require(p_low - t.psd_edge_um >= r("pSD.i1") - EPSILON, "pSD.i1", "pSD encloses a PFET gate too little")
    require(p_low - t.psd_edge_um >= r("pSD.c") - EPSILON, "pSD.c", "pSD encloses P+Activ too little")

    # SIDES
    for rule in ("TGO.a", "NW.c1", "pSD.c"):
        require(t.side_margin_um >= r(rule) - EPSILON, rule, "side margin too small")

    # GATPOLY AT THE EDGES
    require(t.poly_edge_um >= r("Gat.b") / 2 - EPSILON, "Gat.b",
            "GatPoly of neighbouring cells would be closer than Gat.b")

    # TIES
    binding = min(("LU.a", "LU.b"), key=r)
    require(t.latchup_um <= r(binding) + EPSILON, binding, "latch-up distance above the rule")
    sites = t.tapcell_distance_um / t.site_width_um
    require(abs(sites - round(sites)) < 1e-6, "tapcell", "tapcell distance is not a whole number of sites")
    require(t.tapcell_distance_um + TAP_RESERVE_UM <= t.latchup_um + EPSILON, "LU.b",
            "tapcell distance leaves no room for the tap within the latch-up distance")
    left, right = t.tap_tie_um
    require(t.tap_sites >= 1, "tap", "tap_sites must be at least 1")
    require(on_grid(left) and on_grid(right), "grid", "tap_tie_um is off the 5 nm grid")
    require(0 < left < right < t.tap_sites * t.site_width_um, "tap", "tap_tie_um must lie inside the tap")

    # MARKERS
    require(t.tgo, "TGO.e", "ThickGateOx must cover every cell")
    require(t.digibnd, "DigiBnd", "DigiBnd must cover every cell, or the digital NWell values do not hold")

    # UNIT INVERTER
    unit = t.unit_inverter
    require(unit["nmos_w_um"] >= MIN_W_UM - EPSILON, "W", "unit NMOS narrower than 0.30 um")
    require(unit["pmos_w_um"] >= MIN_W_UM - EPSILON, "W", "unit PMOS narrower than 0.30 um")
    require(unit["nmos_l_um"] >= MIN_L_NMOS_UM - EPSILON, "Gat.a3", "unit NMOS shorter than 0.45 um")
    require(unit["pmos_l_um"] >= MIN_L_PMOS_UM - EPSILON, "Gat.a4", "unit PMOS shorter than 0.40 um")
    for key, value in unit.items():
        require(on_grid(value), "grid", f"unit_inverter.{key} is off the 5 nm grid")
    return template


def load(path=TEMPLATE, tech_lef=None):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template not found: {path}")
    try:
        data = tomllib.loads(_text(path, "template"))
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from error
    return check(_parse(data, path), tech_lef)
