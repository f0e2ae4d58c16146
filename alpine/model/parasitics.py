import re
from pathlib import Path

from .. import kit, spice
from ..gmid import grid

FOLDER = Path("build/size/feedback")
FREQUENCY = 1e3
LEVEL = 0.9  # both ends of the feedback network at one DC level, as in operation
CAPACITANCE = re.compile(r"^feedback_capacitance\s*=\s*(\S+)", re.MULTILINE)

DECK = """* feedback capacitance of R_F and the reset stack at {process} {temp} C
.lib "{lib}" {process}
.temp {temp}
vout out 0 dc {level} ac 1
vin in 0 dc {level}
vgate rg 0 dc 1.8
* R_F: two diode-connected pfet_01v8 with gates and n-well on the middle node
xf1 out mid mid mid sky130_fd_pr__pfet_01v8 L={rf_length} W={width} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
xf2 in mid mid mid sky130_fd_pr__pfet_01v8 L={rf_length} W={width} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
* the reset stack's two end fingers, off, with the n-well on the output
xr1 stack rg out out sky130_fd_pr__pfet_01v8 L={stack_length} W={width} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
xr2 in rg stack out sky130_fd_pr__pfet_01v8 L={stack_length} W={width} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
"""
# the current into the input at AC ground, over the output's AC volt, read as a capacitance
CONTROL = """.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let feedback_capacitance = imag(i(vin)) / (2 * pi * {frequency})
print feedback_capacitance
.endc
.end
"""
DECK += CONTROL


class ParasiticError(RuntimeError):
    pass


def deck(process, temp, rf_length, stack_length, width, kit_name="sky130"):
    area, perimeter = kit.diffusion(width)
    return DECK.format(process=process, temp=temp, lib=kit.model_lib(kit_name), level=LEVEL,
                       rf_length=rf_length, stack_length=stack_length, width=width, area=area,
                       perimeter=perimeter, frequency=f"{FREQUENCY:g}")


def read(log, where):
    match = CAPACITANCE.search(log)
    if not match:
        raise ParasiticError(f"{where}: the run printed no feedback capacitance")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ParasiticError(f"{where}: feedback capacitance {match.group(1)!r} is not a number") from None
    if not 0 < value < 1e-13:
        raise ParasiticError(f"{where}: feedback capacitance {value:g} F is outside 0 to 100 fF")
    return value


def characterise(rf_length, stack_length, width, jobs=1, folder=FOLDER):
    """The capacitance from each output to the opposite input that R_F's and the reset stack's
    junctions and overlaps add to C_F, at every process and temperature of the tables, in F.

    The structures have fixed sizes, so this is device data like the gm/ID tables: a run of a few
    devices, never of the design."""
    key = {"rf_length_um": rf_length, "stack_length_um": stack_length, "finger_width_um": width}
    return spice.cached_points(Path(folder) / "feedback.json", key, grid.points(),
                               lambda process, temp: deck(process, temp, rf_length, stack_length, width), read, jobs)


# OUTPUT LOAD OF THE FEEDBACK NETWORK
# Three structures give the load of R_F, of one reset-stack finger and of one replica finger by
# differences; the stack is never shorter than two fingers in the sizer's range.
LOAD_STRUCTURES = {"base": (2, 1), "stack": (3, 1), "replica": (2, 2)}
LOAD_FREQUENCY = 1e5
LOAD_LINE = re.compile(r"^load_(\w+)_(dm|cm)_(out|across)\s*=\s*(\S+)", re.MULTILINE)
LOAD_GMIN = 1e-15  # as the amplifier's benches, so that the replica's floating gate sits where they put it


