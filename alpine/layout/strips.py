import math
from dataclasses import dataclass

import klayout.db as db

from .common import (NMOS, PMOS, TAP_WIDTH, LayoutError, Sketch, Unit, dummy_straps, dummy_unit, ntap_well,
                     ptap_ring, ring_sides, span)
from .vias import via_at

DUMMY = "D"
LETTERS = "ABCEFGHJKLMNPQRSTUVWXYZ"  # D is the dummy
ROW_CHOICES = (1, 2, 4)
DUMMY_FINGERS = 1
# Magic alternates gate contacts above and below a multi-finger unit that is shorter than this
SHORTEST_MULTI_FINGER_UM = 0.3

# DIMENSIONS IN NM
UNIT_GAP = 600
STRIP_WIDTH = 260  # met1 below the source and drain strips, as narrow as a via1 pad
LINE_WIDTH = 320  # met2
LINE_SPACE = 300
CENTRE_SPACE = 300  # between the innermost lines of the two rows of a pair
PAIR_SPACE = 600  # between the outermost gate lines of two pairs
LINE_TO_DIFF = 400
GATE_TO_LINE = 300
RISER_WIDTH = 320
OVERLAP = 200
RING_CLEARANCE = 800
NWELL_ENCLOSURE = 500
LINE_END = 350  # met2 beyond the centre of a line's last via1

# ROW WIDTH ESTIMATE, BEFORE MAGIC HAS DRAWN A UNIT
FINGER_PITCH_UM = 0.9  # beyond L, for a contacted source or drain
ROW_TARGET_UM = 32.0


# PLANNING

@dataclass
class Member:
    """A device of a strip, with the group whose centroid must sit at the strip's centre."""
    name: str
    letter: str
    group: str  # the device itself, or the series stack that it belongs to
    fingers: int
    nets: dict  # d, g, s, b


@dataclass
class StripPlan:
    name: str
    model: str
    length_um: float
    width_um: float
    unit_fingers: int
    body: str
    members: list
    rows: list  # pattern strings, top row first; D is a dummy unit
    matched: bool = True
    mirrored: bool = False  # lines of a pair's two nets at mirrored levels, for a two-sided block
    apart: tuple = ()  # pairs of nets whose lines keep to the two ends of the levels

    @property
    def pmos(self):
        return self.model in PMOS

    def member(self, letter):
        return next(member for member in self.members if member.letter == letter)


def _check_set(cell, devices):
    """Refuse a set of devices that one strip cannot hold."""
    first_name = next(iter(devices))
    first = devices[first_name]
    for name, device in devices.items():
        for key in ("model", "length_um", "finger_width_um"):
            if device[key] != first[key]:
                raise LayoutError(f"{cell}: device {name} has {key} {device[key]!r}, and {first_name} in the "
                                  f"same strip has {first[key]!r}; a strip holds one model, L and W")
        if device["b"] != first["b"]:
            raise LayoutError(f"{cell}: device {name} has its body on {device['b']}, and {first_name} in the "
                              f"same strip on {first['b']}; a strip has one tap ring")
    if first["model"] not in NMOS + PMOS:
        raise LayoutError(f"{cell}: device {first_name} is {first['model']!r}, which no strip holds")


def centroids(rows, groups):
    """The centroid of each group as (column, row) in unit pitches, with groups mapping each letter to its group."""
    sums = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter == DUMMY:
                continue
            if letter not in groups:
                raise LayoutError(f"pattern letter {letter!r} names no device")
            x, y, count = sums.get(groups[letter], (0, 0, 0))
            sums[groups[letter]] = (x + column, y + row_index, count + 1)
    return {group: (x / count, y / count) for group, (x, y, count) in sums.items()}


def spread(rows, groups):
    """The greatest distance between two groups' centroids in either direction, in unit pitches, and the
    group that lies farthest from the pattern's centre."""
    found = centroids(rows, groups)
    if not found:
        return 0.0, None
    xs = [x for x, _ in found.values()]
    ys = [y for _, y in found.values()]
    worst = max(max(xs) - min(xs), max(ys) - min(ys))
    centre = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    far = max(found, key=lambda group: (max(abs(found[group][0] - centre[0]), abs(found[group][1] - centre[1])),
                                        group))
    return worst, far


