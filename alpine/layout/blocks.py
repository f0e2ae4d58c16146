from pathlib import Path

import klayout.db as db

from .. import design as designs
from . import strips as strip_maker
from .common import LayoutError, Sketch, label, layer_index, read_unit, write_gds
from .vias import via_at

SUPPLIES = ("vdd", "vss")

# DIMENSIONS IN NM
STRIP_SPACE = 1500  # between the outlines of two strips, wells included
CHANNEL_SPACE = 1000  # from the widest strip to the first track
TRACK_WIDTH = 400  # met3
TRACK_PITCH = 900
EDGE = 1000  # from the strips and tracks to the block's edge
PIN_SIZE = 300


# DESIGN

def cell_of(design, cell):
    """A cell's ports, transistors and strips from a multi-cell design, refused where the layout cannot hold it."""
    every = designs.cells(design)
    if cell not in every:
        raise LayoutError(f"the design has no cell {cell}; it holds {', '.join(every)}")
    body = every[cell]
    if body.get("instances"):
        raise LayoutError(f"{cell} holds instances of other cells, and a block is drawn from devices only")
    others = [name for name, device in body["devices"].items() if designs.is_capacitor(device)]
    if others:
        raise LayoutError(f"{cell}: capacitors {', '.join(others)} have no strip")
    for name, device in body["devices"].items():
        if device["model"] in strip_maker.NMOS and device["b"] != "vss":
            raise LayoutError(f"{cell}: device {name} has its body on {device['b']}, but an NMOS strip's p-tap "
                              f"ring is on vss, the substrate")
    if "strips" not in body:
        raise LayoutError(f"{cell} lists no strips, so its matched sets are unknown")
    return body["ports"], body["devices"], body["strips"]


def plan(design, cell):
    ports, devices, listed = cell_of(design, cell)
    return ports, strip_maker.plan_cell(cell, devices, listed)


# CHANNEL

def stem(net):
    """A net's name without its side, so that the two nets of a pair sort side by side."""
    return net[:-1] if len(net) > 1 and net[-1] in "pn" else net


def assign_tracks(connections, ports):
    """One channel track for each net that leaves the block or joins two places, as {net: index}.

    connections maps each net to the strips where it reaches the channel, one entry a line or ring.
    Signal nets come first, a pair's two nets side by side, then the supplies."""
    for net in ports:
        if net not in connections:
            raise LayoutError(f"port {net} reaches no device of the block")
    needing = [net for net, places in connections.items() if net in ports or len(places) > 1]
    order = sorted(needing, key=lambda net: (net in SUPPLIES, stem(net), net))
    return {net: index for index, net in enumerate(order)}


# BUILD

def _units(layout, cell, plans, devices_dir):
    loaded = {name: read_unit(layout, Path(devices_dir) / f"{name}.gds", name, spec["fingers"])
              for name, spec in strip_maker.unit_specs(cell, plans).items()}
    return {plan.name: {"unit": loaded[strip_maker.unit_name(cell, plan, plan.unit_fingers)],
                        "dummy": loaded[strip_maker.unit_name(cell, plan, strip_maker.DUMMY_FINGERS)]}
            for plan in plans}


def connections_of(strips):
    """The strips where each net reaches the channel, once for every line and for the ring."""
    connections = {}
    for index, strip in enumerate(strips):
        for line in strip.lines:
            connections.setdefault(line.net, []).append(index)
        connections.setdefault(strip.plan.body, []).append(index)
    return connections


def draw_strips(design, cell, devices_dir, layout):
    """The ports of a cell and its strips drawn and stacked in layout."""
    ports, plans = plan(design, cell)
    units = _units(layout, cell, plans, devices_dir)
    return ports, stack([strip_maker.draw(plan, units[plan.name], layout) for plan in plans])


def stack(strips):
    """The strips in a column, NMOS below PMOS and otherwise in design order from the bottom, with the right
    edges of their outlines at x = 0 so that every line is short on its way to the channel."""
    placed = []
    y = 0
    for strip in sorted(strips, key=lambda strip: strip.plan.pmos):
        move = db.Trans(-strip.outline.right, y - strip.outline.bottom)
        placed.append(strip.moved(move))
        y = placed[-1].outline.top + STRIP_SPACE
    return placed


def build(design_path, cell, devices_dir, out_path):
    design = designs.load(design_path)
    Path(out_path).unlink(missing_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    ports, strips = draw_strips(design, cell, devices_dir, layout)

    # channel
    tracks = assign_tracks(connections_of(strips), ports)
    column = db.Box()
    for strip in strips:
        column += strip.outline
    first_track = column.right + CHANNEL_SPACE + TRACK_WIDTH // 2
    track_x = {net: first_track + index * TRACK_PITCH for net, index in tracks.items()}

    # lines and ring stubs out to their tracks
    sketch = Sketch()
    reach = {net: [] for net in tracks}
    for strip in strips:
        sketch.shapes += strip.sketch.shapes
        sketch.units += strip.sketch.units
        for line in strip.lines:
            box = line.box
            if line.net in tracks:
                x = track_x[line.net]
                box = db.Box(box.left, box.bottom, x + TRACK_WIDTH // 2, box.top)
                sketch.extend(via_at("met2", "met3", x, box.center().y, {"met2": "x", "met3": "y"}))
                reach[line.net].append(box.center().y)
            sketch.add("met2", box)
        if strip.plan.body not in tracks:
            continue
        x = track_x[strip.plan.body]
        stub_x, stub_y = strip.stub.x, strip.stub.y
        sketch.add("met2", db.Box(stub_x - TRACK_WIDTH // 2, stub_y - TRACK_WIDTH // 2,
                                  x + TRACK_WIDTH // 2, stub_y + TRACK_WIDTH // 2))
        sketch.extend(via_at("met2", "met3", x, stub_y, {"met2": "x", "met3": "y"}))
        reach[strip.plan.body].append(stub_y)

    # tracks, each port's run up to its pin near the top edge
    edge = column.top + EDGE
    pin_y = edge - EDGE // 2
    for net, x in track_x.items():
        low, high = min(reach[net]) - TRACK_WIDTH, max(reach[net]) + TRACK_WIDTH
        if net in ports:
            high = pin_y + PIN_SIZE
        sketch.add("met3", db.Box(x - TRACK_WIDTH // 2, low, x + TRACK_WIDTH // 2, high))
    sketch.draw(layout, top)
    for net in ports:
        label(layout, top, "met3", net, track_x[net], pin_y, PIN_SIZE)

    right = max(track_x.values()) + TRACK_WIDTH // 2 + EDGE
    top.shapes(layer_index(layout, "boundary")).insert(db.Box(column.left - EDGE, column.bottom - EDGE, right, edge))
    return write_gds(layout, out_path)
