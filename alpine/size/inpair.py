import math
from pathlib import Path

from .. import design
from ..layout.common import NMOS
from . import topology

CORE = topology.CORE_CELL
PAIR = ("M1", "M2")
UNITS = 4  # ABBA over BAAB
DUMMY_FINGERS = 4
SIZE = ("model", "finger_width_um", "fingers", "length_um")

PORTS = {"inp": "in", "inn": "in", "dp": "out", "dn": "out", "tail": "inout", "vss": "inout", "vdd": "inout"}
NETS = {"M1": {"d": "dp", "g": "inp"}, "M2": {"d": "dn", "g": "inn"}}


class SizeError(ValueError):
    pass


def read_pair(path):
    """The kit and the size of M1 under the amplifier core, once M2 is found to match it and the cell can hold both."""
    path = Path(path)
    source = design.read_json(path, SizeError)

    if not isinstance(source, dict) or not isinstance(source.get("cells"), dict):
        raise SizeError(f"{path}: no 'cells', so not a multi-cell design file")
    if "kit" not in source:
        raise SizeError(f"{path}: no 'kit'")
    try:
        devices = topology.core_devices(source, CORE)
    except topology.HierarchyError as error:
        raise SizeError(f"{path}: {error}") from None

    pair = {}
    for name in PAIR:
        device = devices.get(name)
        if not isinstance(device, dict):
            raise SizeError(f"{path}: {CORE} has no device {name}")
        for key in (*SIZE, "s", "b"):
            if key not in device:
                raise SizeError(f"{path}: {CORE} device {name} has no '{key}'")
        pair[name] = device
    first, second = pair["M1"], pair["M2"]

    for key in (*SIZE, "s", "b"):
        if first[key] != second[key]:
            raise SizeError(f"{path}: M1 and M2 differ in '{key}' ({first[key]!r} and {second[key]!r})")
    if first["model"] not in NMOS:
        raise SizeError(f"{path}: the pair is {first['model']!r}, and only {' or '.join(NMOS)} fits the p-tap ring")
    fingers = first["fingers"]
    if type(fingers) is not int or fingers < UNITS or fingers % UNITS:
        raise SizeError(f"{path}: the pair has {fingers!r} fingers, not a positive multiple of {UNITS}")
    for key in ("finger_width_um", "length_um"):
        if type(first[key]) not in (int, float) or not (0 < first[key] < math.inf):
            raise SizeError(f"{path}: the pair's {key} is {first[key]!r}, not a positive number")
    if first["b"] != "vss":
        raise SizeError(f"{path}: the pair's body is on {first['b']!r}, but the p-tap ring ties it to vss")
    return source["kit"], {key: first[key] for key in SIZE}


def build(source_path, out_path, generator="alpine size-inpair"):
    kit, size = read_pair(source_path)
    devices = {name: {**size, "units": UNITS, **nets, "s": "tail", "b": "vss"} for name, nets in NETS.items()}
    devices["MD"] = {**size, "fingers": DUMMY_FINGERS, "units": UNITS, "d": "vss", "g": "vss", "s": "vss", "b": "vss"}
    result = {
        "cell": "inpair",
        "kit": kit,
        "sized_from": {"file": Path(source_path).as_posix(), "cell": CORE, "devices": list(PAIR)},
        "ports": dict(PORTS),
        "devices": devices,
    }
    design.save(result, out_path, generator)
    return result
