import json
import math
import subprocess
import tomllib
import sys

import numpy as np
import pytest

from alpine import design
from alpine.model import chargeamp as model
from alpine.model import device, passives
from alpine.size import chargeamp as sizer

DESIGN = "designs/chargeamp.json"


@pytest.fixture(scope="module")
def sizes():
    return sizer.sizes_of_design(design.load(DESIGN))


# FEEDBACK CAPACITOR
@pytest.mark.parametrize("process, expected_ff", [("tt", 50.0), ("ss", 57.9), ("ff", 42.8)])
def test_feedback_capacitor_follows_the_corner(process, expected_ff):
    mim = passives.mim_of(process)
    assert mim.capacitance(4.85, 4.85) * 1e15 == pytest.approx(expected_ff, abs=0.05)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(passives.PassiveError):
        passives.mim_of("nokit")


def test_gain_at_95_db_fails_the_row():
    c_f = passives.mim_of("ss").capacitance(4.85, 4.85)
    ideal = 20 * math.log10(model.C_PZT / c_f)
    assert ideal == pytest.approx(64.75, abs=0.01)
    gain = model.closed_loop_gain_db(ideal, 95.0, c_f, model.C_PZT)
    # 1/beta is 1728 with the ss plate
    assert gain == pytest.approx(ideal - 20 * math.log10(1 + (c_f + model.C_PZT) / c_f / 10 ** (95 / 20)), abs=1e-9)
    assert gain == pytest.approx(64.484, abs=0.002)
    assert gain < 64.5
    assert model.closed_loop_gain_db(ideal, 100.0, c_f, model.C_PZT) > 64.5


@pytest.mark.xfail(strict=True, reason="the plan's 64.44 dB takes 1/beta as 2001, the typical plate's; with the ss "
                                       "plate 1/beta is 1728 and the gain 64.48 dB, which fails the row as well")
def test_gain_at_95_db_is_the_plans_figure():
    c_f = passives.mim_of("ss").capacitance(4.85, 4.85)
    ideal = 20 * math.log10(model.C_PZT / c_f)
    assert model.closed_loop_gain_db(ideal, 95.0, c_f, model.C_PZT) == pytest.approx(64.44, abs=0.01)


# CMFB2 OFFSET
@pytest.mark.parametrize("corner", list(model.CORNERS))
def test_figures_without_an_offset_are_the_committed_ones(sizes, corner):
    """Every committed prediction but pm_dm_sigma_deg holds. Predictions written before the outputs'
    common mode was modelled hold its second-stage term alone, to which the common-mode term adds in
    quadrature."""
    with open("designs/mismatch.toml", "rb") as handle:
        coefficients = tomllib.load(handle)
    point = model.CORNERS[corner]
    vcm = round(point.vdd / 2, 4)
    plain = model.operating_point(sizes, point, vcm)
    assert model.operating_point(sizes, point, vcm, cmfb2_offset=0.0).nodes == plain.nodes

    def rounded(value):
        return float(f"{value:.5g}")

    committed = design.load(DESIGN)["predictions"]["corners"][corner]
    found = model.figures(sizes, corner, coefficients)
    for key, value in committed.items():
        if key != "pm_dm_sigma_deg":
            assert rounded(found[key]) == value, key
    values = model.stage_values(plain, sizes, point.process)
    stage = found["pm_dm_deg"] - model.second_stage_margin(plain, values, sizes, coefficients, model.FREQUENCIES)
    expected = found["pm_dm_sigma_deg"] if "vocm_sigma_mv" in committed else stage
    assert rounded(expected) == committed["pm_dm_sigma_deg"]
    common = model.common_mode_loss(sizes, point, vcm, found["pm_dm_deg"], 1e-3 * found["vocm_sigma_mv"],
                                    model.FREQUENCIES)
    assert common > 0
    assert found["pm_dm_sigma_deg"] == pytest.approx(math.hypot(stage, common), rel=1e-12)


