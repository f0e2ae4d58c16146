import re

FINGER_WIDTH_UM = 2.0

# name: model, drain, gate, source, body, role, saturated in normal operation
BIAS = {
    "MB1": ("nfet_01v8", "ibias", "ibias", "vss", "vss", "ibias diode", True),
    "MB2": ("nfet_01v8", "vbp", "ibias", "vss", "vss", "PMOS bias sink", True),
    "MB3": ("pfet_01v8", "vbp", "vbp", "vdd", "vdd", "PMOS bias diode", True),
    "MB4": ("nfet_01v8", "vbpc", "ibias", "vss", "vss", "PMOS cascode bias sink", True),
    "MB5": ("pfet_01v8", "vbpc", "vbpc", "vdd", "vdd", "PMOS cascode bias diode", True),
    "MB6": ("pfet_01v8", "vbnc", "vbp", "vdd", "vdd", "NMOS cascode bias source", True),
    "MB7": ("nfet_01v8", "vbnc", "vbnc", "vss", "vss", "NMOS cascode bias diode", True),
    "MR2": ("pfet_01v8", "vref1", "vbp", "vdd", "vdd", "vref1 replica source", True),
    "MR1": ("nfet_01v8", "vref1", "vref1", "vss", "vss", "vref1 replica of the second stage", True),
}
BIAS_PORTS = {"ibias": "inout", "vbp": "out", "vbpc": "out", "vbnc": "out", "vref1": "out",
              "vdd": "inout", "vss": "inout"}

