import math
import shutil

import numpy as np
import pytest

from alpine import gmid, kit, spice
from alpine.gmid import grid, sweep
from alpine.gmid.table import GridError, Table, TableError

DIRECT = """* direct op of one {model} finger against its table
.lib "{library}" {process}
.temp {temp}
vg g 0 {vg}
vd d 0 {vd}
vb b 0 {vb}
vac a 0 dc 0 ac 1
* the AC source drives the gate for cgg, then the drain for cgd
x1 d g 0 b {model} l={length} w={width} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter} sa=0 sb=0 sd=0
.control
op
let id = abs(@m.x1.m{model}[id])
let gm = @m.x1.m{model}[gm]
print id gm
alter vg ac = 1
ac lin 1 1e6 1e6
let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)
print cgg
alter vg ac = 0
alter vd ac = 1
ac lin 1 1e6 1e6
let cgd = abs(imag(i(vg))) / (2 * pi * 1e6)
print cgd
.endc
.end
"""

# one point between grid nodes in VDS, VSB and VGS, at two corners
POINTS = [("nfet_01v8_lvt", "tt", 27, 15.5, 0.7, 0.63, 0.3),
          ("pfet_01v8", "ss", 85, 12.0, 1.5, 0.47, 0.1)]


def direct_op(tmp_path, device, process, temp, vgs, length, vds, vsb):
    entry = grid.DEVICES[device]
    sign = entry.sign
    width = entry.finger_width_um
    area, perimeter = kit.diffusion(width)
    text = DIRECT.format(model=entry.model, library=kit.model_lib(), process=process, temp=temp,
                         vg=sign * vgs, vd=sign * vds, vb=-sign * vsb, length=length, width=width,
                         area=area, perimeter=perimeter)
    figures, _ = spice.run(text, tmp_path, name="direct")
    return figures


@pytest.mark.parametrize("device,process,temp,gm_id,length,vds,vsb", POINTS)
def test_lookup_against_direct_op(tmp_path, device, process, temp, gm_id, length, vds, vsb):
    point = gmid.load(device, process, temp).at(gm_id, length, vds, vsb)
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-6)
    figures = direct_op(tmp_path, device, process, temp, point["vgs"], length, vds, vsb)
    assert figures["id"] == pytest.approx(point["id"], rel=0.01)
    assert figures["gm"] == pytest.approx(point["gm"], rel=0.01)
    # gate capacitances against the AC gate current, overlap included
    assert figures["cgg"] == pytest.approx(point["cgg"], rel=0.02)
    assert figures["cgd"] == pytest.approx(point["cgd"], rel=0.02)


def test_thirty_six_tables():
    tables = sorted(gmid.table.FOLDER.glob("*.npz"))
    assert len(tables) == 36
    for device in grid.DEVICES:
        for process, temp in grid.points():
            table = gmid.load(device, process, temp)
            assert table.length_um[0] == grid.DEVICES[device].lengths_um[0]
            assert table.length_um[-1] == 4.0


# GRID ENDS
@pytest.fixture(scope="module")
def nfet():
    return gmid.load("nfet_01v8", "tt", 27)


@pytest.mark.parametrize("axis,args", [
    ("L", (0.15 - 1e-3, 0.9, 0.2)),
    ("L", (4.0 + 1e-3, 0.9, 0.2)),
    ("VDS", (1.0, 0.05 - 1e-3, 0.2)),
    ("VDS", (1.0, 1.8 + 1e-3, 0.2)),
    ("VSB", (1.0, 0.9, -1e-3)),
    ("VSB", (1.0, 0.9, 0.8 + 1e-3)),
])
def test_just_outside_an_axis_fails(nfet, axis, args):
    with pytest.raises(GridError) as error:
        nfet.at(12.0, *args)
    assert error.value.axis == axis
    assert axis in str(error.value)


def test_grid_ends_are_inside(nfet):
    for args in [(0.15, 0.05, 0.0), (4.0, 1.8, 0.8)]:
        assert nfet.at(12.0, *args)["gm_id"] == pytest.approx(12.0)


