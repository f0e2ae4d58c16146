import json

import pytest

from alpine import design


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


@pytest.mark.parametrize("length, passes", [(0.349, False), (0.35, True)])
def test_one_cell_lvt_pmos_keeps_its_own_least_length(length, passes):
    cell = good()
    cell["devices"]["M1"].update(model="pfet_01v8_lvt", length_um=length)
    if passes:
        design.check(cell)
    else:
        with pytest.raises(design.DesignError, match="minimum"):
            design.check(cell)


def test_smallest_sizes_pass():
    edge = good()
    edge["devices"]["M1"].update(finger_width_um=0.42, length_um=0.15)
    design.check(edge)


# MULTI-CELL FILES
HIERARCHY = "tests/cases/hier_example.json"


def hierarchy():
    return json.loads(open(HIERARCHY).read())


def core(d):
    return d["cells"]["chargeamp_core"]


def bias(d):
    return d["cells"]["chargeamp_bias"]


def feedback(d):
    return d["cells"]["chargeamp_feedback"]


def own_instance(d):
    pins = {port: port for port in bias(d)["ports"]}
    bias(d)["instances"] = {"XSELF": {"cell": "chargeamp_bias", "pins": pins}}


def loop(d):
    ports = core(d)["ports"]
    bias(d)["instances"] = {"XLOOP": {"cell": "chargeamp_core", "pins": {port: "vss" for port in ports}}}


@pytest.mark.parametrize("change, message", [
    (lambda d: d.update(kit="nokit"), "unknown kit"),
    (lambda d: d.update(top="nocell"), "top cell"),
    (lambda d: d.pop("top"), "no 'top'"),
    (lambda d: core(d)["devices"]["M1"].update(model="nfet_nokit"), "unknown model"),
    (lambda d: core(d)["devices"]["M1"].pop("saturated"), "no 'saturated'"),
    (lambda d: core(d)["devices"]["M1"].update(saturated="yes"), "not true or false"),
    (lambda d: core(d)["devices"]["M1"].update(fingers=0), "not a whole number"),
    (lambda d: core(d)["devices"]["M1"].update(fingers=2.0), "not a whole number"),
    (lambda d: core(d)["devices"]["M1"].update(fingers=True), "not a whole number"),
    (lambda d: core(d)["devices"]["M1"].update(units=3), "not a multiple"),
    (lambda d: core(d)["devices"]["M5"].update(finger_width_um=0.41), "finger width"),
    (lambda d: core(d)["devices"]["M5"].update(finger_width_um=float("nan")), "finger width"),
    (lambda d: core(d)["devices"]["M5"].update(length_um=0.149), "length 0.149 um"),
    (lambda d: core(d)["devices"]["M1"].update(length_um=0.149), "minimum of 0.15 um for nfet_01v8_lvt"),
    (lambda d: core(d)["devices"]["M3"].update(length_um=0.349), "minimum of 0.35 um for pfet_01v8_lvt"),
    (lambda d: feedback(d)["devices"]["CF"].pop("width_um"), "no 'width_um'"),
    (lambda d: feedback(d)["devices"]["CF"].pop("length_um"), "no 'length_um'"),
    (lambda d: feedback(d)["devices"]["CF"].pop("top"), "no 'top'"),
    (lambda d: feedback(d)["devices"]["CF"].pop("bottom"), "no 'bottom'"),
    (lambda d: feedback(d)["devices"]["CF"].update(fingers=2), "has fingers"),
    (lambda d: feedback(d)["devices"]["CF"].update(width_um=0), "not a positive number"),
    (lambda d: feedback(d)["devices"]["CF"].update(bottom="in"), "both plates"),
    (lambda d: core(d)["instances"]["XFBN"]["pins"].pop("in"), "XFBN does not map port in of cell chargeamp_feedback"),
    (lambda d: core(d)["instances"]["XBIAS"].update(cell="nocell"), "not in the file"),
    (lambda d: core(d)["instances"]["XBIAS"]["pins"].pop("vbn"), "does not map port vbn"),
    (lambda d: core(d)["instances"]["XBIAS"]["pins"].update(vref="vss"), "'vref', which cell chargeamp_bias does not"),
    (lambda d: core(d)["instances"].update(BIAS=core(d)["instances"].pop("XBIAS")), "must begin with X"),
    (lambda d: bias(d)["ports"].update(vref="inout"), "port vref is used by no device"),
    (lambda d: bias(d)["devices"]["MB1"].update(d="IBIAS"), "differ only in case"),
    (lambda d: bias(d)["devices"]["MB1"].update(g="ibias bias"), "net name"),
    (lambda d: core(d)["instances"].update(XM1_1=core(d)["instances"].pop("XBIAS")), "same netlist name"),
    (own_instance, "hierarchy loop chargeamp_bias -> chargeamp_bias"),
    (loop, "hierarchy loop chargeamp_bias -> chargeamp_core -> chargeamp_bias"),
])
def test_bad_hierarchy_fails(change, message):
    broken = hierarchy()
    change(broken)
    with pytest.raises(design.DesignError, match=message) as caught:
        design.check(broken)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("device, key, value", [
    ("M5", "finger_width_um", 0.42),
    ("M5", "length_um", 0.15),
    ("M1", "length_um", 0.15),
    ("M3", "length_um", 0.35),
])
def test_smallest_hierarchy_sizes_pass(device, key, value):
    edge = hierarchy()
    core(edge)["devices"][device][key] = value
    design.check(edge)


