from pathlib import Path

from ..model import chargeamp as model
from ..model import device as devices
from ..model import parasitics, passives, release, wiring
from ..numbers import is_number
from . import area, topology

TABLE_FOLDER = devices.tables.FOLDER


class SizingError(RuntimeError):
    pass


# DESIGN RULES
# length and gm/ID of each group at tt, the branch currents and the passives are the sizer's choice;
# finger counts follow from the tt tables, so that every current ratio is a ratio of whole fingers
GROUPS = {
    # group: devices that share its length and current density
    "bias_n": ("MB1", "M0", "MB2", "MB4", "MD5"),
    "bias_p": ("MB3", "M3", "MC5", "MR2", "MB6"),
    "pair": ("M1",),
    "cascode_p": ("M5",),
    "cascode_n": ("M7",),
    "sink": ("M9", "MC7"),
    "second": ("M11", "MR1"),
    "load": ("M13", "MD7"),
    "sense1": ("MC1",),
    "sense2": ("MD1",),
}
FIXED = {
    # switches, pseudo-resistor and reset bias at minimum or long sizes
    "MS1": (1, 0.15), "MS2": (1, 0.15), "MI1": (1, 0.15), "MI2": (1, 0.15),
    "MSE": (1, 0.15), "MSV": (1, 0.15), "MSH": (1, 0.15),
    "MH1": (1, 0.15), "MH2": (1, 0.15), "MH3": (1, 0.15), "MH4": (1, 0.15),
    # su's ramp: a twentieth of the reset bias source's current into the start-up pair's gates and CS;
    # the detector's level is MSN's VGS at a copy of that source's current
    "MRQ3": (1, 8.0), "MSD": (10, 4.0), "MSR": (1, 4.0), "MSN": (1, 4.0), "MSP": (1, 4.0),
    # a short clamp would leak up to 50 pA into the ramp at ff and 85 C
    "MS3": (1, 4.0),
    "MFP1": (1, 0.5),
    "MRS": (1, 4.0), "MRE": (1, 0.15), "MRQ": (16, 0.5), "MRQ2": (1, 4.0), "MRT": (1, 4.0), "MRT2": (1, 4.0),
    "MRG": (1, 0.15),
    # a short pull-up leaks up to 6 nA when off at 85 C, more than the reset replica's 1.4 nA bias
    "MRU": (1, 4.0),
}
QUANTUM = 1e-6  # every branch current is a whole number of microamperes
CASCODE_BIAS_LENGTH_UM = 4.0
CASCODE_BIAS_MARGIN_V = 0.15  # the folding source's and sink's VDS above their vdsat, at tt
REPLICA_LENGTH_UM = 4.0
# the middle of the 49.2 fF to 50.5 fF that the plan's trim of C_F aims at, wiring aside
FEEDBACK_TARGET_F = 49.85e-15
PLATE_GRID_UM = 0.005
RAMP_PLATE_UM = 13.0  # CS


def _models():
    result = {}
    for name, (model_name, *_rest) in {**topology.BIAS, **topology.CORE}.items():
        result[name] = model_name
    return result


def density(model_name, gm_id, length, vds=0.5, vsb=0.0, point=model.CORNERS["tt"], folder=TABLE_FOLDER):
    """Current of one table finger at a gm/ID and length at tt, and its |VGS|."""
    table = devices._table(model_name, point.process, point.temp, str(folder))
    result = table.at(gm_id, length, vds, vsb)
    return result["id"], result["vgs"]


def fingers_for(current, per_finger, multiple=1, least=1):
    count = max(least, round(current / per_finger / multiple) * multiple)
    return int(max(count, multiple))


def feedback_parasitic(jobs=1):
    """The capacitance that R_F and the reset stack add across C_F, at each process and temperature."""
    values = parasitics.characterise(FIXED["MFP1"][1], REPLICA_LENGTH_UM, topology.FINGER_WIDTH_UM, jobs)
    return {f"{process} {temp}": value for (process, temp), value in values.items()}


def output_load(jobs=1):
    """Load terms of R_F, the reset stack and its replica at each output, at each process and temperature."""
    values = parasitics.characterise_load(FIXED["MFP1"][1], REPLICA_LENGTH_UM, REPLICA_LENGTH_UM,
                                          topology.FINGER_WIDTH_UM, jobs)
    return {f"{process} {temp}": value for (process, temp), value in values.items()}


def junction_data(jobs=1):
    from ..model import junctions
    return junctions.characterise(topology.FINGER_WIDTH_UM, jobs)


def design_nets():
    """Every net of the amplifier core as the sizer draws it."""
    nets = set(topology.CORE_PORTS)
    for model_name, drain, gate, source, body, *_ in topology.CORE.values():
        nets.update((drain, gate, source, body))
    for top, bottom, _ in topology.CORE_CAPACITORS.values():
        nets.update((top, bottom))
    return nets


def load_wiring(path=wiring.PATH):
    return wiring.load(path, design_nets())


class Context:
    """Device data and allowances that every trial shares: the capacitance across C_F, the output
    load of the feedback network, the junctions and the wiring allowance."""

    def __init__(self, parasitic, load, junctions, nets):
        self.parasitic = parasitic
        self.load = load
        self.junctions = junctions
        self.wiring = nets

    @classmethod
    def measure(cls, jobs=1, wiring_path=wiring.PATH):
        return cls(feedback_parasitic(jobs), output_load(jobs), junction_data(jobs), load_wiring(wiring_path))


def feedback_plate(parasitic):
    """Side of the square C_F plate that puts the whole feedback capacitance at tt, plate and parasitics,
    in the middle of the window that the plate's trim aims at."""
    tt = model.CORNERS["tt"]
    plate = passives.mim("nom").side_for(FEEDBACK_TARGET_F - parasitic[f"{tt.process} {tt.temp}"])
    return round(plate / PLATE_GRID_UM) * PLATE_GRID_UM


