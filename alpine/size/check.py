import csv
import subprocess
import tomllib
from pathlib import Path

from .. import design as designs
from ..numbers import finite

BENCHES = ("ac", "loop")
CORNERS = ("tt", "ss", "ff")
# the hand model's figure of each row, where it has one
PREDICTED = {"gain": "gain_db", "f_high": "f_high_hz", "pm_dm": "pm_dm_deg", "pm_cmfb": "pm_cm_deg",
             "idd": "idd_ua", "psrr": "psrr_db", "dc_gain": "open_loop_db", "pm_reset": "pm_reset_deg"}


class CheckError(RuntimeError):
    pass


def rows_of(config_path):
    """Each [[spec]] row of a configuration and its includes, by name: figure, min, max, unit, stretch."""
    config_path = Path(config_path)
    try:
        config = tomllib.loads(config_path.read_text())
        rows = list(config.get("spec", []))
        include = config.get("include")
        if include:
            rows += tomllib.loads(Path(include).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{config_path}: {error}") from None
    return {row["name"]: row for row in rows}


def value_lines(path, error=CheckError, columns=("row", "where", "value")):
    """Each line of signoff's values.csv as (its place in the file, its fields, its value). A missing file,
    missing columns, a line of another field count, a value that is no finite number and a file without
    lines all fail."""
    path = Path(path)
    if not path.is_file():
        raise error(f"values file missing: {path}")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not set(columns) <= set(reader.fieldnames):
            raise error(f"{path} lacks the columns {', '.join(columns)}")
        for number, line in enumerate(reader, 2):
            where = f"{path}:{number}"
            if None in line or None in line.values():
                raise error(f"{where}: not {len(reader.fieldnames)} fields")
            found.append((where, line, finite(line["value"], error, f"{where}: row {line['row']} at {line['where']}")))
    if not found:
        raise error(f"{path} holds no values")
    return found


def read_values(path):
    """Rows of signoff's values.csv as (row, corner, place, value)."""
    found = []
    for where, line, value in value_lines(path):
        words = line["where"].split()
        if not words or words[0] not in CORNERS:
            raise CheckError(f"{where}: unreadable place {line['where']!r} of row {line['row']}")
        found.append((line["row"], words[0], line["where"], value))
    return found


def slack(value, row):
    """How far a value lies inside the row's limits, in the row's unit; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise CheckError(f"row {row['name']} has no limit")
    return min(sides)


def worst(values, row):
    """The (where, value) of least slack; the first place wins a tie."""
    if not values:
        raise CheckError(f"row {row['name']} has no values")
    return min(values, key=lambda item: slack(item[1], row))


def table(found, rows, predictions):
    """Markdown lines: every row's worst sample at each corner, its limit and the prediction."""
    lines = ["| Row | Corner | Worst | Where | Limit | Predicted | Unit |", "|---|---|---|---|---|---|---|"]
    names = sorted({name for name, *_ in found}, key=lambda name: list(rows).index(name) if name in rows else 99)
    for name in names:
        if name not in rows:
            raise CheckError(f"signoff printed row {name}, which the configuration lacks")
        row = rows[name]
        limit = " and ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                                 f"at most {row['max']:g}" if "max" in row else "") if part)
        for corner in CORNERS:
            values = [(where, value) for row_name, row_corner, where, value in found
                      if row_name == name and row_corner == corner]
            if not values:
                continue
            where, value = worst(values, row)
            predicted = predictions.get(corner, {}).get(PREDICTED.get(name, ""), "")
            predicted = f"{predicted:.4g}" if predicted != "" else "none"
            kind = " (stretch)" if row.get("stretch") else ""
            lines.append(f"| {name}{kind} | {corner} | {value:.4g} | {where} | {limit} | {predicted} | "
                         f"{row.get('unit', '')} |")
    return lines


def command(config_path, bench, signoff="signoff", samples=None, seed=None, out=None):
    """The signoff sim command of one bench on the schematic, and the values.csv that it leaves."""
    config_path = Path(config_path)
    line = [signoff, "sim", str(config_path), bench, "--schematic"]
    if samples is not None:
        line += ["--samples", str(samples)]
    if seed is not None:
        line += ["--seed", str(seed)]
    if out is None:
        folder = Path("build/signoff") / f"{config_path.stem}.sim.{bench}"
    else:
        # signoff empties its --out folder first, so each bench gets a folder of its own below it
        folder = Path(out) / bench
        line += ["--out", str(folder)]
    return line, folder / "spec" / "values.csv"


def run(config_path, design_path, signoff="signoff", samples=None, seed=None, out=None):
    """signoff sim of the ac and loop benches on the schematic, every corner: the commands, the table of
    worst samples and the values.csv files, which stay where signoff wrote them."""
    config_path = Path(config_path)
    rows = rows_of(config_path)
    predictions = designs.read_json(design_path, CheckError)["predictions"]["corners"]
    found, commands, kept = [], [], []
    for bench in BENCHES:
        line, values = command(config_path, bench, signoff, samples, seed, out)
        values.unlink(missing_ok=True)
        result = subprocess.run(line, capture_output=True, text=True)
        # signoff sim exits 1 when a row misses on the schematic; its values still stand
        commands.append(f"{' '.join(line)} (exit {result.returncode})")
        if result.returncode not in (0, 1):
            raise CheckError(f"{' '.join(line)} exited {result.returncode}: {result.stderr.strip()[-400:]}")
        found += read_values(values)
        kept.append(values)
    return commands, table(found, rows, predictions), kept
