import pytest

from alpine.model import parasitics


def test_reading_a_run():
    assert parasitics.read("feedback_capacitance = 1.829e-15\n", "run") == pytest.approx(1.829e-15)


@pytest.mark.parametrize("log, message", [
    ("no figure here\n", "printed no"),
    ("feedback_capacitance = 1.8e-15fF\n", "not a number"),
    ("feedback_capacitance = -1.8e-15\n", "outside"),
    ("feedback_capacitance = 1.2e-13\n", "outside"),
])
def test_missing_garbled_or_implausible_runs_fail(log, message):
    with pytest.raises(parasitics.ParasiticError, match=message):
        parasitics.read(log, "run")


def test_deck_draws_the_emitted_geometry():
    text = parasitics.deck("tt", 27, 0.5, 4.0, 2.0)
    assert text.startswith("* feedback capacitance")
    assert text.count("sky130_fd_pr__pfet_01v8 ") == 4
    assert "ad=0.58 as=0.58 pd=4.58 ps=4.58" in text
    assert "vgate rg 0 dc 1.8" in text
