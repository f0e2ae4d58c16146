import cmath
import math
import re
from dataclasses import dataclass

from . import common
from .common import CORE_PORTS, GMIN_S, IBIAS_A, NUMBER, TEMPLATES, BenchError
from ..model import chargeamp as hand

CELL = "chargeamp_core"
SWEEP = ("dec", 20, 1.0, 1e8)
# The open-loop gain is read as the outputs over the inputs, because R_F's pole near 69 Hz at ss moves beta
# far off the capacitors' value at 10 Hz and T/beta with it. At 1 Hz mismatch turns the ss samples by up to
# 24 deg, so the reading stays at 10 Hz, where the dominant pole (near 100 Hz with a large C_M) already lags
# by up to 6 deg. The gain is therefore taken back to DC through that one pole, |A| / cos(phase).
READ_HZ = 10.0
# Beyond this lag the single pole no longer stands for the response at the reading frequency
FLAT_DEG = 15.0
# T at the sweep's first point may lag by up to 180 deg; more than this lead means positive sense
LEAD_DEG = 45.0
# The echo prints six digits, so |T| can read as exactly zero far above the crossover. Such points
# are floored at 1e-12 for the logarithm.
FLOOR = 1e-12


@dataclass(frozen=True)
class Break:
    name: str
    drivers: tuple  # driving side, where the current is injected
    loads: tuple    # loading side, across the series voltage source
    inputs: tuple = ()  # amplifier inputs, read in the voltage run for the open-loop gain

    @property
    def differential(self):
        return len(self.drivers) == 2

    @property
    def share(self):
        # each half of a differential probe carries half of one unit, in antiphase
        return 0.5 if self.differential else 1.0

    def sides(self):
        if not self.differential:
            return [(self.name, self.drivers[0], self.loads[0], 0)]
        return [(f"{self.name}p", self.drivers[0], self.loads[0], 0),
                (f"{self.name}n", self.drivers[1], self.loads[1], 180)]


DIFFERENTIAL = Break("dm", ("outp", "outn"), ("fbp", "fbn"), ("inp", "inn"))
CMFB1 = Break("cm1", ("cm1o",), ("cm1g",))
CMFB2 = Break("cm2", ("cm2o",), ("cm2g",))
BREAKS = (DIFFERENTIAL, CMFB1, CMFB2)
# the reset run probes the differential break again, with rst high
RUNS = {"dm": DIFFERENTIAL, "cm1": CMFB1, "cm2": CMFB2, "reset": DIFFERENTIAL}

VOLTAGE = re.compile(rf"^loop: (\w+) voltage f=({NUMBER}) va=(\S*) (\S*) vb=(\S*) (\S*)(?: vi=(\S*) (\S*))?\s*$")
CURRENT = re.compile(rf"^loop: (\w+) current f=({NUMBER}) ib=(\S*) (\S*) ic=(\S*) (\S*)\s*$")
SWEEP_LINE = re.compile(r"^loop: sweep points=(\d+) runs=([\w ]+?)\s*$")
BETA_LINE = re.compile(r"^loop: beta c_f=(\S*) c_pzt=(\S*)\s*$")


# PROBES
def sources(probe):
    """The series voltage source and the shunt current source of each side of a break, AC off."""
    lines = []
    for label, driver, load_side, phase in probe.sides():
        lines += [f"vinj{label} {load_side} {driver} dc 0 ac 0 {phase}",
                  f"iinj{label} 0 {driver} dc 0 ac 0 {phase}"]
    return lines


def _echo(run, kind, values):
    reads = []
    for name, expression in values:
        reads += [f"let {name}_re = real({expression}[k])", f"let {name}_im = imag({expression}[k])"]
    fields = " ".join(f"{name}=$&{name}_re $&{name}_im" for name, _ in values)
    return ["let k = 0", "while k < length(frequency)", "let fk = real(frequency[k])", *reads,
            f'echo "loop: {run} {kind} f=$&fk {fields}"', "let k = k + 1", "end"]


def _difference(template, probe, nodes):
    if probe.differential:
        return f"({template.format(nodes[0])} - {template.format(nodes[1])})"
    return template.format(nodes[0])


