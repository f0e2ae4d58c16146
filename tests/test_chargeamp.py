import json
import math
import re
from pathlib import Path

import pytest

from alpine import design, kit, spice
from alpine.bench import common, headroom
from alpine.model import chargeamp as model
from alpine.size import chargeamp as sizer
from alpine.size import topology

DESIGN = "designs/chargeamp.json"
NETLIST = "netlist/chargeamp.spice"
# the bench reads the margins after rst falls, with the inputs where the reset path left them; the
# hand model puts them at the outputs' common mode, which is within a few mV of that
MARGIN_TOLERANCE_MV = 10.0
OUTPUT_TOLERANCE_V = 0.02
BRANCH_TOLERANCE = 0.15


@pytest.fixture(scope="module")
def predictions():
    return json.loads(Path(DESIGN).read_text())["predictions"]


@pytest.mark.parametrize("process, temp, vdd", [("ff", 85, 1.71), ("ss", -40, 1.71)])
def test_least_margin_against_the_headroom_bench(tmp_path, predictions, process, temp, vdd):
    deck = Path("benches/headroom.sp").read_text().replace("../netlist/chargeamp.spice", str(Path(NETLIST).resolve()))
    scale = model.CORNERS[process].ibias_scale
    lines = headroom.report(headroom.simulate(deck, process, temp, vdd, tmp_path, ibias_scale=scale))
    measured = {}
    for line in lines:
        match = re.match(r"headroom at vcm ([0-9.]+) V: least margin (-?[0-9.]+) mV", line)
        if match:
            measured[round(float(match.group(1)), 3)] = float(match.group(2))
    assert len(measured) == 4
    predicted = {round(row["vcm"], 3): row["margin_min_mv"] for row in predictions["headroom"]
                 if (row["process"], row["temp"], row["vdd"]) == (process, temp, vdd)}
    assert set(predicted) == set(measured)
    for vcm, value in measured.items():
        assert value == pytest.approx(predicted[vcm], abs=MARGIN_TOLERANCE_MV), f"vcm {vcm} V"
        assert value > 50


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_reset_with_inputs_at_ground(tmp_path, predictions, corner):
    """rst high with both inputs held at 0 V: the output branches keep their current and both outputs
    sit at vcm (Design review of the channel plan, second round, finding 14)."""
    point = model.CORNERS[corner]
    result = headroom.operating_point(DESIGN, NETLIST, point.process, point.temp, point.vdd, tmp_path,
                                      ibias_scale=point.ibias_scale)
    vcm = result["vcm"]
    assert vcm == pytest.approx(point.vdd / 2, abs=1e-6)
    for output in ("outp", "outn"):
        assert abs(result[output] - vcm) < 0.05, f"{output} at {result[output]:.3f} V"
        assert result[output] == pytest.approx(predictions["reset"][corner]["output_reset_v"], abs=OUTPUT_TOLERANCE_V)
    loaded = design.load(DESIGN)
    fingers = topology.core_devices(loaded)["M9"]["fingers"]
    labels = {name: finger["label"] for name, finger in common.hand_fingers(loaded).items()}
    branch = abs(result["currents"][labels["M9"]]) * fingers * 1e6
    assert branch > 0.5 * predictions["reset"][corner]["branch_ua"]
    assert branch == pytest.approx(predictions["reset"][corner]["branch_reset_ua"], rel=BRANCH_TOLERANCE)
    # the input pair is off, and the start-up pair carries the tail
    assert abs(result["currents"][labels["M1"]]) < 1e-9


def test_sizes_survive_the_design_file():
    loaded = design.load(DESIGN)
    sizes = sizer.sizes_of_design(loaded)
    context = sizer.Context(loaded["sizing"]["feedback_parasitic_f"], loaded["sizing"]["output_load_f"],
                            sizes.junctions, loaded["sizing"]["wiring_f"])
    again = sizer.sizes_from(dict(loaded["sizing"]["variables"]), context=context)
    for name, size in again.devices.items():
        assert sizes.devices[name]["fingers"] == size["fingers"], name
        assert sizes.devices[name]["length_um"] == pytest.approx(size["length_um"]), name
    assert sizes.reset_stack == again.reset_stack
    assert sizes.cf_plate_um == again.cf_plate_um


