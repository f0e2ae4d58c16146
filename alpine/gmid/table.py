import functools
import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .. import kit, spice
from . import grid, sweep

FOLDER = Path("build/gmid")
# cgd of a short pfet_01v8 in saturation is slightly negative in the model, so it is interpolated linearly
LOG_QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg")
# a request this close to a grid end still counts as inside it
EDGE = 1e-9


class TableError(RuntimeError):
    pass


class GridError(TableError):
    def __init__(self, axis, value, low, high):
        super().__init__(f"{axis} = {value:g} lies outside the table, which covers {low:g} to {high:g}")
        self.axis = axis


@functools.cache
def _model_hash(process, kit_name):
    return kit.model_hash(process, kit_name)


@functools.cache
def _ngspice():
    return spice.version()


def path_of(device, process, temp, folder=FOLDER):
    return Path(folder) / f"{grid.table_name(device, process, temp)}.npz"


def load(device, process, temp, folder=FOLDER, kit_name=grid.KIT):
    """The table of one device at one process corner and temperature, checked against the request."""
    kit.kit_dir(kit_name)
    if kit_name != grid.KIT:
        raise TableError(f"the tables are swept on {grid.KIT}, not {kit_name}")
    if device not in grid.DEVICES:
        raise TableError(f"no table for device {device!r}; the tables cover {', '.join(grid.DEVICES)}")
    if process not in grid.PROCESSES or temp not in grid.TEMPERATURES:
        raise TableError(f"no table point at process {process!r} and {temp} C")
    path = path_of(device, process, temp, folder)
    table = Table.read(path)
    expected = sweep.metadata(grid.DEVICES[device], process, temp, _model_hash(process, kit_name), _ngspice())
    wrong = [f"{key} is {table.meta.get(key)!r}, not {value!r}"
             for key, value in expected.items() if table.meta.get(key) != value]
    if wrong:
        raise TableError(f"{path} does not match the request: " + "; ".join(wrong))
    return table


def _axis(name, value, values):
    if not values[0] - EDGE <= value <= values[-1] + EDGE:
        raise GridError(name, value, values[0], values[-1])
    return min(max(value, values[0]), values[-1])


def _lagrange(values, x):
    """Indices and weights of the cubic through the four grid points nearest x."""
    start = int(np.clip(np.searchsorted(values, x) - 2, 0, len(values) - 4))
    index = np.arange(start, start + 4)
    nodes = values[index]
    weight = np.array([np.prod([(x - nodes[other]) / (nodes[own] - nodes[other])
                                for other in range(4) if other != own]) for own in range(4)])
    return index, weight


class Table:
    def __init__(self, meta, length_um, vgs, vds, vsb, arrays, source="table"):
        self.meta = meta
        self.length_um = np.asarray(length_um, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.arrays = arrays
        self.source = source
        shape = (len(self.length_um), len(self.vsb), len(self.vds), len(self.vgs))
        for name in sweep.QUANTITIES:
            values = arrays.get(name)
            if values is None:
                raise TableError(f"{source} has no {name}")
            if values.shape != shape:
                raise TableError(f"{source}: {name} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{source}: {name} holds values that are not finite")
            if name in LOG_QUANTITIES and np.any(values <= 0):
                raise TableError(f"{source}: {name} holds values that are not positive")
        for axis in (self.length_um, self.vgs, self.vds, self.vsb):
            if axis.size < 4 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{source}: a grid axis has under four points or does not rise")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table {path} is missing; run make tables")
        try:
            with np.load(path, allow_pickle=False) as data:
                meta = json.loads(str(data["meta"]))
                axes = [np.array(data[name], dtype=float) for name in ("length_um", "vgs", "vds", "vsb")]
                arrays = {name: np.array(data[name], dtype=float) for name in sweep.QUANTITIES}
        except (OSError, EOFError, KeyError, ValueError, zipfile.BadZipFile) as error:
            raise TableError(f"table {path} cannot be read: {error}") from None
        if not isinstance(meta, dict):
            raise TableError(f"table {path} has no metadata")
        return cls(meta, *axes, arrays, source=str(path))

    @property
    def width_um(self):
        return float(self.meta["finger_width_um"])

    # INTERPOLATION
    @functools.lru_cache(maxsize=256)
    def _curves(self, length, vds, vsb):
        """Every quantity over the VGS grid at one length, VDS and VSB, as splines in VGS."""
        picks = [_lagrange(np.log(self.length_um), math.log(length)),
                 _lagrange(self.vsb, vsb), _lagrange(self.vds, vds)]
        block = np.ix_(*(index for index, _ in picks))
        splines = {}
        for name in sweep.QUANTITIES:
            values = self.arrays[name][block]
            if name in LOG_QUANTITIES:
                values = np.log(values)
            values = np.einsum("i,j,k,ijkv->v", *(weight for _, weight in picks), values)
            splines[name] = CubicSpline(self.vgs, values)
        return splines

    def _point(self, splines, vgs):
        result = {"vgs": float(vgs)}
        for name, spline in splines.items():
            value = float(spline(vgs))
            result[name] = math.exp(value) if name in LOG_QUANTITIES else value
        result["gm_id"] = result["gm"] / result["id"]
        result["density"] = result["id"] / self.width_um
        result["ft"] = result["gm"] / (2 * math.pi * result["cgg"])
        result["gm_gds"] = result["gm"] / result["gds"]
        return result

    def _bias(self, length, vds, vsb):
        return (_axis("L", length, self.length_um), _axis("VDS", vds, self.vds),
                _axis("VSB", vsb, self.vsb))

    def at_vgs(self, vgs, length, vds, vsb):
        """One finger at a given |VGS|."""
        vgs = _axis("VGS", vgs, self.vgs)
        return self._point(self._curves(*self._bias(length, vds, vsb)), vgs)

    def gm_id_range(self, length, vds, vsb):
        """The gm/ID values that the falling branch of the curve covers, least first."""
        splines = self._curves(*self._bias(length, vds, vsb))
        ratio = np.exp(splines["gm"](self.vgs) - splines["id"](self.vgs))
        peak = int(np.argmax(ratio))
        return float(ratio[-1]), float(ratio[peak])

    def at(self, gm_id, length, vds, vsb):
        """One finger at a given gm/ID, on the branch above the gm/ID peak."""
        splines = self._curves(*self._bias(length, vds, vsb))
        ratio = np.exp(splines["gm"](self.vgs) - splines["id"](self.vgs))
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not falling[-1] - EDGE <= gm_id <= falling[0] + EDGE:
            raise GridError("gm/ID", gm_id, falling[-1], falling[0])
        # first grid step on the falling branch that brackets the request
        above = np.nonzero(falling <= gm_id)[0]
        upper = peak + int(above[0])
        if upper == peak:
            return self._point(splines, self.vgs[peak])

        def excess(vgs):
            return math.exp(splines["gm"](vgs) - splines["id"](vgs)) - gm_id

        vgs = brentq(excess, self.vgs[upper - 1], self.vgs[upper], xtol=1e-7)
        return self._point(splines, vgs)
