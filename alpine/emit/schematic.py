from pathlib import Path

import jinja2

from .. import design as designs
from .. import kit

# pin offsets of the kit's MOS symbols, at zero rotation
PIN_OFFSETS = {
    "nfet_01v8": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet_01v8": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMN = 160
ROW = 140


def _environment():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("alpine.emit", "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
    )


def _number(value):
    return f"{value:.6g}"


def instances(design):
    """Every finger of every device as its own nf=1 instance, in design order."""
    result = []
    for name, device in design["devices"].items():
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


def render(design, source, generator="alpine schematic"):
    devices = []
    for index, instance in enumerate(instances(design)):
        x = (index % 8) * COLUMN
        y = (index // 8) * ROW
        labels = []
        for pin, (dx, dy) in PIN_OFFSETS[instance["model"]].items():
            labels.append({"pin": pin, "x": x + dx, "y": y + dy, "flip": 1 if pin != "g" else 0,
                           "net": instance["nets"][pin]})
        devices.append({**instance, "x": x, "y": y, "labels": labels})
    pins = []
    for index, (port, direction) in enumerate(design["ports"].items()):
        pins.append({"symbol": PIN_SYMBOLS[direction], "x": -200, "y": index * 40 - 600, "net": port})
    return _environment().get_template("cell.sch.j2").render(
        generator=generator, source=source, pins=pins, devices=devices)


def write(design_path, out_dir, cell=None):
    design = designs.load(design_path)
    cell = cell or design["cell"]
    out = Path(out_dir) / f"{cell}.sch"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(design, source=Path(design_path).as_posix()))
    return out
