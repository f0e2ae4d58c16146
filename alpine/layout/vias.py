from dataclasses import dataclass

import klayout.db as db

# sizes in nm, with the layout's dbu at 1 nm
GRID = 5

# ROUTING LAYERS FROM BOTTOM TO TOP
BASES = ("diff", "tap", "poly")
METALS = ("li1", "met1", "met2", "met3", "met4")

MIN_AREA = {  # nm2
    "li1": 56100,
    "met1": 83000,
    "met2": 67600,
    "met3": 240000,
    "met4": 240000,
}


@dataclass(frozen=True)
class Cut:
    layer: str
    size: int
    space: int
    below: dict  # enclosure by the lower layer: (all sides, the two sides along the direction)
    above: tuple


CUTS = {
    "licon": Cut("licon", 170, 170,
                 {"diff": (40, 60), "tap": (40, 120), "poly": (50, 80)}, (0, 80)),
    "mcon": Cut("mcon", 170, 190, {"li1": (0, 0)}, (30, 60)),
    "via1": Cut("via1", 150, 170, {"met1": (55, 85)}, (55, 85)),
    "via2": Cut("via2", 200, 200, {"met2": (40, 85)}, (65, 65)),
    "via3": Cut("via3", 200, 200, {"met3": (60, 90)}, (65, 65)),
}

# the cut that joins each layer to the one above it
UP = {"diff": "licon", "tap": "licon", "poly": "licon",
      "li1": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
NPC_ENCLOSURE = 100  # poly contacts sit in npc


class ViaError(ValueError):
    pass


def _level(layer):
    if layer in BASES:
        return 0
    if layer in METALS:
        return METALS.index(layer) + 1
    raise ViaError(f"no via stack reaches layer {layer!r}")


def _path(bottom, top):
    if _level(bottom) >= _level(top):
        raise ViaError(f"via stack from {bottom} to {top} does not go up")
    layers = [bottom] + list(METALS[_level(bottom):_level(top)])
    return list(zip(layers, layers[1:]))


def _snap_up(value):
    return -(-value // GRID) * GRID


def _axis(direction, layer):
    axis = direction.get(layer, "x") if isinstance(direction, dict) else direction
    if axis not in ("x", "y"):
        raise ViaError(f"direction must be x or y, not {axis!r}")
    return axis


def _margins(enclosure, axis):
    """Enclosure in x and y for a pair (all sides, along the direction)."""
    least, along = enclosure
    return (along, least) if axis == "x" else (least, along)


def _count(room, cut):
    if room < cut.size:
        return 1
    return (room + cut.space) // (cut.size + cut.space)


def _cuts(cut, box, margin_x, margin_y):
    """As many cuts as fit in box less the margins, centred, and never fewer than one."""
    columns = _count(box.width() - 2 * margin_x, cut)
    rows = _count(box.height() - 2 * margin_y, cut)
    pitch = cut.size + cut.space
    span_x = columns * pitch - cut.space
    span_y = rows * pitch - cut.space
    left = box.center().x - span_x // 2
    bottom = box.center().y - span_y // 2
    left -= left % GRID
    bottom -= bottom % GRID
    return [db.Box(left + i * pitch, bottom + j * pitch, left + i * pitch + cut.size, bottom + j * pitch + cut.size)
            for i in range(columns) for j in range(rows)]


def _grow_to_area(box, area, axis):
    if box.area() >= area:
        return box
    if axis == "x":
        width = _snap_up(-(-area // box.height()))
        extra = _snap_up((width - box.width()) // 2 + 1)
        return db.Box(box.left - extra, box.bottom, box.right + extra, box.top)
    height = _snap_up(-(-area // box.width()))
    extra = _snap_up((height - box.height()) // 2 + 1)
    return db.Box(box.left, box.bottom - extra, box.right, box.top + extra)


def via_stack(bottom, top, area, direction="x"):
    """Cuts and landing pads from layer bottom up to layer top over area (a db.Box in nm).

    Every cut level is arrayed over area as densely as its spacing allows, with at least one
    cut at the centre. The pads on every layer cover area and grow to the enclosures and the
    minimum area where area is too small. direction names the axis of the longer enclosure and
    of any growth for area, either for all layers ("x", "y") or by layer ({"met3": "y"}).
    Returns a list of (layer, db.Box).
    """
    pairs = _path(bottom, top)
    pads = {}
    shapes = []
    for lower, upper in pairs:
        cut = CUTS[UP[lower]]
        below = cut.below.get(lower)
        if below is None:
            raise ViaError(f"{cut.layer} does not land on {lower}")
        below_x, below_y = _margins(below, _axis(direction, lower))
        above_x, above_y = _margins(cut.above, _axis(direction, upper))
        cuts = _cuts(cut, area, max(below_x, above_x), max(below_y, above_y))
        shapes += [(cut.layer, box) for box in cuts]
        span = db.Box()
        for box in cuts:
            span += box
        for layer, (margin_x, margin_y) in ((lower, (below_x, below_y)), (upper, (above_x, above_y))):
            pad = span.enlarged(margin_x, margin_y) + area
            pads[layer] = pads.get(layer, db.Box()) + pad
        if lower == "poly":
            shapes += [("npc", span.enlarged(NPC_ENCLOSURE, NPC_ENCLOSURE))]
    for layer, pad in pads.items():
        if layer in MIN_AREA:
            pad = _grow_to_area(pad, MIN_AREA[layer], _axis(direction, layer))
        shapes.append((layer, pad))
    return shapes


def point(x, y):
    """A zero-size area, which gives one cut of each level centred on (x, y)."""
    return db.Box(x, y, x, y)


def via_at(bottom, top, x, y, direction="x"):
    """One cut of each level from bottom to top centred on (x, y), with its pads."""
    return via_stack(bottom, top, point(x, y), direction)
