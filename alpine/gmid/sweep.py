import json
import re
import time
from pathlib import Path

import jinja2
import numpy as np

from .. import kit, spice
from . import grid

FORMAT = 1
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cgdo", "cgso", "vdsat", "vth")
# stored quantities; magnitudes for a PMOS device
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "vdsat", "vth")
TRACE = re.compile(r"@m\.x(\d+)\.[^\[]+\[(\w+)\]")

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def step(values):
    steps = np.diff(values)
    if not np.allclose(steps, steps[0]):
        raise ValueError("a swept grid must be evenly spaced")
    return float(steps[0])


def deck(device, process, temp, raw):
    area, perimeter = kit.diffusion(device.finger_width_um)
    return TEMPLATES.get_template("sweep.sp.j2").render(
        device=device, process=process, temp=temp, raw=raw, library=kit.model_lib(grid.KIT),
        sign=device.sign, parameters=PARAMETERS,
        vgs_grid=grid.VGS, vgs_step=step(grid.VGS), vds_grid=grid.VDS, vds_step=step(grid.VDS),
        vsb_grid=grid.VSB, diffusion_area=area, diffusion_perimeter=perimeter)


def read_raw(path, device):
    """Arrays of shape (length, VSB, VDS, VGS) for each swept parameter, from one run's raw file."""
    plots = spice.raw_plots(path)
    if len(plots) != len(grid.VSB):
        raise spice.SpiceError(f"{path} holds {len(plots)} sweeps, not {len(grid.VSB)}")
    shape = (len(grid.VDS), len(grid.VGS))
    data = {name: np.full((len(device.lengths_um), len(grid.VSB)) + shape, np.nan) for name in PARAMETERS}
    sign = device.sign
    for index, plot in enumerate(plots):
        names = plot.get_trace_names()

        def wave(name):
            values = np.asarray(plot.get_trace(name).get_wave(), dtype=float)
            if values.size != shape[0] * shape[1]:
                raise spice.SpiceError(f"{path}: {name} has {values.size} points, not {shape[0] * shape[1]}")
            return values.reshape(shape)

        # the grid as ngspice ran it
        expected = {"v(g)": grid.VGS[None, :], "v(d)": grid.VDS[:, None], "v(b)": -grid.VSB[index]}
        for node, value in expected.items():
            if not np.allclose(wave(node), sign * np.broadcast_to(value, shape), atol=1e-6):
                raise spice.SpiceError(f"{path}: sweep {index} does not follow the grid at {node}")

        found = 0
        for name in names:
            match = TRACE.search(name)
            if match and match.group(2) in data:
                data[match.group(2)][int(match.group(1)), index] = wave(name)
                found += 1
        if found != len(device.lengths_um) * len(PARAMETERS):
            raise spice.SpiceError(f"{path}: sweep {index} holds {found} device vectors, "
                                   f"not {len(device.lengths_um) * len(PARAMETERS)}")
    return data


def quantities(data):
    """Stored quantities: gate capacitances with their overlaps, magnitudes for PMOS."""
    table = {
        "id": np.abs(data["id"]),
        "gm": data["gm"],
        "gds": data["gds"],
        "gmbs": data["gmbs"],
        # BSIM4 reports the intrinsic parts; cgd is dQg/dVd, so it enters with a minus sign
        "cgg": data["cgg"] + data["cgdo"] + data["cgso"],
        "cgd": data["cgdo"] - data["cgd"],
        "vdsat": np.abs(data["vdsat"]),
        "vth": np.abs(data["vth"]),
    }
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise spice.SpiceError(f"the sweep gave a value of {name} that is not finite")
    return table


def metadata(device, process, temp, model_hash, ngspice):
    return {
        "format": FORMAT,
        "generator": "alpine tables",
        "kit": grid.KIT,
        "device": device.name,
        "model": device.model,
        "polarity": device.polarity,
        "finger_width_um": device.finger_width_um,
        "process": process,
        "temp_c": temp,
        "model_hash": model_hash,
        "ngspice": ngspice,
        "quantities": list(QUANTITIES),
        "units": {"id": "A", "gm": "S", "gds": "S", "gmbs": "S", "cgg": "F", "cgd": "F",
                  "vdsat": "V", "vth": "V"},
    }


def save(path, meta, table, device):
    arrays = {name: table[name].astype(np.float32) for name in QUANTITIES}
    np.savez_compressed(
        path, meta=np.array(json.dumps(meta, sort_keys=True)),
        length_um=np.array(device.lengths_um, dtype=float), vgs=grid.VGS, vds=grid.VDS, vsb=grid.VSB,
        **arrays)


def build(out, jobs, devices=None, processes=None, temps=None, report=print):
    """Sweep the devices at the points asked for and write one table each; returns their paths."""
    out = Path(out)
    devices = devices or list(grid.DEVICES)
    processes = processes or list(grid.PROCESSES)
    temps = temps or list(grid.TEMPERATURES)
    for name in devices:
        if name not in grid.DEVICES:
            raise ValueError(f"unknown device {name!r}; the tables cover {', '.join(grid.DEVICES)}")
    for process in processes:
        if process not in grid.PROCESSES:
            raise ValueError(f"unknown process corner {process!r}")
    for temp in temps:
        if temp not in grid.TEMPERATURES:
            raise ValueError(f"no table point at {temp} C")

    runs, requests = [], []
    for name in devices:
        device = grid.DEVICES[name]
        for process in processes:
            for temp in temps:
                table = grid.table_name(name, process, temp)
                folder = out / "runs" / table
                runs.append((table, folder, deck(device, process, temp, f"{table}.raw")))
                requests.append((table, device, process, temp, folder))

    start = time.monotonic()
    before = spice.cpu_seconds()

    def progress(name, count, total):
        report(f"gmid: {count}/{total} {name} swept ({time.monotonic() - start:.0f} s)")

    spice.batch(runs, jobs, report=progress)
    simulated = spice.cpu_seconds()

    hashes = {process: kit.model_hash(process, grid.KIT) for process in processes}
    version = spice.version()
    paths = []
    for table, device, process, temp, folder in requests:
        raw = folder / f"{table}.raw"
        values = quantities(read_raw(raw, device))
        path = out / f"{table}.npz"
        save(path, metadata(device, process, temp, hashes[process], version), values, device)
        raw.unlink()
        paths.append(path)
    done = spice.cpu_seconds()
    report(f"gmid: {len(paths)} tables in {out} on {jobs} jobs in {time.monotonic() - start:.0f} s, "
           f"{(done[0] - before[0]) / 60:.2f} core-minutes ({(simulated[1] - before[1]) / 60:.2f} of ngspice)")
    return paths
