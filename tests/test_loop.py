import cmath
import copy
import math
import re

import pytest

from alpine import cli, spice
from alpine.bench import common, loop

DESIGN = "designs/chargeamp.json"
NETLIST = "netlist/chargeamp.spice"

# small loops: a transconductor g from the loading side into the driving side, with a conductance and
# a capacitance on each side, so T = g / (G_A + G_B + s (C_A + C_B)) and neither Tv nor Ti equals T
G_S = 1e-3
G_A, G_B = 1e-4, 2.5e-5
C_A, C_B = 0.2e-9, 0.8e-9
SMALL_SWEEP = ("dec", 20, 1e3, 1e8)


def known(frequency, sense=1.0, halves=1.0):
    return sense * halves * G_S / (G_A + G_B + 2j * math.pi * frequency * (C_A + C_B))


def small_deck(probe, elements):
    sweep = loop.control(probe, sweep=SMALL_SWEEP)
    return "\n".join(["small loop", *elements, *loop.sources(probe), ".control", *sweep, "quit", ".endc",
                      ".end", ""])


def probed(tmp_path, probe, elements):
    _, log = spice.run(small_deck(probe, elements), tmp_path, probe.name)
    frequencies, va, vb, _, ib, ic = loop.vectors(log, [probe.name])[probe.name]
    return frequencies, [loop.tian(*values) for values in zip(va, vb, ib, ic)]


# TIAN ON KNOWN LOOPS
@pytest.mark.parametrize("sense, element", [(1.0, "gloop a 0 b 0 {g}"), (-1.0, "gloop 0 a b 0 {g}")])
def test_single_ended_loop_gain_in_both_senses(tmp_path, sense, element):
    probe = loop.Break("se", ("a",), ("b",))
    elements = [f".param g={G_S}", element, f"ra a 0 {1 / G_A}", f"rb b 0 {1 / G_B}", f"ca a 0 {C_A}", f"cb b 0 {C_B}"]
    frequencies, gains = probed(tmp_path, probe, elements)
    assert len(frequencies) == 101
    for frequency, gain in zip(frequencies, gains):
        assert abs(gain / known(frequency, sense) - 1) < 1e-3, f"T at {frequency:g} Hz"
    if sense > 0:
        # one pole with T0 = 8: |T| = 1 where the pole has turned the phase by atan(sqrt(63))
        found = loop.margin(frequencies, gains, "se")
        assert found.pm_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(63))), abs=0.2)
        f_c = math.sqrt(63) * (G_A + G_B) / (2 * math.pi * (C_A + C_B))
        assert found.f_c_hz == pytest.approx(f_c, rel=0.01)
    else:
        with pytest.raises(loop.BenchError, match="positive sense"):
            loop.margin(frequencies, gains, "se")


def test_differential_loop_gain_takes_one_unit_across_both_halves(tmp_path):
    probe = loop.Break("dm", ("ap", "an"), ("bp", "bn"))
    # each half's transconductor sees the whole differential input, so the half circuit has 2 g
    elements = [f".param g={G_S}", "gp ap 0 bp bn {g}", "gn an 0 bn bp {g}",
                *(f"r{side} {side} 0 {1 / conductance}" for side, conductance in
                  (("ap", G_A), ("an", G_A), ("bp", G_B), ("bn", G_B))),
                *(f"c{side} {side} 0 {capacitance}" for side, capacitance in
                  (("ap", C_A), ("an", C_A), ("bp", C_B), ("bn", C_B))),
                # a common-mode path that a correct differential probe never sees
                "ecm cm 0 bp 0 0.5", "ecm2 cmx cm bn 0 0.5", "gcm ap 0 cmx 0 5e-3", "gcm2 an 0 cmx 0 5e-3"]
    frequencies, gains = probed(tmp_path, probe, elements)
    for frequency, gain in zip(frequencies, gains):
        assert abs(gain / known(frequency, halves=2.0) - 1) < 1e-3, f"T at {frequency:g} Hz"


