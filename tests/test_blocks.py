import json
from pathlib import Path

import klayout.db as db
import pytest

from alpine import cli, design, kit
from alpine.layout import blocks, magic, strips
from alpine.layout.common import LayoutError

EXAMPLE = Path("tests/cases/blocks_example.json")
AMPLIFIER = Path("designs/chargeamp.json")
SIGNED_OFF = ("chargeamp_bias", "chargeamp_stage2", "chargeamp_cmfb2")


def device(model="nfet_01v8", fingers=2, length=0.5, d="x", g="g", s="vss", b="vss", **extra):
    return {"model": model, "finger_width_um": 2.0, "fingers": fingers, "length_um": length,
            "d": d, "g": g, "s": s, "b": b, "role": "test", "saturated": True, **extra}


# CENTROIDS

def test_centroids_of_a_two_row_pattern_match_the_hand_calculation():
    # A sits at columns 1, 2 of the top row and 2, 3 of the bottom row: (2, 0.5); B at 3 and 1: (2, 0.5)
    rows = ["DAABD", "DBAAD"]
    found = strips.centroids(rows, {"A": "MA", "B": "MB"})
    assert found == {"MA": (2.0, 0.5), "MB": (2.0, 0.5)}
    assert strips.check_pattern("cell", rows, {"A": "MA", "B": "MB"}) == 0


def test_a_row_turned_by_180_degrees_puts_every_centroid_at_the_centre():
    rows = strips.patterns({"A": 4, "B": 2, "C": 2}, 2)
    assert rows[1] == rows[0][::-1]
    found = strips.centroids(rows, {"A": "MA", "B": "MB", "C": "MC"})
    centre = ((len(rows[0]) - 1) / 2, 0.5)
    assert all(point == centre for point in found.values())


def test_one_unit_pitch_apart_is_accepted():
    assert strips.check_pattern("cell", ["DABD"], {"A": "MA", "B": "MB"}) == 1


@pytest.mark.parametrize("row, far", [("DAABCD", "MC"), ("DCBAAD", "MC")])
def test_an_off_centre_pattern_is_refused_naming_the_device(row, far):
    with pytest.raises(LayoutError, match=rf"device {far} lies 2.5 unit pitches off"):
        strips.check_pattern("cell", [row], {"A": "MA", "B": "MB", "C": "MC"})


def test_a_pattern_just_past_one_pitch_is_refused():
    # A at 1, 2, 3, 4, 6, 7 (mean 3.83), B at 5 (mean 5): 1.17 pitches apart
    with pytest.raises(LayoutError, match="1.16667 unit pitches"):
        strips.check_pattern("cell", ["DAAAABAAD"], {"A": "MA", "B": "MB"})


@pytest.mark.parametrize("rows, message", [
    (["DABD", "DAD"], "differ in length"),
    (["DAXD"], "letter 'X' names no device"),
])
def test_a_garbled_pattern_is_refused(rows, message):
    with pytest.raises(LayoutError, match=message):
        strips.check_pattern("cell", rows, {"A": "MA"})


# STRIP PLANS

def test_mirror_of_three_legs_is_interleaved_at_one_finger_a_unit():
    plan = strips.plan_strip("bias", "MB1", {"MB1": device(), "MB2": device(), "MB4": device()})
    assert plan.unit_fingers == 1
    assert plan.rows == ["DABCCBAD"]


def test_odd_device_goes_to_the_middle_in_larger_units():
    plan = strips.plan_strip("bias", "MB3", {"MB3": device(fingers=6), "MB6": device(fingers=6),
                                             "MR2": device(fingers=3)})
    assert (plan.unit_fingers, plan.rows) == (3, ["DABCBAD"])


def test_a_series_stack_counts_as_one_device():
    stack = {f"MS{index}": device(fingers=1, length=4.0, s=f"n{index}", d=f"n{index + 1}", stack="MS")
             for index in range(1, 4)}
    plan = strips.plan_strip("bias", "MS1", stack)
    assert plan.rows == ["DABCD"]


def test_short_devices_take_one_finger_a_unit():
    plan = strips.plan_strip("stage", "M1", {"M1": device(fingers=4, length=0.15), "M2": device(fingers=4, length=0.15)})
    assert plan.unit_fingers == 1


