import math
from dataclasses import dataclass, field

import numpy as np

from . import device as devices
from . import passives

# BENCH AND SENSOR
C_PZT = 100e-12
C_LOAD = 1e-12
IBIAS = 2e-6
CF_PLATE_UM = 4.85
GAIN_FREQUENCY = 1e3
SIGMAS = 3.0
VOCM_SIGMAS = 3.5  # the outputs' common-mode row


@dataclass(frozen=True)
class Point:
    process: str
    temp: int
    vdd: float
    ibias_scale: float

    @property
    def name(self):
        return f"{self.process} {self.temp} C {self.vdd:.2f} V"

    @property
    def ibias(self):
        return IBIAS * self.ibias_scale


# the specification's corners
CORNERS = {
    "tt": Point("tt", 27, 1.8, 1.0),
    "ss": Point("ss", 85, 1.71, 0.9),
    "ff": Point("ff", -40, 1.89, 1.1),
}
HEADROOM_TEMPS = (-40, 27, 85)
HEADROOM_VDD = (1.71, 1.89)
VCM_LEVELS = (0.80, 0.90, 1.00)  # and vdd/2, added per point


def headroom_points():
    return [Point(process, temp, vdd, CORNERS[process].ibias_scale)
            for process in ("tt", "ss", "ff") for temp in HEADROOM_TEMPS for vdd in HEADROOM_VDD]


def vcm_levels(point):
    return VCM_LEVELS + (round(point.vdd / 2, 4),)


class ModelError(RuntimeError):
    pass


# DEVICES
@dataclass
class Op:
    """One device at its operating point: whole-device small-signal values, magnitudes."""
    name: str
    model: str
    fingers: int
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    cgd: float
    vdsat: float
    vth: float
    saturated: bool = True
    off_grid: list = field(default_factory=list)

    @property
    def margin(self):
        return self.vds - self.vdsat

    @property
    def gm_id(self):
        return self.gm / self.id


class Circuit:
    """The amplifier's devices at one process corner and temperature."""

    def __init__(self, sizes, point, folder=None):
        self.sizes = sizes
        self.point = point
        self.folder = folder
        self._fingers = {}

    def finger(self, name):
        if name not in self._fingers:
            size = self.sizes.devices[name]
            length = min(size["length_um"], devices.tables.grid.DEVICES[size["model"]].lengths_um[-1])
            args = (size["model"], self.point.process, self.point.temp, length)
            if self.folder is not None:
                args += (str(self.folder),)
            self._fingers[name] = devices.finger(*args)
        return self._fingers[name]

    def scale(self, name):
        """Current of the drawn device over that of one table finger at the same bias (long devices scale as 1/L)."""
        size = self.sizes.devices[name]
        longest = devices.tables.grid.DEVICES[size["model"]].lengths_um[-1]
        return size["fingers"] * min(1.0, longest / size["length_um"])

    def op(self, name, vgs, vds, vsb, saturated=True):
        point = self.finger(name).at(vgs, vds, vsb, clamp=True)
        scale = self.scale(name)
        size = self.sizes.devices[name]
        return Op(name, size["model"], size["fingers"], vgs, vds, vsb,
                  point["id"] * scale, point["gm"] * scale, point["gds"] * scale, point["gmbs"] * scale,
                  point["cgg"] * size["fingers"], point["cgd"] * size["fingers"], point["vdsat"], point["vth"],
                  saturated, point["off_grid"])

    def current(self, name, vgs, vds, vsb=0.0):
        return self.finger(name).at(vgs, vds, vsb, clamp=True)["id"] * self.scale(name)

    def vgs_for(self, name, current, vds, vsb=0.0):
        return self.finger(name).vgs_for(current / self.scale(name), vds, vsb, clamp=True)["vgs"]

    def series(self, name):
        """Fingers in series of a device longer than the table's longest L, else 1."""
        size = self.sizes.devices[name]
        longest = devices.tables.grid.DEVICES[size["model"]].lengths_um[-1]
        return max(1, round(size["length_um"] / longest)) if size["length_um"] > longest + 1e-9 else 1

    def stack_diode(self, name, current, count):
        """|VGS| of a diode-connected stack of count equal fingers, bodies at the supply, solved finger
        by finger: the lower fingers in triode carry the current at their own VDS and VSB."""
        finger = self.finger(name)
        per_finger = current / self.sizes.devices[name]["fingers"]

        edge = finger.vds_axis[0]

        def current_at(vgs, vds, vsb):
            """Finger current and its slope in VDS; below the grid's least VDS from the square law in triode."""
            if vds >= edge:
                point = finger.at(vgs, vds, vsb, clamp=True)
                return point["id"], point["gds"]
            point = finger.at(vgs, edge, vsb, clamp=True)
            overdrive = max(vgs - point["vth"], 2 * edge)
            scale = point["id"] / (edge * (2 * overdrive - edge))
            return scale * vds * (2 * overdrive - vds), scale * (2 * overdrive - 2 * vds)

        def drain_of(vgs, vsb, guess):
            """VDS at which a finger in triode carries the stack's current, by guarded Newton steps."""
            low, high = 0.0, vgs
            vds = min(max(guess, 1e-4), vgs)
            for _ in range(30):
                current, slope = current_at(vgs, vds, vsb)
                if current > per_finger:
                    high = vds
                else:
                    low = vds
                step = (per_finger - current) / max(slope, 1e-15)
                following = vds + step
                if not low < following < high:
                    following = 0.5 * (low + high)
                if abs(following - vds) < 2e-6:
                    return following
                vds = following
            return vds

        def top_current(vg):
            source, guess = 0.0, 0.05
            for _ in range(count - 1):
                if current_at(vg - source, vg - source, source)[0] < per_finger:
                    return -per_finger
                guess = drain_of(vg - source, source, guess)
                source += guess
            return finger.at(vg - source, vg - source, source, clamp=True)["id"] - per_finger

        # secant steps inside a bracket on the gate voltage
        low, high = 0.2, 1.8
        f_low, f_high = top_current(low), top_current(high)
        if f_high < 0:
            return high
        if f_low > 0:
            return low
        for _ in range(60):
            middle = high - f_high * (high - low) / (f_high - f_low)
            if not low < middle < high:
                middle = 0.5 * (low + high)
            f_middle = top_current(middle)
            if abs(f_middle) < 1e-5 * per_finger or high - low < 1e-5:
                return middle
            if f_middle > 0:
                high, f_high = middle, f_middle
                f_low *= 0.5
            else:
                low, f_low = middle, f_middle
                f_high *= 0.5
        return middle

    def diode(self, name, current, guess=0.7, passes=4):
        count = self.series(name)
        if count > 1:
            return self.stack_diode(name, current, count)
        vgs = guess
        for _ in range(passes):
            vgs = self.vgs_for(name, current, max(vgs, 0.05))
        return vgs


