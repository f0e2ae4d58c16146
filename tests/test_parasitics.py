import pytest

from alpine.model import parasitics


def test_reading_a_run():
    assert parasitics.read("feedback_capacitance = 1.829e-15\n", "run") == pytest.approx(1.829e-15, rel=1e-9, abs=0)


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


# OUTPUT LOAD
def load_log(**changes):
    lines = []
    values = {"base": 200e-15, "stack": 260e-15, "replica": 215e-15}
    for name, total in values.items():
        for mode in ("dm", "cm"):
            out = changes.get(f"{name}_{mode}_out", f"{total + 2e-15:.6e}")
            lines += [f"load_{name}_{mode}_out = {out}", f"load_{name}_{mode}_across = 2.000000e-15"]
    return "\n".join(lines) + "\n"


def test_load_terms_against_a_hand_calculation():
    terms = parasitics.load_terms(parasitics.read_load(load_log(), "run"))
    # base (2 stack, 1 replica) 200 fF, one more stack finger 260 fF, one more replica finger 215 fF
    exact = dict(rel=1e-9, abs=0)
    assert terms["dm"]["stack"] == pytest.approx(60e-15, **exact)
    assert terms["dm"]["replica"] == pytest.approx(15e-15, **exact)
    assert terms["dm"]["fixed"] == pytest.approx(200e-15 - 2 * 60e-15 - 15e-15, **exact)
    assert parasitics.output_load(terms, "dm", 5, 4) == pytest.approx(65e-15 + 5 * 60e-15 + 4 * 15e-15, **exact)


@pytest.mark.parametrize("change, message", [
    ({"stack_cm_out": "2.6e-13pF"}, "not a number"),
    ({"replica_dm_out": "-1e-15"}, "outside"),
    ({"base_dm_out": "1e-10"}, "outside"),
])
def test_garbled_or_implausible_load_fails(change, message):
    with pytest.raises(parasitics.ParasiticError, match=message):
        parasitics.read_load(load_log(**change), "run")


def test_a_load_run_without_a_structure_fails():
    text = "\n".join(line for line in load_log().splitlines() if not line.startswith("load_replica_cm_across"))
    with pytest.raises(parasitics.ParasiticError, match="printed no load_replica_cm_across"):
        parasitics.read_load(text, "run")


def test_load_deck_draws_both_sides_of_every_structure():
    text = parasitics.load_deck("tt", 27, 1.8, 0.5, 4.0, 4.0, 2.0)
    assert text.startswith("* output load of the feedback network")
    # R_F (2), replica (1 or 2) and stack (2 or 3) a side, in dm and cm
    per_side = {"base": 2 + 1 + 2, "stack": 2 + 1 + 3, "replica": 2 + 2 + 2}
    assert text.count("sky130_fd_pr__pfet_01v8 ") == 2 * 2 * sum(per_side.values())
    assert "vo_base_dm_n o_base_dm_n 0 dc 0.9 ac 1 180" in text
    assert "vo_base_cm_n o_base_cm_n 0 dc 0.9 ac 1 0" in text
    assert "ad=0.58 as=0.58 pd=4.58 ps=4.58" in text


def test_load_of_the_design_against_the_whole_amplifier():
    """The fitted load of the committed design's feedback network against the load that the whole
    amplifier's loading side of the differential break presents at tt, from one ngspice run of the
    loop bench's circuit (C_F in series with C_PZT taken out)."""
    from pathlib import Path
    from alpine import design as designs
    from alpine.bench import common, loop
    from alpine.model import chargeamp as model
    from alpine.size import chargeamp as sizer
    from alpine.size import topology
    loaded = designs.load("designs/chargeamp.json")
    point = model.CORNERS["tt"]
    terms = loaded["sizing"]["output_load_f"][f"{point.process} {point.temp}"]
    core = topology.core_devices(loaded)
    stack = sum(1 for entry in core.values() if entry.get("stack") == "MRDP")
    replica = core["MRRP"]["fingers"]
    fitted = parasitics.output_load(terms, "dm", stack, replica)

    netlist = str(Path("netlist/chargeamp.spice").resolve())
    deck = loop.deck(designs.load("designs/chargeamp.json"), "designs/chargeamp.json", netlist, netlist)
    head = deck[:deck.index(".control")]
    # the reset cell's nodes start at their released levels, as the bench's op with rst low starts them
    released = [f"alterparam {node['name']} = {'$&rst_high' if node['released'] == '{vdd}' else node['released']}"
                for node in common.released(loaded, loop.CELL)]
    control = "\n".join([".control", *released, "reset", f"option gmin={common.GMIN_S:g}", "optran 1 1 1 0 0 0", "op",
                         "alter vinjdmp acmag=0.5", "alter vinjdmn acmag=0.5",
                         f"ac lin 1 {parasitics.LOAD_FREQUENCY:g} {parasitics.LOAD_FREQUENCY:g}",
                         f"let loading = -imag(i(vinjdmp) / (v(fbp) - v(fbn)) * 2) / (2 * pi * {parasitics.LOAD_FREQUENCY:g})",
                         "print loading", "quit", ".endc", ".end", ""])
    log = common.simulate(head + control, point.process, point.temp, point.vdd, Path("build/test/output_load"),
                          point.ibias_scale, name="load")
    import re
    whole = float(re.search(r"^loading\s*=\s*(\S+)", log, re.M).group(1))
    c_f = common.feedback_capacitance(loaded)["tt"]
    series = c_f * model.C_PZT / (c_f + model.C_PZT)
    assert abs(whole) - series == pytest.approx(fitted, rel=0.05, abs=0)