# CMFB1 MILLER CAPACITANCE
def test_c_min_against_a_hand_calculation(sizes):
    point = model.CORNERS["tt"]
    op = model.operating_point(sizes, point, 0.9)
    values = model.stage_values(op, sizes, "tt")
    _, details = model.cmfb1_loop(op, values, model.FREQUENCIES)
    gm9 = op.ops["M9"].gm
    # a cascode over a source of output resistance r: r_o (1 + (gm + gmbs) r) + r
    r_sink = 1 / op.ops["M9"].gds
    r_out = (1 + (op.ops["M7"].gm + op.ops["M7"].gmbs) * r_sink) / op.ops["M7"].gds + r_sink
    r_fold = 1 / (op.ops["M3"].gds + op.ops["M1"].gds)
    r_in = (1 + (op.ops["M5"].gm + op.ops["M5"].gmbs) * r_fold) / op.ops["M5"].gds + r_fold
    r1 = r_out * r_in / (r_out + r_in)
    c_m = passives.mim("nom").capacitance(sizes.cm_plate_um, sizes.cm_plate_um)
    # both sides' C_M at cm1g, each multiplied by 1 + gm9 R1
    hand = 2 * c_m * (1 + gm9 * r1)
    assert details["c_min"] == pytest.approx(hand, rel=0.01)
    assert details["c_min"] > 100 * 2 * c_m


# LEAST MARGIN
@pytest.mark.parametrize("margins", [{"M0": 0.061, "M9": 0.072}, {"M9": 0.072, "M0": 0.061}])
def test_least_margin_in_either_order(margins):
    assert model.least(margins) == ("M0", 0.061)


def test_margin_just_under_the_limit_fails():
    assert sizer.margin_excess(0.0499, 0.05, 0.0) > 0
    assert sizer.margin_excess(0.0501, 0.05, 0.0) < 0


@pytest.mark.parametrize("margins", [{}, {"M0": float("nan")}])
def test_missing_or_garbled_margins_fail(margins):
    with pytest.raises(model.ModelError):
        model.least(margins)


# CROSSOVER AND BANDWIDTH READINGS
def test_crossover_of_a_one_pole_loop():
    frequencies = np.logspace(0, 8, 4001)
    loop = 1000 / (1 + 1j * frequencies / 100.0)
    f_c, margin = model.crossover(frequencies, loop)
    assert f_c == pytest.approx(1e5, rel=1e-3)
    assert margin == pytest.approx(90.06, abs=0.05)


def test_loop_that_never_crosses_fails():
    frequencies = np.logspace(0, 3, 100)
    with pytest.raises(model.ModelError):
        model.crossover(frequencies, np.full(100, 10.0 + 0j))
    with pytest.raises(model.ModelError):
        model.crossover(frequencies, np.full(100, 0.5 + 0j))


# INPUTS
def test_missing_table_fails(tmp_path):
    with pytest.raises(device.tables.TableError, match="make tables"):
        device.finger("nfet_01v8", "tt", 27, 1.0, str(tmp_path))


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "chargeamp.json"
    path.write_text(open(DESIGN).read()[:300])
    with pytest.raises(design.DesignError):
        design.load(path)


def test_design_without_a_device_fails():
    loaded = json.loads(open(DESIGN).read())
    del loaded["cells"]["chargeamp_stage1"]["devices"]["M9"]
    with pytest.raises(KeyError):
        model.operating_point(sizer.sizes_of_design(loaded), model.CORNERS["tt"], 0.9)