def control(probe, run=None, sweep=SWEEP):
    """Control lines of Tian's two injections at one break, each printing its raw vectors per point.

    The voltage run prints the driving and loading sides (va, vb) and the amplifier inputs (vi) where
    the break has them, the current run the current that enters the loading side (ib). One unit is
    injected in each run, split in antiphase across a differential break.
    """
    run = run or probe.name
    analysis = f"ac {sweep[0]} {sweep[1]} {sweep[2]:g} {sweep[3]:g}"
    labels = [side[0] for side in probe.sides()]
    lines = [*(f"alter vinj{label} acmag={probe.share:g}" for label in labels), analysis]
    values = [("va", _difference("v({})", probe, probe.drivers)), ("vb", _difference("v({})", probe, probe.loads))]
    if probe.inputs:
        values.append(("vi", _difference("v({})", probe, probe.inputs)))
    lines += _echo(run, "voltage", values)
    lines += [*(f"alter vinj{label} acmag=0" for label in labels),
              *(f"alter iinj{label} acmag={probe.share:g}" for label in labels), analysis]
    # ngspice's branch current runs from the loading side through the source to the driving side. Where
    # the loop gain is large ib is close to 1, so the driving side's share 1 - ib is taken in ngspice's
    # double precision and not from the six digits that echo prints.
    current = "-" + _difference("i(vinj{})", probe, labels)
    lines += _echo(run, "current", [("ib", current), ("ic", f"(1 - {current})")])
    lines += [f"alter iinj{label} acmag=0" for label in labels]
    return lines


# DECK
def deck(design, source, netlist, include=None):
    ports = common.pins(design, netlist, CELL, known=CORE_PORTS)
    nets = common.level_nets(design, CELL, feedback=True)
    c_f = common.feedback_capacitance(design, CELL)
    return TEMPLATES.get_template("loop.sp.j2").render(
        cell=CELL, source=source, netlist=include or netlist, pins=ports, ibias=f"{IBIAS_A:g}",
        c_pzt=f"{hand.C_PZT:g}", c_load=f"{hand.C_LOAD:g}",
        c_f={corner: f"{value:.5e}" for corner, value in c_f.items()},
        seeds=common.seeds(design, nets), fixed=common.released(design, CELL), gmin=f"{GMIN_S:g}",
        sources={probe.name: sources(probe) for probe in BREAKS},
        probes={run: control(probe, run) for run, probe in RUNS.items()},
        runs=" ".join(RUNS), points=points(SWEEP))


def points(sweep):
    _, per_decade, start, stop = sweep
    return int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1


def write(design_path, out, netlist):
    return common.write(deck, design_path, out, netlist)


# LOOP GAIN
def tian(va, vb, ib, ic):
    """Loop gain from the voltage run's driving and loading sides and the current run's currents into
    the loading side (ib) and the driving side (ic = 1 - ib), one unit injected in each. T is positive
    at DC for negative feedback."""
    # Middlebrook's Tv = -va/vb and Ti = ic/ib, combined as (Tv Ti - 1)/(Tv + Ti + 2)
    denominator = vb * (1 + ib) - ib * va
    if denominator == 0:
        raise BenchError("the probe's readings give no loop gain (zero denominator)")
    return -(va * ic + ib * vb) / denominator


def unwrap(phases_deg):
    found = [phases_deg[0]]
    for phase in phases_deg[1:]:
        step = phase - found[-1]
        found.append(phase - 360.0 * round(step / 360.0))
    return found


@dataclass(frozen=True)
class Margin:
    pm_deg: float
    f_c_hz: float
    crossings: tuple  # (frequency, going down, margin) of each crossing of |T| = 1


def margin(frequencies, gains, name, sense=True):
    """Phase margin at the last crossing of |T| = 1 going down, with every crossing listed. The phase at a
    crossing is taken in [-360, 0) deg, so a loop whose phase has wrapped below it reads the same margin."""
    if not all(cmath.isfinite(gain) for gain in gains):
        raise BenchError(f"loop {name}: T is not finite somewhere in the sweep")
    phases = unwrap([math.degrees(cmath.phase(gain)) for gain in gains])
    if sense and phases[0] > LEAD_DEG:
        raise BenchError(f"loop {name}: T is at {phases[0]:.1f} deg at {frequencies[0]:g} Hz, "
                         "so the loop has positive sense there")
    levels = [20 * math.log10(max(abs(gain), FLOOR)) for gain in gains]
    crossings = []
    for k in range(len(levels) - 1):
        above, next_above = levels[k] >= 0, levels[k + 1] >= 0
        if above == next_above:
            continue
        share = levels[k] / (levels[k] - levels[k + 1])
        low, high = math.log10(frequencies[k]), math.log10(frequencies[k + 1])
        phase = phases[k] + share * (phases[k + 1] - phases[k])
        crossings.append((10 ** (low + share * (high - low)), above, 180.0 + (phase % 360.0 - 360.0)))
    if levels[-1] >= 0:
        raise BenchError(f"loop {name}: |T| is still {abs(gains[-1]):.3g} at {frequencies[-1]:g} Hz, "
                         "so the crossover lies above the sweep")
    down = [crossing for crossing in crossings if crossing[1]]
    if not down:
        raise BenchError(f"loop {name}: |T| stays under 1 from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz, "
                         "so there is no crossover")
    return Margin(down[-1][2], down[-1][0], tuple(crossings))


