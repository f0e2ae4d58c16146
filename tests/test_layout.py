import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from alpine import cli, design, kit
from alpine.layout import common, inpair, magic, vias
from alpine.size import inpair as sizer
from alpine.views import picture

DESIGNS = {"inpair": Path("designs/inpair.json"), "inpair_nf3": Path("tests/cases/inpair_nf3.json")}
PAIR_SIZE = Path("tests/cases/chargeamp_pair.json")
TURN = db.Trans(db.Trans.R180)
LVTN = (125, 44)
LVTN_GATE_ENCLOSURE = 180  # lvtn.4b


def boxes(shapes, layer):
    return [box for name, box in shapes if name == layer]


def enclosure(outer, inner):
    """Enclosure of inner by outer as (along x, along y), the smaller side of each."""
    return (min(inner.left - outer.left, outer.right - inner.right),
            min(inner.bottom - outer.bottom, outer.top - inner.top))


def columns(cuts):
    return len({box.left for box in cuts})


# SIZE OF THE PAIR

def pair_source(tmp_path, change=None):
    source = json.loads(PAIR_SIZE.read_text())
    if change:
        change(source)
    path = tmp_path / "chargeamp.json"
    path.write_text(json.dumps(source))
    return path


def core(source):
    """The devices of the cell that holds the pair under the core."""
    return source["cells"]["chargeamp_stage1"]["devices"]


def test_pair_takes_the_size_of_the_core(tmp_path):
    out = tmp_path / "inpair.json"
    sizer.build(PAIR_SIZE, out)
    written = design.load(out)
    source = core(json.loads(PAIR_SIZE.read_text()))["M1"]
    for name in ("M1", "M2", "MD"):
        device = written["devices"][name]
        assert device["model"] == "nfet_01v8_lvt"
        assert (device["finger_width_um"], device["length_um"]) == (source["finger_width_um"], source["length_um"])
        assert device["units"] == 4
    assert written["devices"]["M1"]["fingers"] == written["devices"]["M2"]["fingers"] == source["fingers"]
    assert written["devices"]["MD"]["fingers"] == 4
    assert set(written["devices"]["MD"][terminal] for terminal in design.TERMINALS) == {"vss"}
    assert written["ports"] == json.loads(DESIGNS["inpair"].read_text())["ports"]


def test_size_command_writes_the_cell(tmp_path, capsys):
    out = tmp_path / "inpair.json"
    assert cli.main(["size-inpair", "--from", str(PAIR_SIZE), "--out", str(out)]) == 0
    assert "nfet_01v8_lvt, 12 fingers" in capsys.readouterr().out
    assert design.load(out)["sized_from"]["file"] == PAIR_SIZE.as_posix()


def test_four_fingers_are_enough(tmp_path):
    path = pair_source(tmp_path, lambda s: [device.update(fingers=4) for device in core(s).values()])
    assert sizer.build(path, tmp_path / "inpair.json")["devices"]["M1"]["fingers"] == 4


@pytest.mark.parametrize("change, message", [
    (lambda s: s.pop("cells"), "no 'cells'"),
    (lambda s: s["cells"].pop("chargeamp_core"), "no cell chargeamp_core"),
    (lambda s: s["cells"].pop("chargeamp_stage1"), "no cell chargeamp_stage1, which chargeamp_core places as XSTAGE1"),
    (lambda s: core(s).pop("M2"), "no device M2"),
    (lambda s: core(s)["M1"].pop("length_um"), "M1 has no 'length_um'"),
    (lambda s: core(s)["M1"].update(fingers=16), "differ in 'fingers' \\(16 and 12\\)"),
    (lambda s: core(s)["M2"].update(fingers=16), "differ in 'fingers' \\(12 and 16\\)"),
    (lambda s: core(s)["M2"].update(model="nfet_01v8"), "differ in 'model'"),
    (lambda s: core(s)["M2"].update(s="tail2"), "differ in 's'"),
    (lambda s: [device.update(fingers=14) for device in core(s).values()], "not a positive multiple of 4"),
    (lambda s: [device.update(fingers=0) for device in core(s).values()], "not a positive multiple of 4"),
    (lambda s: [device.update(fingers=12.0) for device in core(s).values()], "not a positive multiple of 4"),
    (lambda s: [device.update(model="pfet_01v8_lvt") for device in core(s).values()], "fits the p-tap ring"),
    (lambda s: [device.update(length_um="0.5") for device in core(s).values()], "not a positive number"),
    (lambda s: [device.update(finger_width_um=0) for device in core(s).values()], "not a positive number"),
    (lambda s: [device.update(b="tail") for device in core(s).values()], "ties it to vss"),
], ids=["no cells", "no core", "no first stage", "no M2", "no length", "M1 more fingers", "M2 more fingers", "models differ", "sources differ",
        "fingers 14", "fingers 0", "fingers float", "pmos", "length text", "width zero", "body on tail"])
