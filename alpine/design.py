import json
import math
import re
from pathlib import Path

from . import kit

TERMINALS = ("d", "g", "s", "b")
DIRECTIONS = ("in", "out", "inout")
LEAST_LENGTH_UM = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}
LEAST_WIDTH_UM = 0.42
MODELS = tuple(LEAST_LENGTH_UM)

# MULTI-CELL FILES
CAPACITORS = ("cap_mim_m3_1",)
PLATES = ("top", "bottom")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


class DesignError(ValueError):
    pass


def read_json(path, error=DesignError):
    """A design file's JSON, with a missing or garbled file raised as the caller's error."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"design file missing: {path}") from None
    except json.JSONDecodeError as problem:
        raise error(f"design file {path} is not JSON: {problem}") from None


def load(path):
    path = Path(path)
    design = read_json(path)
    if not isinstance(design, dict):
        raise DesignError(f"design file {path} does not hold a JSON object")
    check(design, path)
    return design


def check(design, where="design"):
    if "cells" in design:
        return check_hierarchy(design, where)
    for key in ("cell", "kit", "ports", "devices"):
        if key not in design:
            raise DesignError(f"{where}: no '{key}'")
    if design["kit"] not in kit.KITS:
        raise DesignError(f"{where}: unknown kit {design['kit']!r}")
    ports = design["ports"]
    if not isinstance(ports, dict) or not ports:
        raise DesignError(f"{where}: 'ports' must map each port to in, out or inout")
    for port, direction in ports.items():
        if direction not in DIRECTIONS:
            raise DesignError(f"{where}: port {port} has direction {direction!r}")
    for name, device in design["devices"].items():
        for key in ("model", "finger_width_um", "fingers", "length_um", "units", *TERMINALS):
            if key not in device:
                raise DesignError(f"{where}: device {name} has no '{key}'")
        if device["model"] not in MODELS:
            raise DesignError(f"{where}: device {name} has unknown model {device['model']!r}")
        fingers, units = device["fingers"], device["units"]
        if not (isinstance(fingers, int) and isinstance(units, int) and fingers >= 1 and units >= 1):
            raise DesignError(f"{where}: device {name} needs whole, positive fingers and units")
        if fingers % units:
            raise DesignError(f"{where}: device {name} has {fingers} fingers, not a multiple of {units} units")
        if device["finger_width_um"] < LEAST_WIDTH_UM or device["length_um"] < LEAST_LENGTH_UM[device["model"]]:
            raise DesignError(f"{where}: device {name} is below the kit's minimum size")
        for terminal in TERMINALS:
            if device[terminal] not in design["ports"]:
                raise DesignError(f"{where}: device {name} pin {terminal} is on {device[terminal]!r}, not a port")
    return design


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _name(where, kind, name):
    if not isinstance(name, str) or not NAME.match(name):
        raise DesignError(f"{where}: {kind} name {name!r} is not a letter followed by letters, digits or _")


def _mapping(where, value, what):
    if not isinstance(value, dict):
        raise DesignError(f"{where}: {what} must be a JSON object")
    return value


def _transistor(where, name, device):
    for key in ("finger_width_um", "fingers", "length_um", *TERMINALS, "role", "saturated"):
        if key not in device:
            raise DesignError(f"{where}: device {name} has no '{key}'")
    fingers = device["fingers"]
    if not _whole(fingers) or fingers < 1:
        raise DesignError(f"{where}: device {name} has {fingers!r} fingers, not a whole number of at least 1")
    if "units" in device:
        units = device["units"]
        if not _whole(units) or units < 1 or fingers % units:
            raise DesignError(f"{where}: device {name} has {fingers} fingers, not a multiple of {units!r} units")
    width, length = device["finger_width_um"], device["length_um"]
    least = LEAST_LENGTH_UM[device["model"]]
    if not (_real(width) and width >= LEAST_WIDTH_UM):
        raise DesignError(f"{where}: device {name} finger width {width!r} um is below the kit's minimum "
                          f"of {LEAST_WIDTH_UM} um")
    if not (_real(length) and length >= least):
        raise DesignError(f"{where}: device {name} length {length!r} um is below the kit's minimum of {least} um "
                          f"for {device['model']}")
    if not isinstance(device["saturated"], bool):
        raise DesignError(f"{where}: device {name} has 'saturated' {device['saturated']!r}, not true or false")
    return [device[terminal] for terminal in TERMINALS]


def _capacitor(where, name, device):
    for key in ("width_um", "length_um", *PLATES, "role"):
        if key not in device:
            raise DesignError(f"{where}: capacitor {name} has no '{key}'")
    if "fingers" in device:
        raise DesignError(f"{where}: capacitor {name} has fingers, but a MIM capacitor is one plate")
    for key in ("width_um", "length_um"):
        if not (_real(device[key]) and device[key] > 0):
            raise DesignError(f"{where}: capacitor {name} has {key} {device[key]!r}, not a positive number")
    if device["top"] == device["bottom"]:
        raise DesignError(f"{where}: capacitor {name} has both plates on {device['top']!r}")
    return [device[plate] for plate in PLATES]


def _cell(design, where, cell_name, cell):
    where = f"{where}: cell {cell_name}"
    for key in ("ports", "devices"):
        if key not in cell:
            raise DesignError(f"{where} has no '{key}'")
    ports = _mapping(where, cell["ports"], "'ports'")
    if not ports:
        raise DesignError(f"{where} has no ports")
    for port, direction in ports.items():
        _name(where, "port", port)
        if direction not in DIRECTIONS:
            raise DesignError(f"{where}: port {port} has direction {direction!r}")

    # devices and instances, with the nets that they touch
    used = []
    emitted = []
    for name, device in _mapping(where, cell["devices"], "'devices'").items():
        _name(where, "device", name)
        _mapping(where, device, f"device {name}")
        if "model" not in device:
            raise DesignError(f"{where}: device {name} has no 'model'")
        if device["model"] in LEAST_LENGTH_UM:
            used += _transistor(where, name, device)
            emitted += [f"x{name}_{finger}" for finger in range(1, device["fingers"] + 1)]
        elif device["model"] in CAPACITORS:
            used += _capacitor(where, name, device)
            emitted.append(f"x{name}")
        else:
            raise DesignError(f"{where}: device {name} has unknown model {device['model']!r}")
    for name, instance in _mapping(where, cell.get("instances", {}), "'instances'").items():
        _name(where, "instance", name)
        if not name.lower().startswith("x"):
            raise DesignError(f"{where}: instance {name} must begin with X to be a subcircuit call")
        _mapping(where, instance, f"instance {name}")
        for key in ("cell", "pins"):
            if key not in instance:
                raise DesignError(f"{where}: instance {name} has no '{key}'")
        child = instance["cell"]
        if child not in design["cells"]:
            raise DesignError(f"{where}: instance {name} is of cell {child!r}, which is not in the file")
        child_ports = _mapping(where, design["cells"][child], f"cell {child}").get("ports", {})
        pins = _mapping(where, instance["pins"], f"instance {name} 'pins'")
        for port in child_ports:
            if port not in pins:
                raise DesignError(f"{where}: instance {name} does not map port {port} of cell {child}")
        for port in pins:
            if port not in child_ports:
                raise DesignError(f"{where}: instance {name} maps port {port!r}, which cell {child} does not have")
        used += list(pins.values())
        emitted.append(name)
    if len({name.lower() for name in emitted}) < len(emitted):
        raise DesignError(f"{where}: two devices or instances give the same netlist name (ngspice ignores case)")

    # nets
    nets = {}
    for net in [*ports, *used]:
        _name(where, "net", net)
        if nets.setdefault(net.lower(), net) != net:
            raise DesignError(f"{where}: nets {nets[net.lower()]} and {net} differ only in case")
    unused = [port for port in ports if port not in used]
    if unused:
        raise DesignError(f"{where}: port {unused[0]} is used by no device or instance pin")


def check_hierarchy(design, where="design"):
    for key in ("kit", "top", "cells"):
        if key not in design:
            raise DesignError(f"{where}: no '{key}'")
    if design["kit"] not in kit.KITS:
        raise DesignError(f"{where}: unknown kit {design['kit']!r}")
    cells = _mapping(where, design["cells"], "'cells'")
    if design["top"] not in cells:
        raise DesignError(f"{where}: top cell {design['top']!r} is not in 'cells'")
    for name, cell in cells.items():
        _name(where, "cell", name)
        _cell(design, where, name, _mapping(where, cell, f"cell {name}"))

    # hierarchy loops
    state = {}

    def visit(name, path):
        if state.get(name) == "open":
            loop = path[path.index(name):] + [name]
            raise DesignError(f"{where}: hierarchy loop {' -> '.join(loop)}")
        if state.get(name) == "done":
            return
        state[name] = "open"
        for instance in cells[name].get("instances", {}).values():
            visit(instance["cell"], path + [name])
        state[name] = "done"

    for name in cells:
        visit(name, [])
    return design


def save(design, path, generator):
    design = {"generated": f"Generated by {generator}; edit the generator, not this file", **design}
    check(design, path)
    Path(path).write_text(json.dumps(design, indent=2) + "\n")


# VIEWS OF ONE-CELL AND MULTI-CELL FILES
def cells(design):
    """Every cell by name; a one-cell file is one cell without instances."""
    if "cells" in design:
        return design["cells"]
    return {design["cell"]: design}


def top(design):
    return design["top"] if "cells" in design else design["cell"]


def is_capacitor(device):
    return device["model"] in CAPACITORS


def bottom_up(design, cell=None):
    """Cell names with every cell after the cells that it instantiates; only those under cell when given."""
    every = cells(design)
    order = []

    def visit(name):
        if name in order:
            return
        for instance in every[name].get("instances", {}).values():
            visit(instance["cell"])
        order.append(name)

    for name in [cell] if cell else every:
        visit(name)
    return order


def own_counts(design, cell):
    """Transistor fingers, capacitors and sub-cell instances that the cell itself holds."""
    body = cells(design)[cell]
    devices = body["devices"].values()
    return {
        "transistors": sum(device["fingers"] for device in devices if not is_capacitor(device)),
        "capacitors": sum(1 for device in devices if is_capacitor(device)),
        "instances": len(body.get("instances", {})),
    }


def transistor_count(design, cell=None):
    """Transistor fingers of a cell and of every instance below it."""
    cell = cell or top(design)
    body = cells(design)[cell]
    below = sum(transistor_count(design, instance["cell"]) for instance in body.get("instances", {}).values())
    return own_counts(design, cell)["transistors"] + below


def fingers(design, cell=None, prefix=""):
    """Every transistor finger under a cell, with its ngspice names.

    Names are lower case. A port of the cell keeps its own name, and every other net is
    named by its path (xcore.fp); prefix is the path of the cell itself in a bench (xdut).
    The label is the device's path in the design's own names (XCORE.XBIAS.MB1).
    """
    cell = cell or top(design)
    every = cells(design)
    result = []

    def walk(name, path, outside, label):
        def net(local):
            if local in outside:
                return outside[local]
            return ".".join([*path, local.lower()])

        body = every[name]
        for device_name, device in body["devices"].items():
            if is_capacitor(device):
                continue
            nets = {terminal: net(device[terminal]) for terminal in TERMINALS}
            for finger in range(1, device["fingers"] + 1):
                instance = ".".join([*path, f"x{device_name}_{finger}".lower()])
                result.append({
                    "name": instance,
                    "label": label + device_name,
                    "spice_device": f"m.{instance}.msky130_fd_pr__{device['model']}",
                    "cell": name,
                    "device": device_name,
                    "finger": finger,
                    "model": device["model"],
                    "width_um": device["finger_width_um"],
                    "length_um": device["length_um"],
                    "saturated": device.get("saturated"),
                    "role": device.get("role"),
                    "nets": dict(nets),
                })
        for instance_name, instance in body.get("instances", {}).items():
            pins = {port: net(parent) for port, parent in instance["pins"].items()}
            walk(instance["cell"], [*path, instance_name.lower()], pins, f"{label}{instance_name}.")

    base = [prefix.lower()] if prefix else []
    walk(cell, base, {port: port for port in every[cell]["ports"]}, "")
    return result
