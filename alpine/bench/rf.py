import math
import re

from . import common
from .common import BenchError, number
from .. import design as designs

CELL = "chargeamp_core"
SIDES = {"p": ("inn", "fbp"), "n": ("inp", "fbn")}  # input and feedback terminal
STRAPS = {"cm1o": "cm1", "cm1g": "cm1", "cm2o": "cm2", "cm2g": "cm2"}  # CMFB break ports, joined

# R_F is near 2e18 ohm at -40 C, so gmin must stay under about 4e-21 S there to carry under 1 %.
GMIN_S = 1e-21
PROBE_GMIN_S = (1e-13, 1e-14)
READ_HZ = 1e-6
CAPACITANCE_HZ = 1e3
# R_F's middle node belongs at vcm; 1 mV off moves R_F's conductance by about 4 %.
MIDDLE_MV = 1.0
LINEAR_PCT = 2.0  # conductance at the bench's gmin against the slope's straight line
CAPACITANCE_PCT = 3.0  # feedback capacitance of the run against the design's

NUMBER = r"(\S*)"
HEADER = re.compile(rf"^gmin bench={NUMBER} high={NUMBER} low={NUMBER}$")
DESIGN = re.compile(rf"^design c_f ss={NUMBER} tt={NUMBER} ff={NUMBER}$")
BIAS = re.compile(rf"^bias ibias_a={NUMBER}$")
OP = re.compile(rf"^op gmin={NUMBER} mid_p={NUMBER} mid_n={NUMBER} stack_p={NUMBER} stack_n={NUMBER}$")
CONDUCTANCE = re.compile(rf"^conductance gmin={NUMBER} p={NUMBER} n={NUMBER}$")
CAPACITANCE = re.compile(rf"^capacitance p={NUMBER} n={NUMBER}$")
OP_FAILED = re.compile(r"DC solution failed|operating point could not be simulated|AC operating point failed", re.I)


# DESIGN
def network(design):
    """For each side: R_F's middle net and the stack junctions that join the input to the terminal's well."""
    found = {}
    fingers = designs.fingers(design, cell=CELL, prefix="xdut")
    for side, (input_net, terminal) in SIDES.items():
        middle = {finger["nets"]["b"] for finger in fingers
                  if str(finger["role"]).startswith("R_F") and input_net in (finger["nets"]["d"], finger["nets"]["s"])}
        if len(middle) != 1:
            raise BenchError(f"{CELL} has no single R_F device at {input_net} (found wells {sorted(middle) or 'none'})")
        junctions = []
        for finger in fingers:
            nets = finger["nets"]
            if nets["b"] != terminal:
                continue
            for pin, junction in (("d", "gbd"), ("s", "gbs")):
                if nets[pin] == input_net:
                    junctions.append(f"@{finger['spice_device']}[{junction}]")
        if not junctions:
            raise BenchError(f"{CELL} has no junction from {input_net} to the well at {terminal}")
        found[side] = {"middle": middle.pop(), "junctions": junctions}
    return found


# DECK
def deck(design, source, netlist, include=None):
    ports = common.pins(design, netlist, CELL, common.CORE_PORTS)
    sides = network(design)
    return common.TEMPLATES.get_template("rf.sp.j2").render(
        cell=CELL, source=source, netlist=include or netlist, pins=[STRAPS.get(port, port) for port in ports],
        nodesets=common.nodesets(design, common.level_nets(design, CELL, straps=STRAPS))
        + [f".nodeset v({node['node']})={node['released']}" for node in common.released(design, CELL)],
        gmin=f"{GMIN_S:g}", probes=[f"{value:g}" for value in PROBE_GMIN_S],
        middle={side: sides[side]["middle"] for side in SIDES},
        stack={side: " + ".join(sides[side]["junctions"]) for side in SIDES},
        c_f={corner: f"{value:.6g}" for corner, value in common.feedback_capacitance(design, CELL).items()},
        read_hz=f"{READ_HZ:g}", capacitance_hz=f"{CAPACITANCE_HZ:g}")


def write(design_path, out, netlist):
    return common.write(deck, design_path, out, netlist)


# READING A RUN
def _numbers(match, names, where):
    return [number(value, f"{name} {where}") for value, name in zip(match.groups(), names)]


