import json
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
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let feedback_capacitance = imag(i(vin)) / (2 * pi * {frequency})
print feedback_capacitance
.endc
.end
"""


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
    key = {"rf_length_um": rf_length, "stack_length_um": stack_length, "finger_width_um": width,
           "model_hash": {process: kit.model_hash(process) for process in grid.PROCESSES}}
    cache = Path(folder) / "feedback.json"
    if cache.is_file():
        try:
            stored = json.loads(cache.read_text())
        except json.JSONDecodeError:
            stored = {}
        if stored.get("key") == key:
            return {tuple(point.split("|")): value for point, value in stored["values"].items()}
    runs = [(f"{process}_{temp}", Path(folder) / f"{process}_{temp}",
             deck(process, temp, rf_length, stack_length, width)) for process, temp in grid.points()]
    logs = spice.batch(runs, jobs)
    values = {}
    for (name, run_folder, _), (process, temp) in zip(runs, grid.points()):
        values[(process, str(temp))] = read(logs[name], run_folder)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "values": {"|".join(point): value for point, value in values.items()}},
                                indent=2) + "\n")
    return values