@dataclass
class Sizes:
    """Device sizes by name (model, fingers, length_um, finger_width_um) and the passives."""
    devices: dict
    cm_f: float  # compensation capacitor, each side
    cf_plate_um: float = CF_PLATE_UM
    cm_plate_um: float = 0.0
    reset_stack: int = 1
    su_plate_um: float = 0.0  # CS, the start-up ramp's capacitor on su
    feedback_parasitic: dict = field(default_factory=dict)  # F from each output to the opposite input, by "process temp"
    output_load: dict = field(default_factory=dict)  # load terms of the feedback network at each output, by "process temp"
    wiring: dict = field(default_factory=dict)  # wiring allowance to ground by net, F
    junctions: object = None  # junction capacitance of one finger, from runs of the emitted geometry

    def parasitic(self, point):
        key = f"{point.process} {point.temp}"
        if key not in self.feedback_parasitic:
            raise ModelError(f"no feedback parasitic capacitance at {key} C")
        return self.feedback_parasitic[key]

    def load(self, point, mode):
        """Capacitance from one output to AC ground that R_F, the reset stack and its replica add."""
        key = f"{point.process} {point.temp}"
        if key not in self.output_load:
            raise ModelError(f"no output load of the feedback network at {key} C")
        terms = self.output_load[key][mode]
        return terms["fixed"] + self.reset_stack * terms["stack"] + self.fingers("MRRP") * terms["replica"]

    def wire(self, *nets):
        """Wiring allowance of the largest of these nets; every net the model carries must have one."""
        missing = [net for net in nets if net not in self.wiring]
        if missing:
            raise ModelError(f"no wiring allowance for net {missing[0]}")
        return max(self.wiring[net] for net in nets)

    def junction(self, name, point, reverse_v):
        """Drain or source junction of every finger of a device at a reverse bias, in F."""
        if self.junctions is None:
            raise ModelError("no junction capacitance data")
        size = self.devices[name]
        per_finger = self.junctions.capacitance(size["model"], point.process, point.temp, reverse_v)
        return per_finger * size["fingers"]

    def fingers(self, name):
        return self.devices[name]["fingers"]


# OPERATING POINT
LEAST_SHARE = 0.02  # of a CMFB pair's tail current, below which the pair counts as out of range


def cmfb_split(tail, diode, name, faults):
    """Sense-side and reference-side current of one of a CMFB amplifier's two pairs: the diode on the
    reference side carries the reference devices of both pairs. A pair driven past its range is
    held at its edge and named in faults."""
    reference = diode / 2
    sense = tail - reference
    if sense <= LEAST_SHARE * tail:
        faults.append(name)
        sense = LEAST_SHARE * tail
        reference = tail - sense
    return sense, reference