def check_pattern(cell, rows, groups):
    """Refuse rows of unequal length or a pattern whose group centroids lie more than one unit pitch apart."""
    if len({len(row) for row in rows}) != 1:
        raise LayoutError(f"{cell}: pattern rows {' / '.join(rows)} differ in length")
    worst, far = spread(rows, groups)
    if worst > 1 + 1e-9:
        raise LayoutError(f"{cell}: device {far} lies {worst:g} unit pitches off the common centroid in pattern "
                          f"{' / '.join(rows)}; at most one is allowed")
    return worst


def row_pattern(counts):
    """One row for counts (letter: units): half of each letter's units on each side of the centre, interleaved,
    mirrored about it, with the odd units in the middle and a dummy at each end."""
    left = []
    remaining = {letter: count // 2 for letter, count in counts.items()}
    while any(remaining.values()):
        for letter in counts:
            if remaining[letter]:
                left.append(letter)
                remaining[letter] -= 1
    middle = [letter for letter, count in counts.items() if count % 2]
    return DUMMY + "".join(left + middle + left[::-1]) + DUMMY


def patterns(counts, rows):
    """Every row of a strip: the first as row_pattern gives it, each next one turned by 180 degrees."""
    share = {letter: count // rows for letter, count in counts.items()}
    first = row_pattern(share)
    return [first if index % 2 == 0 else first[::-1] for index in range(rows)]


def _divisors(number):
    return [value for value in range(number, 0, -1) if number % value == 0]


def plan_strip(cell, name, devices, matched=True, row_choices=ROW_CHOICES, mirrored=False, apart=()):
    """The unit size, rows and pattern of a strip of devices (name: design entry), checked for a common centroid.

    Each choice of unit fingers and rows is scored by how far the centroids lie apart in fingers; the best
    wins, then the one whose rows overshoot the target width least, then the larger unit, then fewer rows.
    An unmatched strip is one row with each device's units side by side and no centroid to keep."""
    _check_set(cell, devices)
    first = next(iter(devices.values()))
    if len(devices) > len(LETTERS):
        raise LayoutError(f"{cell}: strip {name} has {len(devices)} devices, more than {len(LETTERS)}")
    members = [Member(device_name, LETTERS[index], device.get("stack") or device_name, device["fingers"],
                      {terminal: device[terminal] for terminal in "dgsb"})
               for index, (device_name, device) in enumerate(devices.items())]
    groups = {member.letter: member.group for member in members}
    common = math.gcd(*(member.fingers for member in members))
    if first["length_um"] < SHORTEST_MULTI_FINGER_UM:
        common = 1

    if not matched:
        row = DUMMY + "".join(member.letter * (member.fingers // common) for member in members) + DUMMY
        return StripPlan(name, first["model"], first["length_um"], first["finger_width_um"], common,
                         first["b"], members, [row], False, mirrored, tuple(apart))

    candidates = []
    for fingers in _divisors(common):
        counts = {member.letter: member.fingers // fingers for member in members}
        for rows in row_choices:
            if any(count % rows for count in counts.values()):
                continue
            pattern = patterns(counts, rows)
            worst, _ = spread(pattern, groups)
            if worst > 1 + 1e-9:
                continue
            width = (len(pattern[0]) - 2) * (fingers * (first["length_um"] + FINGER_PITCH_UM) + UNIT_GAP / 1000)
            over = max(0.0, width - ROW_TARGET_UM)
            candidates.append(((round(worst * fingers, 6), round(over, 6), -fingers, rows), fingers, pattern))
    if not candidates:
        # the single-row pattern at one finger a unit names the device that lies farthest off
        counts = {member.letter: member.fingers for member in members}
        check_pattern(cell, patterns(counts, 1), groups)
        raise LayoutError(f"{cell}: strip {name} has no pattern with a common centroid in "
                          f"{' or '.join(str(rows) for rows in row_choices)} rows")
    _, fingers, pattern = min(candidates, key=lambda candidate: candidate[0])
    check_pattern(cell, pattern, groups)
    return StripPlan(name, first["model"], first["length_um"], first["finger_width_um"], fingers,
                     first["b"], members, pattern, True, mirrored, tuple(apart))


@dataclass
class Listed:
    """One entry of a cell's strip list: a matched strip, an unmatched row, a placed array cell or a plate."""
    kind: str
    devices: dict  # name: design entry
    array: str = ""  # the placed cell of an array

    def __iter__(self):
        return iter(self.devices)


KINDS = ("row", "array", "plate")


def _entry(cell, index, entry):
    """The kind, device names and array cell of one listed entry, refused where garbled."""
    garbled = LayoutError(f"{cell}: 'strips' must be a list of lists of device names, or of row, array and "
                          f"plate entries; entry {index + 1} is {entry!r}")
    if isinstance(entry, list):
        kind, names, array = "strip", entry, ""
    elif isinstance(entry, dict) and len([key for key in entry if key in KINDS]) == 1:
        kind = next(key for key in entry if key in KINDS)
        if kind == "array":
            if set(entry) != {"array", "devices"} or not isinstance(entry["array"], str) or not entry["array"]:
                raise garbled
            names, array = entry["devices"], entry["array"]
        else:
            if set(entry) != {kind}:
                raise garbled
            names, array = entry[kind], ""
    else:
        raise garbled
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise garbled
    return kind, names, array


def strip_sets(cell, devices, listed):
    """The devices of a cell in the entries that the design lists. Every transistor must stand in exactly
    one strip, row or array, every capacitor in a plate entry, and a series stack in one entry."""
    transistors = {name: device for name, device in devices.items() if "finger_width_um" in device}
    capacitors = {name: device for name, device in devices.items() if name not in transistors}
    if not transistors:
        raise LayoutError(f"{cell}: no transistors to place")
    if not isinstance(listed, list):
        raise LayoutError(f"{cell}: 'strips' must be a list of lists of device names, or of row, array and "
                          f"plate entries")
    seen = {}
    found = []
    for index, entry in enumerate(listed):
        kind, names, array = _entry(cell, index, entry)
        allowed = capacitors if kind == "plate" else transistors
        what = "capacitor" if kind == "plate" else "transistor"
        for name in names:
            if name not in allowed:
                raise LayoutError(f"{cell}: strip {index + 1} lists {name!r}, which is no {what} of the cell")
            if name in seen:
                raise LayoutError(f"{cell}: device {name} stands in strips {seen[name] + 1} and {index + 1}")
            seen[name] = index
        found.append(Listed(kind, {name: devices[name] for name in names}, array))
    missing = [name for name in devices if name not in seen]
    if missing:
        raise LayoutError(f"{cell}: device {missing[0]} stands in no strip")
    stacks = {}
    for name, device in transistors.items():
        if device.get("stack"):
            stacks.setdefault(device["stack"], set()).add(seen[name])
    for stack, indices in stacks.items():
        if len(indices) > 1:
            raise LayoutError(f"{cell}: the devices of stack {stack} stand in more than one strip")
    return found


def plan_cell(cell, entries, row_choices=None, mirrored=False, apart=()):
    """Every strip and row among a cell's listed entries (from strip_sets), named after their first device;
    row_choices, where given, maps a strip's name to the row counts that it may take."""
    row_choices = row_choices or {}
    plans = []
    for entry in entries:
        if entry.kind not in ("strip", "row"):
            continue
        name = next(iter(entry))
        plans.append(plan_strip(cell, name, entry.devices, matched=entry.kind == "strip",
                                row_choices=row_choices.get(name, ROW_CHOICES), mirrored=mirrored, apart=apart))
    return plans


# UNITS

def unit_name(cell, plan, fingers):
    length = f"{plan.length_um:g}".replace(".", "p")
    return f"{cell}_{plan.model}_l{length}_nf{fingers}"


def unit_specs(cell, plans):
    """The Magic units that the strips of a cell need, one entry each, by cell name."""
    specs = {}
    for plan in plans:
        for fingers in (plan.unit_fingers, DUMMY_FINGERS):
            specs[unit_name(cell, plan, fingers)] = {"model": plan.model, "width": plan.width_um,
                                                    "length": plan.length_um, "fingers": fingers}
    return specs


# DRAWING

@dataclass
class Line:
    """A met2 line of a strip, in the strip's frame until the block moves it."""
    net: str
    box: db.Box


@dataclass
class Strip:
    plan: StripPlan
    sketch: Sketch
    lines: list
    outline: db.Box  # everything of the strip, wells included
    stub: db.Point  # the ring's way out on met2, at its bottom right corner
    stub_left: db.Point  # and at its bottom left corner, for a block with a channel on each side

    def moved(self, trans):
        return Strip(self.plan, self.sketch.moved(trans),
                     [Line(line.net, line.box.transformed(trans)) for line in self.lines],
                     self.outline.transformed(trans), trans * self.stub, trans * self.stub_left)


def _levels(nets, inner):
    step = LINE_WIDTH + LINE_SPACE
    return {net: inner + index * step for index, net in enumerate(nets)}


def side_nets(nets):
    """{net: 'right' or 'left'} for the nets that come in pairs (fp and fn), the p net on the right."""
    found = {}
    for net in nets:
        if len(net) > 1 and net.endswith("p") and net[:-1] + "n" in nets:
            found[net] = "right"
            found[net[:-1] + "n"] = "left"
    return found


def partner(net):
    """The other net of a pair."""
    return net[:-1] + ("n" if net.endswith("p") else "p")


def level_order(plan, nets):
    """The line levels of a row from the innermost out. A mirrored strip puts the p net of each pair
    first, the nets of both sides in the middle and the n nets last in mirrored order, so that a turned
    row swaps the two sides' places exactly. Nets kept apart take the two ends."""
    nets = list(nets)
    if plan.mirrored:
        sides = side_nets(set(nets))
        sided = [net for net in nets if sides.get(net) == "right"]
        partners = [partner(net) for net in sided]
        nets = sided + [net for net in nets if net not in sides] + partners[::-1]
    for first, last in plan.apart:
        if first in nets and last in nets:
            nets = [first] + [net for net in nets if net not in (first, last)] + [last]
    return nets


def _row(plan, pattern, units, turned=False):
    """One row centred on x = 0, with its source and drain lines from y = CENTRE_SPACE / 2 up, then the
    units, then its gate lines; returns the sketch and the lines. A turned row takes its lines in the
    opposite order, so that over a pair of rows every net's risers add up to the same length."""
    cells = [units["dummy"] if letter == DUMMY else units["unit"] for letter in pattern]
    widths = [unit["diff"].width() for unit in cells]
    total = sum(widths) + UNIT_GAP * (len(cells) - 1)
    left = -(total // 2)
    left -= left % 5

    members = [plan.member(letter) for letter in dict.fromkeys(pattern) if letter != DUMMY]
    terminal_nets = level_order(plan, dict.fromkeys(net for member in members
                                                    for net in (member.nets["s"], member.nets["d"])))
    if turned:
        terminal_nets.reverse()
    levels = _levels(terminal_nets, CENTRE_SPACE // 2 + LINE_WIDTH // 2)
    diff_bottom = max(levels.values()) + LINE_WIDTH // 2 + LINE_TO_DIFF
    unit_shapes = units["unit"]
    gate_top = diff_bottom - unit_shapes["diff"].bottom + max(box.top for box in unit_shapes["gates"])
    gate_nets = list(dict.fromkeys(member.nets["g"] for member in members))
    if turned:
        gate_nets.reverse()
    gate_levels = _levels(gate_nets, gate_top + GATE_TO_LINE + LINE_WIDTH // 2)

    sketch = Sketch()
    implant = db.Box()
    marker = db.Box()
    reach = {}
    x = left
    for letter, shapes in zip(pattern, cells):
        trans = db.Trans(x - shapes["diff"].left, diff_bottom - shapes["diff"].bottom)
        name = DUMMY if letter == DUMMY else plan.member(letter).name
        unit = Unit(name, letter, shapes["cell"], db.Trans(), shapes["diff"], shapes["strips"],
                    shapes["gates"]).transformed(trans, name)
        sketch.units.append(unit)
        implant += shapes["implant"].transformed(trans)
        if not shapes["lvt"].empty():
            marker += shapes["lvt"].transformed(trans)
        x += shapes["diff"].width() + UNIT_GAP
        if letter == DUMMY:
            dummy_unit(sketch, unit)
            continue

        member = plan.member(letter)
        for index, strip in enumerate(unit.strips):
            net = member.nets["s"] if index % 2 == 0 else member.nets["d"]
            level = levels[net]
            centre = strip.center().x
            sketch.add("met1", db.Box(centre - STRIP_WIDTH // 2, level - LINE_WIDTH // 2,
                                      centre + STRIP_WIDTH // 2, strip.bottom + OVERLAP))
            sketch.extend(via_at("met1", "met2", centre, level, {"met1": "y", "met2": "x"}))
            reach.setdefault(("sd", net), []).append(centre)

        bar = span(unit.gates)
        sketch.add("met1", bar)
        level = gate_levels[member.nets["g"]]
        centre = bar.center().x
        sketch.add("met1", db.Box(centre - RISER_WIDTH // 2, bar.top - OVERLAP,
                                  centre + RISER_WIDTH // 2, level + LINE_WIDTH // 2))
        sketch.extend(via_at("met1", "met2", centre, level))
        reach.setdefault(("gate", member.nets["g"]), []).append(centre)

    # one implant and one threshold marker over the row, because the units' own leave gaps under their spacing rules
    sketch.add("psdm" if plan.pmos else "nsdm", implant)
    if not marker.empty():
        sketch.add("lvtn", marker)

    lines = []
    for (kind, net), xs in reach.items():
        level = (levels if kind == "sd" else gate_levels)[net]
        lines.append(Line(net, db.Box(min(xs) - LINE_END, level - LINE_WIDTH // 2,
                                      max(xs) + LINE_END, level + LINE_WIDTH // 2)))
    return sketch, lines


def _pair(plan, patterns_pair, units):
    """A row and, where given, the next row turned by 180 degrees below it."""
    top, top_lines = _row(plan, patterns_pair[0], units)
    if len(patterns_pair) == 1:
        return top, top_lines
    turn = db.Trans(db.Trans.R180)
    bottom, bottom_lines = _row(plan, patterns_pair[1][::-1], units, turned=True)
    bottom = bottom.moved(turn)
    bottom_lines = [Line(line.net, line.box.transformed(turn)) for line in bottom_lines]
    return Sketch(top.shapes + bottom.shapes, top.units + bottom.units), top_lines + bottom_lines


def draw(plan, units, layout):
    """A strip's rows, lines and tap ring, its first row's units centred on x = 0."""
    rows = plan.rows
    pairs = [rows[index:index + 2] for index in range(0, len(rows), 2)]
    sketches = [_pair(plan, pair, units) for pair in pairs]
    if len(sketches) == 1:
        sketch, lines = sketches[0]
    else:
        # the second pair goes below the first
        upper, upper_lines = sketches[0]
        lower, lower_lines = sketches[1]
        upper_box, lower_box = upper.bbox(layout), lower.bbox(layout)
        shift = upper_box.bottom - PAIR_SPACE - lower_box.top
        move = db.Trans(0, shift)
        lower = lower.moved(move)
        sketch = Sketch(upper.shapes + lower.shapes, upper.units + lower.units)
        lines = upper_lines + [Line(line.net, line.box.transformed(move)) for line in lower_lines]

    inner = sketch.bbox(layout)
    for line in lines:
        inner += line.box
    inner = inner.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    sketch.extend(dummy_straps(sketch.units, inner))
    if plan.pmos:
        ring = ntap_well(inner, NWELL_ENCLOSURE)
    else:
        ring = ptap_ring(inner)
    sketch.extend(ring)
    outline = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    if plan.pmos:
        outline = outline.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)

    # the ring leaves on met2 from its bottom corners
    corner = ring_sides(inner, TAP_WIDTH)["bottom"]
    stub = db.Point(corner.right - TAP_WIDTH // 2, corner.center().y)
    stub_left = db.Point(corner.left + TAP_WIDTH // 2, corner.center().y)
    sketch.extend(via_at("met1", "met2", stub.x, stub.y))
    return Strip(plan, sketch, lines, outline, stub, stub_left)