@pytest.mark.parametrize("key, value, named", [
    ("model", "nfet_01v8_lvt", "MB"),
    ("length_um", 1.0, "MB"),
    ("b", "vdd", "MB"),
])
def test_a_strip_of_mixed_devices_is_refused_naming_the_device(key, value, named):
    odd = device()
    odd[key] = value
    with pytest.raises(LayoutError, match=rf"device {named} has"):
        strips.plan_strip("cell", "MA", {"MA": device(), "MB": odd})


def test_three_single_units_on_one_source_are_refused():
    with pytest.raises(LayoutError, match=r"device M\w lies 2 unit pitches off"):
        strips.plan_strip("cell", "MA", {"MA": device(fingers=1, d="a"), "MB": device(fingers=1, d="b"),
                                         "MC": device(fingers=1, d="c")})


def test_listed_strips_keep_their_order_and_sets():
    devices = {"MA": device(s="t1"), "MB": device(s="t1"), "MS1": device(fingers=1, d="m", stack="MS"),
               "MS2": device(fingers=1, s="m", d="y", stack="MS")}
    found = strips.strip_sets("cell", devices, [["MS1", "MS2"], ["MB", "MA"]])
    assert [list(group) for group in found] == [["MS1", "MS2"], ["MB", "MA"]]


@pytest.mark.parametrize("listed, message", [
    ([["MA"]], "device MB stands in no strip"),
    ([["MA", "MB"], ["MB"]], "device MB stands in strips 1 and 2"),
    ([["MA", "MB", "MX"]], "lists 'MX', which is no transistor"),
    ([["MA", "MB", "MS1"], ["MS2"]], "stack MS stand in more than one strip"),
    ([["MA", "MB"], []], "must be a list of lists"),
    ("MA MB", "must be a list of lists"),
])
def test_a_wrong_strip_list_is_refused(listed, message):
    devices = {"MA": device(), "MB": device(), "MS1": device(fingers=1, d="m", stack="MS"),
               "MS2": device(fingers=1, s="m", d="y", stack="MS")}
    if listed == [["MA"]]:
        devices = {"MA": device(), "MB": device()}
    with pytest.raises(LayoutError, match=message):
        strips.strip_sets("cell", devices, listed)


# CHANNEL

def test_tracks_go_to_ports_and_to_nets_of_two_places():
    connections = {"outp": [0, 1], "outn": [0, 1], "tail": [0], "mid": [1], "bridge": [0, 2],
                   "vdd": [1], "vss": [0, 2]}
    tracks = blocks.assign_tracks(connections, ["outp", "outn", "vdd", "vss"])
    assert set(tracks) == {"outp", "outn", "bridge", "vdd", "vss"}
    assert sorted(tracks.values()) == list(range(len(tracks)))
    assert abs(tracks["outp"] - tracks["outn"]) == 1
    assert tracks["vdd"] > tracks["outp"] and tracks["vss"] > tracks["bridge"]


def test_a_net_twice_in_one_strip_gets_a_track():
    assert "diode" in blocks.assign_tracks({"diode": [3, 3], "vss": [3]}, ["vss"])


def test_a_port_that_reaches_no_device_is_refused():
    with pytest.raises(LayoutError, match="port vbp reaches no device"):
        blocks.assign_tracks({"vss": [0]}, ["vss", "vbp"])


# DESIGN INPUT

def changed_example(tmp_path, change):
    source = json.loads(EXAMPLE.read_text())
    change(source)
    path = tmp_path / "example.json"
    path.write_text(json.dumps(source))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda d: d["cells"]["pair_block"]["devices"]["MA"].update(fingers="two"), "device MA has 'two' fingers"),
    (lambda d: d["cells"]["pair_block"]["devices"]["MB"].pop("length_um"), "device MB has no 'length_um'"),
    (lambda d: d.update(kit="nokit"), "unknown kit 'nokit'"),
    (lambda d: d["cells"]["pair_block"]["devices"]["MA"].update(model="nfet_nokit"), "unknown model 'nfet_nokit'"),
])
def test_a_garbled_design_fails_with_a_message(tmp_path, change, message):
    path = changed_example(tmp_path, change)
    with pytest.raises(design.DesignError, match=message):
        blocks.build(path, "pair_block", tmp_path, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_a_missing_cell_fails_with_a_message(tmp_path):
    with pytest.raises(LayoutError, match="the design has no cell pair_blok"):
        blocks.build(EXAMPLE, "pair_blok", tmp_path, tmp_path / "out.gds")


def test_a_cell_without_strips_is_refused(tmp_path):
    def drop(source):
        del source["cells"]["pair_block"]["strips"]
    with pytest.raises(LayoutError, match="pair_block lists no strips"):
        blocks.plan(design.load(changed_example(tmp_path, drop)), "pair_block")


def test_an_nmos_body_off_the_substrate_is_refused(tmp_path):
    def lift(source):
        source["cells"]["pair_block"]["devices"]["MT"]["b"] = "tail"
    with pytest.raises(LayoutError, match="device MT has its body on tail"):
        blocks.plan(design.load(changed_example(tmp_path, lift)), "pair_block")


def test_missing_device_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="device GDS missing"):
        blocks.build(EXAMPLE, "pair_block", tmp_path / "nowhere", tmp_path / "out.gds")


