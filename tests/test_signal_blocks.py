import json
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from alpine import cli, design, kit
from alpine.layout import blocks, core, strips
from alpine.layout.common import LayoutError
from alpine.verify import guardring
from test_blocks import read, region

AMPLIFIER = Path("designs/chargeamp.json")
PAIR = Path("designs/inpair.json")
DRAWN = ("chargeamp_stage1", "chargeamp_cmfb1", "chargeamp_reset", "chargeamp_feedback")
PAIRS = (("fp", "fn"), ("o1p", "o1n"), ("sp", "sn"), ("inp", "inn"))


def device(model="nfet_01v8", fingers=1, length=0.5, d="x", g="g", s="vss", b="vss", **extra):
    return {"model": model, "finger_width_um": 2.0, "fingers": fingers, "length_um": length,
            "d": d, "g": g, "s": s, "b": b, "role": "test", "saturated": False, **extra}


# ROWS, ARRAYS AND PLATES IN A STRIP LIST

def test_an_unmatched_row_holds_singles_that_a_strip_refuses():
    singles = {"MA": device(d="a"), "MB": device(d="b"), "MC": device(d="c")}
    plan = strips.plan_strip("cell", "MA", singles, matched=False)
    assert plan.rows == ["DABCD"] and not plan.matched
    with pytest.raises(LayoutError, match="lies 2 unit pitches off"):
        strips.plan_strip("cell", "MA", singles)


def test_an_unmatched_row_keeps_each_device_together():
    plan = strips.plan_strip("cell", "MA", {"MA": device(fingers=2, d="a"), "MB": device(fingers=4, d="b")},
                             matched=False)
    assert plan.rows == ["DABBD"] and plan.unit_fingers == 2


def test_entries_of_every_kind_are_read_in_order():
    devices = {"MA": device(), "MB": device(), "MC": device(), "CF": {"model": "cap_mim_m3_1", "width_um": 4.0,
                                                                    "length_um": 4.0, "top": "a", "bottom": "b"}}
    listed = [{"row": ["MA"]}, {"array": "inpair", "devices": ["MB"]}, ["MC"], {"plate": ["CF"]}]
    found = strips.strip_sets("cell", devices, listed)
    assert [(entry.kind, list(entry), entry.array) for entry in found] == [
        ("row", ["MA"], ""), ("array", ["MB"], "inpair"), ("strip", ["MC"], ""), ("plate", ["CF"], "")]


@pytest.mark.parametrize("listed, message", [
    ([["MA", "MB"], ["CF"]], "'CF', which is no transistor"),
    ([{"plate": ["MA", "MB"]}, {"plate": ["CF"]}], "'MA', which is no capacitor"),
    ([["MA", "MB"]], "device CF stands in no strip"),
    ([["MA", "MB"], {"plate": ["CF"], "row": ["MA"]}], "must be a list of lists"),
    ([["MA", "MB"], {"array": "inpair"}, {"plate": ["CF"]}], "must be a list of lists"),
    ([{"array": "", "devices": ["MA", "MB"]}, {"plate": ["CF"]}], "must be a list of lists"),
    ([{"row": "MA MB"}, {"plate": ["CF"]}], "must be a list of lists"),
    ([{"wall": ["MA", "MB"]}, {"plate": ["CF"]}], "must be a list of lists"),
])
def test_a_wrong_entry_is_refused(listed, message):
    devices = {"MA": device(), "MB": device(), "CF": {"model": "cap_mim_m3_1", "width_um": 4.0, "length_um": 4.0,
                                                     "top": "a", "bottom": "b"}}
    with pytest.raises(LayoutError, match=message):
        strips.strip_sets("cell", devices, listed)


# LEVELS AND TRACKS

def test_a_mirrored_strip_puts_each_pair_at_mirrored_levels():
    plan = strips.plan_strip("cell", "M3", {"M3": device("pfet_01v8", 2, d="fp", s="vdd", b="vdd"),
                                            "M4": device("pfet_01v8", 2, d="fn", s="vdd", b="vdd")}, mirrored=True)
    order = strips.level_order(plan, ["vdd", "fp", "fn"])
    assert order == ["fp", "vdd", "fn"]
    assert order[::-1] == ["fn", "vdd", "fp"]  # the turned row
    plan.mirrored = False
    assert strips.level_order(plan, ["vdd", "fp", "fn"]) == ["vdd", "fp", "fn"]


def test_two_pairs_nest_about_the_middle():
    plan = strips.plan_strip("cell", "M5", {"M5": device("pfet_01v8", 2, d="o1p", s="fp", b="vdd"),
                                            "M6": device("pfet_01v8", 2, d="o1n", s="fn", b="vdd")}, mirrored=True)
    assert strips.level_order(plan, ["fp", "o1p", "fn", "o1n"]) == ["fp", "o1p", "o1n", "fn"]


