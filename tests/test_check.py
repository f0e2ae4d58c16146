import sys

import pytest

from alpine.size import check

GAIN = {"name": "gain", "min": 64.5, "max": 67.5, "unit": "dB"}
IDD = {"name": "idd", "max": 80, "unit": "uA"}
PSRR = {"name": "psrr", "min": 60, "unit": "dB"}


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("values", [[("tt sample 1", 64.6), ("tt sample 2", 67.3)],
                                    [("tt sample 2", 67.3), ("tt sample 1", 64.6)]])
def test_worst_of_a_window_is_the_nearer_edge(values):
    assert check.worst(values, GAIN) == ("tt sample 1", 64.6)


@pytest.mark.parametrize("row, values, expected", [
    (IDD, [("ff sample 1", 61.0), ("ff sample 2", 62.5)], 62.5),
    (IDD, [("ff sample 2", 62.5), ("ff sample 1", 61.0)], 62.5),
    (PSRR, [("ss sample 1", 71.4), ("ss sample 2", 73.2)], 71.4),
    (PSRR, [("ss sample 2", 73.2), ("ss sample 1", 71.4)], 71.4),
])
def test_worst_is_greatest_under_a_max_and_least_over_a_min(row, values, expected):
    assert check.worst(values, row)[1] == expected


def test_slack_changes_sign_just_past_each_limit():
    assert check.slack(64.49, GAIN) < 0 < check.slack(64.51, GAIN)
    assert check.slack(67.51, GAIN) < 0 < check.slack(67.49, GAIN)
    assert check.slack(80.01, IDD) < 0 < check.slack(79.99, IDD)


def test_a_row_without_a_limit_fails():
    with pytest.raises(check.CheckError, match="no limit"):
        check.worst([("tt sample 1", 1.0)], {"name": "f_high_conv"})


def test_table_gives_each_corner_its_worst(tmp_path):
    path = write_values(tmp_path, ["idd,tt sample 1,50,uA,schematic", "idd,tt sample 2,55.6,uA,schematic",
                                   "idd,ff sample 1,62.5,uA,schematic"])
    lines = check.table(check.read_values(path), {"idd": IDD}, {"tt": {"idd_ua": 52.7}})
    assert "| idd | tt | 55.6 | tt sample 2 | at most 80 | 52.7 | uA |" in lines
    assert "| idd | ff | 62.5 | ff sample 1 | at most 80 | none | uA |" in lines


@pytest.mark.parametrize("lines, message", [
    ([], "no values"),
    (["idd,tt sample 1,5x,uA,schematic"], "not a number"),
    (["idd,tt sample 1,nan,uA,schematic"], "nan"),
    (["idd,slow sample 1,50,uA,schematic"], "unreadable place"),
])
def test_garbled_values_fail(tmp_path, lines, message):
    with pytest.raises(check.CheckError, match=message):
        check.read_values(write_values(tmp_path, lines))


def test_missing_values_fail(tmp_path):
    with pytest.raises(check.CheckError, match="values file missing"):
        check.read_values(tmp_path / "values.csv")


def test_a_row_the_configuration_lacks_fails(tmp_path):
    path = write_values(tmp_path, ["noise,tt sample 1,0.7,fC,schematic"])
    with pytest.raises(check.CheckError, match="lacks"):
        check.table(check.read_values(path), {"idd": IDD}, {})


# SIGNOFF COMMANDS
def test_without_options_the_command_is_unchanged():
    line, values = check.command("signoff/chargeamp.toml", "ac")
    assert line == ["signoff", "sim", "signoff/chargeamp.toml", "ac", "--schematic"]
    assert str(values) == "build/signoff/chargeamp.sim.ac/spec/values.csv"


def test_seed_samples_and_out_reach_signoff(tmp_path):
    line, values = check.command("signoff/chargeamp.toml", "loop", samples=100, seed=1224, out=tmp_path)
    assert line[5:] == ["--samples", "100", "--seed", "1224", "--out", str(tmp_path / "loop")]
    assert values == tmp_path / "loop" / "spec" / "values.csv"


FAKE_SIGNOFF = """#!{python}
import sys
from pathlib import Path
words = sys.argv[1:]
folder = Path(words[words.index("--out") + 1])
seed = int(words[words.index("--seed") + 1])
(folder / "spec").mkdir(parents=True, exist_ok=True)
row, unit = ("idd", "uA") if "ac" in words else ("psrr", "dB")
lines = [f"{{row}},tt sample {{seed * 10000 + index}},{{50 + index}},{{unit}},schematic" for index in (1, 2)]
(folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\\n" + "\\n".join(lines) + "\\n")
sys.exit(1)
"""


def test_a_run_keeps_the_values_where_signoff_left_them(tmp_path):
    fake = tmp_path / "signoff"
    fake.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    fake.chmod(0o755)
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "idd"\nmax = 80\nunit = "uA"\n\n[[spec]]\nname = "psrr"\nmin = 60\nunit = "dB"\n')
    design = tmp_path / "design.json"
    design.write_text('{"predictions": {"corners": {"tt": {"idd_ua": 52.7, "psrr_db": 66.6}}}}')
    commands, lines, kept = check.run(config, design, str(fake), samples=2, seed=3, out=tmp_path / "draw")
    assert kept == [tmp_path / "draw" / bench / "spec" / "values.csv" for bench in ("ac", "loop")]
    assert all(path.is_file() for path in kept)
    assert all("--seed 3" in command and command.endswith("(exit 1)") for command in commands)
    assert "| idd | tt | 52 | tt sample 30002 | at most 80 | 52.7 | uA |" in lines