def read(text):
    common.nodes_found(text)
    common.no_fallback(text)
    if failed := OP_FAILED.search(text):
        raise BenchError(f"an op did not converge ({failed.group(0)}), so the run gives no figure")
    common.working_op(text)
    lines = common.lines_of(text, "rf:")
    if "end" not in lines:
        raise BenchError("the run printed no 'rf: end' line")
    run = {"ops": {}, "conductance": {}}
    singles = {}
    for line in lines:
        if line == "end":
            continue
        for key, pattern, names in (("header", HEADER, ("bench", "high", "low")),
                                    ("design", DESIGN, ("ss", "tt", "ff")),
                                    ("bias", BIAS, ("ibias_a",)),
                                    ("capacitance", CAPACITANCE, ("p", "n"))):
            if match := pattern.match(line):
                if key in singles:
                    raise BenchError(f"the run printed its {key} line twice")
                singles[key] = dict(zip(names, _numbers(match, names, f"on the {key} line")))
                break
        else:
            if match := OP.match(line):
                gmin, *values = _numbers(match, ("gmin", "mid_p", "mid_n", "stack_p", "stack_n"), "of an op")
                target = run["ops"]
                values = {"mid": {"p": values[0], "n": values[1]}, "stack": {"p": values[2], "n": values[3]}}
            elif match := CONDUCTANCE.match(line):
                gmin, p, n = _numbers(match, ("gmin", "p", "n"), "of a conductance")
                target, values = run["conductance"], {"p": p, "n": n}
            else:
                raise BenchError(f"unreadable line: rf: {line}")
            if gmin in target:
                raise BenchError(f"the run printed gmin {gmin:g} twice")
            target[gmin] = values
    for key in ("header", "design", "bias", "capacitance"):
        if key not in singles:
            raise BenchError(f"the run printed no {key} line")
    run.update(singles)
    gmins = [run["header"][key] for key in ("bench", "high", "low")]
    if not run["header"]["high"] > run["header"]["low"] > run["header"]["bench"] > 0:
        raise BenchError(f"the gmin values {gmins} are not high > low > bench > 0")
    for key, what in (("ops", "op"), ("conductance", "conductance")):
        missing = [gmin for gmin in gmins if gmin not in run[key]]
        if missing:
            raise BenchError(f"the run printed no {what} at gmin {missing[0]:g}")
        if len(run[key]) != len(gmins):
            raise BenchError(f"the run printed {what} lines at gmin values it did not announce")
    return run


def sides(run):
    """Per side: total, R_F and stack conductance at the bench's gmin, and the share that gmin carries."""
    bench, high, low = (run["header"][key] for key in ("bench", "high", "low"))
    result = {}
    for side in SIDES:
        for gmin, op in run["ops"].items():
            offset_mv = 1e3 * op["mid"][side]
            if abs(offset_mv) > MIDDLE_MV:
                raise BenchError(f"R_F's middle node on side {side} sits {offset_mv:+.2f} mV from vcm at gmin "
                                 f"{gmin:g}, so the op has not solved R_F")
        for gmin, values in run["conductance"].items():
            if values[side] <= 0:
                raise BenchError(f"the conductance on side {side} at gmin {gmin:g} is {values[side]:.4g} S; "
                                 "current must flow from the terminal into the input")
        total = run["conductance"][bench][side]
        slope = (run["conductance"][high][side] - run["conductance"][low][side]) / (high - low)
        if slope <= 0:
            raise BenchError(f"the conductance on side {side} does not rise with gmin (slope {slope:.4g})")
        line = run["conductance"][low][side] - slope * (low - bench)
        if abs(line - total) > LINEAR_PCT / 100 * total:
            raise BenchError(f"on side {side}, {total:.4g} S at gmin {bench:g} is off the straight line in gmin "
                             f"({line:.4g} S)")
        stack = run["ops"][bench]["stack"][side]
        if not 0 <= stack < total:
            raise BenchError(f"the stack junction on side {side} conducts {stack:.4g} S of {total:.4g} S")
        result[side] = {"total": total, "slope": slope, "gmin": slope * bench, "stack": stack,
                        "r_f": total - stack, "capacitance": run["capacitance"][side]}
    return result


def figures(run):
    corner = common.corner_of(run["bias"]["ibias_a"])
    c_f = run["design"][corner]
    found = sides(run)
    for side, values in found.items():
        error = 100 * (values["capacitance"] - c_f) / c_f
        if abs(error) > CAPACITANCE_PCT:
            raise BenchError(f"C_F on side {side} reads {1e15 * values['capacitance']:.2f} fF, {error:+.1f} % from "
                             f"the design's {1e15 * c_f:.2f} fF at {corner}")
    share = {side: 100 * values["gmin"] / values["total"] for side, values in found.items()}
    return corner, found, {
        "r_f_ohm": min(1 / values["r_f"] for values in found.values()),
        "gmin_s": run["header"]["bench"],
        "gmin_share_pct": max(share.values()),
        "r_input_ohm": min(1 / values["total"] for values in found.values()),
        "f_low_hz_expected": max(values["total"] / (2 * math.pi * c_f) for values in found.values()),
    }


def report(text):
    run = read(text)
    corner, found, values = figures(run)
    bench = run["header"]["bench"]
    lines = [f"corner {corner} by ibias_scale, design C_F {1e15 * run['design'][corner]:.2f} fF"]
    for side, (input_net, terminal) in SIDES.items():
        entry = found[side]
        lines.append(f"{terminal} to {input_net}: {entry['total']:.4g} S at gmin {bench:g} S "
                     f"({1 / entry['total']:.4g} ohm), R_F {entry['r_f']:.4g} S, stack junction {entry['stack']:.4g} S "
                     f"({100 * entry['stack'] / entry['r_f']:.1f} % of R_F), gmin slope {entry['slope']:.3f}, "
                     f"C_F {1e15 * entry['capacitance']:.2f} fF")
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    return lines


def read_log(path):
    return report(common.read_log(path))
