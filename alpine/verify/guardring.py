import math
from pathlib import Path

import klayout.db as db

from .. import kit

# Contacts may be at most 1 um apart along a ring. Bare tap is 197 ohm/sq (p+) in the kit's
# extraction rules, so the middle of a longer bare stretch of a 0.41 um wide ring sees over
# 120 ohm to the contacts.
CONTACT_GAP_UM = 1.0

CLOSING_UM = 1.0  # gaps up to twice this are located when a ring is open
FLOOD_PASSES = 200

METALS = ("li1", "met1", "met2", "met3", "met4")
CHAIN = ("tap", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


# LOADING

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read as GDS: {error}") from None

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise InputError(f"{path} has {len(tops)} top cells ({names}), give one with --cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"{path} has no cell {cell_name}")
    return layout, cell


class Shapes:
    """Flat, merged regions of one cell, and the labels of its own level."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        names = ("nwell", "diff", "poly", "nsdm", "psdm") + CHAIN
        self.regions = {name: self.flat(layout, cell, name) for name in names}
        self.labels = {}
        for metal in METALS:
            index = self.index(layout, metal + "_label")
            found = db.Texts()
            if index is not None:
                shapes = cell.begin_shapes_rec(index)
                shapes.max_depth = 0
                found = db.Texts(shapes)
            self.labels[metal] = found

    @staticmethod
    def index(layout, name):
        layer, datatype = kit.LAYERS[name]
        return layout.find_layer(layer, datatype)

    def flat(self, layout, cell, name):
        index = self.index(layout, name)
        if index is None:
            return db.Region()
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        return region

    def __getitem__(self, name):
        return self.regions[name]

    def um(self, value):
        return value * self.dbu

    def point(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f})"

    def box(self, box):
        return f"{self.point(box.p1)}-{self.point(box.p2)} um"


# RING GEOMETRY

def hole_polygon(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index)))


def rings_around(taps, target):
    """Tap polygons with a hole that holds the whole target, innermost first."""
    found = []
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = hole_polygon(polygon, index)
            if target.not_inside(db.Region(hole)).is_empty():
                found.append((hole.area(), polygon, hole))
    found.sort(key=lambda item: item[0])
    return [(polygon, hole) for _, polygon, hole in found]


def best_partial(taps, target):
    """The closed tap polygon whose hole holds the most of the target, if any is closed."""
    best = None
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = hole_polygon(polygon, index)
            held = target.inside(db.Region(hole)).count()
            if held and (best is None or held > best[0]):
                best = (held, polygon, hole)
    return best


def gaps_of_open(shapes, taps, target):
    """Pieces that would close an open ring around the target, if a closing finds one."""
    size = round(CLOSING_UM / shapes.dbu)
    rings = rings_around(taps.sized(size).sized(-size), target)
    if not rings:
        return []
    polygon, _ = rings[0]
    return [gap.bbox() for gap in (db.Region(polygon) - taps).each()]


# CONTACT SPACING ALONG THE RING

def contour(hole):
    points = list(hole.each_point_hull())
    segments = []
    start = 0.0
    for index, first in enumerate(points):
        last = points[(index + 1) % len(points)]
        length = first.distance(last)
        if length > 0:
            segments.append((start, first, last, length))
            start += length
    return segments, start


def position(segments, arc):
    for start, first, last, length in segments:
        if arc <= start + length:
            share = (arc - start) / length
            return db.Point(round(first.x + share * (last.x - first.x)), round(first.y + share * (last.y - first.y)))
    _, first, _, _ = segments[0]
    return first


def span(segments, box):
    """Interval of arc length that a contact covers on the nearest side of the contour."""
    center = box.center()
    nearest = None
    for start, first, last, length in segments:
        dx, dy = (last.x - first.x) / length, (last.y - first.y) / length
        along = min(max((center.x - first.x) * dx + (center.y - first.y) * dy, 0.0), length)
        distance = math.hypot(first.x + along * dx - center.x, first.y + along * dy - center.y)
        if nearest is None or distance < nearest[0]:
            nearest = (distance, start, first, dx, dy)
    _, start, first, dx, dy = nearest
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    projected = [(corner.x - first.x) * dx + (corner.y - first.y) * dy for corner in corners]
    return start + min(projected), start + max(projected)


def bare_stretches(hole, contacts):
    """(length, from, to) of each stretch of the ring's inner edge between contacts."""
    segments, perimeter = contour(hole)
    spans = sorted((low % perimeter, low % perimeter + (high - low))
                   for low, high in (span(segments, polygon.bbox()) for polygon in contacts.each()))
    stretches = []
    reach = spans[0][1]
    for low, high in spans[1:]:
        if low > reach:
            stretches.append((low - reach, reach, low))
        reach = max(reach, high)
    wrap = spans[0][0] + perimeter - reach
    if wrap > 0:
        stretches.append((wrap, reach, spans[0][0] + perimeter))
    return [(length, position(segments, low % perimeter), position(segments, high % perimeter))
            for length, low, high in stretches]


# CONNECTIVITY

def net_of(shapes, ring):
    """Every shape of the chain tap, licon, li1 and up to met4 that is joined to the ring."""
    net = {name: db.Region() for name in CHAIN}
    net["tap"] = ring.dup()
    sizes = None
    for _ in range(FLOOD_PASSES):
        for index, name in enumerate(CHAIN):
            touching = db.Region()
            if index > 0:
                touching += net[CHAIN[index - 1]]
            if index + 1 < len(CHAIN):
                touching += net[CHAIN[index + 1]]
            net[name] = shapes[name].overlapping(touching) + net[name]
            net[name].merge()
        now = [net[name].count() for name in CHAIN]
        if now == sizes:
            return net
        sizes = now
    raise RuntimeError(f"connectivity did not settle within {FLOOD_PASSES} passes")


def labels_on(shapes, net):
    names = set()
    for metal in METALS:
        for text in shapes.labels[metal].interacting(net[metal]).each():
            names.add(text.string)
    return names


# RULE

def find_ring(shapes, title, taps, target, what):
    """Findings on the closure of one ring, and its (polygon, hole) or None."""
    rings = rings_around(taps, target)
    if rings:
        return [], rings[0]
    if taps.is_empty():
        return [f"{title}: missing"], None

    partial = best_partial(taps, target)
    if partial is not None:
        held, polygon, hole = partial
        outside = target.not_inside(db.Region(hole))
        return [f"{title}: encloses {held} of {target.count()} {what}, the rest lie within "
                f"{shapes.box(outside.bbox())}"], (polygon, hole)

    gaps = gaps_of_open(shapes, taps, target)
    if gaps:
        return [f"{title}: open, gap at {shapes.box(gap)}" for gap in gaps], None
    return [f"{title}: no closed ring around the {what}, drawn within {shapes.box(taps.bbox())}"], None


def contacts_and_tie(shapes, title, ring, supply, other_supply):
    polygon, hole = ring
    findings = []
    area = db.Region(polygon)

    contacts = shapes["licon"].inside(area)
    bare = contacts.not_inside(shapes["li1"])
    if not bare.is_empty():
        count = bare.count()
        findings.append(f"{title}: {count} contact{'s' if count > 1 else ''} without li1, "
                        f"within {shapes.box(bare.bbox())}")
    covered = contacts.inside(shapes["li1"])
    if covered.is_empty():
        findings.append(f"{title}: no contact with li1 on the ring, within {shapes.box(polygon.bbox())}")
    else:
        limit = CONTACT_GAP_UM / shapes.dbu
        for length, start, end in bare_stretches(hole, covered):
            if length > limit + 1e-6:
                findings.append(f"{title}: {shapes.um(length):.3f} um without a contact, over the "
                                f"{CONTACT_GAP_UM} um limit, from {shapes.point(start)} to {shapes.point(end)} um")

    names = labels_on(shapes, net_of(shapes, area))
    if supply not in names:
        findings.append(f"{title}: not tied to a {supply} label on metal, ring within {shapes.box(polygon.bbox())}")
    if other_supply in names:
        findings.append(f"{title}: joined to the {other_supply} label")
    return findings


def check(shapes, cell_name):
    gates = (shapes["poly"] & shapes["diff"]) - shapes["nwell"]
    if gates.is_empty():
        raise InputError(f"cell {cell_name} has no NMOS gate")

    # p-tap ring
    ptaps = (shapes["tap"] & shapes["psdm"]) - shapes["nwell"]
    findings, substrate_ring = find_ring(shapes, "p-tap ring", ptaps, gates, "gates")
    if substrate_ring is not None:
        findings += contacts_and_tie(shapes, "p-tap ring", substrate_ring, "vss", "vdd")
        polygon, hole = substrate_ring
        inner = ((shapes["tap"] - shapes["nwell"]) & db.Region(hole)) - db.Region(polygon)
        for tap in inner.each():
            findings.append(f"p-tap ring: other substrate tap inside at {shapes.box(tap.bbox())}")
        around, what = db.Region(db.Polygon(list(polygon.each_point_hull()))), "p-tap ring"
    else:
        around, what = gates, "gates"

    # n-well and n-tap ring
    found, nwell = find_ring(shapes, "n-well ring", shapes["nwell"], around, what)
    findings += found
    if nwell is not None:
        ntaps = shapes["tap"] & shapes["nsdm"] & db.Region(nwell[0])
        found, ntap_ring = find_ring(shapes, "n-tap ring", ntaps, around, what)
        findings += found
        if ntap_ring is not None:
            findings += contacts_and_tie(shapes, "n-tap ring", ntap_ring, "vdd", "vss")
    return findings


def main(args):
    try:
        layout, cell = load(args.gds, args.cell)
        findings = check(Shapes(layout, cell), cell.name)
    except InputError as error:
        print(f"guardring: {error}")
        print("guardring FAIL")
        return 2
    for line in findings:
        print(line)
    print("guardring FAIL" if findings else "guardring PASS")
    return 1 if findings else 0