def operating_point(sizes, point, vcm, reset=False, folder=None, iterations=80, tolerance=1e-5, damping=0.5,
                    cmfb2_offset=0.0):
    """Node voltages and device operating points of the symmetric amplifier in closed loop.

    In normal operation the inputs sit at the outputs' common mode, because R_F is their only DC
    path. In reset the inputs are held at 0 V, the start-up pair's gates sit at vcm, and the replica
    of the reset path draws its current from each output. cmfb2_offset is CMFB2's input-referred
    offset in volts, which the sense devices carry as a threshold shift, so the outputs settle about
    that far from vcm."""
    circuit = Circuit(sizes, point, folder)
    vdd = point.vdd
    nodes = {}

    # BIAS CHAIN
    vbn = circuit.diode("MB1", point.ibias, 0.6)
    vbp = vdd - 0.8
    for _ in range(4):
        i_b2 = circuit.current("MB2", vbn, vbp)
        vbp = vdd - circuit.diode("MB3", i_b2, vdd - vbp)
    # the cascode bias diodes are long stacks, and their sinks' currents barely move with VDS
    vbpc = vdd - 1.0
    for _ in range(2):
        i_b4 = circuit.current("MB4", vbn, vbpc)
        vbpc = vdd - circuit.diode("MB5", i_b4, vdd - vbpc)
    vbnc = 0.8
    for _ in range(2):
        i_b6 = circuit.current("MB6", vdd - vbp, vdd - vbnc)
        vbnc = circuit.diode("MB7", i_b6, vbnc)
    vref1 = 0.65
    for _ in range(4):
        i_r2 = circuit.current("MR2", vdd - vbp, vdd - vref1)
        vref1 = circuit.diode("MR1", i_r2, vref1)

    # reset path replica current, drawn from each output in reset
    i_replica = circuit.current("MRS", vbn, 0.3) / 2 if reset else 0.0

    # FIRST STAGE, SECOND STAGE AND BOTH CMFB LOOPS
    pair = "M1S" if reset else "M1"
    o1, out, tail, fp, sp, t1, c1x, t2, c2x = vref1, vcm, 0.25, vdd - 0.3, 0.3, vref1 + 0.5, 0.6, 0.3, vdd - 0.7
    cm1g, cm2g = 0.6, vdd - 0.9
    faults = []
    for iteration in range(iterations):
        before = np.array([o1, out, tail, fp, sp, t1, c1x, t2, c2x, cm1g, cm2g])
        i0 = circuit.current("M0", vbn, max(tail, 0.05))
        # R_F holds the inputs at the outputs' common mode; in reset the start-up pair's gates sit at vcm
        gate = vcm if reset else out
        tail = gate - circuit.vgs_for(pair, i0 / 2, max(fp - tail, 0.05), max(tail, 0.0))
        # M9 and M10 share cm1g, so each side's sink takes half of what both folding sources leave
        i3 = circuit.current("M3", vdd - vbp, max(vdd - fp, 0.05))
        i4 = circuit.current("M4", vdd - vbp, max(vdd - fp, 0.05))
        i9 = (i3 + i4 - i0) / 2
        if i9 <= 0 or min(i3, i4) <= i9:
            raise ModelError(f"{point.name}: the pair takes {i0 * 1e6:.2f} uA of the folding sources' "
                             f"{i3 * 1e6:.2f} uA and {i4 * 1e6:.2f} uA, which leaves no current in a folding source's output branch")
        fp = vbpc + circuit.vgs_for("M5", i9, max(fp - o1, 0.05), max(vdd - fp, 0.0))
        sp = vbnc - circuit.vgs_for("M7", i9, max(o1 - sp, 0.05), max(sp, 0.0))
        cm1g = circuit.vgs_for("M9", i9, max(sp, 0.05))

        # CMFB1: the diode at cm1g sets the split of each sense pair
        i_c7 = circuit.current("MC7", cm1g, cm1g)
        i_t1 = circuit.current("MC5", vdd - vbp, max(vdd - t1, 0.05))
        sense_side, reference_side = cmfb_split(i_t1, i_c7, "CMFB1", faults)
        vsg_sense = circuit.vgs_for("MC1", sense_side, max(t1 - c1x, 0.05))
        vsg_reference = circuit.vgs_for("MC2", reference_side, max(t1 - cm1g, 0.05))
        t1 = vref1 + vsg_reference
        o1 = t1 - vsg_sense
        c1x = circuit.diode("MC8", 2 * sense_side, c1x, passes=2)

        # second stage and CMFB2
        i11 = circuit.current("M11", o1, max(out, 0.05))
        cm2g = vdd - circuit.vgs_for("M13", i11 + i_replica, max(vdd - out, 0.05))
        i_d7 = circuit.current("MD7", vdd - cm2g, vdd - cm2g)
        i_t2 = circuit.current("MD5", vbn, max(t2, 0.05))
        sense_side2, reference_side2 = cmfb_split(i_t2, i_d7, "CMFB2", faults)
        t2 = vcm - circuit.vgs_for("MD2", reference_side2, max(cm2g - t2, 0.05), max(t2, 0.0))
        out = t2 + circuit.vgs_for("MD1", sense_side2, max(c2x - t2, 0.05), max(t2, 0.0)) + cmfb2_offset
        c2x = vdd - circuit.diode("MD8", 2 * sense_side2, vdd - c2x, passes=2)

        after = np.array([o1, out, tail, fp, sp, t1, c1x, t2, c2x, cm1g, cm2g])
        change = np.max(np.abs(after - before))
        if iteration > 3:
            o1, out, tail, fp, sp, t1, c1x, t2, c2x, cm1g, cm2g = before + damping * (after - before)
        if change < tolerance:
            break
    else:
        raise ModelError(f"{point.name}, vcm {vcm:.3f} V: operating point did not settle in {iterations} passes")

    faults = sorted(set(faults))
    # the split of the pair that the folding sources leave, and the input difference it needs
    shares = (i3 - i9, i4 - i9)
    pair_offset = 0.0
    if not reset and abs(shares[0] - shares[1]) > 1e-12:
        pair_offset = (circuit.vgs_for("M1", shares[0], max(fp - tail, 0.05), max(tail, 0.0))
                       - circuit.vgs_for("M2", shares[1], max(fp - tail, 0.05), max(tail, 0.0)))
    nodes = dict(pair_offset=pair_offset, vdd=vdd, vcm=vcm, vbn=vbn, vbp=vbp, vbpc=vbpc, vbnc=vbnc, vref1=vref1, tail=tail, fp=fp,
                 o1=o1, sp=sp, cm1g=cm1g, t1=t1, c1x=c1x, out=out, cm2g=cm2g, t2=t2, c2x=c2x)

    # EVERY SATURATED DEVICE AT ITS BIAS, magnitudes
    ops = {}

    def add(name, vgs, vds, vsb=0.0):
        # a diode-connected stack is in saturation by connection, and no one finger stands for it
        ops[name] = circuit.op(name, vgs, vds, vsb, saturated=circuit.series(name) == 1)

    add("MB1", vbn, vbn)
    add("MB2", vbn, vbp)
    add("MB3", vdd - vbp, vdd - vbp)
    add("MB4", vbn, vbpc)
    add("MB5", vdd - vbpc, vdd - vbpc)
    add("MB6", vdd - vbp, vdd - vbnc)
    add("MB7", vbnc, vbnc)
    add("MR2", vdd - vbp, vdd - vref1)
    add("MR1", vref1, vref1)
    add("M0", vbn, tail)
    add(pair, (vcm if reset else out) - tail, fp - tail, tail)
    add("M3", vdd - vbp, vdd - fp)
    add("M4", vdd - vbp, vdd - fp)
    add("M5", fp - vbpc, fp - o1, vdd - fp)
    add("M7", vbnc - sp, o1 - sp, sp)
    add("M9", cm1g, sp)
    add("M11", o1, out)
    add("M13", vdd - cm2g, vdd - out)
    add("MC5", vdd - vbp, vdd - t1)
    add("MC1", t1 - o1, t1 - c1x)
    add("MC2", t1 - vref1, t1 - cm1g)
    add("MC7", cm1g, cm1g)
    add("MC8", c1x, c1x)
    add("MD5", vbn, t2)
    add("MD1", out - cmfb2_offset - t2, c2x - t2, t2)
    add("MD2", vcm - t2, cm2g - t2, t2)
    add("MD7", vdd - cm2g, vdd - cm2g)
    add("MD8", vdd - c2x, vdd - c2x)

    # a lookup clamped at a grid edge has no table behind it, so it must not pass as a margin
    for name, op in ops.items():
        if op.off_grid:
            faults.append(f"{name} off the table grid ({', '.join(op.off_grid)})")

    currents = {
        "ibias": point.ibias, "tail": i0, "fold": i3, "fold_n": i4, "branch": i9, "second": i11,
        "cmfb1_tail": i_t1, "cmfb2_tail": i_t2, "bias_p": i_b2, "bias_pc": i_b4, "bias_nc": i_b6,
        "replica": i_r2, "reset_replica": i_replica,
    }
    # supply current: every branch that vdd feeds, with the bench's ibias source
    currents["idd"] = (point.ibias + i_b2 + i_b4 + i_b6 + i_r2 + i3 + i4 + 2 * i_t1
                       + 2 * (i11 + i_replica) + i_d7 + 2 * sense_side2)
    return OperatingPoint(point, vcm, reset, nodes, ops, currents, faults, circuit)