def test_tian_formula_against_middlebrook():
    va, vb, ib = -0.8 + 0.1j, 0.2 + 0.1j, 0.05 - 0.02j
    voltage_gain, current_gain = -va / vb, (1 - ib) / ib
    expected = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    assert loop.tian(va, vb, ib, 1 - ib) == pytest.approx(expected)
    # a voltage run of another size gives the same T
    assert loop.tian(3 * va, 3 * vb, ib, 1 - ib) == pytest.approx(expected)


# A REAL RUN AT TT
@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    design = common.load(DESIGN)
    text = loop.deck(design, DESIGN, NETLIST, str(common.Path(NETLIST).resolve()))
    return common.simulate(text, "tt", 27, 1.8, tmp_path_factory.mktemp("loop_tt"), 1.0, name="loop")


def test_open_loop_gain_agrees_with_loop_gain_over_beta_at_tt(tt_run):
    found, c_f, c_pzt = loop.read(tt_run)
    assert c_f == pytest.approx(49.85e-15, abs=0.01e-15)
    frequencies, va, vb, vi, ib, ic = found["dm"]
    # at 10 Hz R_F no longer sets beta at tt, so T/beta is the open-loop gain there too
    k = [index for index, frequency in enumerate(frequencies) if frequency == pytest.approx(10.0)][0]
    beta = c_f / (c_f + c_pzt)
    assert 20 * math.log10(abs(vi[k] / vb[k]) / beta) == pytest.approx(0, abs=0.1)
    loop_over_beta_db = 20 * math.log10(abs(loop.tian(va[k], vb[k], ib[k], ic[k])) / beta)
    assert 20 * math.log10(abs(va[k] / vi[k])) == pytest.approx(loop_over_beta_db, abs=0.5)
    printed = figures(loop.report(tt_run))
    assert printed["dc_gain_db"][0] == pytest.approx(loop_over_beta_db, abs=0.5)


def test_tt_run_prints_every_figure(tt_run):
    lines = loop.report(tt_run)
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names == ["pm_dm_deg", "f_c_dm_hz", "dc_gain_db", "pm_cm1_deg", "pm_cm2_deg", "pm_cm_deg", "pm_cm_deg",
                     "f_c_cm1_hz", "f_c_cm2_hz", "pm_reset_deg"]
    assert all(line.count(" = ") <= 1 for line in lines)
    printed = dict(line.split(" = ") for line in lines if line.startswith(("pm_dm", "pm_reset", "f_c_dm")))
    assert 40 < float(printed["pm_dm_deg"]) < 80
    assert 50e3 < float(printed["f_c_dm_hz"]) < 500e3
    assert float(printed["pm_reset_deg"]) > 45


# DECK
def test_deck_probes_the_core_at_its_break_ports():
    text = loop.deck(common.load(DESIGN), DESIGN, NETLIST)
    lines = text.splitlines()
    assert lines[0].startswith("Loop gains of chargeamp_core")
    assert lines[1].startswith("* Generated by alpine bench loop from designs/chargeamp.json")
    assert "xdut inp inn outp outn fbp fbn cm1o cm1g cm2o cm2g vcm ibias rst vdd vss chargeamp_core" in lines
    assert "vinjdmp fbp outp dc 0 ac 0 0" in lines and "vinjdmn fbn outn dc 0 ac 0 180" in lines
    assert "vinjcm1 cm1g cm1o dc 0 ac 0 0" in lines and "iinjcm2 0 cm2o dc 0 ac 0 0" in lines
    assert "vsensp sensp vcm 0" in lines and "ac 0.5" not in text
    assert "optran 1 1 1 0 0 0" in lines and "option gmin=1e-15" in lines
    assert any(line.startswith(".nodeset v(cm1g)=") for line in lines)
    assert any(line.startswith(".nodeset v(xdut.o1p)=") for line in lines)
    assert text.count("\nac dec 20 1 1e+08\n") == 8


