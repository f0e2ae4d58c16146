import re
from bisect import bisect_right
from pathlib import Path

from .. import kit, spice
from ..numbers import finite
from ..gmid import grid
from ..size import topology

FOLDER = Path("build/size/junctions")
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")

# The junctions do not depend on L, but the model bin does. 0.75 um lies inside the 0.5 um to 1 um
# bin of every device, away from a bin edge.
LENGTH_UM = 0.75

# REVERSE BIAS OF THE DRAIN, magnitudes in volts
REVERSE_START_V = -0.2
REVERSE_STOP_V = 1.9
REVERSE_STEP_V = 0.01
REVERSE_V = tuple(round(REVERSE_START_V + index * REVERSE_STEP_V, 6) + 0.0
                  for index in range(round((REVERSE_STOP_V - REVERSE_START_V) / REVERSE_STEP_V) + 1))

# plausible junction of one finger, per um of finger width
LEAST_F_PER_UM = 1e-16
GREATEST_F_PER_UM = 5e-15
SOURCE_TOLERANCE = 1e-3  # source against the drain at zero bias, relative

ROW = re.compile(r"^\d+\s")


class JunctionError(RuntimeError):
    pass


def columns():
    return ["reverse"] + [f"{terminal}{index}" for index in range(len(DEVICES)) for terminal in "ds"]


def deck(process, temp, width_um=topology.FINGER_WIDTH_UM, length_um=LENGTH_UM, kit_name="sky130"):
    lines = [f"* junction capacitance of one finger of each device at {process} {temp} C",
             f'.lib "{kit.model_lib(kit_name)}" {process}', f".temp {temp}",
             "vr rn 0 dc 0",
             "* the PMOS drains go below their grounded n-well",
             "ep rp 0 rn 0 -1"]
    saves, lets = ["v(rn)"], ["let reverse = v(rn)"]
    for index, device in enumerate(DEVICES):
        model = grid.DEVICES[device].model
        drain = "rn" if grid.DEVICES[device].polarity == "n" else "rp"
        lines.append(f"x{index} {drain} 0 0 0 {model} L={length_um:g} {kit.finger(width_um)}")
        for terminal in "ds":
            vector = f"@m.x{index}.m{model}[capb{terminal}]"
            saves.append(vector)
            lets.append(f"let {terminal}{index} = {vector}")
    lines += [".control", "set num_threads=1", "set width=1000", "save " + " ".join(saves),
              f"dc vr {REVERSE_START_V:g} {REVERSE_STOP_V:g} {REVERSE_STEP_V:g}",
              *lets, "print " + " ".join(columns()), ".endc", ".end", ""]
    return "\n".join(lines)


def _number(text, name, where):
    return finite(text, JunctionError, f"{where}: {name}")


def read(log, where, width_um=topology.FINGER_WIDTH_UM):
    """Drain and source junction of each device along the sweep: {device: (drain, source)}, in F."""
    names = columns()
    rows, header = [], None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["Index"]:
            if words[-len(names):] != names:
                raise JunctionError(f"{where}: the printed columns are {' '.join(words)}, not {' '.join(names)}")
            header = len(words)
        elif header and ROW.match(line):
            if len(words) != header:
                raise JunctionError(f"{where}: row {words[0]} has {len(words)} fields, not {header}")
            rows.append(words)
    if header is None:
        raise JunctionError(f"{where}: the run printed no junction capacitance")
    if len(rows) != len(REVERSE_V):
        raise JunctionError(f"{where}: the run printed {len(rows)} points of the sweep, not {len(REVERSE_V)}")

    least, greatest = LEAST_F_PER_UM * width_um, GREATEST_F_PER_UM * width_um
    table = {name: [] for name in names}
    for position, (words, nominal) in enumerate(zip(rows, REVERSE_V)):
        if words[0] != str(position):
            raise JunctionError(f"{where}: row {words[0]} stands where row {position} belongs")
        for name, text in zip(names, words[-len(names):]):
            value = _number(text, f"{name} at row {position}", where)
            if name == "reverse":
                if abs(value - nominal) > 1e-6:
                    raise JunctionError(f"{where}: row {position} is at {value:g} V, not {nominal:g} V")
            elif not least <= value <= greatest:
                raise JunctionError(f"{where}: {name} at {nominal:g} V is {value:g} F, outside "
                                    f"{least:g} F to {greatest:g} F")
            table[name].append(value)

    # the source stays on the body, so every row must repeat the drain's figure at zero bias
    zero = REVERSE_V.index(0.0)
    result = {}
    for index, device in enumerate(DEVICES):
        drain, source = table[f"d{index}"], table[f"s{index}"]
        for position, value in enumerate(source):
            if abs(value - drain[zero]) > SOURCE_TOLERANCE * drain[zero]:
                raise JunctionError(f"{where}: {device} source junction {value:g} F at row {position} differs "
                                    f"from its drain's {drain[zero]:g} F at zero bias")
        result[device] = (tuple(drain), tuple(source))
    return result


def _temperature(temp):
    try:
        return str(int(str(temp).strip()))
    except ValueError:
        raise JunctionError(f"temperature {temp!r} is not a whole number of degrees") from None


class Junctions:
    """Junction capacitance of one drain (or source) of one finger against its reverse bias."""

    def __init__(self, reverse, drain):
        self.reverse = tuple(reverse)
        self.drain = {key: tuple(values) for key, values in drain.items()}
        self.models = sorted({model for model, _, _ in self.drain})

    def capacitance(self, model, process, temp, reverse_v):
        values = self.drain.get((model, process, _temperature(temp)))
        if values is None:
            if model not in self.models:
                raise JunctionError(f"no junction data for device {model!r}; the data hold {', '.join(self.models)}")
            raise JunctionError(f"no junction data for {model} at {process} {temp} C")
        reverse = self.reverse
        if not reverse[0] <= reverse_v <= reverse[-1]:
            raise JunctionError(f"reverse bias {reverse_v!r} V of {model} lies outside the swept "
                                f"{reverse[0]:g} V to {reverse[-1]:g} V")
        index = min(bisect_right(reverse, reverse_v), len(reverse) - 1)
        low, high = reverse[index - 1], reverse[index]
        share = (reverse_v - low) / (high - low)
        return values[index - 1] + share * (values[index] - values[index - 1])


def characterise(width_um=topology.FINGER_WIDTH_UM, jobs=1, folder=FOLDER):
    """Drain junction of one finger of each device at every process and temperature of the tables.

    One run per point holds one finger of each device at the emitted geometry and sweeps the drain's
    reverse bias, with gate and source on the body."""
    area, perimeter = kit.diffusion(width_um)
    key = {"finger_width_um": width_um, "length_um": LENGTH_UM, "area_um2": area, "perimeter_um": perimeter,
           "geometry": kit.finger(width_um), "devices": list(DEVICES), "reverse_v": list(REVERSE_V)}
    least, greatest = LEAST_F_PER_UM * width_um, GREATEST_F_PER_UM * width_um

    def valid(point):
        return (isinstance(point, dict) and set(point) == set(DEVICES)
                and all(len(values) == len(REVERSE_V) and all(least <= value <= greatest for value in values)
                        for values in point.values()))

    def reader(log, where):
        return {device: list(drain) for device, (drain, _) in read(log, where, width_um).items()}

    found = spice.cached_points(Path(folder) / "junctions.json", key, grid.points(),
                                lambda process, temp: deck(process, temp, width_um), reader, jobs, valid)
    return Junctions(REVERSE_V, {(device, process, temp): values
                                 for (process, temp), point in found.items() for device, values in point.items()})