def test_size_from_a_wrong_file_fails(tmp_path, change, message):
    out = tmp_path / "inpair.json"
    with pytest.raises(sizer.SizeError, match=message):
        sizer.build(pair_source(tmp_path, change), out)
    assert not out.exists()


def test_size_below_the_kit_minimum_fails(tmp_path):
    path = pair_source(tmp_path, lambda s: [device.update(length_um=0.149) for device in core(s).values()])
    with pytest.raises(design.DesignError, match="minimum"):
        sizer.build(path, tmp_path / "inpair.json")


@pytest.mark.parametrize("text, message", [
    (None, "design file missing"),
    ("", "not JSON"),
    ('{"kit": "sky130", "cells": {"chargeamp_core": {"devices": {"M1": ', "not JSON"),
    ("[1, 2]", "no 'cells'"),
    ("NaN", "no 'cells'"),
], ids=["missing", "empty", "truncated", "list", "nan"])
def test_size_from_a_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "chargeamp.json"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "inpair.json"
    with pytest.raises(sizer.SizeError, match=message):
        sizer.build(path, out)
    assert not out.exists()


def test_size_command_fails_in_one_line(tmp_path, capsys):
    out = tmp_path / "inpair.json"
    assert cli.main(["size-inpair", "--from", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("alpine size-inpair: design file missing")
    assert not out.exists()


# VIA STACKS

def test_via1_pads_keep_the_kit_enclosures():
    shapes = vias.via_stack("met1", "met2", vias.point(1000, 2000), "x")
    cut, = boxes(shapes, "via1")
    assert (cut.width(), cut.height()) == (150, 150)
    for metal in ("met1", "met2"):
        pad, = boxes(shapes, metal)
        assert enclosure(pad, cut) >= (85, 55)
        assert pad.area() >= vias.MIN_AREA[metal]


def test_via2_pads_keep_the_kit_enclosures_and_met3_area():
    shapes = vias.via_stack("met2", "met3", vias.point(0, 0), {"met2": "x", "met3": "y"})
    cut, = boxes(shapes, "via2")
    assert (cut.width(), cut.height()) == (200, 200)
    met2, = boxes(shapes, "met2")
    met3, = boxes(shapes, "met3")
    assert enclosure(met2, cut) >= (85, 40)
    assert min(enclosure(met3, cut)) >= 65
    assert met3.area() >= 240000 and met3.height() > met3.width()


def test_poly_to_met1_stack_has_every_level():
    shapes = vias.via_stack("poly", "met1", vias.point(0, 0), "y")
    licon, = boxes(shapes, "licon")
    mcon, = boxes(shapes, "mcon")
    poly, = boxes(shapes, "poly")
    met1, = boxes(shapes, "met1")
    npc, = boxes(shapes, "npc")
    assert enclosure(poly, licon) >= (50, 80)
    assert enclosure(met1, mcon) >= (30, 60)
    assert min(enclosure(npc, licon)) >= 100
    assert boxes(shapes, "li1")[0].area() >= vias.MIN_AREA["li1"]


def test_tap_fill_adds_a_second_licon_only_when_it_fits():
    # two licons along x need two widths, one space and the tap's 120 nm at each end
    needed = 2 * 170 + 170 + 2 * 120
    fits = vias.via_stack("tap", "li1", db.Box(0, 0, needed, 300), "x")
    short = vias.via_stack("tap", "li1", db.Box(0, 0, needed - 5, 300), "x")
    assert columns(boxes(fits, "licon")) == 2
    assert columns(boxes(short, "licon")) == 1


def test_via_stack_refuses_a_stack_that_goes_down():
    with pytest.raises(vias.ViaError):
        vias.via_stack("met2", "met1", vias.point(0, 0))
    with pytest.raises(vias.ViaError):
        vias.via_stack("met1", "met9", vias.point(0, 0))


# LAYOUTS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    result = {}
    for cell, design in DESIGNS.items():
        folder = tmp_path_factory.mktemp(cell)
        assert cli.main(["devices", str(design), "--script", str(folder / "devices.tcl"),
                         "--out", str(folder / "devices")]) == 0
        gds = folder / f"{cell}.gds"
        assert cli.main(["layout", str(design), "--devices", str(folder / "devices"), "--out", str(gds)]) == 0
        result[cell] = gds
    return result


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labels(layout, cell):
    """Each label text in the cell itself with its metal, checked to lie on that metal there."""
    found = {}
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        text_layer = layout.find_layer(*kit.LAYERS[f"{metal}_label"])
        if text_layer is None:
            continue
        drawn = db.Region(cell.shapes(layout.layer(*kit.LAYERS[metal])))
        for shape in cell.shapes(text_layer).each():
            where = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            assert not (where & drawn).is_empty(), f"label {shape.text.string} is off {metal}"
            found[shape.text.string] = (metal, shape.text.x, shape.text.y)
    return found


@pytest.mark.parametrize("cell", DESIGNS)
def test_every_port_is_labelled_on_metal_in_the_top_cell(built, cell):
    layout = read(built[cell])
    top = layout.cell(cell)
    assert top is not None and top.is_top()
    ports = json.loads(DESIGNS[cell].read_text())["ports"]
    assert set(labels(layout, top)) == set(ports)


@pytest.mark.parametrize("cell", DESIGNS)
def test_the_two_sides_are_wired_alike(built, cell):
    layout = read(built[cell])
    top = layout.cell(cell)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            continue
        drawn = db.Region(top.begin_shapes_rec(index))
        assert (drawn ^ drawn.transformed(TURN)).is_empty(), f"{info} is not point-symmetric"
    found = labels(layout, top)
    for first, second in (("dp", "dn"), ("inp", "inn")):
        _, x, y = found[first]
        assert found[second][1:] == (-x, -y)


def test_rebuilt_layout_is_byte_identical(built, tmp_path):
    again = tmp_path / "again.gds"
    inpair.build(DESIGNS["inpair"], built["inpair"].parent / "devices", again)
    assert again.read_bytes() == built["inpair"].read_bytes()


def test_picture_shows_a_built_layout(built, tmp_path):
    png = picture.draw(built["inpair"], tmp_path / "inpair.png")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("cell", DESIGNS)
def test_every_gate_lies_in_lvtn(built, cell):
    layout = read(built[cell])
    top = layout.cell(cell)

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    gates = region(kit.LAYERS["poly"]) & region(kit.LAYERS["diff"])
    assert gates.count() == sum(device["fingers"] for device in design.load(DESIGNS[cell])["devices"].values())
    assert (gates.sized(LVTN_GATE_ENCLOSURE) - region(LVTN)).is_empty()


# FAILURES

@pytest.fixture
def garbled(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "inpair", "devices": {')
    return path


@pytest.fixture
def incomplete(tmp_path):
    design = json.loads(DESIGNS["inpair"].read_text())
    del design["devices"]["M2"]["length_um"]
    path = tmp_path / "incomplete.json"
    path.write_text(json.dumps(design))
    return path


@pytest.mark.parametrize("design", ["missing", "garbled", "incomplete"])
def test_bad_design_fails_both_commands(design, tmp_path, garbled, incomplete, capsys):
    path = {"missing": tmp_path / "missing.json", "garbled": garbled, "incomplete": incomplete}[design]
    assert cli.main(["devices", str(path), "--script", str(tmp_path / "d.tcl"), "--out", str(tmp_path / "d")]) == 1
    assert cli.main(["layout", str(path), "--devices", str(tmp_path / "d"), "--out", str(tmp_path / "x.gds")]) == 1
    assert not (tmp_path / "x.gds").exists()
    assert capsys.readouterr().err.count("alpine ") == 2


def test_layout_refuses_shared_drains(built, tmp_path):
    design = json.loads(DESIGNS["inpair"].read_text())
    design["devices"]["M2"]["d"] = design["devices"]["M1"]["d"]
    path = tmp_path / "shared.json"
    path.write_text(json.dumps(design))
    with pytest.raises(inpair.LayoutError, match="seven different nets"):
        inpair.build(path, built["inpair"].parent / "devices", tmp_path / "x.gds")


def test_layout_without_device_gds_fails(tmp_path):
    assert cli.main(["layout", str(DESIGNS["inpair"]), "--devices", str(tmp_path / "none"),
                     "--out", str(tmp_path / "x.gds")]) == 1


@pytest.mark.parametrize("step", [-1, 1])
def test_unit_of_another_finger_count_is_refused(built, step):
    device = design.load(DESIGNS["inpair"])["devices"]["M1"]
    fingers = device["fingers"] // device["units"] + step
    path = built["inpair"].parent / "devices" / "inpair_M1.gds"
    with pytest.raises(common.LayoutError, match=f"{fingers + 1} strips and {fingers} gate pads"):
        common.read_unit(db.Layout(), path, "inpair_M1", fingers)


@pytest.mark.parametrize("device, model, message", [
    ("MD", "nfet_01v8", "MD is 'nfet_01v8', not 'nfet_01v8_lvt'"),
    ("M2", "nfet_01v8", "M2 is 'nfet_01v8', not 'nfet_01v8_lvt'"),
    ("M1", "nfet_01v8", "M2 is 'nfet_01v8_lvt', not 'nfet_01v8'"),
    ("all", "pfet_01v8", "sits in the p-tap ring"),
])
def test_layout_refuses_mixed_or_pmos_models(built, tmp_path, device, model, message):
    changed = json.loads(DESIGNS["inpair"].read_text())
    for name in changed["devices"] if device == "all" else [device]:
        changed["devices"][name]["model"] = model
    path = tmp_path / "models.json"
    path.write_text(json.dumps(changed))
    with pytest.raises(inpair.LayoutError, match=message):
        inpair.build(path, built["inpair"].parent / "devices", tmp_path / "x.gds")


@pytest.mark.parametrize("stand_in", ["false", "true"])
def test_devices_fail_when_magic_fails_or_writes_nothing(stand_in, tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", stand_in)
    assert cli.main(["devices", str(DESIGNS["inpair"]), "--script", str(tmp_path / "d.tcl"),
                     "--out", str(tmp_path / "d")]) == 1


def test_devices_fail_when_gencell_cannot_draw(tmp_path, monkeypatch):
    real = magic.units

    def wrong_model(design):
        return [dict(unit, model="nokit_nfet") for unit in real(design)]

    monkeypatch.setattr(magic, "units", wrong_model)
    with pytest.raises(magic.MagicError, match="exited 1"):
        magic.generate(DESIGNS["inpair"], tmp_path / "d.tcl", tmp_path / "d")


@pytest.mark.parametrize("length, kept", [("0.14", False), ("0.15", True)])
def test_devices_fail_when_the_generator_changes_a_size(tmp_path, monkeypatch, length, kept):
    real = magic.units

    def first_at_length(design):
        return [dict(unit, parameters=re.sub(r"\bl \S+", f"l {length}", unit["parameters"])) for unit in real(design)][:1]

    monkeypatch.setattr(magic, "units", first_at_length)
    if kept:
        magic.generate(DESIGNS["inpair"], tmp_path / "d.tcl", tmp_path / "d")
    else:
        with pytest.raises(magic.MagicError, match="generator changed l from 0.14 to 0.15"):
            magic.generate(DESIGNS["inpair"], tmp_path / "d.tcl", tmp_path / "d")


def test_devices_build_with_home_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("HOME", raising=False)
    design = DESIGNS["inpair"]
    assert cli.main(["devices", str(design), "--script", str(tmp_path / "devices.tcl"),
                     "--out", str(tmp_path / "devices")]) == 0
    assert (tmp_path / "devices" / "inpair_M1.gds").is_file()