def open_loop(frequencies, gains, va, vb, vi, c_f, c_pzt):
    """The open-loop gain in dB at READ_HZ, the differential outputs over the differential inputs of the
    voltage run, or None with the reason where that ratio is no longer flat; also a detail line beside
    T/beta with beta from the capacitors."""
    found = [k for k, frequency in enumerate(frequencies) if math.isclose(frequency, READ_HZ, rel_tol=1e-4)]
    if not found:
        raise BenchError(f"the sweep has no point at the reading frequency {READ_HZ:g} Hz")
    k = found[0]
    if vi[k] is None:
        raise BenchError("the differential run printed no inputs (vi)")
    if vi[k] == 0:
        raise BenchError(f"the differential run's inputs (vi) read zero at {READ_HZ:g} Hz, so the gain is not finite")
    direct = va[k] / vi[k]
    if not cmath.isfinite(direct) or direct == 0:
        raise BenchError(f"the outputs over the inputs read {direct} at {READ_HZ:g} Hz")
    direct_db = 20 * math.log10(abs(direct))
    direct_deg = math.degrees(cmath.phase(direct))

    beta = c_f / (c_f + c_pzt)
    gain = gains[k]
    loop_db = 20 * math.log10(max(abs(gain), FLOOR))
    beta_off_db = 20 * math.log10(abs(vi[k] / vb[k]) / beta) if vb[k] else math.inf
    detail = (f"loop dm at {READ_HZ:g} Hz: outputs over inputs {direct_db:.2f} dB at {direct_deg:.2f} deg; "
              f"T/beta {loop_db - 20 * math.log10(beta):.2f} dB, |T| {loop_db:.2f} dB at "
              f"{math.degrees(cmath.phase(gain)):.2f} deg, beta {beta:.5g} from C_F {c_f * 1e15:.3f} fF and "
              f"C_PZT {c_pzt * 1e12:g} pF, {beta_off_db:+.3f} dB off from the inputs")
    if abs(direct_deg) > FLAT_DEG:
        return None, detail, (f"dc_gain_db is not printed: the outputs over the inputs are at {direct_deg:.1f} deg "
                              f"at {READ_HZ:g} Hz, beyond {FLAT_DEG:g} deg, so the gain is no longer flat there")
    return direct_db - 20 * math.log10(math.cos(math.radians(direct_deg))), detail, None


# READING A RUN
def vectors(text, runs):
    """Each run's raw probe vectors, (frequencies, va, vb, vi, ib, ic), with vi None where not printed."""
    found = {run: {"voltage": [], "current": []} for run in runs}
    for line in (line.strip() for line in text.splitlines()):
        if match := VOLTAGE.match(line):
            run = _run(match.group(1), found, line)
            fields = [value for value in match.groups()[1:] if value is not None]
            values = [common.number(value, f"{run} voltage run's {what}")
                      for value, what in zip(fields, ("frequency", "va", "va", "vb", "vb", "vi", "vi"))]
            inputs = complex(values[5], values[6]) if len(values) == 7 else None
            found[run]["voltage"].append((values[0], complex(values[1], values[2]), complex(values[3], values[4]),
                                          inputs))
        elif match := CURRENT.match(line):
            run = _run(match.group(1), found, line)
            values = [common.number(value, f"{run} current run's {what}")
                      for value, what in zip(match.groups()[1:], ("frequency", "ib", "ib", "ic", "ic"))]
            found[run]["current"].append((values[0], complex(values[1], values[2]), complex(values[3], values[4])))

    result = {}
    for run, both in found.items():
        voltage, current = both["voltage"], both["current"]
        if not voltage or len(voltage) != len(current):
            raise BenchError(f"the {run} runs printed {len(voltage)} and {len(current)} points")
        frequencies = [point[0] for point in voltage]
        if any(not math.isclose(point[0], frequency, rel_tol=1e-4) for point, frequency in zip(current, frequencies)):
            raise BenchError(f"the {run} runs swept different frequencies")
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise BenchError(f"the {run} run's frequencies do not rise")
        result[run] = (frequencies, *([point[index] for point in voltage] for index in (1, 2, 3)),
                       [point[1] for point in current], [point[2] for point in current])
    return result


def _run(run, found, line):
    if run not in found:
        raise BenchError(f"line of an unknown run: {line}")
    return run


