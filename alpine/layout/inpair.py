from dataclasses import dataclass

import klayout.db as db

from .. import design as designs
from .common import (NMOS, TAP_WIDTH, LayoutError, Sketch, Unit, dummy_straps, dummy_unit, label, layer_index, new_layout, nwell_ring,
                     ptap_ring, span, write_gds)
from .vias import via_at

PATTERN = "DABBAD"  # top row; the bottom row is the top row turned by 180 degrees
NWELL_NET = "vdd"

# DIMENSIONS IN NM
UNIT_GAP = 600
STRIP_WIDTH = 260  # met1 below the source and drain strips, as narrow as a via1 pad
TRUNK_WIDTH = 320  # met2
TRUNK_SPACE = 300
CENTRE_SPACE = 300  # between the innermost trunks of the two rows
TRUNK_TO_DIFF = 400
GATE_TO_TRUNK = 300
RISER_WIDTH = 320
LINE_WIDTH = 400  # met3
LINE_OVERHANG = 365
OVERLAP = 200
PIN_SIZE = 300
RING_CLEARANCE = 800
PTAP_TO_NWELL = 600
NWELL_ENCLOSURE = 500


# DESIGN

def roles(design):
    """Nets of the pair by role, after checking that the design fits the array."""
    cell = design["cell"]
    devices = design["devices"]
    if sorted(devices) != ["M1", "M2", "MD"]:
        raise LayoutError(f"{cell}: the input pair has exactly the devices M1, M2 and MD, not {', '.join(devices)}")
    model = devices["M1"]["model"]
    if model not in NMOS:
        raise LayoutError(f"{cell}: M1 is {model!r}, and only {' or '.join(NMOS)} sits in the p-tap ring")
    for name in ("M1", "M2", "MD"):
        if devices[name]["model"] != model:
            raise LayoutError(f"{cell}: {name} is {devices[name]['model']!r}, not {model!r} like M1")
        if devices[name]["units"] != 4:
            raise LayoutError(f"{cell}: {name} must have 4 units, not {devices[name]['units']}")
    first, second, dummy = devices["M1"], devices["M2"], devices["MD"]
    for key in ("finger_width_um", "length_um", "fingers"):
        if first[key] != second[key]:
            raise LayoutError(f"{cell}: M1 and M2 differ in {key}")
    if first["s"] != second["s"]:
        raise LayoutError(f"{cell}: M1 and M2 must share their source")
    body = first["b"]
    if second["b"] != body or any(dummy[terminal] != body for terminal in designs.TERMINALS):
        raise LayoutError(f"{cell}: both bodies and every dummy terminal must be on one net")
    if NWELL_NET not in design["ports"]:
        raise LayoutError(f"{cell}: no port {NWELL_NET} for the n-well ring")
    nets = {
        "A": {"device": "M1", "drain": first["d"], "gate": first["g"]},
        "B": {"device": "M2", "drain": second["d"], "gate": second["g"]},
        "D": {"device": "MD"},
        "source": first["s"], "body": body, "well": NWELL_NET,
    }
    used = [first["d"], first["g"], second["d"], second["g"], first["s"], body, NWELL_NET]
    if len(set(used)) != len(used):
        raise LayoutError(f"{cell}: drains, gates, source, body and {NWELL_NET} must be seven different nets")
    spare = sorted(set(design["ports"]) - set(used))
    if spare:
        raise LayoutError(f"{cell}: ports {', '.join(spare)} have no place in the input pair")
    return nets


# UNIT POSITIONS

@dataclass
class Plan:
    pitch: int  # of the paired units
    lefts: list  # diffusion left edges along the top row
    diff_bottom: int
    levels: dict  # trunk centres in the top half
    trunk_end: int


def arrange(units):
    """Unit positions and trunk levels of the top row, with the array's centre at the origin."""
    width = units["A"]["diff"].width()
    dummy = units["D"]["diff"].width()
    pitch = width + UNIT_GAP
    half_gap = UNIT_GAP // 2
    lefts = [-half_gap - 2 * pitch - dummy, -half_gap - pitch - width, -half_gap - width,
             half_gap, half_gap + pitch, half_gap + 2 * pitch]
    step = TRUNK_WIDTH + TRUNK_SPACE
    inner = CENTRE_SPACE // 2 + TRUNK_WIDTH // 2
    levels = {"B": inner, "A": inner + step, "source": inner + 2 * step}
    diff_bottom = levels["source"] + TRUNK_WIDTH // 2 + TRUNK_TO_DIFF
    gate_top = diff_bottom - units["A"]["diff"].bottom + max(box.top for box in units["A"]["gates"])
    levels["gate A"] = gate_top + GATE_TO_TRUNK + TRUNK_WIDTH // 2
    levels["gate B"] = levels["gate A"] + step
    return Plan(pitch, lefts, diff_bottom, levels, 2 * pitch + half_gap)


# ONE ROW AND ITS TRUNKS