def test_gm_id_just_outside_fails(nfet):
    least, greatest = nfet.gm_id_range(1.0, 0.9, 0.2)
    assert nfet.at(least, 1.0, 0.9, 0.2)["vgs"] == pytest.approx(1.8)
    nfet.at(greatest, 1.0, 0.9, 0.2)
    for value in (least * 0.999, greatest * 1.001):
        with pytest.raises(GridError) as error:
            nfet.at(value, 1.0, 0.9, 0.2)
        assert error.value.axis == "gm/ID"


def test_vgs_just_outside_fails(nfet):
    nfet.at_vgs(1.8, 1.0, 0.9, 0.2)
    with pytest.raises(GridError) as error:
        nfet.at_vgs(1.8 + 1e-3, 1.0, 0.9, 0.2)
    assert error.value.axis == "VGS"


# BROKEN OR WRONG TABLES
def copy_table(tmp_path, source, device, process, temp):
    target = gmid.table.path_of(device, process, temp, tmp_path)
    shutil.copy(gmid.table.path_of(*source), target)
    return target


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path)


def test_garbled_table_fails(tmp_path):
    gmid.table.path_of("nfet_01v8", "tt", 27, tmp_path).write_bytes(b"PK\x03\x04 not a table" * 40)
    with pytest.raises(TableError, match="cannot be read"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path)


def test_truncated_table_fails(tmp_path):
    target = copy_table(tmp_path, ("nfet_01v8", "tt", 27), "nfet_01v8", "tt", 27)
    data = target.read_bytes()
    target.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="cannot be read"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path)


@pytest.mark.parametrize("device,process,temp,field", [
    ("nfet_01v8", "ss", 27, "process"),
    ("nfet_01v8", "tt", 85, "temp_c"),
    ("nfet_01v8_lvt", "tt", 27, "device"),
])
def test_table_of_another_point_fails(tmp_path, device, process, temp, field):
    copy_table(tmp_path, ("nfet_01v8", "tt", 27), device, process, temp)
    with pytest.raises(TableError, match=field):
        gmid.load(device, process, temp, folder=tmp_path)


def test_table_of_another_model_file_fails(tmp_path):
    table = Table.read(gmid.table.path_of("nfet_01v8", "tt", 27))
    meta = dict(table.meta, model_hash="0" * 64)
    target = gmid.table.path_of("nfet_01v8", "tt", 27, tmp_path)
    np.savez(target, meta=np.array(__import__("json").dumps(meta)), length_um=table.length_um,
             vgs=table.vgs, vds=table.vds, vsb=table.vsb, **table.arrays)
    with pytest.raises(TableError, match="model_hash"):
        gmid.load("nfet_01v8", "tt", 27, folder=tmp_path)


def test_nokit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        gmid.load("nfet_01v8", "tt", 27, kit_name="nokit")


@pytest.mark.parametrize("device,process,temp", [
    ("nfet_01v8", "sf", 27), ("nfet_01v8", "tt", 0), ("nfet_05v0_nvt", "tt", 27)])
def test_unknown_request_fails(device, process, temp):
    with pytest.raises(TableError):
        gmid.load(device, process, temp)


def test_build_of_unknown_point_fails(tmp_path):
    with pytest.raises(ValueError, match="sf"):
        sweep.build(tmp_path, 1, processes=["sf"])
    with pytest.raises(ValueError, match="0 C"):
        sweep.build(tmp_path, 1, temps=[0])


def test_build_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(tmp_path / "ngspice"))
    with pytest.raises(spice.SpiceError, match="ngspice"):
        sweep.build(tmp_path, 1, devices=["nfet_01v8"], processes=["tt"], temps=[27])


# RAW FILES
def binary_raw(plots, points=3):
    """A raw file as ngspice writes it, with a gate sweep only."""
    data = b""
    for _ in range(plots):
        header = ["Title: broken", "Date: none", "Command: ngspice-45", "Plotname: DC transfer characteristic",
                  "Flags: real", "No. Variables: 2", f"No. Points: {points}", "Variables:",
                  "\t0\tv(v-sweep)\tvoltage", "\t1\tv(g)\tvoltage", "Binary:"]
        values = np.repeat(np.arange(points) * 0.1, 2).astype("<f8")
        data += ("\n".join(header) + "\n").encode() + values.tobytes()
    return data


