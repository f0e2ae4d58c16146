import re

from . import common
from .common import GMIN_S, NUMBER, TEMPLATES, BenchError

# TIMING
RAMP = "10u"         # vdd, ibias, vcm and rst from 0 V
# The slowest point, ss at -40 C and 1.71 V, settles in 2.89 s (input_settle_s of signoff sim
# signoff/chargeamp.toml startup --schematic on the tree of commit 8ce2af8), so rst is held 8 s.
HOLD_S = 8.0
FALL_S = 10e-9
READ_AFTER_S = 1e-3  # from the start of rst's fall
STEP = "1u"
MAX_STEP = "10m"
NEAR_V = 0.010       # inputs settled for input_settle_s

TIMING = re.compile(rf"^startup: hold=({NUMBER}) read=({NUMBER})\s*$", re.M)
SETTLE = re.compile(r"^startup: settle near=(\S*) time=(\S*)\s*$", re.M)
READ = re.compile(r"^startup: read time=(\S*) vcm=(\S*) outp=(\S*) outn=(\S*) inp=(\S*) inn=(\S*)\s*$", re.M)


def _time(seconds):
    return f"{seconds:.10g}"


# DECK
def deck(design, source, netlist, include=None):
    return TEMPLATES.get_template("startup.sp.j2").render(
        top=design["top"], source=source, netlist=include or netlist, pins=common.pins(design, netlist),
        ramp=RAMP, hold=_time(HOLD_S), fall_end=_time(HOLD_S + FALL_S), read=_time(HOLD_S + READ_AFTER_S),
        read_after=f"{READ_AFTER_S * 1e3:g} ms", step=STEP, max_step=MAX_STEP,
        seeds=common.seeds(design, common.top_nets(design)), fixed=common.released(design), near_v=f"{NEAR_V:g}", near=f"{NEAR_V * 1e3:g} mV",
        gmin=f"{GMIN_S:g}")


def write(design_path, out, netlist):
    return common.write(deck, design_path, out, netlist)


# READING A RUN
def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"the run printed {len(found)} {what} lines, not one")
    return found[0]


def read(text):
    """The reference op, the hold, the inputs' settling time and the levels at the read, checked."""
    common.nodes_found(text)
    common.no_fallback(text)
    ops = common.working_op(text)
    if len(ops) != 1:
        raise BenchError(f"the run printed {len(ops)} 'op:' lines, not one")
    op = ops[0]
    hold, planned = (common.number(value, name) for value, name in
                     zip(_one(TIMING, text, "'startup: hold='"), ("hold", "read")))
    fields = _one(READ, text, "'startup: read'")
    names = ("time", "vcm", "outp", "outn", "inp", "inn")
    levels = {name: common.number(value, f"{name} at the read") for name, value in zip(names, fields)}
    if abs(levels["time"] - planned) > 1e-9 * planned:
        raise BenchError(f"the transient ended at {levels['time']:g} s, not at the read time {planned:g} s")

    near, settle = (common.number(value, name) for value, name in
                    zip(_one(SETTLE, text, "'startup: settle'"), ("near", "settling time")))
    if not 0 <= settle <= hold * (1 + 1e-9):
        raise BenchError(f"the inputs' settling time {settle:g} s lies outside the hold of {hold:g} s")
    return op, {"hold": hold, "near": near, "settle": settle}, levels


def distances(op, levels):
    """Distance of each level at the read from the reference op in mV, signed."""
    # At DC nothing at an input carries current, so the inputs settle at the outputs' common mode. The
    # op's own input levels rest on femtoamperes and move by up to 15 mV with the Newton start at -40 C.
    settled = (op["outp"] + op["outn"]) / 2
    return {"input_cm_error_mv": 1e3 * ((levels["inp"] + levels["inn"]) / 2 - settled),
            "output_cm_error_mv": 1e3 * ((levels["outp"] + levels["outn"]) / 2 - settled),
            "output_dm_mv": 1e3 * ((levels["outp"] - levels["outn"]) - (op["outp"] - op["outn"]))}


def report(text):
    op, timing, levels = read(text)
    found = distances(op, levels)
    worst = max(found, key=lambda name: (abs(found[name]), name))
    hold, near_mv = timing["hold"], 1e3 * timing["near"]
    # the hold's last point is the release itself, so a settling time there means never
    if timing["settle"] >= hold * (1 - 1e-9):
        settling = f"inputs still more than {near_mv:g} mV from the settled level when rst fell"
    else:
        settling = f"inputs within {near_mv:g} mV of the settled level from {timing['settle']:.3f} s on"
    lines = [f"rst held {hold:g} s, read at {levels['time']:g} s", settling,
             f"reference op, rst low: outputs {op['outp']:.5f} V, {op['outn']:.5f} V, "
             f"inputs {op['inp']:.5f} V, {op['inn']:.5f} V, vcm {op['vcm']:.5f} V",
             f"at the read: outputs {levels['outp']:.5f} V, {levels['outn']:.5f} V, "
             f"inputs {levels['inp']:.5f} V, {levels['inn']:.5f} V",
             f"worst: {worst} ({found[worst]:+.3f} mV against the op)"]
    lines += [f"{name} = {abs(value):.3f}" for name, value in found.items()]
    lines.append(f"input_settle_s = {timing['settle']:.3f}")
    lines.append(f"error_mv = {abs(found[worst]):.3f}")
    return lines


def read_log(path):
    return report(common.read_log(path))