# DRAWN BLOCKS

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("blocks")
    built = {}
    for path, cell in [(EXAMPLE, "pair_block"), *((AMPLIFIER, cell) for cell in SIGNED_OFF)]:
        devices = root / "devices" / cell
        assert cli.main(["devices", str(path), "--cell", cell, "--script", str(root / f"{cell}.tcl"),
                         "--out", str(devices)]) in (0, None)
        out = root / f"{cell}.gds"
        blocks.build(path, cell, devices, out)
        built[cell] = (path, out)
    return root, built


def read(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS[name]))).merged()


@pytest.mark.parametrize("cell", ["pair_block", *SIGNED_OFF])
def test_every_port_is_one_met3_pin_on_its_own_track(drawn, cell):
    path, out = drawn[1][cell]
    ports = design.cells(design.load(path))[cell]["ports"]
    layout, top = read(out, cell)
    texts = [shape.text for shape in top.shapes(layout.find_layer(*kit.LAYERS["met3_label"])).each()]
    assert sorted(text.string for text in texts) == sorted(ports)
    tracks = region(layout, top, "met3")
    holders = [[polygon for polygon in tracks.each() if polygon.bbox().contains(db.Point(text.x, text.y))]
               for text in texts]
    assert all(len(found) == 1 for found in holders)
    assert len({found[0].bbox().left for found in holders}) == len(ports)


@pytest.mark.parametrize("cell", ["pair_block", *SIGNED_OFF])
def test_every_finger_and_one_dummy_at_each_row_end_are_drawn(drawn, cell):
    path, out = drawn[1][cell]
    devices = design.cells(design.load(path))[cell]["devices"]
    _, plans, _ = blocks.plan(design.load(path), cell)
    layout, top = read(out, cell)
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    dummies = sum(2 * len(plan.rows) for plan in plans)
    assert gates.count() == sum(entry["fingers"] for entry in devices.values()) + dummies * strips.DUMMY_FINGERS


def test_the_tail_joins_two_strips_on_a_track_of_its_own(drawn):
    root, _ = drawn
    layout = db.Layout()
    ports, placed = blocks.draw_parts(design.load(EXAMPLE), "pair_block", root / "devices" / "pair_block", layout)
    connections = blocks.connections_of(placed)
    assert len(set(connections["tail"])) == 2
    tracks = blocks.assign_tracks(connections, ports)
    assert "tail" in tracks and "tail" not in ports
    assert len(set(tracks.values())) == len(tracks)


def test_the_long_loads_of_the_example_take_two_rows():
    _, plans, _ = blocks.plan(design.load(EXAMPLE), "pair_block")
    loads = next(plan for plan in plans if plan.name == "MP1")
    assert (loads.unit_fingers, loads.rows) == (4, ["DABD", "DBAD"])


def test_the_two_loads_of_the_example_share_one_well_on_vdd(drawn):
    _, out = drawn[1]["pair_block"]
    layout, top = read(out, "pair_block")
    wells = region(layout, top, "nwell")
    pdiff = region(layout, top, "diff") & region(layout, top, "psdm")
    assert wells.count() == 1
    assert (pdiff - wells).is_empty()


def test_a_rebuilt_block_is_byte_identical(drawn, tmp_path):
    root, built = drawn
    path, out = built["pair_block"]
    again = blocks.build(path, "pair_block", root / "devices" / "pair_block", tmp_path / "again.gds")
    assert Path(again).read_bytes() == out.read_bytes()


def test_the_device_script_names_every_unit_once():
    text = magic.render(magic.block_units(design.load(AMPLIFIER), "chargeamp_bias"), "designs/chargeamp.json")
    names = [line.split()[1] for line in text.splitlines() if line.strip().startswith("unit chargeamp_bias_")]
    assert len(names) == len(set(names)) > 0
