import math
import re
from pathlib import Path

from .. import design as designs
from .. import kit, spice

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
    extension = kit.DIFFUSION_EXTENSION_UM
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
    expected = designs.load(CELLS[cell])["ports"]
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
    design = designs.load(CELLS[cell])
    return {"emitted": Path("netlist", f"{cell}.spice").read_text(),
            "extracted": Path(extracted).read_text(),
            "naive": naive_netlist(design)}
