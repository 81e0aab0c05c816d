import math
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from otrank import mc, spice, study
from otrank.mc import MonteCarloError
from otrank.study import Buffer, Point
from tools import Synthetic, curve, write_config

ROOT = Path(__file__).resolve().parent.parent
SECTION = "mos_tt_mismatch"
NOMINAL = mc.Nominal("ot_hv_dfrbp_tg_1", "EE16", 1.484e-15, Buffer(0.39, 1.0),
                     {"rise": 0.321875, "fall": 0.31875}, {"rise": 535.9, "fall": 519.1},
                     {"rise": 0.289, "fall": 0.2875}, {"rise": 29.0, "fall": 13.1})


@pytest.fixture(scope="module")
def kit():
    return spice.kit_paths()


# SEED LINE

@pytest.mark.parametrize("seed, line", [(7, ".option seed=7"), ("12", ".option seed=12"), (" 3\n", ".option seed=3")])
def test_seed_option(seed, line):
    assert mc.seed_option(seed) == line


@pytest.mark.parametrize("seed", ["", "x", "1.5", "0", "-3", None])
def test_garbled_seed_fails(seed):
    with pytest.raises(MonteCarloError, match="is not a whole number"):
        mc.seed_option(seed)


# KIT MISMATCH PARAMETERS

def test_kit_has_the_hv_mismatch_parameters(kit):
    values = mc.check_mismatch(kit.models, SECTION)
    assert list(values) == list(mc.MISMATCH_PARAMETERS)
    assert values["sg13g2_hv_nmos_delvto_mm"] == pytest.approx(0.007)
    assert values["sg13g2_hv_pmos_delvto_mm"] == pytest.approx(0.0045)
    assert values["sg13g2_hv_pmos_dl_mm"] == pytest.approx(3e-9)


def test_section_without_mismatch_fails(kit):
    with pytest.raises(MonteCarloError, match="section mos_tt defines no sg13g2_hv_nmos_delvto_mm"):
        mc.check_mismatch(kit.models, "mos_tt")


def model_copy(kit, tmp_path, old=None, new=""):
    """cornerMOShv.lib and the files that its typical mismatch section includes, with one edit."""
    folder = tmp_path / "models"
    folder.mkdir()
    shutil.copy(kit.models, folder)
    names = mc.INCLUDE.findall(mc.section_text(kit.models, SECTION).split(".ENDL")[0])
    assert "sg13g2_moshv_mismatch.lib" in names
    for name in names:
        shutil.copy(kit.models.parent / name, folder)
    if old is not None:
        path = folder / "sg13g2_moshv_mismatch.lib"
        text = path.read_text()
        assert re.search(old, text, re.MULTILINE), old
        path.write_text(re.sub(old, new, text, flags=re.MULTILINE))
    return folder / kit.models.name


def test_model_copy_passes_unchanged(kit, tmp_path):
    assert mc.check_mismatch(model_copy(kit, tmp_path), SECTION) == mc.check_mismatch(kit.models, SECTION)


@pytest.mark.parametrize("old, new, message", [
    (r"^\.param sg13g2_hv_nmos_delvto_mm.*$", "", "defines no sg13g2_hv_nmos_delvto_mm"),
    (r"^\.param sg13g2_hv_(n|p)mos_\w+_mm.*$", "", "defines no sg13g2_hv_nmos_delvto_mm, sg13g2_hv_nmos_factuo_mm"),
    (r"^(\.param sg13g2_hv_pmos_factuo_mm\s*=).*$", r"\1 0", "sg13g2_hv_pmos_factuo_mm not above zero"),
    (r"^(\.param sg13g2_hv_pmos_dw_mm\s*=).*$", r"\1 wide", "sg13g2_hv_pmos_dw_mm = wide is not a number"),
])
def test_model_copy_without_the_parameters_fails(kit, tmp_path, old, new, message):
    with pytest.raises(MonteCarloError, match=re.escape(message)):
        mc.check_mismatch(model_copy(kit, tmp_path, old, new), SECTION)


