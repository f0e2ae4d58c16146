import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alpine import cli
from alpine.size import predict

DESIGN = "designs/chargeamp.json"
TOLERANCES = json.loads(Path(DESIGN).read_text())["tolerances"]


def design_with(**tt):
    design = json.loads(Path(DESIGN).read_text())
    design["predictions"]["schematic"]["tt"].update(tt)
    return design


def measured_like(design, **changes):
    """ngspice figures equal to the predictions, with changes."""
    tt = design["predictions"]["schematic"]["tt"]
    measured = {"ac": {}, "loop": {}}
    for bench, figure, prediction, _ in predict.CHECKED:
        measured[bench][figure] = [changes.get(figure, tt[prediction])]
    return measured


# TOLERANCES
@pytest.mark.parametrize("figure, tolerance", [
    ("gain_db", "gain_db"), ("f_high_hz", "f_high_hz"), ("idd_ua", "idd_ua"),
    ("pm_dm_deg", "pm_dm_deg"), ("pm_cm1_deg", "pm_cm_deg"), ("pm_cm2_deg", "pm_cm_deg"),
])
@pytest.mark.parametrize("sense", [1, -1])
def test_a_prediction_just_outside_its_tolerance_fails(figure, tolerance, sense):
    design = design_with()
    expected = design["predictions"]["schematic"]["tt"][figure]
    bound = TOLERANCES[tolerance]
    allowed = max(bound.get("abs", 0.0), bound.get("rel", 0.0) * abs(expected))
    inside = compare_one(design, figure, expected + sense * 0.99 * allowed)
    outside = compare_one(design, figure, expected + sense * 1.01 * allowed)
    assert inside and not outside


def compare_one(design, figure, value):
    rows = predict.compare(design, measured_like(design, **{figure: value}))
    return {row[0]: row[4] for row in rows}[figure]


def test_every_figure_equal_to_its_prediction_holds():
    design = design_with()
    assert all(row[4] for row in predict.compare(design, measured_like(design)))


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_figure_that_is_no_number_fails(value):
    design = design_with()
    assert not compare_one(design, "gain_db", value)


def test_a_missing_or_doubled_figure_fails():
    design = design_with()
    measured = measured_like(design)
    del measured["loop"]["pm_cm2_deg"]
    with pytest.raises(predict.PredictionError, match="0 values of pm_cm2_deg"):
        predict.compare(design, measured)
    measured = measured_like(design)
    measured["ac"]["gain_db"] = [66.0, 66.1]
    with pytest.raises(predict.PredictionError, match="2 values of gain_db"):
        predict.compare(design, measured)


def test_a_missing_prediction_or_tolerance_fails():
    design = design_with()
    del design["predictions"]["schematic"]["tt"]["pm_dm_deg"]
    with pytest.raises(predict.PredictionError, match="predicts no pm_dm_deg"):
        predict.compare(design, measured_like(design_with()))
    design = design_with()
    del design["tolerances"]["idd_ua"]
    with pytest.raises(predict.PredictionError, match="no tolerance for idd_ua"):
        predict.compare(design, measured_like(design))


def test_report_lines_give_their_figures():
    found = predict.figures_of(["pm_dm_deg = 61.5", "pm_cm_deg = 80", "pm_cm_deg = 82", "a detail line"], "loop")
    assert found == {"pm_dm_deg": [61.5], "pm_cm_deg": [80.0, 82.0]}
    with pytest.raises(predict.PredictionError, match="not a number"):
        predict.figures_of(["pm_dm_deg = 6x1"], "loop")


# PREDICT
def test_predict_on_the_sizers_design_rewrites_the_same_file(tmp_path):
    copy = tmp_path / "chargeamp.json"
    shutil.copy(DESIGN, copy)
    assert cli.main(["predict", "--design", str(copy)]) == 0
    assert copy.read_text() == Path(DESIGN).read_text()


def test_predict_without_mismatch_coefficients_fails(tmp_path):
    copy = tmp_path / "chargeamp.json"
    shutil.copy(DESIGN, copy)
    assert cli.main(["predict", "--design", str(copy), "--mismatch", str(tmp_path / "none.toml")]) == 1


def test_miller_fault_moves_the_cmfb1_prediction(tmp_path):
    """The fault's patch on a copy of the package: the CMFB1 margin predicted without the Miller factor
    is far outside the tolerance of the one with it, and the other loops do not move."""
    shutil.copytree("alpine", tmp_path / "alpine", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree("designs", tmp_path / "designs")
    (tmp_path / "build").symlink_to(Path("build").resolve())
    patch = Path("tests/faults/miller_factor.patch").resolve()
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "-m", "alpine", "predict"], cwd=tmp_path, check=True, capture_output=True)
    before = json.loads(Path(DESIGN).read_text())["predictions"]["corners"]["tt"]
    after = json.loads((tmp_path / DESIGN).read_text())["predictions"]["corners"]["tt"]
    assert abs(after["pm_cm1_deg"] - before["pm_cm1_deg"]) > 3 * TOLERANCES["pm_cm_deg"]["abs"]
    assert after["pm_cm2_deg"] == before["pm_cm2_deg"] and after["pm_dm_deg"] == before["pm_dm_deg"]


# THE DIFFERENTIAL MARGIN AT SS
def test_pm_dm_prediction_against_the_loop_bench_at_ss():
    """The loop bench at ss on the schematic without mismatch, run by signoff sim so that the capacitors
    sit at their high corner, against the hand model's schematic prediction and its stated tolerance."""
    folder = Path("build/signoff/test_pm_dm_ss")
    command = ["signoff", "sim", "signoff/chargeamp.toml", "loop", "--schematic", "--corner", "ss",
               "--samples", "0", "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stdout[-2000:] + result.stderr[-2000:]
    log = folder / "spec" / "loop" / "ss" / "post.log"
    assert log.is_file(), f"{' '.join(command)} left no {log}"
    found = predict.figures_of(log.read_text().splitlines(), "loop")
    assert len(found.get("pm_dm_deg", [])) == 1, f"{log} gives pm_dm_deg {found.get('pm_dm_deg')}"
    design = json.loads(Path(DESIGN).read_text())
    expected = design["predictions"]["schematic"]["ss"]["pm_dm_deg"]
    assert abs(found["pm_dm_deg"][0] - expected) <= TOLERANCES["pm_dm_deg"]["abs"]