# RE-SOLVED OPERATING POINT
def test_half_width_folding_source_shifts_the_operating_point(sizes):
    point = model.CORNERS["tt"]
    clean = model.operating_point(sizes, point, 0.9)
    half = dict(sizes.devices)
    half["M3"] = dict(half["M3"], fingers=half["M3"]["fingers"] // 2)
    changed = model.Sizes(devices=half, cm_f=sizes.cm_f, cf_plate_um=sizes.cf_plate_um,
                          cm_plate_um=sizes.cm_plate_um, reset_stack=sizes.reset_stack)
    i3, i4, i0 = clean.currents["fold"], clean.currents["fold_n"], clean.currents["tail"]
    assert clean.nodes["pair_offset"] == 0.0
    expected = (i3 / 2 + i4 - i0) / 2
    if expected <= 0 or i3 / 2 <= expected:
        with pytest.raises(model.ModelError, match="folding source"):
            model.operating_point(changed, point, 0.9)
    else:
        shifted = model.operating_point(changed, point, 0.9)
        # both sinks share cm1g, so the lost current comes out of both output branches
        assert shifted.currents["branch"] == pytest.approx(expected, rel=0.05)
        assert shifted.currents["branch"] < 0.5 * clean.currents["branch"]
        assert abs(shifted.nodes["pair_offset"]) > 0.005


# INFEASIBLE SPECIFICATION
def test_no_feasible_trial_exits_with_its_own_code(tmp_path):
    limits = open("signoff/chargeamp.limits.toml").read().replace("max = 80\n", "max = 5\n", 1)
    assert "max = 5\n" in limits
    path = tmp_path / "limits.toml"
    path.write_text(limits.replace('include = "signoff/chargeamp.limits.toml"', ""))
    result = subprocess.run([sys.executable, "-m", "alpine", "size", "--limits", str(path), "--trials", "2",
                             "--jobs", "1", "--out", str(tmp_path / "out.json")], capture_output=True, text=True)
    assert result.returncode == sizer.EXIT_INFEASIBLE, result.stderr
    assert "idd" in result.stderr
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_over_corners_in_either_order(order):
    corners = dict(list({"ss": {"gain_db": 64.7}, "ff": {"gain_db": 67.3}, "tt": {"gain_db": 66.0}}.items())[::order])
    assert sizer.extreme(corners, "gain_db", min) == 64.7
    assert sizer.extreme(corners, "gain_db", max) == 67.3


def test_extreme_of_nothing_fails():
    with pytest.raises(sizer.SizingError):
        sizer.extreme({}, "gain_db", min)
    with pytest.raises(KeyError):
        sizer.extreme({"tt": {}}, "gain_db", min)


def test_three_db_of_a_one_pole_response():
    frequencies = np.logspace(0, 8, 8001)
    response = 2000 / (1 + 1j * frequencies / 2e5)
    assert model.three_db(frequencies, response, 1e3) == pytest.approx(2e5, rel=0.01)
    with pytest.raises(model.ModelError):
        model.three_db(frequencies, np.full(frequencies.size, 2000 + 0j), 1e3)


def test_garbled_capacitor_corner_fails(tmp_path, monkeypatch):
    folder = tmp_path / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = 2e-15\n")
    monkeypatch.setattr(passives.kit, "kit_dir", lambda kit="sky130": tmp_path)
    passives.mim.cache_clear()
    try:
        with pytest.raises(passives.PassiveError, match="cannot read"):
            passives.mim("nom")
    finally:
        passives.mim.cache_clear()


def test_device_off_the_table_grid_is_a_fault(sizes):
    # at vcm 0.5 V the tail sits below vss, where no table reaches
    op = model.operating_point(sizes, model.CORNERS["tt"], 0.5)
    assert any(fault.startswith("M0 off the table grid") for fault in op.faults)
    assert not model.operating_point(sizes, model.CORNERS["tt"], 0.9).faults


def test_search_fails_when_every_trial_fails():
    parasitic = design.load(DESIGN)["sizing"]["feedback_parasitic_f"]

    loaded = design.load(DESIGN)["sizing"]
    context = sizer.Context(parasitic, loaded["output_load_f"], None, loaded["wiring_f"])

    class Broken:
        folder = sizer.TABLE_FOLDER

        def __init__(self):
            self.context = context

        def constraints(self, sizes):
            raise model.ModelError("no operating point")

    with pytest.raises(sizer.SizingError, match="every one of 2 trials failed.*no operating point"):
        sizer.search(Broken(), trials=2, log=None)


def test_corners_are_the_specifications():
    with open("signoff/chargeamp.limits.toml", "rb") as handle:
        corners = {row["name"]: row for row in tomllib.load(handle)["corner"]}
    assert set(corners) == set(model.CORNERS)
    for name, point in model.CORNERS.items():
        row = corners[name]
        assert (point.process, point.temp, point.vdd, point.ibias_scale) == (
            row["process"], row["temp"], row["vdd"], row["params"]["ibias_scale"])
        assert passives.CAP_CORNERS[point.process] == {"high": "high", "low": "low"}.get(row.get("cap"), "nom")
