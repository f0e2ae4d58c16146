import re
from dataclasses import dataclass
from pathlib import Path

from . import common
from .common import FALLBACK, GMIN_S, IBIAS_A, NUMBER, TEMPLATES, BenchError, load, number as _number
from .. import design as designs
from .. import kit, spice

LEVELS_V = (0.80, 0.90, 1.00)
HEADER = re.compile(r"^headroom: ops=(\d+) devices=(\d+)\s*$")
OP = re.compile(rf"^headroom: op vcm=({NUMBER})\s*$")
DEVICE = re.compile(r"^headroom: device=(\S+) vds=(\S*) vdsat=(\S*) role=(.*)$")
END = re.compile(r"^headroom: end\s*$")


@dataclass(frozen=True)
class Device:
    label: str     # design names from the top, e.g. XCORE.XBIAS.MB1
    model: str
    role: str
    saturated: bool
    instance: str  # finger 1 as ngspice names it below the bench, e.g. xdut.xcore.xm1_1

    @property
    def vector(self):
        return f"@m.{self.instance}.msky130_fd_pr__{self.model}"


# DESIGN
def _role(text, where):
    role = " ".join(str(text).split())
    # the role lands inside an ngspice echo, where $, ; and quotes have meanings of their own
    if not role or not re.fullmatch(r"[\w ,.()/+-]+", role):
        raise BenchError(f"{where}: role {text!r} must be plain words")
    return role


def devices(design, instance="xdut"):
    """Every transistor below the top cell, depth first, with finger 1's ngspice instance."""
    try:
        designs.check(design)
    except designs.DesignError as error:
        raise BenchError(str(error)) from None
    return [Device(finger["label"], finger["model"],
                   _role(finger["role"], f"device {finger['device']} of {finger['cell']}"),
                   finger["saturated"], finger["name"])
            for finger in designs.fingers(design, prefix=instance) if finger["finger"] == 1]


def pins(design, netlist=None):
    """The top cell's ports in the netlist's order where the netlist exists, else the design's."""
    return common.pins(design, netlist)


# DECK
RELEASE = ("2u", "2.01u")  # rst falls
TRANSIENT = ("0.2u", "60u")  # step and stop of the settling run after the release


def deck(design, source, netlist, include=None):
    found = devices(design)
    judged = [device for device in found if device.saturated]
    if not judged:
        raise BenchError(f"no device of {design['top']} is marked saturated, so the bench would judge nothing")
    return TEMPLATES.get_template("headroom.sp.j2").render(
        top=design["top"], source=source, netlist=include or netlist, pins=pins(design, netlist),
        release=RELEASE[0], release_end=RELEASE[1], step=TRANSIENT[0], stop=TRANSIENT[1],
        judged=judged, ignored=[device for device in found if not device.saturated],
        levels=[f"{level:.2f}" for level in LEVELS_V], gmin=f"{GMIN_S:g}")


def write(design_path, out, netlist):
    return common.write(deck, design_path, out, netlist)


# READING A RUN
def read(text):
    """The ops that a run printed: [(vcm, {label: (vds, vdsat, role)})], checked for completeness."""
    common.nodes_found(text)
    if FALLBACK.search(text):
        raise BenchError("an op converged only through ngspice's transient fallback, which is no DC solution")
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("headroom:")]
    headers = [HEADER.match(line) for line in lines if line.startswith("headroom: ops=")]
    if len(headers) != 1 or headers[0] is None:
        raise BenchError("the run printed no single 'headroom: ops=N devices=M' line")
    op_count, device_count = int(headers[0].group(1)), int(headers[0].group(2))
    if not op_count or not device_count:
        raise BenchError(f"the run announced {op_count} ops of {device_count} devices, so it judges nothing")

    ops, current = [], None
    for line in lines:
        if line.startswith("headroom: ops="):
            continue
        if match := OP.match(line):
            if current is not None:
                raise BenchError(f"op at vcm {current[0]} V has no end line")
            current = (_number(match.group(1), "vcm"), {})
        elif match := DEVICE.match(line):
            if current is None:
                raise BenchError(f"device line outside an op: {line}")
            label = match.group(1)
            if label in current[1]:
                raise BenchError(f"device {label} printed twice at vcm {current[0]} V")
            current[1][label] = (_number(match.group(2), f"vds of {label}"),
                                 _number(match.group(3), f"vdsat of {label}"), match.group(4).strip())
        elif END.match(line):
            if current is None:
                raise BenchError("end line outside an op")
            ops.append(current)
            current = None
        else:
            raise BenchError(f"unreadable line: {line}")
    if current is not None:
        raise BenchError(f"op at vcm {current[0]} V has no end line")
    if len(ops) != op_count:
        raise BenchError(f"the run printed {len(ops)} ops, not {op_count}")
    names = set(ops[0][1]) if ops else set()
    for vcm, found in ops:
        if len(found) != device_count or set(found) != names:
            missing = sorted(names - set(found)) or [f"{device_count - len(found)} of {device_count}"]
            raise BenchError(f"op at vcm {vcm} V lacks device {', '.join(missing)}")
    return ops


