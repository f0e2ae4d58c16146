import json
import math
import re
import statistics
from pathlib import Path

from .. import design as designs
from .check import CORNERS, CheckError, rows_of, value_lines

SIGMAS = 3.5
# rows whose dB figure is a ratio of a zero-mean supply gain
RATIOS = ("psrr",)
# rows whose spread the hand model estimates too: the drawn sigma over the model's sets a scale, and
# the sizer takes each trial's own band from its model sigma times that scale
SCALED = {"pm_dm": "pm_dm_sigma_deg", "idd": "idd_sigma_ua"}
LEAST_SAMPLES = 100
# a band covers 3.5 times the upper bound of sigma at this confidence, because sigma is itself an estimate
BOUND_CONFIDENCE = 0.95
SHIFT_FACTOR = 0.5
UNITS = {"gain": "dB", "f_high": "Hz", "pm_dm": "deg", "pm_cmfb": "deg", "idd": "uA", "psrr": "dB"}
FIGURES = {"gain": ("gain_db",), "f_high": ("f_high_hz",), "pm_dm": ("pm_dm_deg",),
           "pm_cmfb": ("pm_cm1_deg", "pm_cm2_deg"), "idd": ("idd_ua",), "psrr": ("psrr_db",)}
LINES_A_RUN = {"pm_cmfb": 2}  # one for each CMFB loop
SIDES = (("min", "low"), ("max", "high"))
COLUMNS = ("row", "where", "value", "unit", "netlist")

# signoff names a sample by its own seed, which is the draw's seed modulo 100000, times 10000, plus the
# sample's index from 1. A run without --seed is draw 0, sign-off's own, and so is every multiple of 100000.
DRAWS = 100_000
SAMPLES_A_DRAW = 10_000
PLACE = re.compile(r"(?P<corner>[A-Za-z]\w*)(?P<changes>(?: [^ =]+=[^ ]+)*)(?: sample (?P<sample>[1-9][0-9]*))?")


class GuardError(RuntimeError):
    pass


def draw_of(seed):
    """signoff's draw for a --seed, refused where it is sign-off's own."""
    if seed is None:
        raise GuardError("no seed given: a run without --seed is sign-off's own draw, and the bands need another")
    draw = abs(seed) % DRAWS
    if draw == 0:
        raise GuardError(f"seed {seed} gives sign-off's own draw, because signoff takes the seed modulo {DRAWS}")
    return draw


def read_values(paths, seed):
    """The guarded rows' values of signoff's values.csv files, as {(row, corner): {sample: [values]}}."""
    draw = draw_of(seed)
    found, owners = {}, {}
    if not paths:
        raise GuardError("no values file given")
    for path in map(Path, paths):
        for where, line, value in value_lines(path, GuardError, COLUMNS):
            name, place = line["row"], PLACE.fullmatch(line["where"])
            if not place:
                raise GuardError(f"{where}: unparsed place {line['where']!r}")
            if name not in FIGURES:
                continue

            # the guarded rows: schematic samples of this draw only
            if place["changes"] or not place["sample"]:
                raise GuardError(f"{where}: row {name} at {line['where']!r} is not a mismatch sample of a corner")
            sample = int(place["sample"])
            if (sample - 1) // SAMPLES_A_DRAW != draw:
                raise GuardError(f"{where}: {line['where']} is not a sample of the draw of seed {seed}")
            if line["netlist"] != "schematic":
                raise GuardError(f"{where}: row {name} was run on the {line['netlist']} netlist, not the schematic")
            if line["unit"] != UNITS[name]:
                raise GuardError(f"{where}: row {name} is in {line['unit']!r}, not {UNITS[name]}")
            owner = owners.setdefault((name, line["where"]), path)
            if owner != path:
                raise GuardError(f"row {name} at {line['where']} is in both {owner} and {path}")
            lines = found.setdefault((name, place["corner"]), {}).setdefault(sample, [])
            lines.append(value)
            if len(lines) > LINES_A_RUN.get(name, 1):
                raise GuardError(f"{where}: row {name} has {len(lines)} values at {line['where']}")
    return found


def predicted(predictions, corner, name, which):
    """The hand model's figure of a row at a corner; pm_cmfb takes the lesser of its two loops."""
    try:
        return min(float(predictions[corner][figure]) for figure in FIGURES[name])
    except (KeyError, TypeError, ValueError):
        raise GuardError(f"the design file's predictions.{which} lack {' and '.join(FIGURES[name])} at {corner}") from None