def sizes_from(params, folder=TABLE_FOLDER, context=None):
    """Fingers and lengths of every device from the sizer's variables."""
    models = _models()
    chosen = {}

    def group(name, current_by_device, multiple=None):
        """Fingers of one group: each finger carries a whole fraction of the current quantum,
        near the density that the group's gm/ID and L give at tt, so every ratio in it is exact."""
        length = params[f"l_{name}"]
        per_finger, _ = density(models[GROUPS[name][0]], params[f"gmid_{name}"], length, folder=folder)
        unit = QUANTUM / max(1, round(QUANTUM / per_finger))
        steps = multiple or {}
        for device, current in current_by_device.items():
            chosen[device] = (fingers_for(current, unit, steps.get(device, 1)), length)

    ibias = model.IBIAS
    i_tail = params["i_tail"] * QUANTUM
    i_branch = params["i_branch"] * QUANTUM
    i_second = params["i_second"] * QUANTUM
    i_cmfb1 = params["i_cmfb1"] * QUANTUM
    i_cmfb2 = params["i_cmfb2"] * QUANTUM
    i_replica = params["i_replica"] * QUANTUM
    i_bias = params["i_bias"] * QUANTUM
    # the first stage's pairs sit in strips of two or four rows about the block's axis, which an odd
    # finger count a device cannot fill symmetrically
    group("bias_n", {"MB1": ibias, "M0": i_tail, "MB2": i_bias, "MB4": i_bias, "MD5": i_cmfb2})
    group("bias_p", {"MB3": i_bias, "M3": i_tail / 2 + i_branch, "MC5": i_cmfb1, "MR2": i_replica, "MB6": i_bias},
          {"M3": 2})
    group("pair", {"M1": i_tail / 2}, {"M1": 4})
    group("cascode_p", {"M5": i_branch}, {"M5": 2})
    group("cascode_n", {"M7": i_branch}, {"M7": 2})
    group("sink", {"MC7": i_cmfb1, "M9": i_branch}, {"M9": 2})
    group("second", {"MR1": i_replica, "M11": i_second})
    group("load", {"MD7": i_cmfb2, "M13": i_second})
    group("sense1", {"MC1": i_cmfb1 / 2})
    # two fingers at least, so each of CMFB2's cross-coupled pairs is drawn about a common centroid
    group("sense2", {"MD1": i_cmfb2 / 2}, {"MD1": 2})

    # cascode bias diodes: long devices whose |VGS| exceeds the cascode's by the lower device's vdsat and a margin
    tt = model.CORNERS["tt"]
    for diode, cascode, lower, lower_model in (("MB5", "cascode_p", "bias_p", "pfet_01v8"),
                                               ("MB7", "cascode_n", "sink", "nfet_01v8")):
        lower_point = devices._table(lower_model, tt.process, tt.temp, str(folder)).at(
            params[f"gmid_{lower}"], params[f"l_{lower}"], 0.3, 0.0)
        lift = lower_point["vdsat"] + CASCODE_BIAS_MARGIN_V
        cascode_model = models[GROUPS[cascode][0]]
        cascode_point = devices._table(cascode_model, tt.process, tt.temp, str(folder)).at(
            params[f"gmid_{cascode}"], params[f"l_{cascode}"], 0.3, min(lift, 0.8))
        target = min(cascode_point["vgs"] + lift, 1.78)
        table = devices._table(models[diode], tt.process, tt.temp, str(folder))
        point = table.at_vgs(target, CASCODE_BIAS_LENGTH_UM, target, 0.0)
        # a stack of long fingers in series acts as one longer device
        series = max(1, round(point["id"] / i_bias))
        chosen[diode] = (1, CASCODE_BIAS_LENGTH_UM * series)

    for name, size in FIXED.items():
        chosen[name] = size
    chosen["MRRP"] = (params["replica_fingers"], REPLICA_LENGTH_UM)

    result = {}
    for name, model_name in models.items():
        source = topology.SAME_AS.get(name, name)
        fingers, length = chosen[source]
        result[name] = {"model": model_name, "finger_width_um": topology.FINGER_WIDTH_UM,
                        "fingers": int(fingers), "length_um": round(float(length), 3)}
    for side in ("p", "n"):
        for name in topology.reset_stack(side, params["reset_stack"]):
            result[name] = {"model": "pfet_01v8", "finger_width_um": topology.FINGER_WIDTH_UM,
                            "fingers": 1, "length_um": REPLICA_LENGTH_UM}
    cm = params["c_m"]
    plate = passives.mim("nom").side_for(cm)
    context = context if context is not None else Context.measure()
    sizes = model.Sizes(devices=result, cm_f=cm, cf_plate_um=round(feedback_plate(context.parasitic), 3),
                        cm_plate_um=round(plate, 2), reset_stack=params["reset_stack"], su_plate_um=RAMP_PLATE_UM,
                        feedback_parasitic=dict(context.parasitic), output_load=dict(context.load),
                        wiring=dict(context.wiring), junctions=context.junctions)
    return balanced(sizes, folder)