def test_feedback_capacitance_of_each_corner_matches_the_hand_model():
    design = common.load(DESIGN)
    values = common.feedback_capacitance(design)
    for corner, value in values.items():
        assert value * 1e15 == pytest.approx(design["predictions"]["corners"][corner]["c_f_ff"], abs=0.01)
    text = loop.deck(design, DESIGN, NETLIST)
    assert f"ibias_scale < 0.95 ? {values['ss']:.5e} : ibias_scale > 1.05 ? {values['ff']:.5e} : " \
           f"{values['tt']:.5e}" in text


def test_unequal_feedback_plates_or_a_missing_parasitic_fail():
    # one cell holds both plates, so unequal ones need a cell of their own for one side
    design = common.load(DESIGN)
    design["cells"]["chargeamp_feedback_wide"] = copy.deepcopy(design["cells"]["chargeamp_feedback"])
    design["cells"]["chargeamp_feedback_wide"]["devices"]["CF"]["width_um"] = 4.8
    design["cells"]["chargeamp_core"]["instances"]["XFBN"]["cell"] = "chargeamp_feedback_wide"
    with pytest.raises(loop.BenchError, match="CFP and CFN differ"):
        common.feedback_capacitance(design)
    design = common.load(DESIGN)
    del design["sizing"]["feedback_parasitic_f"]["ss 85"]
    with pytest.raises(loop.BenchError, match="ss 85"):
        common.feedback_capacitance(design)


# READING A RUN
BETA = 50e-15 / (50e-15 + 100e-12)
OP_LOW = "op: vcm=0.9 outp=0.903 outn=0.903 inp=0.903 inn=0.903"
OP_HIGH = "op: vcm=0.9 outp=0.904 outn=0.904 inp=0.904 inn=0.904"


def two_pole(gain, first, second):
    return lambda frequency: gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


LOOPS = {"dm": two_pole(500, 300, 400e3), "cm1": two_pole(9000, 50, 4e6),
         "cm2": two_pole(30, 200e3, 40e6), "reset": two_pole(5e5, 1, 300e3)}


def log_of(loops=None, beta_db=0.0, ops=(OP_LOW, OP_HIGH), sweep=(20, 1.0, 1e8)):
    """A run's log as the deck prints it, from T of each loop: the voltage run's sides are chosen so
    that -va/vb is T, and no current enters the loading side."""
    loops = {**LOOPS, **(loops or {})}
    per_decade, start, stop = sweep
    count = int(round(per_decade * math.log10(stop / start))) + 1
    frequencies = [start * 10 ** (k / per_decade) for k in range(count)]
    lines = ["Circuit: loop", f"loop: sweep points={count} runs=dm cm1 cm2 reset",
             "loop: beta c_f=5e-14 c_pzt=1e-10", ops[0]]
    for run, gain in loops.items():
        if run == "reset":
            lines.append(ops[1])
        for frequency in frequencies:
            value = gain(frequency)
            va, vb = -value / (1 + value), 1 / (1 + value)
            line = f"loop: {run} voltage f={frequency:g} va={va.real:g} {va.imag:g} vb={vb.real:g} {vb.imag:g}"
            if run in ("dm", "reset"):
                vi = -vb * BETA * 10 ** (beta_db / 20)
                line += f" vi={vi.real:g} {vi.imag:g}"
            lines.append(line)
        lines += [f"loop: {run} current f={frequency:g} ib=0 0 ic=1 0" for frequency in frequencies]
    return "\n".join(lines) + "\n"


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_report_of_known_loops():
    lines = loop.report(log_of())
    found = figures(lines)
    # dm: T0 = 500 with poles at 300 Hz and 400 kHz
    assert found["dc_gain_db"][0] == pytest.approx(20 * math.log10(500 / BETA), abs=0.01)
    f_c = found["f_c_dm_hz"][0]
    assert abs(LOOPS["dm"](f_c)) == pytest.approx(1, abs=0.01)
    assert found["pm_dm_deg"][0] == pytest.approx(180 + math.degrees(cmath.phase(LOOPS["dm"](f_c))), abs=0.1)
    assert found["pm_cm_deg"] == [found["pm_cm1_deg"][0], found["pm_cm2_deg"][0]]