def read(text):
    """The probe vectors of every run, checked for completeness, with C_F and C_PZT as the deck chose them."""
    common.nodes_found(text)
    common.no_fallback(text)
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("loop:")]
    headers = [SWEEP_LINE.match(line) for line in lines if line.startswith("loop: sweep")]
    if len(headers) != 1 or headers[0] is None:
        raise BenchError("the run printed no single 'loop: sweep points=N runs=...' line")
    count, runs = int(headers[0].group(1)), headers[0].group(2).split()
    if runs != list(RUNS):
        raise BenchError(f"the run announced runs {' '.join(runs)}, not {' '.join(RUNS)}")
    unreadable = [line for line in lines if not any(pattern.match(line) for pattern in
                                                    (SWEEP_LINE, BETA_LINE, VOLTAGE, CURRENT))]
    if unreadable:
        raise BenchError(f"unreadable line: {unreadable[0]}")
    beta = [BETA_LINE.match(line) for line in lines if BETA_LINE.match(line)]
    if len(beta) != 1:
        raise BenchError(f"the run printed {len(beta)} 'loop: beta' lines, not one")
    c_f, c_pzt = (common.number(beta[0].group(index), name) for index, name in ((1, "C_F"), (2, "C_PZT")))
    if c_f <= 0 or c_pzt <= 0:
        raise BenchError(f"C_F {c_f:g} F and C_PZT {c_pzt:g} F must both be positive")

    found = vectors("\n".join(lines), runs)
    for run, (frequencies, *_) in found.items():
        if len(frequencies) != count:
            raise BenchError(f"the {run} runs printed {len(frequencies)} points, not {count}")
    return found, c_f, c_pzt


def report(text):
    """The figures of a run: each loop's margin and crossover, the open-loop gain and the margin in reset."""
    ops = common.working_op(text)
    if len(ops) != 2:
        raise BenchError(f"the run printed {len(ops)} 'op:' lines, not two (rst low, rst high)")
    vectors, c_f, c_pzt = read(text)

    margins, gains = {}, {}
    for run, (frequencies, va, vb, _, ib, ic) in vectors.items():
        gains[run] = [tian(*values) for values in zip(va, vb, ib, ic)]
        # In reset, beta's pole near R_rst C_PZT and the mismatch samples' common-mode coupling give T up to
        # 150 deg of lead below 10 Hz while |T| is in the thousands, so the sense is not judged there.
        margins[run] = margin(frequencies, gains[run], run, sense=run != "reset")
    frequencies, va, vb, vi, *_ = vectors["dm"]
    dc_gain_db, detail, refusal = open_loop(frequencies, gains["dm"], va, vb, vi, c_f, c_pzt)

    lines = [f"op with rst low: outputs {ops[0]['outp']:.4f} V and {ops[0]['outn']:.4f} V, vcm {ops[0]['vcm']:.4f} V",
             f"op with rst high: outputs {ops[1]['outp']:.4f} V and {ops[1]['outn']:.4f} V, "
             f"inputs {ops[1]['inp']:.4f} V and {ops[1]['inn']:.4f} V"]
    for run in RUNS:
        found = margins[run]
        lines.append(f"loop {run}: crossover {found.f_c_hz:.4g} Hz, margin {found.pm_deg:.2f} deg")
        if len(found.crossings) > 1:
            listed = ", ".join(f"{frequency:.4g} Hz {'down' if down else 'up'} ({pm:.1f} deg)"
                               for frequency, down, pm in found.crossings)
            lines.append(f"loop {run}: |T| crosses 1 {len(found.crossings)} times ({listed}); "
                         "the margin is read at the last crossing going down")
    lines.append(detail)
    if refusal:
        lines.append(refusal)
    lines += [f"pm_dm_deg = {margins['dm'].pm_deg:.2f}",
              f"f_c_dm_hz = {margins['dm'].f_c_hz:.4g}"]
    if dc_gain_db is not None:
        lines.append(f"dc_gain_db = {dc_gain_db:.2f}")
    lines += [f"pm_cm1_deg = {margins['cm1'].pm_deg:.2f}",
              f"pm_cm2_deg = {margins['cm2'].pm_deg:.2f}",
              f"pm_cm_deg = {margins['cm1'].pm_deg:.2f}",
              f"pm_cm_deg = {margins['cm2'].pm_deg:.2f}",
              f"f_c_cm1_hz = {margins['cm1'].f_c_hz:.4g}",
              f"f_c_cm2_hz = {margins['cm2'].f_c_hz:.4g}",
              f"pm_reset_deg = {margins['reset'].pm_deg:.2f}"]
    return lines


def read_log(path):
    return report(common.read_log(path))
