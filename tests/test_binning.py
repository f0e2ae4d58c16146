import math
import shutil
import subprocess
from pathlib import Path

import pytest

from alpine import spice
from alpine.verify.binning import (CELLS, CONFIG, MODES, VARIANTS, BinningError, agree, bench, figure,
                                   netlists, relative_difference, renamed)

ROOT = Path(__file__).resolve().parents[1]

# EXTRACTION

@pytest.fixture(scope="module")
def extracted():
    """Fresh signoff extraction of the layouts that make built under build/gds."""
    command = shutil.which("signoff")
    if command is None:
        raise BinningError("signoff is not on PATH")
    paths = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS}
    for path in paths.values():
        path.unlink(missing_ok=True)
    result = subprocess.run([command, "extract", CONFIG, *CELLS], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BinningError(f"signoff extract exited {result.returncode} (make layouts first?): "
                           f"{(result.stdout + result.stderr).strip()[-400:]}")
    for path in paths.values():
        if not path.is_file():
            raise BinningError(f"signoff extract wrote no {path.relative_to(ROOT)}")
    return paths


@pytest.fixture(scope="module")
def simulate(extracted, tmp_path_factory):
    results = {}

    def run(cell, mode):
        if (cell, mode) not in results:
            folder = tmp_path_factory.mktemp(f"{cell}_{mode}")
            results[cell, mode] = bench(cell, mode, netlists(cell, extracted[cell]), folder)
        return results[cell, mode]
    return run


def _compared(cell, figures, variant):
    """(label, emitted, other) for each figure that the test compares."""
    if cell == "bin_fingers":
        return [("drain current", figures["emitted_id_ua"], figures[f"{variant}_id_ua"])]
    return [("output current", figures["emitted_iout_ua"], figures[f"{variant}_iout_ua"]),
            ("iout/iref", figures["emitted_iout_ua"] / figures["emitted_iref_ua"],
             figures[f"{variant}_iout_ua"] / figures[f"{variant}_iref_ua"])]


def _report(cell, mode, variant, pairs):
    for label, emitted, other in pairs:
        print(f"{cell} {mode}: {label} emitted {emitted:.6g}, {variant} {other:.6g}, "
              f"difference {100 * relative_difference(emitted, other):.3f} %")


# EMITTED AGAINST EXTRACTED

@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_agrees_with_emitted(simulate, cell, mode):
    pairs = _compared(cell, simulate(cell, mode), "extracted")
    _report(cell, mode, "extracted", pairs)
    for label, emitted, other in pairs:
        assert agree(emitted, other), f"{cell} {label}: emitted {emitted}, extracted {other}"


# NAIVE EMISSION

HSA_MISS = pytest.mark.xfail(
    strict=True, reason="with ngbehavior=hsa, ngspice bins a multi-finger instance on W/nf, so the naive instance "
                        "carries the same current as its fingers")


@pytest.mark.parametrize("mode", [pytest.param("hsa", marks=HSA_MISS), "default"])
@pytest.mark.parametrize("cell", CELLS)
def test_naive_instance_differs(simulate, cell, mode):
    pairs = _compared(cell, simulate(cell, mode), "naive")
    _report(cell, mode, "naive", pairs)
    for label, emitted, naive in pairs:
        assert not agree(emitted, naive), f"{cell} {label}: naive {naive} within 1 % of emitted {emitted}"


# COMPARISON LIMITS

@pytest.mark.parametrize("first, second", [(20.0, 20.198), (20.198, 20.0), (-1.0, -1.0099), (-1.0099, -1.0)])
def test_just_inside_agrees(first, second):
    assert agree(first, second)


@pytest.mark.parametrize("first, second", [(20.0, 20.202), (20.202, 20.0), (-1.0, -1.0101), (-1.0101, -1.0)])
def test_just_past_disagrees(first, second):
    assert not agree(first, second)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, 0.0), (1.0, -1.0), (-1.0, 1.0),
                                           (math.nan, 1.0), (1.0, math.inf), (None, 1.0), ("20.0", 20.0)])
def test_comparison_refuses_bad_figures(first, second):
    with pytest.raises(BinningError):
        agree(first, second)


def test_missing_figure_fails():
    with pytest.raises(BinningError, match="printed no extracted_id_ua"):
        figure({"emitted_id_ua": 17.9}, "extracted_id_ua")


# BAD INPUTS

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlists("bin_fingers", tmp_path / "bin_fingers.spice")


@pytest.mark.parametrize("text", ["", "* no subcircuit\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n",
                                  ".subckt bin_fingers d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n",
                                  ".subckt other d g s b\n.ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(BinningError):
        renamed(text, "bin_fingers", "extracted")


def test_port_mismatch_fails(tmp_path):
    sources = {variant: ".subckt bin_fingers d g s\n.ends\n" for variant in VARIANTS}
    with pytest.raises(BinningError, match="ports"):
        bench("bin_fingers", "hsa", sources, tmp_path)


def test_ngspice_failure_fails(tmp_path):
    broken = ".subckt bin_fingers d g s b\nX0 d g s b sky130_fd_pr__nfet_nokit w=2 l=1\n.ends\n"
    sources = {"emitted": broken, "extracted": broken, "naive": broken}
    with pytest.raises(spice.SpiceError):
        bench("bin_fingers", "hsa", sources, tmp_path)
