import numpy as np

from .. import design, kit, spice

FINGER_WIDTH_UM = 2.0
LENGTH_UM = 1.0
UNITS = 4
SIDE_CURRENT_UA = 12.0
TARGET_GMID = 17.0
VDS = 1.0
VSB = 0.2

DECK = """* input pair finger sweep at tt
.lib "{lib}" tt
.temp 27
vd d 0 {vd}
vg g 0 0.6
vs s 0 {vs}
xm d g s 0 sky130_fd_pr__nfet_01v8 L={length} W={width} nf=1
.control
dc vg {vg_start} 1.4 0.002
let id = -i(vd)
wrdata finger.txt id
.endc
.end
"""


def sweep(folder):
    text = DECK.format(lib=kit.model_lib(), vd=VSB + VDS, vs=VSB, vg_start=VSB + 0.2,
                       length=LENGTH_UM, width=FINGER_WIDTH_UM)
    spice.run(text, folder, name="finger")
    data = np.loadtxt(folder / "finger.txt")
    if data.ndim != 2 or data.shape[0] < 100:
        raise spice.SpiceError(f"finger sweep in {folder} wrote too few points")
    vgs = data[:, 0] - VSB
    current = data[:, 1]
    gm = np.gradient(current, vgs)
    return vgs, current, gm / current


def choose(vgs, current, gmid, side_current=SIDE_CURRENT_UA * 1e-6, units=UNITS, target=TARGET_GMID):
    """Finger count, a multiple of the units, whose gm/ID at the side current lies nearest the target."""
    candidates = []
    for fingers in range(units, 64 + 1, units):
        per_finger = side_current / fingers
        if not current[0] < per_finger < current[-1]:
            continue
        point_gmid = float(np.interp(per_finger, current, gmid))
        point_vgs = float(np.interp(per_finger, current, vgs))
        candidates.append((abs(point_gmid - target), fingers, point_gmid, point_vgs))
    if not candidates:
        raise ValueError("no finger count reaches the side current within the sweep")
    _, fingers, point_gmid, point_vgs = min(candidates)
    return fingers, point_gmid, point_vgs


def build(folder, out_path, generator="alpine size-inpair"):
    vgs, current, gmid = sweep(folder)
    fingers, point_gmid, point_vgs = choose(vgs, current, gmid)
    pair = {"model": "nfet_01v8", "finger_width_um": FINGER_WIDTH_UM, "fingers": fingers,
            "length_um": LENGTH_UM, "units": UNITS, "s": "tail", "b": "vss"}
    result = {
        "cell": "inpair",
        "kit": "sky130",
        "ports": {"inp": "in", "inn": "in", "dp": "out", "dn": "out",
                  "tail": "inout", "vss": "inout", "vdd": "inout"},
        "devices": {
            "M1": {**pair, "d": "dp", "g": "inp"},
            "M2": {**pair, "d": "dn", "g": "inn"},
            "MD": {"model": "nfet_01v8", "finger_width_um": FINGER_WIDTH_UM, "fingers": 4,
                   "length_um": LENGTH_UM, "units": 4, "d": "vss", "g": "vss", "s": "vss", "b": "vss"},
        },
        "operating_point": {
            "corner": "tt",
            "side_current_ua": SIDE_CURRENT_UA,
            "vds_v": VDS,
            "vsb_v": VSB,
            "gm_over_id": round(point_gmid, 2),
            "vgs_v": round(point_vgs, 3),
        },
    }
    design.save(result, out_path, generator)
    return result
