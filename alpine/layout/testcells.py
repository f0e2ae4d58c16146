import klayout.db as db

from .. import design as designs
from .common import (IMPLANT_ENCLOSURE, TAP_WIDTH, LayoutError, draw_shapes, label, layer_index, new_layout,
                     ptap_ring, span, write_gds)
from .vias import point, via_stack

# DIMENSIONS IN NM
DEVICE_GAP = 800  # between the diffusions of neighbouring devices
OVERLAP = 200
BUS_WIDTH = 400
SOURCE_BUS_SPACE = 300  # from the strip ends down to the source bus
DRAIN_BUS_WIDTH = 400  # met2
RING_CLEARANCE = 800
BOUNDARY_MARGIN = 500
PIN_SIZE = 200


# DESIGN CHECKS

def check(design):
    """The body net of the row, after checking that every device fits a single row in one tap ring."""
    devices = design["devices"]
    if not devices:
        raise LayoutError(f"{design['cell']}: no devices")
    bodies = {device["b"] for device in devices.values()}
    if len(bodies) != 1:
        raise LayoutError(f"{design['cell']}: every device must share one body net for the tap ring, not {sorted(bodies)}")
    for name, device in devices.items():
        if device["model"] != "nfet_01v8":
            raise LayoutError(f"{design['cell']}: device {name} is {device['model']}, and only nfet_01v8 fits a p-tap ring")
        if device["units"] != 1:
            raise LayoutError(f"{design['cell']}: device {name} must be drawn as one unit, not {device['units']}")
    gates = [device["g"] for device in devices.values()]
    for net in set(gates):
        first = gates.index(net)
        last = len(gates) - 1 - gates[::-1].index(net)
        if len(set(gates[first:last + 1])) != 1:
            raise LayoutError(f"{design['cell']}: devices on gate {net} must be neighbours in the row")

    # each net is one gate bar, one drain bus or one source bus, and only the body's source bus joins the ring
    drains = [device["d"] for device in devices.values() if device["d"] != device["g"]]
    sources = {device["s"] for device in devices.values()}
    shared = (set(drains) & (set(gates) | sources)) | (sources & set(gates))
    if len(set(drains)) != len(drains):
        shared |= {net for net in drains if drains.count(net) > 1}
    if shared:
        raise LayoutError(f"{design['cell']}: nets {', '.join(sorted(shared))} join terminals that one row does not wire together")
    return bodies.pop()


# PLACEMENT

def place(units):
    """Left to right in design order, diffusions level with y = 0."""
    placed = {}
    x = 0
    for name, unit in units.items():
        shift = db.Trans(x - unit["diff"].left, -unit["diff"].bottom)
        placed[name] = {
            "trans": shift,
            "diff": unit["diff"].transformed(shift),
            "strips": [box.transformed(shift) for box in unit["strips"]],
            "gates": [box.transformed(shift) for box in unit["gates"]],
            "implant": unit["implant"].transformed(shift),
        }
        x = placed[name]["diff"].right + DEVICE_GAP
    return placed


# WIRING

def wire(design, placed):
    """Shapes of every net, and the box where each port's label goes as (metal, box)."""
    devices = design["devices"]
    shapes = []
    ports = {}

    # gate bars over the pads of each gate net, reaching the drains of diode-connected devices
    bars = {}
    for net in dict.fromkeys(device["g"] for device in devices.values()):
        names = [name for name, device in devices.items() if device["g"] == net]
        bar = span(gate for name in names for gate in placed[name]["gates"])
        reach = span(strip for name in names if devices[name]["d"] == net for strip in placed[name]["strips"][1::2])
        if not reach.empty():
            bar += db.Box(reach.left, bar.bottom, reach.right, bar.top)
        bars[net] = bar
        shapes.append(("met1", bar))
        ports.setdefault(net, ("met1", bar))

    # drains: up to the gate bar on a diode, else through via1 onto a met2 bus across the device
    for name, device in devices.items():
        unit = placed[name]
        drains = unit["strips"][1::2]
        if device["d"] == device["g"]:
            bar = bars[device["g"]]
            for strip in drains:
                shapes.append(("met1", db.Box(strip.left, strip.top - OVERLAP, strip.right, bar.bottom + OVERLAP)))
            continue
        y = unit["diff"].center().y
        for strip in drains:
            shapes += via_stack("met1", "met2", point(strip.center().x, y), {"met1": "y", "met2": "x"})
        bus = db.Box(drains[0].center().x, y - DRAIN_BUS_WIDTH // 2, drains[-1].center().x, y + DRAIN_BUS_WIDTH // 2)
        bus = bus.enlarged(DRAIN_BUS_WIDTH // 2, 0)
        shapes.append(("met2", bus))
        ports.setdefault(device["d"], ("met2", bus))

    # sources: met1 down to a bus below the row, one bus for each source net
    buses = {}
    for net in dict.fromkeys(device["s"] for device in devices.values()):
        names = [name for name, device in devices.items() if device["s"] == net]
        strips = [strip for name in names for strip in placed[name]["strips"][0::2]]
        bottom = min(strip.bottom for strip in strips)
        top = bottom - SOURCE_BUS_SPACE
        for strip in strips:
            shapes.append(("met1", db.Box(strip.left, top - OVERLAP, strip.right, strip.bottom + OVERLAP)))
        bus = db.Box(min(s.left for s in strips), top - BUS_WIDTH, max(s.right for s in strips), top)
        buses[net] = bus
        shapes.append(("met1", bus))
        ports.setdefault(net, ("met1", bus))
    return shapes, ports, buses


# BUILD

def build(design_path, devices_dir, out_path):
    design = designs.load(design_path)
    body = check(design)
    layout, top, units = new_layout(design, devices_dir, out_path)
    placed = place(units)
    shapes, ports, buses = wire(design, placed)

    # one implant over the row, to avoid nsdm gaps under the spacing rule between devices
    shapes.append(("nsdm", span(unit["implant"] for unit in placed.values())))

    # ring, with the source bus of the body net strapped into its bottom side
    inner = span(box for _, box in shapes).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    for name in placed:
        inner += layout.cell(units[name]["cell"]).bbox().transformed(placed[name]["trans"]).enlarged(
            RING_CLEARANCE, RING_CLEARANCE)
    shapes += ptap_ring(inner)
    if body in buses:
        bus = buses[body]
        shapes.append(("met1", db.Box(bus.left, inner.bottom - OVERLAP, bus.right, bus.bottom + OVERLAP)))
    ring_top = db.Box(inner.left, inner.top, inner.right, inner.top + TAP_WIDTH)
    ports[body] = ("met1", ring_top)

    draw_shapes(layout, top, shapes)
    for name, unit in placed.items():
        top.insert(db.CellInstArray(units[name]["cell"], unit["trans"]))

    missing = sorted(set(design["ports"]) - set(ports))
    if missing:
        raise LayoutError(f"{design['cell']}: ports {', '.join(missing)} reach no device")
    for net, (metal, box) in ports.items():
        centre = box.center()
        label(layout, top, metal, net, centre.x, centre.y, PIN_SIZE)
    margin = TAP_WIDTH + IMPLANT_ENCLOSURE + BOUNDARY_MARGIN
    top.shapes(layer_index(layout, "boundary")).insert(inner.enlarged(margin, margin))
    return write_gds(layout, out_path)

