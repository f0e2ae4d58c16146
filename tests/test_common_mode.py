import dataclasses
import math
import re
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alpine import design, kit, spice
from alpine.bench import ac, common
from alpine.model import chargeamp as model
from alpine.size import chargeamp as sizer

DESIGN = "designs/chargeamp.json"
NETLIST = "netlist/chargeamp.spice"
MISMATCH = "designs/mismatch.toml"
POINT = model.CORNERS["tt"]
VCM = round(POINT.vdd / 2, 4)
SENSE_PAIRS = ("MD1", "MD2", "MD3", "MD4")
JOBS = 4


@pytest.fixture(scope="module")
def sizes():
    return sizer.sizes_of_design(design.load(DESIGN))


@pytest.fixture(scope="module")
def coefficients():
    with open(MISMATCH, "rb") as handle:
        return tomllib.load(handle)


def doubled_fingers(sizes):
    devices = {name: dict(size) for name, size in sizes.devices.items()}
    for name in SENSE_PAIRS:
        devices[name]["fingers"] *= 2
    return dataclasses.replace(sizes, devices=devices)


def hand_sigma(sizes, coefficients):
    op = model.operating_point(sizes, POINT, VCM)
    return math.hypot(*model.common_mode_terms(op, sizes, coefficients).values())


# HAND MODEL
@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_offset_moves_the_outputs_by_itself(sizes, offset):
    plain = model.operating_point(sizes, POINT, VCM)
    moved = model.operating_point(sizes, POINT, VCM, cmfb2_offset=offset)
    assert moved.nodes["out"] - plain.nodes["out"] == pytest.approx(offset, rel=0.02)


def test_sense_pairs_give_sigma_vt_over_root_2(sizes, coefficients):
    size = sizes.devices["MD1"]
    finger = model.sigma_vt(size["model"], model.area_of(dict(size, fingers=1)), coefficients)
    for fingers, drawn in ((size["fingers"], sizes), (2 * size["fingers"], doubled_fingers(sizes))):
        op = model.operating_point(drawn, POINT, VCM)
        found = model.common_mode_terms(op, drawn, coefficients)["CMFB2 pairs"]
        assert found == pytest.approx(finger / math.sqrt(2 * fingers), rel=1e-9)


def test_every_named_source_is_a_device(sizes):
    names = [name for group in model.COMMON_MODE_SOURCES.values() for name in group]
    assert len(names) == len(set(names))
    assert set(names) <= set(sizes.devices)


@pytest.mark.parametrize("corner", list(model.CORNERS))
def test_common_mode_row_is_the_level_and_its_spread(sizes, coefficients, corner):
    point = model.CORNERS[corner]
    vcm = round(point.vdd / 2, 4)
    found = model.figures(sizes, corner, coefficients)
    level = abs(model.operating_point(sizes, point, vcm).nodes["out"] - vcm)
    assert found["vocm_err_mv"] == pytest.approx(1e3 * level + 3.5 * found["vocm_sigma_mv"], rel=1e-12)


# RUNS OF THE AMPLIFIER
def cmfb2_nodesets(sizes):
    """Nodesets of CMFB2's tails and sense load at the hand model's levels, placed after the ac deck's own
    seeds of these nodes. With the deck's seeds alone, a draw can fall to the state with the outputs at vss."""
    nodes = model.operating_point(sizes, POINT, VCM).nodes
    levels = {"t2a": nodes["t2"], "t2b": nodes["t2"], "c2x": nodes["c2x"]}
    return [f".nodeset v(xdut.xcore.xcmfb2.{net})={level:.4f}" for net, level in levels.items()]


def run_deck(folder, netlist, head, nodesets):
    """The outputs' common mode against vcm from the op line of the ac deck on a netlist at tt, with the
    kit's cards after the title."""
    text = ac.deck(common.load(DESIGN), DESIGN, NETLIST, str(Path(netlist).resolve()))
    title, _, body = text.partition("\n")
    body = body.replace(".control\n", "\n".join([*nodesets, ".control", ""]), 1)
    _, log = spice.run("\n".join([title, *head, f".temp {POINT.temp}", body]), folder, "ac")
    op = ac.read(log)["op"]
    return (op["outp"] + op["outn"]) / 2 - op["vcm"]