@dataclass
class OperatingPoint:
    point: Point
    vcm: float
    reset: bool
    nodes: dict
    ops: dict
    currents: dict
    faults: list
    circuit: Circuit

    def margins(self):
        """Each saturated device's |VDS| above its vdsat, in volts."""
        return {name: op.margin for name, op in self.ops.items() if op.saturated}

    def least_margin(self):
        return least(self.margins())


def least(margins):
    """The device with the least margin and that margin; ties go to the first name in order."""
    if not margins:
        raise ModelError("no device margins to judge")
    name = min(sorted(margins), key=lambda key: margins[key])
    value = margins[name]
    if not math.isfinite(value):
        raise ModelError(f"margin of {name} is not a number")
    return name, value


# SMALL-SIGNAL FIGURES
FREQUENCIES = np.logspace(-1, 12, 5201)


def crossover(frequencies, loop):
    """Crossover frequency of a loop gain that starts above 1, and its phase margin in degrees."""
    magnitude = np.abs(loop)
    if not magnitude[0] > 1:
        raise ModelError(f"loop gain {magnitude[0]:.3g} at {frequencies[0]:g} Hz is below 1")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ModelError("loop gain never falls below 1")
    index = int(below[0])
    phase = np.unwrap(np.angle(loop))
    # interpolate on log frequency between the two points that bracket |T| = 1
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    f_low, f_high = np.log10(frequencies[index - 1]), np.log10(frequencies[index])
    f_c = 10 ** (f_low + share * (f_high - f_low))
    phase_c = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return f_c, 180.0 + math.degrees(phase_c)


def three_db(frequencies, response, reference_frequency):
    """First frequency above the reference where |response| falls 3 dB below its value there."""
    magnitude = np.abs(response)
    reference = np.interp(math.log10(reference_frequency), np.log10(frequencies), magnitude)
    above = frequencies > reference_frequency
    falling = np.nonzero(above & (magnitude < reference / math.sqrt(2)))[0]
    if falling.size == 0:
        raise ModelError("the closed-loop gain does not fall 3 dB within the frequency grid")
    index = int(falling[0])
    target = reference / math.sqrt(2)
    share = (magnitude[index - 1] - target) / (magnitude[index - 1] - magnitude[index])
    return 10 ** (math.log10(frequencies[index - 1]) + share * math.log10(frequencies[index] / frequencies[index - 1]))


def two_pole(frequencies, gain, pole_a, pole_b, zero=None):
    """A two-pole loop gain with an optional right-half-plane zero, every frequency in Hz."""
    ratio = 1j * frequencies
    numerator = gain * (1 - ratio / zero) if zero else gain
    return numerator / ((1 + ratio / pole_a) * (1 + ratio / pole_b))


def sigma_vt(model_name, area_um2, coefficients):
    """Threshold mismatch of a device pair, in volts, from the fitted Pelgrom coefficient."""
    return coefficients[model_name]["a_vt_mv_um"] * 1e-3 / math.sqrt(area_um2)


def area_of(size):
    return size["finger_width_um"] * size["length_um"] * size["fingers"]