def upper_bound(count, confidence=BOUND_CONFIDENCE):
    """Factor from a sample sigma of count values to its one-sided upper confidence bound (chi-square)."""
    from scipy.stats import chi2
    if count < 2:
        raise GuardError(f"{count} values give no sigma")
    return math.sqrt((count - 1) / chi2.ppf(1 - confidence, count - 1))


def single(predictions, corner, figure, which):
    try:
        return float(predictions[corner][figure])
    except (KeyError, TypeError, ValueError):
        raise GuardError(f"the design file's predictions.{which} lack {figure} at {corner}") from None


def model_sigma(predictions, corner, name):
    """The hand model's one-sigma spread of a row at a corner, which must be a positive number."""
    figure = SCALED[name]
    try:
        value = float(predictions[corner][figure])
    except (KeyError, TypeError, ValueError):
        raise GuardError(f"the design file's predictions lack {figure} at {corner}") from None
    if not (math.isfinite(value) and value > 0):
        raise GuardError(f"the design file's {figure} at {corner} is {value}, not a positive spread")
    return value


def ratio_entry(values, prediction, shift):
    """PSRR in dB is a ratio whose supply gain comes from mismatch alone, so it has zero mean and its
    dB figure is far from normal. The spread is taken on the linear supply gain, as its root mean
    square, and the edge is the figure at 3.5 times that gain."""
    gains = [10 ** (-value / 20) for value in values]
    spread = math.sqrt(statistics.fmean(gain * gain for gain in gains))
    typical = -20 * math.log10(spread)
    edge = typical - 20 * math.log10(SIGMAS)
    return {"values": len(values), "mean": typical, "sigma": spread, "prediction": prediction,
            "bias": prediction - typical, "shift": shift, "band": prediction - edge + shift,
            "edge": edge}


def row_bands(name, row, found, plain, wired, samples, factor=SHIFT_FACTOR):
    """Each side's band of one row, from every corner's mean and sample sigma (n - 1)."""
    sides = [side for limit, side in SIDES if limit in row]
    if not sides:
        raise GuardError(f"row {name} has no limit")
    corners = list(row.get("corners", CORNERS))
    if stray := sorted({corner for row_name, corner in found if row_name == name} - set(corners)):
        raise GuardError(f"row {name} has samples at {', '.join(stray)}, which are not its corners")

    def key(word, side):
        return word if len(sides) == 1 else f"{word}_{side}"

    result = {"unit": UNITS[name], "figure": " and ".join(FIGURES[name]), "corners": {}}
    for limit, side in SIDES:
        if limit in row:
            result[key("limit", side)] = float(row[limit])
    for corner in corners:
        runs = found.get((name, corner), {})
        if len(runs) < samples:
            raise GuardError(f"row {name} has {len(runs)} samples at {corner}, fewer than the draw's {samples}")
        values = [value for lines in runs.values() for value in lines]
        if name in RATIOS:
            prediction = predicted(plain, corner, name, "schematic" if plain is not wired else "corners")
            moved = predicted(wired, corner, name, "corners") - prediction
            entry = ratio_entry(values, prediction, factor * max(0.0, -moved))
            entry["n"] = len(runs)
            result["corners"][corner] = entry
            continue
        # each CMFB loop prints its own line a run, in order, and gets its own band
        figures = FIGURES[name]
        choices = []
        for index, figure in enumerate(figures):
            if len(figures) > 1:
                short = [where for where, lines in runs.items() if len(lines) != len(figures)]
                if short:
                    raise GuardError(f"row {name} has {len(runs[short[0]])} values at {short[0]}, not one a loop")
                values = [lines[index] for lines in runs.values()]
            prediction = single(plain, corner, figure, "schematic" if plain is not wired else "corners")
            moved = single(wired, corner, figure, "corners") - prediction
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            bound = sigma * upper_bound(len(values))
            entry = {"n": len(runs), "values": len(values), "mean": mean, "sigma": sigma, "sigma_bound": bound,
                     "prediction": prediction}
            if len(figures) > 1:
                entry["loop"] = figure
            for side in sides:
                sense = 1 if side == "low" else -1
                entry[key("bias", side)] = sense * (prediction - mean)
                entry[key("shift", side)] = factor * max(0.0, -sense * moved)
                entry[key("band", side)] = entry[key("bias", side)] + SIGMAS * bound + entry[key("shift", side)]
                entry[key("edge", side)] = mean - sense * SIGMAS * bound
            if name in SCALED:
                entry["model_sigma"] = model_sigma(plain, corner, name)
                entry["scale"] = bound / entry["model_sigma"]
            choices.append(entry)
        result["corners"][corner] = max(choices, key=lambda entry: max(entry[key("band", side)] for side in sides))
    for side in sides:
        corner = max(corners, key=lambda corner: result["corners"][corner][key("band", side)])
        result[key("band", side)] = max(0.0, result["corners"][corner][key("band", side)])
        result[key("set_by", side)] = corner
    return result


