import copy
import importlib
import json
from pathlib import Path

import pytest

from alpine import design, kit
from alpine.bench import common
from alpine.emit import netlist, schematic
from alpine.size import chargeamp as sizer
from alpine.size import topology
from alpine.verify import flat

DESIGN = "designs/chargeamp.json"
BEFORE = Path("tests/cases/core_before_split.spice")
AFTER = Path("netlist/chargeamp_core.spice")
TOP = Path("netlist/chargeamp.spice")
FUNCTIONAL = ("chargeamp_stage1", "chargeamp_stage2", "chargeamp_cmfb1", "chargeamp_cmfb2", "chargeamp_reset",
              "chargeamp_feedback")

# two inverters in a row, as cells and flat with other names
CELLS = """* buffer as cells
.subckt inverter in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends
.subckt buffer a y vdd vss
XI1 a mid vdd vss inverter
XI2 mid y vdd vss
+ inverter
XC mid vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
"""
FLAT = """* buffer, flat
.subckt buffer a y vdd vss
XN2 y between vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XP1 between a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XN1 between a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XP2 y between vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XCAP between vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
.end
"""


def buffer(text):
    return flat.flatten(text, "buffer")


# FLATTENER
def test_cells_flatten_to_named_paths():
    ports, devices = buffer(CELLS)
    assert ports == ["a", "y", "vdd", "vss"]
    by_name = {device.name: device for device in devices}
    assert sorted(by_name) == ["xc", "xi1.xmn", "xi1.xmp", "xi2.xmn", "xi2.xmp"]
    assert by_name["xi1.xmn"].nets == ("mid", "a", "vss", "vss")
    assert by_name["xi2.xmp"].nets == ("y", "mid", "vdd", "vdd")
    assert ("w", 2.0) in by_name["xi2.xmp"].parameters


def test_netlists_that_differ_only_in_names_are_the_same():
    assert flat.differences(buffer(CELLS), buffer(FLAT)) == []
    assert flat.differences(buffer(FLAT), buffer(CELLS)) == []


@pytest.mark.parametrize("old, new, message", [
    ("XN1 between a vss vss", "XN1 vss a between vss", "only in the"),
    ("XP2 y between vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2", "XP2 y between vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3",
     "w=3"),
    ("XCAP between vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n", "", "5 devices in the first, 4 in the second"),
    ("XCAP between vss", "XCAP a vss", "only in the"),
], ids=["drain and source swapped", "width changed", "device missing", "plate moved"])
def test_a_changed_device_is_told_apart_in_both_orders(old, new, message):
    assert old in FLAT
    changed = buffer(FLAT.replace(old, new))
    found = flat.differences(buffer(CELLS), changed)
    assert any(message in line for line in found), found
    assert flat.differences(changed, buffer(CELLS))


@pytest.mark.parametrize("old, new, message", [
    ("XN1 between a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1", "XN1 between a vss", "neither a .subckt"),
    ("XN1 between", "MN1 between", "cannot account for line"),
    ("XN1 between a vss vss", "XN1 between a vss vss vss", "5 nodes for the 4 terminals"),
    ("L=0.15 W=1 nf=1\nXP2", "L=0.15 W= nf=1\nXP2", "no name or no value"),
    (".ends", "", "has no .ends"),
], ids=["truncated", "not a call", "extra node", "empty value", "no ends"])
def test_a_garbled_netlist_fails(old, new, message):
    assert old in FLAT
    with pytest.raises(flat.FlatError, match=message):
        buffer(FLAT.replace(old, new))


def test_a_call_with_the_wrong_node_count_or_a_loop_fails():
    with pytest.raises(flat.FlatError, match="3 nodes for the 4 ports of inverter"):
        buffer(CELLS.replace("XI1 a mid vdd vss inverter", "XI1 a mid vdd inverter"))
    with pytest.raises(flat.FlatError, match="places itself"):
        buffer(CELLS.replace("XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1",
                             "XLOOP in out vdd vss inverter"))
    with pytest.raises(flat.FlatError, match="no .subckt amp"):
        flat.flatten(CELLS, "amp")