def node_capacitances(op, sizes):
    """Junction capacitance and wiring allowance of each internal node of the half circuit, with the
    overlaps that the tables' cgg and cgd leave out there, in F."""
    ops, nodes, point = op.ops, op.nodes, op.point
    vdd = nodes["vdd"]
    pair = "M1S" if op.reset else "M1"
    idle = "M1" if op.reset else "M1S"
    junction = sizes.junction
    fp, o1, sp, out, t1, t2 = (nodes[name] for name in ("fp", "o1", "sp", "out", "t1", "t2"))
    cm1g, cm2g = nodes["cm1g"], nodes["cm2g"]
    # the idle pair's fingers hang on the folding node with their gates held still
    idle_finger = op.circuit.finger(idle).at(0.0, max(fp - nodes["tail"], 0.05), max(nodes["tail"], 0.0), clamp=True)
    return {
        "fp": (junction(pair, point, fp) + junction(idle, point, fp) + junction("M3", point, vdd - fp)
               + junction("M5", point, vdd - fp) + idle_finger["cgd"] * sizes.fingers(idle) + sizes.wire("fp", "fn")),
        "sp": junction("M7", point, sp) + junction("M9", point, sp) + sizes.wire("sp", "sn"),
        "o1": junction("M5", point, vdd - o1) + junction("M7", point, o1) + sizes.wire("o1p", "o1n"),
        "out": junction("M11", point, out) + junction("M13", point, vdd - out) + sizes.wire("outp", "outn"),
        # both CMFB1 pairs' reference drains sit on the diode node, as do both CMFB2 pairs'
        "cm1g": (junction("MC7", point, cm1g) + 2 * junction("MC2", point, t1 - cm1g) + 2 * ops["MC2"].cgd
                 + sizes.wire("cm1o") + sizes.wire("cm1g")),
        "cm2g": (junction("MD7", point, vdd - cm2g) + 2 * junction("MD2", point, cm2g) + 2 * ops["MD2"].cgd
                 + sizes.wire("cm2o") + sizes.wire("cm2g")),
        # each sense pair's n-well sits on its tail, so the sources carry no junction bias
        "t1": (junction("MC5", point, vdd - t1) + junction("MC1", point, 0.0) + junction("MC2", point, 0.0)
               + ops["MC2"].cgg - ops["MC2"].cgd + sizes.wire("t1a", "t1b")),
        "t2": (junction("MD5", point, t2) + junction("MD1", point, t2) + junction("MD2", point, t2)
               + ops["MD2"].cgg - ops["MD2"].cgd + sizes.wire("t2a", "t2b")),
    }


def stage_values(op, sizes, process):
    """The half-circuit values that every figure below uses. C_F is the plate at the process's
    capacitor corner and the junctions and overlaps of R_F and the reset stack across it."""
    ops = op.ops
    pair = "M1S" if op.reset else "M1"
    m1, m3, m5, m7, m9, m11, m13 = (ops[name] for name in (pair, "M3", "M5", "M7", "M9", "M11", "M13"))
    nodes = node_capacitances(op, sizes)
    g2 = m11.gds + m13.gds
    a2 = m11.gm / g2
    c_f = passives.mim_of(process).capacitance(sizes.cf_plate_um, sizes.cf_plate_um) + sizes.parasitic(op.point)
    c_m = passives.mim_of(process).capacitance(sizes.cm_plate_um, sizes.cm_plate_um)
    c_in = m1.cgg
    c_total = C_PZT + c_in
    c1 = m5.cgd + m7.cgd + m11.cgg + m11.cgd * a2 + ops["MC1"].cgg + nodes["o1"]
    c_fold = m3.cgd + m1.cgd + (m5.cgg - m5.cgd) + nodes["fp"]
    # the cascode's gate-source capacitance stands in for cgs, which the tables do not hold apart
    c_sp = m7.cgg - m7.cgd + m9.cgd + nodes["sp"]
    c_out = C_LOAD + c_f * c_total / (c_f + c_total) + m11.cgd + m13.cgd + ops["MD1"].cgg + nodes["out"]
    c2 = c_out + sizes.load(op.point, "dm")
    c2_cm = c_out + sizes.load(op.point, "cm")
    values = dict(gm1=m1.gm, g2=g2, a2=a2, gm11=m11.gm, cgd11=m11.cgd, c_f=c_f, c_m=c_m, c_in=c_in,
                  c_total=c_total, c1=c1, c2=c2, c2_cm=c2_cm, c_fold=c_fold, c_sp=c_sp,
                  g_fold=m3.gds + m1.gds, gm5=m5.gm + m5.gmbs, gds5=m5.gds, gm7=m7.gm + m7.gmbs, gds7=m7.gds,
                  gds9=m9.gds, beta=c_f / (c_f + c_total), nodes=nodes)
    up, down = first_stage_impedances(values, np.zeros(1))
    values["r_up"], values["r_down"] = float(up[0].real), float(down[0].real)
    values["r1"] = 1 / (1 / values["r_up"] + 1 / values["r_down"])
    return values


def first_stage_impedances(values, frequencies):
    """Impedance into the PMOS cascode's drain, over the folding node, and into the NMOS cascode's
    drain, over the sink's drain node, each with its node's capacitance."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    fold = 1 / (values["g_fold"] + s * values["c_fold"])
    sink = 1 / (values["gds9"] + s * values["c_sp"])
    up = (1 + values["gm5"] * fold) / values["gds5"] + fold
    down = (1 + values["gm7"] * sink) / values["gds7"] + sink
    return up, down


def open_loop(values, frequencies, gm1=None):
    """The differential open-loop gain: the pair's current through the folding node into the first-stage
    output, which C_M and C1 load, then the second stage."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    gm1 = values["gm1"] if gm1 is None else gm1
    up, down = first_stage_impedances(values, frequencies)
    into_cascode = (values["gm5"] + values["gds5"]) / (values["gm5"] + values["gds5"] + values["g_fold"] + s * values["c_fold"])
    first = gm1 * into_cascode / (1 / up + 1 / down + s * (values["c_m"] + values["c1"]))
    second = (values["gm11"] - s * values["cgd11"]) / (values["g2"] + s * values["c2"])
    return first * second


