import json
import os
import re
import subprocess
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
# ngspice only warns when a printed or saved vector does not exist, and prints nothing for it
# ngspice only warns when a nodeset, a print or a save names a node or vector that the circuit lacks
MISSING = re.compile(r"Nodeset on non-existent node - (\S+?),|vector (\S+) is not available|no such (?:node|vector) (\S+)",
                     re.I)
FATAL = re.compile(r"(?i)\berror\b|could not find a valid modelname|simulation\(s\) aborted|doAnalyses:|"
                   + MISSING.pattern)


class SpiceError(RuntimeError):
    pass


def ngspice():
    return kit.tool("ngspice", SpiceError)


def run(deck_text, folder, name="run"):
    """Run one deck in its own folder with one thread, and return the printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(
        [ngspice(), "-b", deck.name],
        cwd=folder, env=env, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}; see {name}.out")
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if bad:
        raise SpiceError(f"ngspice reported a failure on {deck}: {bad[0].strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, log


def version():
    """The first line that ngspice prints of its own version."""
    result = subprocess.run([ngspice(), "-v"], capture_output=True, text=True)
    lines = [line.strip(" *") for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if result.returncode != 0 or not lines:
        raise SpiceError(f"ngspice -v gave no version (exit {result.returncode})")
    return lines[0].strip()


def _simulator():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    class OneFolder(NGspiceSimulator):
        spice_exe = [ngspice()]
        _compatibility_mode = "hsa"

        @classmethod
        def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None,
                cwd=None, exe_log=False):
            # each deck runs in its own folder, which holds its .spiceinit
            netlist = Path(netlist_file)
            return super().run(netlist.resolve(), cmd_line_switches, timeout, stdout, stderr,
                               cwd=netlist.parent, exe_log=exe_log)

    return OneFolder


# a run that hangs this long fails; the work itself is bounded by counts
HANG_GUARD_S = 3600


def batch(runs, jobs, report=None):
    """Run decks in parallel through spicelib, each in its own folder with one thread.

    runs is a list of (name, folder, deck text). Returns {name: log text}; raises SpiceError
    naming every run that failed.
    """
    import logging
    import threading
    from spicelib.sim.sim_runner import SimRunner

    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    os.environ["OMP_NUM_THREADS"] = "1"
    runner = SimRunner(simulator=_simulator(), parallel_sims=max(1, int(jobs)), timeout=HANG_GUARD_S)
    lock = threading.Lock()
    finished = []

    def done(raw_file, log_file, name):
        with lock:
            finished.append(name)
            if report:
                report(name, len(finished), len(runs))

    decks = {}
    for name, folder, text in runs:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        for stale in folder.glob(f"{name}_*.*"):
            stale.unlink()
        task = runner.run(deck, timeout=HANG_GUARD_S, exe_log=True, callback=done,
                          callback_args={"name": name}, callback_on_error=True)
        decks[name] = (deck, task)
    runner.wait_completion()

    logs, failed = {}, []
    for name, (deck, task) in decks.items():
        log = ""
        # spicelib runs a numbered copy of the deck, and renames a failed run's log to .fail
        ran = task.netlist_file if task is not None else deck
        for suffix in (".log", ".fail", ".exe.log"):
            path = ran.with_suffix(suffix)
            if path.is_file():
                log += path.read_text(errors="replace")
        bad = [line for line in log.splitlines() if FATAL.search(line)]
        if task is None or task.retcode != 0 or bad or not log:
            code = "not started" if task is None else f"exit {task.retcode}"
            failed.append(f"{name} ({code}{'; ' + bad[0].strip() if bad else ''})")
        logs[name] = log
    if failed:
        raise SpiceError("ngspice failed on " + ", ".join(failed))
    return logs


def _raw_kind(path):
    """The line that ends the first header of a raw file: Binary:, Values: or nothing."""
    tail = b""
    with path.open("rb") as stream:
        while chunk := stream.read(1 << 20):
            text = tail + chunk
            found = [(text.find(b"\n" + kind), kind) for kind in (b"Binary:", b"Values:")]
            found = [(position, kind) for position, kind in found if position >= 0]
            if found:
                return min(found)[1]
            tail = text[-16:]
    return b""


def raw_plots(path):
    """The plots of a binary raw file that ngspice wrote."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"the run wrote no raw file {path}")
    # spicelib can loop for ever on a malformed ASCII raw file, and every deck writes binary ones
    if _raw_kind(path) != b"Binary:":
        raise SpiceError(f"{path} cannot be read as a raw file: it is not a binary raw file")
    try:
        raw = RawRead(str(path), verbose=False, dialect="ngspice")
    except Exception as error:  # spicelib raises several kinds on a broken file
        raise SpiceError(f"{path} cannot be read as a raw file: {error}") from None
    return raw.plots if hasattr(raw, "plots") else raw._plots


def cpu_seconds():
    """CPU seconds of this process and its finished children, and of the children alone."""
    import resource

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = children.ru_utime + children.ru_stime
    return own.ru_utime + own.ru_stime + spent, spent


def cached_points(cache, key, points, deck_of, reader, jobs, valid=lambda value: True):
    """One run at each (process, temperature) point, read by reader and cached under key with the
    kit's model hashes and the ngspice version, so that a changed model, tool or geometry runs again.
    A cache that cannot be read, lacks a point or holds a value that valid refuses is run again too."""
    cache = Path(cache)
    points = [(process, str(temp)) for process, temp in points]
    processes = sorted({process for process, _ in points})
    key = json.loads(json.dumps(dict(key, model_hash={process: kit.model_hash(process) for process in processes},
                                     ngspice=version())))
    try:
        stored = json.loads(cache.read_text())
        if stored["key"] == key:
            values = {point: stored["values"]["|".join(point)] for point in points}
            if all(valid(value) for value in values.values()):
                return values
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        pass
    runs = [(f"{process}_{temp}", cache.parent / f"{process}_{temp}", deck_of(process, temp))
            for process, temp in points]
    logs = batch(runs, jobs)
    values = {point: reader(logs[name], folder) for (name, folder, _), point in zip(runs, points)}
    cache.parent.mkdir(parents=True, exist_ok=True)
    written = cache.with_suffix(".tmp")
    written.write_text(json.dumps({"key": key, "values": {"|".join(point): value for point, value in values.items()}},
                                  indent=1) + "\n")
    written.replace(cache)
    return values