def _paired_unit(sketch, unit, plan):
    drain_level = plan.levels[unit.role]
    for index, strip in enumerate(unit.strips):
        level = plan.levels["source"] if index % 2 == 0 else drain_level
        x = strip.center().x
        sketch.add("met1", db.Box(x - STRIP_WIDTH // 2, level - TRUNK_WIDTH // 2,
                                  x + STRIP_WIDTH // 2, strip.bottom + OVERLAP))
        sketch.extend(via_at("met1", "met2", x, level, {"met1": "y", "met2": "x"}))

    bar = span(unit.gates)
    sketch.add("met1", bar)
    level = plan.levels[f"gate {unit.role}"]
    x = bar.center().x
    sketch.add("met1", db.Box(x - RISER_WIDTH // 2, bar.top - OVERLAP, x + RISER_WIDTH // 2, level + TRUNK_WIDTH // 2))
    sketch.extend(via_at("met1", "met2", x, level))


def row(plan, nets, units):
    sketch = Sketch()
    implant = db.Box()
    for position, role in enumerate(PATTERN):
        device = nets[role]["device"]
        shapes = units[device]
        trans = db.Trans(plan.lefts[position] - shapes["diff"].left, plan.diff_bottom - shapes["diff"].bottom)
        unit = Unit(device, role, shapes["cell"], db.Trans(), shapes["diff"], shapes["strips"], shapes["gates"])
        unit = unit.transformed(trans, device)
        sketch.units.append(unit)
        implant += shapes["implant"].transformed(trans)
        if role == "D":
            dummy_unit(sketch, unit)
        else:
            _paired_unit(sketch, unit, plan)

    for level in plan.levels.values():
        sketch.add("met2", db.Box(-plan.trunk_end, level - TRUNK_WIDTH // 2, plan.trunk_end, level + TRUNK_WIDTH // 2))

    # one implant over the row, because the units' own leave gaps narrower than nsdm.1 between them
    sketch.add("nsdm", implant)
    return sketch


# LINKS BETWEEN THE ROWS

def links(plan):
    """met3 lines that join each net's trunk in the top row to its trunk in the bottom row.

    The bottom row carries side B's nets on side A's trunks, so each line runs from one level
    down to the other level's image. Returns the lines and a port position on each.
    """
    levels = plan.levels
    lines = {
        "source": (0, levels["source"], -levels["source"]),
        "drain A": (plan.pitch, levels["A"], -levels["B"]),
        "drain B": (-plan.pitch, levels["B"], -levels["A"]),
        "gate A": (2 * plan.pitch, levels["gate A"], -levels["gate B"]),
        "gate B": (-2 * plan.pitch, levels["gate B"], -levels["gate A"]),
    }
    sketch = Sketch()
    for x, top, bottom in lines.values():
        sketch.add("met3", db.Box(x - LINE_WIDTH // 2, bottom - LINE_OVERHANG, x + LINE_WIDTH // 2, top + LINE_OVERHANG))
        for y in (top, bottom):
            sketch.extend(via_at("met2", "met3", x, y, {"met2": "x", "met3": "y"}))
    return sketch, {name: (x, 0) for name, (x, _, _) in lines.items()}


# BUILD

def build(design_path, devices_dir, out_path):
    design = designs.load(design_path)
    nets = roles(design)
    layout, top, units = new_layout(design, devices_dir, out_path)
    plan = arrange({role: units[nets[role]["device"]] for role in "ABD"})

    # rows and links
    upper = row(plan, nets, units)
    lower = upper.rotated({"M1": "M2", "M2": "M1", "MD": "MD"})
    lines, ports = links(plan)
    array = Sketch(upper.shapes + lower.shapes + lines.shapes, upper.units + lower.units)

    # rings
    ptap_inner = array.bbox(layout).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ptap_outer = ptap_inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    nwell_inner = ptap_outer.enlarged(PTAP_TO_NWELL + NWELL_ENCLOSURE, PTAP_TO_NWELL + NWELL_ENCLOSURE)
    array.extend(dummy_straps(array.units, ptap_inner))
    array.extend(ptap_ring(ptap_inner))
    array.extend(nwell_ring(nwell_inner, NWELL_ENCLOSURE))
    array.draw(layout, top)

    # ports
    names = {"source": nets["source"], "drain A": nets["A"]["drain"], "drain B": nets["B"]["drain"],
             "gate A": nets["A"]["gate"], "gate B": nets["B"]["gate"]}
    for role, (x, y) in ports.items():
        label(layout, top, "met3", names[role], x, y, PIN_SIZE)
    label(layout, top, "met1", nets["body"], 0, ptap_inner.top + TAP_WIDTH // 2, PIN_SIZE)
    label(layout, top, "met1", nets["well"], 0, nwell_inner.top + TAP_WIDTH // 2, PIN_SIZE)
    margin = TAP_WIDTH + NWELL_ENCLOSURE
    top.shapes(layer_index(layout, "boundary")).insert(nwell_inner.enlarged(margin, margin))
    return write_gds(layout, out_path)