def balanced(sizes, folder=TABLE_FOLDER):
    """Match each CMFB mirror to the currents that the tt operating point gives.

    The first-stage sinks and the second-stage loads copy the CMFB diodes, and the currents they must
    carry differ from the planned ones by the replica's VDS offset and the folding sources' output
    conductance. A mirror ratio off by a finger unbalances the CMFB pair and moves the common mode,
    so the ratios are set once more from the op at tt."""
    point = model.CORNERS["tt"]
    op = model.operating_point(sizes, point, round(point.vdd / 2, 4), folder=str(folder))
    devices_now = sizes.devices
    for sink, copies, diode, ratio, step in (
            ("M9", "M10", "MC7", op.currents["branch"] / op.currents["cmfb1_tail"], 2),
            ("M13", "M14", "MD7", op.currents["second"] / op.currents["cmfb2_tail"], 1)):
        count = max(step, step * round(devices_now[diode]["fingers"] * ratio / step))
        devices_now[sink] = dict(devices_now[sink], fingers=count)
        devices_now[copies] = dict(devices_now[copies], fingers=count)
    return sizes


# SEARCH SPACE
INTEGERS = {
    "i_tail": (16, 36, 2), "i_branch": (2, 10, 1), "i_second": (3, 14, 1), "i_cmfb1": (1, 4, 1),
    "i_cmfb2": (1, 4, 1), "i_replica": (1, 3, 1), "i_bias": (1, 2, 1), "replica_fingers": (1, 6, 1),
    "reset_stack": (2, 16, 1),
}
LENGTHS = {
    "bias_n": (1.0, 4.0), "bias_p": (1.0, 4.0), "pair": (0.35, 1.5), "cascode_p": (0.5, 2.0),
    "cascode_n": (0.5, 2.0), "sink": (1.0, 4.0), "second": (0.15, 1.0), "load": (0.35, 2.0),
    "sense1": (0.5, 2.0), "sense2": (0.5, 2.0),
}
GM_ID = {
    "bias_n": (8, 18), "bias_p": (6, 14), "pair": (14, 21), "cascode_p": (8, 18), "cascode_n": (8, 18),
    "sink": (8, 16), "second": (8, 18), "load": (8, 16), "sense1": (8, 18), "sense2": (8, 18),
}
C_M_RANGE = (1e-12, 8e-12)

# the first trial: the design of attempt 4, first pass, which holds every constraint held, so the
# sampler starts inside the feasible region
START = dict(i_tail=18, i_branch=6, i_second=4, i_cmfb1=3, i_cmfb2=1, i_replica=1, i_bias=2, replica_fingers=4,
             reset_stack=4, l_bias_n=2.75, l_bias_p=2.85, l_pair=1.4, l_cascode_p=2.0, l_cascode_n=1.85,
             l_sink=3.8, l_second=0.25, l_load=0.7, l_sense1=1.95, l_sense2=0.9, gmid_bias_n=14.5,
             gmid_bias_p=14.0, gmid_pair=15.0, gmid_cascode_p=14.0, gmid_cascode_n=17.5, gmid_sink=11.5,
             gmid_second=10.5, gmid_load=10.5, gmid_sense1=13.0, gmid_sense2=8.0, c_m=7.4e-12)


def suggest(trial):
    params = {}
    for name, (low, high, step) in INTEGERS.items():
        params[name] = trial.suggest_int(name, low, high, step=step)
    for name, (low, high) in LENGTHS.items():
        params[f"l_{name}"] = trial.suggest_float(f"l_{name}", low, high, step=0.05)
    for name, (low, high) in GM_ID.items():
        params[f"gmid_{name}"] = trial.suggest_float(f"gmid_{name}", low, high, step=0.5)
    params["c_m"] = trial.suggest_float("c_m", *C_M_RANGE, step=0.1e-12)
    return params


# CONSTRAINTS
# design rules of the plan beyond the specification's rows: open-loop gain at ss (Feedback network),
# and the reset resistance window (Start-up and reset)
OPEN_LOOP_MIN_DB = 100.0
R_RST_MIN_OHM = 250e6
R_RST_MAX_OHM = 2e9
RESET_BRANCH_MIN = 0.5  # output branch current in reset over that in normal operation
# outputs' common mode against vcm, in reset and in operation: half of the 50 mV that the reset
# operating point is held to (Design review of the channel plan, second round, finding 14)
OUTPUT_OFFSET_MAX_V = 0.025
# The outputs' common-mode error at 3.5 sigma that still leaves CMFB2 a working state in every sample: the
# draws of attempt 3b (76 mV at most in the hand model) kept it in 330 samples a corner, and a design at
# 88 mV to 102 mV lost it in 3 of sign-off's 30 samples at tt (design note, Outputs' common mode).
VOCM_WORKING_MV = 76.0
# guard bands of the sizer, the amounts by which a prediction must beat each limit
# (headroom V, gain dB, f_high Hz, margins degrees, idd uA, psrr dB, area um2, open-loop gain dB, vocm mV,
# r_rst relative); a band drawn from mismatch samples in the guard file takes the place of one where it is greater.
# The area's band is the core's wiring beyond the packed outlines, so the packing is held to 45000 um2.
GUARD = {
    "headroom": 0.02, "gain_low": 0.05, "gain_high": 0.05, "f_high": 5000.0, "pm_dm": 5.0, "pm_cmfb": 5.0,
    "idd": 5.0, "psrr": 5.0, "area": 5000.0, "open_loop": 1.0, "r_rst": 0.2, "pm_reset": 5.0,
    "vocm": 2.0,
}
GUARD_PATH = Path("designs/guards.toml")
SPREAD_SIGMAS = 3.5
# rows whose band scales with the trial's model spread: figure, spread, and +1 for a lower limit
SCALED = {"pm_dm": ("pm_dm_deg", "pm_dm_sigma_deg", 1), "idd": ("idd_ua", "idd_sigma_ua", -1)}
# rows of the guard file and the bands they set
DRAWN = {"gain": {"band_low": "gain_low", "band_high": "gain_high"}, "f_high": {"band": "f_high"},
         "pm_dm": {"band": "pm_dm"}, "pm_cmfb": {"band": "pm_cmfb"}, "idd": {"band": "idd"}, "psrr": {"band": "psrr"}}


