import cmath
import math
import re

from . import common
from .common import BenchError, number

SPOT_HZ = (1e3, 1e4)  # gain, then supply rejection
GAIN_HZ, PSRR_HZ = SPOT_HZ
SWEEP = (20, "1m", "100meg")  # points a decade, start, stop
# the supply gain of a symmetric netlist is zero, so it is floored to keep the figure finite
SUPPLY_FLOOR = 1e-12
CURVE = re.compile(r"^sensor f=(\S+) gain_db=(\S+)$")
SPOT = re.compile(r"^(sensor|supply) spot f=(\S+) outp=(\S+) outn=(\S+) sensp=(\S+) sensn=(\S+) vdd=(\S+)$")
IDD = re.compile(r"^idd_a=(\S+)$")


# DECK
def deck(design, source, netlist, include=None):
    pins = common.pins(design, netlist)
    return common.TEMPLATES.get_template("ac.sp.j2").render(
        top=design["top"], source=source, netlist=include or netlist, pins=pins,
        seeds=common.seeds(design, common.top_nets(design)), fixed=common.released(design),
        gmin=f"{common.GMIN_S:g}", points=SWEEP[0], start=SWEEP[1], stop=SWEEP[2],
        spot_hz=[f"{frequency:g}" for frequency in SPOT_HZ])


def write(design_path, out, netlist):
    return common.write(deck, design_path, out, netlist)


# READING A RUN
def _complex(text, what):
    real, _, imaginary = text.partition(",")
    return complex(number(real, f"real part of {what}"), number(imaginary, f"imaginary part of {what}"))


def read(text):
    """The run's op, supply current, sensor curve and spot voltages, checked for completeness."""
    common.nodes_found(text)
    common.no_fallback(text)
    printed = common.lines_of(text, "op:")
    if len(printed) != 1:
        raise BenchError(f"the run printed {len(printed)} 'op:' lines, not one")
    op = common.working_op(text)
    lines = common.lines_of(text, "ac:")
    if "end" not in lines:
        raise BenchError("the run printed no 'ac: end' line")
    idd, curve, spots = [], [], {}
    for line in lines:
        if line == "end":
            continue
        if match := IDD.match(line):
            idd.append(number(match.group(1), "idd"))
        elif match := CURVE.match(line):
            curve.append((number(match.group(1), "frequency"), number(match.group(2), "gain")))
        elif match := SPOT.match(line):
            source, frequency = match.group(1), number(match.group(2), "spot frequency")
            nodes = dict(zip(("outp", "outn", "sensp", "sensn", "vdd"),
                             (_complex(value, f"{source} spot") for value in match.groups()[2:])))
            if (source, frequency) in spots:
                raise BenchError(f"{source} spot at {frequency:g} Hz printed twice")
            spots[(source, frequency)] = nodes
        else:
            raise BenchError(f"unreadable line: ac: {line}")
    if len(idd) != 1:
        raise BenchError(f"the run printed {len(idd)} supply currents, not one")
    if len(curve) < 3:
        raise BenchError("the run printed no sensor curve")
    frequencies = [frequency for frequency, _ in curve]
    if frequencies != sorted(frequencies) or len(set(frequencies)) != len(frequencies):
        raise BenchError("the sensor curve's frequencies do not rise")
    for source in ("sensor", "supply"):
        for frequency in SPOT_HZ:
            if (source, frequency) not in spots:
                raise BenchError(f"the run printed no {source} spot at {frequency:g} Hz")
    return {"op": op[0], "idd_a": idd[0], "curve": curve, "spots": spots}


def gain_at(curve, frequency):
    """The curve's gain in dB at a frequency, interpolated in log frequency."""
    for (f0, g0), (f1, g1) in zip(curve, curve[1:]):
        if f0 <= frequency <= f1:
            return g0 + (g1 - g0) * math.log(frequency / f0) / math.log(f1 / f0)
    raise BenchError(f"the sensor curve does not reach {frequency:g} Hz")


def corners_3db(curve, reference_db):
    """The frequencies below and above the gain reading where the curve is 3 dB under it."""
    target = reference_db - 3.0
    low = high = None
    for (f0, g0), (f1, g1) in zip(curve, curve[1:]):
        if (g0 - target) * (g1 - target) > 0 or g0 == g1:
            continue
        crossing = f0 * (f1 / f0) ** ((target - g0) / (g1 - g0))
        if f1 <= GAIN_HZ and g1 > g0:
            low = crossing  # the last rising crossing below the reading
        elif f0 >= GAIN_HZ and g1 < g0 and high is None:
            high = crossing  # the first falling crossing above it
    if low is None or high is None:
        side = "low" if low is None else "high"
        raise BenchError(f"the sensor curve never falls 3 dB under {reference_db:.2f} dB on the {side} side")
    return low, high


def differential(nodes, source):
    """Output over input of one spot: differential over the sensor, or differential over vdd."""
    output = nodes["outp"] - nodes["outn"]
    drive = nodes["sensp"] - nodes["sensn"] if source == "sensor" else nodes["vdd"]
    if drive == 0:
        raise BenchError(f"the {source} drive is zero at the spot")
    return output / drive


def figures(run):
    curve, spots, op = run["curve"], run["spots"], run["op"]
    gain_db = gain_at(curve, GAIN_HZ)
    f_low, f_high = corners_3db(curve, gain_db)
    sensor = abs(differential(spots[("sensor", PSRR_HZ)], "sensor"))
    supply = max(abs(differential(spots[("supply", PSRR_HZ)], "supply")), SUPPLY_FLOOR)
    return {"gain_db": gain_db, "f_high_hz": f_high, "f_low_hz": f_low,
            "psrr_db": 20 * math.log10(sensor / supply), "idd_ua": 1e6 * run["idd_a"],
            "vocm_err_mv": 1e3 * abs((op["outp"] + op["outn"]) / 2 - op["vcm"])}


def report(text):
    run = read(text)
    values = figures(run)
    op = run["op"]
    spot = differential(run["spots"][("sensor", GAIN_HZ)], "sensor")
    lines = [f"op: outputs {op['outp']:.4f} V and {op['outn']:.4f} V, inputs {op['inp']:.4f} V and "
             f"{op['inn']:.4f} V, vcm {op['vcm']:.4f} V",
             f"gain at {GAIN_HZ:g} Hz from the spot voltages: {20 * math.log10(abs(spot)):.3f} dB, "
             f"phase {math.degrees(cmath.phase(spot)):.1f} deg"]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    return lines


def read_log(path):
    return report(common.read_log(path))
