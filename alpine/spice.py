import os
import re
import subprocess
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
FATAL = re.compile(r"(?i)\berror\b|could not find a valid modelname|no such vector|simulation\(s\) aborted|doAnalyses:")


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
