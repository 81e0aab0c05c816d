import re
from pathlib import Path

import pytest

from otrank import spice

CASES = Path(__file__).resolve().parent / "cases"


def inverter_deck(kit, corner="tt"):
    title, body = (CASES / "hv_inverter.sp").read_text().split("\n", 1)
    return f"{title}\n{spice.corner_lib(corner, kit)}\n{body}"


def check_inverter(run):
    assert run.values.keys() == {"vhigh", "tphl"}
    assert run.values["vhigh"] == pytest.approx(3.3, abs=0.01)
    assert 10e-12 < run.values["tphl"] < 1e-9


# WHOLE RUNS

def test_runs_with_wrong_pdk(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    kit = spice.kit_paths()
    run = spice.run_deck(tmp_path / "worker0", inverter_deck(kit), kit)
    check_inverter(run)

    spiceinit = (tmp_path / "worker0" / ".spiceinit").read_text()
    assert "$" not in spiceinit
    assert "set num_threads=1" in spiceinit
    assert spiceinit.count(str(kit.root)) == 4


def test_runs_without_pdk(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK", raising=False)
    kit = spice.kit_paths()
    check_inverter(spice.run_deck(tmp_path, inverter_deck(kit, "ss"), kit))


def test_missing_kit_names_every_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    kit = spice.kit_paths()
    with pytest.raises(spice.KitError) as error:
        spice.run_deck(tmp_path / "run", inverter_deck(kit), kit)
    for name in (*spice.OSDI_FILES, "cornerMOShv.lib"):
        assert name in str(error.value)
    assert not (tmp_path / "run").exists()


def test_one_missing_file_is_named(tmp_path):
    kit = spice.kit_paths(tmp_path / "nokit")
    for path in (*kit.osdi, kit.models):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    kit.osdi[1].unlink()
    with pytest.raises(spice.KitError, match="psp103_nqs.osdi") as error:
        spice.check_kit(kit)
    assert "psp103.osdi" not in str(error.value)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError, match="PDK_ROOT"):
        spice.kit_paths()


def test_corner_lines():
    kit = spice.kit_paths("pdk")
    assert spice.corner_lib("fs", kit).endswith("cornerMOShv.lib' mos_fs")
    assert spice.corner_lib("tt", kit, mismatch=True).endswith(" mos_tt_mismatch")
    with pytest.raises(ValueError):
        spice.corner_lib("nokit", kit)


def test_unloadable_osdi_fails_the_run(tmp_path):
    # ngspice exits 0 when an osdi file will not load and the deck does not use
    # its model, so only the log shows it.
    real = spice.kit_paths()
    kit = spice.kit_paths(tmp_path / "pdk")
    osdi_folder = kit.osdi[0].parent
    osdi_folder.mkdir(parents=True)
    for source, target in zip(real.osdi, kit.osdi):
        target.symlink_to(source)
    kit.osdi[1].unlink()
    kit.osdi[1].write_text("not a shared object\n")
    kit.models.parent.symlink_to(real.models.parent, target_is_directory=True)

    with pytest.raises(spice.SpiceError, match="psp103_nqs.osdi") as error:
        spice.run_deck(tmp_path / "run", inverter_deck(kit), kit)
    assert "exit status" not in str(error.value)


def test_deck_error_fails_the_run(tmp_path):
    kit = spice.kit_paths()
    deck = inverter_deck(kit).replace("sg13_hv_nmos w=", "sg13_hv_nmosx w=")
    with pytest.raises(spice.SpiceError, match="exit status 1") as error:
        spice.run_deck(tmp_path, deck, kit)
    assert "unknown subckt" in str(error.value)


def test_stale_log_is_not_read(tmp_path):
    (tmp_path / "deck.log").write_text("vhigh = 3.3\n")
    with pytest.raises(spice.SpiceError, match="no log"):
        spice.run_deck(tmp_path, "empty\n.end\n", ngspice="true")


def test_missing_ngspice(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run_deck(tmp_path, "empty\n.end\n", ngspice=str(tmp_path / "ngspice"))


def test_hung_run_is_stopped(tmp_path):
    stand_in = tmp_path / "slow"
    stand_in.write_text("#!/bin/sh\nexec sleep 30\n")
    stand_in.chmod(0o755)
    with pytest.raises(spice.SpiceError, match="still running"):
        spice.run_deck(tmp_path / "run", "empty\n.end\n", ngspice=str(stand_in), timeout=0.5)


# SESSION

def circuit(kit):
    """The inverter deck without its analysis, for a session to run."""
    lines = [line for line in inverter_deck(kit).splitlines() if not line.startswith((".tran", ".meas"))]
    return "\n".join(lines) + "\n"


FALL = "meas tran fall when v(out)=1.65 fall=1"


def test_session_runs_again_after_an_alter(tmp_path):
    kit = spice.kit_paths()
    with spice.Session(tmp_path, circuit(kit), kit, name="inverter") as session:
        first = session.command(["tran 5p 4n", FALL])
        moved = session.command(["alter @vin[pulse] = [ 0 3.3 2e-9 100e-12 100e-12 2e-9 4e-9 ]", "tran 5p 4n", FALL])
        again = session.command(["alter @vin[pulse] = [ 0 3.3 1e-9 100e-12 100e-12 2e-9 4e-9 ]", "tran 5p 4n", FALL])
    # the input edge moves by 1 ns, so the output edge does too
    assert moved["fall"] - first["fall"] == pytest.approx(1e-9, abs=1e-12)
    assert again == first
    log = (tmp_path / "inverter.log").read_text()
    assert log.count("fall") >= 3
    assert (tmp_path / "inverter.sp").read_text() == circuit(kit)


def test_session_error_names_the_command(tmp_path):
    kit = spice.kit_paths()
    with spice.Session(tmp_path, circuit(kit), kit) as session:
        session.command(["tran 5p 4n"])
        with pytest.raises(spice.SpiceError, match=r"deck\.log command 3:\n.*Error: measure\s+late") as error:
            session.command(["meas tran late when v(out)=1.65 fall=5"])
    assert "fall" not in str(error.value).split("Error")[0]


def test_session_fails_when_ngspice_ends(tmp_path):
    kit = spice.kit_paths()
    with spice.Session(tmp_path, circuit(kit), kit) as session:
        with pytest.raises(spice.SpiceError, match="command 2: ngspice ended"):
            session.command(["quit"])


def test_session_fails_on_a_deck_error(tmp_path):
    kit = spice.kit_paths()
    deck = circuit(kit).replace("sg13_hv_nmos w=", "sg13_hv_nmosx w=")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        with spice.Session(tmp_path, deck, kit) as session:
            session.command(["tran 5p 4n", FALL])


@pytest.mark.parametrize("script, message", [
    ("exec sleep 30", "command 1: ngspice still running after 0.5 s, stopped"),
    ("exit 3", "command 1: ngspice ended (exit status 3)"),
])
def test_session_stand_in_that_never_answers(tmp_path, script, message):
    stand_in = tmp_path / "stand_in"
    stand_in.write_text(f"#!/bin/sh\n{script}\n")
    stand_in.chmod(0o755)
    with pytest.raises(spice.SpiceError, match=re.escape(message)):
        spice.Session(tmp_path / "run", "empty\n.end\n", ngspice=str(stand_in), timeout=0.5)


def test_session_missing_ngspice(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.Session(tmp_path, "empty\n.end\n", ngspice=str(tmp_path / "ngspice"))


# LOG CHECK

GOOD_LOG = """
Circuit: hv inverter

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 820

  Measurements for Transient Analysis

vhigh               =  3.300000e+00
tphl                =  7.581587e-11 targ=  1.125816e-09 trig=  1.050000e-09
v(out) = 3.300002e+00

Total elapsed time (seconds) = 0.123
Maximum ngspice program size =   20.930 MB.
Stack = 0 bytes.
"""


def test_good_log():
    assert spice.check_log(GOOD_LOG) == {"vhigh": 3.3, "tphl": 7.581587e-11, "v(out)": 3.300002}


@pytest.mark.parametrize("lines, message", [
    # as written by ngspice 45 for an osdi file that is not there
    (['Error opening osdi lib "nokit/osdi/psp103.osdi": No such file or directory!',
      "Error: Library nokit/osdi/psp103.osdi couldn't be loaded!"], "psp103.osdi"),
    (["Unknown model type psp103va - ignored"], "psp103va"),
    (["Error: measure  tphl  trig(TRIG) : out of interval"], "out of interval"),
    (["Error on line 5 or its substitute:"], "line 5"),
    (["tphl = failed"], "tphl has no numeric value"),
    (["tphl = 7.5e-11x"], "tphl has no numeric value"),
    (["tphl = nan"], "tphl has no numeric value"),
    (["tphl ="], "tphl has no numeric value"),
    (["tphl = 7.5e-11", "tphl = 7.6e-11"], "printed again"),
])
def test_bad_log(lines, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.check_log(GOOD_LOG + "\n".join(lines) + "\n")


@pytest.mark.parametrize("text", [None, "", "\n  \n"])
def test_missing_or_empty_log(text):
    with pytest.raises(spice.SpiceError, match="log"):
        spice.check_log(text)


def test_memory_report_is_no_value():
    assert "Stack" not in spice.check_log(GOOD_LOG)
    assert spice.check_log("Stack = 0 bytes\n") == {"Stack": 0.0}


def test_repeated_equal_value_passes():
    assert spice.check_log("tphl = 7.5e-11\ntphl = 7.5e-11\n") == {"tphl": 7.5e-11}