CORE = {
    # first stage
    "M0": ("nfet_01v8", "tail", "ibias", "vss", "vss", "tail sink", True),
    "M1": ("nfet_01v8_lvt", "fp", "inp", "tail", "vss", "input pair", True),
    "M2": ("nfet_01v8_lvt", "fn", "inn", "tail", "vss", "input pair", True),
    "M1S": ("nfet_01v8_lvt", "fp", "su", "tail", "vss", "start-up pair, off unless rst", False),
    "M2S": ("nfet_01v8_lvt", "fn", "su", "tail", "vss", "start-up pair, off unless rst", False),
    "M3": ("pfet_01v8", "fp", "vbp", "vdd", "vdd", "folding source", True),
    "M4": ("pfet_01v8", "fn", "vbp", "vdd", "vdd", "folding source", True),
    "M5": ("pfet_01v8", "o1p", "vbpc", "fp", "vdd", "PMOS cascode", True),
    "M6": ("pfet_01v8", "o1n", "vbpc", "fn", "vdd", "PMOS cascode", True),
    "M7": ("nfet_01v8", "o1p", "vbnc", "sp", "vss", "NMOS cascode", True),
    "M8": ("nfet_01v8", "o1n", "vbnc", "sn", "vss", "NMOS cascode", True),
    "M9": ("nfet_01v8", "sp", "cm1g", "vss", "vss", "first-stage sink, CMFB1 gate", True),
    "M10": ("nfet_01v8", "sn", "cm1g", "vss", "vss", "first-stage sink, CMFB1 gate", True),
    # second stage
    "M11": ("nfet_01v8", "outp", "o1p", "vss", "vss", "second stage", True),
    "M12": ("nfet_01v8", "outn", "o1n", "vss", "vss", "second stage", True),
    "M13": ("pfet_01v8", "outp", "cm2g", "vdd", "vdd", "second-stage load, CMFB2 gate", True),
    "M14": ("pfet_01v8", "outn", "cm2g", "vdd", "vdd", "second-stage load, CMFB2 gate", True),
    # CMFB1
    "MC1": ("pfet_01v8_lvt", "c1x", "o1p", "t1a", "t1a", "CMFB1 sense", True),
    "MC2": ("pfet_01v8_lvt", "cm1o", "vref1", "t1a", "t1a", "CMFB1 reference", True),
    "MC3": ("pfet_01v8_lvt", "c1x", "o1n", "t1b", "t1b", "CMFB1 sense", True),
    "MC4": ("pfet_01v8_lvt", "cm1o", "vref1", "t1b", "t1b", "CMFB1 reference", True),
    "MC5": ("pfet_01v8", "t1a", "vbp", "vdd", "vdd", "CMFB1 tail", True),
    "MC6": ("pfet_01v8", "t1b", "vbp", "vdd", "vdd", "CMFB1 tail", True),
    "MC7": ("nfet_01v8", "cm1o", "cm1o", "vss", "vss", "CMFB1 diode, mirrors into M9 and M10", True),
    "MC8": ("nfet_01v8", "c1x", "c1x", "vss", "vss", "CMFB1 diode", True),
    # CMFB2
    "MD1": ("nfet_01v8_lvt", "c2x", "outp", "t2a", "vss", "CMFB2 sense", True),
    "MD2": ("nfet_01v8_lvt", "cm2o", "vcm", "t2a", "vss", "CMFB2 reference", True),
    "MD3": ("nfet_01v8_lvt", "c2x", "outn", "t2b", "vss", "CMFB2 sense", True),
    "MD4": ("nfet_01v8_lvt", "cm2o", "vcm", "t2b", "vss", "CMFB2 reference", True),
    "MD5": ("nfet_01v8", "t2a", "ibias", "vss", "vss", "CMFB2 tail", True),
    "MD6": ("nfet_01v8", "t2b", "ibias", "vss", "vss", "CMFB2 tail", True),
    "MD7": ("pfet_01v8", "cm2o", "cm2o", "vdd", "vdd", "CMFB2 diode, mirrors into M13 and M14", True),
    "MD8": ("pfet_01v8", "c2x", "c2x", "vdd", "vdd", "CMFB2 diode", True),
    # start-up pair gate: vcm while rst is high. When rst falls, su ramps down through MSR while the reset
    # path still holds the loop; once su has passed the detector's level, hold falls and opens the reset path.
    "MS1": ("nfet_01v8", "vcm", "rst", "su", "vss", "start-up gate switch", False),
    "MS2": ("pfet_01v8", "vcm", "rstb", "su", "vdd", "start-up gate switch", False),
    "MSE": ("nfet_01v8", "su", "rstb", "sr", "vss", "start-up ramp enable", False),
    "MSV": ("nfet_01v8", "vcm", "rst", "sr", "vss", "start-up ramp sink path in reset", False),
    "MSR": ("nfet_01v8", "sr", "sd", "vss", "vss", "start-up ramp sink", False),
    "MSD": ("nfet_01v8", "sd", "sd", "vss", "vss", "start-up ramp diode", False),
    "MS3": ("nfet_01v8", "sr", "sdet", "vss", "vss", "start-up gate clamp once released", False),
    "MSN": ("nfet_01v8_lvt", "sdet", "su", "vss", "vss", "start-up gate detector", False),
    "MSP": ("pfet_01v8", "sdet", "rq", "vdd", "vdd", "start-up gate detector load", False),
    "MSH": ("pfet_01v8", "sdet", "hold", "vdd", "vdd", "detector latch once released", False),
    "MH1": ("pfet_01v8", "hold", "rstb", "vdd", "vdd", "hold gate", False),
    "MH2": ("pfet_01v8", "hold", "sdet", "vdd", "vdd", "hold gate", False),
    "MH3": ("nfet_01v8", "hold", "rstb", "hn", "vss", "hold gate", False),
    "MH4": ("nfet_01v8", "hn", "sdet", "vss", "vss", "hold gate", False),
    "MI1": ("pfet_01v8", "rstb", "rst", "vdd", "vdd", "rst inverter", False),
    "MI2": ("nfet_01v8", "rstb", "rst", "vss", "vss", "rst inverter", False),
    # feedback pseudo-resistors, n-well at the middle node
    "MFP1": ("pfet_01v8", "fbp", "rfp", "rfp", "rfp", "R_F pseudo-resistor", False),
    "MFP2": ("pfet_01v8", "inn", "rfp", "rfp", "rfp", "R_F pseudo-resistor", False),
    "MFN1": ("pfet_01v8", "fbn", "rfn", "rfn", "rfn", "R_F pseudo-resistor", False),
    "MFN2": ("pfet_01v8", "inp", "rfn", "rfn", "rfn", "R_F pseudo-resistor", False),
    # reset path: a weak-inversion PMOS stack from each output to the opposite input, gate set by a replica
    "MRS": ("nfet_01v8", "rq", "ibias", "rse", "vss", "reset bias sink", False),
    "MRE": ("nfet_01v8", "rse", "hold", "vss", "vss", "reset bias enable", False),
    "MRQ": ("pfet_01v8", "rq", "rq", "vdd", "vdd", "reset bias diode", False),
    "MRQ2": ("pfet_01v8", "rt", "rq", "vdd", "vdd", "reset bias source", False),
    "MRQ3": ("pfet_01v8", "sd", "rq", "vdd", "vdd", "start-up ramp source", False),
    "MRT": ("nfet_01v8", "rt", "rt", "vss", "vss", "reset bias diode", False),
    "MRT2": ("nfet_01v8", "rr", "rt", "vss", "vss", "reset replica sink", False),
    "MRRP": ("pfet_01v8", "rr", "rr", "fbp", "fbp", "reset replica", False),
    "MRRN": ("pfet_01v8", "rr", "rr", "fbn", "fbn", "reset replica", False),
    "MRG": ("nfet_01v8", "rr", "hold", "rg", "vss", "reset gate switch", False),
    "MRU": ("pfet_01v8", "rg", "hold", "vdd", "vdd", "reset gate pull-up", False),
}
CORE_PORTS = {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "fbp": "inout", "fbn": "inout",
              "cm1o": "out", "cm1g": "in", "cm2o": "out", "cm2g": "in", "vcm": "in", "ibias": "inout",
              "rst": "in", "vdd": "inout", "vss": "inout"}