def test_one_cell_file_reads_as_one_cell():
    loaded = design.load(HIERARCHY)
    assert design.top(loaded) == "chargeamp"
    one = design.load("designs/inpair.json")
    assert design.bottom_up(one) == ["inpair"]
    assert design.transistor_count(one) == sum(device["fingers"] for device in one["devices"].values())


def test_cells_come_bottom_up_whatever_the_file_order():
    loaded = hierarchy()
    loaded["cells"] = dict(reversed(list(loaded["cells"].items())))
    design.check(loaded)
    assert design.bottom_up(loaded) == ["chargeamp_bias", "chargeamp_feedback", "chargeamp_core", "chargeamp"]
    assert design.bottom_up(loaded, "chargeamp_core") == ["chargeamp_bias", "chargeamp_feedback", "chargeamp_core"]
    assert design.bottom_up(loaded, "chargeamp_feedback") == ["chargeamp_feedback"]


def test_transistor_counts_include_sub_instances():
    loaded = design.load(HIERARCHY)
    assert [design.transistor_count(loaded, cell) for cell in design.bottom_up(loaded)] == [10, 1, 29, 29]
    assert design.own_counts(loaded, "chargeamp_core") == {"transistors": 17, "capacitors": 0, "instances": 3}
    assert design.own_counts(loaded, "chargeamp_feedback") == {"transistors": 1, "capacitors": 1, "instances": 0}


def test_fingers_carry_ngspice_names_and_nets():
    loaded = design.load(HIERARCHY)
    fingers = {finger["name"]: finger for finger in design.fingers(loaded, prefix="xdut")}
    assert len(fingers) == 29
    first = fingers["xdut.xcore.xm1_1"]
    assert first["spice_device"] == "m.xdut.xcore.xm1_1.msky130_fd_pr__nfet_01v8_lvt"
    assert first["nets"] == {"d": "outn", "g": "inp", "s": "xdut.xcore.tail", "b": "vss"}
    # the strapped break ports resolve to the top's nets, on each side of a cell placed twice
    assert fingers["xdut.xcore.xfbp.xmsw_1"]["nets"] == {"d": "inn", "g": "reset", "s": "outp", "b": "vss"}
    assert fingers["xdut.xcore.xfbn.xmsw_1"]["nets"] == {"d": "inp", "g": "reset", "s": "outn", "b": "vss"}
    assert fingers["xdut.xcore.xfbn.xmsw_1"]["label"] == "XCORE.XFBN.MSW"
    assert fingers["xdut.xcore.xm5_1"]["nets"]["g"] == "xdut.cm1"
    assert fingers["xdut.xcore.xbias.xmb2_2"]["nets"] == {"d": "xdut.xcore.vbp", "g": "ibias", "s": "vss", "b": "vss"}
    assert fingers["xdut.xcore.xfbp.xmsw_1"]["saturated"] is False