def test_ports_that_differ_are_reported():
    renamed = FLAT.replace(".subckt buffer a y vdd vss", ".subckt buffer a z vdd vss").replace(" y ", " z ")
    assert flat.differences(buffer(CELLS), buffer(renamed))[0].startswith("ports differ")


# THE SPLIT CORE AGAINST THE FLAT ONE
@pytest.fixture(scope="module")
def loaded():
    return design.load(DESIGN)


def flat_core_netlist(devices, ports):
    """The core as one flat .subckt, every device written as the emitter writes it: a transistor as nf=1
    fingers of its finger width, a MIM plate by its sides."""
    lines = [f".subckt {topology.CORE_CELL} {' '.join(ports)}"]
    for finger in schematic.instances({"devices": devices}):
        nets = " ".join(finger["nets"][terminal] for terminal in design.TERMINALS)
        width = devices[finger["device"]]["finger_width_um"]
        lines.append(f"X{finger['name']} {nets} {netlist.KIT_PREFIX}{finger['model']} L={finger['length']} "
                     f"{kit.finger(width)}")
    for plate in schematic.capacitors({"devices": devices}):
        nets = " ".join(plate["nets"][side] for side in design.PLATES)
        lines.append(f"X{plate['name']} {nets} {netlist.KIT_PREFIX}{plate['model']} W={plate['width']} "
                     f"L={plate['length']}")
    return "\n".join([*lines, ".ends", ".end"]) + "\n"


def built_core(loaded, devices=None):
    """The flat core of the design's own flat view, or of devices changed from it."""
    devices = devices or topology.core_devices(loaded)
    text = flat_core_netlist(devices, loaded["cells"][topology.CORE_CELL]["ports"])
    return flat.flatten(text, topology.CORE_CELL)


def split_core():
    return flat.flatten(AFTER.read_text(), topology.CORE_CELL)


def test_split_core_is_the_core_of_the_design(loaded):
    built, after = built_core(loaded), split_core()
    assert after[0] == built[0] == list(loaded["cells"][topology.CORE_CELL]["ports"])
    devices = topology.core_devices(loaded)
    transistors = sum(entry["fingers"] for entry in devices.values() if not design.is_capacitor(entry))
    plates = sum(1 for entry in devices.values() if design.is_capacitor(entry))
    assert len(after[1]) == len(built[1]) == transistors + plates
    assert flat.differences(built, after, ("design's flat core", "split netlist")) == []


@pytest.mark.parametrize("name, change, message", [
    ("M7", lambda entry: {"s": "sn"}, lambda entry: "only in the"),
    ("M1", lambda entry: {"length_um": entry["length_um"] + 0.05}, lambda entry: f"l={entry['length_um']:g} "),
    ("MD1", lambda entry: {"fingers": entry["fingers"] + 1}, lambda entry: "devices in the"),
    ("CS", lambda entry: {"bottom": "vdd"}, lambda entry: "only in the"),
], ids=["source moved", "length changed", "finger added", "plate moved"])
def test_a_design_changed_in_one_device_is_told_apart_from_the_split_netlist(loaded, name, change, message):
    devices = topology.core_devices(loaded)
    devices[name] = {**devices[name], **change(devices[name])}
    changed_core = built_core(loaded, devices)
    found = flat.differences(changed_core, split_core())
    assert any(message(devices[name]) in line for line in found), found
    assert flat.differences(split_core(), changed_core)


# The flat core that xschem wrote at commit b7fe0ba is kept as a record of the netlist before the split. Its
# sizes and reset cell are those of that commit, and the comparison must name the devices where today's differs.
def test_core_before_the_split_is_told_apart_from_todays():
    assert BEFORE.read_text().startswith("* Netlist of chargeamp_core before its split")
    before = flat.flatten(BEFORE.read_text(), topology.CORE_CELL)
    after = split_core()
    assert before[0] == after[0]
    assert len(before[1]) > 300
    for found in (flat.differences(before, after), flat.differences(after, before)):
        assert any(line.startswith("only in the") for line in found), found


