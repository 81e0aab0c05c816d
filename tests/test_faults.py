import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
COPIED = ("layout", "otrank", "tech")


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for name in COPIED:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def apply(copy, patch):
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def built_layout(copy, cell):
    gds = copy / "build" / f"{cell}.gds"
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, f"layout/{cell}.py", str(gds)], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def gate_lengths(copy, cell):
    layout, top = built_layout(copy, cell)
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    gates = [polygon.bbox() for polygon in (poly & active).each_merged()]
    return sorted((round(box.width() * layout.dbu, 4), round(box.center().x * layout.dbu, 3)) for box in gates)


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug:"), first


def test_reset_length_fault_draws_one_longer_gate(tmp_path):
    clean = gate_lengths(project_copy(tmp_path / "clean"), "ot_hv_dfrbp_tg_1")
    copy = project_copy(tmp_path / "fault")
    apply(copy, ROOT / "tests" / "faults" / "reset_l.patch")
    faulty = gate_lengths(copy, "ot_hv_dfrbp_tg_1")

    assert {length for length, _ in clean} == {0.40, 0.45}
    assert len(clean) == len(faulty) == 28
    changed = sorted(set(faulty) - set(clean))
    assert [length for length, _ in changed] == [0.455]
    # the reset device of the master NAND, at x = 7.99 um
    assert changed[0][1] == pytest.approx(7.99, abs=0.01)


def drawn_layers(copy, cell):
    layout, top = built_layout(copy, cell)
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index)).merged()
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


# The s_stack wire runs under the devices from MN_S (column at x = 14.965 um) to MN_D
# (18.475 um), 0.44 to 0.60 um above the lower edge, with its contact pads at both ends.
S_STACK_WIRE = db.Box(14835, 440, 18605, 600)


def test_sense_node_fault_cuts_the_s_stack_wire(tmp_path):
    clean = drawn_layers(project_copy(tmp_path / "clean"), "ot_hv_dfrbp_sa_1")
    copy = project_copy(tmp_path / "fault")
    apply(copy, ROOT / "tests" / "faults" / "sa_node_cut.patch")
    faulty = drawn_layers(copy, "ot_hv_dfrbp_sa_1")

    assert set(clean) == set(faulty)
    for layer in clean:
        if layer != (8, 0):
            assert (clean[layer] ^ faulty[layer]).is_empty(), layer
    metal, faulty_metal = clean[(8, 0)], faulty[(8, 0)]
    assert (faulty_metal - metal).is_empty()
    cut = metal - faulty_metal
    assert not cut.is_empty()
    assert (cut - db.Region(S_STACK_WIRE)).is_empty()
    assert cut.bbox().width() > 3000


def printed_in(copy, script):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def worst_in(copy, values):
    return printed_in(copy, f"from otrank.characterise import worst; print(worst({values!r}))")


def test_worst_delay_fault_takes_the_least(tmp_path):
    values = {"clk0": 0.5, "clk1": 0.7}
    assert worst_in(project_copy(tmp_path / "clean"), values) == "('clk1', 0.7)"
    copy = project_copy(tmp_path / "fault")
    apply(copy, ROOT / "tests" / "faults" / "worst_delay_min.patch")
    assert worst_in(copy, values) == "('clk0', 0.5)"


def seed_lines_in(copy, seeds):
    return printed_in(copy, f"from otrank.mc import seed_option; print([seed_option(seed) for seed in {seeds!r}])")


def test_one_seed_fault_writes_one_seed_for_all(tmp_path):
    seeds = [1, 2, 50]
    assert seed_lines_in(project_copy(tmp_path / "clean"), seeds) == \
        "['.option seed=1', '.option seed=2', '.option seed=50']"
    copy = project_copy(tmp_path / "fault")
    apply(copy, ROOT / "tests" / "faults" / "mc_one_seed.patch")
    assert seed_lines_in(copy, seeds) == "['.option seed=1', '.option seed=1', '.option seed=1']"