@pytest.mark.parametrize("order", [1, -1])
def test_both_cmfb_margins_are_printed_in_either_order(order):
    loops = dict(zip(("cm1", "cm2"), [two_pole(9000, 50, 4e6), two_pole(9000, 50, 0.6e6)][::order]))
    found = figures(loop.report(log_of(loops)))
    assert found["pm_cm1_deg"][0] != pytest.approx(found["pm_cm2_deg"][0], abs=5)
    assert found["pm_cm_deg"] == [found["pm_cm1_deg"][0], found["pm_cm2_deg"][0]]
    assert min(found["pm_cm_deg"]) == pytest.approx(found["pm_cm2_deg" if order == 1 else "pm_cm1_deg"][0])


@pytest.mark.parametrize("beta_db", [17.0, -3.0])
def test_open_loop_gain_is_read_from_the_inputs_where_r_f_sets_beta(beta_db):
    found = figures(loop.report(log_of(beta_db=beta_db)))
    assert found["dc_gain_db"][0] == pytest.approx(20 * math.log10(500 / BETA) - beta_db, abs=0.01)


def turned(phase_deg):
    """The dm loop of LOOPS, turned so that its phase at the reading frequency is phase_deg."""
    base = LOOPS["dm"]
    turn = cmath.rect(1, math.radians(phase_deg) - cmath.phase(base(loop.READ_HZ)))
    return lambda frequency: turn * base(frequency)


@pytest.mark.parametrize("phase_deg, printed", [(-14.9, True), (-15.1, False), (14.9, True), (15.1, False)])
def test_open_loop_gain_needs_a_flat_gain(phase_deg, printed):
    lines = loop.report(log_of({"dm": turned(phase_deg)}))
    assert ("dc_gain_db" in figures(lines)) == printed
    assert any("so the gain is no longer flat" in line for line in lines) != printed
    assert "pm_dm_deg" in figures(lines)


def test_detail_line_gives_both_readings():
    detail = [line for line in loop.report(log_of(beta_db=17.0)) if line.startswith(f"loop dm at {loop.READ_HZ:g} Hz")]
    assert len(detail) == 1
    assert "outputs over inputs" in detail[0] and "T/beta" in detail[0] and "+17.000 dB off" in detail[0]


def test_reading_frequency_must_be_swept():
    with pytest.raises(loop.BenchError, match="no point at the reading frequency"):
        loop.report(log_of(sweep=(20, 20.0, 2e8)))


@pytest.mark.parametrize("lead_deg, fails", [(44.0, False), (46.0, True)])
def test_lead_at_the_first_point_past_the_limit_means_positive_sense(lead_deg, fails):
    frequencies = [10 ** (k / 20) for k in range(161)]
    turn = cmath.exp(1j * math.radians(lead_deg))
    gains = [LOOPS["dm"](frequency) * turn for frequency in frequencies]
    if fails:
        with pytest.raises(loop.BenchError, match="positive sense"):
            loop.margin(frequencies, gains, "dm")
    else:
        assert loop.margin(frequencies, gains, "dm").pm_deg == pytest.approx(
            180 + lead_deg + math.degrees(cmath.phase(LOOPS["dm"](loop.margin(frequencies, gains, "dm").f_c_hz))),
            abs=0.2)


def test_lag_of_almost_180_degrees_at_the_first_point_is_unwrapped():
    frequencies = [10 ** (k / 20) for k in range(161)]
    # two poles far below the sweep: T starts near -180 deg, and the phase must not jump to +180
    gains = [two_pole(1e8, 0.01, 0.01)(frequency) for frequency in frequencies]
    found = loop.margin(frequencies, gains, "dm")
    assert 0 < found.pm_deg < 5