def test_parameters_that_no_device_draws_on_fail(kit, tmp_path):
    models = model_copy(kit, tmp_path)
    devices = models.parent / "sg13g2_moshv_mod_mismatch.lib"
    devices.write_text(devices.read_text().replace("sg13g2_hv_nmos_factuo_mm", "0.005"))
    with pytest.raises(MonteCarloError, match="no device draws on sg13g2_hv_nmos_factuo_mm"):
        mc.check_mismatch(models, SECTION)


def test_missing_include_fails(kit, tmp_path):
    models = model_copy(kit, tmp_path)
    (models.parent / "sg13g2_moshv_mismatch.lib").unlink()
    with pytest.raises(MonteCarloError, match="includes sg13g2_moshv_mismatch.lib, which is missing"):
        mc.check_mismatch(models, SECTION)


def test_kit_named_nokit_fails(tmp_path):
    kit = spice.kit_paths(tmp_path / "nokit")
    with pytest.raises(MonteCarloError, match="no hv model library .*nokit"):
        mc.check_mismatch(kit.models, SECTION)


def test_make_mc_with_a_kit_named_nokit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert mc.main(["run", "--samples", "2", "--runs", str(tmp_path / "runs")]) == 1
    assert "kit files missing under" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# SIGNOFF HEADER

def header(tmp_path, *lines):
    path = tmp_path / "header.spice"
    path.write_text("\n".join(["* tt sample 1", *lines, ".option seed=1", ".temp 25", ""]))
    return path


def test_header_names_the_hv_mismatch_section(kit, tmp_path):
    lines = [f".lib {kit.models.parent / 'cornerMOSlv.lib'} mos_tt_mismatch", f".lib {kit.models} {SECTION}"]
    assert mc.header_library(header(tmp_path, *lines)) == (kit.models, SECTION)


@pytest.mark.parametrize("lines, message", [
    ([".lib {models} mos_tt"], "loaded with mos_tt, which has no mismatch"),
    ([], "0 lines load cornerMOShv.lib"),
    ([".lib {models} mos_tt_mismatch", ".lib {models} mos_ss_mismatch"], "2 lines load cornerMOShv.lib"),
])
def test_header_without_the_hv_mismatch_section_fails(kit, tmp_path, lines, message):
    with pytest.raises(MonteCarloError, match=re.escape(message)):
        mc.header_library(header(tmp_path, *(line.format(models=kit.models) for line in lines)))


def test_missing_header_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no header"):
        mc.header_library(tmp_path / "header.spice")


# CONFIGURATION

def test_settings_of_the_configuration():
    found = mc.settings()
    assert found.section == SECTION and found.seeds == tuple(range(1, 201))
    assert found.margin_ns == pytest.approx(0.02) and found.spacing_ns == pytest.approx(0.01)


@pytest.mark.parametrize("old, new, message", [
    ("[monte_carlo]", "[monte_carlo_off]", "no [monte_carlo]"),
    ('section = "mos_tt_mismatch"', 'section = "mos_tt"', "section mos_tt is not a mismatch section"),
    ("samples = 200", "samples = 1", "at least two samples"),
    ("samples = 200", "samples = 2.5", "samples is not a whole number"),
    ("first_seed = 1", "first_seed = 0", "seeds start at 1"),
    ("spacing_ps = 10.0", "spacing_ps = 0.0", "the spacing must be positive"),
    ("capture_margin_ps = 20.0", "capture_margin_ps = -1.0", "the margin at least zero"),
    ("setup_steps = 6\n", "", "no setup_steps"),
    ('topologies = ["ot_hv_dfrbp_tg_1", "ot_hv_dfrbp_sa_1", "ot_hv_dfrbp_hl_1"]', 'topologies = "ot_hv_dfrbp_tg_1"', "topologies is not a list of cell names"),
    ('topologies = ["ot_hv_dfrbp_tg_1", "ot_hv_dfrbp_sa_1", "ot_hv_dfrbp_hl_1"]', "topologies = []", "topologies is not a list of cell names"),
])
def test_garbled_settings_fail(tmp_path, old, new, message):
    with pytest.raises(MonteCarloError, match=re.escape(message)):
        mc.settings(write_config(tmp_path, old, new))


def test_one_sample_on_the_command_line_fails(capsys):
    assert mc.main(["run", "--samples", "1"]) == 1
    assert "a sigma needs two" in capsys.readouterr().err


# NOMINAL POINT FILE

