import os
import subprocess
from pathlib import Path

import jinja2
import klayout.db as db

from .. import design as designs
from .. import kit

GENERATOR = "alpine devices"
# No guard ring of the generator's own, because the cell draws its own tap ring.
# Gate contacts only on top leave the lower ends of the source and drain strips free for wiring.
OPTIONS = {"guard": 0, "topc": 1, "botc": 0}


class MagicError(RuntimeError):
    pass


def magic():
    return kit.tool("magic", MagicError)


def _number(value):
    return f"{value:.6g}"


def unit_name(design, device):
    return f"{design['cell']}_{device}"


def _transistor(name, model, width, length, fingers):
    options = " ".join(f"{key} {value}" for key, value in OPTIONS.items())
    return {"name": name, "model": model,
            "parameters": f"w {_number(width)} l {_number(length)} nf {fingers} {options}"}


def units(design):
    """One generated cell for each device, drawn as one unit of fingers / units fingers."""
    return [_transistor(unit_name(design, name), device["model"], device["finger_width_um"], device["length_um"],
                        device["fingers"] // device["units"])
            for name, device in design["devices"].items()]


def block_units(design, cell):
    """The units that the strips of one cell of a multi-cell design need, and its MIM plates."""
    from . import blocks, strips
    _, plans, entries = blocks.plan(design, cell)
    made = [_transistor(name, spec["model"], spec["width"], spec["length"], spec["fingers"])
            for name, spec in strips.unit_specs(cell, plans).items()]
    for entry in entries:
        if entry.kind != "plate":
            continue
        for device in entry.devices.values():
            made.append({"name": blocks.plate_unit_name(cell, device), "model": device["model"],
                         "parameters": f"w {_number(device['width_um'])} l {_number(device['length_um'])} "
                                       f"nx 1 ny 1"})
    return made


def render(made, source, generator=GENERATOR):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("alpine.layout", "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
    )
    return environment.get_template("devices.tcl.j2").render(generator=generator, source=source, units=made)


def run(script, out_dir, expected):
    """Run a device script in Magic's batch mode inside out_dir and check every GDS it owes."""
    script = Path(script).resolve()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in expected:
        (out_dir / f"{name}.gds").unlink(missing_ok=True)
    command = [magic(), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)]

    # Magic crashes with HOME unset, so it always gets a home of the build's own
    home = (out_dir / "home").resolve()
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    result = subprocess.run(command, cwd=out_dir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out_dir / "magic.log").write_text(log)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode} on {script.name}: {log.strip()[-400:]}")
    for name in expected:
        path = out_dir / f"{name}.gds"
        if not path.is_file() or path.stat().st_size == 0:
            raise MagicError(f"magic wrote no GDS for {name} ({path})")
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None or cell.bbox().empty():
            raise MagicError(f"{path} holds no cell {name} with shapes")
    return out_dir


def generate(design_path, script_path, out_dir, cell=None):
    """The units of a one-cell design, or of one cell of a multi-cell design, drawn by Magic."""
    design = designs.load(design_path)
    script_path = Path(script_path)
    script_path.parent.mkdir(parents=True, exist_ok=True)
    source = Path(design_path).as_posix() + (f", cell {cell}" if cell else "")
    made = block_units(design, cell) if cell else units(design)
    script_path.write_text(render(made, source))
    return run(script_path, out_dir, [unit["name"] for unit in made])