def tail_pole(op, values, amplifier):
    """Pole of a CMFB pair's tail: the sense device drives it against both devices' sources and the
    tail's capacitance, in rad/s."""
    ops = op.ops
    if amplifier == 1:
        conductance = ops["MC1"].gm + ops["MC2"].gm + ops["MC1"].gds + ops["MC2"].gds + ops["MC5"].gds
        return conductance / values["nodes"]["t1"]
    conductance = (ops["MD1"].gm + ops["MD1"].gmbs + ops["MD2"].gm + ops["MD2"].gmbs + ops["MD1"].gds
                   + ops["MD2"].gds + ops["MD5"].gds)
    return conductance / values["nodes"]["t2"]


def cmfb1_loop(op, values, frequencies):
    """CMFB1 as a two-pole loop: the sense pairs into the diode at cm1g, which C_MIN loads, and the
    first-stage outputs as the second pole after pole splitting by C_M; the sense pairs' tails add
    a pole far above."""
    ops = op.ops
    gm9 = ops["M9"].gm
    g_a = ops["MC7"].gm + ops["MC7"].gds
    c_a = 2 * ops["M9"].cgg + ops["MC7"].cgg + values["nodes"]["cm1g"]
    gm_m, r_o = 2 * gm9, values["r1"] / 2
    c_b, c_c = 2 * values["c1"], 2 * values["c_m"]
    c_min = c_c * (1 + gm_m * r_o)
    gain = ops["MC1"].gm / g_a * gm_m * r_o
    pole_a = g_a / (c_a + c_min)
    pole_b = gm_m * c_c / (c_a * c_b + c_c * (c_a + c_b))
    zero = gm_m / c_c
    tail = tail_pole(op, values, 1)
    loop = two_pole(frequencies, gain, pole_a / (2 * math.pi), pole_b / (2 * math.pi), zero / (2 * math.pi))
    loop = loop / (1 + 1j * frequencies / (tail / (2 * math.pi)))
    return loop, dict(c_min=c_min, gain=gain, pole_a_hz=pole_a / (2 * math.pi), pole_b_hz=pole_b / (2 * math.pi),
                      zero_hz=zero / (2 * math.pi), tail_hz=tail / (2 * math.pi))


def cmfb2_loop(op, values, frequencies):
    ops = op.ops
    g_a = ops["MD7"].gm + ops["MD7"].gds
    c_a = 2 * ops["M13"].cgg + ops["MD7"].cgg + values["nodes"]["cm2g"]
    gm_m, g_b, c_b = 2 * ops["M13"].gm, 2 * values["g2"], 2 * values["c2_cm"]
    gain = ops["MD1"].gm / g_a * gm_m / g_b
    pole_a, pole_b = g_a / c_a, g_b / c_b
    tail = tail_pole(op, values, 2)
    loop = two_pole(frequencies, gain, pole_a / (2 * math.pi), pole_b / (2 * math.pi))
    loop = loop / (1 + 1j * frequencies / (tail / (2 * math.pi)))
    return loop, dict(gain=gain, pole_a_hz=pole_a / (2 * math.pi), pole_b_hz=pole_b / (2 * math.pi),
                      tail_hz=tail / (2 * math.pi))


def closed_loop_gain_db(ideal_db, open_loop_db, c_f, c_total):
    """Gain with a finite, real open-loop gain: the ideal gain less 20 log10(1 + 1/(A beta))."""
    beta = c_f / (c_f + c_total)
    loop = 10 ** (open_loop_db / 20) * beta
    return ideal_db - 20 * math.log10(1 + 1 / loop)


def reset_path(sizes, point, vcm, folder=None):
    """Current of the reset replicas and the small-signal resistance of each reset stack at vcm."""
    circuit = Circuit(sizes, point, folder)
    vdd = point.vdd
    vbn = circuit.diode("MB1", point.ibias, 0.6)
    vsg_q = 0.8
    for _ in range(3):
        i_q = circuit.current("MRS", vbn, max(vdd - vsg_q - 0.1, 0.05))
        vsg_q = circuit.diode("MRQ", i_q, vsg_q)
    i_q2 = circuit.current("MRQ2", vsg_q, vdd - 0.5)
    vgs_t = circuit.diode("MRT", i_q2, 0.5)
    vsg_replica = 0.7
    for _ in range(3):
        i_r = circuit.current("MRT2", vgs_t, max(vcm - vsg_replica, 0.05))
        vsg_replica = circuit.diode("MRRP", i_r / 2, vsg_replica)
    replica = circuit.op("MRRP", vsg_replica, vsg_replica, 0.0)
    per_finger = (replica.gm + replica.gmbs) / replica.fingers
    resistance = sizes.reset_stack / per_finger
    return dict(i_replica=i_r, vsg_replica=vsg_replica, r_rst=resistance, gm_id_replica=replica.gm_id, vsg_rq=vsg_q)