def test_raw_with_too_few_sweeps_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(binary_raw(1))
    with pytest.raises(spice.SpiceError, match="sweeps"):
        sweep.read_raw(path, grid.DEVICES["nfet_01v8"])


def test_raw_with_too_few_points_fails(tmp_path):
    path = tmp_path / "points.raw"
    path.write_bytes(binary_raw(len(grid.VSB)))
    with pytest.raises(spice.SpiceError, match="points"):
        sweep.read_raw(path, grid.DEVICES["nfet_01v8"])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Points: many\nBinary:\n\x00\x01")
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        sweep.read_raw(path, grid.DEVICES["nfet_01v8"])


def test_ascii_raw_fails(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(g)\tvoltage\nValues:\n 0\t0.0\n")
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        sweep.read_raw(path, grid.DEVICES["nfet_01v8"])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        sweep.read_raw(tmp_path / "none.raw", grid.DEVICES["nfet_01v8"])


# PEAK OF THE gm/ID CURVE
def synthetic(peak_at, hump=0.0):
    """A table whose gm/ID rises to one VGS and falls after it, with a hump at 1.3 V."""
    lengths, vgs = np.array([0.5, 1.0, 2.0, 4.0]), np.linspace(0.0, 1.8, 91)
    vds, vsb = np.linspace(0.05, 1.8, 36), np.linspace(0.0, 0.8, 5)
    ratio = 25.0 - 10.0 * np.abs(vgs - peak_at) + hump * np.exp(-((vgs - 1.3) / 0.05) ** 2)
    log_id = np.cumsum(ratio) * (vgs[1] - vgs[0]) - 30.0
    shape = (len(lengths), len(vsb), len(vds), len(vgs))
    current = np.broadcast_to(np.exp(log_id), shape).copy()
    arrays = {name: np.full(shape, 1e-6) for name in sweep.QUANTITIES}
    arrays["id"] = current
    arrays["gm"] = current * ratio
    meta = {"finger_width_um": 2.0}
    return Table(meta, lengths, vgs, vds, vsb, arrays)


@pytest.mark.parametrize("peak_at", [0.3, 0.9])
def test_gm_id_range_starts_at_the_peak(peak_at):
    table = synthetic(peak_at)
    least, greatest = table.gm_id_range(1.0, 0.9, 0.2)
    assert greatest == pytest.approx(25.0, rel=1e-3)
    assert least == pytest.approx(25.0 - 10.0 * (1.8 - peak_at), rel=1e-3)
    point = table.at(20.0, 1.0, 0.9, 0.2)
    assert point["vgs"] == pytest.approx(peak_at + 0.5, abs=2e-3)


def test_hump_gives_the_lowest_vgs():
    # the sky130 pfet_01v8 curve has such a hump; gm/ID 19 is met near 1.10 V, 1.24 V and 1.35 V
    table = synthetic(0.5, hump=6.0)
    point = table.at(19.0, 1.0, 0.9, 0.2)
    assert point["vgs"] == pytest.approx(1.10, abs=5e-3)


def test_table_with_a_missing_quantity_fails():
    table = synthetic(0.5)
    arrays = dict(table.arrays)
    del arrays["vdsat"]
    with pytest.raises(TableError, match="vdsat"):
        Table(table.meta, table.length_um, table.vgs, table.vds, table.vsb, arrays)


def test_table_with_a_gap_fails():
    table = synthetic(0.5)
    arrays = dict(table.arrays)
    arrays["gm"] = arrays["gm"].copy()
    arrays["gm"][0, 0, 0, 3] = math.nan
    with pytest.raises(TableError, match="finite"):
        Table(table.meta, table.length_um, table.vgs, table.vds, table.vsb, arrays)