# capacitors: name: top plate, bottom plate, role
CORE_CAPACITORS = {
    "CFP": ("inn", "fbp", "feedback capacitor"),
    "CFN": ("inp", "fbn", "feedback capacitor"),
    "CMP": ("o1p", "cm1g", "compensation capacitor"),
    "CMN": ("o1n", "cm1g", "compensation capacitor"),
    "CS": ("su", "vss", "start-up ramp capacitor"),
}
TOP_PORTS = {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "vcm": "in", "ibias": "inout",
             "rst": "in", "vdd": "inout", "vss": "inout"}
# the three straps: each break port lands on its partner's net
STRAPS = {"outp": "outp", "fbp": "outp", "outn": "outn", "fbn": "outn",
          "cm1o": "cm1", "cm1g": "cm1", "cm2o": "cm2", "cm2g": "cm2"}

# devices sized as one: the pair's other half, mirrors that copy a reference
SAME_AS = {"M2": "M1", "M1S": "M1", "M2S": "M1", "M4": "M3", "M6": "M5", "M8": "M7", "M10": "M9",
           "M12": "M11", "M14": "M13", "MC3": "MC1", "MC2": "MC1", "MC4": "MC1", "MC6": "MC5",
           "MC8": "MC7", "MD3": "MD1", "MD2": "MD1", "MD4": "MD1", "MD6": "MD5", "MD8": "MD7",
           "MFP2": "MFP1", "MFN1": "MFP1", "MFN2": "MFP1", "MRRN": "MRRP"}


def reset_stack(side, count):
    """The reset device of one side as a series stack of equal fingers, gates on rg, n-well on the output."""
    output, node_in = ("fbp", "inn") if side == "p" else ("fbn", "inp")
    nets = [output] + [f"rd{side}{index}" for index in range(1, count)] + [node_in]
    return {f"MRD{side.upper()}{index + 1}": ("pfet_01v8", nets[index + 1], "rg", nets[index], output,
                                            "reset device, series stack", False)
            for index in range(count)}