def figures(sizes, corner, coefficients, folder=None):
    """Every predicted row at one of the specification's corners."""
    point = CORNERS[corner]
    vcm = round(point.vdd / 2, 4)
    op = operating_point(sizes, point, vcm, folder=folder)
    values = stage_values(op, sizes, point.process)
    frequencies = FREQUENCIES

    # differential loop and closed-loop gain
    amplifier = open_loop(values, frequencies)
    loop = values["beta"] * amplifier
    f_c, pm_dm = crossover(frequencies, loop)
    ideal = C_PZT / values["c_f"]
    closed = ideal * loop / (1 + loop)
    gain_db = 20 * math.log10(abs(np.interp(math.log10(GAIN_FREQUENCY), np.log10(frequencies), np.abs(closed))))
    f_high = three_db(frequencies, closed, GAIN_FREQUENCY)
    open_loop_db = 20 * math.log10(abs(open_loop(values, np.zeros(1))[0]))

    # common-mode loops
    loop1, cm1 = cmfb1_loop(op, values, frequencies)
    f_cm1, pm_cm1 = crossover(frequencies, loop1)
    loop2, cm2 = cmfb2_loop(op, values, frequencies)
    f_cm2, pm_cm2 = crossover(frequencies, loop2)

    # reset: the start-up pair shares the tail, R_rst puts a zero and a pole into beta
    reset = reset_path(sizes, point, vcm, folder)
    r_rst = reset["r_rst"]
    s = 2j * math.pi * frequencies
    beta_reset = (1 + s * r_rst * values["c_f"]) / (1 + s * r_rst * (values["c_f"] + values["c_total"]))
    pair = op.ops["M1"]
    shared = op.circuit.finger("M1").vgs_for(pair.id / 2 / pair.fingers, pair.vds, pair.vsb, clamp=True)
    gm1_reset = shared["gm"] * pair.fingers
    f_reset, pm_reset = crossover(frequencies, beta_reset * open_loop(values, frequencies, gm1_reset))
    zero_hz = 1 / (2 * math.pi * r_rst * values["c_f"])
    reset_cost = math.degrees(math.atan(zero_hz / f_c))

    # supply current with the 3 sigma CMFB1 offset on both second-stage sides
    sense = sizes.devices["MC1"]
    offset = SIGMAS * sigma_vt(sense["model"], area_of(sense), coefficients)
    idd = op.currents["idd"] + 2 * op.ops["M11"].gm * offset

    # margin lost at one sigma of the second stage's current and of the outputs' common mode
    vocm_sigma = math.hypot(*common_mode_terms(op, sizes, coefficients).values())
    stage_loss = pm_dm - second_stage_margin(op, values, sizes, coefficients, frequencies)
    common_loss = common_mode_loss(sizes, point, vcm, pm_dm, vocm_sigma, frequencies, folder)
    pm_dm_sigma = math.hypot(stage_loss, common_loss)
    idd_sigma = 2 * op.currents["second"] * second_stage_spread(op, sizes, coefficients)

    return dict(
        corner=corner, gain_db=gain_db, f_high_hz=f_high, pm_dm_deg=pm_dm, pm_dm_sigma_deg=pm_dm_sigma, crossover_hz=f_c,
        pm_cm1_deg=pm_cm1, pm_cm2_deg=pm_cm2, pm_cm_deg=min(pm_cm1, pm_cm2), cm1_crossover_hz=f_cm1,
        cm2_crossover_hz=f_cm2, c_min_f=cm1["c_min"], open_loop_db=open_loop_db, idd_ua=idd * 1e6,
        idd_nominal_ua=op.currents["idd"] * 1e6, idd_sigma_ua=idd_sigma * 1e6, psrr_db=psrr_db(op, values, sizes, coefficients),
        c_f_ff=values["c_f"] * 1e15, c_m_pf=values["c_m"] * 1e12, beta=values["beta"],
        r_rst_ohm=r_rst, reset_zero_hz=zero_hz, reset_pole_hz=1 / (2 * math.pi * r_rst * (values["c_f"] + values["c_total"])),
        reset_phase_cost_deg=reset_cost, pm_reset_deg=pm_reset, gm1_us=values["gm1"] * 1e6,
        second_stage_gain=values["a2"], r1_ohm=values["r1"],
        vocm_err_mv=1e3 * (abs(op.nodes["out"] - vcm) + VOCM_SIGMAS * vocm_sigma), vocm_sigma_mv=1e3 * vocm_sigma,
        faults=op.faults,
    )


def second_stage_spread(op, sizes, coefficients):
    """One sigma of the second stage's current, relative. Its level follows vref1, so the replica MR1
    against M11 and the offset of CMFB1's sense pairs both move it."""
    m11, replica, sense = (sizes.devices[name] for name in ("M11", "MR1", "MC1"))
    # a pair of unequal areas: each device's half of the pair sigma of its own area
    unequal = math.hypot(sigma_vt(m11["model"], area_of(m11), coefficients),
                         sigma_vt(replica["model"], area_of(replica), coefficients)) / math.sqrt(2)
    level = math.hypot(unequal, sigma_vt(sense["model"], area_of(sense), coefficients))
    return op.ops["M11"].gm_id * level


def second_stage_margin(op, values, sizes, coefficients, frequencies):
    """The differential margin with the second stage one sigma under its current, where gm and gds of
    both its devices fall with the current and the second pole with them."""
    lower = 1 - second_stage_spread(op, sizes, coefficients)
    if not lower > 0:
        raise ModelError("the second stage's current spread exceeds its current")
    scaled = dict(values, gm11=values["gm11"] * lower, g2=values["g2"] * lower)
    return crossover(frequencies, scaled["beta"] * open_loop(scaled, frequencies))[1]


# OUTPUTS' COMMON MODE
# mismatch sources of the outputs' common mode, by the devices that draw them
COMMON_MODE_SOURCES = {
    "CMFB2 pairs": ("MD1", "MD2", "MD3", "MD4"),
    "CMFB2 mirror": ("MD7", "M13", "M14"),
    "CMFB2 load": ("MD8",),
    "CMFB2 tails": ("MD5", "MD6"),
    "second stage": ("M11", "M12", "MR1", "MR2"),
    "first stage and CMFB1": ("M0", "M3", "M4", "M9", "M10", "MC1", "MC2", "MC3", "MC4", "MC5", "MC6", "MC7"),
    "bias": ("MB1", "MB2", "MB3"),
}


