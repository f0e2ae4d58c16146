from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import design as designs
from .. import kit
from . import inpair as pair_maker
from . import strips as strip_maker
from .common import DBU, LayoutError, Sketch, copy_cell, label, layer_index, merged, read_unit, write_gds
from .vias import via_at

SUPPLIES = ("vdd", "vss")
PLATE_MODELS = ("cap_mim_m3_1",)

# DIMENSIONS IN NM
STRIP_SPACE = 1500  # between the outlines of two parts, wells included
CHANNEL_SPACE = 1000  # from the widest part to the first track
TRACK_WIDTH = 400  # met3
TRACK_PITCH = 900
EDGE = 1000  # from the parts and tracks to the block's edge
PIN_SIZE = 300
MET4_WIDTH = 400
ARRAY_EXIT_STEP = 1000  # between the met4 exits of an array's ports
PLATE_JOG = 1200  # the top plate's met4 rises this far above the plate before it turns to the channel
VIA3_ROOM = 300  # from a via3's centre to the end of the met3 line under it
RING_LINE_INSET = 300  # a ring's met2 line stops this far inside the ring's outer edge
RING_VIA_INSET = 200  # and its end vias this far inside the line


# DESIGN

def cell_of(design, cell):
    """A cell's ports, devices and strip list from a multi-cell design, refused where the layout cannot hold it."""
    every = designs.cells(design)
    if cell not in every:
        raise LayoutError(f"the design has no cell {cell}; it holds {', '.join(every)}")
    body = every[cell]
    if body.get("instances"):
        raise LayoutError(f"{cell} holds instances of other cells, and a block is drawn from devices only")
    for name, device in body["devices"].items():
        if designs.is_capacitor(device):
            if device["model"] not in PLATE_MODELS:
                raise LayoutError(f"{cell}: capacitor {name} is {device['model']!r}, and a block draws only "
                                  f"{', '.join(PLATE_MODELS)}")
        elif device["model"] in strip_maker.NMOS and device["b"] != "vss":
            raise LayoutError(f"{cell}: device {name} has its body on {device['b']}, but an NMOS strip's p-tap "
                              f"ring is on vss, the substrate")
    if "strips" not in body:
        raise LayoutError(f"{cell} lists no strips, so its matched sets are unknown")
    return body["ports"], body["devices"], body["strips"]


def plan(design, cell):
    """The ports of a cell, its strip plans and its list entries. A symmetric cell's strips that hold a
    net of a pair take an even number of rows, so that both nets' risers come out equal."""
    ports, devices, listed = cell_of(design, cell)
    entries = strip_maker.strip_sets(cell, devices, listed)
    choices = {}
    if symmetric(design, cell):
        pairs = strip_maker.side_nets({device[key] for device in devices.values() for key in "dgs" if key in device})
        for entry in entries:
            nets = {device[key] for device in entry.devices.values() for key in "dgs" if key in device}
            if entry.kind == "strip" and nets & set(pairs):
                choices[next(iter(entry))] = (2, 4)
    plans = strip_maker.plan_cell(cell, entries, choices, symmetric(design, cell), kept_apart(design, cell))
    return ports, plans, entries


def symmetric(design, cell):
    return bool(designs.cells(design)[cell].get("symmetric"))


def kept_apart(design, cell):
    """The pairs of ports whose lines and tracks keep to opposite ends."""
    body = designs.cells(design)[cell]
    apart = [tuple(pair) for pair in body.get("apart", [])]
    for pair in apart:
        if len(pair) != 2 or any(net not in body["ports"] for net in pair):
            raise LayoutError(f"{cell}: nets kept apart must be two ports, not {list(pair)}")
    return apart


# PARTS OF THE COLUMN

@dataclass
class Exit:
    """Where a net leaves a part for the channel: a horizontal run on met2 or met4, and the channel side it
    heads for (right, left or both)."""
    net: str
    box: db.Box
    layer: str
    side: str = "right"
    optional: bool = False  # a ring's way out, drawn only where a track takes it

    def moved(self, trans):
        return Exit(self.net, self.box.transformed(trans), self.layer, self.side, self.optional)


