import math
import re
from pathlib import Path

import jinja2
import pytest

from otrank import bench, cu, spice, template

CASES = Path(__file__).resolve().parent / "cases" / "cu"
EPSILON_0 = 8.8541878128e-12         # F/m
RESISTANCE = "100k"
BISECTION_STEPS = 14
AGREEMENT = 0.15

CASE_DECKS = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)


def with_models(name, kit, corner="tt"):
    title, body = (CASES / name).read_text().split("\n", 1)
    return f"{title}\n{spice.corner_lib(corner, kit)}\n{body}"


def log(qrise="-3.00000e-15", qfall="2.00000e-15", rise_window=("5.00000e-10", "4.50000e-09"),
        fall_window=("4.50000e-09", "9.00000e-09")):
    lines = ["  Measurements for Transient Analysis", ""]
    if qrise is not None:
        lines.append(f"qrise               =   {qrise} from=  {rise_window[0]} to=  {rise_window[1]}")
    if qfall is not None:
        lines.append(f"qfall               =   {qfall} from=  {fall_window[0]} to=  {fall_window[1]}")
    return "\n".join(lines + ["", "Total analysis time (seconds) = 0.1", ""])


@pytest.fixture(scope="module")
def kit():
    return spice.kit_paths()


@pytest.fixture(scope="module")
def typical(kit, tmp_path_factory):
    return cu.measure("tt", tmp_path_factory.mktemp("cu_tt"), kit)


# SIMULATED CORNERS

def test_typical_value(typical):
    # Once every node has settled, the source takes back on the falling edge the
    # charge that it gave on the rising edge.
    assert typical.corner == "tt"
    assert typical.value_f == pytest.approx((typical.rise_f + typical.fall_f) / 2)
    assert typical.rise_f == pytest.approx(typical.fall_f, rel=0.01)


def test_slow_corner_differs(typical, kit, tmp_path):
    slow = cu.measure("ss", tmp_path, kit)
    assert slow.corner == "ss"
    assert slow.rise_f > 0 and slow.fall_f > 0
    assert abs(slow.value_f / typical.value_f - 1) > 0.01
    deck = (tmp_path / "cu_ss.sp").read_text()
    assert " mos_ss" in deck and ".temp 125" in deck and ".param vdd=3" in deck


def test_deck_takes_the_unit_inverter(kit):
    unit = template.load().unit_inverter
    deck = cu.deck("tt", "tt", 3.3, 25, kit)
    for device, width, length in (("sg13_hv_nmos", unit["nmos_w_um"], unit["nmos_l_um"]),
                                  ("sg13_hv_pmos", unit["pmos_w_um"], unit["pmos_l_um"])):
        assert len(re.findall(rf"{device} w={width:g}u l={length:g}u ", deck)) == 2
    assert "1.33333e-09 {vdd}" in deck and "5.33333e-09 0)" in deck


# SECOND SIMULATION: RESISTOR STEP

def agrees(reference, value):
    return abs(reference / value - 1) <= AGREEMENT


def test_agreement_limit():
    assert agrees(1.149, 1.0) and agrees(0.851, 1.0)
    assert not agrees(1.151, 1.0) and not agrees(0.849, 1.0)
    assert not agrees(2.0, 1.0) and not agrees(1.0, 2.0)


def crossing_times(folder, deck, kit):
    values = spice.run_deck(folder, deck, kit, name="step").values
    return values["trise"], values["tfall"]


def test_resistor_step_agrees(typical, kit, tmp_path):
    # The linear capacitor that the input node matches through 100 kOhm. Its value is
    # below C_u, because the Miller charge of the output has only partly arrived when
    # the input crosses half the supply.
    unit = template.load().unit_inverter
    settings = {"vdd": "3.3", "half": "1.65", "resistance": RESISTANCE}
    inverter = CASE_DECKS.get_template("step_inverter.sp.j2").render(
        corner="tt", models=spice.corner_lib("tt", kit), temp="25", **settings,
        **{name: f"{value:g}" for name, value in unit.items()})
    targets = crossing_times(tmp_path / "inverter", inverter, kit)

    capacitor = CASE_DECKS.get_template("step_capacitor.sp.j2")
    low = [0.1e-15, 0.1e-15]
    high = [10e-15, 10e-15]
    for step in range(BISECTION_STEPS):
        middle = [math.sqrt(a * b) for a, b in zip(low, high)]
        deck = capacitor.render(rise_f=f"{middle[0]:.6g}", fall_f=f"{middle[1]:.6g}", **settings)
        times = crossing_times(tmp_path / f"capacitor{step}", deck, kit)
        for edge in range(2):
            if times[edge] < targets[edge]:
                low[edge] = middle[edge]
            else:
                high[edge] = middle[edge]
    rise, fall = (math.sqrt(a * b) for a, b in zip(low, high))

    assert high[0] / low[0] < 1.001 and high[1] / low[1] < 1.001
    assert agrees((rise + fall) / 2, typical.value_f), (rise, fall, typical)