def load_deck(process, temp, vdd, rf_length, stack_length, replica_length, width, kit_name="sky130"):
    """Both sides of the feedback network with the inputs at AC ground and rst low: the reset gate at
    vdd, the replica's gate floating between its two halves and the off switches."""
    geometry = kit.finger(width)
    level = round(vdd / 2, 4)
    lines = [f"* output load of the feedback network at {process} {temp} C",
             f'.lib "{kit.model_lib(kit_name)}" {process}', f".temp {temp}",
             f"vrg rg 0 dc {vdd}"]
    prints = []
    for mode, phase in (("dm", 180), ("cm", 0)):
        for name, (stack, replica) in LOAD_STRUCTURES.items():
            tag = f"{name}_{mode}"
            node = {side: f"o_{tag}_{side}" for side in "pn"}
            inputs = {"p": f"i_{tag}_n", "n": f"i_{tag}_p"}  # each output feeds the opposite input
            lines += [f"* {tag}",
                      f"vo_{tag}_p {node['p']} 0 dc {level} ac 1",
                      f"vo_{tag}_n {node['n']} 0 dc {level} ac 1 {phase}",
                      f"vi_{tag}_p i_{tag}_p 0 dc {level}",
                      f"vi_{tag}_n i_{tag}_n 0 dc {level}"]
            gate = f"r_{tag}"
            for side in "pn":
                output, middle = node[side], f"m_{tag}_{side}"
                lines += [f"xf_{tag}_{side}1 {output} {middle} {middle} {middle} sky130_fd_pr__pfet_01v8 L={rf_length} {geometry}",
                          f"xf_{tag}_{side}2 {inputs[side]} {middle} {middle} {middle} sky130_fd_pr__pfet_01v8 L={rf_length} {geometry}"]
                lines += [f"xr_{tag}_{side}{index} {gate} {gate} {output} {output} sky130_fd_pr__pfet_01v8 "
                          f"L={replica_length} {geometry}" for index in range(replica)]
                chain = [output] + [f"s_{tag}_{side}{index}" for index in range(1, stack)] + [inputs[side]]
                lines += [f"xs_{tag}_{side}{index} {chain[index + 1]} rg {chain[index]} {output} sky130_fd_pr__pfet_01v8 "
                          f"L={stack_length} {geometry}" for index in range(stack)]
            # the replica's sink and the gate switch, both off with rst low
            lines += [f"xt_{tag} {gate} 0 0 0 sky130_fd_pr__nfet_01v8 L={stack_length} {geometry}",
                      f"xg_{tag} {gate} 0 rg 0 sky130_fd_pr__nfet_01v8 L=0.15 {geometry}"]
            prints += [f"let load_{tag}_out = -imag(i(vo_{tag}_p)) / (2 * pi * {LOAD_FREQUENCY:g})",
                       f"let load_{tag}_across = imag(i(vi_{tag}_n)) / (2 * pi * {LOAD_FREQUENCY:g})",
                       f"print load_{tag}_out load_{tag}_across"]
    lines += [".control", "set num_threads=1", f"option gmin={LOAD_GMIN:g}",
              f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def read_load(log, where):
    """Per side of each structure and mode: the load at the output and the part of it that reaches
    the opposite input, in F."""
    found = {}
    for name, mode, kind, text in LOAD_LINE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise ParasiticError(f"{where}: load_{name}_{mode}_{kind} {text!r} is not a number") from None
        if not 0 < value < 1e-11:
            raise ParasiticError(f"{where}: load_{name}_{mode}_{kind} = {value:g} F is outside 0 to 10 pF")
        found[(name, mode, kind)] = value
    missing = [f"{name}_{mode}_{kind}" for name in LOAD_STRUCTURES for mode in ("dm", "cm")
               for kind in ("out", "across") if (name, mode, kind) not in found]
    if missing:
        raise ParasiticError(f"{where}: the run printed no load_{missing[0]}")
    return found


def load_terms(found):
    """The load to AC ground of each side, as a base (R_F and the least stack and replica) and the
    steps per stack finger and per replica finger, for each mode. The part that reaches the input
    is C_F's business and stays out."""
    terms = {}
    for mode in ("dm", "cm"):
        ground = {name: found[(name, mode, "out")] - found[(name, mode, "across")] for name in LOAD_STRUCTURES}
        stack_step = ground["stack"] - ground["base"]
        replica_step = ground["replica"] - ground["base"]
        base_stack, base_replica = LOAD_STRUCTURES["base"]
        terms[mode] = {"fixed": ground["base"] - base_stack * stack_step - base_replica * replica_step,
                       "stack": stack_step, "replica": replica_step}
    return terms


def output_load(terms, mode, stack, replica):
    """Capacitance of one side of the feedback network from its output to AC ground, in F."""
    step = terms[mode]
    return step["fixed"] + stack * step["stack"] + replica * step["replica"]


def characterise_load(rf_length, stack_length, replica_length, width, jobs=1, folder=FOLDER):
    """load_terms at every process and temperature of the tables, each at its corner's vdd."""
    from . import chargeamp
    key = {"rf_length_um": rf_length, "stack_length_um": stack_length, "replica_length_um": replica_length,
           "finger_width_um": width, "structures": LOAD_STRUCTURES, "frequency": LOAD_FREQUENCY}
    return spice.cached_points(Path(folder) / "load" / "load.json", key, grid.points(),
                               lambda process, temp: load_deck(process, temp, chargeamp.CORNERS[process].vdd, rf_length,
                                                               stack_length, replica_length, width),
                               lambda log, where: load_terms(read_load(log, where)), jobs)
