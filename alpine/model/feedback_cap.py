import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from . import parasitics

CELL = "chargeamp_feedback"
PORTS = ("fb", "in", "rg", "rr")
PLATE = "sky130_fd_pr__cap_mim_m3_1"
POINT = ("tt", 27)
FINDING_F = 0.3e-15  # a difference beyond this is a finding for the trim
GATE_OFF = 1.8

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|mil|[tgkmunpfa])?", re.I)
PARAMETER = re.compile(r"[a-z_]\w*=[^=\s]+", re.I)

DECK = """* capacitance from fb to in of extracted {cell} at {process} {temp} C, less the plate
.lib "{lib}" {process}
.temp {temp}
{netlist}
vfb fb 0 dc {level} ac 1
vin in 0 dc {level}
vrg rg 0 dc {gate}
vrr rr 0 dc {level}
xcell {connections} {cell}
""" + parasitics.CONTROL


class ExtractedError(RuntimeError):
    pass


@dataclass
class Extracted:
    cell: str
    ports: list
    body: list    # the cell's element lines without the plate
    plates: list  # the plate lines taken out
    others: list  # every line of the file outside the cell, for any subcircuit it calls


# READER
def _joined(text, where):
    """Lines with SPICE continuations folded into the line above, each with its line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ExtractedError(f"{where}:{number}: a continuation with no line above")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def _element(tokens):
    """The nodes and model of one element line, or None when the line cannot be read."""
    letter = tokens[0][0].lower()
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = tokens[1 + len(positional):]
    if any("=" in token for token in tokens[1:1 + len(positional)]) or \
            not all(PARAMETER.fullmatch(token) for token in parameters):
        return None
    if letter in "cr":
        if len(positional) != 3 or not NUMBER.fullmatch(positional[2]):
            return None
        return positional[:2], None
    counts = {"m": 5, "d": 3}
    if letter in counts:
        if len(positional) != counts[letter]:
            return None
        return positional[:-1], positional[-1]
    if letter == "x" and len(positional) >= 2:
        return positional[:-1], positional[-1]
    return None


def read(path, cell=CELL):
    """The extracted cell with its one MIM plate taken out."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractedError(f"extracted netlist {path} cannot be read: {error.strerror or error}") from None
    where = str(path)

    ports, body, plates, others = None, [], [], []
    ended = False
    for number, line in _joined(text, where):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if ports is None or ended:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
                if ended:
                    raise ExtractedError(f"{where}:{number}: a second .subckt {cell}")
                ports = [token for token in tokens[2:] if "=" not in token]
            elif keyword != ".end":
                others.append(line)
            continue
        if not tokens or keyword.startswith("*"):
            continue
        if keyword == ".ends":
            if len(tokens) > 1 and tokens[1].lower() != cell.lower():
                raise ExtractedError(f"{where}:{number}: {cell} is closed as {tokens[1]}")
            ended = True
            continue
        element = _element(tokens) if keyword[0].isalpha() else None
        if element is None:
            raise ExtractedError(f"{where}:{number}: cannot read the line {line!r}")
        nodes, model = element
        if model and model.lower() == PLATE:
            if sorted(node.lower() for node in nodes) != ["fb", "in"]:
                raise ExtractedError(f"{where}:{number}: the plate joins {' and '.join(nodes)}, not in and fb")
            plates.append(line)
        else:
            body.append(line)

    if ports is None:
        raise ExtractedError(f"{where}: no .subckt {cell}")
    if not ended:
        raise ExtractedError(f"{where}: .subckt {cell} has no .ends")
    missing = [port for port in PORTS if port not in (name.lower() for name in ports)]
    if missing:
        raise ExtractedError(f"{where}: {cell} has no port {', '.join(missing)}")
    if len(plates) != 1:
        raise ExtractedError(f"{where}: {cell} holds {len(plates)} {PLATE} plates, not exactly one")
    return Extracted(cell, ports, body, plates, others)


# DECK AND RUN
def deck(extracted, process=POINT[0], temp=POINT[1], kit_name="sky130"):
    # a port other than the four, such as the substrate, is tied to ground
    connections = " ".join(port if port.lower() in PORTS else "0" for port in extracted.ports)
    netlist = "\n".join([*extracted.others, f".subckt {extracted.cell} {' '.join(extracted.ports)}",
                         *extracted.body, ".ends"])
    return DECK.format(cell=extracted.cell, process=process, temp=temp, lib=kit.model_lib(kit_name),
                       netlist=netlist, level=parasitics.LEVEL, gate=GATE_OFF, connections=connections,
                       frequency=f"{parasitics.FREQUENCY:g}")


def run(extracted, folder):
    _, log = spice.run(deck(extracted), folder, name="feedback_cap")
    try:
        return parasitics.read(log, folder)
    except parasitics.ParasiticError as error:
        raise ExtractedError(str(error)) from None


def measure(path, folder, cell=CELL):
    return run(read(path, cell), folder)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def _value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", text, re.I)
    if not match:
        raise ExtractedError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def wiring(extracted):
    """The extraction's own capacitors between fb and in, in either order, in F: the wiring's share of the
    figure, plate fringe included, without the devices' junctions and overlaps."""
    total = 0.0
    for line in extracted.body:
        tokens = line.split()
        if tokens[0][0].lower() == "c" and sorted(node.lower() for node in tokens[1:3]) == ["fb", "in"]:
            total += _value(tokens[3])
    return total


# COMPARISON
def sizer_figure(design_path):
    path = Path(design_path)
    key = " ".join(str(part) for part in POINT)
    try:
        design = json.loads(path.read_text())
        value = design["sizing"]["feedback_parasitic_f"][key]
    except OSError as error:
        raise ExtractedError(f"design file {path} cannot be read: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise ExtractedError(f"design file {path} is not JSON: {error}") from None
    except (KeyError, TypeError):
        raise ExtractedError(f"{path}: no sizing.feedback_parasitic_f[{key!r}]") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
            or not 0 < value < 1e-13:
        raise ExtractedError(f"{path}: sizing.feedback_parasitic_f[{key!r}] = {value!r} is not a capacitance in 0 to 100 fF")
    return float(value)


def compare(extracted, sizer, limit=FINDING_F):
    difference = extracted - sizer
    return {"extracted": extracted, "sizer": sizer, "difference": difference, "finding": abs(difference) > limit}