def test_split_core_places_each_functional_cell(loaded):
    cells = flat.subcircuits(AFTER.read_text())
    assert set(cells) == {"chargeamp_core", "chargeamp_bias", *FUNCTIONAL}
    calls = sorted((line[0], line[2]) for line in cells["chargeamp_core"][1] if line[2].startswith("chargeamp"))
    assert calls == [("xbias", "chargeamp_bias"), ("xcmfb1", "chargeamp_cmfb1"), ("xcmfb2", "chargeamp_cmfb2"),
                     ("xfbn", "chargeamp_feedback"), ("xfbp", "chargeamp_feedback"), ("xreset", "chargeamp_reset"),
                     ("xstage1", "chargeamp_stage1"), ("xstage2", "chargeamp_stage2")]
    own = [(line[0], line[2]) for line in cells["chargeamp_core"][1] if not line[2].startswith("chargeamp")]
    written = loaded["cells"][topology.CORE_CELL]["devices"]
    assert own == [(f"x{name.lower()}", netlist.KIT_PREFIX + entry["model"]) for name, entry in written.items()]
    assert all(design.is_capacitor(entry) for entry in written.values())


# CELLS OF THE DESIGN FILE
def test_design_file_holds_the_cells_and_ports(loaded):
    cells = loaded["cells"]
    assert list(cells) == ["chargeamp_bias", *FUNCTIONAL, "chargeamp_core", "chargeamp"]
    for cell, (instance, _, ports) in topology.CELLS.items():
        assert cells[cell]["ports"] == ports
        assert cells["chargeamp_core"]["instances"][instance] == {"cell": cell, "pins": {port: port for port in ports}}
    feedback_plates = {topology.hand_name(instance, "CF") for instance in topology.FEEDBACK_SIDES}
    assert list(cells["chargeamp_core"]["devices"]) == [name for name in topology.CORE_CAPACITORS
                                                        if name not in feedback_plates]
    assert cells["chargeamp_core"]["instances"]["XFBP"]["pins"] == {"fb": "fbp", "in": "inn", "rg": "rg", "rr": "rr"}
    assert cells["chargeamp_core"]["instances"]["XFBN"]["pins"] == {"fb": "fbn", "in": "inp", "rg": "rg", "rr": "rr"}
    feedback = cells["chargeamp_feedback"]["devices"]
    stack = loaded["sizing"]["variables"]["reset_stack"]
    assert list(feedback) == list(topology.feedback_devices(stack))
    assert feedback["MF1"]["b"] == feedback["MF2"]["g"] == "rf"
    assert feedback[f"MRD{stack}"]["d"] == "in" and feedback["CF"]["bottom"] == "fb"


def test_hand_model_names_come_back_through_the_hierarchy(loaded):
    devices = topology.core_devices(loaded)
    stack = loaded["sizing"]["variables"]["reset_stack"]
    assert devices["MFP1"]["b"] == devices["MFP2"]["g"] == "rfp"
    assert devices["MFN2"]["d"] == "inp" and devices["MFN1"]["d"] == "fbn"
    assert devices["MRDP1"] == {**devices["MRDP1"], "d": "rdp1", "s": "fbp", "b": "fbp", "stack": "MRDP"}
    assert devices[f"MRDN{stack}"]["d"] == "inp"
    assert devices["MRRN"]["s"] == "fbn" and devices["CFN"]["top"] == "inp"
    assert devices["M0"]["d"] == "tail" and devices["MB1"]["g"] == "ibias"
    sizes = sizer.sizes_of_design(loaded, junctions=False)
    size = ("model", "finger_width_um", "fingers", "length_um")
    assert sizes.devices["MFN1"] == {key: devices["MFN1"][key] for key in size}
    assert f"MRDN{stack}" in sizes.devices and "MRRP" in sizes.devices and "MF1" not in sizes.devices
    assert sizes.reset_stack == stack and sizes.cf_plate_um == devices["CFP"]["width_um"]


