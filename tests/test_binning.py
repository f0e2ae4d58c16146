import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alpine import design as designs
from alpine import kit, spice
from alpine.emit import schematic

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/binning.toml"
CELLS = {"bin_fingers": "tests/cases/bin_fingers.json", "bin_mirror": "tests/cases/bin_mirror.json"}
VARIANTS = ("emitted", "extracted", "naive")
TOLERANCE = 0.01

# BIAS AT TT
VGS = 0.8  # bin_fingers, where the naive instance of ten fingers reads about 5 % high in ngspice's default mode
VDS = 0.9
IREF = 2e-6
VOUT = 0.9

# The kit's spinit and alpine.spice both set ngbehavior=hsa, under which ngspice bins a
# multi-finger instance on W/nf. ngspice's own default bins on the total width.
MODES = {"hsa": "set ngbehavior=hsa", "default": "unset ngbehavior"}


class BinningError(RuntimeError):
    pass


# COMPARISON

def relative_difference(first, second):
    """Difference of two figures of one sign as a fraction of the smaller magnitude, either order."""
    for value in (first, second):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
            raise BinningError(f"cannot compare {value!r}: not a finite, non-zero number")
    if (first > 0) != (second > 0):
        raise BinningError(f"cannot compare {first} with {second}: opposite signs")
    return abs(first - second) / min(abs(first), abs(second))


def agree(first, second, tolerance=TOLERANCE):
    return relative_difference(first, second) <= tolerance


def figure(figures, name):
    if name not in figures:
        raise BinningError(f"ngspice printed no {name}")
    return figures[name]


# NETLISTS

SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+[^\s=]+)*)\s*$", re.IGNORECASE)


def renamed(text, cell, variant):
    """The netlist with its subcircuit renamed CELL_VARIANT, and the subcircuit's ports."""
    lines = []
    for line in text.splitlines():
        if lines and line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [index for index, line in enumerate(lines)
             if (match := SUBCKT.match(line)) and match.group(1) == cell]
    if len(heads) != 1:
        raise BinningError(f"netlist of {variant} holds {len(heads)} subcircuits {cell}, not one")
    ports = SUBCKT.match(lines[heads[0]]).group(2).split()
    lines[heads[0]] = f".subckt {cell}_{variant} {' '.join(ports)}"
    ends = [index for index, line in enumerate(lines) if re.match(r"^\.ends\b", line, re.IGNORECASE)]
    if not ends or ends[-1] < heads[0]:
        raise BinningError(f"netlist of {variant} has no .ends after .subckt {cell}")
    lines = [f".ends {cell}_{variant}" if index in ends else line for index, line in enumerate(lines)]
    return "\n".join(lines) + "\n", ports


