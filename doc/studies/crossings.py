import argparse
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from alpine import design as designs  # noqa: E402
from alpine.bench import common  # noqa: E402
from alpine.model import passives  # noqa: E402

CONFIG = Path("signoff/chargeamp.toml")
DESIGN = Path("designs/chargeamp.json")
DECKS = {"ac": Path("benches/ac.sp"), "loop": Path("benches/loop.sp")}
WORK = Path("build/crossings")
OUT = Path("build/signoff/crossings")
# the files that the figures depend on, hashed before and after the runs
INPUTS = ("designs/chargeamp.json", "benches/ac.sp", "benches/loop.sp", "netlist/chargeamp.spice",
          "netlist/chargeamp_core.spice", "netlist/chargeamp_bias.spice", "netlist/chargeamp_stage1.spice",
          "netlist/chargeamp_stage2.spice", "netlist/chargeamp_cmfb1.spice", "netlist/chargeamp_cmfb2.spice",
          "netlist/chargeamp_reset.spice", "netlist/chargeamp_feedback.spice", "alpine/bench/common.py",
          "alpine/bench/ac.py", "alpine/bench/loop.py")
TRACKED = ("alpine/", "designs/", "netlist/", "benches/")

C_F_LINE = re.compile(r"^\.csparam loop_c_f = .*$", re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


# CROSSINGS
@dataclass(frozen=True)
class Crossing:
    name: str
    label: str
    process: str
    vdd: float
    temp: int
    passives: str  # typical, high or low, resistors and capacitors together
    scale: float

    @property
    def cap_corner(self):
        return {"typical": "nom", "high": "high", "low": "low"}[self.passives]


CROSSINGS = (
    # the specification's corners, for reference
    Crossing("tt", "tt", "tt", 1.80, 27, "typical", 1.0),
    Crossing("ss", "ss", "ss", 1.71, 85, "high", 0.9),
    Crossing("ff", "ff", "ff", 1.89, -40, "low", 1.1),
    Crossing("ss_cold", "ss cold", "ss", 1.71, -40, "high", 0.9),
    Crossing("ff_hot_low_supply", "ff hot, 1.71 V", "ff", 1.71, 85, "low", 1.1),
    Crossing("ss_low_passives", "ss, low R and C", "ss", 1.71, 85, "low", 0.9),
    Crossing("ff_high_passives", "ff, high R and C", "ff", 1.89, -40, "high", 1.1),
    Crossing("tt_high_passives", "tt, high R and C", "tt", 1.80, 27, "high", 1.0),
    Crossing("tt_low_passives", "tt, low R and C", "tt", 1.80, 27, "low", 1.0),
    Crossing("tt_low_supply", "tt, 1.71 V", "tt", 1.71, 27, "typical", 1.0),
    Crossing("tt_high_supply", "tt, 1.89 V", "tt", 1.89, 27, "typical", 1.0),
)
BENCH_CORNER = {0.9: "ss", 1.0: "tt", 1.1: "ff"}

# figure, bench, row figure that holds its limit
FIGURES = (
    ("gain_db", "ac", "ac.gain_db"),
    ("f_high_hz", "ac", "ac.f_high_hz"),
    ("f_low_hz", "ac", "ac.f_low_hz"),
    ("psrr_db", "ac", "ac.psrr_db"),
    ("idd_ua", "ac", "ac.idd_ua"),
    ("pm_dm_deg", "loop", "loop.pm_dm_deg"),
    ("pm_cm1_deg", "loop", "loop.pm_cm_deg"),
    ("pm_cm2_deg", "loop", "loop.pm_cm_deg"),
    ("pm_reset_deg", "loop", "loop.pm_reset_deg"),
    ("dc_gain_db", "loop", "loop.dc_gain_db"),
)


class StudyError(RuntimeError):
    pass


# C_F OF EACH CROSSING
def feedback_capacitance(design, crossing):
    """The plate at the crossing's capacitor corner plus the parasitics across it at its process and
    temperature, as the benches take C_F at the specification's corners."""
    try:
        return common.feedback_capacitance_at(design, crossing.cap_corner, crossing.process, crossing.temp)
    except common.BenchError as error:
        raise StudyError(f"{DESIGN}: {error}") from None


def bench_capacitance(design, crossing):
    """C_F that the loop bench takes, from the corner that ibias_scale names."""
    corner = BENCH_CORNER[crossing.scale]
    return feedback_capacitance(design, next(item for item in CROSSINGS if item.name == corner))


# STUDY DECKS
def moved(text, source, target):
    """A deck written to another folder, its relative includes pointing where they did."""
    def move(match):
        path = (ROOT / source.parent / match.group(2)).resolve()
        return match.group(1) + os.path.relpath(path, (ROOT / target).parent)

    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^(\.include\s+)(?![/$])(\S+)", move, body)
    return title, body


def write_deck(text, source, target, what):
    title, body = moved(text, source, target)
    target.write_text("\n".join([title, f"* Study copy of {source} by doc/studies/crossings.py: {what}", body]))
    return target


def own_c_f(text):
    """The loop bench with beta's C_F from the parameter crossing_c_f, not from ibias_scale."""
    if len(C_F_LINE.findall(text)) != 1:
        raise StudyError(f"{DECKS['loop']} has no single '.csparam loop_c_f' line")
    return C_F_LINE.sub(".csparam loop_c_f = {crossing_c_f}", text)


def study_decks():
    """The committed ac bench and the study's loop deck in WORK, by bench name."""
    loop = own_c_f(DECKS["loop"].read_text())
    return {"ac": DECKS["ac"],
            "loop": write_deck(loop, DECKS["loop"], WORK / "loop.sp", "beta's C_F is crossing_c_f")}


# STUDY CONFIGURATION
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise StudyError(f"cannot write {value!r} to TOML")


def table(name, entry):
    return [f"[[{name}]]", *(f"{key} = {toml_value(value)}" for key, value in entry.items()), ""]


def study_config(amplifier, design, decks):
    """The crossings as corners, the amplifier's cells and the study's benches, and no rows."""
    lines = ["# Generated by doc/studies/crossings.py; edit the script, not this file",
             f"kind = {toml_value(amplifier['kind'])}", f"kit = {toml_value(amplifier['kit'])}",
             'name = "crossings"', ""]
    for cell in amplifier.get("cell", []):
        lines += table("cell", cell)
    benches = {bench["name"]: bench for bench in amplifier.get("bench", [])}
    for name, deck in decks.items():
        if name not in benches:
            raise StudyError(f"{CONFIG} has no bench {name}")
        entry = dict(benches[name], deck=str(deck))
        lines += table("bench", entry)
    for crossing in CROSSINGS:
        corner = {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp}
        if crossing.passives != "typical":
            corner |= {"res": crossing.passives, "cap": crossing.passives}
        corner["params"] = {"ibias_scale": crossing.scale,
                            "crossing_c_f": float(f"{feedback_capacitance(design, crossing):.5e}")}
        lines += table("corner", corner)
    return "\n".join(lines)


def configuration():
    """The amplifier's configuration with its included files merged in, lists added up."""
    merged = tomllib.loads(CONFIG.read_text())
    includes = merged.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in tomllib.loads(Path(include).read_text()).items():
            if isinstance(value, list):
                merged[key] = merged.get(key, []) + value
            else:
                merged.setdefault(key, value)
    return merged


def limits(amplifier):
    """Each figure's limits from the specification's rows and the project's own."""
    rows = amplifier.get("spec", [])
    found = {}
    for figure, _, row_figure in FIGURES:
        matches = [row for row in rows if row.get("figure") == row_figure]
        if len(matches) != 1:
            raise StudyError(f"{len(matches)} rows hold {row_figure}, not one")
        found[figure] = (matches[0].get("min"), matches[0].get("max"))
    return found


# RUNS
def simulate(config, benches, out, jobs):
    command = ["signoff", "sim", str(config), *benches, "--schematic", "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = WORK / f"{out.name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        print(f"signoff sim exited with {result.returncode}; its output is in {log}", flush=True)


def read_run(folder):
    """The figures that a run's post step printed, or the reason it printed none."""
    post = folder / "post.log"
    if not post.is_file():
        run = folder / "run.log"
        if not run.is_file():
            return None, f"no run in {folder}"
        errors = [line.strip() for line in run.read_text(errors="replace").splitlines() if "rror" in line]
        return None, errors[0] if errors else f"no post.log in {folder}"
    text = post.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        if match := FIGURE_LINE.match(line.strip()):
            try:
                figures.setdefault(match.group(1), float(match.group(2)))
            except ValueError:
                return None, f"{post}: unparsed figure line {line.strip()!r}"
    if not figures:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        return None, lines[-1] if lines else f"{post} is empty"
    return figures, text


def op_line(folder):
    run = folder / "run.log"
    if not run.is_file():
        return None
    return next((line.strip() for line in run.read_text(errors="replace").splitlines() if line.startswith("op:")),
                None)


def results(out):
    """Figures by crossing and bench, with notes on figures not printed and on failed runs."""
    found, notes, problems = {}, [], []
    for crossing in CROSSINGS:
        for bench in DECKS:
            folder = out / "spec" / bench / crossing.name
            figures, text = read_run(folder)
            if figures is None:
                op = op_line(folder)
                problems.append(f"{crossing.label}, {bench}: {text}" + (f" (`{op}`)" if op else ""))
                continue
            found[(crossing.name, bench)] = figures
            if bench == "loop" and "dc_gain_db" not in figures:
                reason = next((line.strip() for line in text.splitlines() if "dc_gain_db is not printed" in line),
                              "dc_gain_db not printed")
                notes.append(f"{crossing.label}: {reason}")
    return found, notes, problems


# TABLE
def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def missed(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def fmt(value):
    if abs(value) >= 1e4 or (value and abs(value) < 1e-2):
        return f"{value:.3g}"
    return f"{value:.4g}" if abs(value) < 100 else f"{value:.1f}"


def render(design, found, row_limits):
    header = ["Figure", "Limit", *(crossing.label for crossing in CROSSINGS)]
    rows = [["process", "", *(crossing.process for crossing in CROSSINGS)],
            ["vdd (V)", "", *(f"{crossing.vdd:.2f}" for crossing in CROSSINGS)],
            ["temperature (C)", "", *(str(crossing.temp) for crossing in CROSSINGS)],
            ["R and C", "", *(crossing.passives for crossing in CROSSINGS)],
            ["ibias_scale", "", *(f"{crossing.scale:.1f}" for crossing in CROSSINGS)],
            ["C_F (fF)", "", *(f"{1e15 * feedback_capacitance(design, crossing):.2f}" for crossing in CROSSINGS)],
            ["C_F of the bench (fF)", "", *(f"{1e15 * bench_capacitance(design, crossing):.2f}"
                                            for crossing in CROSSINGS)]]
    misses = 0
    for figure, bench, _ in FIGURES:
        low, high = row_limits[figure]
        cells = []
        for crossing in CROSSINGS:
            figures = found.get((crossing.name, bench))
            if figures is None:
                cells.append("failed")
            elif figure not in figures:
                cells.append("none")
            elif missed(figures[figure], low, high):
                misses += 1
                cells.append(f"**{fmt(figures[figure])}** miss")
            else:
                cells.append(fmt(figures[figure]))
        rows.append([figure, limit_text(low, high), *cells])
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines, misses


# TREE STATE
def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def tree_state():
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", *TRACKED).splitlines()]
    state = f"commit {commit}"
    if changed:
        return state + f", uncommitted changes in {', '.join(changed)}"
    return state + f", no uncommitted changes under {', '.join(TRACKED)}"


def fingerprint():
    """A short hash of each input file."""
    return {path: hashlib.sha256((ROOT / path).read_bytes()).hexdigest()[:12] if (ROOT / path).is_file()
            else "missing" for path in INPUTS}


# MAIN
def main():
    parser = argparse.ArgumentParser(description="ac and loop benches at the specification's corners and crossings")
    parser.add_argument("--out", type=Path, default=OUT, help="signoff's run folder")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for ngspice")
    parser.add_argument("--read", action="store_true", help="only read the last run")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    out = arguments.out
    state_file = WORK / "state.txt"

    try:
        design = designs.read_json(DESIGN, StudyError)
        amplifier = configuration()
        row_limits = limits(amplifier)
        if not arguments.read:
            WORK.mkdir(parents=True, exist_ok=True)
            state, before = tree_state(), fingerprint()
            decks = study_decks()
            config = WORK / "crossings.toml"
            config.write_text(study_config(amplifier, design, decks))
            simulate(config, list(DECKS), out, arguments.jobs)
            after = fingerprint()
            moved_inputs = [path for path in INPUTS if before[path] != after[path]]
            changed = f"; inputs changed during the run: {', '.join(moved_inputs)}" if moved_inputs else ""
            state_file.write_text(f"Tree: {state}{changed}\n")
        if not state_file.is_file():
            raise StudyError(f"no {state_file}; run without --read first")
        state = state_file.read_text().strip()
    except (StudyError, designs.DesignError, passives.PassiveError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    found, notes, problems = results(out)
    lines, misses = render(design, found, row_limits)
    print(state)
    print()
    print("\n".join(lines))
    print()
    for note in notes:
        print(f"- {note}")
    for problem in problems:
        print(f"- failed: {problem}")
    print(f"{misses} misses, {len(problems)} failed runs")
    if "inputs changed during the run" in state:
        print("the design, a bench or a netlist changed during the run; run again", file=sys.stderr)
        return 1
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
