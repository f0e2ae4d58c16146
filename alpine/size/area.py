import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from .. import design as designs
from ..layout import blocks, strips
from ..layout import inpair as pair_layout
from ..layout.common import NMOS, PMOS, TAP_WIDTH, LayoutError
from ..layout.core import AXIS_GAP
from ..layout.vias import GRID, via_at
from . import inpair as pair_sizer

BLOCKS = ("chargeamp_bias", "chargeamp_stage1", "chargeamp_stage2", "chargeamp_cmfb1", "chargeamp_cmfb2",
          "chargeamp_reset", "chargeamp_feedback")
FEEDBACK = "chargeamp_feedback"
STAGE1 = "chargeamp_stage1"
DESIGN = Path("designs/chargeamp.json")

# OUTLINES AS DRAWN, WIDTH AND HEIGHT IN UM
# Sign-off's boundaries of the blocks drawn from designs/chargeamp.json of attempt 4. They hold only while
# the design file is the one they were drawn from, and must be read again after every redraw.
DRAWN = {
    "chargeamp_bias": (52.69, 69.525),
    "chargeamp_stage1": (134.0, 122.69),
    "chargeamp_stage2": (34.92, 20.705),
    "chargeamp_cmfb1": (53.79, 70.69),
    "chargeamp_cmfb2": (29.67, 40.485),
    "chargeamp_reset": (56.72, 87.435),
    "chargeamp_feedback": (62.36, 31.265),
}
DRAWN_PAIR = (29.09, 19.10)  # inpair, rings included

# MAGIC UNITS IN NM
# Read off the units that Magic drew for these blocks, and checked on units of 0.42 um to 4 um width and up
# to 40 fingers. A unit's diffusion is W tall and L wide per finger plus one contact per source or drain,
# and the generator's own outline adds a margin that depends on the model only.
CONTACT = 290
UNIT_MARGIN = {  # sides, below the diffusion, above it
    "nfet_01v8": (125, 130, 460),
    "nfet_01v8_lvt": (125, 180, 460),
    "pfet_01v8": (180, 310, 505),
    "pfet_01v8_lvt": (180, 310, 505),
}
GATE_PAD_ABOVE = {"nfet_01v8": 390, "nfet_01v8_lvt": 390, "pfet_01v8": 435, "pfet_01v8_lvt": 435}

# MIM PLATES IN NM
PLATE_SIDES = 930  # met3 bottom plate and its contact beyond the capm side
PLATE_ENDS = 200
PLATE_CONTACT_INSET = 395  # the top plate's met4 contact below the unit's top edge
# Magic's cap_mim_m3_1 generator cuts a longer side down to 30 um, which the device run then refuses.
PLATE_SIDE_MAX_UM = 30.0

# CORE PACKING IN UM
BLOCK_SPACE_UM = 5.0  # between two blocks, plates or bands
PLATE_RING_UM = 2.0  # round each compensation plate


class AreaError(ValueError):
    pass


# CHECKS

def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _positive(cell, name, device, key):
    if key not in device:
        raise AreaError(f"{cell}: device {name} has no {key}")
    value = device[key]
    if not _real(value) or value <= 0:
        raise AreaError(f"{cell}: device {name} has {key} {value!r}, not a positive number")