def naive_netlist(design):
    """Each device as one instance of nf fingers and the total width, with the kit's xschem defaults for nf."""
    extension = schematic.DIFFUSION_EXTENSION_UM
    lines = [f"* {design['cell']}, one instance a device",
             f".subckt {design['cell']} {' '.join(design['ports'])}"]
    for name, device in design["devices"].items():
        fingers, finger = device["fingers"], device["finger_width_um"]
        width = fingers * finger
        drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
        junctions = (f"ad={drains * finger * extension:g} as={sources * finger * extension:g} "
                     f"pd={2 * drains * (finger + extension):g} ps={2 * sources * (finger + extension):g} "
                     f"nrd={extension / width:g} nrs={extension / width:g}")
        nets = " ".join(device[terminal] for terminal in designs.TERMINALS)
        lines.append(f"X{name} {nets} sky130_fd_pr__{device['model']} L={device['length_um']:g} W={width:g} "
                     f"nf={fingers} {junctions} sa=0 sb=0 sd=0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# BENCHES

def _fingers(variant, ports):
    nodes = {"d": f"d_{variant}", "g": "g", "s": "0", "b": "0"}
    circuit = [f"vd_{variant} d_{variant} 0 {VDS}",
               f"x_{variant} {' '.join(nodes[port] for port in ports)} bin_fingers_{variant}"]
    measures = [f"let {variant}_id_ua = -i(vd_{variant}) * 1e6"]
    return circuit, measures, [f"{variant}_id_ua"]


def _mirror(variant, ports):
    nodes = {"iref": f"iref_{variant}", "iout": f"iout_{variant}", "vss": "0"}
    circuit = [f"ii_{variant} 0 feed_{variant} {IREF:g}",
               f"vi_{variant} feed_{variant} iref_{variant} 0",
               f"vo_{variant} iout_{variant} 0 {VOUT}",
               f"x_{variant} {' '.join(nodes[port] for port in ports)} bin_mirror_{variant}"]
    measures = [f"let {variant}_iref_ua = i(vi_{variant}) * 1e6",
                f"let {variant}_iout_ua = -i(vo_{variant}) * 1e6"]
    return circuit, measures, [f"{variant}_iref_ua", f"{variant}_iout_ua"]


BENCHES = {"bin_fingers": (_fingers, [f"vg g 0 {VGS}"]), "bin_mirror": (_mirror, [])}


def bench(cell, mode, netlists, folder):
    """Simulate every variant of a cell in one op run at tt, and return its figures in uA."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    feed, shared = BENCHES[cell]
    expected = designs.load(ROOT / CELLS[cell])["ports"]
    header = [f"* {cell}, emitted, extracted and naive netlists at tt",
              f'.lib "{kit.model_lib()}" tt', ".temp 27"]
    circuit, measures, names = list(shared), [], []
    for variant in VARIANTS:
        text, ports = renamed(netlists[variant], cell, variant)
        if sorted(ports) != sorted(expected):
            raise BinningError(f"{variant} netlist of {cell} has ports {ports}, the design {list(expected)}")
        (folder / f"{variant}.spice").write_text(text)
        header.append(f'.include "{variant}.spice"')
        lines, lets, printed = feed(variant, ports)
        circuit += lines
        measures += lets
        names += printed
    (folder / "circuit.cir").write_text("\n".join(header + circuit + [".end"]) + "\n")

    deck = "\n".join([f"* {cell} drain currents, ngspice mode {mode}", ".control", MODES[mode],
                      "source circuit.cir", "op", *measures, f"print {' '.join(names)}", ".endc", ".end"]) + "\n"
    figures, _ = spice.run(deck, folder, name=cell)
    return {name: figure(figures, name) for name in names}


def netlists(cell, extracted):
    design = designs.load(ROOT / CELLS[cell])
    return {"emitted": (ROOT / "netlist" / f"{cell}.spice").read_text(),
            "extracted": Path(extracted).read_text(),
            "naive": naive_netlist(design)}


# EXTRACTION

@pytest.fixture(scope="module")
def extracted():
    """Fresh signoff extraction of the layouts that make built under build/gds."""
    command = shutil.which("signoff")
    if command is None:
        raise BinningError("signoff is not on PATH")
    paths = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS}
    for path in paths.values():
        path.unlink(missing_ok=True)
    result = subprocess.run([command, "extract", CONFIG, *CELLS], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BinningError(f"signoff extract exited {result.returncode} (make layouts first?): "
                           f"{(result.stdout + result.stderr).strip()[-400:]}")
    for path in paths.values():
        if not path.is_file():
            raise BinningError(f"signoff extract wrote no {path.relative_to(ROOT)}")
    return paths


@pytest.fixture(scope="module")
def simulate(extracted, tmp_path_factory):
    results = {}

    def run(cell, mode):
        if (cell, mode) not in results:
            folder = tmp_path_factory.mktemp(f"{cell}_{mode}")
            results[cell, mode] = bench(cell, mode, netlists(cell, extracted[cell]), folder)
        return results[cell, mode]
    return run


def _compared(cell, figures, variant):
    """(label, emitted, other) for each figure that the test compares."""
    if cell == "bin_fingers":
        return [("drain current", figures["emitted_id_ua"], figures[f"{variant}_id_ua"])]
    return [("output current", figures["emitted_iout_ua"], figures[f"{variant}_iout_ua"]),
            ("iout/iref", figures["emitted_iout_ua"] / figures["emitted_iref_ua"],
             figures[f"{variant}_iout_ua"] / figures[f"{variant}_iref_ua"])]


def _report(cell, mode, variant, pairs):
    for label, emitted, other in pairs:
        print(f"{cell} {mode}: {label} emitted {emitted:.6g}, {variant} {other:.6g}, "
              f"difference {100 * relative_difference(emitted, other):.3f} %")


# EMITTED AGAINST EXTRACTED

@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_agrees_with_emitted(simulate, cell, mode):
    pairs = _compared(cell, simulate(cell, mode), "extracted")
    _report(cell, mode, "extracted", pairs)
    for label, emitted, other in pairs:
        assert agree(emitted, other), f"{cell} {label}: emitted {emitted}, extracted {other}"


# NAIVE EMISSION

HSA_MISS = pytest.mark.xfail(
    strict=True, reason="with ngbehavior=hsa, ngspice bins a multi-finger instance on W/nf, so the naive instance "
                        "carries the same current as its fingers")


@pytest.mark.parametrize("mode", [pytest.param("hsa", marks=HSA_MISS), "default"])
@pytest.mark.parametrize("cell", CELLS)
def test_naive_instance_differs(simulate, cell, mode):
    pairs = _compared(cell, simulate(cell, mode), "naive")
    _report(cell, mode, "naive", pairs)
    for label, emitted, naive in pairs:
        assert not agree(emitted, naive), f"{cell} {label}: naive {naive} within 1 % of emitted {emitted}"


# COMPARISON LIMITS

@pytest.mark.parametrize("first, second", [(20.0, 20.198), (20.198, 20.0), (-1.0, -1.0099), (-1.0099, -1.0)])
def test_just_inside_agrees(first, second):
    assert agree(first, second)


@pytest.mark.parametrize("first, second", [(20.0, 20.202), (20.202, 20.0), (-1.0, -1.0101), (-1.0101, -1.0)])
def test_just_past_disagrees(first, second):
    assert not agree(first, second)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, 0.0), (1.0, -1.0), (-1.0, 1.0),
                                           (math.nan, 1.0), (1.0, math.inf), (None, 1.0), ("20.0", 20.0)])
def test_comparison_refuses_bad_figures(first, second):
    with pytest.raises(BinningError):
        agree(first, second)


def test_missing_figure_fails():
    with pytest.raises(BinningError, match="printed no extracted_id_ua"):
        figure({"emitted_id_ua": 17.9}, "extracted_id_ua")


# BAD INPUTS

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlists("bin_fingers", tmp_path / "bin_fingers.spice")


@pytest.mark.parametrize("text", ["", "* no subcircuit\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n",
                                  ".subckt bin_fingers d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n",
                                  ".subckt other d g s b\n.ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(BinningError):
        renamed(text, "bin_fingers", "extracted")


def test_port_mismatch_fails(tmp_path):
    sources = {variant: ".subckt bin_fingers d g s\n.ends\n" for variant in VARIANTS}
    with pytest.raises(BinningError, match="ports"):
        bench("bin_fingers", "hsa", sources, tmp_path)


def test_ngspice_failure_fails(tmp_path):
    broken = ".subckt bin_fingers d g s b\nX0 d g s b sky130_fd_pr__nfet_nokit w=2 l=1\n.ends\n"
    sources = {"emitted": broken, "extracted": broken, "naive": broken}
    with pytest.raises(spice.SpiceError):
        bench("bin_fingers", "hsa", sources, tmp_path)
