import functools
import math

import numpy as np

from ..gmid import grid, sweep, table as tables

QUANTITIES = sweep.QUANTITIES
INDEX = {name: index for index, name in enumerate(QUANTITIES)}
LOGARITHMIC = [INDEX[name] for name in tables.LOG_QUANTITIES]
# the grids are uniform, so an index is one division
STEPS = {"vgs": float(grid.VGS[1] - grid.VGS[0]), "vds": float(grid.VDS[1] - grid.VDS[0]),
         "vsb": float(grid.VSB[1] - grid.VSB[0])}


class OutOfGrid(tables.TableError):
    pass


def _weights(values, x):
    """Start index and weights of the cubic through the four grid points nearest x, on a uniform grid."""
    first = float(values[0])
    step = float(values[1]) - first
    start = min(max(int(math.floor((x - first) / step)) - 1, 0), len(values) - 4)
    t = (x - first) / step - start
    return start, np.array((-(t - 1) * (t - 2) * (t - 3) / 6, t * (t - 2) * (t - 3) / 2,
                            -t * (t - 1) * (t - 3) / 2, t * (t - 1) * (t - 2) / 6))


class Finger:
    """One finger of the table's width at one length, process and temperature, as a fast 3-D lookup.

    Voltages are magnitudes, as in the tables. A request outside the grid raises OutOfGrid unless
    clamp is set, in which case the nearest edge is used and the result says so."""

    def __init__(self, table, length_um):
        self.table = table
        self.length_um = float(length_um)
        self.width_um = table.width_um
        lengths = table.length_um
        if not lengths[0] - tables.EDGE <= length_um <= lengths[-1] + tables.EDGE:
            raise OutOfGrid(f"L = {length_um:g} um lies outside the table, which covers {lengths[0]:g} to {lengths[-1]:g} um")
        index, weight = tables._lagrange(np.log(lengths), math.log(min(max(length_um, lengths[0]), lengths[-1])))
        block = np.stack([table.arrays[name] for name in QUANTITIES], axis=-1)[index]
        block = block.copy()
        block[..., LOGARITHMIC] = np.log(block[..., LOGARITHMIC])
        # axes: VSB, VDS, VGS, quantity
        self.block = np.einsum("l,lsdgq->sdgq", weight, block)
        self.vgs_axis = table.vgs
        self.vds_axis = table.vds
        self.vsb_axis = table.vsb

    def _bias(self, vds, vsb):
        clamped = []
        for name, value, axis in (("VDS", vds, self.vds_axis), ("VSB", vsb, self.vsb_axis)):
            if value < axis[0] - tables.EDGE or value > axis[-1] + tables.EDGE:
                clamped.append(f"{name} = {value:.3f}")
        return clamped

    def at(self, vgs, vds, vsb, clamp=False):
        """Every table quantity of one finger at the given |VGS|, |VDS| and |VSB|."""
        off = self._bias(vds, vsb)
        if not self.vgs_axis[0] - tables.EDGE <= vgs <= self.vgs_axis[-1] + tables.EDGE:
            off.append(f"VGS = {vgs:.3f}")
        if off and not clamp:
            raise OutOfGrid(f"{self.table.source}: " + ", ".join(off) + " lies outside the grid")
        vds_clamped = min(max(vds, self.vds_axis[0]), self.vds_axis[-1])
        vsb_clamped = min(max(vsb, self.vsb_axis[0]), self.vsb_axis[-1])
        vgs_clamped = min(max(vgs, self.vgs_axis[0]), self.vgs_axis[-1])
        start_sb, weight_sb = _weights(self.vsb_axis, vsb_clamped)
        start_ds, weight_ds = _weights(self.vds_axis, vds_clamped)
        start, weight = _weights(self.vgs_axis, vgs_clamped)
        block = self.block[start_sb:start_sb + 4, start_ds:start_ds + 4, start:start + 4]
        values = np.einsum("s,d,g,sdgq->q", weight_sb, weight_ds, weight, block)
        result = {name: float(values[INDEX[name]]) for name in QUANTITIES}
        for name in tables.LOG_QUANTITIES:
            result[name] = math.exp(result[name])
        result.update(vgs=float(vgs), vds=float(vds), vsb=float(vsb), off_grid=off)
        return result

    def vgs_for(self, current, vds, vsb, clamp=False):
        """|VGS| at which one finger carries the given current."""
        if not current > 0:
            raise ValueError(f"finger current must be positive, not {current!r}")
        vds_clamped = min(max(vds, self.vds_axis[0]), self.vds_axis[-1])
        vsb_clamped = min(max(vsb, self.vsb_axis[0]), self.vsb_axis[-1])
        start_sb, weight_sb = _weights(self.vsb_axis, vsb_clamped)
        start_ds, weight_ds = _weights(self.vds_axis, vds_clamped)
        log_id = np.einsum("s,d,sdg->g", weight_sb, weight_ds,
                           self.block[start_sb:start_sb + 4, start_ds:start_ds + 4, :, INDEX["id"]])
        target = math.log(current)
        off = self._bias(vds, vsb)
        if not log_id[0] <= target <= log_id[-1]:
            off.append(f"ID = {current:.3g} A")
            if not clamp:
                raise OutOfGrid(f"{self.table.source}: " + ", ".join(off) + " lies outside the grid")
            vgs = self.vgs_axis[0] if target < log_id[0] else self.vgs_axis[-1]
        else:
            vgs = float(np.interp(target, log_id, self.vgs_axis))
            # two Newton steps on the cubic remove the chord error
            for _ in range(2):
                point = self.at(vgs, vds, vsb, clamp=True)
                vgs += (target - math.log(point["id"])) / (point["gm"] / point["id"])
                vgs = min(max(vgs, self.vgs_axis[0]), self.vgs_axis[-1])
        point = self.at(vgs, vds, vsb, clamp=True)
        point["off_grid"] = off + point["off_grid"]
        return point


@functools.lru_cache(maxsize=4096)
def finger(device, process, temp, length_um, folder=str(tables.FOLDER)):
    return Finger(_table(device, process, temp, folder), length_um)


@functools.lru_cache(maxsize=64)
def _table(device, process, temp, folder):
    return tables.load(device, process, temp, folder=folder)