def load_guard(path=GUARD_PATH):
    """The sizer's guard bands: the fixed ones, or the guard file's where those are greater."""
    import tomllib
    guard = dict(GUARD)
    path = Path(path)
    if not path.is_file():
        return guard, None
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} cannot be read: {error}") from None
    rows = data.get("rows")
    if not isinstance(rows, dict):
        raise SizingError(f"{path} has no [rows] table")
    for row, bands in DRAWN.items():
        if row not in rows:
            raise SizingError(f"{path} has no band for row {row}")
        for key, name in bands.items():
            value = rows[row].get(key)
            if not is_number(value) or value < 0:
                raise SizingError(f"{path}: {row}.{key} is {value!r}, not a band")
            # a drawn band only tightens, until the chosen design's own draw has confirmed it
            guard[name] = max(guard[name], float(value))
    # the bands of the margin and the current follow each trial's own spread, scaled as the draw found it
    for row in SCALED:
        scaled = {}
        for corner in model.CORNERS:
            entry = rows[row].get(corner)
            if not isinstance(entry, dict):
                raise SizingError(f"{path} has no {row} entry at {corner}")
            numbers = {}
            for key in ("bias", "shift", "scale"):
                value = entry.get(key)
                if not is_number(value):
                    raise SizingError(f"{path}: {row}.{corner}.{key} is {value!r}, not a number")
                numbers[key] = float(value)
            if numbers["scale"] <= 0:
                raise SizingError(f"{path}: {row}.{corner}.scale is {numbers['scale']}, not a positive scale")
            scaled[corner] = {"offset": numbers["bias"] + numbers["shift"], "scale": numbers["scale"]}
        guard[f"{row}_corners"] = scaled
    return guard, str(path)
EXIT_INFEASIBLE = 3


class Infeasible(SizingError):
    def __init__(self, unmet, trials):
        super().__init__(f"no feasible trial in {trials}; never met: {', '.join(unmet)}")
        self.unmet = unmet


def load_limits(limits_path, config_path):
    """The limits that the sizer meets: the specification's rows and the project's own."""
    import tomllib
    rows = {}
    for path in (limits_path, config_path):
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise SizingError(f"limits file missing: {path}") from None
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"limits file {path} cannot be read: {error}") from None
        for row in data.get("spec", []):
            rows[row["name"]] = row
    needed = {"gain": ("min", "max"), "f_high": ("min",), "pm_dm": ("min",), "pm_cmfb": ("min",),
              "idd": ("max",), "psrr": ("min",), "area": ("max",), "headroom": ("min",), "pm_reset": ("min",),
              "vocm": ("max",)}
    limits = {}
    for name, bounds in needed.items():
        if name not in rows:
            raise SizingError(f"the specification has no row {name!r}")
        for bound in bounds:
            if bound not in rows[name]:
                raise SizingError(f"row {name!r} has no {bound}")
            limits[f"{name}_{bound}"] = float(rows[name][bound])
    limits["headroom_min"] /= 1000.0  # the row is in mV
    return limits


def area_um2(sizes):
    """The core packed from the blocks' outlines and the compensation plates, before its wiring. A set of
    sizes that the strip planner refuses raises AreaError, which fails the trial."""
    return area.core_area_um2(cells_of(sizes), sizes.cm_plate_um, sizes.su_plate_um)


def extreme(corners, key, pick):
    """The least (pick=min) or greatest (pick=max) of one figure over the corners."""
    values = [figures[key] for figures in corners.values()]
    if not values:
        raise SizingError(f"no corner gives {key}")
    return pick(values)


def margin_excess(margin, limit, guard):
    """Scaled amount by which a least margin falls short of its guarded limit; at most 0 where it holds."""
    return (limit + guard - margin) / 0.05


def scaled_excess(corners, row, limit, guard):
    """Scaled shortfall of the differential margin or the current. With a drawn scale, each corner's band
    is the draw's bias and shift plus 3.5 times the trial's own model spread times the drawn scale, and
    never less than the fixed band."""
    figure, spread, sense = SCALED[row]
    pick = min if sense > 0 else max
    scaled = guard.get(f"{row}_corners")
    if not scaled:
        return sense * (limit + sense * guard[row] - extreme(corners, figure, pick)) / 10
    excess = []
    for corner, figures in corners.items():
        band = scaled[corner]["offset"] + SPREAD_SIGMAS * scaled[corner]["scale"] * figures[spread]
        # the fixed band stays the floor, as for every other drawn band
        excess.append(sense * (limit + sense * max(GUARD[row], band) - figures[figure]) / 10)
    return max(excess)


def _headroom_task(args):
    sizes, point, vcm, folder = args
    try:
        op = model.operating_point(sizes, point, vcm, folder=folder)
    except model.ModelError:
        return None
    value = op.least_margin()[1]
    return value if not op.faults else min(value, -0.1)