# HAND CALCULATION

def oxide_capacitance(device, kit):
    # toxo and epsroxo of .model sg13g2_hv_{device}_psp in sg13g2_moshv_parm.lib, with
    # toxo scaled by the parameter sg13g2_hv_{device}_toxo of section mos_tt of cornerMOShv.lib.
    card = (kit.models.parent / "sg13g2_moshv_parm.lib").read_text()
    model = re.search(rf"^\.model sg13g2_hv_{device}_psp .*?(?=^\.model)", card, re.MULTILINE | re.DOTALL)
    assert model, f"no model sg13g2_hv_{device}_psp in the kit's hv parameter file"
    thickness = re.search(rf"\btoxo\s*=\s*'([-+.0-9eE]+)\*sg13g2_hv_{device}_toxo'", model.group(0))
    permittivity = re.search(r"\bepsroxo\s*=\s*([-+.0-9eE]+)", model.group(0))
    assert thickness and permittivity, f"no toxo or epsroxo in sg13g2_hv_{device}_psp"

    corners = kit.models.read_text()
    section = re.search(r"^\.LIB mos_tt\n(.*?)^\.ENDL mos_tt", corners, re.MULTILINE | re.DOTALL)
    assert section, "no section mos_tt in cornerMOShv.lib"
    factor = re.search(rf"\.param sg13g2_hv_{device}_toxo\s*=\s*([-+.0-9eE]+)", section.group(1))
    assert factor, f"no sg13g2_hv_{device}_toxo in section mos_tt"
    return float(permittivity.group(1)) * EPSILON_0 / (float(thickness.group(1)) * float(factor.group(1)))


def test_hand_calculation(typical, kit):
    unit = template.load().unit_inverter
    intrinsic = sum(unit[f"{device}_w_um"] * unit[f"{device}_l_um"] * 1e-12 * oxide_capacitance(device, kit)
                    for device in ("nmos", "pmos"))
    assert 1.0 * intrinsic <= typical.value_f <= 1.6 * intrinsic, (intrinsic, typical)


# LOG PARSER

def test_parse_mean_of_both_edges():
    first = cu.parse(log("-3.00000e-15", "2.00000e-15"), "tt", 2.0)
    assert (first.rise_f, first.fall_f, first.value_f) == pytest.approx((1.5e-15, 1.0e-15, 1.25e-15))
    second = cu.parse(log("-2.00000e-15", "3.00000e-15"), "tt", 2.0)
    assert (second.rise_f, second.fall_f, second.value_f) == pytest.approx((1.0e-15, 1.5e-15, 1.25e-15))
    assert str(second) == "tt C_u = 1.250 fF (rise 1.00, fall 1.50)"


@pytest.mark.parametrize("qrise, qfall, message", [
    ("0.00000e+00", "2.00000e-15", "tt: rising edge charge 0 C is not positive"),
    ("1.00000e-15", "2.00000e-15", "tt: rising edge charge -1e-15 C is not positive"),
    ("-2.00000e-15", "0.00000e+00", "tt: falling edge charge 0 C is not positive"),
    ("-2.00000e-15", "-1.00000e-15", "tt: falling edge charge -1e-15 C is not positive"),
])
def test_parse_refuses_charge_of_wrong_sign(qrise, qfall, message):
    with pytest.raises(cu.CuError, match=f"^{re.escape(message)}$"):
        cu.parse(log(qrise, qfall), "tt", 2.0)


@pytest.mark.parametrize("charge, passes", [
    (2 * 0.1e-15, True), (2 * 0.0999e-15, False), (2 * 100e-15, True), (2 * 100.1e-15, False),
])
def test_parse_limits_of_each_edge(charge, passes):
    for rise, fall, edge in ((charge, 2e-15, "rising"), (2e-15, charge, "falling")):
        text = log(f"{-rise:.5e}", f"{fall:.5e}")
        if passes:
            cu.parse(text, "tt", 2.0)
        else:
            with pytest.raises(cu.CuError, match=f"^tt: {edge} edge gives .* fF, outside 0.1 fF to 100 fF$"):
                cu.parse(text, "tt", 2.0)


