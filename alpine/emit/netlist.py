import os
import re
import subprocess
import tempfile
from pathlib import Path

from .. import design as designs
from .. import kit

RCFILE = Path("xschem/xschemrc")
DEVICE_LINE = re.compile(r"^X\S+\s", re.MULTILINE)
KIT_PREFIX = "sky130_fd_pr__"
TRANSISTOR_MODELS = {KIT_PREFIX + model for model in designs.LEAST_LENGTH_UM}
CAPACITOR_MODELS = {KIT_PREFIX + model for model in designs.CAPACITORS}


class NetlistError(RuntimeError):
    pass


def xschem():
    return kit.tool("xschem", NetlistError)


def expected(design, cell=None):
    """What every .subckt of a cell's netlist must hold: the cell's own and those of every cell below it."""
    cell = cell or designs.top(design)
    every = designs.cells(design)
    return {name: {"ports": list(every[name]["ports"]), **designs.own_counts(design, name)}
            for name in designs.bottom_up(design, cell)}


def _rcfile(home, rcfile, folder):
    """A run's own rcfile: the repository's, with the schematic's folder in place of the rcfile's own.

    Cell symbols are written next to their schematics, so a cell netlisted outside the repository's
    folder must not find a symbol of the same name there."""
    rcfile = Path(rcfile).resolve()
    text = (f"source {{{rcfile}}}\n"
            f"set XSCHEM_LIBRARY_PATH [join [concat [list {{{folder}}}] "
            f"[lsearch -all -inline -not -exact [split $XSCHEM_LIBRARY_PATH :] {{{rcfile.parent}}}]] :]\n")
    handle, name = tempfile.mkstemp(prefix="xschemrc_", dir=home)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    return Path(name)


def subcircuits(text, where):
    """Each .subckt of a netlist as (ports, element lines), after joining continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt line names no cell: {line}")
            if current:
                raise NetlistError(f"{where}: .subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            if current in found:
                raise NetlistError(f"{where}: .subckt {current} appears twice")
            found[current] = ([node for node in words[2:] if "=" not in node], [])
        elif word == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends with no .subckt open")
            current = None
        elif word == ".end":
            continue
        elif current and word.startswith("x"):
            found[current][1].append(line)
        else:
            raise NetlistError(f"{where}: cannot account for line: {line}")
    if current:
        raise NetlistError(f"{where}: .subckt {current} has no .ends")
    return found


def check_subcircuits(text, expectations, where):
    """Refuse a netlist whose subcircuits differ from the design in ports or in devices of any kind."""
    found = subcircuits(text, where)
    for cell in expectations:
        if cell not in found:
            raise NetlistError(f"{where}: netlist has no .subckt {cell}")
    for cell in found:
        if cell not in expectations:
            raise NetlistError(f"{where}: netlist has .subckt {cell}, which the design does not hold here")
    for cell, expect in expectations.items():
        ports, elements = found[cell]
        if ports != expect["ports"]:
            raise NetlistError(f"{where}: .subckt {cell} has ports {' '.join(ports)}, "
                               f"the design {' '.join(expect['ports'])}")
        counts = {"transistors": 0, "capacitors": 0, "instances": 0}
        for line in elements:
            words = line.split()
            parameters = {word.split("=", 1)[0].lower() for word in words if "=" in word}
            if parameters & {"m", "mult"}:
                raise NetlistError(f"{where}: .subckt {cell} has a multiplier on {words[0]}")
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop() if nodes else ""
            if model in TRANSISTOR_MODELS and len(nodes) == 4:
                counts["transistors"] += 1
            elif model in CAPACITOR_MODELS and len(nodes) == 2:
                counts["capacitors"] += 1
            elif model in expectations and len(nodes) == len(expectations[model]["ports"]):
                counts["instances"] += 1
            else:
                raise NetlistError(f"{where}: .subckt {cell} has a line of no known device: {line}")
        for kind, count in counts.items():
            if count != expect[kind]:
                raise NetlistError(f"{where}: .subckt {cell} holds {count} {kind}, the design {expect[kind]}")


def netlist(schematic, out_dir, expected_devices, home=None, rcfile=RCFILE):
    """Netlist one schematic as a subcircuit and refuse anything short of a whole netlist.

    expected_devices is the count of X lines of a one-cell netlist, or expected() of the
    cell, which is checked .subckt by .subckt.
    """
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    cell = schematic.stem
    out = out_dir / f"{cell}.spice"
    if out.exists():
        out.unlink()
    kit.xschem_symbols()

    # xschem crashes with HOME unset and can exit 1 without ~/.xschem, so it always gets its own
    home = Path(home or "build/xschem_home").resolve()
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))

    # the cell symbols are written next to the schematics, which may be outside the repository's folder
    run_rcfile = _rcfile(home, rcfile, schematic.parent)
    command = [xschem(), "--rcfile", str(run_rcfile), "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory", "-o", str(out_dir), "-N", out.name, str(schematic)]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, cwd=out_dir)
    finally:
        run_rcfile.unlink()
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise NetlistError(f"xschem exited {result.returncode} on {schematic.name}: {log.strip()[-400:]}")
    if not out.is_file():
        raise NetlistError(f"xschem wrote no netlist for {schematic.name}")
    text = out.read_text()
    missing = [line for line in (log + text).splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"{schematic.name}: {missing[0].strip()}")
    if not re.search(rf"^\.subckt {re.escape(cell)}\b", text, re.MULTILINE) or not re.search(r"^\.ends\b", text, re.MULTILINE):
        raise NetlistError(f"{schematic.name}: netlist has no .subckt {cell} ... .ends")
    if isinstance(expected_devices, int):
        found = len(DEVICE_LINE.findall(text))
        if found != expected_devices:
            raise NetlistError(f"{schematic.name}: netlist holds {found} devices, the design {expected_devices}")
    else:
        check_subcircuits(text, expected_devices, schematic.name)

    # xschem's first line holds the schematic's absolute path, and so does each expanded cell's
    lines = text.splitlines()
    if lines and lines[0].startswith("** sch_path:"):
        lines[0] = f"** Generated by alpine netlist with xschem from xschem/{schematic.name}; edit the generator, not this file"
    for index, line in enumerate(lines[1:], start=1):
        for key in ("** sym_path: ", "** sch_path: "):
            if line.startswith(key):
                lines[index] = key + _shown(line[len(key):])
    out.write_text("\n".join(lines) + "\n")
    return out


def _shown(path):
    path = Path(path)
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name
