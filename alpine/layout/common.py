from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from . import magic
from .vias import via_stack

DBU = 0.001
NMOS = ("nfet_01v8", "nfet_01v8_lvt")  # the models that a p-tap ring can hold
PMOS = ("pfet_01v8", "pfet_01v8_lvt")

# DIMENSIONS IN NM
TAP_WIDTH = 600
IMPLANT_ENCLOSURE = 125
CORNER_KEEPOUT = 200
DUMMY_STRAP_WIDTH = 260
DUMMY_OVERLAP = 200


class LayoutError(RuntimeError):
    pass


def layer_index(layout, name):
    return layout.layer(*kit.LAYERS[name])


def span(boxes):
    result = db.Box()
    for box in boxes:
        result += box
    return result


# DEVICE UNITS

def copy_cell(layout, path, name, missing="device GDS missing", hint=" (run alpine devices first)"):
    """Copy cell name and everything under it from the GDS at path into layout."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{missing}: {path}{hint}")
    source = db.Layout()
    source.read(str(path))
    cell = source.cell(name)
    if cell is None:
        raise LayoutError(f"{path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def merged(layout, cell, layer):
    index = layout.find_layer(*kit.LAYERS[layer])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def read_unit(layout, path, name, fingers):
    """Copy one generated unit into layout and find its diffusion, implant, strips and gate pads."""
    target = copy_cell(layout, path, name)

    def region(layer):
        return merged(layout, target, layer)

    diff = region("diff")
    met1 = region("met1")
    strips = sorted((polygon.bbox() for polygon in met1.interacting(diff).each()), key=lambda box: box.left)
    gates = sorted((polygon.bbox() for polygon in met1.not_interacting(diff).each()), key=lambda box: box.left)
    if diff.count() != 1 or len(strips) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"{name}: expected one diffusion, {fingers + 1} strips and {fingers} gate pads, "
                          f"found {diff.count()}, {len(strips)} and {len(gates)}")
    if min(gate.bottom for gate in gates) <= diff.bbox().top:
        # Magic alternates the gate contacts above and below when they do not fit side by side
        raise LayoutError(f"{name}: gate contacts must all lie above the diffusion, which needs "
                          f"one finger a unit or a gate length of at least 0.3 um")
    implant = region("nsdm") + region("psdm")
    return {"cell": target.cell_index(), "diff": diff.bbox(), "implant": implant.bbox(), "lvt": region("lvtn").bbox(),
            "strips": strips, "gates": gates}


def read_units(layout, design, devices_dir):
    """The unit of every device in the design, by device name."""
    units = {}
    for name, device in design["devices"].items():
        cell_name = magic.unit_name(design, name)
        fingers = device["fingers"] // device["units"]
        units[name] = read_unit(layout, Path(devices_dir) / f"{cell_name}.gds", cell_name, fingers)
    return units


def new_layout(design, devices_dir, out_path):
    """A layout with the design's top cell and the units of its devices, but no wiring yet.

    The old GDS is removed first, so that a build that fails later leaves none behind.
    """
    Path(out_path).unlink(missing_ok=True)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(design["cell"])
    return layout, top, read_units(layout, design, devices_dir)


# PLACED UNITS

@dataclass
class Unit:
    """A placed device unit with the shapes that the wiring lands on, in the top cell's frame."""
    device: str
    role: str
    cell: int
    trans: db.Trans
    diff: db.Box
    strips: list  # source and drain met1 strips
    gates: list  # met1 gate pads

    def transformed(self, trans, device):
        return Unit(device, self.role, self.cell, trans * self.trans, self.diff.transformed(trans),
                    [box.transformed(trans) for box in self.strips],
                    [box.transformed(trans) for box in self.gates])