def bands(found, rows, predictions, samples, factor=SHIFT_FACTOR):
    """The bands of every guarded row, and which predictions served as the schematic's."""
    if samples is None or samples < LEAST_SAMPLES:
        raise GuardError(f"a draw of {samples} samples a corner is too small; the bands need {LEAST_SAMPLES} or more")
    if not (math.isfinite(factor) and factor >= 0):
        raise GuardError(f"shift factor {factor} must be a finite number, zero or more")
    wired = predictions.get("corners")
    if not isinstance(wired, dict):
        raise GuardError("the design file has no predictions.corners")
    plain = predictions.get("schematic") or wired
    result = {}
    for name in FIGURES:
        if name not in rows:
            raise GuardError(f"the configuration has no row {name}")
        if rows[name].get("unit") != UNITS[name]:
            raise GuardError(f"row {name} is in {rows[name].get('unit')!r}, and the sizer reads {UNITS[name]}")
        result[name] = row_bands(name, rows[name], found, plain, wired, samples, factor)
    return result, "schematic" if plain is not wired else "corners"


# OUTPUT
def text(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(text, value)) + "]"
    if isinstance(value, int):
        return str(value)
    number = f"{value:.6g}"
    return number if any(mark in number for mark in ".e") else number + ".0"


def render(result, draw):
    lines = [f"# Generated by `alpine guards` from the draw of seed {draw['seed']}, {draw['samples']} samples a corner, "
             f"in {', '.join(draw['values'])}",
             "# sigma is the sample standard deviation (n - 1) and sigma_bound its upper bound at "
             f"{BOUND_CONFIDENCE:.0%} confidence; bias is the prediction's optimism against the mean;",
             f"# band = bias + {SIGMAS:g} sigma_bound + shift, and a row's band is the greatest over its corners "
             "(and over the two loops of pm_cmfb), never below zero; scale is sigma_bound over the model's own sigma;",
             f"# psrr's sigma is the rms of the linear supply gain, its mean the dB figure of that rms, and its edge the",
             f"# figure at {SIGMAS:g} times it"]
    if draw["predictions"] == "corners":
        lines.append("# the design file holds no predictions.schematic, so the corners' own stand for the schematic "
                     "and no shift is taken")
    lines += ["", "[draw]"]
    lines += [f"{name} = {text(value)}" for name, value in draw.items()]
    for name, row in result.items():
        lines += ["", f"[rows.{name}]"]
        lines += [f"{key} = {text(value)}" for key, value in row.items() if key != "corners"]
        for corner, entry in row["corners"].items():
            lines += ["", f"[rows.{name}.{corner}]"]
            lines += [f"{key} = {text(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def build(values, design_path, config_path, seed, samples, out, factor=SHIFT_FACTOR):
    """Read a draw, set the bands and write them; nothing is written unless every check holds."""
    found = read_values(values, seed)
    try:
        rows = rows_of(config_path)
    except CheckError as error:
        raise GuardError(str(error)) from None
    design = designs.read_json(design_path, GuardError)
    if not isinstance(design, dict) or not isinstance(design.get("predictions"), dict):
        raise GuardError(f"design file {design_path} has no predictions")
    result, source = bands(found, rows, design["predictions"], samples, factor)
    draw = {"seed": seed, "samples": samples, "values": [str(path) for path in values], "design": str(design_path),
            "predictions": source, "sigmas": SIGMAS, "shift_factor": factor}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(result, draw))
    return result, source