# FUNCTIONAL CELLS OF THE CORE
CORE_CELL = "chargeamp_core"
BIAS_CELL = "chargeamp_bias"
BIAS_INSTANCE = "XBIAS"
# cell: its instance in the core, its devices and its ports in order
CELLS = {
    "chargeamp_stage1": ("XSTAGE1", ("M0", "M1", "M2", "M1S", "M2S", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10"),
                         {"inp": "in", "inn": "in", "su": "in", "o1p": "out", "o1n": "out", "cm1g": "in",
                          "vbp": "in", "vbpc": "in", "vbnc": "in", "ibias": "in", "vdd": "inout", "vss": "inout"}),
    "chargeamp_stage2": ("XSTAGE2", ("M11", "M12", "M13", "M14"),
                         {"o1p": "in", "o1n": "in", "cm2g": "in", "outp": "out", "outn": "out", "vdd": "inout",
                          "vss": "inout"}),
    "chargeamp_cmfb1": ("XCMFB1", ("MC1", "MC2", "MC3", "MC4", "MC5", "MC6", "MC7", "MC8"),
                        {"o1p": "in", "o1n": "in", "vref1": "in", "vbp": "in", "cm1o": "out", "vdd": "inout",
                         "vss": "inout"}),
    "chargeamp_cmfb2": ("XCMFB2", ("MD1", "MD2", "MD3", "MD4", "MD5", "MD6", "MD7", "MD8"),
                        {"outp": "in", "outn": "in", "vcm": "in", "ibias": "in", "cm2o": "out", "vdd": "inout",
                         "vss": "inout"}),
    "chargeamp_reset": ("XRESET", ("MS1", "MS2", "MSE", "MSV", "MSR", "MSD", "MS3", "MSN", "MSP", "MSH", "MH1",
                                   "MH2", "MH3", "MH4", "MI1", "MI2", "MRS", "MRE", "MRQ", "MRQ2", "MRQ3", "MRT",
                                   "MRT2", "MRG", "MRU"),
                        {"rst": "in", "vcm": "in", "ibias": "in", "su": "out", "rr": "out", "rg": "out",
                         "vdd": "inout", "vss": "inout"}),
}
# matched sets of the drawn cells, each one strip of the layout; a series stack is named by its stack.
# A row holds unmatched devices side by side, an array places a cell of its own whole, a plate is a MIM cap.
STRIPS = {
    "chargeamp_bias": (("MB1", "MB2", "MB4"), ("MB3", "MB6", "MR2"), ("MB5",), ("MB7",), ("MR1",)),
    "chargeamp_stage1": (("M9", "M10"), ("M7", "M8"), ("M0",), ("M1S", "M2S"),
                         {"array": "inpair", "devices": ("M1", "M2")}, ("M5", "M6"), ("M3", "M4")),
    "chargeamp_stage2": (("M11", "M12"), ("M13", "M14")),
    "chargeamp_cmfb1": (("MC1", "MC2"), ("MC3", "MC4"), ("MC5", "MC6"), ("MC7", "MC8")),
    # each of the two cross-coupled pairs in a strip of its own, about a common centroid
    "chargeamp_cmfb2": (("MD1", "MD2"), ("MD3", "MD4"), ("MD5", "MD6"), ("MD7", "MD8")),
    "chargeamp_reset": ({"row": ("MS1", "MSE", "MSV", "MI2", "MH3", "MH4", "MRE", "MRG")}, ("MSD",),
                        {"row": ("MRS", "MRT", "MRT2", "MSR", "MS3")}, ("MSN",),
                        {"row": ("MS2", "MI1", "MH1", "MH2", "MSH")}, ("MRQ",), {"row": ("MRQ2", "MRQ3", "MSP", "MRU")}),
    "chargeamp_feedback": (("MF1", "MF2"), {"row": ("MRR", "MRD")}, {"plate": ("CF",)}),
}
# cells drawn about a vertical axis, with a channel on each side
SYMMETRIC = ("chargeamp_stage1",)
# nets whose lines and tracks keep to opposite ends, because the capacitance between them adds to C_F
APART = {"chargeamp_feedback": (("fb", "in"),)}
# C_F, R_F, the reset stack and its replica of one side: one cell, placed once a side. Inside it, devices and
# inner nets carry no side letter, and the hand model's names put the side's letter before the trailing digits
# (MF1 of XFBP is MFP1).
FEEDBACK_CELL = "chargeamp_feedback"
FEEDBACK_PORTS = {"fb": "inout", "in": "inout", "rg": "in", "rr": "in"}
FEEDBACK_SIDES = {"XFBP": ("p", {"fb": "fbp", "in": "inn", "rg": "rg", "rr": "rr"}),
                  "XFBN": ("n", {"fb": "fbn", "in": "inp", "rg": "rg", "rr": "rr"})}
SIDE_NAME = re.compile(r"(.*?)(\d*)")


def feedback_devices(stack):
    """The feedback cell's devices: R_F's pair, the replica, the reset stack and C_F."""
    return ("MF1", "MF2", "MRR", *(f"MRD{index}" for index in range(1, stack + 1)), "CF")


def feedback_nets(stack):
    """The feedback cell's inner nets: R_F's middle node and the nodes between the stack's fingers."""
    return ("rf", *(f"rd{index}" for index in range(1, stack)))


def hand_name(instance, name):
    """The hand model's name of a device, stack or net that a core instance names name."""
    entry = FEEDBACK_SIDES.get(instance.upper())
    if entry is None:
        return name
    stem, digits = SIDE_NAME.fullmatch(name).groups()
    side = entry[0].upper() if name[:1].isupper() else entry[0]
    return stem + side + digits


class HierarchyError(ValueError):
    pass


def _mapping(value, what):
    if not isinstance(value, dict):
        raise HierarchyError(f"{what} is not a JSON object")
    return value


NET_KEYS = ("d", "g", "s", "b", "top", "bottom")


def core_devices(design, cell=CORE_CELL):
    """Every device under the core by its hand-model name, with its nets and stack as the hand model names them.

    The core's own nets keep their names. A net inside an instance is reached through the instance's pins
    where it is a port, and takes its hand-model name otherwise. A cell two levels down is refused, because
    the hand model's names do not reach it."""
    cells = _mapping(design.get("cells") if isinstance(design, dict) else None, "the design's 'cells'")
    if cell not in cells:
        raise HierarchyError(f"no cell {cell}")
    body = _mapping(cells[cell], f"cell {cell}")
    found, inner = {}, {}
    instances = _mapping(body.get("instances", {}), f"the instances of {cell}")
    own = set(_mapping(body.get("ports"), f"the ports of {cell}"))
    for device in _mapping(body.get("devices"), f"the devices of {cell}").values():
        own.update(_mapping(device, f"a device of {cell}").get(key) for key in NET_KEYS)
    for instance, placed in instances.items():
        own.update(_mapping(_mapping(placed, f"instance {instance} of {cell}").get("pins"),
                            f"the pins of {instance}").values())

    def add(name, entry, where):
        if name in found:
            raise HierarchyError(f"{where}: device {name} is found twice under {cell}")
        found[name] = entry

    for instance, placed in instances.items():
        child = placed.get("cell")
        if not isinstance(child, str) or child not in cells:
            raise HierarchyError(f"no cell {child}, which {cell} places as {instance}")
        child_body = _mapping(cells[child], f"cell {child}")
        if child_body.get("instances"):
            raise HierarchyError(f"cell {child} places cells of its own, which the hand model does not name")
        pins = placed["pins"]
        for name, device in _mapping(child_body.get("devices"), f"the devices of {child}").items():
            entry = dict(_mapping(device, f"device {name} of {child}"))
            for key in NET_KEYS:
                if key not in entry:
                    continue
                net = entry[key]
                if not isinstance(net, str):
                    raise HierarchyError(f"device {name} of {child} has {key} {net!r}, not a net name")
                if net in pins:
                    entry[key] = pins[net]
                    continue
                entry[key] = hand_name(instance, net)
                if entry[key] in own or inner.setdefault(entry[key], instance) != instance:
                    raise HierarchyError(f"{instance}: inner net {net} reads as {entry[key]}, which is a net "
                                         f"of {cell} or of another instance")
            if "stack" in entry:
                entry["stack"] = hand_name(instance, entry["stack"])
            add(hand_name(instance, name), entry, instance)
    for name, device in body["devices"].items():
        add(name, dict(device), cell)
    return found