def test_nominal_file_round_trip(tmp_path):
    path = tmp_path / "EE16.toml"
    mc.write_nominal(NOMINAL, path, "build/extracted/ot_hv_dfrbp_tg_1.spice")
    assert path.read_text().startswith("# Written by python3 -m otrank.mc nominal")
    assert mc.read_nominal(path) == NOMINAL


@pytest.mark.parametrize("old, new, message", [
    ("dq_fall_ps = 519.100", "dq_fall_ps = \"fast\"", "dq_fall_ps is not a number"),
    ("boundary_rise_ns = 0.289000\n", "", "no boundary_rise_ns"),
    ('load = "EE16"\n', "", "no load"),
    ("cu_ff =", "cu_ff", "cannot read"),
])
def test_garbled_nominal_file_fails(tmp_path, old, new, message):
    path = tmp_path / "EE16.toml"
    mc.write_nominal(NOMINAL, path, "a netlist")
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))
    with pytest.raises(MonteCarloError, match=re.escape(message)):
        mc.read_nominal(path)


def test_missing_nominal_file_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no nominal point"):
        mc.read_nominal(tmp_path / "EE16.toml")


# CI BENCH FIGURES

def test_quick_slots_run_early_to_late():
    slots = mc.quick_slots(NOMINAL, 0.01, 0.02)
    assert [slot["rise"] for slot in slots] == pytest.approx([0.331875, 0.321875, 0.311875, 0.309])
    assert [slot["fall"] for slot in slots] == pytest.approx([0.32875, 0.31875, 0.30875, 0.3075])


def points(values, captured_last=True):
    found = [Point(0.3, 0.05, value * 1e-3) for value in values]
    return found + [Point(0.3, 0.03, 0.6 if captured_last else math.inf)]


@pytest.mark.parametrize("rise, fall, worse", [
    ([537.0, 535.5, 536.0], [520.0, 519.0, 521.0], 535.5),
    ([520.0, 519.0, 521.0], [537.0, 535.5, 536.0], 535.5),
    ([540.0, 539.0, 538.5], [math.inf, 539.5, 541.0], 539.5),
])
def test_quick_figures_take_the_least_offset_and_the_worse_edge(rise, fall, worse):
    dq, found, failure = mc.quick_figures({"rise": points(rise), "fall": points(fall)})
    assert dq == {"rise": pytest.approx(min(rise)), "fall": pytest.approx(min(fall))}
    assert found == pytest.approx(worse)
    assert failure == 0


@pytest.mark.parametrize("missed", ["rise", "fall"])
def test_capture_failure_on_either_edge(missed):
    found = {edge: points([530.0, 529.0, 531.0], captured_last=edge != missed) for edge in study.EDGES}
    assert mc.quick_figures(found)[2] == 1


def test_no_capture_around_the_minimum_fails():
    with pytest.raises(MonteCarloError, match="D fall: no capture at any of the three offsets"):
        mc.quick_figures({"rise": points([530.0, 529.0, 531.0]), "fall": points([math.inf] * 3)})


def test_missing_slot_fails():
    with pytest.raises(MonteCarloError, match="D rise: 3 slots, expected four"):
        mc.quick_figures({"rise": points([530.0, 529.0, 531.0])[:3], "fall": points([530.0, 529.0, 531.0])})


# FULL SEARCH ON SYNTHETIC CURVES

@pytest.mark.parametrize("limits", [(0.2312, 0.1455), (0.1455, 0.2312)])
def test_full_search_finds_the_capture_boundary(limits):
    config = study.load_config()
    curves = {edge: curve(0.32, 0.5, late_limit=limit) for edge, limit in zip(study.EDGES, limits)}
    found = mc.full_search(Synthetic(curves, lead=0.05), config, 6)
    for edge, limit in zip(study.EDGES, limits):
        assert found.boundary[edge].captured
        assert limit <= found.boundary[edge].offset_ns <= limit + 0.1 / 2 ** 6
        assert found.boundary[edge].setup_ns == pytest.approx(found.boundary[edge].offset_ns - 0.05)
        assert found.minimum[edge].offset_ns == pytest.approx(0.32, abs=0.1 / 2 ** 5)
    assert found.transients == 1 + config.bisection_steps + 6