def test_design_note_tables_are_current(tmp_path):
    from alpine.size import doc
    copy = tmp_path / "chargeamp.md"
    copy.write_text(Path("doc/chargeamp.md").read_text())
    doc.write(copy, DESIGN)
    assert copy.read_text() == Path("doc/chargeamp.md").read_text()


def test_design_note_without_a_block_fails(tmp_path):
    from alpine.size import doc
    copy = tmp_path / "chargeamp.md"
    copy.write_text(Path("doc/chargeamp.md").read_text().replace("<!-- begin generated levels -->", ""))
    with pytest.raises(ValueError, match="levels"):
        doc.write(copy, DESIGN)


def deck_at_tt(title, rst, sources, control):
    """A deck of the amplifier at tt with the bench's supplies, the given rst level and input sources,
    and the control lines after an op with the transient fallback off."""
    pins = headroom.pins(design.load(DESIGN), NETLIST)
    return "\n".join([
        title, f'.lib "{kit.model_lib()}" tt', ".temp 27", f'.include "{Path(NETLIST).resolve()}"',
        "vvdd vdd 0 1.8", "vvss vss 0 0", "iibias vdd ibias 2u", f"vrst rst 0 {rst}", "vvcm vcm 0 0.9",
        *sources, f"xdut {' '.join(pins)} chargeamp",
        ".control", "set num_threads=1", f"option gmin={headroom.GMIN_S:g}", "optran 1 1 1 0 0 0", "op",
        *control, ".endc", ".end", ""])


def printed(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    assert match, f"the run printed no {name}"
    return float(match.group(1))


@pytest.mark.xfail(strict=True, reason="listed miss: with the reset gate's pull-up lengthened, its leak no longer "
                   "starves the replica, and ngspice reads 0.71 Gohm at tt against the hand model's 0.96 Gohm "
                   "(26 % low); the model treats the stack as one long device")
def test_reset_resistance_against_ngspice(tmp_path, predictions):
    """The reset stack's resistance from an op at tt with rst high and the inputs held 5 mV under the
    predicted output level, against the hand model's N / (gm + gmbs) of a replica finger."""
    level = predictions["reset"]["tt"]["output_reset_v"] - 0.005
    deck = deck_at_tt("reset resistance at tt", 1.8, [f"vinp inp 0 {level}", f"vinn inn 0 {level}"],
                      ["let across = v(outp) - v(inn)", "let current = i(vinn)", "print across current"])
    _, log = spice.run(deck, tmp_path, "reset")
    across, current = printed(log, "across"), abs(printed(log, "current"))
    assert 0.002 < across < 0.03
    # a weak-inversion channel carries I_F (1 - exp(-V / U_T)); the small-signal value is U_T / I_F
    thermal = 1.380649e-23 / 1.602176634e-19 * (27 + 273.15)
    small_signal = thermal / (current / (1 - math.exp(-across / thermal)))
    assert small_signal == pytest.approx(predictions["r_rst_ohm"]["tt 27 C"], rel=0.25)


def test_feedback_capacitance_against_the_closed_loop_gain(tmp_path, predictions):
    """The gain at 1 kHz of the ac bench at tt against C_PZT over the plate and the parasitic capacitance
    of R_F and the reset stack; a missing parasitic would read 0.3 dB high."""
    from alpine.bench import ac
    loaded = design.load(DESIGN)
    plate = topology.core_devices(loaded)["CFP"]["width_um"]
    c_f = model.passives.mim("nom").capacitance(plate, plate) + loaded["sizing"]["feedback_parasitic_f"]["tt 27"]
    text = ac.deck(common.load(DESIGN), DESIGN, NETLIST, str(Path(NETLIST).resolve()))
    lines = ac.report(common.simulate(text, "tt", 27, 1.8, tmp_path, name="ac"))
    gain = [float(line.split("=")[1]) for line in lines if line.startswith("gain_db =")]
    assert len(gain) == 1
    assert gain[0] == pytest.approx(20 * math.log10(model.C_PZT / c_f), abs=0.05)
    assert gain[0] == pytest.approx(predictions["schematic"]["tt"]["gain_db"], abs=0.05)