class Evaluator:
    def __init__(self, limits, coefficients, context, folder=TABLE_FOLDER, pool=None, guard=None):
        self.limits = limits
        self.coefficients = coefficients
        self.context = context
        self.folder = folder
        self.pool = pool
        self.guard = dict(GUARD if guard is None else guard)

    def headroom(self, sizes, levels=(0.80, 1.00)):
        tasks = [(sizes, point, vcm, str(self.folder)) for point in model.headroom_points() for vcm in levels]
        results = self.pool.map(_headroom_task, tasks) if self.pool else list(map(_headroom_task, tasks))
        return min(-1.0 if value is None else value for value in results)

    def constraints(self, sizes):
        """Each constraint as a scaled excess over its guarded limit: at most 0 where it holds."""
        limits = self.limits
        folder = str(self.folder)
        values = {}
        corners = {corner: model.figures(sizes, corner, self.coefficients, folder) for corner in model.CORNERS}

        def worst(key, pick):
            return extreme(corners, key, pick)

        guard = self.guard
        values["gain_low"] = (limits["gain_min"] + guard["gain_low"] - worst("gain_db", min)) / 0.5
        values["gain_high"] = (worst("gain_db", max) - limits["gain_max"] + guard["gain_high"]) / 0.5
        values["f_high"] = (limits["f_high_min"] + guard["f_high"] - worst("f_high_hz", min)) / limits["f_high_min"]
        values["pm_dm"] = scaled_excess(corners, "pm_dm", limits["pm_dm_min"], guard)
        values["pm_cmfb"] = (limits["pm_cmfb_min"] + guard["pm_cmfb"] - worst("pm_cm_deg", min)) / 10
        values["idd"] = scaled_excess(corners, "idd", limits["idd_max"], guard)
        values["psrr"] = (limits["psrr_min"] + guard["psrr"] - worst("psrr_db", min)) / 10
        values["area"] = (area_um2(sizes) - limits["area_max"] + guard["area"]) / limits["area_max"]
        values["open_loop"] = (OPEN_LOOP_MIN_DB + guard["open_loop"] - corners["ss"]["open_loop_db"]) / 10
        values["pm_reset"] = (limits["pm_reset_min"] + guard["pm_reset"] - worst("pm_reset_deg", min)) / 10
        values["vocm"] = (worst("vocm_err_mv", max) - limits["vocm_max"] + guard["vocm"]) / limits["vocm_max"]
        values["vocm_range"] = (worst("vocm_err_mv", max) - VOCM_WORKING_MV) / VOCM_WORKING_MV

        # reset: every process and temperature for the resistance, the corners for the branch current
        resistances = []
        for process, temp in model.devices.tables.grid.points():
            point = model.Point(process, temp, model.CORNERS[process].vdd, model.CORNERS[process].ibias_scale)
            resistances.append(model.reset_path(sizes, point, round(point.vdd / 2, 4), folder)["r_rst"])
        values["r_rst_low"] = (R_RST_MIN_OHM * (1 + guard["r_rst"]) - min(resistances)) / R_RST_MIN_OHM
        values["r_rst_high"] = (max(resistances) - R_RST_MAX_OHM / (1 + guard["r_rst"])) / R_RST_MAX_OHM
        shortfall, offset = -1.0, 0.0
        for corner, point in model.CORNERS.items():
            vcm = round(point.vdd / 2, 4)
            normal = model.operating_point(sizes, point, vcm, folder=folder)
            reset = model.operating_point(sizes, point, vcm, reset=True, folder=folder)
            ratio = reset.currents["branch"] / normal.currents["branch"]
            shortfall = max(shortfall, RESET_BRANCH_MIN - ratio, 1.0 if reset.faults else -1.0)
            offset = max(offset, abs(normal.nodes["out"] - vcm), abs(reset.nodes["out"] - vcm))
        values["reset_branch"] = shortfall
        values["output_level"] = (offset - OUTPUT_OFFSET_MAX_V) / OUTPUT_OFFSET_MAX_V

        faults = sorted({fault for figures in corners.values() for fault in figures["faults"]})
        values["operating_point"] = 1.0 if faults else -1.0

        # headroom last, and only for a trial that holds everything else, because it costs 36 solves
        if all(value <= 0 for name, value in values.items() if name not in OUT_OF_REACH):
            margin = self.headroom(sizes)
        else:
            margin = min(model.operating_point(sizes, point, round(point.vdd / 2, 4), folder=folder).least_margin()[1]
                         for point in model.CORNERS.values())
        values["headroom"] = margin_excess(margin, limits["headroom_min"], guard["headroom"])
        return values, corners

    def objective(self, sizes, corners, values):
        """Current and area, each over its limit, and the shortfall of every constraint out of reach."""
        beyond = sum(max(0.0, values[name]) for name in OUT_OF_REACH)
        return corners["tt"]["idd_ua"] / self.limits["idd_max"] + area_um2(sizes) / self.limits["area_max"] + beyond


# SEARCH
SEED = 8
TRIALS = 200


def search(evaluator, trials=TRIALS, seed=SEED, log=print):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    records = []

    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial({key: value for key, value in START.items()})

    def objective(trial):
        params = suggest(trial)
        try:
            sizes = sizes_from(params, evaluator.folder, evaluator.context)
            values, corners = evaluator.constraints(sizes)
            score = evaluator.objective(sizes, corners, values)
        except (model.ModelError, devices.tables.TableError, ValueError) as error:
            values = {name: 10.0 for name in CONSTRAINT_NAMES}
            score = 10.0 + len(OUT_OF_REACH) * 10.0
            trial.set_user_attr("error", str(error))
        for name in HELD:
            trial.set_constraint(name, float(values[name]))
        records.append((trial.number, score, {name: values[name] for name in HELD}, params))
        if log:
            failing = [name for name in HELD if values[name] > 0]
            log(f"trial {trial.number:3d}: score {score:.3f}, "
                + ("feasible" if not failing else "misses " + ", ".join(failing)))
        return score

    study.optimize(objective, n_trials=trials)
    failed = [trial.user_attrs["error"] for trial in study.trials if "error" in trial.user_attrs]
    if len(failed) == trials:
        raise SizingError(f"every one of {trials} trials failed in the hand model, the first with: {failed[0]}")
    feasible = [record for record in records if all(value <= 0 for value in record[2].values())]
    if not feasible:
        unmet = [name for name in HELD if all(record[2][name] > 0 for record in records)]
        raise Infeasible(unmet or ["no single trial met every constraint at once"], trials)
    number, score, values, params = min(feasible, key=lambda record: (record[1], record[0]))
    return params, number, len(feasible)


