import dataclasses
import json
from pathlib import Path

import pytest

from alpine import cli
from alpine.model import feedback_cap

KNOWN = Path("tests/cases/feedback_cap_known.spice")
PLATE_LINE = "X0 in fb sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75"


def variant(tmp_path, *changes):
    text = KNOWN.read_text()
    for old, new in zip(changes[::2], changes[1::2]):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "variant.spice"
    path.write_text(text)
    return path


# READER
def test_reader_takes_out_the_plate_and_nothing_else():
    extracted = feedback_cap.read(KNOWN)
    assert extracted.plates == [PLATE_LINE]
    assert extracted.ports == ["fb", "in", "rg", "rr", "VSUBS"]
    cell = KNOWN.read_text().splitlines()[2:-1]
    assert extracted.body == [line for line in cell if line != PLATE_LINE]


def test_continued_lines_and_a_cell_without_a_substrate_port(tmp_path):
    path = variant(tmp_path, "fb in rg rr VSUBS\n", "fb in\n+ rg rr\n", "X0 in fb ", "X0 in fb\n+ ")
    extracted = feedback_cap.read(path)
    assert extracted.ports == ["fb", "in", "rg", "rr"]
    assert extracted.plates == ["X0 in fb sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75"]


@pytest.mark.parametrize("old, new, message", [
    ("Cw4 in rg 4e-16", "Cw4 in rg", "cannot read the line"),
    ("Cw4 in rg 4e-16", "Cw4 in rg 4e-16x", "cannot read the line"),
    ("Cw4 in rg 4e-16", "Cw4 in rg 4e-16 m=", "cannot read the line"),
    ("Cw4 in rg 4e-16", "X9 in", "cannot read the line"),
    ("Cw4 in rg 4e-16", ".param c=1", "cannot read the line"),
    (".ends chargeamp_feedback\n", "", "has no .ends"),
    (".ends chargeamp_feedback", ".ends chargeamp_other", "closed as"),
    (PLATE_LINE + "\n", "", "holds 0"),
    (PLATE_LINE, PLATE_LINE + "\nX1 fb in sky130_fd_pr__cap_mim_m3_1 w=2 l=2", "holds 2"),
    (PLATE_LINE, "X0 in rg sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75", "not in and fb"),
    ("fb in rg rr VSUBS", "fb in rg VSUBS", "no port rr"),
    ("fb in rg rr VSUBS", "fb inp rg rr VSUBS", "no port in"),
    (".subckt chargeamp_feedback", ".subckt chargeamp_cmfb2", "no .subckt chargeamp_feedback"),
])
def test_garbled_or_unexpected_netlists_fail(tmp_path, old, new, message):
    with pytest.raises(feedback_cap.ExtractedError, match=message):
        feedback_cap.read(variant(tmp_path, old, new))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(feedback_cap.ExtractedError, match="cannot be read"):
        feedback_cap.read(tmp_path / "absent.spice")


def test_deck_ties_the_ports():
    text = feedback_cap.deck(feedback_cap.read(KNOWN))
    assert "xcell fb in rg rr 0 chargeamp_feedback" in text
    assert "vfb fb 0 dc 0.9 ac 1" in text
    assert "vrg rg 0 dc 1.8" in text
    assert "vrr rr 0 dc 0.9\n" in text
    assert "cap_mim" not in text


# RUNS
def test_known_capacitors_read_back_as_the_hand_calculation(tmp_path):
    # the case netlist is the hand calculation: fb to in is Cw0 alone, 1.5 fF
    figure = feedback_cap.measure(KNOWN, tmp_path / "known")
    assert figure == pytest.approx(1.5e-15, rel=0.01, abs=0)


def test_the_plate_would_swamp_the_figure(tmp_path):
    extracted = feedback_cap.read(KNOWN)
    kept = dataclasses.replace(extracted, body=extracted.body + extracted.plates)
    assert feedback_cap.run(kept, tmp_path / "plate") > 20e-15


def test_a_figure_past_100_ff_fails(tmp_path):
    path = variant(tmp_path, "Cw0 fb in 1.5e-15", "Cw0 fb in 1.01e-13")
    with pytest.raises(feedback_cap.ExtractedError, match="outside 0 to 100 fF"):
        feedback_cap.measure(path, tmp_path / "large")


# COMPARISON
SIZER = 1.828779e-15


@pytest.mark.parametrize("difference, finding", [(0.31e-15, True), (-0.31e-15, True), (0.29e-15, False),
                                                 (-0.29e-15, False)])
def test_finding_just_past_the_limit(difference, finding):
    result = feedback_cap.compare(SIZER + difference, SIZER)
    assert result["finding"] is finding
    assert result["difference"] == pytest.approx(difference, rel=1e-9, abs=0)


def test_sizer_figure_from_the_design():
    assert feedback_cap.sizer_figure("designs/chargeamp.json") == pytest.approx(SIZER, rel=1e-9, abs=0)


@pytest.mark.parametrize("content, message", [
    (None, "cannot be read"),
    ("{", "not JSON"),
    ({"sizing": {"feedback_parasitic_f": {"tt 85": 1.9e-15}}}, "no sizing"),
    ({"sizing": {"feedback_parasitic_f": {"tt 27": "1.8f"}}}, "not a capacitance"),
    ({"sizing": {"feedback_parasitic_f": {"tt 27": 1.2e-13}}}, "not a capacitance"),
])
def test_missing_or_garbled_design_fails(tmp_path, content, message):
    path = tmp_path / "design.json"
    if content is not None:
        path.write_text(content if isinstance(content, str) else json.dumps(content))
    with pytest.raises(feedback_cap.ExtractedError, match=message):
        feedback_cap.sizer_figure(path)


def test_command_prints_a_finding_and_fails_on_a_bad_netlist(tmp_path, capsys):
    assert cli.main(["feedback-cap", str(KNOWN), "--work", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr().out
    assert "1.5000 fF" in printed and "-0.3288 fF" in printed and "a finding for the trim" in printed
    assert cli.main(["feedback-cap", str(tmp_path / "absent.spice"), "--work", str(tmp_path / "bad")]) == 1


def test_wiring_sums_the_capacitors_between_fb_and_in_in_either_order(tmp_path):
    text = KNOWN.read_text().replace("Cw7 rg rr 2e-16", "Cw7 in fb 0.25f")
    path = tmp_path / "both.spice"
    path.write_text(text)
    assert feedback_cap.wiring(feedback_cap.read(KNOWN)) == pytest.approx(1.5e-15, rel=1e-9)
    assert feedback_cap.wiring(feedback_cap.read(path)) == pytest.approx(1.75e-15, rel=1e-9)


def test_a_garbled_capacitance_fails():
    cell = feedback_cap.read(KNOWN)
    cell.body = [line.replace("1.5e-15", "1.5xF") for line in cell.body]
    with pytest.raises(feedback_cap.ExtractedError, match="not a number"):
        feedback_cap.wiring(cell)