@pytest.mark.parametrize("window, passes", [
    (("5.00004e-10", "4.50000e-09"), True),
    (("5.00006e-10", "4.50000e-09"), False),
    (("5.00000e-10", "4.49996e-09"), True),
    (("5.00000e-10", "4.49994e-09"), False),
    (("nan", "4.50000e-09"), False),
])
def test_parse_checks_the_integrated_window(window, passes):
    text = log(rise_window=window)
    if passes:
        cu.parse(text, "tt", 2.0)
    else:
        with pytest.raises(cu.CuError, match=r"^tt: measure qrise integrated from \S+ s to \S+ s, "
                                             r"not over its window 5e-10 s to 4.5e-09 s$"):
            cu.parse(text, "tt", 2.0)


@pytest.mark.parametrize("text, message", [
    (log(qfall=None), "tt: no measure qfall in case.log"),
    (log(qrise=None), "tt: no measure qrise in case.log"),
    (log().replace("from=", "frm="), "tt: case.log line 3: unparsed measure line: qrise"),
    (log(rise_window=("5e-10s", "4.5e-09")), "tt: case.log line 3: unparsed measure line: qrise"),
    (log(qrise="nan"), "tt: case.log: line 3: qrise has no numeric value"),
    (log() + "Error: measure qfall failed\n", "tt: case.log: line 7: Error: measure qfall failed"),
    ("", "tt: case.log: log is empty"),
    (None, "tt: case.log: no log"),
])
def test_parse_refuses_garbled_log(text, message):
    with pytest.raises(cu.CuError, match=f"^{re.escape(message)}"):
        cu.parse(text, "tt", 2.0, source="case.log")


# FAILED RUNS

def test_bad_window_fails(kit, tmp_path):
    with pytest.raises(cu.CuError, match=r"^tt: measure qfall integrated from nan s to 9e-09 s, "
                                         r"not over its window 4.5e-09 s to 9e-09 s$"):
        cu.run("tt", 3.3, with_models("bad_window.sp", kit), tmp_path, kit)


def test_ngspice_error_is_one_line(kit, tmp_path):
    with pytest.raises(cu.CuError, match=r"^tt: \S+cu_tt.sp failed: ngspice exit status 1; .*"
                                         r"Error: unknown subckt: xn1 ") as error:
        cu.run("tt", 3.3, with_models("unknown_device.sp", kit), tmp_path, kit)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("name", ["ff", "nokit"])
def test_unknown_corner(name, tmp_path):
    with pytest.raises(cu.CuError, match=f"^corner '{name}' is not in signoff/otrank.limits.toml, which has tt, ss$"):
        cu.measure(name, tmp_path)
    assert not any(tmp_path.iterdir())


def test_missing_kit(tmp_path):
    kit = spice.kit_paths(tmp_path / "nokit")
    with pytest.raises(spice.KitError, match="kit files missing under") as error:
        cu.measure("tt", tmp_path / "run", kit)
    for name in (*spice.OSDI_FILES, "cornerMOShv.lib"):
        assert name in str(error.value)


def test_garbled_limits(monkeypatch, tmp_path):
    read = bench.corners
    monkeypatch.setattr(bench, "corners", lambda: read(CASES / "garbled_limits.toml"))
    with pytest.raises(cu.CuError, match=r"^tt: \S+garbled_limits.toml: cannot read \(.+\)$"):
        cu.measure("tt", tmp_path)


def test_unknown_process(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "corners", lambda: {"tt": ("nokit", 3.3, 25.0)})
    with pytest.raises(cu.CuError, match=r"^tt: unknown corner 'nokit', expected one of tt, ss, ff, sf, fs$"):
        cu.measure("tt", tmp_path)


def test_missing_template(monkeypatch, kit):
    load = template.load
    monkeypatch.setattr(template, "load", lambda: load(CASES / "notemplate.toml"))
    with pytest.raises(cu.CuError, match=r"^tt: template not found: \S+notemplate.toml$"):
        cu.deck("tt", "tt", 3.3, 25, kit)


# COMMAND LINE

def test_command_line(capsys, tmp_path):
    assert cu.main(["--corners", "tt", "--folder", str(tmp_path)]) == 0
    assert re.fullmatch(r"tt C_u = \d\.\d{3} fF \(rise \d\.\d\d, fall \d\.\d\d\)\n", capsys.readouterr().out)
    assert (tmp_path / "tt" / "cu_tt.log").is_file()


def test_command_line_fails(capsys, monkeypatch, tmp_path):
    assert cu.main(["--corners", "nokit", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().err == ("otrank.cu: corner 'nokit' is not in signoff/otrank.limits.toml, "
                                       "which has tt, ss\n")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cu.main(["--corners", "tt", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("otrank.cu: kit files missing under ")
