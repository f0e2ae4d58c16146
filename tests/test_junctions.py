import json
import math
import pickle
import re
from pathlib import Path

import pytest

from alpine import kit, spice
from alpine.gmid import grid
from alpine.model import junctions
from alpine.model.junctions import JunctionError, Junctions

WIDTH_UM = 2.0
ROOT = Path(__file__).resolve().parents[1]


def close(value, rel):
    # approx's default absolute tolerance of 1e-12 would pass any capacitance of a finger
    return pytest.approx(value, rel=rel, abs=0)


# KIT PARAMETERS

def _statements(lines):
    """SPICE statements with their continuation lines joined and comments removed."""
    statements = []
    for line in lines:
        line = re.split(r"\s;|\s\$\s", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _assignments(text):
    """name = expression pairs of one .param or .model statement, names in lower case."""
    marks = list(re.finditer(r"(\w+)\s*=(?!=)", text))
    return {mark.group(1).lower(): text[mark.end():following.start() if following else None].strip()
            for mark, following in zip(marks, marks[1:] + [None])}


class KitParameters:
    """The global parameters and model cards of the files that one library section includes."""

    def __init__(self, section):
        library, *files = kit.model_files(section)
        text = library.read_text().splitlines()
        start, end = text.index(f".lib {section}"), text.index(f".endl {section}")
        self.expressions, self.statements = {}, []
        for lines in [text[start + 1:end]] + [path.read_text(errors="replace").splitlines() for path in files]:
            inside = False
            for statement in _statements(lines):
                word = statement.split()[0].lower()
                inside = (inside or word == ".subckt") and word != ".ends"
                if word == ".param" and not inside:
                    self.expressions.update(_assignments(statement[len(".param"):]))
                self.statements.append(statement)
        self.values = {}

    def value(self, expression):
        names = {name: self.parameter(name) for name in re.findall(r"(?<![\w.])[a-z_]\w*", expression.lower())
                 if name not in ("gauss", "agauss", "exp", "sqrt")}
        functions = {"gauss": lambda *_: 0.0, "agauss": lambda *_: 0.0, "exp": math.exp, "sqrt": math.sqrt}
        return float(eval(expression.lower().replace("{", "(").replace("}", ")"), functions, names))

    def parameter(self, name):
        if name not in self.values:
            if name not in self.expressions:
                raise KeyError(f"the kit defines no parameter {name}")
            self.values[name] = self.value(self.expressions[name])
        return self.values[name]

    def card(self, device, length_um, width_um):
        """The model card that ngspice bins one finger of a device to."""
        subcircuit = f"sky130_fd_pr__{device}"
        instance = next(statement for statement in self.statements
                        if statement.split()[0].lower() == f"m{subcircuit}")
        base = instance.split()[5]
        for statement in self.statements:
            words = statement.split()
            if words[0].lower() != ".model" or words[1].rsplit(".", 1)[0] != base:
                continue
            card = _assignments(" ".join(words[3:]))
            bounds = {name: float(card[name]) for name in ("lmin", "lmax", "wmin", "wmax")}
            if (bounds["lmin"] <= length_um * 1e-6 < bounds["lmax"]
                    and bounds["wmin"] <= width_um * 1e-6 < bounds["wmax"]):
                return Card(card, self)
        raise KeyError(f"no bin of {base} holds L = {length_um} um and W = {width_um} um")


class Card:
    """A model card whose values are evaluated when read, because some refer to subcircuit parameters."""

    def __init__(self, expressions, parameters):
        self.expressions, self.parameters = expressions, parameters

    def __contains__(self, name):
        return name in self.expressions

    def __getitem__(self, name):
        return self.parameters.value(self.expressions[name])

    def get(self, name, default=None):
        return self[name] if name in self else default


def hand_junction(card, terminal, reverse_v, width_um, area_um2, perimeter_um):
    """BSIM4 junction capacitance of one drain (d) or source (s) at the model's own tnom."""
    for name in ("xw", "wlc", "wwc", "wwlc"):
        assert card.get(name, 0.0) == 0.0, f"{name} would move the junction width"
    source = {"cj": "cjs", "cjsw": "cjsws", "cjswg": "cjswgs", "mj": "mjs", "mjsw": "mjsws", "mjswg": "mjswgs",
              "pb": "pbs", "pbsw": "pbsws", "pbswg": "pbswgs"}
    own = {name: card.get(value[:-1] + terminal, card[value]) for name, value in source.items()}
    dwj = card.get("dwj", card.get("dwc", card["wint"]))
    junction_width = width_um * 1e-6 - 2 * dwj
    perimeter = perimeter_um * 1e-6 - (junction_width if card["permod"] == 1 else 0.0)
    parts = [(own["cj"] * area_um2 * 1e-12, own["mj"], own["pb"]),
             (own["cjsw"] * max(perimeter, 0.0), own["mjsw"], own["pbsw"]),
             (own["cjswg"] * junction_width, own["mjswg"], own["pbswg"])]
    if reverse_v >= 0:
        return sum(zero * (1 + reverse_v / potential) ** -grading for zero, grading, potential in parts)
    return sum(zero * (1 - reverse_v * grading / potential) for zero, grading, potential in parts)


def test_the_kit_card_is_read_as_the_model_file_gives_it():
    card = KitParameters("tt").card("nfet_01v8", junctions.LENGTH_UM, WIDTH_UM)
    assert card["tempmod"] == 0 and card["permod"] == 1
    assert card["cjs"] == close(1.35e-3, 1e-9)
    assert card["cjswgs"] == close(2.38232788e-10, 1e-9)


# ONE FINGER AGAINST THE KIT

def test_one_finger_against_the_kit_parameters(tmp_path):
    # the run sits at the card's tnom, so that no temperature scaling applies
    card = KitParameters("tt").card("nfet_01v8", junctions.LENGTH_UM, WIDTH_UM)
    temp = f"{card['tnom']:g}"
    logs = spice.batch([("junctions", tmp_path, junctions.deck("tt", temp, WIDTH_UM))], 1)
    drain, source = junctions.read(logs["junctions"], tmp_path, WIDTH_UM)["nfet_01v8"]
    area, perimeter = kit.diffusion(WIDTH_UM)

    # each row holds the drain at its sweep value and the source at zero bias
    expected_source = hand_junction(card, "s", 0.0, WIDTH_UM, area, perimeter)
    for reverse_v in (-0.2, 0.0, 0.6, 1.2, 1.9):
        row = junctions.REVERSE_V.index(reverse_v)
        expected_drain = hand_junction(card, "d", reverse_v, WIDTH_UM, area, perimeter)
        assert drain[row] == close(expected_drain, 1e-4), f"drain at {reverse_v} V"
        assert source[row] == close(expected_source, 1e-4), f"source with the drain at {reverse_v} V"
    row = junctions.REVERSE_V.index(1.2)
    assert drain[row] < 0.7 * source[row]


def test_the_drain_current_of_an_off_finger_is_junction_and_overlap(tmp_path):
    lines = ["* AC current into the drain of an off finger of each device at tt 27 C",
             f'.lib "{kit.model_lib()}" tt', ".temp 27"]
    operating, alternating = [], []
    for index, device in enumerate(junctions.DEVICES):
        model = grid.DEVICES[device].model
        lines += [f"v{index} d{index} 0 dc {0.5 * grid.DEVICES[device].sign} ac 1",
                  f"x{index} d{index} 0 0 0 {model} L={junctions.LENGTH_UM:g} {kit.finger(WIDTH_UM)}"]
        operating.append(f"let model{index} = @m.x{index}.m{model}[capbd] + @m.x{index}.m{model}[cgdo]")
        alternating.append(f"let ac{index} = -imag(i(v{index})) / (2 * pi * 1e3)")
    indices = range(len(junctions.DEVICES))
    lines += [".control", "set num_threads=1", "op", *operating,
              "print " + " ".join(f"model{index}" for index in indices), "ac lin 1 1e3 1e3", *alternating,
              "print " + " ".join(f"ac{index}" for index in indices), ".endc", ".end", ""]
    figures, _ = spice.run("\n".join(lines), tmp_path, "drain_ac")
    for index, device in zip(indices, junctions.DEVICES):
        assert figures[f"ac{index}"] == close(figures[f"model{index}"], 1e-3), device


def test_the_deck_draws_the_emitted_geometry():
    netlist = (ROOT / "netlist" / "chargeamp_core.spice").read_text().splitlines()
    text = junctions.deck("tt", 27, WIDTH_UM)
    for device in junctions.DEVICES:
        model = grid.DEVICES[device].model
        emitted = next(line for line in netlist if f" {model} " in line and " nf=1 " in line)
        drawn = next(line for line in text.splitlines() if f" {model} " in line)
        assert drawn.split(" L=")[1].split(" ", 1)[1] == emitted.split(" L=")[1].split(" ", 1)[1], device
    assert f"L={junctions.LENGTH_UM:g} " in text
    assert "dc vr -0.2 1.9 0.01" in text


# READING A RUN

def _curve(reverse_v, zero=1e-15):
    return zero * (1 + reverse_v / 0.7) ** -0.4 if reverse_v >= 0 else zero * (1 - 0.5 * reverse_v)


def _log(change=None, rows=None):
    """A run's printed table as ngspice writes it, a page header every 55 rows; change(position, values)
    may edit a row."""
    names = junctions.columns()
    header = ["* junction capacitance", "DC transfer characteristic", "-" * 80,
              "Index   v-sweep         " + " ".join(f"{name:<15}" for name in names), "-" * 80]
    lines = ["No. of Data Rows : 211"]
    for position, reverse_v in enumerate(junctions.REVERSE_V[:rows]):
        if position % 55 == 0:
            lines += header
        values = [f"{reverse_v:e}"]
        for index in range(len(junctions.DEVICES)):
            zero = (1.0 + 0.1 * index) * 1e-15
            values += [f"{_curve(reverse_v, zero):e}", f"{zero:e}"]
        if change:
            change(position, values)
        lines.append("\t".join([str(position), f"{reverse_v:e}"] + values))
    return "\n".join(lines) + "\n"


def _at(row, column, text):
    def change(position, values):
        if position == row:
            values[junctions.columns().index(column)] = text
    return change


def test_reading_a_run():
    found = junctions.read(_log(), "run", WIDTH_UM)
    assert set(found) == set(junctions.DEVICES)
    drain, source = found["pfet_01v8"]
    assert len(drain) == len(junctions.REVERSE_V) == 211
    assert drain[junctions.REVERSE_V.index(0.9)] == close(_curve(0.9, 1.1e-15), 1e-6)
    assert all(value == close(1.1e-15, 1e-9) for value in source)


@pytest.mark.parametrize("log, message", [
    ("no table here\n", "printed no"),
    (_log(rows=210), "210 points"),
    (_log(_at(100, "d1", "1.2e-15fF")), "not a number"),
    (_log(_at(100, "d1", "nan")), "is nan"),
    (_log(_at(100, "d1", "inf")), "is inf"),
    (_log(_at(100, "d1", "-1.0e-15")), "outside"),
    (_log(_at(100, "d1", "1.9990e-16")), "outside"),
    (_log(_at(100, "d1", "1.0001e-14")), "outside"),
    (_log(_at(100, "reverse", "8.1e-01")), "not 0.8 V"),
    (_log(_at(30, "s2", "1.4e-15")), "differs"),
    (_log().replace("d0 ", "s0 ", 1), "columns"),
    (_log().replace("\n5\t", "\n7\t"), "row 7 stands"),
])
def test_missing_garbled_short_or_implausible_runs_fail(log, message):
    with pytest.raises(JunctionError, match=message):
        junctions.read(log, "run", WIDTH_UM)


def test_values_at_the_plausible_limits_are_read():
    def change(position, values):
        _at(100, "d1", "2.0e-16")(position, values)
        _at(101, "d1", "1.0e-14")(position, values)
    drain, _ = junctions.read(_log(change), "run", WIDTH_UM)["pfet_01v8"]
    assert drain[100:102] == (2.0e-16, 1.0e-14)


def test_a_swapped_drain_and_source_fails():
    def swap(position, values):
        drain, source = junctions.columns().index("d0"), junctions.columns().index("s0")
        values[drain], values[source] = values[source], values[drain]
    with pytest.raises(JunctionError, match="nfet_01v8 source junction"):
        junctions.read(_log(swap), "run", WIDTH_UM)


# LOOKUP

def _junctions():
    reverse = junctions.REVERSE_V
    drain = {(device, process, str(temp)): [_curve(value, (1 + 0.1 * index) * 1e-15) for value in reverse]
             for index, device in enumerate(junctions.DEVICES) for process, temp in grid.points()}
    return Junctions(reverse, drain)


def test_lookup_at_a_grid_point_and_between_two():
    found = _junctions()
    assert found.capacitance("nfet_01v8", "tt", 27, 0.9) == _curve(0.9)
    between = (_curve(0.9) + _curve(0.91)) / 2
    assert found.capacitance("nfet_01v8", "tt", "27", 0.905) == close(between, 1e-12)
    assert found.capacitance("nfet_01v8", "ss", -40, -0.2) == _curve(-0.2)
    assert found.capacitance("nfet_01v8", "ff", "85", 1.9) == _curve(1.9)
    assert found.capacitance("nfet_01v8", "tt", 27, -0.05) == close(_curve(-0.05), 1e-9)


@pytest.mark.parametrize("model, process, temp, reverse_v, message", [
    ("nfet_01v8", "tt", 27, 1.9 + 1e-9, "1.900000001 V of nfet_01v8 lies outside"),
    ("nfet_01v8", "tt", 27, -0.2 - 1e-9, "-0.200000001 V of nfet_01v8 lies outside"),
    ("nfet_01v8", "tt", 27, math.nan, "nan V"),
    ("nfet_01v8_hvt", "tt", 27, 0.9, "device 'nfet_01v8_hvt'"),
    ("nfet_01v8", "sf", 27, 0.9, "nfet_01v8 at sf 27 C"),
    ("nfet_01v8", "tt", 30, 0.9, "nfet_01v8 at tt 30 C"),
    ("nfet_01v8", "tt", "warm", 0.9, "'warm'"),
])
def test_lookup_refuses_what_it_does_not_hold(model, process, temp, reverse_v, message):
    with pytest.raises(JunctionError, match=re.escape(message)):
        _junctions().capacitance(model, process, temp, reverse_v)


def test_lookup_survives_pickling():
    found = pickle.loads(pickle.dumps(_junctions()))
    assert found.capacitance("pfet_01v8_lvt", "ss", 85, 0.9) == close(_curve(0.9, 1.3e-15), 1e-12)


# CACHE

@pytest.fixture
def fake_runs(monkeypatch):
    runs = []

    def batch(decks, jobs):
        runs.extend(name for name, _, _ in decks)
        return {name: _log() for name, _, _ in decks}

    monkeypatch.setattr(junctions.spice, "batch", batch)
    monkeypatch.setattr(junctions.spice, "version", lambda: "ngspice-45")
    monkeypatch.setattr(junctions.kit, "model_hash", lambda process: f"hash of {process}")
    return runs


def test_characterise_runs_every_point_once_then_reads_its_cache(fake_runs, tmp_path):
    first = junctions.characterise(WIDTH_UM, folder=tmp_path)
    assert sorted(fake_runs) == sorted(f"{process}_{temp}" for process, temp in grid.points())
    second = junctions.characterise(WIDTH_UM, folder=tmp_path)
    assert len(fake_runs) == 9
    assert second.capacitance("pfet_01v8", "ff", -40, 0.45) == first.capacitance("pfet_01v8", "ff", -40, 0.45)


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("hash of ss", "hash of another ss"),
    lambda text: re.sub(r'("nfet_01v8": \[\s*)[^,\s]+', r"\1NaN", text, count=1),
    lambda text: text.replace('"tt|27"', '"tt|28"'),
], ids=["truncated", "another model hash", "a value not a number", "a point missing"])
def test_a_garbled_or_stale_cache_is_run_again(fake_runs, tmp_path, garble):
    junctions.characterise(WIDTH_UM, folder=tmp_path)
    cache = tmp_path / "junctions.json"
    cache.write_text(garble(cache.read_text()))
    junctions.characterise(WIDTH_UM, folder=tmp_path)
    assert len(fake_runs) == 18
    json.loads(cache.read_text())


def test_another_geometry_is_run_again(fake_runs, tmp_path):
    junctions.characterise(WIDTH_UM, folder=tmp_path)
    junctions.characterise(3.0, folder=tmp_path)
    assert len(fake_runs) == 18
    assert json.loads((tmp_path / "junctions.json").read_text())["key"]["geometry"].startswith("W=3 ")
