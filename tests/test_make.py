import os
import shutil
import subprocess
from pathlib import Path

import pytest

from otrank import requirements
from otrank.requirements import RequirementsError

ROOT = Path(__file__).resolve().parent.parent
SKIPPED = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache")


@pytest.fixture
def copy(tmp_path):
    target = tmp_path / "otrank"
    shutil.copytree(ROOT, target, ignore=SKIPPED)
    return target


def make(folder, *targets, path=None):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    return subprocess.run(["make", "-C", str(folder), *targets], env=environment,
                          capture_output=True, text=True)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


# STALE BUILDS

def test_failed_layout_leaves_no_gds(copy):
    gds = copy / "build" / "gds" / "ot_hv_inv_1.gds"
    assert make(copy, "build/gds/ot_hv_inv_1.gds").returncode == 0
    assert gds.is_file()

    edit(copy / "layout" / "ot_hv_inv_1.py", "nmos(0.395, 0.44, w=0.60)", "nmos(0.395, 0.44, w=0.603)")
    result = make(copy, "build/gds/ot_hv_inv_1.gds")
    assert result.returncode != 0
    assert not gds.exists()
    errors = [line for line in result.stderr.splitlines() if not line.startswith("make")]
    assert errors == ["layout/ot_hv_inv_1.py: sg13_hv_nmos: W/ng = 0.60300 um is off the 5 nm grid"]


def test_failed_netlist_leaves_no_netlist(copy):
    netlist = copy / "build" / "netlist" / "ot_hv_inv_1.spice"
    assert make(copy, "build/netlist/ot_hv_inv_1.spice").returncode == 0
    assert netlist.is_file()

    edit(copy / "xschem" / "ot_hv_inv_1.sch", "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_nmoss.sym")
    result = make(copy, "build/netlist/ot_hv_inv_1.spice")
    assert result.returncode != 0
    assert not netlist.exists()


def test_symbol_edit_rebuilds_the_netlist(copy):
    assert make(copy, "build/netlist/ot_hv_inv_1.spice").returncode == 0
    assert make(copy, "-q", "build/netlist/ot_hv_inv_1.spice").returncode == 0
    symbol = copy / "xschem" / "ot_hv_inv_1.sym"
    later = (copy / "build" / "netlist" / "ot_hv_inv_1.spice").stat().st_mtime + 10
    os.utime(symbol, (later, later))
    assert make(copy, "-q", "build/netlist/ot_hv_inv_1.spice").returncode == 1


@pytest.fixture
def stand_in_signoff(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    marker = tmp_path / "signoff-ran"
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\ntouch '{marker}'\n")
    script.chmod(0o755)
    return folder, marker


def test_signoff_builds_first(copy):
    # A dry run, because the build now includes extraction and characterisation.
    result = make(copy, "-n", "signoff")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    last = lines.index("signoff run signoff/otrank.toml")
    for step in ("layout/ot_hv_tap.py build/gds/ot_hv_tap.gds", "-m otrank.lef ot_hv_inv_1",
                 "signoff extract signoff/otrank.toml ot_hv_dfrbp_tg_1", "-m otrank.characterise",
                 "-m otrank.verilog ot_hv_dfrbp_tg_1", "block/flow.tcl", "block/merge.py",
                 "-m otrank.taps build/block/6_final.def"):
        found = [number for number, line in enumerate(lines) if step in line]
        assert found and max(found) < last, step


def test_signoff_stops_on_a_failed_build(copy, stand_in_signoff):
    folder, marker = stand_in_signoff
    edit(copy / "layout" / "ot_hv_inv_1.py", "nmos(0.395, 0.44, w=0.60)", "nmos(0.395, 0.44, w=0.603)")
    result = make(copy, "signoff", path=folder)
    assert result.returncode != 0
    assert "layout/ot_hv_inv_1.py: sg13_hv_nmos: W/ng" in result.stderr
    assert not marker.exists()


@pytest.mark.parametrize("arguments, expected", [
    ((), "-m otrank.study --runs runs"),
    (("TOPOLOGY=ot_hv_dfrbp_tg_1", "LOAD=EE16", "RUNS=build/runs"),
     "-m otrank.study --topology ot_hv_dfrbp_tg_1 --load EE16 --runs build/runs"),
])
def test_study_slice(copy, arguments, expected):
    result = make(copy, "-n", "study", *arguments)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    study = [number for number, line in enumerate(lines) if expected in line]
    extraction = [number for number, line in enumerate(lines) if "signoff extract" in line]
    assert study and extraction and max(extraction) < study[0]


# PINNED PACKAGES

def test_packages_are_pinned():
    packages = requirements.pinned()
    assert any(package.startswith("klayout==") for package in packages)
    assert any(package.startswith("pytest==") for package in packages)


PYPROJECT = """[project]
name = "case"
dependencies = [{dependencies}]
[project.optional-dependencies]
test = [{test}]
"""


@pytest.mark.parametrize("dependencies, test, message", [
    ('"klayout"', '"pytest==9.2.0"', "not pinned to one version: klayout"),
    ('"klayout>=0.30"', '"pytest==9.2.0"', "not pinned to one version: klayout>=0.30"),
    ('"klayout==0.30.12"', '"pytest"', "not pinned to one version: pytest"),
    ('"klayout==0.30.12", 7', '"pytest==9.2.0"', "not pinned to one version: 7"),
])
def test_loose_package_fails(tmp_path, dependencies, test, message):
    path = tmp_path / "pyproject.toml"
    path.write_text(PYPROJECT.format(dependencies=dependencies, test=test))
    with pytest.raises(RequirementsError, match=message):
        requirements.pinned(path)


def test_pinned_case_passes(tmp_path):
    path = tmp_path / "pyproject.toml"
    path.write_text(PYPROJECT.format(dependencies='"klayout==0.30.12"', test='"pytest==9.2.0"'))
    assert requirements.pinned(path) == ["klayout==0.30.12", "pytest==9.2.0"]


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[project\n", "cannot read"),
    ('[project]\nname = "case"\n', "no project dependencies"),
    ('[project]\ndependencies = ["klayout==0.30.12"]\n', "no project dependencies"),
])
def test_missing_or_garbled_pyproject(tmp_path, text, message):
    path = tmp_path / "pyproject.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RequirementsError, match=message):
        requirements.pinned(path)


def test_command_fails_with_one_line(tmp_path):
    result = subprocess.run(["python3", "-m", "otrank.requirements", str(tmp_path / "none.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "not found" in result.stderr