@pytest.mark.parametrize("top, fails", [(0.999, False), (1.001, True)])
def test_crossover_must_lie_inside_the_sweep(top, fails):
    frequencies = [10 ** (k / 20) for k in range(161)]
    gains = [top * 1e8 / frequency * (1 - 1e-9j) for frequency in frequencies]
    if fails:
        with pytest.raises(loop.BenchError, match="above the sweep"):
            loop.margin(frequencies, gains, "cm2")
    else:
        assert loop.margin(frequencies, gains, "cm2").f_c_hz == pytest.approx(top * 1e8, rel=0.01)


@pytest.mark.parametrize("peak, fails", [(0.999, True), (1.001, False)])
def test_a_loop_that_never_reaches_one_has_no_crossover(peak, fails):
    frequencies = [10 ** (k / 20) for k in range(161)]
    gains = [peak * two_pole(1, 1e3, 1e9)(frequency) / abs(two_pole(1, 1e3, 1e9)(1)) for frequency in frequencies]
    if fails:
        with pytest.raises(loop.BenchError, match="no crossover"):
            loop.margin(frequencies, gains, "cm1")
    else:
        assert loop.margin(frequencies, gains, "cm1").f_c_hz == pytest.approx(1e3 * math.sqrt(peak ** 2 - 1), rel=0.02)


def shelf(frequency):
    """|T| dips under 1 from 1 kHz to 10 kHz, rises to 3 and falls through 1 again just under 100 kHz."""
    if frequency < 1e3:
        level = 2.0
    elif frequency < 1e4:
        level = 0.5
    elif frequency < 1e5:
        level = 3.0
    else:
        level = 0.2 * 1e5 / frequency
    return level * cmath.exp(-1j * math.radians(90 + frequency / 1e5))


def test_several_crossings_take_the_last_one_going_down():
    frequencies = [10 ** (k / 20) for k in range(161)]
    found = loop.margin(frequencies, [shelf(frequency) for frequency in frequencies], "dm")
    assert [down for _, down, _ in found.crossings] == [True, False, True]
    assert found.f_c_hz == found.crossings[-1][0]
    assert 1e5 > found.f_c_hz > 1e4
    lines = loop.report(log_of({"dm": shelf}))
    assert any("|T| crosses 1 3 times" in line and "last crossing going down" in line for line in lines)


@pytest.mark.parametrize("log, message", [
    (log_of().replace("loop: beta c_f=5e-14 c_pzt=1e-10\n", ""), "0 'loop: beta' lines"),
    (log_of().replace("c_f=5e-14", "c_f=5e-14.2"), "C_F is not a number"),
    (log_of().replace("c_f=5e-14", "c_f=0"), "must both be positive"),
    (log_of().replace("loop: cm2 voltage f=1 ", "loop: cm2 voltage f=nan ", 1), "unreadable line"),
    ("\n".join(line for line in log_of().splitlines() if not line.startswith("loop: cm1 current f=1 ")),
     "printed 161 and 160 points"),
    ("\n".join(line for line in log_of().splitlines()
               if not line.startswith(("loop: cm1 current f=1 ", "loop: cm1 voltage f=1 "))), "160 points, not 161"),
    (log_of().replace("loop: reset current f=10 ib=0 0 ic=1 0", "loop: reset current f=10 ib=nan 0 ic=1 0"), "is nan"),
    (log_of().replace("loop: dm voltage f=10 va=", "loop: dm voltage f=10 va=0.1.2 0 x"), "unreadable line"),
    (re.sub(r"(loop: dm voltage f=10 va=)\S+", r"\g<1>0.1.2", log_of()), "va is not a number"),
    (log_of().replace("loop: dm current f=10 ", "loop: dm current f=11 "), "different frequencies"),
    (log_of().replace("loop: dm current", "loop: dx current"), "unknown run"),
    (log_of().replace("runs=dm cm1 cm2 reset", "runs=dm cm1 cm2"), "announced runs"),
    (log_of().replace("loop: sweep points=161 runs=dm cm1 cm2 reset\n", ""), "no single"),
    (log_of() + "loop: dm gain 3\n", "unreadable line"),
    (log_of(ops=(OP_LOW, OP_HIGH)).replace(OP_HIGH + "\n", ""), "1 'op:' lines, not two"),
    (log_of(ops=(OP_LOW.replace("outp=0.903 outn=0.903", "outp=0.02 outn=0.02"), OP_HIGH)), "not the working state"),
    (log_of().replace(OP_LOW, OP_LOW.replace("inp=0.903", "inp=")), "inp is not a number"),
    (log_of() + "Note: Transient op started\n", "transient fallback"),
    ("Circuit: loop\n", "no 'op:' line"),
])
def test_incomplete_or_garbled_run_fails(log, message):
    with pytest.raises(loop.BenchError, match=message):
        loop.report(log)