def common_mode_shift(op, shifts):
    """First-order shift of the outputs' common mode, in volts, for threshold shifts by device name
    (|VT| up, in volts), which is CMFB2's input-referred offset. The outputs sit at vcm - VGS(MD2)
    + VGS(MD1), and the current that MD7 must carry for M13 to match M11 enters through the pairs'
    gm. M11's current follows o1, which CMFB1 holds at vref1 against the first stage's branch
    current, so the chain starts at the bias."""
    ops, currents = op.ops, op.currents

    def shift(*names):
        # one side's device stands for both in the common mode, so the two sides' shifts average
        return sum(shifts.get(name, 0.0) for name in names) / len(names)

    def ratio(name):
        return ops[name].gm_id

    # BIAS: the diodes' |VGS| changes and the relative changes of the currents they set
    vbn = shift("MB1")
    vbp_vsg = ratio("MB2") * (vbn - shift("MB2")) / ratio("MB3") + shift("MB3")
    fold_p = ratio("M3") * (vbp_vsg - shift("M3"))
    fold_n = ratio("M4") * (vbp_vsg - shift("M4"))
    cmfb1_tail = ratio("MC5") * (vbp_vsg - shift("MC5", "MC6"))
    vref1 = ratio("MR2") * (vbp_vsg - shift("MR2")) / ratio("MR1") + shift("MR1")
    tail = ratio("M0") * (vbn - shift("M0"))

    # FIRST STAGE AND CMFB1: the sinks take what the folding sources leave, and MC7 mirrors them
    branch = (currents["fold"] * fold_p + currents["fold_n"] * fold_n - currents["tail"] * tail) / 2
    cm1g = branch / currents["branch"] / ratio("M9") + shift("M9", "M10")
    reference1 = ops["MC7"].id * ratio("MC7") * (cm1g - shift("MC7")) / 2
    sense1 = currents["cmfb1_tail"] * cmfb1_tail - reference1
    o1 = (vref1 + reference1 / ops["MC2"].gm + shift("MC2", "MC4")
          - sense1 / ops["MC1"].gm - shift("MC1", "MC3"))

    # SECOND STAGE AND CMFB2: MD7 shares M13's VSG
    second_stage = ratio("M11") * (o1 - shift("M11", "M12"))
    cm2g = second_stage / ratio("M13") + shift("M13", "M14")
    reference2 = ops["MD7"].id * ratio("MD7") * (cm2g - shift("MD7")) / 2
    sense2 = currents["cmfb2_tail"] * ratio("MD5") * (vbn - shift("MD5", "MD6")) - reference2
    # MD8 moves only the sense devices' drains, so it enters through their gds
    load = ops["MD1"].gds / ops["MD1"].gm * shift("MD8")
    # the mean of two pairs' differences: four devices of sigma_vt / sqrt(2), each at 1/2, give sigma_vt / sqrt(2)
    pairs = shift("MD1", "MD3") - shift("MD2", "MD4")
    return pairs + sense2 / ops["MD1"].gm - reference2 / ops["MD2"].gm + load


def common_mode_terms(op, sizes, coefficients):
    """One sigma of the outputs' common mode from each group of mismatch sources, in volts."""
    terms = {}
    for group, names in COMMON_MODE_SOURCES.items():
        square = 0.0
        for name in names:
            size = sizes.devices[name]
            # the fitted coefficient is a pair's difference, so one device draws 1/sqrt(2) of it
            device = sigma_vt(size["model"], area_of(size), coefficients) / math.sqrt(2)
            square += (common_mode_shift(op, {name: 1.0}) * device) ** 2
        terms[group] = math.sqrt(square)
    return terms


def common_mode_loss(sizes, point, vcm, pm_dm, sigma, frequencies, folder=None):
    """The larger differential margin lost with CMFB2 one sigma off either way, none if both gain. The
    outputs' level sets M11's VDS and M13's VSD, so g_out2, A2 and the second pole move with it."""
    losses = [0.0]
    for offset in (sigma, -sigma):
        moved = operating_point(sizes, point, vcm, folder=folder, cmfb2_offset=offset)
        values = stage_values(moved, sizes, point.process)
        losses.append(pm_dm - crossover(frequencies, values["beta"] * open_loop(values, frequencies))[1])
    return max(losses)


def psrr_db(op, values, sizes, coefficients):
    """Input-referred PSRR at 10 kHz from vdd with 3 sigma mismatch, as a sum of the main paths."""
    ops = op.ops

    def mismatch(name):
        size = sizes.devices[name]
        return SIGMAS * ops[name].gm_id * sigma_vt(size["model"], area_of(size), coefficients)

    # pair: the folding node follows vdd through the cascode bias, and what survives of a threshold
    # shift is the change of gds/gm with VGS
    m1 = ops["M1"]
    finger = op.circuit.finger("M1")
    step = 0.005
    upper = finger.at(m1.vgs + step, m1.vds, m1.vsb, clamp=True)
    lower = finger.at(m1.vgs - step, m1.vds, m1.vsb, clamp=True)
    slope = abs(math.log(upper["gds"] / upper["gm"]) - math.log(lower["gds"] / lower["gm"])) / (2 * step)
    size = sizes.devices["M1"]
    pair = m1.gds * slope * SIGMAS * sigma_vt(size["model"], area_of(size), coefficients)

    # folding sources: vbp moves by gds of its sink over gm of its diode; unequal sources add their
    # own difference of gm to the 3 sigma mismatch
    supply = ops["MB2"].gds / ops["MB3"].gm
    fold_cm = ops["M3"].gm * supply
    fold = fold_cm * (mismatch("M3") + mismatch("M9")) + abs(ops["M3"].gm - ops["M4"].gm) * supply

    # second stage: its loads see the whole supply step, referred through both stages
    second = ops["M13"].gds * mismatch("M13") / (values["gm11"] * values["r1"])

    referred = (pair + fold) / values["gm1"] + second / values["gm1"]
    return -20 * math.log10(referred)
