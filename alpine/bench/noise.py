import math
import re

from . import common
from .common import BenchError, number
from .. import design as designs
from ..model.chargeamp import C_PZT, CORNERS

BAND_HZ = (100.0, 50e3)
POINTS = 50  # a decade
BOLTZMANN = 1.380649e-23
# long-channel channel noise; the kit's holistic model gives the pair about 1.5 times this
GAMMA = 2 / 3
TOTAL_PCT = 2.0  # own integral against ngspice's totals
IN_BAND_HZ = 1e3

TRANSFER = re.compile(r"^transfer f=(\S*) v_per_c=(\S*)$")
DENSITY = re.compile(r"^density f=(\S*) onoise=(\S*) inoise=(\S*)$")
TOTAL = re.compile(r"^total onoise=(\S*) inoise=(\S*)$")
BIAS = re.compile(r"^bias ibias_a=(\S*)$")
PAIR = re.compile(r"^pair fingers=(\d+) gm=(\S*) cgg=(\S*)$")
SENSOR = re.compile(r"^sensor c_pzt=(\S*)$")


def sweep_stop():
    """A stop just past the first point of the sweep's grid at or above the band's top."""
    start, stop = BAND_HZ
    steps = math.ceil(POINTS * math.log10(stop / start) - 1e-9)
    return start * 10 ** (steps / POINTS) * 1.001


# DECK
def input_pair(design):
    """Finger 1 of the input device whose gate is inp, and its finger count."""
    found = [finger for finger in designs.fingers(design, prefix="xdut")
             if finger["role"] == "input pair" and finger["nets"]["g"] == "inp"]
    if not found or len({finger["device"] for finger in found}) != 1:
        raise BenchError(f"{design['top']} has no single input-pair device with its gate at inp")
    first = next(finger for finger in found if finger["finger"] == 1)
    return {"vector": f"@{first['spice_device']}", "fingers": len(found)}


def deck(design, source, netlist, include=None):
    return common.TEMPLATES.get_template("noise.sp.j2").render(
        top=design["top"], source=source, netlist=include or netlist, pins=common.pins(design, netlist),
        seeds=common.seeds(design, common.top_nets(design)), fixed=common.released(design),
        gmin=f"{common.GMIN_S:g}", c_pzt=f"{C_PZT:g}", pair=input_pair(design), points=POINTS,
        band=[f"{value:g}" for value in BAND_HZ], sweep_stop=f"{sweep_stop():.6g}")


def write(design_path, out, netlist):
    return common.write(deck, design_path, out, netlist)


