import math
from pathlib import Path

import jinja2

from .. import design as designs
from .. import kit

# pin offsets of the kit's MOS and MIM symbols, at zero rotation
PIN_OFFSETS = {
    "nfet_01v8": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet_01v8": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "nfet_01v8_lvt": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet_01v8_lvt": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "cap_mim_m3_1": {"top": (0, -30), "bottom": (0, 30)},
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMN = 160
ROW = 140

# GENERATED SYMBOLS
PIN_PITCH = 20
BOX_HALF_WIDTH = 80
PIN_STUB = 20
# cells may not take the names of the xschem symbols that the schematics place
RESERVED = {"ipin", "opin", "iopin", "lab_pin"}


class SchematicError(ValueError):
    pass


def _environment():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("alpine.emit", "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
    )


def _number(value):
    return f"{value:.6g}"


def instances(design):
    """Every finger of every transistor as its own nf=1 instance, in design order."""
    result = []
    for name, device in design["devices"].items():
        if designs.is_capacitor(device):
            continue
        width = device["finger_width_um"]
        for finger in range(1, device["fingers"] + 1):
            result.append({
                "name": f"{name}_{finger}",
                "device": name,
                "model": device["model"],
                "length": _number(device["length_um"]),
                "width": _number(width),
                "area": _number(width * kit.DIFFUSION_EXTENSION_UM),
                "perimeter": _number(2 * (width + kit.DIFFUSION_EXTENSION_UM)),
                "nets": {terminal: device[terminal] for terminal in designs.TERMINALS},
            })
    return result


def capacitors(design):
    return [{"name": name, "model": device["model"], "width": _number(device["width_um"]),
             "length": _number(device["length_um"]), "nets": {plate: device[plate] for plate in designs.PLATES}}
            for name, device in design["devices"].items() if designs.is_capacitor(device)]


def symbol_pins(ports):
    """Pin places of a generated cell symbol: inputs and bidirectional pins on the left, outputs on the right."""
    left = [port for port, direction in ports.items() if direction != "out"]
    right = [port for port, direction in ports.items() if direction == "out"]
    pins = []
    for side, names in ((-1, left), (1, right)):
        for index, port in enumerate(names):
            pins.append({"name": port, "direction": ports[port], "side": side,
                         "x": side * (BOX_HALF_WIDTH + PIN_STUB), "y": index * PIN_PITCH})
    # the symbol lists its pins in port order, which sets the order of the subcircuit's nodes
    order = list(ports)
    pins.sort(key=lambda pin: order.index(pin["name"]))
    height = max(len(left), len(right)) * PIN_PITCH
    return pins, height


def _labels(x, y, offsets, nets):
    return [{"pin": pin, "x": x + dx, "y": y + dy, "flip": 0 if dx < 0 else 1, "net": nets[pin]}
            for pin, (dx, dy) in offsets.items()]


def _rows(count):
    return math.ceil(count / 8) * ROW


def render(design, source, generator="alpine schematic", cells=None):
    """One cell's schematic; cells maps every cell name to its body, for the cell's sub-instances."""
    devices = []
    for index, instance in enumerate(instances(design)):
        x = (index % 8) * COLUMN
        y = (index // 8) * ROW
        devices.append({**instance, "x": x, "y": y,
                        "labels": _labels(x, y, PIN_OFFSETS[instance["model"]], instance["nets"])})

    # capacitors on the rows below, then one sub-cell a row
    start = _rows(len(devices))
    plates = []
    for index, capacitor in enumerate(capacitors(design)):
        x = (index % 8) * COLUMN
        y = start + (index // 8) * ROW
        plates.append({**capacitor, "x": x, "y": y,
                       "labels": _labels(x, y, PIN_OFFSETS[capacitor["model"]], capacitor["nets"])})
    y = start + _rows(len(plates))
    subcells = []
    for name, instance in design.get("instances", {}).items():
        pins, height = symbol_pins(cells[instance["cell"]]["ports"])
        offsets = {pin["name"]: (pin["x"], pin["y"]) for pin in pins}
        subcells.append({"name": name, "cell": instance["cell"], "x": 2 * COLUMN, "y": y,
                         "labels": _labels(2 * COLUMN, y, offsets, instance["pins"])})
        y += height + ROW

    pins = []
    for index, (port, direction) in enumerate(design["ports"].items()):
        pins.append({"symbol": PIN_SYMBOLS[direction], "x": -200, "y": index * 40 - 600, "net": port})
    return _environment().get_template("cell.sch.j2").render(
        generator=generator, source=source, pins=pins, devices=devices, capacitors=plates, subcells=subcells)


def render_symbol(ports, source, generator="alpine schematic"):
    pins, height = symbol_pins(ports)
    return _environment().get_template("cell.sym.j2").render(
        generator=generator, source=source, pins=pins, half=BOX_HALF_WIDTH,
        top=-PIN_PITCH, bottom=height, text_top=-PIN_PITCH - 30)


def write_cells(design_path, out_dir):
    """Every cell's schematic, and a symbol for each cell that another instantiates, bottom-up."""
    design = designs.load(design_path)
    source = Path(design_path).as_posix()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    every = designs.cells(design)
    children = {instance["cell"] for body in every.values() for instance in body.get("instances", {}).values()}
    clash = sorted(RESERVED & set(every))
    if clash:
        raise SchematicError(f"{source}: cell {clash[0]} has the name of an xschem symbol that schematics place")
    written = {}
    for cell in designs.bottom_up(design):
        body = every[cell]
        out = out_dir / f"{cell}.sch"
        out.write_text(render(body, source=source, cells=every))
        # xschem takes a cell's port order from its symbol where one exists, so a stale one must go
        symbol = out_dir / f"{cell}.sym"
        if cell in children:
            symbol.write_text(render_symbol(body["ports"], source))
        elif symbol.exists():
            symbol.unlink()
        written[cell] = out
    return written


def write(design_path, out_dir, cell=None):
    """A one-cell file's schematic, named cell when given; for a multi-cell file, every cell's, returning the top's."""
    design = designs.load(design_path)
    if "cells" in design:
        return write_cells(design_path, out_dir)[designs.top(design)]
    cell = cell or design["cell"]
    out = Path(out_dir) / f"{cell}.sch"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(design, source=Path(design_path).as_posix()))
    return out