CONSTRAINT_NAMES = ("gain_low", "gain_high", "f_high", "pm_dm", "pm_cmfb", "idd", "psrr", "area", "open_loop",
                    "pm_reset", "vocm", "vocm_range", "r_rst_low", "r_rst_high", "reset_branch", "output_level",
                    "operating_point", "headroom")
# Constraints that three recorded sizing attempts found out of reach (design note, Outputs' common mode). The
# search weighs their shortfall into its objective instead of holding them, and the row stays pending.
OUT_OF_REACH = {
    "vocm": "the outputs' common-mode error at 3.5 sigma came to 64 mV at best against 25 mV (attempts 4a to 4c)",
    "area": "no design met the packed core's 45000 um2 together with the working range of the outputs' common "
            "mode (attempts 4b and 4c)",
}
HELD = tuple(name for name in CONSTRAINT_NAMES if name not in OUT_OF_REACH)


# DESIGN FILE
GENERATOR = "alpine size"
BIAS_PINS = {port: port for port in topology.BIAS_PORTS}
TOLERANCES = {
    # stated before any ngspice run of the design; the prediction check holds ngspice to them at tt
    "gain_db": {"abs": 0.2},
    "f_high_hz": {"rel": 0.25},
    "pm_dm_deg": {"abs": 2.0},
    "pm_cm_deg": {"abs": 10.0},
    "idd_ua": {"rel": 0.10},
    "psrr_db": {"abs": 15.0},
    "open_loop_db": {"abs": 6.0},
    "margin_min_mv": {"abs": 30.0},
    "r_rst_ohm": {"rel": 1.0},
    "pm_reset_deg": {"abs": 10.0},
    "output_reset_v": {"abs": 0.05},
    "ramp_v_per_s": {"rel": 0.3},
    "release_delay_s": {"rel": 0.3},
}


def _device(name, model_name, size, nets, role, saturated, stack=None):
    drain, gate, source, body = nets
    entry = {"model": model_name, "finger_width_um": size["finger_width_um"], "fingers": size["fingers"],
             "length_um": size["length_um"], "units": 1, "d": drain, "g": gate, "s": source, "b": body,
             "role": role, "saturated": saturated}
    if stack:
        entry["stack"] = stack
    return entry


def _stack(name, model_name, count, nets, role):
    """A long device as count fingers of the table's longest L in series, every gate on one net."""
    drain, gate, source, body = nets
    chain = [source] + [f"{name.lower()}_{index}" for index in range(1, count)] + [drain]
    size = {"finger_width_um": topology.FINGER_WIDTH_UM, "fingers": 1, "length_um": CASCODE_BIAS_LENGTH_UM}
    return {f"{name}S{index + 1}": _device(f"{name}S{index + 1}", model_name, size,
                                           (chain[index + 1], gate, chain[index], body),
                                           role + ", series stack", False, stack=name)
            for index in range(count)}


def cells_of(sizes):
    def build(table):
        result = {}
        for name, (model_name, drain, gate, source, body, role, saturated) in table.items():
            size = sizes.devices[name]
            longest = CASCODE_BIAS_LENGTH_UM
            if size["length_um"] > longest + 1e-9:
                count = round(size["length_um"] / longest)
                result.update(_stack(name, model_name, count, (drain, gate, source, body), role))
            else:
                result[name] = _device(name, model_name, size, (drain, gate, source, body), role, saturated)
        return result

    core = build(topology.CORE)
    for side in ("p", "n"):
        for name, (model_name, drain, gate, source, body, role, saturated) in topology.reset_stack(
                side, sizes.reset_stack).items():
            core[name] = _device(name, model_name, sizes.devices[name], (drain, gate, source, body), role,
                                 saturated, stack=f"MRD{side.upper()}")
    plates = {"CF": sizes.cf_plate_um, "CM": sizes.cm_plate_um, "CS": sizes.su_plate_um}
    for name, (top, bottom, role) in topology.CORE_CAPACITORS.items():
        side = plates[name[:2]]
        core[name] = {"model": "cap_mim_m3_1", "width_um": side, "length_um": side, "top": top,
                      "bottom": bottom, "role": role}
    cells = {
        topology.BIAS_CELL: {"ports": dict(topology.BIAS_PORTS), "devices": build(topology.BIAS)},
        **split(core, sizes.reset_stack),
        "chargeamp": {"ports": dict(topology.TOP_PORTS), "devices": {},
                      "instances": {"XCORE": {"cell": topology.CORE_CELL,
                                              "pins": {port: topology.STRAPS.get(port, port)
                                                       for port in topology.CORE_PORTS}}}},
    }
    for cell, sets in topology.STRIPS.items():
        cells[cell]["strips"] = strips_of(cells[cell]["devices"], sets)
        if cell in topology.SYMMETRIC:
            cells[cell]["symmetric"] = True
        if cell in topology.APART:
            cells[cell]["apart"] = [list(pair) for pair in topology.APART[cell]]
    return cells


def strips_of(devices, sets):
    """The design file's strip lists: each set's devices, with a stack's name replaced by its fingers. A set
    given as a mapping (a row, an array or a plate) keeps its keys, with its devices listed the same way."""
    found = []
    for entry in sets:
        if not isinstance(entry, dict):
            names, written = entry, (lambda members: members)
        elif "array" in entry:
            names, written = entry["devices"], (lambda members: {"array": entry["array"], "devices": members})
        else:
            (kind, names), = entry.items()
            written = (lambda members: {kind: members})
        members = [key for key, device in devices.items() if _named(key, device, names)]
        named = set(members) | {devices[key].get("stack") for key in members}
        missing = [name for name in names if name not in named]
        if missing:
            raise SizingError(f"strip {' '.join(names)} names {missing[0]}, which is no device of its cell")
        found.append(written(members))
    return found