def test_voltage_line_without_inputs_fails_the_open_loop_gain():
    text = "\n".join(line.split(" vi=")[0] if line.startswith("loop: dm voltage") else line
                     for line in log_of().splitlines())
    with pytest.raises(loop.BenchError, match="printed no inputs"):
        loop.report(text)


def test_inputs_missing_at_the_reading_frequency_alone_fail():
    text = "\n".join(line.split(" vi=")[0] if line.startswith("loop: dm voltage f=10 ") else line
                     for line in log_of().splitlines())
    with pytest.raises(loop.BenchError, match="printed no inputs"):
        loop.report(text)


@pytest.mark.parametrize("inputs, message", [("0.1.2 0", "vi is not a number"), ("nan 0", "vi is nan"),
                                             ("inf 0", "vi is inf"), ("0 0", "inputs \\(vi\\) read zero")])
def test_garbled_inputs_fail_the_open_loop_gain(inputs, message):
    text = re.sub(r"(loop: dm voltage f=10 .* vi=)\S+ \S+", rf"\g<1>{inputs}", log_of())
    assert text != log_of()
    with pytest.raises(loop.BenchError, match=message):
        loop.report(text)


def test_missing_log_fails_the_command(tmp_path, capsys):
    assert cli.main(["bench", "loop", "--read", str(tmp_path / "run.log")]) == 1
    assert "run log missing" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_of())
    assert cli.main(["bench", "loop", "--read", str(path)]) == 0
    out = capsys.readouterr().out
    assert "pm_dm_deg = " in out and out.count("pm_cm_deg = ") == 2


def leading(gain, lead_deg):
    return lambda frequency: cmath.rect(1, math.radians(lead_deg)) * two_pole(gain, 1, 3e5)(frequency)


def test_reset_loop_with_low_frequency_lead_reads_its_margin_at_the_crossover():
    # 100 deg of lead at 1 Hz, then -90 deg from the 1 Hz pole and about -17.6 deg from the second at 95 kHz
    found = figures(loop.report(log_of({"reset": leading(1e5, 100.0)})))
    crossover = 1e5 / math.sqrt(1 + (1e5 / 3e5) ** 2)
    expected = 180 + 100 - math.degrees(math.atan(crossover)) - math.degrees(math.atan(crossover / 3e5))
    assert found["pm_reset_deg"][0] == pytest.approx(expected, abs=1.0)


def test_same_lead_in_the_differential_loop_is_refused():
    with pytest.raises(common.BenchError, match="positive sense"):
        loop.report(log_of({"dm": leading(1e5, 100.0)}))


def test_open_loop_gain_is_taken_back_to_dc_through_the_dominant_pole():
    # T0 = 500 with its dominant pole where it lags 12 deg at the reading frequency
    pole = loop.READ_HZ / math.tan(math.radians(12.0))
    found = figures(loop.report(log_of({"dm": two_pole(500, pole, 400e3)})))
    assert found["dc_gain_db"][0] == pytest.approx(20 * math.log10(500 / BETA), abs=0.01)