def test_sweep_without_a_miss_after_a_capture_fails():
    sweep = [Point(offset, offset, 0.5) for offset in (0.3, 0.2, 0.1)]
    with pytest.raises(MonteCarloError, match="D fall: the sweep has no capturing offset followed by a missing one"):
        mc.last_capture(sweep, "fall")


# STATISTICS

def sample(seed, rise, fall, setup=(29.0, 13.1), captured=True):
    return mc.Sample(seed, {"rise": rise, "fall": fall}, {"rise": setup[0], "fall": setup[1]}, captured, 13)


def test_statistics_of_known_samples():
    samples = [sample(1, 530.0, 520.0, (33.0, 11.1)), sample(2, 525.0, 532.0, (29.0, 12.1), captured=False),
               sample(3, 534.0, 500.0, (31.0, 10.1))]
    figures = mc.point_statistics(samples, NOMINAL)
    # worse edges 530, 532, 534; setups 2 ps later on D rise and 2 ps earlier on D fall than 29.0 and 13.1
    assert figures.dq_mean_ps == pytest.approx(532.0)
    assert figures.dq_sigma_ps == pytest.approx(2.0)
    assert figures.shift_mean_ps == {"rise": pytest.approx(2.0), "fall": pytest.approx(-2.0)}
    assert figures.shift_sigma_ps == {"rise": pytest.approx(2.0), "fall": pytest.approx(1.0)}
    assert figures.capture_failures == 1 and figures.samples == 3


def test_statistics_in_both_orders():
    samples = [sample(1, 530.0, 540.0), sample(2, 545.0, 535.0), sample(3, 520.0, 522.0)]
    forward, backward = (mc.point_statistics(order, NOMINAL) for order in (samples, samples[::-1]))
    assert forward.dq_mean_ps == pytest.approx(backward.dq_mean_ps) == pytest.approx((540 + 545 + 522) / 3)
    assert forward.dq_sigma_ps == pytest.approx(statistics.stdev([540, 545, 522]))


def test_zero_variance_stops_the_run():
    samples = [sample(seed, 536.25, 519.5) for seed in (1, 2, 3)]
    with pytest.raises(MonteCarloError, match="ot_hv_dfrbp_tg_1 at EE16: zero variance, all 3 samples give D-Q"):
        mc.point_statistics(samples, NOMINAL)


def test_variance_just_above_zero_passes():
    samples = [sample(1, 536.25, 519.5), sample(2, 536.25, 519.5), sample(3, 536.251, 519.5)]
    assert mc.point_statistics(samples, NOMINAL).dq_sigma_ps > 0


@pytest.mark.parametrize("broken", [
    sample(2, math.nan, 519.0),
    sample(2, 530.0, math.inf),
    sample(2, 530.0, 519.0, (math.nan, 13.0)),
    mc.Sample(2, {"rise": 530.0}, {"rise": 29.0, "fall": 13.0}, True, 13),
])
def test_garbled_sample_fails(broken):
    with pytest.raises(MonteCarloError, match="seed 2 has no finite D-Q or setup for both edges"):
        mc.point_statistics([sample(1, 530.0, 519.0), broken], NOMINAL)


def test_one_sample_has_no_sigma():
    with pytest.raises(MonteCarloError, match="1 samples, a sigma needs two"):
        mc.point_statistics([sample(1, 530.0, 519.0)], NOMINAL)


# SIMULATION
# The nominal point of ot_hv_dfrbp_tg_1 at EE16 is the one that make builds for signoff.