def test_hand_names_follow_the_instance():
    assert topology.hand_name("XFBP", "MF1") == "MFP1"
    assert topology.hand_name("xfbn", "MRD12") == "MRDN12"
    assert topology.hand_name("XFBN", "CF") == "CFN"
    assert topology.hand_name("XFBP", "rd3") == "rdp3"
    assert topology.hand_name("XFBP", "MRD") == "MRDP"
    assert topology.hand_name("XSTAGE1", "M1") == "M1"


def changed(loaded, change):
    copied = copy.deepcopy(loaded)
    change(copied["cells"])
    return copied


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells.pop("chargeamp_core"), "no cell chargeamp_core"),
    (lambda cells: cells.pop("chargeamp_stage2"), "no cell chargeamp_stage2, which chargeamp_core places as XSTAGE2"),
    (lambda cells: cells["chargeamp_stage1"]["devices"]["M0"].update(d="rstb"), "inner net rstb"),
    (lambda cells: cells["chargeamp_stage2"]["devices"].update(M1=cells["chargeamp_stage2"]["devices"]["M11"]),
     "device M1 is found twice"),
    (lambda cells: cells["chargeamp_stage1"]["devices"]["M0"].update(d=["tail"]), "not a net name"),
    (lambda cells: cells["chargeamp_core"]["instances"]["XSTAGE1"].update(cell=None), "no cell None"),
    (lambda cells: cells["chargeamp_stage2"].update(instances={"XB": {"cell": "chargeamp_bias", "pins": {}}}),
     "places cells of its own"),
    (lambda cells: cells.update(chargeamp_core=[]), "cell chargeamp_core is not a JSON object"),
], ids=["no core", "no stage2", "inner net shared", "name twice", "net garbled", "cell garbled",
        "deeper", "core garbled"])
def test_a_core_that_cannot_be_named_fails(loaded, change, message):
    broken = changed(loaded, change)
    with pytest.raises(topology.HierarchyError, match=message):
        topology.core_devices(broken)
    with pytest.raises(sizer.SizingError, match=message):
        sizer.sizes_of_design(broken, junctions=False)


# THE SIZER'S SPLIT
@pytest.fixture
def flat_core(loaded):
    return {name: entry for name, entry in topology.core_devices(loaded).items()
            if name not in design.cells(loaded)["chargeamp_bias"]["devices"]}


def test_split_of_the_flat_core_gives_the_design_file(loaded, flat_core):
    cells = sizer.split(flat_core, loaded["sizing"]["variables"]["reset_stack"])
    for name, body in cells.items():
        written = {key: value for key, value in loaded["cells"][name].items()
                   if key not in ("strips", "symmetric", "apart")}
        assert body == written, name


def test_drawn_cells_list_their_strips_with_a_stack_by_its_fingers(loaded):
    assert loaded["cells"]["chargeamp_stage2"]["strips"] == [["M11", "M12"], ["M13", "M14"]]
    bias = loaded["cells"]["chargeamp_bias"]["strips"]
    length = sizer.sizes_of_design(loaded, junctions=False).devices["MB7"]["length_um"]
    count = round(length / sizer.CASCODE_BIAS_LENGTH_UM)
    assert count >= 2
    assert [f"MB7S{index}" for index in range(1, count + 1)] in bias
    assert sorted(name for names in bias for name in names) == sorted(loaded["cells"]["chargeamp_bias"]["devices"])


def test_a_strip_of_no_device_fails():
    with pytest.raises(sizer.SizingError, match="names MX, which is no device"):
        sizer.strips_of({"MA": {"model": "nfet_01v8"}}, (("MA", "MX"),))


def test_sides_that_differ_fail(loaded, flat_core):
    flat_core["MFN2"] = dict(flat_core["MFN2"], length_um=0.6)
    with pytest.raises(sizer.SizingError, match="two sides of the feedback network differ"):
        sizer.split(flat_core, loaded["sizing"]["variables"]["reset_stack"])


def test_device_on_a_net_outside_the_feedback_cell_fails(loaded, flat_core):
    flat_core["MRRN"] = dict(flat_core["MRRN"], g="rg2")
    with pytest.raises(sizer.SizingError, match="MRR of XFBN is on net rg2"):
        sizer.split(flat_core, loaded["sizing"]["variables"]["reset_stack"])


