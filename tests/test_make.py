import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alpine.gmid import mismatch

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("Makefile", "pyproject.toml", "alpine", "designs", "signoff", "tests/cases")
LAYOUT_BUILD = ["-o", ".venv/.installed", "-W", "alpine/layout/inpair.py", "build/gds/inpair.gds"]
SIZER = re.compile(r"-m alpine size --out designs/chargeamp\.json")
SIZE_INPAIR = re.compile(r"-m alpine size-inpair ")
OLD = 1_600_000_000


def set_time(path, seconds):
    os.utime(path, (seconds, seconds))


@pytest.fixture
def tree(tmp_path):
    """A copy of the sources, the design inputs and the design files, every input older than the designs."""
    assert shutil.which("make"), "make is not on PATH"
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, tmp_path / name)
    (tmp_path / "build/gmid").mkdir(parents=True)
    (tmp_path / "build/gmid/.built").touch()
    for name in ("designs/guards.toml", "designs/wiring.toml"):
        (tmp_path / name).touch()

    for path in tmp_path.rglob("*"):
        set_time(path, OLD)
    set_time(tmp_path / "designs/chargeamp.json", OLD + 1000)
    set_time(tmp_path / "designs/inpair.json", OLD + 2000)
    return tmp_path


def dry_run(folder, *arguments):
    # a make that runs this test passes its level and flags down, which would change what make prints
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS")}
    done = subprocess.run(["make", "-n", *arguments], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=environment)
    assert done.returncode == 0, done.stderr
    return done.stdout


# LAYOUT BUILD
def test_layout_build_does_not_size_a_current_design(tree):
    printed = dry_run(tree, *LAYOUT_BUILD)
    assert "alpine layout designs/inpair.json" in printed
    assert "alpine size" not in printed
    assert "alpine mismatch" not in printed


@pytest.mark.parametrize("source", ["alpine/model/chargeamp.py", "alpine/size/chargeamp.py", "alpine/design.py",
                                    "alpine/gmid/table.py", "build/gmid/.built", "designs/mismatch.toml",
                                    "signoff/chargeamp.limits.toml", "signoff/chargeamp.toml",
                                    "designs/guards.toml", "designs/wiring.toml"])
def test_layout_build_sizes_again_after_an_input_changes(tree, source):
    set_time(tree / source, OLD + 3000)
    printed = dry_run(tree, *LAYOUT_BUILD)
    assert SIZER.search(printed) and SIZE_INPAIR.search(printed)
    assert printed.index("alpine size --out") < printed.index("alpine size-inpair") < printed.index("alpine layout")


def test_input_pair_alone_is_written_again_after_its_own_source_changes(tree):
    set_time(tree / "alpine/size/inpair.py", OLD + 3000)
    printed = dry_run(tree, *LAYOUT_BUILD)
    assert SIZE_INPAIR.search(printed) and not SIZER.search(printed)


def test_command_line_is_no_input_of_the_sizer(tree):
    set_time(tree / "alpine/cli.py", OLD + 3000)
    assert "alpine size" not in dry_run(tree, *LAYOUT_BUILD)


def test_missing_design_file_is_sized(tree):
    (tree / "designs/chargeamp.json").unlink()
    assert SIZER.search(dry_run(tree, *LAYOUT_BUILD))


def test_designs_alias_makes_both_files(tree):
    assert dry_run(tree, "-o", ".venv/.installed", "designs").strip() == "make: Nothing to be done for 'designs'."
    set_time(tree / "designs/mismatch.toml", OLD + 3000)
    printed = dry_run(tree, "-o", ".venv/.installed", "designs")
    assert SIZER.search(printed) and SIZE_INPAIR.search(printed)


# MISMATCH FIT
def test_unchanged_fit_keeps_the_file_time(tmp_path):
    path = tmp_path / "mismatch.toml"
    path.write_text("a_vt_mv_um = 5\n")
    set_time(path, OLD)
    assert not mismatch.write_changed(path, "a_vt_mv_um = 5\n")
    assert path.stat().st_mtime == OLD


@pytest.mark.parametrize("before, after", [("a_vt_mv_um = 5\n", "a_vt_mv_um = 6\n"),
                                           ("a_vt_mv_um = 6\n", "a_vt_mv_um = 5\n")])
def test_changed_fit_is_written(tmp_path, before, after):
    path = tmp_path / "mismatch.toml"
    path.write_text(before)
    set_time(path, OLD)
    assert mismatch.write_changed(path, after)
    assert path.read_text() == after and path.stat().st_mtime > OLD


def test_missing_fit_file_is_written(tmp_path):
    path = tmp_path / "designs/mismatch.toml"
    assert mismatch.write_changed(path, "format = 1\n")
    assert path.read_text() == "format = 1\n"
