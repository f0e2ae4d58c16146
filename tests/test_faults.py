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


def test_release_fault_patch_is_its_generators_on_the_committed_design():
    import importlib.util
    spec = importlib.util.spec_from_file_location("startup_at_vcm", "tests/faults/startup_at_vcm.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert Path("tests/faults/startup_at_vcm.patch").read_text() == generator.patch(generator.DESIGN.read_text())
    added = [line[1:].strip() for line in generator.patch(generator.DESIGN.read_text()).splitlines()
             if line[:1] == "+" and not line.startswith("+++")]
    assert added.count('"g": "rst",') == 3 and added.count('"g": "rstb",') == 1


def test_release_fault_generator_refuses_a_design_without_the_clamp():
    import importlib.util
    import json
    spec = importlib.util.spec_from_file_location("startup_at_vcm", "tests/faults/startup_at_vcm.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    design = json.loads(generator.DESIGN.read_text())
    del design["cells"]["chargeamp_reset"]["devices"]["MS3"]
    with pytest.raises(KeyError, match="MS3"):
        generator.patched(json.dumps(design))