def _named(key, entry, names):
    """Whether names holds a device, or the series stack that it is a finger of."""
    return key in names or entry.get("stack") in names


# FUNCTIONAL CELLS
def _nets(device):
    return {device[key] for key in topology.NET_KEYS if key in device}


def _feedback_side(core, instance, stack):
    """One side's C_F, R_F, reset stack and replica, taken out of the flat core, with the cell's own names."""
    pins = topology.FEEDBACK_SIDES[instance][1]
    names = {topology.hand_name(instance, net): net for net in topology.feedback_nets(stack)}
    names.update({net: port for port, net in pins.items()})
    devices = {}
    for name in topology.feedback_devices(stack):
        entry = dict(core.pop(topology.hand_name(instance, name)))
        for key in topology.NET_KEYS:
            if key in entry:
                if entry[key] not in names:
                    raise SizingError(f"{name} of {instance} is on net {entry[key]}, which the feedback cell "
                                      "does not hold")
                entry[key] = names[entry[key]]
        if "stack" in entry:
            entry["stack"] = "MRD"
        devices[name] = entry
    return devices


def split(core, stack):
    """The flat core as functional cells, and the core that places them with CMP and CMN.

    A net is a port of a cell exactly when it is a port of the core or devices of another cell use it
    too; the core's own devices and the bias cell count as cells here."""
    rest = dict(core)
    cells, used, instances = {}, {}, {}
    for cell, (instance, names, ports) in topology.CELLS.items():
        taken = [key for key, entry in rest.items() if _named(key, entry, names)]
        cells[cell] = {"ports": dict(ports), "devices": {key: rest.pop(key) for key in taken}}
        instances[instance] = {"cell": cell, "pins": {port: port for port in ports}}
        used[instance] = set().union(*map(_nets, cells[cell]["devices"].values()))
    sides = {}
    for instance, (_, pins) in topology.FEEDBACK_SIDES.items():
        sides[instance] = _feedback_side(rest, instance, stack)
        instances[instance] = {"cell": topology.FEEDBACK_CELL, "pins": dict(pins)}
        used[instance] = {pins.get(net, topology.hand_name(instance, net))
                          for device in sides[instance].values() for net in _nets(device)}
    first, *others = sides.values()
    if any(other != first for other in others):
        raise SizingError("the two sides of the feedback network differ, so one cell cannot hold both")
    cells[topology.FEEDBACK_CELL] = {"ports": dict(topology.FEEDBACK_PORTS), "devices": first}

    used[topology.CORE_CELL] = set().union(*map(_nets, rest.values()))
    used[topology.BIAS_INSTANCE] = set(topology.BIAS_PORTS)
    for instance, placed in instances.items():
        others = set().union(*(nets for other, nets in used.items() if other != instance))
        needed = {net for net in used[instance] if net in topology.CORE_PORTS or net in others}
        declared = set(placed["pins"].values())
        if needed != declared:
            raise SizingError(f"{placed['cell']} has ports {sorted(declared)}, but its devices share "
                              f"{sorted(needed)} with the rest of the core")
    ordered = {topology.BIAS_INSTANCE: {"cell": topology.BIAS_CELL, "pins": dict(BIAS_PINS)}, **instances}
    cells[topology.CORE_CELL] = {"ports": dict(topology.CORE_PORTS), "devices": rest, "instances": ordered}
    return cells


def sizes_of_design(design, junctions=None, jobs=1):
    """The hand model's sizes from a design file: a series stack counts as one device of its whole length.
    The junction data come from the cached device runs unless given."""
    try:
        core = topology.core_devices(design)
    except topology.HierarchyError as error:
        raise SizingError(f"the design's core cannot be read: {error}") from None
    devices_by_name = {}
    for name, entry in core.items():
        if entry["model"] == "cap_mim_m3_1":
            continue
        size = {"model": entry["model"], "finger_width_um": entry["finger_width_um"],
                "fingers": entry["fingers"], "length_um": entry["length_um"]}
        stack = entry.get("stack")
        # the reset stacks keep their devices apart, as the sizer names them
        if stack and stack.startswith("MRD"):
            stack = None
        key = stack or name
        if stack and key in devices_by_name:
            devices_by_name[key]["length_um"] = round(devices_by_name[key]["length_um"] + entry["length_um"], 6)
        else:
            devices_by_name[key] = size
    plate = core["CMP"]["width_um"]
    c_m = passives.mim("nom").capacitance(plate, plate)
    stack = sum(1 for entry in core.values() if entry.get("stack") == "MRDP")
    sizing = design["sizing"]
    for key in ("feedback_parasitic_f", "output_load_f", "wiring_f"):
        if key not in sizing:
            raise SizingError(f"the design file's sizing holds no {key}; size it again")
    return model.Sizes(devices=devices_by_name, cm_f=c_m, cf_plate_um=core["CFP"]["width_um"],
                       cm_plate_um=plate, reset_stack=stack, su_plate_um=core["CS"]["width_um"],
                       feedback_parasitic=dict(sizing["feedback_parasitic_f"]),
                       output_load=dict(sizing["output_load_f"]), wiring=dict(sizing["wiring_f"]),
                       junctions=junctions if junctions is not None else junction_data(jobs))


LEVEL_NODES = ("vcm", "tail", "fp", "o1", "sp", "cm1g", "out", "cm2g", "vbp", "vbpc", "vbnc", "vref1", "t1", "c1x",
               "t2", "c2x")