@dataclass
class Sketch:
    shapes: list = field(default_factory=list)
    units: list = field(default_factory=list)

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def extend(self, shapes):
        self.shapes += shapes

    def moved(self, trans, devices=None):
        """The sketch under trans, with its devices renamed by devices where given."""
        devices = devices or {}
        return Sketch([(layer, box.transformed(trans)) for layer, box in self.shapes],
                      [unit.transformed(trans, devices.get(unit.device, unit.device)) for unit in self.units])

    def rotated(self, devices):
        """The sketch turned by 180 degrees about the origin, with its devices renamed by devices."""
        return self.moved(db.Trans(db.Trans.R180), devices)

    def bbox(self, layout):
        box = db.Box()
        for _, shape in self.shapes:
            box += shape
        for unit in self.units:
            box += layout.cell(unit.cell).bbox().transformed(unit.trans)
        return box

    def draw(self, layout, top):
        draw_shapes(layout, top, self.shapes)
        for unit in self.units:
            top.insert(db.CellInstArray(unit.cell, unit.trans))


# DUMMIES

def dummy_unit(sketch, unit):
    """Every strip and gate of a dummy joined on met1."""
    top = max(gate.top for gate in unit.gates)
    bottom = min(gate.bottom for gate in unit.gates)
    for strip in unit.strips:
        sketch.add("met1", db.Box(strip.left, strip.top - DUMMY_OVERLAP, strip.right, top))
    sketch.add("met1", db.Box(unit.strips[0].left, bottom, unit.strips[-1].right, top))


def dummy_straps(units, ring):
    """met1 from each dummy's outer strip into the ring beside it."""
    shapes = []
    for unit in units:
        if unit.role != "D":
            continue
        y = unit.diff.center().y
        if unit.diff.center().x < ring.center().x:
            strip = min(unit.strips, key=lambda box: box.left)
            box = db.Box(ring.left - TAP_WIDTH // 2, y - DUMMY_STRAP_WIDTH // 2, strip.right, y + DUMMY_STRAP_WIDTH // 2)
        else:
            strip = max(unit.strips, key=lambda box: box.right)
            box = db.Box(strip.left, y - DUMMY_STRAP_WIDTH // 2, ring.right + TAP_WIDTH // 2, y + DUMMY_STRAP_WIDTH // 2)
        shapes.append(("met1", box))
    return shapes


# TAP RINGS

def ring_sides(inner, width):
    return {
        "bottom": db.Box(inner.left - width, inner.bottom - width, inner.right + width, inner.bottom),
        "top": db.Box(inner.left - width, inner.top, inner.right + width, inner.top + width),
        "left": db.Box(inner.left - width, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, inner.right + width, inner.top),
    }


def tap_ring(inner, implant):
    """A closed tap ring around inner, in its implant, with li1, met1 and contacts all round."""
    shapes = []
    for name, side in ring_sides(inner, TAP_WIDTH).items():
        shapes += [("tap", side), ("li1", side), ("met1", side),
                   (implant, side.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))]
        if name in ("bottom", "top"):
            shapes += via_stack("tap", "met1", side, "x")
        else:
            # the side rows stop short of the corners to keep licon spacing to the top and bottom rows
            area = db.Box(side.left, side.bottom + CORNER_KEEPOUT, side.right, side.top - CORNER_KEEPOUT)
            shapes += via_stack("tap", "met1", area, "y")
    return shapes


def ptap_ring(inner):
    return tap_ring(inner, "psdm")


def nwell_ring(inner, enclosure):
    """An n-tap ring round inner in an n-well ring that encloses it by enclosure."""
    shapes = tap_ring(inner, "nsdm")
    for side in ring_sides(inner, TAP_WIDTH).values():
        shapes.append(("nwell", side.enlarged(enclosure, enclosure)))
    return shapes


def ntap_well(inner, enclosure):
    """An n-tap ring round inner in one n-well over all of it, for PMOS devices."""
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    return tap_ring(inner, "nsdm") + [("nwell", outer.enlarged(enclosure, enclosure))]


# OUTPUT

def draw_shapes(layout, top, shapes):
    for layer, box in shapes:
        top.shapes(layer_index(layout, layer)).insert(box)


def label(layout, top, metal, net, x, y, size):
    """A label on metal at (x, y) with a square pin of the given size under it."""
    top.shapes(layer_index(layout, f"{metal}_label")).insert(db.Text(net, db.Trans(x, y)))
    top.shapes(layer_index(layout, f"{metal}_pin")).insert(
        db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def write_gds(layout, out_path):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(out_path), options)
    return out_path
