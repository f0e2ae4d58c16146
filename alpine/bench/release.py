import re

from . import common
from .common import GMIN_S, NUMBER, TEMPLATES, BenchError

# TIMING
RST_FALL_S = 1e-6
EDGE_S = 10e-9
# Once the reset path opens, a step of the release appears within a few of the differential loop's time
# constants (crossover 70 kHz to 100 kHz, about 2 us), while R_F takes about 0.4 s at tt to undo it, so
# 50 us after the design's longest release delay sees the whole step and under 0.02 % of R_F's decay.
READ_AFTER_S = 50e-6
STEP = "1u"
MAX_STEP = "10u"
GATE = "xdut.xcore.rg"  # the reset stack's gate, which rises to vdd when the reset path opens
SU = "xdut.xcore.su"  # the start-up pair's gates

TIMING = re.compile(rf"^release: rst=({NUMBER}) earliest=({NUMBER}) read=({NUMBER})\s*$", re.M)
READ = re.compile(r"^release: read time=(\S*) vcm=(\S*) outp=(\S*) outn=(\S*)\s*$", re.M)
PEAK = re.compile(r"^release: ramp peak=(\S*)\s*$", re.M)
OPENED = re.compile(r"^release: opened time=(\S*) still=(\S*) su=(\S*)\s*$", re.M)
SWING = re.compile(r"^release: outputs low=(\S*),(\S*) high=(\S*),(\S*)\s*$", re.M)
# an opening sooner than this share of the hand model's shortest delay is a flipped latch, not a release
EARLIEST_SHARE = 0.5


def _time(seconds):
    return f"{seconds:.10g}"


def shortest_of(design):
    """The hand model's shortest time from rst's fall until the reset path opens."""
    try:
        return common.number(str(design["predictions"]["release"]["shortest"]["delay_s"]), "the shortest delay")
    except (KeyError, TypeError):
        raise BenchError("the design states no shortest release delay; size it again") from None


def delay_of(design):
    """The longest time from rst's fall until the reset path opens, as the design states it."""
    try:
        delay = design["predictions"]["release"]["delay_s"]
    except (KeyError, TypeError):
        raise BenchError("the design states no release delay (predictions.release.delay_s); size it again") from None
    delay = common.number(str(delay), "the release delay")
    if not delay > 0:
        raise BenchError(f"the release delay {delay:g} s is not a time")
    return delay


# DECK
def deck(design, source, netlist, include=None):
    read = RST_FALL_S + delay_of(design) + READ_AFTER_S
    earliest = RST_FALL_S + EARLIEST_SHARE * shortest_of(design)
    return TEMPLATES.get_template("release.sp.j2").render(
        top=design["top"], source=source, netlist=include or netlist, pins=common.pins(design, netlist),
        rst_fall=_time(RST_FALL_S), rst_end=_time(RST_FALL_S + EDGE_S), read=_time(read), earliest=_time(earliest),
        read_after=f"{(read - RST_FALL_S) * 1e3:g} ms", step=STEP, max_step=MAX_STEP, gate=GATE, su=SU,
        seeds=common.seeds(design, common.top_nets(design)), fixed=common.released(design), gmin=f"{GMIN_S:g}")


def write(design_path, out, netlist):
    return common.write(deck, design_path, out, netlist)


# READING A RUN
def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"the run printed {len(found)} {what} lines, not one")
    return found[0]


def read(text):
    """The settled reset state, the planned times, the levels at the read, the ramp's peak and the time
    at which the reset path opened, checked."""
    common.nodes_found(text)
    common.no_fallback(text)
    ops = common.working_op(text)
    if len(ops) != 1:
        raise BenchError(f"the run printed {len(ops)} 'op:' lines, not one")
    rst, earliest, planned = (common.number(value, name) for value, name in
                              zip(_one(TIMING, text, "'release: rst='"), ("rst", "earliest", "read")))
    if not 0 <= rst < earliest < planned:
        raise BenchError(f"the planned times rst {rst:g} s, earliest {earliest:g} s and read {planned:g} s are "
                         "out of order")
    names = ("time", "vcm", "outp", "outn")
    levels = {name: common.number(value, f"{name} at the read")
              for name, value in zip(names, _one(READ, text, "'release: read'"))}
    if abs(levels["time"] - planned) > 1e-9 * planned:
        raise BenchError(f"the transient ended at {levels['time']:g} s, not at the read time {planned:g} s")
    peak = common.number(_one(PEAK, text, "'release: ramp peak'"), "the ramp's peak")
    swing = [common.number(value, name) for value, name in
             zip(_one(SWING, text, "'release: outputs'"), ("outp's lowest", "outn's lowest", "outp's highest",
                                                          "outn's highest"))]
    opened, still, su = (common.number(value, name) for value, name in
                         zip(_one(OPENED, text, "'release: opened'"),
                             ("the opening time", "the gate at the read", "su at the opening")))
    if still != 0 or not rst < opened < planned - READ_AFTER_S / 2:
        raise BenchError(f"the reset path had not opened {READ_AFTER_S * 1e6 / 2:g} us before the read "
                         f"(last closed at {opened:g} s, read at {planned:g} s)")
    if opened < earliest:
        raise BenchError(f"the reset path opened at {opened:g} s, before {earliest:g} s, half the hand model's "
                         "shortest delay after rst fell")
    timing = {"rst": rst, "read": planned, "opened": opened, "su": su,
              "lowest": min(swing[:2]), "highest": max(swing[2:])}
    return ops[0], timing, levels, peak


def moves(op, levels):
    """Move of the differential output and of the outputs' common mode from the settled reset state, in mV."""
    return {"output_dm_step_mv": 1e3 * ((levels["outp"] - levels["outn"]) - (op["outp"] - op["outn"])),
            "output_cm_step_mv": 1e3 * ((levels["outp"] + levels["outn"]) - (op["outp"] + op["outn"])) / 2}


def report(text):
    op, timing, levels, peak = read(text)
    found = moves(op, levels)
    worst = max(found, key=lambda name: (abs(found[name]), name))
    lines = [f"rst falls at {timing['rst']:g} s, the reset path opened at {timing['opened']:.6g} s, "
             f"read at {levels['time']:g} s",
             f"reset state: outputs {op['outp']:.6f} V, {op['outn']:.6f} V, vcm {op['vcm']:.5f} V",
             f"at the read: outputs {levels['outp']:.6f} V, {levels['outn']:.6f} V",
             f"largest differential move on the way: {peak * 1e3:.3f} mV",
             f"worst: {worst} ({found[worst]:+.3f} mV)"]
    lines += [f"{name} = {abs(value):.4f}" for name, value in found.items()]
    lines.append(f"release_delay_ms = {(timing['opened'] - timing['rst']) * 1e3:.4f}")
    lines.append(f"su_at_opening_v = {timing['su']:.4f}")
    lines.append(f"ramp_peak_mv = {abs(peak) * 1e3:.3f}")
    lines.append(f"lowest_output_v = {timing['lowest']:.4f}")
    lines.append(f"highest_output_v = {timing['highest']:.4f}")
    lines.append(f"step_mv = {abs(found[worst]):.4f}")
    return lines


def read_log(path):
    return report(common.read_log(path))
