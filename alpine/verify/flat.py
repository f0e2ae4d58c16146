from collections import Counter
from dataclasses import dataclass

# kit devices that a flat netlist keeps, and their terminal counts
LEAVES = {
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__nfet_01v8_lvt": 4,
    "sky130_fd_pr__pfet_01v8_lvt": 4,
    "sky130_fd_pr__cap_mim_m3_1": 2,
}


class FlatError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str        # path of the instance, e.g. xstage1.xm1_1
    model: str
    nets: tuple      # in terminal order
    parameters: tuple  # sorted (key, value) pairs


# READING
def _lines(text):
    """Element and control lines with their line numbers, continuation lines joined, comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise FlatError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line.strip()))
    return [(number, line) for number, line in lines if line and not line.startswith("*")]


def _value(text):
    try:
        return float(text)
    except ValueError:
        return text.lower()


def _element(number, line):
    """An X line as (name, nodes, model, parameters)."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    named = [word for word in words if "=" in word]
    if words[:len(plain)] != plain:
        raise FlatError(f"line {number}: a node follows a parameter: {line}")
    if len(plain) < 3:
        raise FlatError(f"line {number}: no nodes and model: {line}")
    parameters = []
    for word in named:
        key, _, value = word.partition("=")
        if not key or not value:
            raise FlatError(f"line {number}: parameter {word} has no name or no value")
        parameters.append((key.lower(), _value(value)))
    if len({key for key, _ in parameters}) < len(parameters):
        raise FlatError(f"line {number}: a parameter is given twice: {line}")
    return plain[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower(), tuple(sorted(parameters))


def subcircuits(text):
    """Each .subckt by its lower-case name: (ports, X lines)."""
    found, current = {}, None
    for number, line in _lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            words = line.split()
            if len(words) < 2 or current:
                raise FlatError(f"line {number}: .subckt with no name or inside another: {line}")
            current = words[1].lower()
            if current in found:
                raise FlatError(f"line {number}: .subckt {current} appears twice")
            if any("=" in word for word in words[2:]):
                raise FlatError(f"line {number}: .subckt {current} has parameters, which the flattener does not read")
            found[current] = ([port.lower() for port in words[2:]], [])
        elif word == ".ends":
            if not current:
                raise FlatError(f"line {number}: .ends with no .subckt open")
            current = None
        elif word == ".end":
            continue
        elif current and word.startswith("x"):
            found[current][1].append(_element(number, line))
        else:
            raise FlatError(f"line {number}: cannot account for line: {line}")
    if current:
        raise FlatError(f".subckt {current} has no .ends")
    return found


def flatten(text, cell):
    """The cell's ports and every kit device below it; inner nets are named by their instance path."""
    cells = subcircuits(text)
    cell = cell.lower()
    if cell not in cells:
        raise FlatError(f"the netlist has no .subckt {cell}")
    devices = []

    def walk(name, path, outside, depth):
        if depth > len(cells):
            raise FlatError(f".subckt {name} places itself, at {'.'.join(path)}")
        ports, elements = cells[name]

        def net(local):
            return outside[local] if local in outside else ".".join([*path, local])

        for instance, nodes, model, parameters in elements:
            where = ".".join([*path, instance])
            if model in cells:
                if parameters:
                    raise FlatError(f"{where}: a call of {model} with parameters")
                if len(nodes) != len(cells[model][0]):
                    raise FlatError(f"{where}: {len(nodes)} nodes for the {len(cells[model][0])} ports of {model}")
                walk(model, [*path, instance], dict(zip(cells[model][0], map(net, nodes))), depth + 1)
            elif model in LEAVES:
                if len(nodes) != LEAVES[model]:
                    raise FlatError(f"{where}: {len(nodes)} nodes for the {LEAVES[model]} terminals of {model}")
                devices.append(Device(where, model, tuple(map(net, nodes)), parameters))
            else:
                raise FlatError(f"{where}: model {model} is neither a .subckt nor a kit device")

    ports = cells[cell][0]
    if len(set(ports)) < len(ports):
        raise FlatError(f".subckt {cell} names a port twice")
    walk(cell, [], {port: port for port in ports}, 0)
    return ports, devices


# COMPARING
def _intern(colours, palette):
    return [palette.setdefault(colour, len(palette)) for colour in colours]


def _refine(sides):
    """Colours of every device of each side, round by round, as net colours are refined to a fixed point.

    A port's net starts with its own name and every inner net with one shared colour. Each round a
    device takes its model, parameters and the colours of its nets in terminal order, and a net takes
    its colour with the multiset of (device colour, terminal) that touch it. Both sides share one
    palette each round, so equal colours mean equal neighbourhoods. Equal colours are necessary for
    a match of inner nets, and with the ports anchored they are taken as sufficient."""
    states = []
    palette = {}
    for ports, devices in sides:
        nets = sorted({net for device in devices for net in device.nets} | set(ports))
        colours = _intern([("port", net) if net in ports else ("inner",) for net in nets], palette)
        states.append((devices, nets, dict(zip(nets, colours))))
    counts = [len(set(state[2].values())) for state in states]
    limit = max(len(state[1]) for state in states) + 1
    rounds = []
    for _ in range(limit):
        palette = {}
        found = []
        for index, (devices, nets, colour) in enumerate(states):
            device_colours = _intern([(device.model, device.parameters, tuple(colour[net] for net in device.nets))
                                      for device in devices], palette)
            touching = {net: [] for net in nets}
            for device, device_colour in zip(devices, device_colours):
                for terminal, net in enumerate(device.nets):
                    touching[net].append((device_colour, terminal))
            colours = _intern([(colour[net], tuple(sorted(touching[net]))) for net in nets], palette)
            states[index] = (devices, nets, dict(zip(nets, colours)))
            found.append(device_colours)
        rounds.append(found)
        new_counts = [len(set(state[2].values())) for state in states]
        if new_counts == counts:
            return rounds, [state[2] for state in states]
        counts = new_counts
    raise FlatError(f"the net colours did not settle in {limit} rounds")


def differences(first, second, names=("first", "second"), shown=5):
    """What tells two flat netlists apart, each given as (ports, devices); empty when they are the same
    circuit up to instance and inner net names. The devices shown are those of the first round of
    refinement in which the two sides differ, so a changed size shows at its own device."""
    (ports_a, devices_a), (ports_b, devices_b) = first, second
    if set(ports_a) != set(ports_b):
        return [f"ports differ: {' '.join(ports_a)} in the {names[0]}, {' '.join(ports_b)} in the {names[1]}"]
    found = []
    if len(devices_a) != len(devices_b):
        found.append(f"{len(devices_a)} devices in the {names[0]}, {len(devices_b)} in the {names[1]}")
    rounds, (nets_a, nets_b) = _refine([first, second])
    for colours_a, colours_b in rounds:
        counted = Counter(colours_a), Counter(colours_b)
        if counted[0] == counted[1]:
            continue
        for side, (this, other), devices, colours in ((names[0], counted, devices_a, colours_a),
                                                      (names[1], counted[::-1], devices_b, colours_b)):
            extra = this - other
            examples = [device for device, colour in zip(devices, colours) if colour in extra]
            for device in examples[:shown]:
                values = " ".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}"
                                  for key, value in device.parameters)
                found.append(f"only in the {side}: {device.name} {' '.join(device.nets)} {device.model} {values}")
            if len(examples) > shown:
                found.append(f"and {len(examples) - shown} more devices only in the {side}")
        break
    if not found and Counter(nets_a.values()) != Counter(nets_b.values()):
        found.append("the inner nets join the devices differently")
    return found