@pytest.mark.parametrize("apart, order", [((("fb", "in"),), ["fb", "rf", "in"]), ((("in", "fb"),), ["in", "rf", "fb"])])
def test_nets_kept_apart_take_the_two_ends(apart, order):
    plan = strips.plan_strip("cell", "MF1", {"MF1": device("pfet_01v8", d="fb", s="rf", b="rf"),
                                             "MF2": device("pfet_01v8", d="in", s="rf", b="rf")}, apart=apart)
    assert strips.level_order(plan, ["rf", "fb", "in"]) == order


@pytest.mark.parametrize("apart", [(("fb", "in"),), (("in", "fb"),)])
def test_tracks_of_nets_kept_apart_lie_at_the_channel_ends(apart):
    connections = {"fb": [0, 1], "in": [0, 1], "rg": [0], "rr": [0, 2], "vss": [0]}
    tracks = blocks.assign_tracks(connections, ["fb", "in", "rg", "rr", "vss"], apart)
    first, last = apart[0]
    assert tracks[first] == 0 and tracks[last] == 3 and tracks["vss"] == 4
    assert sorted(tracks.values()) == list(range(5))


def test_without_apart_the_two_nets_sit_side_by_side():
    connections = {"fb": [0, 1], "in": [0, 1], "rg": [0], "rr": [0, 2]}
    tracks = blocks.assign_tracks(connections, ["fb", "in", "rg", "rr"])
    assert abs(tracks["fb"] - tracks["in"]) == 1


def test_mirrored_tracks_share_an_index_between_a_pair_and_keep_supplies_last():
    connections = {"fp": [0, 1], "fn": [0, 1], "tail": [0, 2], "vbp": [1], "vdd": [1, 2], "vss": [0]}
    tracks = blocks.mirrored_tracks(connections, ["vbp", "vdd", "vss"])
    assert tracks["fp"] == tracks["fn"]
    assert tracks["vdd"] > tracks["tail"] and tracks["vss"] > tracks["vbp"]
    assert len(set(tracks.values())) == 5


def test_side_nets_need_both_halves_of_a_pair():
    assert strips.side_nets({"fp", "fn", "vbp", "p", "n", "o1p"}) == {"fp": "right", "fn": "left"}


def test_nets_kept_apart_must_be_ports(tmp_path):
    source = json.loads(AMPLIFIER.read_text())
    source["cells"]["chargeamp_feedback"]["apart"] = [["fb", "rf"]]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(source))
    with pytest.raises(LayoutError, match="must be two ports"):
        blocks.plan(design.load(path), "chargeamp_feedback")


# DRAWN BLOCKS

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    root = tmp_path_factory.mktemp("signal_blocks")
    assert cli.main(["devices", str(PAIR), "--script", str(root / "inpair.tcl"), "--out", str(root / "inpair")]) in (0, None)
    assert cli.main(["layout", str(PAIR), "--devices", str(root / "inpair"), "--out", str(root / "inpair.gds")]) in (0, None)
    arrays = {"inpair": (PAIR, root / "inpair.gds")}
    built = {}
    for cell in DRAWN:
        devices = root / "devices" / cell
        assert cli.main(["devices", str(AMPLIFIER), "--cell", cell, "--script", str(root / f"{cell}.tcl"),
                         "--out", str(devices)]) in (0, None)
        built[cell] = blocks.build(AMPLIFIER, cell, devices, root / f"{cell}.gds", arrays)
    return root, arrays, built


def pins(path, cell):
    layout, top = read(path, cell)
    return Counter(shape.text.string for shape in top.shapes(layout.find_layer(*kit.LAYERS["met3_label"])).each())


@pytest.mark.parametrize("cell", DRAWN)
def test_every_port_has_its_pins(drawn, cell):
    ports = design.cells(design.load(AMPLIFIER))[cell]["ports"]
    found = pins(drawn[2][cell], cell)
    assert set(found) == set(ports)
    two_sided = design.cells(design.load(AMPLIFIER))[cell].get("symmetric")
    sides = strips.side_nets(set(ports)) if two_sided else {}
    assert all(found[port] == (1 if port in sides or not two_sided else 2) for port in ports)


@pytest.mark.parametrize("cell", DRAWN)
def test_every_finger_and_dummy_is_drawn(drawn, cell):
    body = design.cells(design.load(AMPLIFIER))[cell]
    _, plans, _ = blocks.plan(design.load(AMPLIFIER), cell)
    layout, top = read(drawn[2][cell], cell)
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    fingers = sum(entry.get("fingers", 0) for entry in body["devices"].values())
    dummies = sum(2 * len(plan.rows) for plan in plans)
    if cell == "chargeamp_stage1":
        pair = design.load(PAIR)["devices"]["MD"]
        fingers += pair["fingers"]  # the pair's own dummies
    assert gates.count() == fingers + dummies * strips.DUMMY_FINGERS


