import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from otrank import template

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "taps"
LEF = ROOT / "lef"


@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "ot_hv_tap.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ot_hv_tap.py"), str(path)],
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def taps_only(tmp_path):
    text = (CASES / "two_taps.def").read_text()
    text = text.replace("COMPONENTS 3 ;", "COMPONENTS 2 ;").replace(
        "    - bit ot_hv_dfrbp_tg_1 + PLACED ( 6240 5040 ) N ;\n", "")
    path = tmp_path / "taps.def"
    path.write_text(text)
    return path


def merge(tmp_path, def_file, gds, lef):
    output = tmp_path / "block.gds"
    result = subprocess.run([sys.executable, str(ROOT / "block" / "merge.py"), str(def_file), str(output),
                             "--gds", *map(str, gds), "--tech-lef", str(template.kit_tech_lef()),
                             "--lef", *map(str, lef)],
                            capture_output=True, text=True)
    return result, output


def test_merge_puts_the_cell_layout_in(tmp_path, tap_gds):
    result, output = merge(tmp_path, taps_only(tmp_path), [tap_gds], [LEF / "ot_hv_tap.lef", LEF / "ot_hv_site.lef"])
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{output}: two_taps, 1 cells from GDS\n"
    layout = db.Layout()
    layout.read(str(output))
    top = layout.top_cell()
    ties = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    assert ties.count() == 4                      # two ties in each of two taps
    assert ties.bbox().left == 4800 + 330         # the left endcap's ties, as drawn


def test_merge_refuses_a_cell_without_gds(tmp_path, tap_gds):
    result, output = merge(tmp_path, CASES / "two_taps.def", [tap_gds],
                           [LEF / "ot_hv_tap.lef", LEF / "ot_hv_dfrbp_tg_1.lef", LEF / "ot_hv_site.lef"])
    assert result.returncode == 1
    assert result.stderr.splitlines()[-1] == "block/merge.py: placed cells with no GDS given: ot_hv_dfrbp_tg_1"
    assert not output.exists()


def test_merge_refuses_a_missing_def(tmp_path, tap_gds):
    result, output = merge(tmp_path, tmp_path / "nowhere.def", [tap_gds], [LEF / "ot_hv_tap.lef"])
    assert result.returncode == 1
    assert result.stderr == f"block/merge.py: no file {tmp_path / 'nowhere.def'}\n"


def test_merge_refuses_a_missing_kit(tmp_path, tap_gds):
    result = subprocess.run([sys.executable, str(ROOT / "block" / "merge.py"), str(taps_only(tmp_path)),
                             str(tmp_path / "out.gds"), "--gds", str(tap_gds),
                             "--tech-lef", str(template.kit_tech_lef()), "--lef", str(LEF / "ot_hv_tap.lef")],
                            env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith(f"block/merge.py: no file {tmp_path / 'nokit'}/ihp-sg13g2/")