@dataclass
class Part:
    name: str
    order: int  # NMOS strips, then arrays, then PMOS strips, then plates, from the bottom
    sketch: Sketch
    exits: list
    outline: db.Box
    instances: list  # (cell index, trans) of placed cells other than units

    def moved(self, trans):
        return Part(self.name, self.order, self.sketch.moved(trans), [exit.moved(trans) for exit in self.exits],
                    self.outline.transformed(trans), [(index, trans * place) for index, place in self.instances])


def _stub(point, net, side):
    half = TRACK_WIDTH // 2
    return Exit(net, db.Box(point.x - half, point.y - half, point.x + half, point.y + half), "met2", side, True)


def strip_part(strip, two_sided):
    """A strip as a part. On a two-sided block every line spans the strip's widest line on both sides of
    x = 0, so that the lines of a pair's two nets are mirror images once they run to their channels."""
    exits = []
    reach = max((max(abs(line.box.left), abs(line.box.right)) for line in strip.lines), default=0)
    for line in strip.lines:
        box = line.box
        if two_sided:
            box = db.Box(-reach, box.bottom, reach, box.top)
        exits.append(Exit(line.net, box, "met2", "both" if two_sided else "right"))
    exits.append(_stub(strip.stub, strip.plan.body, "right"))
    sketch = Sketch(list(strip.sketch.shapes), list(strip.sketch.units))
    if two_sided:
        sketch.extend(via_at("met1", "met2", strip.stub_left.x, strip.stub_left.y))
        exits.append(_stub(strip.stub_left, strip.plan.body, "left"))
    return Part(strip.plan.name, 2 if strip.plan.pmos else 0, sketch, exits, strip.outline, [])


# ARRAYS

def _array_nets(cell, entry, array_design):
    """Each net of the array cell's design mapped to the block's net, from the devices that both name."""
    theirs = array_design["devices"]
    mapping = {}
    for name, device in entry.devices.items():
        if name not in theirs:
            raise LayoutError(f"{cell}: array {entry.array} has no device {name}")
        other = theirs[name]
        for key in ("model", "length_um", "finger_width_um", "fingers"):
            if other[key] != device[key]:
                raise LayoutError(f"{cell}: device {name} has {key} {device[key]!r}, and array {entry.array} "
                                  f"draws {other[key]!r}")
        for terminal in designs.TERMINALS:
            known = mapping.setdefault(other[terminal], device[terminal])
            if known != device[terminal]:
                raise LayoutError(f"{cell}: array {entry.array}'s net {other[terminal]} would be both {known} "
                                  f"and {device[terminal]}")
    for net in pair_maker.NWELL_NET, "vss":
        if mapping.setdefault(net, net) != net:
            raise LayoutError(f"{cell}: array {entry.array}'s ring net {net} would be {mapping[net]}")
    return mapping


def _labels(layout, cell, metal):
    """{text: point} of a cell's own labels on metal."""
    index = layout.find_layer(*kit.LAYERS[f"{metal}_label"])
    if index is None:
        return {}
    return {shape.text.string: shape.text.trans.disp.to_p() for shape in cell.shapes(index).each(db.Shapes.STexts)}


