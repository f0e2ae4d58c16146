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
bench = words[2]
figure = "idd_ua" if bench == "ac" else "pm_dm_deg"
for index in (1, 2, 3):
    run = folder / "spec" / bench / f"tt_sample_{{seed * 10000 + index}}"
    run.mkdir(parents=True)
    (run / "run.log").write_text("ngspice run\\n" if index < 3 else "Error: The operating point could not be simulated\\n")
    if index < 3:
        (run / "post.log").write_text(f"op: levels\\n{{figure}} = {{50 + index}}\\n")
(folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\\n")
sys.exit(1)
"""
CONFIG = ('[[spec]]\nname = "idd"\nfigure = "ac.idd_ua"\nmax = 80\nunit = "uA"\nsamples = 30\n\n'
          '[[spec]]\nname = "pm_dm"\nfigure = "loop.pm_dm_deg"\nmin = 50\nunit = "deg"\nsamples = 30\n\n'
          '[[spec]]\nname = "pm_reset"\nfigure = "loop.pm_reset_deg"\nmin = 45\nunit = "deg"\n')


def test_a_run_reads_every_run_and_names_those_without_figures(tmp_path):
    fake = tmp_path / "signoff"
    fake.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    fake.chmod(0o755)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    design = tmp_path / "design.json"
    design.write_text('{"predictions": {"corners": {"tt": {"idd_ua": 52.7, "pm_dm_deg": 66.6}}}}')
    commands, lines, kept = check.run(config, design, str(fake), samples=3, seed=3, out=tmp_path / "draw")
    assert kept == [tmp_path / "draw" / bench / "spec" / "values_of_runs.csv" for bench in ("ac", "loop")]
    assert all(path.is_file() for path in kept)
    assert all("--seed 3" in command and command.endswith("(exit 1)") for command in commands)
    assert "| idd | tt | 52 | tt sample 30002 | at most 80 | 52.7 | uA |" in lines
    assert "| pm_dm | tt | 51 | tt sample 30001 | at least 50 | 66.6 | deg |" in lines
    assert lines[-1] == "no figure, so no working state or no op: ac at tt sample 30003, loop at tt sample 30003"


# VALUES OF THE RUNS
def runs(tmp_path, posts, logs=None):
    folder = tmp_path / "spec" / "ac"
    for name, text in posts.items():
        (folder / name).mkdir(parents=True)
        if text is not None:
            (folder / name / "post.log").write_text(text)
        if logs and name in logs:
            (folder / name / "run.log").write_text(logs[name])
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return folder, config


def test_values_of_runs_take_samples_for_sampled_rows_and_corners_for_the_rest(tmp_path):
    folder, config = runs(tmp_path, {"tt_sample_7": "idd_ua = 51\n", "tt": "idd_ua = 49\n", "ss_sample_2": "idd_ua = 60\n"})
    lines, failed = check.values_of_runs(folder, "ac", config)
    assert sorted((line["where"], line["value"]) for line in lines) == [("ss sample 2", 60.0), ("tt sample 7", 51.0)]
    assert failed == []


@pytest.mark.parametrize("posts, logs, message", [
    ({"tt_sample_1": "idd_ua = 5x1\n"}, None, "idd_ua"),
    ({"tt_sample_1": "idd_ua = nan\n"}, None, "idd_ua"),
    ({"tt_sample_1": None}, {"tt_sample_1": "ngspice done\n"}, "no post.log and no ngspice error"),
    ({"tt_sample_1": None}, None, "no post.log"),
    ({"tt_sample_1": "gain_db = 66\n"}, None, "printed no idd_ua"),
    ({}, None, "holds no run"),
])
def test_values_of_runs_refuse_what_they_cannot_read(tmp_path, posts, logs, message):
    folder, config = runs(tmp_path, posts, logs)
    folder.mkdir(parents=True, exist_ok=True)
    with pytest.raises(check.CheckError, match=message):
        check.values_of_runs(folder, "ac", config)


def test_a_voided_run_and_a_refused_op_count_as_runs_without_figures(tmp_path):
    folder, config = runs(tmp_path, {"ff_sample_1": None, "ff_sample_2": "alpine bench: not the working state\n",
                                     "ff_sample_3": "idd_ua = 55\n"},
                          {"ff_sample_1": "Error: The operating point could not be simulated successfully.\n"})
    lines, failed = check.values_of_runs(folder, "ac", config)
    assert failed == ["ff sample 1", "ff sample 2"] and [line["value"] for line in lines] == [55.0]
