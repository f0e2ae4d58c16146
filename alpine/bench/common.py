import os
import re
from pathlib import Path

import jinja2

from .. import design as designs
from .. import kit, spice
from ..numbers import finite
from ..model import chargeamp as hand
from ..model import passives
from ..size import topology

IBIAS_A = 2e-6
# large enough for the op at -40 C; it only shunts R_F, whose own bench prints the share
GMIN_S = 1e-15
# bench nets of the amplifier's ports and of the core's break ports
TOP_PORTS = ("inp", "inn", "outp", "outn", "vcm", "rst", "ibias", "vdd", "vss")
CORE_PORTS = TOP_PORTS + ("fbp", "fbn", "cm1o", "cm1g", "cm2o", "cm2g")
FALLBACK = re.compile(r"Transient op (started|finished)", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OP_LINE = re.compile(rf"^op: vcm=(\S*) outp=(\S*) outn=(\S*) inp=(\S*) inn=(\S*)\s*$", re.M)
# an op further than this from vcm has left the working state for the one with both outputs at vss
WORKING_MV = 100.0

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class BenchError(RuntimeError):
    pass


# DESIGN
def load(path):
    design = designs.read_json(path, BenchError)
    if not isinstance(design, dict) or "cells" not in design or "top" not in design:
        raise BenchError(f"{path}: no 'top' and 'cells'; the bench needs a multi-cell design")
    return design


def netlist_ports(netlist, cell):
    """The port order of a cell's .subckt line in a netlist."""
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise BenchError(f"{netlist} has no .subckt {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def pins(design, netlist=None, cell=None, known=TOP_PORTS):
    """A cell's ports in the netlist's order where the netlist exists, else the design's."""
    cell = cell or design["top"]
    if cell not in design["cells"]:
        raise BenchError(f"the design has no cell {cell}")
    ports = list(design["cells"][cell]["ports"])
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise BenchError(f"the bench does not know how to drive port {', '.join(unknown)} of {cell}")
    missing = [port for port in known if port not in ports]
    if missing:
        raise BenchError(f"{cell} has no port {', '.join(missing)}, which the bench drives")
    if netlist is not None and Path(netlist).is_file():
        order = netlist_ports(netlist, cell)
        if sorted(order) != sorted(ports):
            raise BenchError(f"{netlist}: .subckt {cell} has ports {' '.join(order)}, the design {' '.join(ports)}")
        ports = order
    return ports


def include(netlist, out):
    """The netlist's path as a bench in out's folder includes it."""
    return os.path.relpath(Path(netlist).resolve(), Path(out).resolve().parent)


def write(deck, design_path, out, netlist):
    """Write a bench from its deck function; it includes the netlist by a path relative to its own folder."""
    out = Path(out)
    text = deck(load(design_path), design_path, netlist, include(netlist, out))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def feedback_capacitance_at(design, cap_corner, process, temp, cell="chargeamp_core"):
    """C_F at one point: the plate at a capacitor corner (nom, high or low) plus the parasitic capacitance
    across it at a process and temperature."""
    try:
        devices = topology.core_devices(design, cell)
        plates = [devices[name] for name in ("CFP", "CFN")]
        parasitic = design["sizing"]["feedback_parasitic_f"]
    except topology.HierarchyError as error:
        raise BenchError(f"the design's core cannot be read ({error}), so C_F is not known") from None
    except (KeyError, TypeError) as error:
        raise BenchError(f"the design lacks {error}, which sets C_F") from None
    sides = {(float(plate["width_um"]), float(plate["length_um"])) for plate in plates}
    if len(sides) != 1:
        raise BenchError(f"CFP and CFN differ ({sorted(sides)}), so one C_F does not describe the feedback")
    width, length = sides.pop()
    key = f"{process} {temp}"
    if key not in parasitic:
        raise BenchError(f"the design has no feedback parasitic capacitance at {key} C")
    return passives.mim(cap_corner).capacitance(width, length) + float(parasitic[key])


def feedback_capacitance(design, cell="chargeamp_core"):
    """C_F of each corner as a deck chooses it: the plate at the corner's capacitor corner plus the
    parasitic capacitance across it at the corner's temperature."""
    return {corner: feedback_capacitance_at(design, passives.CAP_CORNERS[hand.CORNERS[corner].process],
                                            hand.CORNERS[corner].process, hand.CORNERS[corner].temp, cell)
            for corner in CORNER_SCALE}


# OP NODESETS
# With rst low the amplifier has a second DC solution with both outputs at vss. A deck starts its op from
# the hand model's levels of its corner, which it picks by ibias_scale, because the corner table gives
# each corner its own.
CORNER_SCALE = {"ss": 0.9, "tt": 1.0, "ff": 1.1}


def corner_of(ibias_a):
    """The corner that a run's ibias names."""
    scale = ibias_a / IBIAS_A
    near = [corner for corner, value in CORNER_SCALE.items() if abs(scale - value) < 0.02]
    if not near:
        raise BenchError(f"ibias_scale {scale:.3f} names no corner")
    return near[0]


# the device terminals, by the hand model's names, whose nets sit at each of the hand model's levels
LEVELS = {
    "tail": (("M0", "d"),),
    "fp": (("M1", "d"), ("M2", "d")),
    "o1": (("M5", "d"), ("M6", "d")),
    "sp": (("M9", "d"), ("M10", "d")),
    "cm1g": (("M9", "g"),),
    "cm2g": (("M13", "g"),),
    "out": (("M11", "d"), ("M12", "d"), ("M1", "g"), ("M2", "g")),
    "vbp": (("M3", "g"),),
    "vbpc": (("M5", "g"),),
    "vbnc": (("M7", "g"),),
    "vref1": (("MC2", "g"),),
    # the CMFB amplifiers' tails and sense-side diodes; without them an op with rst low can find the state
    # with both outputs at vss once CMFB2's pairs have several fingers
    "t1": (("MC5", "d"), ("MC6", "d")),
    "c1x": (("MC8", "d"),),
    "t2": (("MD5", "d"), ("MD6", "d")),
    "c2x": (("MD8", "d"),),
}
MIDDLES = (("MFP1", "b"), ("MFN1", "b"))  # R_F's middle nodes, at the outputs' level


def hand_fingers(design, cell=None, prefix="xdut"):
    """Finger 1 of every transistor under a cell, by the hand model's name of its device."""
    found = {}
    for finger in designs.fingers(design, cell, prefix):
        if finger["finger"] != 1:
            continue
        *path, device = finger["label"].split(".")
        name = topology.hand_name(path[-1] if path else "", device)
        if name in found:
            raise BenchError(f"{found[name]['label']} and {finger['label']} both read as {name} of the hand model")
        found[name] = finger
    return found


def level_nets(design, cell=None, prefix="xdut", straps=None, feedback=False):
    """The nodes of each hand-model level under a cell instantiated as prefix, found from the design's devices.

    straps maps a port of the cell to the bench net that it is joined to. feedback adds R_F's middle
    nodes at the outputs' level. Nothing but leakage sets them, so an op that starts them elsewhere finds
    its level there only to within reltol, and at tt an op with rst low from seeds without them landed at
    vss once reltol was 1e-4."""
    cell = cell or design["top"]
    fingers = hand_fingers(design, cell, prefix)
    terminals = {**LEVELS, "out": LEVELS["out"] + (MIDDLES if feedback else ())}
    found, level_of = {}, {}
    for level, pairs in terminals.items():
        nodes = []
        for device, terminal in pairs:
            if device not in fingers:
                raise BenchError(f"{cell} has no device {device}, whose terminal {terminal} is at the {level} level")
            node = fingers[device]["nets"][terminal]
            node = (straps or {}).get(node, node)
            if level_of.setdefault(node, level) != level:
                raise BenchError(f"node {node} is at both the {level_of[node]} and the {level} level")
            if node not in nodes:
                nodes.append(node)
        found[level] = nodes
    return found


# The reset cell's nodes by a device terminal on each, at their level in reset and once released. They are no
# hand-model level. The op with rst high starts them at the reset levels, the op with rst low at the released
# ones: started at the reset levels, that op found the state with both outputs at vss at ff. The hold node is
# left to the solver: its released level as a nodeset kept the op with rst high from converging at tt, -40 C
# and 1.89 V, in a run of the startup bench on the schematic.
RELEASED = {"su": (("M1S", "g"), "{vdd/2}", "0"), "sdet": (("MSN", "d"), "0", "{vdd}")}


def released(design, cell=None, prefix="xdut"):
    """Each reset-cell node under a cell with the deck parameter of its nodeset, its level in reset and the
    value that the seeding step gives it once the op with rst high has run."""
    fingers = hand_fingers(design, cell or design["top"], prefix)
    found = []
    for name, ((device, terminal), reset, after) in RELEASED.items():
        if device not in fingers:
            raise BenchError(f"{cell or design['top']} has no device {device}, whose terminal {terminal} is {name}")
        node = fingers[device]["nets"][terminal]
        found.append({"node": node, "name": "seed_" + re.sub(r"\W", "_", node), "value": reset, "released": after})
    return found


def top_nets(design):
    """The level nodes of the amplifier as the closed-loop benches instantiate it (xdut)."""
    return level_nets(design, feedback=True)


def predicted(design, nets):
    """Each node with an expression of each corner's predicted level, chosen in the deck by ibias_scale."""
    try:
        levels = design["predictions"]["levels"]
        values = {key: {corner: float(levels[corner][key]) for corner in CORNER_SCALE} for key in nets}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the design's predicted levels lack {error}; run alpine predict first") from None
    found = []
    for key, nodes in nets.items():
        level = values[key]
        expression = (f"{{ibias_scale < 0.95 ? {level['ss']:.4f} : "
                      f"ibias_scale > 1.05 ? {level['ff']:.4f} : {level['tt']:.4f}}}")
        found += [(node, expression) for node in nodes]
    return found


def nodesets(design, nets):
    """.nodeset lines at each corner's predicted levels."""
    return [f".nodeset v({node})={expression}" for node, expression in predicted(design, nets)]


def seeds(design, nets):
    """Each node with the deck parameter of its nodeset, which starts at the corner's predicted level and
    takes the level of the op with rst high."""
    found = [{"node": node, "name": "seed_" + re.sub(r"\W", "_", node), "value": expression}
             for node, expression in predicted(design, nets)]
    names = [seed["name"] for seed in found]
    if len(set(names)) != len(names):
        raise BenchError(f"two seeded nodes share a parameter name among {' '.join(names)}")
    return found


# READING A RUN
def number(text, what):
    return finite(text, BenchError, what)


def no_fallback(text):
    if FALLBACK.search(text):
        raise BenchError("an op converged only through ngspice's transient fallback, which is no DC solution")


def nodes_found(text):
    """Refuse a run in which ngspice could not find a seeded or read node, which it only warns about."""
    if match := spice.MISSING.search(text):
        node = next(group for group in match.groups() if group)
        raise BenchError(f"ngspice found no node or vector {node}, so a seed or a reading is not in the netlist")


def working_op(text):
    """Each 'op:' line's levels; refuses a run with none, or one that found the state with the outputs at vss."""
    found = OP_LINE.findall(text)
    if not found:
        raise BenchError("the run printed no 'op:' line")
    ops = []
    for fields in found:
        vcm, outp, outn, inp, inn = (number(value, name) for value, name in
                                     zip(fields, ("vcm", "outp", "outn", "inp", "inn")))
        error_mv = 1e3 * abs((outp + outn) / 2 - vcm)
        if error_mv > WORKING_MV:
            raise BenchError(f"the op's output common mode is {error_mv:.0f} mV from vcm, so it is not the working state")
        ops.append({"vcm": vcm, "outp": outp, "outn": outn, "inp": inp, "inn": inn})
    return ops


def lines_of(text, prefix):
    return [line.strip()[len(prefix):].strip() for line in text.splitlines() if line.strip().startswith(prefix)]


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"run log missing: {path}")
    return path.read_text(errors="replace")


# RUNS OUTSIDE SIGNOFF
def simulate(text, process, temp, vdd, folder, ibias_scale=1.0, kit_name="sky130", name="bench"):
    """Run a bench deck with the kit's models after its title and the corner's values at its end.

    The kit's process sections carry typical resistors and capacitors, so a run at ss or ff here is not
    the specification's corner; figures at those corners come from signoff sim."""
    title, _, body = text.partition("\n")
    # ngspice keeps the last .param of a name, and signoff puts the corner's values last too
    if ".end\n" not in body:
        raise BenchError("the deck has no .end line")
    body = body.replace(".end\n", f".param vdd={vdd}\n.param ibias_scale={ibias_scale}\n.end\n")
    deck = "\n".join([title, f'.lib "{kit.model_lib(kit_name)}" {process}', f".temp {temp}", body])
    try:
        _, log = spice.run(deck, folder, name)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return log