def runs(jobs):
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def doubled_netlist(folder, sizes):
    """A copy of the netlist with each finger of MD1 to MD4 repeated once more on the same nets."""
    fingers = sizes.devices["MD1"]["fingers"]
    lines = []
    for line in Path(NETLIST).read_text().splitlines():
        lines.append(line)
        if match := re.match(r"^(XMD[1-4])_(\d+) (.*)$", line):
            lines.append(f"{match.group(1)}_{int(match.group(2)) + fingers} {match.group(3)}")
    assert sum(bool(re.match(r"XMD[1-4]_\d+ ", line)) for line in lines) == len(SENSE_PAIRS) * 2 * fingers
    path = Path(folder) / "chargeamp.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def shifted_netlist(folder, device, volts):
    """A copy of the netlist with every finger of a device driven through a source in its gate, which
    raises |VT| by volts."""
    lines, count = [], 0
    pattern = rf"^(X{device}_\d+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__([np])fet\S*)(.*)$"
    for line in Path(NETLIST).read_text().splitlines():
        if match := re.match(pattern, line):
            instance, drain, gate, source, body, kind = match.group(1, 2, 3, 4, 5, 7)
            count += 1
            node = f"shifted_{count}"
            lines.append(f"{instance} {drain} {node} {source} {body} {match.group(6)}{match.group(8)}")
            lines.append(f"vshift{count} {node} {gate} {volts if kind == 'p' else -volts}")
        else:
            lines.append(line)
    assert count, f"the netlist has no device {device}"
    path = Path(folder) / "chargeamp.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hand_slopes_against_ngspice(sizes, tmp_path):
    """The outputs' common mode without mismatch, with 1 mV more |VT| in the CMFB2 mirror's diode, the
    second stage's replica and the bias diode in turn, against the hand model's first-order shifts.
    On the committed netlist the three read 1.34, -1.87 and -8.26 mV/mV against 1.33, -1.80 and -7.68."""
    step = 1e-3
    head = [f'.lib "{kit.model_lib()}" tt']
    nodesets = cmfb2_nodesets(sizes)
    devices = ("MD7", "MR1", "MB3")
    jobs = [(tmp_path / "plain", NETLIST, head, nodesets)]
    for device in devices:
        folder = tmp_path / device
        folder.mkdir()
        jobs.append((folder, shifted_netlist(folder, device, step), head, nodesets))
    plain, *moved = runs(jobs)
    op = model.operating_point(sizes, POINT, VCM)
    for device, level in zip(devices, moved):
        found = (level - plain) / step
        assert found == pytest.approx(model.common_mode_shift(op, {device: 1.0}), rel=0.15), device


# Twelve seeds leave a Gaussian's sample sigma within 0.59 to 1.41 of the true one (95 %), and over
# seeds 1 to 40 the draws ran 1.15 to 1.2 times the first-order sigma from ngspice's own slopes, leaving
# out seed 37, which drives CMFB2's pairs out of range (-195 mV). So the draws' sigma must lie within
# 0.6 to 1.7 times the hand model's, which a hand model off by a factor of 2 either way fails. The
# second case doubles the fingers of CMFB2's pairs in the netlist and in the hand model alike.
SEEDS = range(1, 13)
DRAW_OVER_HAND = (0.6, 1.7)


SEED_8_MISS = pytest.mark.xfail(
    strict=True, raises=common.BenchError,
    reason="listed miss: seed 8 (sign-off's sample 8) puts the outputs' common mode 79 mV under vcm in reset at tt, "
           "and the op with rst low finds the state 216 mV under it, an equilibrium that the slow loop through R_F "
           "cannot hold (design note, Schematic check); the bench refuses it, so the draw has no figure for that seed")


@pytest.mark.parametrize("doubled", [pytest.param(False, marks=SEED_8_MISS), True], ids=["design", "doubled"])
def test_hand_sigma_against_mismatch_draws(sizes, coefficients, tmp_path, doubled):
    drawn = doubled_fingers(sizes) if doubled else sizes
    netlist = doubled_netlist(tmp_path, sizes) if doubled else NETLIST
    nodesets = cmfb2_nodesets(drawn)
    jobs = [(tmp_path / f"seed{seed}", netlist, [f'.lib "{kit.model_lib()}" tt_mm', f".option seed={seed}"], nodesets)
            for seed in SEEDS]
    levels = runs(jobs)
    ratio = statistics.stdev(levels) / hand_sigma(drawn, coefficients)
    low, high = DRAW_OVER_HAND
    assert low < ratio < high, f"the draws' sigma is {ratio:.2f} times the hand model's"
