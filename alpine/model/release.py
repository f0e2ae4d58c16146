import math

from . import chargeamp as model
from . import passives

OFF_SHARE = 1e-3  # of the tail, which the start-up pair may still carry when the reset path opens
SETTLE_TIME_CONSTANTS = 10  # of R_rst C_F, for the loop through the reset path once the pair is off
DELAY_MARGIN = 1.5
DELAY_GRID_S = 1e-3
# the fastest ramp that kept every mismatch sample of the design study out of the latched state, over four
RAMP_MAX_V_PER_S = 700.0


class ReleaseError(model.ModelError):
    pass


def shared_pair(circuit, tail_current, fp, vcm, passes=4):
    """|VGS| and tail level of the start-up pair at balance in reset, where it shares the tail with the
    input pair at the same gate voltage, so each device carries a quarter of the tail."""
    tail = 0.3
    for _ in range(passes):
        vgs = circuit.vgs_for("M1S", tail_current / 4, max(fp - tail, 0.05), max(tail, 0.0))
        tail = vcm - vgs
    return vgs, tail


def ramp(sizes, point, vcm, folder=None):
    """su's ramp after rst falls and the levels at which the start-up pair is off and the reset path opens.

    su starts at vcm with both pairs sharing the tail. MSR, a copy of MRQ3's current through the diode
    MSD, and the leakage of the clamp MS3 discharge the start-up pair's gates and CS. The pair counts as off
    once it carries under OFF_SHARE of the tail at the input pair's normal operating point. The detector
    MSN turns over where it carries MSP's current, and then the reset path opens."""
    op = model.operating_point(sizes, point, vcm, folder=folder)
    circuit = op.circuit
    tail_current = op.currents["tail"]
    fp, tail = op.nodes["fp"], op.nodes["tail"]

    vgs_shared, tail_shared = shared_pair(circuit, tail_current, fp, vcm)
    pair = circuit.op("M1S", vgs_shared, max(fp - tail_shared, 0.05), max(tail_shared, 0.0))
    capacitance = 2 * pair.cgg + passives.mim_of(point.process).capacitance(sizes.su_plate_um, sizes.su_plate_um)

    reset = model.reset_path(sizes, point, vcm, folder)
    vgs_sd = 0.4
    for _ in range(3):
        source = circuit.current("MRQ3", reset["vsg_rq"], max(point.vdd - vgs_sd, 0.05))
        vgs_sd = circuit.diode("MSD", source, vgs_sd)
    current = circuit.current("MSR", vgs_sd, vcm) + circuit.current("MS3", 0.0, vcm)
    if not current > 0 or not capacitance > 0:
        raise ReleaseError(f"{point.name}: the ramp sink carries {current:g} A into {capacitance:g} F")
    slope = current / capacitance

    vgs_off = circuit.vgs_for("M1S", OFF_SHARE * tail_current / 2, max(fp - tail, 0.05), max(tail, 0.0))
    off_level = tail + vgs_off
    load = circuit.current("MSP", reset["vsg_rq"], point.vdd / 2)
    detect_level = circuit.vgs_for("MSN", load, point.vdd / 2)
    if not detect_level < off_level < vcm:
        raise ReleaseError(f"{point.name}: the start-up pair is off below {off_level:.3f} V and the reset path "
                           f"opens below {detect_level:.3f} V, out of order against vcm {vcm:.3f} V")
    return {"current_a": current, "capacitance_f": capacitance, "slope_v_per_s": slope,
            "off_level_v": off_level, "detect_level_v": detect_level,
            "off_time_s": (vcm - off_level) / slope, "delay_s": (vcm - detect_level) / slope,
            "r_rst_ohm": reset["r_rst"]}


def settle_time(sizes, point, r_rst):
    """Ten time constants of the loop closed through the reset path, R_rst C_F, at the point's corner."""
    c_f = passives.mim_of(point.process).capacitance(sizes.cf_plate_um, sizes.cf_plate_um) + sizes.parasitic(point)
    return SETTLE_TIME_CONSTANTS * r_rst * c_f


def place_name(point, vcm):
    return f"{point.name}, vcm {vcm:.3f} V"


def sequence(sizes, folder=None):
    """The release at every headroom point and vcm level and at the three corners: the ramp, the time from
    rst's fall until the reset path opens, and the time the loop has between the pair's turn-off and that
    opening. The stated delay is the longest, with a margin, rounded up."""
    points = {}
    places = [(point, vcm) for point in model.headroom_points() for vcm in model.vcm_levels(point)]
    places += [(point, round(point.vdd / 2, 4)) for point in model.CORNERS.values()]
    for point, vcm in places:
        found = ramp(sizes, point, vcm, folder)
        found["settle_s"] = settle_time(sizes, point, found["r_rst_ohm"])
        found["spare_s"] = found["delay_s"] - found["off_time_s"] - found["settle_s"]
        points[place_name(point, vcm)] = found
    fastest = max(points, key=lambda key: points[key]["slope_v_per_s"])
    if points[fastest]["slope_v_per_s"] > RAMP_MAX_V_PER_S:
        raise ReleaseError(f"su falls at {points[fastest]['slope_v_per_s']:.1f} V/s at {fastest}, faster than "
                           f"{RAMP_MAX_V_PER_S:g} V/s")
    tightest = min(points, key=lambda key: points[key]["spare_s"])
    if points[tightest]["spare_s"] < 0:
        raise ReleaseError(f"at {tightest} the reset path opens {-points[tightest]['spare_s'] * 1e3:.2f} ms too "
                           "soon after the start-up pair turns off")
    longest = max(points, key=lambda key: points[key]["delay_s"])
    shortest = min(points, key=lambda key: points[key]["delay_s"])
    delay = DELAY_GRID_S * math.ceil(DELAY_MARGIN * points[longest]["delay_s"] / DELAY_GRID_S - 1e-9)
    return {"points": points, "fastest": fastest, "tightest": tightest, "longest": longest, "shortest": shortest,
            "delay_s": delay}


def summary(found):
    """What the design file keeps of a sequence: the three corners, the fastest ramp, the least spare time,
    the longest and the shortest delay and the stated delay."""
    corners = {corner: found["points"][place_name(point, round(point.vdd / 2, 4))]
               for corner, point in model.CORNERS.items()}
    extremes = {key: {"at": found[key], **found["points"][found[key]]}
                for key in ("fastest", "tightest", "longest", "shortest")}
    return {"corners": corners, **extremes, "delay_s": found["delay_s"]}