@pytest.fixture(scope="module")
def nominal(netlists):
    target = mc.nominal_path("ot_hv_dfrbp_tg_1", "EE16")
    result = subprocess.run(["make", str(target.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return mc.read_nominal(target)


@pytest.fixture(scope="module")
def cell(netlists):
    return study.library_form(netlists["extracted"] / "ot_hv_dfrbp_tg_1.spice", "ot_hv_dfrbp_tg_1")


def quick(cell, nominal, kit, folder, models):
    return mc.run_quick(cell, study.corner_of("tt"), nominal, study.load_config(), mc.settings(), models, folder, kit)


@pytest.fixture(scope="module")
def seeded(cell, nominal, kit, tmp_path_factory):
    """CI bench figures of seeds 1 and 2, each from its own run."""
    folder = tmp_path_factory.mktemp("seeded")
    return {seed: quick(cell, nominal, kit, folder / str(seed), mc.mismatch_models(seed, kit, SECTION))
            for seed in (1, 2)}


def test_two_seeds_differ_and_one_seed_repeats(cell, nominal, kit, seeded, tmp_path):
    assert seeded[1][0] != seeded[2][0]
    assert quick(cell, nominal, kit, tmp_path, mc.mismatch_models(1, kit, SECTION)) == seeded[1]


def test_seed_line_ahead_of_a_header_holds(cell, nominal, kit, seeded, tmp_path):
    # The header carries seed 1 of its own, as signoff's does, and the line ahead of it asks for 2.
    path = header(tmp_path, f".lib {kit.models} {SECTION}")
    assert quick(cell, nominal, kit, tmp_path, [mc.seed_option(2), f".include '{path}'"]) == seeded[2]


def test_quick_bench_without_mismatch_gives_the_nominal_minimum(cell, nominal, kit, tmp_path):
    dq, worse, failure = quick(cell, nominal, kit, tmp_path, [spice.corner_lib("tt", kit)])
    for edge in study.EDGES:
        assert dq[edge] == pytest.approx(nominal.dq_ps[edge], abs=0.5)
    assert worse == pytest.approx(max(nominal.dq_ps.values()), abs=0.5)
    assert failure == 0


def test_capture_boundary_against_a_dense_sweep(cell, nominal, kit, tmp_path):
    # Slots 5 ps either side of the boundary: the earlier captures, the later misses, on both edges.
    config = study.load_config()
    bench = mc.bench_for(cell, study.corner_of("tt"), nominal, config, [spice.corner_lib("tt", kit)])
    slots = [{edge: nominal.boundary_ns[edge] + shift for edge in study.EDGES} for shift in (0.005, -0.005)]
    with spice.Session(tmp_path, bench.text(kit), kit, name="dense") as session:
        found = study.Evaluator(session, bench, "dense")(slots)
    for edge in study.EDGES:
        early, late = found[edge]
        assert early.captured and not late.captured
        assert early.setup_ns * 1e3 == pytest.approx(nominal.setup_ps[edge] + 5, abs=2)


# SIGNOFF BENCH COMMAND

def signoff_environment(monkeypatch, tmp_path, kit, netlist, **changes):
    values = {"SIGNOFF_HEADER": str(header(tmp_path, f".lib {kit.models} {SECTION}")), "SIGNOFF_CORNER": "tt",
              "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "4",
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    values.update(changes)
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_sample_command_prints_the_figures(netlists, nominal, kit, seeded, tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, kit, netlists["extracted"] / "ot_hv_dfrbp_tg_1.spice",
                        SIGNOFF_SEED="2")
    assert mc.main(["sample", "ot_hv_dfrbp_tg_1", "EE16"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["dq_rise_ps", "dq_fall_ps", "dq_ps", "capture_failures"]
    dq, worse, failure = seeded[2]
    assert float(printed["dq_rise_ps"]) == pytest.approx(dq["rise"], abs=0.001)
    assert float(printed["dq_fall_ps"]) == pytest.approx(dq["fall"], abs=0.001)
    assert float(printed["dq_ps"]) == pytest.approx(worse, abs=0.001) and worse == max(dq.values())
    assert printed["capture_failures"] == str(failure) == "0"


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss"}, "the nominal point is at tt, signoff asks for ss"),
    ({"SIGNOFF_VDD": "high"}, "corner of signoff not readable"),
    ({"SIGNOFF_SEED": "seven"}, "seed 'seven' is not a whole number"),
    ({"SIGNOFF_NETLIST": "/nowhere/cells.spice"}, "no extracted netlist"),
])
def test_sample_command_with_a_broken_environment_fails(netlists, nominal, kit, tmp_path, monkeypatch, capsys,
                                                        changes, message):
    signoff_environment(monkeypatch, tmp_path, kit, netlists["extracted"] / "ot_hv_dfrbp_tg_1.spice", **changes)
    assert mc.main(["sample", "ot_hv_dfrbp_tg_1", "EE16"]) == 1
    assert message in capsys.readouterr().err