def margins(found):
    """Margin |vds| - |vdsat| of each device in mV, and the least one's label."""
    margin = {label: 1e3 * (abs(vds) - abs(vdsat)) for label, (vds, vdsat, _) in found.items()}
    least = min(margin, key=lambda label: (margin[label], label))
    return margin, least


def report(text):
    """The lines that the bench prints after a run: each device, and margin_min_mv for each op."""
    lines = []
    for vcm, found in read(text):
        margin, least = margins(found)
        lines.append(f"headroom at vcm {vcm:.3f} V: least margin {margin[least]:.1f} mV, {least} ({found[least][2]})")
        width = max(map(len, found))
        for label, (vds, vdsat, role) in found.items():
            lines.append(f"  {label:<{width}}  vds {vds:+.4f} V  vdsat {vdsat:+.4f} V  "
                         f"margin {margin[label]:7.1f} mV  {role}")
        lines.append(f"margin_min_mv = {margin[least]:.1f}")
    return lines


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"run log missing: {path}")
    return report(path.read_text(errors="replace"))


def simulate(text, process, temp, vdd, folder, ibias_scale=1.0, kit_name="sky130"):
    """Run a bench deck outside signoff, with the kit's models and the corner's values after its title."""
    title, _, body = text.partition("\n")
    # ngspice keeps the last .param of a name, as signoff does
    body = body.replace(".end\n", f".param vdd={vdd} ibias_scale={ibias_scale}\n.end\n")
    deck = "\n".join([title, f'.lib "{kit.model_lib(kit_name)}" {process}', f".temp {temp}", body])
    try:
        _, log = spice.run(deck, folder, "headroom")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return log


# OP FOR THE SIZER
def operating_point(design_path, netlist, process, temp, vdd, folder, ibias_scale=1.0):
    """One op with rst high and both inputs held at 0 V: output voltages, vcm and finger 1's drain current
    of every saturated device (ngspice's sign, positive into the drain of an NMOS finger)."""
    design = load(design_path)
    judged = [device for device in devices(design) if device.saturated]
    ports = pins(design, netlist)
    reads = ["let outp_v = v(outp)", "let outn_v = v(outn)", "let vcm_v = v(vcm)",
             'echo "op: outp=$&outp_v outn=$&outn_v vcm=$&vcm_v"']
    for device in judged:
        reads += [f"let id = {device.vector}[id]", f'echo "op: device={device.label} id=$&id"']
    text = "\n".join([
        f"* op of {design['top']} with rst high and both inputs at 0 V",
        f'.lib "{kit.model_lib(design.get("kit", "sky130"))}" {process}',
        f".temp {temp}",
        f'.include "{Path(netlist).resolve()}"',
        f".param vdd={vdd} ibias_scale={ibias_scale}",
        "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"iibias vdd ibias {{ibias_scale*{IBIAS_A:g}}}",
        "vrst rst 0 {vdd}", "vvcm vcm 0 {vdd/2}", "vinp inp 0 0", "vinn inn 0 0",
        "cloadp outp vss 1p", "cloadn outn vss 1p",
        f"xdut {' '.join(ports)} {design['top']}",
        ".control", f"option gmin={GMIN_S:g}", "optran 1 1 1 0 0 0", "op", *reads, "quit", ".endc", ".end", ""])
    _, log = spice.run(text, folder, "op")
    if FALLBACK.search(log):
        raise BenchError(f"the op in {folder} converged only through ngspice's transient fallback")
    result = {"currents": {}}
    match = re.search(rf"(?m)^op: outp=({NUMBER}) outn=({NUMBER}) vcm=({NUMBER})\s*$", log)
    if not match:
        raise BenchError(f"the op in {folder} printed no output voltages")
    for key, value in zip(("outp", "outn", "vcm"), match.groups()):
        result[key] = _number(value, key)
    for device in judged:
        found = re.search(rf"(?m)^op: device={re.escape(device.label)} id=(\S*)\s*$", log)
        if not found:
            raise BenchError(f"the op in {folder} printed no current of {device.label}")
        result["currents"][device.label] = _number(found.group(1), f"drain current of {device.label}")
    return result