def without_wiring(sizes):
    """The same sizes with every wiring allowance at zero, as the schematic has them."""
    import dataclasses
    return dataclasses.replace(sizes, wiring={net: 0.0 for net in sizes.wiring})


def corner_figures(sizes, evaluator):
    folder = str(evaluator.folder)
    corners = {corner: model.figures(sizes, corner, evaluator.coefficients, folder) for corner in model.CORNERS}
    for figures in corners.values():
        figures.pop("corner")
        figures.pop("faults")
    return corners


def predictions(sizes, evaluator):
    """Every predicted figure of a sized design: rows at the corners with the wiring allowance and as the
    schematic has them, headroom at every point and vcm, the reset operating point and the reset resistance."""
    folder = str(evaluator.folder)
    corners = corner_figures(sizes, evaluator)
    schematic = corner_figures(without_wiring(sizes), evaluator)
    headroom = []
    for point in model.headroom_points():
        for vcm in model.vcm_levels(point):
            op = model.operating_point(sizes, point, vcm, folder=folder)
            name, value = op.least_margin()
            headroom.append({"process": point.process, "temp": point.temp, "vdd": point.vdd, "vcm": vcm,
                             "margin_min_mv": round(value * 1e3, 1), "device": name})
    levels, reset = {}, {}
    for corner, point in model.CORNERS.items():
        vcm = round(point.vdd / 2, 4)
        normal = model.operating_point(sizes, point, vcm, folder=folder)
        levels[corner] = {name: normal.nodes[name] for name in LEVEL_NODES}
        held = model.operating_point(sizes, point, vcm, reset=True, folder=folder)
        reset[corner] = {"vcm": vcm, "output_reset_v": held.nodes["out"], "output_v": normal.nodes["out"],
                         "branch_reset_ua": held.currents["branch"] * 1e6,
                         "branch_ua": normal.currents["branch"] * 1e6,
                         "drain_currents_reset_ua": {name: op.id * 1e6 for name, op in held.ops.items()}}
    resistance = {}
    for process, temp in devices.tables.grid.points():
        point = model.Point(process, temp, model.CORNERS[process].vdd, model.CORNERS[process].ibias_scale)
        resistance[f"{process} {temp} C"] = model.reset_path(sizes, point, round(point.vdd / 2, 4), folder)["r_rst"]
    try:
        sequence = release.summary(release.sequence(sizes, folder))
    except release.ReleaseError as error:
        raise SizingError(f"the chosen design's release: {error}") from None
    return {"corners": _rounded(corners), "schematic": _rounded(schematic), "levels": _rounded(levels),
            "headroom": headroom, "reset": _rounded(reset),
            "r_rst_ohm": _rounded(resistance), "release": _rounded(sequence), "area_um2": round(area_um2(sizes), 0)}


def _rounded(value):
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    if isinstance(value, bool) or isinstance(value, int):
        return value
    if isinstance(value, float) or hasattr(value, "dtype"):
        return float(f"{float(value):.5g}")
    return value


def write_design(params, sizes, evaluator, out_path, search_record, found=None):
    from .. import design as designs
    result = {
        "kit": "sky130",
        "top": "chargeamp",
        "cells": cells_of(sizes),
        "sizing": {"search": search_record, "variables": _rounded(params),
                   "feedback_parasitic_f": dict(sizes.feedback_parasitic),
                   "output_load_f": dict(sizes.output_load),
                   "wiring_f": {net: float(f"{value:.5g}") for net, value in sorted(sizes.wiring.items())}},
        "tolerances": TOLERANCES,
        "predictions": found or predictions(sizes, evaluator),
    }
    designs.save(result, out_path, GENERATOR)
    return result


def build(out_path, limits_path, config_path, mismatch_path, trials=None, seed=None, jobs=1, log=print,
          guard_path=GUARD_PATH, wiring_path=wiring.PATH):
    import multiprocessing
    import tomllib
    trials = TRIALS if trials is None else trials
    seed = SEED if seed is None else seed
    limits = load_limits(limits_path, config_path)
    try:
        with open(mismatch_path, "rb") as handle:
            coefficients = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"mismatch coefficients missing: {mismatch_path}; run make tables") from None
    for name in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
        if name not in coefficients or "a_vt_mv_um" not in coefficients[name]:
            raise SizingError(f"{mismatch_path} has no A_VT for {name}")
    context = Context.measure(jobs, wiring_path)
    guard, guard_source = load_guard(guard_path)
    processes = multiprocessing.get_context("fork")
    pool = processes.Pool(jobs) if jobs > 1 else None
    try:
        evaluator = Evaluator(limits, coefficients, context, pool=pool, guard=guard)
        params, number, feasible = search(evaluator, trials, seed, log)
        sizes = sizes_from(params, context=context)
        record = {"sampler": "optuna TPE, multivariate, with constraints", "seed": seed, "trials": trials,
                  "feasible_trials": feasible, "chosen_trial": number, "guard": _rounded(guard),
                  "guard_file": guard_source, "wiring_file": str(wiring_path), "out_of_reach": dict(OUT_OF_REACH)}
        # the search judges headroom at the ends of the vcm range; the design must hold at every level
        found = predictions(sizes, evaluator)
        least = min(found["headroom"], key=lambda row: row["margin_min_mv"])
        if least["margin_min_mv"] < limits["headroom_min"] * 1e3:
            raise SizingError(f"the chosen design keeps only {least['margin_min_mv']} mV on {least['device']} at "
                              f"{least['process']} {least['temp']} C {least['vdd']} V, vcm {least['vcm']} V")
        return write_design(params, sizes, evaluator, out_path, record, found)
    finally:
        if pool:
            pool.close()
            pool.join()
