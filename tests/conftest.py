import shutil
import subprocess
from pathlib import Path

import pytest

from otrank import characterise

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED_CELLS = ("ot_hv_inv_1", "ot_hv_dfrbp_tg_1", "ot_hv_dfrbp_hl_1")


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """Netlists from `signoff extract` on freshly drawn layouts, and two broken copies of the
    inverter's. Extraction output is never committed, so the tests make their own."""
    targets = [f"build/extracted/{cell}.spice" for cell in EXTRACTED_CELLS]
    result = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    folder = tmp_path_factory.mktemp("netlists")
    found = {}
    for name in ("extracted", "garbled", "unknown_model"):
        found[name] = folder / name
        found[name].mkdir()
    for cell in EXTRACTED_CELLS:
        shutil.copy(ROOT / "build" / "extracted" / f"{cell}.spice", found["extracted"])

    inverter = (found["extracted"] / "ot_hv_inv_1.spice").read_text()
    assert inverter.count(".ends") == 1 and " sg13_hv_pmos " in inverter
    (found["garbled"] / "ot_hv_inv_1.spice").write_text(inverter.replace(".ends", "* .ends removed"))
    (found["unknown_model"] / "ot_hv_inv_1.spice").write_text(
        inverter.replace(" sg13_hv_pmos ", " sg13_hv_pmos_missing "))
    return found


@pytest.fixture(scope="session")
def flip_flop(netlists):
    """The extracted ot_hv_dfrbp_tg_1 as the characteriser reads it, and its netlist."""
    netlist = netlists["extracted"] / "ot_hv_dfrbp_tg_1.spice"
    ports = characterise.read_ports(netlist, "ot_hv_dfrbp_tg_1")
    return characterise.Cell("ot_hv_dfrbp_tg_1", characterise.cell_kind(ports), ports, 1.0), netlist