def _shape_at(layout, cell, metal, point):
    found = merged(layout, cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    if found.count() != 1:
        raise LayoutError(f"{cell.name}: no single {metal} shape under the label at {point}")
    return found


def array_part(layout, cell, entry, array_design, gds_path):
    """The placed array cell (the input pair with its rings), centred on x = 0, with a met4 exit from each
    port's met3 line and met2 exits along the top sides of its two rings."""
    target = copy_cell(layout, gds_path, entry.array, f"{cell}: array {entry.array} has no GDS at", "")
    nets = _array_nets(cell, entry, array_design)

    sketch = Sketch()
    exits = []
    ports = _labels(layout, target, "met3")
    sides = strip_maker.side_nets(set(nets.values()))
    ordered = sorted(ports, key=lambda text: abs(ports[text].x))
    level = {}
    for text in ordered:
        point = ports[text]
        net = nets.get(text)
        if net is None:
            raise LayoutError(f"{cell}: array {entry.array}'s port {text} is no net of its devices")
        # the ports nearest the axis exit lowest: the drains at the labels, the gates above and the tail below
        side = sides.get(net, "both")
        if side == "both":
            y = point.y - ARRAY_EXIT_STEP
        else:
            y = point.y + ARRAY_EXIT_STEP * level.setdefault(stem(net), len(level))
        line = _shape_at(layout, target, "met3", point).bbox()
        if not line.left <= point.x <= line.right or not line.bottom + VIA3_ROOM <= y <= line.top - VIA3_ROOM:
            raise LayoutError(f"{cell}: array {entry.array}'s port {text} has no room for a via3 at y = {y}")
        sketch.extend(via_at("met3", "met4", point.x, y, {"met3": "y", "met4": "x"}))
        half = MET4_WIDTH // 2
        exits.append(Exit(net, db.Box(point.x - half, y - half, point.x + half, y + half), "met4", side))

    for text, point in _labels(layout, target, "met1").items():
        net = nets.get(text, text)
        ring = _shape_at(layout, target, "met1", point).bbox()
        half = strip_maker.LINE_WIDTH // 2
        box = db.Box(ring.left + RING_LINE_INSET, point.y - half, ring.right - RING_LINE_INSET, point.y + half)
        for x in (box.left + RING_VIA_INSET, 0, box.right - RING_VIA_INSET):
            sketch.extend(via_at("met1", "met2", x, point.y, {"met1": "x", "met2": "x"}))
        exits.append(Exit(net, box, "met2", "both"))

    outline = merged(layout, target, "boundary").bbox()
    return Part(entry.array, 1, sketch, exits, outline, [(target.cell_index(), db.Trans())])


# PLATES

def plate_unit_name(cell, device):
    return f"{cell}_{device['model']}_w{device['width_um']:g}_l{device['length_um']:g}".replace(".", "p")


def plate_part(layout, cell, name, device, devices_dir):
    """A MIM plate from Magic, its bottom plate's met4 contact leaving to the right and its top plate rising
    above the plate before it turns to the channel, so that no wiring crosses the plate."""
    unit = plate_unit_name(cell, device)
    target = copy_cell(layout, Path(devices_dir) / f"{unit}.gds", unit)

    def region(layer):
        return merged(layout, target, layer)

    capm = region("capm")
    met4 = region("met4")
    tops = met4.interacting(capm)
    bottoms = met4.not_interacting(capm)
    if capm.count() != 1 or tops.count() != 1 or bottoms.count() != 1:
        raise LayoutError(f"{unit}: expected one capm plate and two met4 contacts, found {capm.count()} and "
                          f"{met4.count()}")
    top, bottom = tops.bbox(), bottoms.bbox()
    if bottom.left < top.right:
        raise LayoutError(f"{unit}: the bottom plate's contact lies left of the top plate, and its exit "
                          f"would cross it")
    sketch = Sketch()
    half = MET4_WIDTH // 2
    rise = top.top + PLATE_JOG
    x = top.center().x
    sketch.add("met4", db.Box(x - half, top.top - half, x + half, rise + half))
    exits = [Exit(device["top"], db.Box(x - half, rise - half, x + half, rise + half), "met4"),
             Exit(device["bottom"], db.Box(bottom.left, bottom.center().y - half, bottom.right,
                                           bottom.center().y + half), "met4")]
    outline = target.bbox() + db.Box(x - half, top.top, x + half, rise + half)
    return Part(name, 3, sketch, exits, outline, [(target.cell_index(), db.Trans())])


# CHANNEL

def stem(net):
    """A net's name without its side, so that the two nets of a pair sort side by side."""
    return net[:-1] if len(net) > 1 and net[-1] in "pn" else net


def _needing(connections, ports):
    """The nets that need a track: every port, and every net that reaches the channel more than once."""
    for net in ports:
        if net not in connections:
            raise LayoutError(f"port {net} reaches no device of the block")
    return [net for net, places in connections.items() if net in ports or len(places) > 1]


def assign_tracks(connections, ports, apart=()):
    """One channel track for each net that leaves the block or joins two places, as {net: index}.

    connections maps each net to the parts where it reaches the channel, one entry a line, exit or ring.
    Signal nets come first, a pair's two nets side by side, then the supplies. Of two nets kept apart,
    the first takes the first track and the second the last signal track."""
    order = sorted(_needing(connections, ports), key=lambda net: (net in SUPPLIES, stem(net), net))
    for first, last in apart:
        if first in order and last in order:
            signals = [net for net in order if net not in SUPPLIES and net not in (first, last)]
            order = [first] + signals + [last] + [net for net in order if net in SUPPLIES]
    return {net: index for index, net in enumerate(order)}


def mirrored_tracks(connections, ports):
    """Tracks of a two-sided block as {net: index}: a pair's two nets share an index, one on each side,
    and every other net has a track at its index on both sides."""
    needing = _needing(connections, ports)
    keys = sorted({(net in SUPPLIES, stem(net)) for net in needing})
    index = {key: position for position, key in enumerate(keys)}
    return {net: index[(net in SUPPLIES, stem(net))] for net in needing}


def connections_of(parts):
    """The parts where each net reaches the channel, once for every exit."""
    connections = {}
    for index, part in enumerate(parts):
        for exit in part.exits:
            connections.setdefault(exit.net, []).append(index)
    return connections


# BUILD

def _units(layout, cell, plans, devices_dir):
    loaded = {name: read_unit(layout, Path(devices_dir) / f"{name}.gds", name, spec["fingers"])
              for name, spec in strip_maker.unit_specs(cell, plans).items()}
    return {plan.name: {"unit": loaded[strip_maker.unit_name(cell, plan, plan.unit_fingers)],
                        "dummy": loaded[strip_maker.unit_name(cell, plan, strip_maker.DUMMY_FINGERS)]}
            for plan in plans}


def draw_parts(design, cell, devices_dir, layout, arrays=None):
    """The ports of a cell and its parts, drawn and stacked in layout."""
    arrays = arrays or {}
    ports, plans, entries = plan(design, cell)
    two_sided = symmetric(design, cell)
    units = _units(layout, cell, plans, devices_dir)
    by_name = {plan.name: plan for plan in plans}
    parts = []
    for entry in entries:
        name = next(iter(entry))
        if entry.kind in ("strip", "row"):
            plan_ = by_name[name]
            parts.append(strip_part(strip_maker.draw(plan_, units[plan_.name], layout), two_sided))
        elif entry.kind == "array":
            if entry.array not in arrays:
                raise LayoutError(f"{cell}: array {entry.array} needs its design and GDS (--array)")
            array_design, gds_path = arrays[entry.array]
            parts.append(array_part(layout, cell, entry, array_design, gds_path))
        else:
            for plate_name, device in entry.devices.items():
                parts.append(plate_part(layout, cell, plate_name, device, devices_dir))
    return ports, stack(parts, centred=two_sided)


def stack(parts, centred=False):
    """The parts in a column, NMOS strips at the bottom, then arrays, PMOS strips and plates, otherwise in
    design order from the bottom. A one-sided block aligns their right edges at x = 0 so that every line
    is short on its way to the channel; a two-sided one keeps each part on its own axis at x = 0."""
    placed = []
    y = 0
    for part in sorted(parts, key=lambda part: part.order):
        dx = 0 if centred else -part.outline.right
        placed.append(part.moved(db.Trans(dx, y - part.outline.bottom)))
        y = placed[-1].outline.top + STRIP_SPACE
    return placed


def _track_positions(parts, ports, two_sided, apart=()):
    """{(net, side): x} of every track."""
    connections = connections_of(parts)
    column = db.Box()
    for part in parts:
        column += part.outline
    if not two_sided:
        first = column.right + CHANNEL_SPACE + TRACK_WIDTH // 2
        return column, {(net, "right"): first + index * TRACK_PITCH
                        for net, index in assign_tracks(connections, ports, apart).items()}
    half = max(abs(column.left), abs(column.right))
    column = db.Box(-half, column.bottom, half, column.top)
    first = half + CHANNEL_SPACE + TRACK_WIDTH // 2
    sides = strip_maker.side_nets(set(connections))
    found = {}
    for net, index in mirrored_tracks(connections, ports).items():
        x = first + index * TRACK_PITCH
        for side in ("right", "left"):
            if sides.get(net, side) == side:
                found[(net, side)] = x if side == "right" else -x
    return column, found


def wire(parts, ports, two_sided, apart=()):
    """Every exit run on to its tracks, the tracks, and each port's pin position: a sketch, the pins as
    {(net, side): (x, pin y)}, the block's bounds, and the runs and tracks of each net as {net: [(layer, box)]}."""
    column, track_x = _track_positions(parts, ports, two_sided, apart)
    sketch = Sketch()
    runs = {}
    reach = {key: [] for key in track_x}
    half = TRACK_WIDTH // 2
    for part in parts:
        sketch.shapes += part.sketch.shapes
        sketch.units += part.sketch.units
        for exit in part.exits:
            box = exit.box
            targets = [(exit.net, side) for side in ("right", "left")
                       if (exit.net, side) in track_x and exit.side in (side, "both")]
            for key in targets:
                x = track_x[key]
                if x > 0:
                    box = db.Box(box.left, box.bottom, max(box.right, x + half), box.top)
                else:
                    box = db.Box(min(box.left, x - half), box.bottom, box.right, box.top)
                y = box.center().y
                lower, upper = sorted((exit.layer, "met3"))
                sketch.extend(via_at(lower, upper, x, y, {exit.layer: "x", "met3": "y"}))
                reach[key].append(y)
            if targets or not exit.optional:
                sketch.add(exit.layer, box)
                runs.setdefault(exit.net, []).append((exit.layer, box))

    edge = column.top + EDGE
    pin_y = edge - EDGE // 2
    pins = {}
    for key in track_x:
        if not reach[key]:
            raise LayoutError(f"track {key[0]} on the {key[1]} reaches nothing")
    spans = {key: (min(ys), max(ys)) for key, ys in reach.items()}
    if two_sided:
        # both tracks of a pair span the rows of either, so that the two come out equal
        for net, side in strip_maker.side_nets({net for net, _ in spans}).items():
            if side == "right":
                other = (strip_maker.partner(net), "left")
                both = (min(spans[(net, side)][0], spans[other][0]), max(spans[(net, side)][1], spans[other][1]))
                spans[(net, side)] = spans[other] = both
    for key, x in track_x.items():
        low, high = spans[key][0] - TRACK_WIDTH, spans[key][1] + TRACK_WIDTH
        if key[0] in ports:
            high = pin_y + PIN_SIZE
            pins[key] = (x, pin_y)
        sketch.add("met3", db.Box(x - half, low, x + half, high))
        runs.setdefault(key[0], []).append(("met3", db.Box(x - half, low, x + half, high)))
    xs = list(track_x.values())
    bounds = db.Box(min(column.left, min(xs) - half) - EDGE, column.bottom - EDGE,
                    max(column.right, max(xs) + half) + EDGE, edge)
    return sketch, pins, bounds, runs


def build(design_path, cell, devices_dir, out_path, arrays=None):
    """A block's GDS; arrays maps an array cell's name to its design file and GDS."""
    design = designs.load(design_path)
    loaded = {name: (designs.load(array_design), gds) for name, (array_design, gds) in (arrays or {}).items()}
    Path(out_path).unlink(missing_ok=True)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    ports, parts = draw_parts(design, cell, devices_dir, layout, loaded)
    sketch, pins, bounds, _ = wire(parts, ports, symmetric(design, cell), kept_apart(design, cell))
    sketch.draw(layout, top)
    for part in parts:
        for index, trans in part.instances:
            top.insert(db.CellInstArray(index, trans))
    for (net, _), (x, y) in sorted(pins.items()):
        label(layout, top, "met3", net, x, y, PIN_SIZE)
    top.shapes(layer_index(layout, "boundary")).insert(bounds)
    return write_gds(layout, out_path)
