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
    # start-up pair gate: vcm while rst is high, vss otherwise
    "MS1": ("nfet_01v8", "vcm", "rst", "su", "vss", "start-up gate switch", False),
    "MS2": ("pfet_01v8", "vcm", "rstb", "su", "vdd", "start-up gate switch", False),
    "MS3": ("nfet_01v8", "su", "rstb", "vss", "vss", "start-up gate clamp", False),
    "MI1": ("pfet_01v8", "rstb", "rst", "vdd", "vdd", "rst inverter", False),
    "MI2": ("nfet_01v8", "rstb", "rst", "vss", "vss", "rst inverter", False),
    # feedback pseudo-resistors, n-well at the middle node
    "MFP1": ("pfet_01v8", "fbp", "rfp", "rfp", "rfp", "R_F pseudo-resistor", False),
    "MFP2": ("pfet_01v8", "inn", "rfp", "rfp", "rfp", "R_F pseudo-resistor", False),
    "MFN1": ("pfet_01v8", "fbn", "rfn", "rfn", "rfn", "R_F pseudo-resistor", False),
    "MFN2": ("pfet_01v8", "inp", "rfn", "rfn", "rfn", "R_F pseudo-resistor", False),
    # reset path: a weak-inversion PMOS stack from each output to the opposite input, gate set by a replica
    "MRS": ("nfet_01v8", "rq", "ibias", "rse", "vss", "reset bias sink", False),
    "MRE": ("nfet_01v8", "rse", "rst", "vss", "vss", "reset bias enable", False),
    "MRQ": ("pfet_01v8", "rq", "rq", "vdd", "vdd", "reset bias diode", False),
    "MRQ2": ("pfet_01v8", "rt", "rq", "vdd", "vdd", "reset bias source", False),
    "MRT": ("nfet_01v8", "rt", "rt", "vss", "vss", "reset bias diode", False),
    "MRT2": ("nfet_01v8", "rr", "rt", "vss", "vss", "reset replica sink", False),
    "MRRP": ("pfet_01v8", "rr", "rr", "fbp", "fbp", "reset replica", False),
    "MRRN": ("pfet_01v8", "rr", "rr", "fbn", "fbn", "reset replica", False),
    "MRG": ("nfet_01v8", "rr", "rst", "rg", "vss", "reset gate switch", False),
    "MRU": ("pfet_01v8", "rg", "rst", "vdd", "vdd", "reset gate pull-up", False),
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