def test_the_pair_keeps_its_guard_rings_inside_the_first_stage(drawn):
    layout, _ = guardring.load(drawn[2]["chargeamp_stage1"], "inpair")
    assert guardring.check(guardring.Shapes(layout, layout.cell("inpair")), "inpair") == []


def test_the_first_stage_places_the_pair_on_its_axis(drawn):
    layout, top = read(drawn[2]["chargeamp_stage1"], "chargeamp_stage1")
    placed = [instance for instance in top.each_inst() if instance.cell.name == "inpair"]
    assert len(placed) == 1
    box = placed[0].bbox()
    assert box.left == -box.right
    bounds = region(layout, top, "boundary").bbox()
    assert bounds.left == -bounds.right


def _runs(drawn, cell):
    _, arrays, _ = drawn
    loaded = {name: (design.load(path), gds) for name, (path, gds) in arrays.items()}
    layout = db.Layout()
    layout.dbu = 0.001
    root = drawn[0]
    ports, parts = blocks.draw_parts(design.load(AMPLIFIER), cell, root / "devices" / cell, layout, loaded)
    return blocks.wire(parts, ports, True)[3]


@pytest.mark.parametrize("right, left", PAIRS)
def test_the_nets_of_each_side_run_mirror_equal(drawn, right, left):
    runs = _runs(drawn, "chargeamp_stage1")
    shapes = {net: Counter((layer, box.width(), box.height()) for layer, box in runs[net]) for net in (right, left)}
    assert shapes[right] == shapes[left]
    # twice each run's centre, so that a run and its mirror image give the same figure exactly
    reach = {net: sorted((layer, abs(box.left + box.right)) for layer, box in runs[net]) for net in (right, left)}
    assert reach[right] == reach[left]
    assert all(box.left + box.right > 0 for _, box in runs[right])
    assert all(box.left + box.right < 0 for _, box in runs[left])


def test_the_mirror_check_sees_a_longer_line(drawn):
    runs = _runs(drawn, "chargeamp_stage1")
    layer, box = runs["fp"][0]
    runs["fp"][0] = (layer, box.enlarged(100, 0))
    shapes = {net: Counter((layer, box.width(), box.height()) for layer, box in runs[net]) for net in ("fp", "fn")}
    assert shapes["fp"] != shapes["fn"]


def test_each_well_of_the_cmfb1_sense_is_on_its_own_tail(drawn):
    layout, top = read(drawn[2]["chargeamp_cmfb1"], "chargeamp_cmfb1")
    wells = region(layout, top, "nwell")
    assert wells.count() == 3  # t1a, t1b and vdd
    spaced = wells.space_check(1270)
    assert spaced.is_empty()


def test_the_feedback_cell_holds_one_square_plate_at_the_sizer_size(drawn):
    layout, top = read(drawn[2]["chargeamp_feedback"], "chargeamp_feedback")
    plate = region(layout, top, "capm")
    side = design.cells(design.load(AMPLIFIER))["chargeamp_feedback"]["devices"]["CF"]["width_um"]
    assert plate.count() == 1
    box = plate.bbox()
    assert box.width() == box.height() == round(side * 1000)
    assert region(layout, top, "nwell").count() == 2  # rf and fb
    assert (region(layout, top, "met3") & region(layout, top, "capm").sized(140)).count() == 1


# MIRRORED FEEDBACK PLACEMENTS

