import json

import numpy as np
import pytest

from alpine import design
from alpine.size import inpair


def good():
    return json.loads(open("designs/inpair.json").read())


def test_committed_design_loads():
    loaded = design.load("designs/inpair.json")
    assert loaded["devices"]["M1"]["fingers"] == loaded["devices"]["M2"]["fingers"]


def test_missing_design_fails(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.load(tmp_path / "none.json")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text(open("designs/inpair.json").read()[:200])
    with pytest.raises(design.DesignError, match="not JSON"):
        design.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.update(kit="nokit"), "unknown kit"),
    (lambda d: d["devices"]["M1"].update(model="nfet_nokit"), "unknown model"),
    (lambda d: d["devices"]["M1"].update(fingers=9), "not a multiple"),
    (lambda d: d["devices"]["M1"].update(fingers=0), "positive"),
    (lambda d: d["devices"]["M1"].update(finger_width_um=0.41), "minimum"),
    (lambda d: d["devices"]["M1"].update(length_um=0.149), "minimum"),
    (lambda d: d["devices"]["M1"].update(d="nowhere"), "not a port"),
    (lambda d: d["devices"]["M1"].pop("length_um"), "no 'length_um'"),
    (lambda d: d["ports"].update(vdd="sideways"), "direction"),
])
def test_bad_design_fails(change, message):
    broken = good()
    change(broken)
    with pytest.raises(design.DesignError, match=message):
        design.check(broken)


def test_smallest_sizes_pass():
    edge = good()
    edge["devices"]["M1"].update(finger_width_um=0.42, length_um=0.15)
    design.check(edge)


def curves():
    # gm/ID falls from 30 to 5 as the finger current rises from 0.1 uA to 10 uA
    current = np.logspace(-7, -5, 201)
    gmid = np.linspace(30, 5, 201)
    return np.linspace(0.4, 1.2, 201), current, gmid


def test_choice_is_nearest_target():
    vgs, current, gmid = curves()
    fingers, point, _ = inpair.choose(vgs, current, gmid, side_current=12e-6, units=4, target=17)
    others = [abs(float(np.interp(12e-6 / n, current, gmid)) - 17) for n in range(4, 65, 4) if n != fingers]
    assert abs(point - 17) <= min(others)


@pytest.mark.parametrize("at_three, at_two, winner", [(16.5, 18.2, 4), (16.0, 17.4, 6)])
def test_nearer_count_wins_above_or_below(at_three, at_two, winner):
    # 4 fingers run at 3 uA each and 6 fingers at 2 uA; the nearer gm/ID wins on either side
    current = np.array([1e-6, 2e-6, 3e-6, 6e-6, 7e-6])
    gmid = np.array([20.0, at_two, at_three, 12.0, 11.0])
    vgs = np.linspace(0.5, 0.7, 5)
    fingers, point, _ = inpair.choose(vgs, current, gmid, side_current=12e-6, units=2, target=17)
    assert fingers == winner
    assert point == pytest.approx(at_three if winner == 4 else at_two)


def test_choice_out_of_sweep_fails():
    vgs, current, gmid = curves()
    with pytest.raises(ValueError, match="no finger count"):
        inpair.choose(vgs, current, gmid, side_current=1e-3, units=4, target=17)
