import cmath
import math
import re
from pathlib import Path

import pytest

from alpine.bench import ac, common
from alpine.model import chargeamp as model

DESIGN = "designs/chargeamp.json"
NETLIST = "netlist/chargeamp.spice"
PLANTED_F = 1e-15  # supply path planted from vdd to inp in the hand-check run


def run_at_tt(folder, extra=()):
    design = common.load(DESIGN)
    text = ac.deck(design, DESIGN, NETLIST, str(Path(NETLIST).resolve()))
    text = text.replace("cloadp outp vss 1p", "\n".join(["cloadp outp vss 1p", *extra]))
    point = model.CORNERS["tt"]
    return common.simulate(text, point.process, point.temp, point.vdd, folder, point.ibias_scale, name="ac")


def spot(log, source, frequency):
    pattern = rf"^ac: {source} spot f={frequency:g} (.*)$"
    match = re.search(pattern, log, re.M)
    assert match, f"no {source} spot at {frequency:g} Hz"
    nodes = {}
    for item in match.group(1).split():
        name, value = item.split("=")
        real, imaginary = value.split(",")
        nodes[name] = complex(float(real), float(imaginary))
    return nodes


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """One tt run with 1 fF from vdd to inp, so the supply reaches the output through a known path."""
    log = run_at_tt(tmp_path_factory.mktemp("ac"), [f"cplanted vdd inp {PLANTED_F:g}"])
    return log, dict(line.split(" = ") for line in ac.report(log) if " = " in line)


# HAND CHECKS
def test_gain_against_the_runs_node_voltages(planted):
    log, figures = planted
    nodes = spot(log, "sensor", 1e3)
    by_hand = 20 * math.log10(abs((nodes["outp"] - nodes["outn"]) / (nodes["sensp"] - nodes["sensn"])))
    assert float(figures["gain_db"]) == pytest.approx(by_hand, abs=0.01)
    # C_PZT over C_F; half the differential output or one sensor half alone would be 6 dB off
    assert by_hand == pytest.approx(20 * math.log10(model.C_PZT / 49.85e-15), abs=0.1)


def test_psrr_against_the_runs_node_voltages_and_the_planted_path(planted):
    log, figures = planted
    sensor, supply = spot(log, "sensor", 1e4), spot(log, "supply", 1e4)
    gain = abs((sensor["outp"] - sensor["outn"]) / (sensor["sensp"] - sensor["sensn"]))
    supply_gain = abs((supply["outp"] - supply["outn"]) / supply["vdd"])
    by_hand = 20 * math.log10(gain / supply_gain)
    assert float(figures["psrr_db"]) == pytest.approx(by_hand, abs=0.01)
    # the planted 1 fF moves charge C v_dd onto inp, so the input-referred rejection is C_PZT over it
    assert by_hand == pytest.approx(20 * math.log10(model.C_PZT / PLANTED_F), abs=0.5)


def test_supply_current_is_the_supplys(planted):
    log, figures = planted
    match = re.search(r"^ac: idd_a=(\S+)$", log, re.M)
    assert float(figures["idd_ua"]) == pytest.approx(1e6 * float(match.group(1)), rel=1e-4)
    assert 30 < float(figures["idd_ua"]) < 80


# READING A RUN
def curve_lines(points):
    return [f"ac: sensor f={frequency:g} gain_db={gain:g}" for frequency, gain in points]


def spot_lines(source, frequency, output=(1.0, 0.0), drive=(1e-3, 0.0), vdd=(0.0, 0.0)):
    return (f"ac: {source} spot f={frequency:g} outp={output[0] / 2:g},{output[1] / 2:g} "
            f"outn={-output[0] / 2:g},{-output[1] / 2:g} sensp={drive[0] / 2:g},{drive[1] / 2:g} "
            f"sensn={-drive[0] / 2:g},{-drive[1] / 2:g} vdd={vdd[0]:g},{vdd[1]:g}")


CURVE = [(0.1, 60.0), (1.0, 66.0), (1e3, 66.0), (1e5, 66.0), (1e6, 60.0)]


OP = "op: vcm=0.9 outp=0.903 outn=0.903 inp=0.903 inn=0.903"


def log_of(curve=CURVE, drop=None, replace=None, op=OP):
    lines = [op, "ac: idd_a=5.1e-05",
             *curve_lines(curve),
             spot_lines("sensor", 1e3, output=(2.0, 0.0)), spot_lines("sensor", 1e4, output=(2.0, 0.0)),
             spot_lines("supply", 1e3, output=(1e-5, 0.0), drive=(0, 0), vdd=(1.0, 0.0)),
             spot_lines("supply", 1e4, output=(1e-5, 0.0), drive=(0, 0), vdd=(1.0, 0.0)), "ac: end"]
    if drop:
        lines = [line for line in lines if drop not in line]
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    return text


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in ac.report(text) if " = " in line)}


def test_made_up_run_gives_its_figures():
    found = figures_of(log_of())
    assert found["gain_db"] == pytest.approx(66.0)
    assert found["idd_ua"] == pytest.approx(51.0)
    # 2000 against 1e-5
    assert found["psrr_db"] == pytest.approx(20 * math.log10(2000 / 1e-5), abs=1e-3)
    assert 0.1 < found["f_low_hz"] < 1.0 and 1e5 < found["f_high_hz"] < 1e6


