import subprocess
import tomllib
from pathlib import Path

import pytest

CONFIG = Path("signoff/chargeamp.toml")
PATCHES = [entry["patch"] for entry in tomllib.loads(CONFIG.read_text()).get("fault", []) if "patch" in entry]


def test_the_configuration_plants_faults_by_patch():
    assert PATCHES


# A patch that applies only with fuzz, or not at all, plants nothing in sign-off's copy, so a change of the
# patched code must take the patch along with it.
@pytest.mark.parametrize("patch", PATCHES)
def test_each_fault_patch_applies_exactly_to_the_tree(patch):
    assert Path(patch).read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", patch], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout, result.stdout


def test_a_patch_of_moved_lines_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text(Path(PATCHES[0]).read_text().replace("     ", "     stale_", 1))
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(stale)], capture_output=True, text=True)
    assert result.returncode != 0
