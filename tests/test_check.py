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
    with pytest.raises(check.CheckError, match="left no"):
        check.read_values(tmp_path / "values.csv")


def test_a_row_the_configuration_lacks_fails(tmp_path):
    path = write_values(tmp_path, ["noise,tt sample 1,0.7,fC,schematic"])
    with pytest.raises(check.CheckError, match="lacks"):
        check.table(check.read_values(path), {"idd": IDD}, {})