# INTEGRATION
def integral(frequencies, density, start, stop):
    """Integral of a power density over [start, stop], a power law on each segment of the grid."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise BenchError("the density has fewer than two points")
    if any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])):
        raise BenchError("the density's frequencies do not rise")
    if any(value <= 0 for value in density):
        raise BenchError("the density has a point that is not positive")
    if start < frequencies[0] * (1 - 1e-9) or stop > frequencies[-1] * (1 + 1e-9) or stop <= start:
        raise BenchError(f"the sweep {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz does not cover "
                         f"{start:g} Hz to {stop:g} Hz")
    total = 0.0
    for (f0, s0), (f1, s1) in zip(zip(frequencies, density), zip(frequencies[1:], density[1:])):
        low, high = max(f0, start), min(f1, stop)
        if high <= low:
            continue
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(high / low)
        else:
            total += s0 * f0 / (exponent + 1) * ((high / f0) ** (exponent + 1) - (low / f0) ** (exponent + 1))
    return total


# READING A RUN
def read(text):
    common.nodes_found(text)
    common.no_fallback(text)
    op = common.working_op(text)
    lines = common.lines_of(text, "noise:")
    if "end" not in lines:
        raise BenchError("the run printed no 'noise: end' line")
    run = {"transfer": [], "density": []}
    singles = {}
    for line in lines:
        if line == "end":
            continue
        if match := TRANSFER.match(line):
            run["transfer"].append(tuple(number(value, f"transfer {name}")
                                         for value, name in zip(match.groups(), ("frequency", "value"))))
            continue
        if match := DENSITY.match(line):
            run["density"].append(tuple(number(value, f"density {name}") for value, name
                                        in zip(match.groups(), ("frequency", "onoise", "inoise"))))
            continue
        for key, pattern, names in (("total", TOTAL, ("onoise", "inoise")), ("bias", BIAS, ("ibias_a",)),
                                    ("pair", PAIR, ("fingers", "gm", "cgg")), ("sensor", SENSOR, ("c_pzt",))):
            if match := pattern.match(line):
                if key in singles:
                    raise BenchError(f"the run printed its {key} line twice")
                singles[key] = {name: number(value, f"{key} {name}") for value, name in zip(match.groups(), names)}
                break
        else:
            raise BenchError(f"unreadable line: noise: {line}")
    for key in ("total", "bias", "pair", "sensor"):
        if key not in singles:
            raise BenchError(f"the run printed no {key} line")
    run.update(singles)
    for key in ("transfer", "density"):
        if len(run[key]) < 2:
            raise BenchError(f"the run printed {len(run[key])} {key} points")
        frequencies = [point[0] for point in run[key]]
        if any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])):
            raise BenchError(f"the {key} frequencies do not rise")
    for frequency, value in run["transfer"]:
        if value <= 0:
            raise BenchError(f"the transfer at {frequency:g} Hz is {value:g}")
    for frequency, onoise, inoise in run["density"]:
        if onoise <= 0 or inoise <= 0:
            raise BenchError(f"the noise density at {frequency:g} Hz is not positive")
    run["op"] = op[0]
    return run


def transfer_at(transfer, frequency):
    """The transfer at a frequency, interpolated in log-log, because ngspice spaces AC and noise points
    a little differently."""
    for (f0, h0), (f1, h1) in zip(transfer, transfer[1:]):
        if f0 * (1 - 1e-9) <= frequency <= f1 * (1 + 1e-9):
            return h0 * (h1 / h0) ** (math.log(frequency / f0) / math.log(f1 / f0))
    raise BenchError(f"the transfer does not reach {frequency:g} Hz")


def thermal_floor(run, corner):
    """Charge noise of the input pair's channel alone: C_total sqrt(2 4kT gamma / gm1 B)."""
    pair = run["pair"]
    gm = pair["fingers"] * pair["gm"]
    if gm <= 0:
        raise BenchError(f"the input pair's gm is {gm:g} S")
    in_band = transfer_at(run["transfer"], IN_BAND_HZ)
    c_total = run["sensor"]["c_pzt"] + 1 / in_band + pair["fingers"] * pair["cgg"]
    kelvin = CORNERS[corner].temp + 273.15
    return c_total * math.sqrt(2 * 4 * BOLTZMANN * kelvin * GAMMA / gm * (BAND_HZ[1] - BAND_HZ[0])), gm


def figures(run):
    frequencies = [point[0] for point in run["density"]]
    output = [point[1] ** 2 for point in run["density"]]
    charge = [(point[1] / transfer_at(run["transfer"], point[0])) ** 2 for point in run["density"]]
    charge_rms = math.sqrt(integral(frequencies, charge, *BAND_HZ))
    output_rms = math.sqrt(integral(frequencies, output, *BAND_HZ))

    # the same integrals over the whole sweep against ngspice's own
    sweep = frequencies[0], frequencies[-1]
    checks = {"output": (math.sqrt(integral(frequencies, output, *sweep)), run["total"]["onoise"]),
              "charge": (math.sqrt(integral(frequencies, charge, *sweep)),
                         run["sensor"]["c_pzt"] * run["total"]["inoise"])}
    for name, (own, theirs) in checks.items():
        if theirs <= 0 or abs(own / theirs - 1) > TOTAL_PCT / 100:
            raise BenchError(f"the {name} noise integrates to {own:.4g}, ngspice's total to {theirs:.4g}")
    return {"qn_rms_fc": 1e15 * charge_rms, "onoise_rms_uv": 1e6 * output_rms}, checks


def report(text):
    run = read(text)
    corner = common.corner_of(run["bias"]["ibias_a"])
    values, checks = figures(run)
    floor, gm = thermal_floor(run, corner)
    if 1e15 * floor > values["qn_rms_fc"]:
        raise BenchError(f"{values['qn_rms_fc']:.4g} fC is under the input pair's own channel noise, "
                         f"{1e15 * floor:.4g} fC")
    op = run["op"]
    own, theirs = checks["charge"]
    lines = [f"op: outputs {op['outp']:.4f} V and {op['outn']:.4f} V, inputs {op['inp']:.4f} V and "
             f"{op['inn']:.4f} V, vcm {op['vcm']:.4f} V, corner {corner} by ibias_scale",
             f"input pair: gm {1e6 * gm:.1f} uS, its channel noise alone {1e15 * floor:.3f} fC "
             f"(gamma {GAMMA:.2f})",
             f"over the sweep: {1e15 * own:.4f} fC, from ngspice's input-referred total {1e15 * theirs:.4f} fC"]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    return lines


def read_log(path):
    return report(common.read_log(path))