@pytest.mark.parametrize("cell, drop, add, message", [
    ("chargeamp_stage1", "su", None, "chargeamp_stage1 has ports"),
    ("chargeamp_stage2", None, "vcm", "chargeamp_stage2 has ports"),
], ids=["port missing", "port unused"])
def test_ports_that_do_not_follow_the_nets_fail(monkeypatch, loaded, flat_core, cell, drop, add, message):
    instance, names, ports = topology.CELLS[cell]
    ports = {port: direction for port, direction in ports.items() if port != drop}
    if add:
        ports[add] = "in"
    monkeypatch.setitem(topology.CELLS, cell, (instance, names, ports))
    with pytest.raises(sizer.SizingError, match=message):
        sizer.split(flat_core, loaded["sizing"]["variables"]["reset_stack"])


# BENCH NODES
def test_level_nodes_follow_the_hierarchy(loaded):
    nets = common.top_nets(loaded)
    assert nets["tail"] == ["xdut.xcore.xstage1.tail"]
    assert nets["fp"] == ["xdut.xcore.xstage1.fp", "xdut.xcore.xstage1.fn"]
    assert nets["o1"] == ["xdut.xcore.o1p", "xdut.xcore.o1n"]
    assert nets["cm1g"] == ["xdut.cm1"] and nets["cm2g"] == ["xdut.cm2"]
    assert nets["out"] == ["outp", "outn", "inp", "inn", "xdut.xcore.xfbp.rf", "xdut.xcore.xfbn.rf"]
    core = common.level_nets(loaded, "chargeamp_core", straps={"cm1g": "cm1"})
    assert core["cm1g"] == ["cm1"] and core["vref1"] == ["xdut.vref1"] and core["out"] == ["outp", "outn", "inp", "inn"]


def test_every_level_node_is_a_net_of_the_netlist(loaded):
    ports, devices = flat.flatten(TOP.read_text(), "chargeamp")
    nets = {net for device in devices for net in device.nets}
    for level, nodes in common.top_nets(loaded).items():
        for node in nodes:
            local = node[len("xdut."):] if node.startswith("xdut.") else node
            assert local in nets, f"{node} ({level}) is no net of {TOP}"


def test_level_nodes_of_a_design_without_a_device_fail(loaded):
    broken = changed(loaded, lambda cells: cells["chargeamp_stage1"]["devices"].pop("M0"))
    with pytest.raises(common.BenchError, match="no device M0, whose terminal d is at the tail level"):
        common.top_nets(broken)
    broken = changed(loaded, lambda cells: cells["chargeamp_stage1"]["devices"]["M0"].update(d="fp"))
    with pytest.raises(common.BenchError, match="at both the tail and the fp level"):
        common.top_nets(broken)


def test_two_devices_with_one_hand_name_fail(loaded):
    def twice(cells):
        cells["chargeamp_stage2"]["devices"]["M9"] = cells["chargeamp_stage1"]["devices"]["M9"]
    with pytest.raises(common.BenchError, match="both read as M9"):
        common.top_nets(changed(loaded, twice))


def test_the_design_file_says_where_it_came_from():
    assert json.loads(Path(DESIGN).read_text())["generated"].startswith("Generated by alpine size")


@pytest.mark.parametrize("line, node", [
    ("Warning : Nodeset on non-existent node - xdut.xcore.tail, ignored", "xdut.xcore.tail"),
    ("Warning from checkvalid: vector xdut.xcore.rfp is not available or has zero length.", "xdut.xcore.rfp"),
])
@pytest.mark.parametrize("bench", ["ac", "loop", "noise", "rf", "startup", "headroom"])
def test_a_run_that_missed_a_node_is_refused(bench, line, node):
    module = importlib.import_module(f"alpine.bench.{bench}")
    with pytest.raises(common.BenchError, match=f"no node or vector {node},"):
        module.read(f"Circuit: {bench}\n{line}\n   Please check line .nodeset v({node})=0.3\n")
    common.nodes_found("Circuit: clean\nnodeset of xdut.xcore.tail taken\n")
