import math
import re
import tomllib
from pathlib import Path

from .. import design as designs
from . import chargeamp as sizer

# ngspice's figure, the prediction of the tt corner it is held to, and the tolerance that applies
CHECKED = (
    ("ac", "gain_db", "gain_db", "gain_db"),
    ("ac", "f_high_hz", "f_high_hz", "f_high_hz"),
    ("ac", "idd_ua", "idd_ua", "idd_ua"),
    ("loop", "pm_dm_deg", "pm_dm_deg", "pm_dm_deg"),
    ("loop", "pm_cm1_deg", "pm_cm1_deg", "pm_cm_deg"),
    ("loop", "pm_cm2_deg", "pm_cm2_deg", "pm_cm_deg"),
)
CORNER = "tt"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PredictionError(RuntimeError):
    pass


# PREDICT
def predict(design_path, mismatch_path):
    """The hand model on the sizes of a design file; only its predictions are rewritten."""
    design = designs.read_json(design_path, PredictionError)
    try:
        with open(mismatch_path, "rb") as handle:
            coefficients = tomllib.load(handle)
    except FileNotFoundError:
        raise PredictionError(f"mismatch coefficients missing: {mismatch_path}") from None
    sizes = sizer.sizes_of_design(design)
    evaluator = sizer.Evaluator(None, coefficients, None)
    design["predictions"] = sizer.predictions(sizes, evaluator)
    design.pop("generated", None)
    designs.save(design, design_path, sizer.GENERATOR)
    return design["predictions"]


# COMPARE
def within(predicted, measured, tolerance):
    """Whether a measured figure lies within a stated tolerance of its prediction."""
    if not all(map(math.isfinite, (predicted, measured))):
        return False
    allowed = 0.0
    if "abs" in tolerance:
        allowed = max(allowed, float(tolerance["abs"]))
    if "rel" in tolerance:
        allowed = max(allowed, float(tolerance["rel"]) * abs(predicted))
    if not allowed:
        raise PredictionError(f"tolerance {tolerance} states no bound")
    return abs(measured - predicted) <= allowed


def compare(design, measured):
    """Rows (figure, predicted, measured, tolerance, held) for every checked figure."""
    # the schematic carries no wiring, so ngspice on it is held to the predictions without the allowance
    try:
        predicted = design["predictions"]["schematic"][CORNER]
        tolerances = design["tolerances"]
    except (KeyError, TypeError):
        raise PredictionError("the design file holds no tt predictions of the schematic or no tolerances") from None
    rows = []
    for bench, figure, prediction, tolerance in CHECKED:
        if prediction not in predicted:
            raise PredictionError(f"the design file predicts no {prediction} at {CORNER}")
        if tolerance not in tolerances:
            raise PredictionError(f"the design file states no tolerance for {tolerance}")
        values = measured.get(bench, {}).get(figure, [])
        if len(values) != 1:
            raise PredictionError(f"the {bench} bench printed {len(values)} values of {figure}, not one")
        value, expected = values[0], float(predicted[prediction])
        rows.append((figure, expected, value, tolerances[tolerance], within(expected, value, tolerances[tolerance])))
    return rows


def figures_of(lines, bench):
    """Every value of each name that a bench's report prints as 'name = value'."""
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PredictionError(f"the {bench} bench printed {name} = {text}, not a number") from None
        found.setdefault(name, []).append(value)
    return found


# NGSPICE AT TT
def measure(design_path, netlist, folder):
    """The ac and loop benches at tt without mismatch, through their own post steps."""
    from ..bench import ac, common, loop
    design = common.load(design_path)
    include = str(Path(netlist).resolve())
    point = sizer.model.CORNERS[CORNER]
    measured = {}
    for name, module in (("ac", ac), ("loop", loop)):
        text = module.deck(design, design_path, netlist, include)
        log = common.simulate(text, point.process, point.temp, point.vdd, Path(folder) / name,
                              point.ibias_scale, name=name)
        measured[name] = figures_of(module.report(log), name)
    return measured


def check(design_path, netlist, folder):
    design = designs.read_json(design_path, PredictionError)
    rows = compare(design, measure(design_path, netlist, folder))
    lines = [f"{'figure':<12} {'predicted':>12} {'ngspice':>12}  tolerance"]
    for figure, expected, value, tolerance, held in rows:
        bound = " or ".join(f"{key} {amount:g}" for key, amount in tolerance.items())
        lines.append(f"{figure:<12} {expected:>12.5g} {value:>12.5g}  {bound}  {'held' if held else 'OUTSIDE'}")
    missed = [row[0] for row in rows if not row[4]]
    return lines, missed
