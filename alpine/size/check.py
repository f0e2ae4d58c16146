import csv
import re
import subprocess
import tomllib
from pathlib import Path

from .. import design as designs
from .. import spice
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


RUN_FOLDER = re.compile(r"(?P<corner>tt|ss|ff)(?:_sample_(?P<sample>[1-9][0-9]*))?")
POST_FIGURE = re.compile(r"^(\w+) = (\S+)$")


def values_of_runs(folder, bench, config_path):
    """Every row's values that each run of one bench printed in its post step, as values.csv lines, and the
    runs that printed none. signoff writes no values of a row of which a run failed, so a draw in which a
    sample has no working state is read from the runs themselves. A run folder without a post log, or a
    post log whose figure is no number, fails."""
    folder = Path(folder)
    rows = {name: row for name, row in rows_of(config_path).items()
            if str(row.get("figure", "")).startswith(f"{bench}.")}
    runs = sorted(path for path in folder.iterdir() if path.is_dir() and RUN_FOLDER.fullmatch(path.name)) \
        if folder.is_dir() else []
    if not runs:
        raise CheckError(f"{folder} holds no run of bench {bench}")
    lines, failed = [], []
    for run in runs:
        place = RUN_FOLDER.fullmatch(run.name)
        post = run / "post.log"
        where = place["corner"] + (f" sample {place['sample']}" if place["sample"] else "")
        if not post.is_file():
            # signoff voids a run with an ngspice error and runs no post step on it
            log = run / "run.log"
            errors = [line for line in log.read_text(errors="replace").splitlines()
                      if spice.FATAL.search(line)] if log.is_file() else []
            if not errors:
                raise CheckError(f"{run} holds no post.log and no ngspice error that explains it")
            failed.append(where)
            continue
        printed = {}
        for text in post.read_text(errors="replace").splitlines():
            if match := POST_FIGURE.match(text.strip()):
                printed.setdefault(match.group(1), []).append(finite(match.group(2), CheckError,
                                                                     f"{post}: {match.group(1)}"))
        if not printed:
            failed.append(where)
            continue
        for name, row in rows.items():
            # as signoff does, a row with mismatch samples takes the samples' runs and any other the corner's
            if bool(row.get("samples")) != bool(place["sample"]):
                continue
            figure = row["figure"].split(".", 1)[1]
            values = printed.get(figure)
            if not values:
                raise CheckError(f"{post} printed no {figure}, which row {name} reads")
            lines += [{"row": name, "where": where, "value": value, "unit": row.get("unit", ""),
                       "netlist": "schematic"} for value in values]
    return lines, failed


def write_values(lines, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=("row", "where", "value", "unit", "netlist"))
        writer.writeheader()
        for line in lines:
            writer.writerow({**line, "value": f"{line['value']:.6g}"})
    return path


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
    found, commands, kept, failed = [], [], [], []
    for bench in BENCHES:
        line, values = command(config_path, bench, signoff, samples, seed, out)
        values.unlink(missing_ok=True)
        result = subprocess.run(line, capture_output=True, text=True)
        # signoff sim exits 1 when a row misses on the schematic; the runs' own figures still stand
        commands.append(f"{' '.join(line)} (exit {result.returncode})")
        if result.returncode not in (0, 1):
            raise CheckError(f"{' '.join(line)} exited {result.returncode}: {result.stderr.strip()[-400:]}")
        lines, missing = values_of_runs(values.parent / bench, bench, config_path)
        runs = write_values(lines, values.parent / "values_of_runs.csv")
        found += read_values(runs)
        kept.append(runs)
        failed += [f"{bench} at {where}" for where in missing]
    notes = [f"no figure, so no working state or no op: {', '.join(failed)}"] if failed else []
    return commands, table(found, rows, predictions) + notes, kept