def _check_device(cell, name, device):
    if not isinstance(device, dict):
        raise AreaError(f"{cell}: device {name} is {device!r}, not a mapping")
    model = device.get("model")
    if model in designs.CAPACITORS:
        for key in ("width_um", "length_um"):
            _positive(cell, name, device, key)
        for key in designs.PLATES:
            if not isinstance(device.get(key), str):
                raise AreaError(f"{cell}: capacitor {name} has no net on its {key} plate")
        if max(device["width_um"], device["length_um"]) > PLATE_SIDE_MAX_UM:
            raise AreaError(f"{cell}: capacitor {name} is {device['width_um']:g} um by {device['length_um']:g} um, "
                            f"and Magic draws a plate of at most {PLATE_SIDE_MAX_UM:g} um a side")
        return
    if model not in NMOS + PMOS:
        raise AreaError(f"{cell}: device {name} has model {model!r}, which no strip holds")
    for key in ("finger_width_um", "length_um"):
        _positive(cell, name, device, key)
    if "fingers" not in device:
        raise AreaError(f"{cell}: device {name} has no fingers")
    fingers = device["fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise AreaError(f"{cell}: device {name} has fingers {fingers!r}, not a whole number of at least 1")
    for terminal in designs.TERMINALS:
        if not isinstance(device.get(terminal), str):
            raise AreaError(f"{cell}: device {name} has no net on its {terminal} terminal")
    if "stack" in device and not isinstance(device["stack"], str):
        raise AreaError(f"{cell}: device {name} has stack {device['stack']!r}, not a name")


def _check_cell(cells, cell):
    if not isinstance(cells, dict):
        raise AreaError(f"the cells must be a mapping of cell names, not {type(cells).__name__}")
    if cell not in cells:
        raise AreaError(f"the design has no cell {cell}")
    body = cells[cell]
    if not isinstance(body, dict):
        raise AreaError(f"{cell} is {body!r}, not a mapping")
    for key, kind in (("ports", dict), ("devices", dict), ("strips", list)):
        if not isinstance(body.get(key), kind):
            raise AreaError(f"{cell} has no '{key}' {kind.__name__}")
    for name, device in body["devices"].items():
        _check_device(cell, name, device)


# UNITS AND STRIPS, IN NM

def _nm(value_um):
    return round(value_um * 1000)


def _diffusion(length_um, fingers):
    return fingers * _nm(length_um) + (fingers + 1) * CONTACT


def _via_reach():
    """How far the via pads under a line reach beyond its centre: below a source or drain line, above a gate
    line and above the input pair's met3 links."""
    below = -min(box.bottom for _, box in via_at("met1", "met2", 0, 0, {"met1": "y", "met2": "x"}))
    above = max(box.top for _, box in via_at("met1", "met2", 0, 0))
    link = max(box.top for _, box in via_at("met2", "met3", 0, 0, {"met2": "x", "met3": "y"}))
    return below, above, link


VIA_BELOW, VIA_ABOVE, LINK_VIA_ABOVE = _via_reach()


def _lines_top(count, first):
    """The top edge of the last of count stacked met2 lines whose first centre is first."""
    return first + (count - 1) * (strips.LINE_WIDTH + strips.LINE_SPACE) + strips.LINE_WIDTH // 2


def _row_span(plan, pattern):
    """Left and right edges of a row's units, centred as the strip centres them."""
    margin = UNIT_MARGIN[plan.model][0]
    unit = _diffusion(plan.length_um, plan.unit_fingers)
    dummy = _diffusion(plan.length_um, strips.DUMMY_FINGERS)
    total = sum(dummy if letter == strips.DUMMY else unit for letter in pattern)
    total += strips.UNIT_GAP * (len(pattern) - 1)
    left = -(total // 2)
    left -= left % GRID
    return left - margin, left + total + margin


def _row_height(plan, pattern):
    """Bottom and top of a row from the centre line between the two rows of a pair."""
    members = [plan.member(letter) for letter in dict.fromkeys(pattern) if letter != strips.DUMMY]
    terminal_nets = {net for member in members for net in (member.nets["s"], member.nets["d"])}
    gate_nets = {member.nets["g"] for member in members}
    first = strips.CENTRE_SPACE // 2 + strips.LINE_WIDTH // 2
    bottom = min(first - strips.LINE_WIDTH // 2, first - VIA_BELOW)
    diff_bottom = _lines_top(len(terminal_nets), first) + strips.LINE_TO_DIFF
    diff_top = diff_bottom + _nm(plan.width_um)
    gate_first = diff_top + GATE_PAD_ABOVE[plan.model] + strips.GATE_TO_LINE + strips.LINE_WIDTH // 2
    gate_last = _lines_top(len(gate_nets), gate_first) - strips.LINE_WIDTH // 2
    top = max(gate_last + strips.LINE_WIDTH // 2, gate_last + VIA_ABOVE, diff_top + UNIT_MARGIN[plan.model][2])
    return bottom, top


def strip_outline(plan):
    """A strip's outline as the strip drawer makes it, as (left, right, bottom, top) in nm."""
    left = right = None
    heights = []
    for index, pattern in enumerate(plan.rows):
        low, high = _row_span(plan, pattern)
        if index % 2:
            low, high = -high, -low
        left = low if left is None else min(left, low)
        right = high if right is None else max(right, high)
        heights.append(_row_height(plan, pattern))

    # rows in pairs, the second turned below the first
    pair_heights = []
    for start in range(0, len(heights), 2):
        pair = heights[start:start + 2]
        if len(pair) == 1:
            pair_heights.append(pair[0][1] - pair[0][0])
        else:
            pair_heights.append(pair[0][1] + pair[1][1])
    height = sum(pair_heights) + strips.PAIR_SPACE * (len(pair_heights) - 1)

    margin = strips.RING_CLEARANCE + TAP_WIDTH + (strips.NWELL_ENCLOSURE if plan.pmos else 0)
    return left - margin, right + margin, 0, height + 2 * margin


def _strip_exits(plan, two_sided):
    """The nets of a strip's lines and ring stubs, once for every exit."""
    found = []
    for pattern in plan.rows:
        members = [plan.member(letter) for letter in dict.fromkeys(pattern) if letter != strips.DUMMY]
        found += list(dict.fromkeys(net for member in members for net in (member.nets["s"], member.nets["d"])))
        found += list(dict.fromkeys(member.nets["g"] for member in members))
    found += [plan.body] * (2 if two_sided else 1)
    return found


# INPUT PAIR AND PLATES, IN NM

def _pair_size(cell, array, devices):
    if array != "inpair":
        raise AreaError(f"{cell}: array {array} is not the input pair, the only array whose size is known")
    first_name = next(iter(devices))
    first = devices[first_name]
    for name, device in devices.items():
        for key in pair_sizer.SIZE:
            if device[key] != first[key]:
                raise AreaError(f"{cell}: array devices {first_name} and {name} differ in {key}")
    if first["model"] not in NMOS:
        raise AreaError(f"{cell}: array device {first_name} is {first['model']!r}, and the input pair is NMOS")
    if first["fingers"] % pair_sizer.UNITS:
        raise AreaError(f"{cell}: array device {first_name} has {first['fingers']} fingers, not a multiple of "
                        f"{pair_sizer.UNITS} units")
    return first


def pair_outline(cell, array, devices):
    """The input pair's outline from its paired devices, rings included, as (left, right, bottom, top) in nm."""
    device = _pair_size(cell, array, devices)
    model, length = device["model"], device["length_um"]
    unit = _diffusion(length, device["fingers"] // pair_sizer.UNITS)
    dummy = _diffusion(length, pair_sizer.DUMMY_FINGERS // pair_sizer.UNITS)
    pitch = unit + pair_layout.UNIT_GAP
    half_width = pair_layout.UNIT_GAP // 2 + 2 * pitch + dummy + UNIT_MARGIN[model][0]

    step = pair_layout.TRUNK_WIDTH + pair_layout.TRUNK_SPACE
    source = pair_layout.CENTRE_SPACE // 2 + pair_layout.TRUNK_WIDTH // 2 + 2 * step
    diff_bottom = source + pair_layout.TRUNK_WIDTH // 2 + pair_layout.TRUNK_TO_DIFF
    gate_top = diff_bottom + _nm(device["finger_width_um"]) + GATE_PAD_ABOVE[model]
    gate_last = gate_top + pair_layout.GATE_TO_TRUNK + pair_layout.TRUNK_WIDTH // 2 + step
    half_height = gate_last + max(pair_layout.LINE_OVERHANG, LINK_VIA_ABOVE, VIA_ABOVE)

    margin = (pair_layout.RING_CLEARANCE + 2 * TAP_WIDTH + pair_layout.PTAP_TO_NWELL
              + 2 * pair_layout.NWELL_ENCLOSURE)
    return -half_width - margin, half_width + margin, 0, 2 * (half_height + margin)


def plate_outline(device):
    """A MIM plate with its top plate's met4 jog, as (left, right, bottom, top) in nm."""
    half = _nm(device["width_um"]) // 2 + PLATE_SIDES
    unit_top = _nm(device["length_um"]) + 2 * PLATE_ENDS
    jog_top = unit_top - PLATE_CONTACT_INSET + blocks.PLATE_JOG + blocks.MET4_WIDTH // 2
    return -half, half, 0, max(unit_top, jog_top)


# BLOCKS

def _pair_exits(entry):
    device = next(iter(entry.devices.values()))
    nets = [device["s"]]
    for other in entry.devices.values():
        nets += [other["d"], other["g"]]
    return nets + ["vss", pair_layout.NWELL_NET]


def _parts(cell, plans, entries, two_sided):
    """(outline, exit nets) of every part of a block."""
    by_name = {plan.name: plan for plan in plans}
    parts = []
    for entry in entries:
        if entry.kind in ("strip", "row"):
            plan = by_name[next(iter(entry))]
            parts.append((strip_outline(plan), _strip_exits(plan, two_sided)))
        elif entry.kind == "array":
            parts.append((pair_outline(cell, entry.array, entry.devices), _pair_exits(entry)))
        else:
            for device in entry.devices.values():
                parts.append((plate_outline(device), [device["top"], device["bottom"]]))
    return parts


def _track_reach(parts, ports, two_sided, apart, half):
    """The outer edges of the outermost tracks right and left of the axis, in nm."""
    connections = {}
    for index, (_, nets) in enumerate(parts):
        for net in nets:
            connections.setdefault(net, []).append(index)
    first = half + blocks.CHANNEL_SPACE + blocks.TRACK_WIDTH // 2
    if not two_sided:
        tracks = blocks.assign_tracks(connections, ports, apart)
        return first + (len(tracks) - 1) * blocks.TRACK_PITCH + blocks.TRACK_WIDTH // 2, None
    sides = strips.side_nets(set(connections))
    right = left = None
    for net, index in blocks.mirrored_tracks(connections, ports).items():
        edge = first + index * blocks.TRACK_PITCH + blocks.TRACK_WIDTH // 2
        if sides.get(net, "right") == "right":
            right = edge if right is None else max(right, edge)
        if sides.get(net, "left") == "left":
            left = edge if left is None else max(left, edge)
    return right, left


def block_outline(cells, cell):
    """One block's outline as (width, height) in um."""
    _check_cell(cells, cell)
    design = {"cells": cells}
    if not cells[cell]["ports"]:
        raise AreaError(f"{cell} has no ports, so no net reaches its channel")
    try:
        ports, plans, entries = blocks.plan(design, cell)
        two_sided = blocks.symmetric(design, cell)
        parts = _parts(cell, plans, entries, two_sided)
        height = sum(top - bottom for (_, _, bottom, top), _ in parts) + blocks.STRIP_SPACE * (len(parts) - 1)
        if two_sided:
            half = max(max(-left, right) for (left, right, _, _), _ in parts)
            right, left = _track_reach(parts, ports, True, (), half)
            width = max(half, right or 0) + max(half, left or 0) + 2 * blocks.EDGE
        else:
            column = max(right - left for (left, right, _, _), _ in parts)
            right, _ = _track_reach(parts, ports, False, blocks.kept_apart(design, cell), 0)
            width = column + max(0, right) + 2 * blocks.EDGE
    except LayoutError as error:
        raise AreaError(str(error)) from None
    return width / 1000, (height + 2 * blocks.EDGE) / 1000


def block_outlines(cells):
    """{block: (width, height)} in um for every block of the core."""
    return {cell: block_outline(cells, cell) for cell in BLOCKS}


# CORE PACKING

@dataclass(frozen=True)
class Band:
    """A row of the floorplan, its centre across the axis. Where it has sides, the other blocks may stand
    left and right of the centre. A band without a centre holds the other blocks only."""
    centre: tuple  # names across the axis, left to right
    sides: bool = True


@dataclass(frozen=True)
class Arrangement:
    name: str
    bands: tuple  # top first


OTHERS = Band((), False)
ARRANGEMENTS = (
    Arrangement("plates below", (Band((STAGE1,), False), Band(("XFBP", "XFBN")), OTHERS, Band(("CMP", "CMN")))),
    Arrangement("plates beside the first stage",
                (Band(("CMP", STAGE1, "CMN"), False), Band(("XFBP", "XFBN")), OTHERS)),
    Arrangement("plates beside the feedback cells",
                (Band((STAGE1,), False), Band(("CMP", "XFBP", "XFBN", "CMN")), OTHERS)),
)
PLACED = {"XFBP": FEEDBACK, "XFBN": FEEDBACK}
CENTRED = (STAGE1, "XFBP", "XFBN", "CMP", "CMN")
FREE_BLOCKS = tuple(cell for cell in BLOCKS if cell not in (STAGE1, FEEDBACK))


def _check_outlines(outlines, cm_plate_um):
    if not isinstance(outlines, dict):
        raise AreaError("the block outlines must be a mapping of block names")
    for cell in BLOCKS:
        if cell not in outlines:
            raise AreaError(f"no outline for {cell}")
        size = outlines[cell]
        if (not isinstance(size, (tuple, list)) or len(size) != 2
                or not all(_real(value) and value > 0 for value in size)):
            raise AreaError(f"{cell} has outline {size!r}, not a positive width and height")
    if not _real(cm_plate_um) or cm_plate_um <= 0:
        raise AreaError(f"compensation plate side {cm_plate_um!r} is not a positive number")


def _centre_width(band, sizes):
    """Width of a band's centre. The two feedback cells keep the axis gap between them, and every other
    neighbour the block space."""
    total = 0.0
    for index, name in enumerate(band.centre):
        total += sizes[name][0]
        if index:
            pair = {band.centre[index - 1], name} == {"XFBP", "XFBN"}
            total += AXIS_GAP / 1000 if pair else BLOCK_SPACE_UM
    return total


def _fronts(names, sizes):
    """Every guillotine packing of every subset of the free blocks, as {subset: [(width, height, layout)]},
    each trimmed to the packings that no other beats in both width and height. A layout is a block's name
    or a tuple of a joint ('beside' or 'over') and two layouts."""
    names = tuple(names)
    fronts = {(): [(0.0, 0.0, None)]}
    for size in range(1, len(names) + 1):
        for subset in itertools.combinations(names, size):
            if size == 1:
                fronts[subset] = [(*sizes[subset[0]], subset[0])]
                continue
            found = []
            first, rest = subset[0], subset[1:]
            for count in range(len(rest)):
                for others in itertools.combinations(rest, count):
                    part = (first, *others)
                    remainder = tuple(name for name in subset if name not in part)
                    for one, other in itertools.product(fronts[part], fronts[remainder]):
                        found.append((one[0] + BLOCK_SPACE_UM + other[0], max(one[1], other[1]),
                                      ("beside", one[2], other[2])))
                        found.append((max(one[0], other[0]), one[1] + BLOCK_SPACE_UM + other[1],
                                      ("over", one[2], other[2])))
            fronts[subset] = _trimmed(found)
    return fronts


def _trimmed(found):
    found.sort(key=lambda item: (item[0], item[1]))
    kept = []
    for item in found:
        if not kept or item[1] < kept[-1][1] - 1e-9:
            kept.append(item)
    return kept


def in_words(layout):
    """A packing as words, for the design note."""
    if isinstance(layout, str):
        return layout
    joint, one, other = layout
    return f"({in_words(one)} {joint} {in_words(other)})"


def _slots(arrangement):
    """(band index, side) of every place a free block may take, once the arrangement is found to place the
    first stage, both feedback cells and both plates across the axis exactly once."""
    centred = sorted(name for band in arrangement.bands for name in band.centre)
    if centred != sorted(CENTRED):
        raise AreaError(f"arrangement {arrangement.name} places {', '.join(centred) or 'nothing'} across the axis, "
                        f"not {', '.join(CENTRED)}")
    found = []
    for index, band in enumerate(arrangement.bands):
        if not band.centre:
            found.append((index, "middle"))
        elif band.sides:
            found += [(index, "left"), (index, "right")]
    if not found:
        raise AreaError(f"arrangement {arrangement.name} leaves no place for {', '.join(FREE_BLOCKS)}")
    return found


def _pack(arrangement, sizes, fronts, free=FREE_BLOCKS):
    """The smallest bounding box of one arrangement, as (area, width, height, bands)."""
    slots = _slots(arrangement)
    centres = [(_centre_width(band, sizes) / 2, max(sizes[name][1] for name in band.centre)) if band.centre
               else None for band in arrangement.bands]
    best = None
    for choice in itertools.product(range(len(slots)), repeat=len(free)):
        options = [fronts[tuple(name for name, taken in zip(free, choice) if taken == index)]
                   for index in range(len(slots))]
        for picked in itertools.product(*options):
            placed = dict(zip(slots, picked))
            area, width, height = _measure(centres, placed)
            if best is None or area < best[0] - 1e-9:
                best = (area, width, height, placed)
    area, width, height, placed = best
    return area, width, height, _bands(arrangement, sizes, placed)


def _measure(centres, placed):
    """Area, width and height of one packing, from each band's centre half-width and height."""
    left = right = free = height = 0.0
    count = 0
    empty = (0.0, 0.0, None)
    for index, centre in enumerate(centres):
        if centre is None:
            width, band_height, layout = placed[(index, "middle")]
            if layout is None:
                continue
            free = max(free, width)
        else:
            half, band_height = centre
            width, side_height, layout = placed.get((index, "left"), empty)
            if layout is not None:
                left = max(left, half + BLOCK_SPACE_UM + width)
                band_height = max(band_height, side_height)
            else:
                left = max(left, half)
            width, side_height, layout = placed.get((index, "right"), empty)
            if layout is not None:
                right = max(right, half + BLOCK_SPACE_UM + width)
                band_height = max(band_height, side_height)
            else:
                right = max(right, half)
        height += band_height
        count += 1
    height += BLOCK_SPACE_UM * (count - 1)
    width = max(left + right, free)
    return width * height, width, height


def _bands(arrangement, sizes, placed):
    """The bands of a packing from the top, for the design note."""
    found = []
    for index, band in enumerate(arrangement.bands):
        entry = {"centre": " beside ".join(band.centre)} if band.centre else {}
        heights = [sizes[name][1] for name in band.centre]
        for side in ("left", "right", "middle"):
            _, height, layout = placed.get((index, side), (0.0, 0.0, None))
            if layout is not None:
                entry[side] = in_words(layout)
                heights.append(height)
        if heights:
            found.append({**entry, "height_um": round(max(heights), 3)})
    return found


def packed_core_um2(outlines, cm_plate_um, arrangements=ARRANGEMENTS, su_plate_um=None):
    """The least bounding box of the core's blocks and compensation plates, before wiring, over the given
    arrangements, in um2, and the arrangement that gives it. The start-up ramp's plate CS, where given,
    is placed like a free block."""
    _check_outlines(outlines, cm_plate_um)
    if not arrangements:
        raise AreaError("no arrangement to pack the core in")
    plate = cm_plate_um + 2 * PLATE_RING_UM
    sizes = {**{name: tuple(size) for name, size in outlines.items()},
             **{name: tuple(outlines[cell]) for name, cell in PLACED.items()},
             "CMP": (plate, plate), "CMN": (plate, plate)}
    free = FREE_BLOCKS
    if su_plate_um is not None:
        if not _real(su_plate_um) or su_plate_um <= 0:
            raise AreaError(f"start-up ramp plate side {su_plate_um!r} is not a positive number")
        side = su_plate_um + 2 * PLATE_RING_UM
        sizes["CS"] = (side, side)
        free = FREE_BLOCKS + ("CS",)
    fronts = _fronts(free, sizes)
    best = None
    for arrangement in arrangements:
        area, width, height, bands = _pack(arrangement, sizes, fronts, free)
        key = (round(area, 6), arrangement.name)
        if best is None or key < best[0]:
            best = (key, area, {"arrangement": arrangement.name, "width_um": round(width, 3),
                                "height_um": round(height, 3), "area_um2": round(area, 1),
                                "space_um": BLOCK_SPACE_UM, "plate_um": round(plate, 3), "bands": bands})
    return best[1], best[2]


def core_area_um2(cells, cm_plate_um, su_plate_um=None):
    return packed_core_um2(block_outlines(cells), cm_plate_um, su_plate_um=su_plate_um)[0]


# CALIBRATION

def calibration(path=DESIGN):
    """{block: drawn and estimated area in um2 and the estimate's error} on the design the blocks were drawn from."""
    source = designs.read_json(path, AreaError)
    if not isinstance(source, dict) or not isinstance(source.get("cells"), dict):
        raise AreaError(f"{path}: no 'cells', so not a multi-cell design file")
    estimates = block_outlines(source["cells"])
    found = {}
    for cell, (width, height) in DRAWN.items():
        drawn = width * height
        estimate = estimates[cell][0] * estimates[cell][1]
        found[cell] = {"drawn_um2": round(drawn, 1), "estimate_um2": round(estimate, 1),
                       "error": round(estimate / drawn - 1, 4)}
    return found