def test_the_two_feedback_placements_are_mirror_images(drawn):
    points, outline = core.terminals(drawn[2]["chargeamp_feedback"], "chargeamp_feedback")
    places = core.feedback_placements(outline)
    right, left = (core.placed(points, places[name]) for name in ("XFBN", "XFBP"))
    assert core.mirror_faults(right, left) == []
    assert all(point.x > 0 for point in right.values()) and all(point.x < 0 for point in left.values())
    assert (outline.transformed(places["XFBN"]).left, outline.transformed(places["XFBP"]).right) == (
        core.AXIS_GAP // 2, -core.AXIS_GAP // 2)
    # each cell's input pin lies on the half of the input that it feeds, farthest from the axis
    assert right["in"].x == max(point.x for point in right.values())


def test_a_copy_that_is_only_moved_is_not_a_mirror_image(drawn):
    points, outline = core.terminals(drawn[2]["chargeamp_feedback"], "chargeamp_feedback")
    right = core.placed(points, core.feedback_placements(outline)["XFBN"])
    moved = core.placed(points, db.Trans(-outline.right - core.AXIS_GAP // 2, 0))
    assert core.mirror_faults(right, moved)
    assert core.mirror_faults(moved, right)


def test_a_terminal_on_one_side_only_is_a_fault():
    right = {"fb": db.Point(10, 5), "in": db.Point(20, 5)}
    left = {"fb": db.Point(-10, 5)}
    assert core.mirror_faults(right, left) == ["in only on the right"]
    assert core.mirror_faults(left, right) == ["in only on the left"]


def test_terminals_of_a_missing_or_garbled_file_fail(drawn, tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        core.terminals(tmp_path / "none.gds", "chargeamp_feedback")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(LayoutError, match="is not a GDS file"):
        core.terminals(garbled, "chargeamp_feedback")
    with pytest.raises(LayoutError, match="has no cell chargeamp_feedbak"):
        core.terminals(drawn[2]["chargeamp_feedback"], "chargeamp_feedbak")


# ARRAYS AND PLATES REFUSED

def test_an_array_whose_devices_differ_is_refused(drawn, tmp_path):
    length = design.cells(design.load(AMPLIFIER))["chargeamp_stage1"]["devices"]["M1"]["length_um"]
    longer = round(length + 0.05, 3)
    source = json.loads(PAIR.read_text())
    source["devices"]["M1"]["length_um"] = longer
    path = tmp_path / "inpair.json"
    path.write_text(json.dumps(source))
    with pytest.raises(LayoutError, match=re.escape(f"device M1 has length_um {length!r}, and array inpair draws "
                                                    f"{longer!r}")):
        blocks.build(AMPLIFIER, "chargeamp_stage1", drawn[0] / "devices" / "chargeamp_stage1", tmp_path / "out.gds",
                     {"inpair": (path, drawn[1]["inpair"][1])})


def test_an_array_without_its_gds_is_refused(drawn, tmp_path):
    with pytest.raises(LayoutError, match="array inpair has no GDS"):
        blocks.build(AMPLIFIER, "chargeamp_stage1", drawn[0] / "devices" / "chargeamp_stage1", tmp_path / "out.gds",
                     {"inpair": (PAIR, tmp_path / "none.gds")})
    with pytest.raises(LayoutError, match="needs its design and GDS"):
        blocks.build(AMPLIFIER, "chargeamp_stage1", drawn[0] / "devices" / "chargeamp_stage1", tmp_path / "out.gds")


def test_a_missing_plate_unit_is_refused(drawn, tmp_path):
    devices = tmp_path / "devices"
    for unit in (drawn[0] / "devices" / "chargeamp_feedback").glob("*.gds"):
        if "cap_mim" not in unit.name:
            (devices / unit.name).parent.mkdir(exist_ok=True)
            (devices / unit.name).write_bytes(unit.read_bytes())
    with pytest.raises(LayoutError, match="device GDS missing: .*cap_mim_m3_1"):
        blocks.build(AMPLIFIER, "chargeamp_feedback", devices, tmp_path / "out.gds")


# THE SIZER'S LISTS

def test_the_sizer_lists_rows_arrays_and_plates_by_their_devices():
    from alpine.size import chargeamp as sizer
    devices = {"MA": device(), "MS1": device(stack="MS"), "MS2": device(stack="MS"), "M1": device(),
               "CF": {"model": "cap_mim_m3_1"}}
    listed = sizer.strips_of(devices, ({"row": ("MA", "MS")}, {"array": "inpair", "devices": ("M1",)},
                                       {"plate": ("CF",)}))
    assert listed == [{"row": ["MA", "MS1", "MS2"]}, {"array": "inpair", "devices": ["M1"]}, {"plate": ["CF"]}]
    with pytest.raises(sizer.SizingError, match="names MX"):
        sizer.strips_of(devices, ({"row": ("MA", "MX")},))


def test_strips_of_the_symmetric_first_stage_that_hold_a_pair_take_even_rows():
    _, plans, _ = blocks.plan(design.load(AMPLIFIER), "chargeamp_stage1")
    for plan in plans:
        nets = {net for member in plan.members for key, net in member.nets.items() if key in "dgs"}
        if nets & {"fp", "fn", "o1p", "o1n", "sp", "sn"}:
            assert len(plan.rows) in (2, 4), plan.name
        assert plan.mirrored


@pytest.mark.parametrize("names, message", [(["fb", "fb"], "pin fb stands twice"), ([], "no met3 pins")])
def test_terminals_named_twice_or_not_at_all_fail(tmp_path, names, message):
    layout = db.Layout()
    top = layout.create_cell("chargeamp_feedback")
    top.shapes(layout.layer(*kit.LAYERS["met1"])).insert(db.Box(0, 0, 100, 100))
    for index, name in enumerate(names):
        top.shapes(layout.layer(*kit.LAYERS["met3_label"])).insert(db.Text(name, db.Trans(index * 10, 0)))
    path = tmp_path / "pins.gds"
    layout.write(str(path))
    with pytest.raises(LayoutError, match=message):
        core.terminals(path, "chargeamp_feedback")