def test_supply_gain_is_floored():
    text = log_of(replace=("outp=5e-06,0 outn=-5e-06,-0 sensp=0,0 sensn=0,0 vdd=1,0",
                           "outp=0,0 outn=0,0 sensp=0,0 sensn=0,0 vdd=1,0"))
    assert figures_of(text)["psrr_db"] == pytest.approx(20 * math.log10(2000 / ac.SUPPLY_FLOOR), abs=1e-3)


@pytest.mark.parametrize("curve", [
    [(1e3, 66.0), (1e5, 66.0), (2e5, 62.9), (3e5, 64.0), (1e6, 50.0), (0.1, 60.0)],
])
def test_unsorted_curve_fails(curve):
    with pytest.raises(common.BenchError, match="rise"):
        ac.report(log_of(curve))


def test_first_falling_crossing_above_the_reading_is_f_high():
    # a dip past -3 dB before a peak: f_high is the first fall, whichever crossing is deeper
    first = [(0.1, 60.0), (1.0, 66.0), (1e3, 66.0), (1e4, 66.0), (2e4, 62.0), (4e4, 66.5), (1e6, 40.0)]
    found = figures_of(log_of(first))
    assert 1e4 < found["f_high_hz"] < 2e4


def test_last_rising_crossing_below_the_reading_is_f_low():
    curve = [(0.01, 60.0), (0.1, 66.0), (1.0, 62.0), (10.0, 66.0), (1e3, 66.0), (1e6, 40.0)]
    found = figures_of(log_of(curve))
    assert 1.0 < found["f_low_hz"] < 10.0


def test_a_fall_of_just_under_3_db_is_no_corner():
    curve = [(0.1, 63.01), (1.0, 66.0), (1e3, 66.0), (1e5, 66.0), (1e6, 60.0)]
    with pytest.raises(common.BenchError, match="low side"):
        ac.report(log_of(curve))
    curve = [(0.1, 62.99), (1.0, 66.0), (1e3, 66.0), (1e5, 66.0), (1e6, 60.0)]
    assert figures_of(log_of(curve))["f_low_hz"] < 0.11


@pytest.mark.parametrize("drop, message", [
    ("ac: end", "end"),
    ("ac: idd_a", "supply currents"),
    ("supply spot f=10000", "supply spot"),
    ("op: ", "op:"),
])
def test_missing_line_fails(drop, message):
    with pytest.raises(common.BenchError, match=message):
        ac.report(log_of(drop=drop))


@pytest.mark.parametrize("replace, message", [
    (("idd_a=5.1e-05", "idd_a=nan"), "idd"),
    (("gain_db=66\n", "gain_db=6x6\n"), "gain"),
    (("ac: end", "ac: stray line\nac: end"), "unreadable"),
    (("op: vcm=0.9 outp=0.903 outn=0.903", "op: vcm=0.9 outp=0.0017 outn=0.0017"), "working state"),
    (("ac: end", "Note: Transient op started\nac: end"), "transient fallback"),
])
def test_garbled_run_fails(replace, message):
    with pytest.raises(common.BenchError, match=message):
        ac.report(log_of(replace=replace))


def test_missing_log_fails(tmp_path):
    with pytest.raises(common.BenchError, match="missing"):
        ac.read_log(tmp_path / "run.log")


# OUTPUTS' COMMON MODE
@pytest.mark.parametrize("levels, expected", [
    ("vcm=0.9 outp=0.917 outn=0.909", 13.0),
    ("vcm=0.9 outp=0.909 outn=0.917", 13.0),
    ("vcm=0.9 outp=0.884 outn=0.872", 22.0),
    ("vcm=0.9 outp=0.872 outn=0.884", 22.0),
    ("vcm=0.855 outp=0.861 outn=0.845", 2.0),
])
def test_common_mode_against_vcm_in_either_order(levels, expected):
    found = figures_of(log_of(op=f"op: {levels} inp=0.9 inn=0.9"))
    assert found["vocm_err_mv"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("level", ["0.925001", "0.874999"])
def test_common_mode_just_past_the_row_is_printed_as_it_is(level):
    lines = ac.report(log_of(op=f"op: vcm=0.9 outp={level} outn={level} inp=0.9 inn=0.9"))
    assert "vocm_err_mv = 25.001" in lines


@pytest.mark.parametrize("text, message", [
    (log_of(replace=(OP, OP + "\n" + OP)), "2 'op:' lines"),
    (log_of(drop="op: "), "0 'op:' lines"),
    (log_of(op="op: vcm=0.9 outp=0.9x03 outn=0.903 inp=0.903 inn=0.903"), "outp is not a number"),
    (log_of(op="op: vcm=0.9 outp=0.903 outn=nan inp=0.903 inn=0.903"), "outn is nan"),
    (log_of(op="op: vcm=0.9 outp=0.903 outn=0.903 inp=0.903"), "no 'op:' line"),
    (log_of(op="op: vcm= outp=0.903 outn=0.903 inp=0.903 inn=0.903"), "vcm is not a number"),
    (log_of(replace=(OP, "Warning: vector outp is not available\n" + OP)), "no node or vector outp"),
])
def test_garbled_or_missing_op_line_fails(text, message):
    with pytest.raises(common.BenchError, match=message):
        ac.report(text)
