import copy
import re
import shutil
from pathlib import Path

import pytest

from alpine import kit, spice
from alpine.bench import ac, common, loop, noise, startup
from alpine.size import topology
from alpine.verify import flat

DESIGN = "designs/chargeamp.json"
NETLIST = "netlist/chargeamp.spice"
BENCHES = {"ac": ac, "loop": loop, "noise": noise, "startup": startup}
SAMPLE = Path("tests/fixtures/ac_tt_sample_23")
# the op of signoff's own run of the fixture, from the corner's predicted levels
SIGNOFF_OP = {"outp": 0.00167485, "outn": 0.00167747}
NODESET = re.compile(r"^\.nodeset v\(([^)]+)\)=(\S+)$")
EXPRESSION = re.compile(r"(?m)^\.nodeset v\(([^)]+)\)="
                        r"\{ibias_scale < 0\.95 \? (\S+) : ibias_scale > 1\.05 \? (\S+) : (\S+)\}$")


def seeded(text):
    params = dict(re.findall(r"(?m)^\.param (seed_\w+)=(.+)$", text))
    nodesets = dict(re.findall(r"(?m)^\.nodeset v\(([^)]+)\)=\{(seed_\w+)\}$", text))
    return params, nodesets


def without_seeding(text):
    """The deck with its op with rst low taken straight from the corner's predicted levels, as before."""
    lines = text.splitlines(keepends=True)
    start = lines.index("* SEED FROM RST HIGH\n")
    reset = lines.index("reset\n", start)
    end = lines.index("optran 1 1 1 0 0 0\n", reset)
    return "".join(lines[:start] + lines[end + 1:])


# DECKS
@pytest.mark.parametrize("name", BENCHES)
def test_deck_seeds_the_op_with_rst_low_from_one_with_rst_high(name):
    loaded = common.load(DESIGN)
    text = BENCHES[name].deck(loaded, DESIGN, NETLIST)
    params, nodesets = seeded(text)
    fixed = {entry["node"]: entry for entry in common.released(loaded, getattr(BENCHES[name], "CELL", None))}
    assert set(fixed) < set(nodesets)
    assert len(nodesets) >= 17
    assert sorted(nodesets.values()) == sorted(params)
    assert any(node.endswith(".xfbp.rf") for node in nodesets) and any(node.endswith(".xfbn.rf") for node in nodesets)
    assert ".csparam rst_high = {vdd}" in text.splitlines()

    control = text[text.index("\n.control\n") + 1:].splitlines()
    raised = control.index("alter vrst dc=$&rst_high")
    ops = [index for index, line in enumerate(control) if line == "op"]
    reset = control.index("reset")
    assert control.count("reset") == 1
    altered = []
    for node, param in nodesets.items():
        if node in fixed:
            # the reset cell's nodes take their released levels rather than those of the op with rst high
            assert params[param] == fixed[node]["value"]
            released = fixed[node]["released"]
            index = control.index(f"alterparam {param} = {'$&rst_high' if released == '{vdd}' else released}")
        else:
            index = control.index(f"alterparam {param} = $&level")
            assert control[index - 1] == f"let level = v({node})"
        altered.append(index)
    assert raised < ops[0] < min(altered) and max(altered) < reset < ops[1]
    for options in (control[:raised], control[reset:ops[1]]):
        assert "option gmin=1e-15" in options and "optran 1 1 1 0 0 0" in options
    # reset reloads the deck, so no other alter may come before it
    assert [line for line in control[:reset] if line.startswith("alter ")] == ["alter vrst dc=$&rst_high"]
    # the op printed for the post step is the one with rst low
    printed = [index for index, line in enumerate(control) if line.startswith('echo "op: ')]
    assert ops[1] < printed[0]


@pytest.mark.parametrize("name", ["ac", "loop", "noise"])
def test_committed_deck_matches_its_generator(name):
    text = BENCHES[name].deck(common.load(DESIGN), DESIGN, NETLIST, "../netlist/chargeamp.spice")
    assert Path(f"benches/{name}.sp").read_text() == text


def test_two_nodes_with_one_parameter_name_fail():
    nets = {"out": ["xdut.a_b", "xdut.a.b"]}
    design = {"predictions": {"levels": {corner: {"out": 0.9} for corner in ("ss", "tt", "ff")}}}
    with pytest.raises(common.BenchError, match="share a parameter name"):
        common.seeds(design, nets)


def test_seeds_without_predicted_levels_fail():
    design = {"predictions": {"levels": {corner: {"out": 0.9} for corner in ("tt", "ff")}}}
    with pytest.raises(common.BenchError, match="predicted levels lack"):
        common.seeds(design, {"out": ["outp"]})


def test_reset_takes_the_seeds_keeps_csparam_and_drops_the_alter(tmp_path):
    seeding = common.TEMPLATES.get_template("seeds.j2").module
    seeds = [{"node": "half", "name": "seed_half", "value": "0.1"}]
    text = "\n".join(["seeding through reset", "vrst rst 0 0", "rtop rst half 1k", "rbottom half 0 1k",
                      str(seeding.cards(seeds)), ".csparam seen = {seed_half}", ".control",
                      str(seeding.options("1e-12")), str(seeding.from_rst_high(seeds, "1e-12")),
                      "op", "let low = v(rst)", 'echo "low: rst=$&low seen=$&seen"',
                      "alter vrst dc=$&rst_high", "op", "let high = v(rst)", 'echo "high: rst=$&high"',
                      "quit", ".endc", ".param vdd=1.5", ".end", ""])
    _, log = spice.run(text, tmp_path, "seeds")
    low = re.search(r"^low: rst=(\S+) seen=(\S+)$", log, re.M)
    high = re.search(r"^high: rst=(\S+)$", log, re.M)
    assert low and high
    assert float(low.group(1)) == 0
    assert float(low.group(2)) == pytest.approx(0.75)
    assert float(high.group(1)) == pytest.approx(1.5)


# CORNER CROSSING
@pytest.fixture(scope="module")
def cold_ss(tmp_path_factory):
    """The ac bench at ss, -40 C and 1.71 V with the ss bias, once seeded and once from the predicted levels."""
    text = ac.deck(common.load(DESIGN), DESIGN, NETLIST, str(Path(NETLIST).resolve()))
    folder = tmp_path_factory.mktemp("cold_ss")
    return {variant: common.simulate(deck, "ss", -40, 1.71, folder / variant, 0.9, name="ac")
            for variant, deck in (("seeded", text), ("predicted", without_seeding(text)))}


def test_predicted_levels_alone_land_at_vss_at_ss_cold(cold_ss):
    with pytest.raises(common.BenchError, match="not the working state"):
        ac.report(cold_ss["predicted"])


def test_seeded_op_is_the_working_state_at_ss_cold(cold_ss):
    op = common.working_op(cold_ss["seeded"])[0]
    assert abs((op["outp"] + op["outn"]) / 2 - op["vcm"]) < 0.025
    assert "gain_db" in "\n".join(ac.report(cold_ss["seeded"]))


# SAMPLE 23 OF SIGNOFF'S RUN
def flat_core(design):
    """The design with the core's devices in the core itself, as the fixture's netlist holds them."""
    flat = copy.deepcopy(design)
    bias = flat["cells"]["chargeamp_bias"]["devices"]
    core = flat["cells"]["chargeamp_core"]
    devices = {name: entry for name, entry in topology.core_devices(design).items() if name not in bias}
    flat["cells"]["chargeamp_core"] = {"ports": core["ports"], "devices": devices,
                                       "instances": {"XBIAS": core["instances"]["XBIAS"]}}
    return flat


def test_flat_core_names_the_fixture_nodes():
    nets = common.top_nets(flat_core(common.load(DESIGN)))
    assert nets["tail"] == ["xdut.xcore.tail"] and nets["out"][-2:] == ["xdut.xcore.rfp", "xdut.xcore.rfn"]


def fixture_nodes():
    """Every bench node of the fixture's netlist: the amplifier's ports and the nets under xdut."""
    ports, devices = flat.flatten((SAMPLE / "cells.spice").read_text(), "chargeamp")
    return {net if net in ports else f"xdut.{net}" for device in devices for net in device.nets}


def without_nodes(lines, kept):
    """Deck lines without the nodeset of any node outside kept, nor its seed parameter and the lines that
    read it back or set it after the op with rst high."""
    dropped, names = set(), set()
    for line in lines:
        if match := NODESET.match(line):
            node, value = match.groups()
            if node not in kept:
                dropped.add(node)
                names.update(re.findall(r"^\{(seed_\w+)\}$", value))
    kept_lines = []
    for line in lines:
        if (match := NODESET.match(line)) and match.group(1) in dropped:
            continue
        if line.startswith(".param ") and line[len(".param "):].split("=")[0] in names:
            continue
        if any(line == f"let level = v({node})" for node in dropped):
            continue
        if line.startswith("alterparam ") and line.split()[1] in names:
            continue
        kept_lines.append(line)
    return kept_lines


def sample_deck():
    """signoff's run deck of tt sample 23 with the body that alpine bench ac writes today, for the design of
    the fixture, whose predicted levels are read back from the nodesets of signoff's deck. The fixture's
    netlist has the core flat, as it was before the core was split into cells."""
    text = (SAMPLE / "run.sp").read_text()
    lines = text.splitlines()
    include, end = lines.index(".include cells.spice"), lines.index(".endc")
    found = {node: values for node, *values in EXPRESSION.findall(text)}
    design = flat_core(common.load(DESIGN))
    levels = {corner: dict(design["predictions"]["levels"][corner]) for corner in ("ss", "ff", "tt")}
    seeded_levels = set()
    for key, nodes in common.top_nets(design).items():
        present = [node for node in nodes if node in found]
        if not present:
            continue
        seeded_levels.update(nodes)
        for corner, value in zip(("ss", "ff", "tt"), found[present[0]]):
            levels[corner][key] = float(value)
    design["predictions"]["levels"] = levels
    assert set(found) <= seeded_levels <= fixture_nodes()

    # Today's bench also seeds the CMFB tails and sense diodes, which signoff's deck did not, and the reset
    # cell's nodes of today's design, of which the fixture's netlist holds only su. The deck keeps the levels
    # of signoff's deck and the reset cell's nodes that the netlist holds. Today's predicted levels stand in
    # for the others until their lines are dropped, because the fixture gives none.
    reset_nodes = {node["node"] for node in common.released(design)} & fixture_nodes()
    body = ac.deck(design, str(SAMPLE / "run.sp"), str(SAMPLE / "cells.spice"), "cells.spice").splitlines()[1:]
    body = [line for line in body if not line.startswith(".include ") and line != ".end"]
    body = without_nodes(body, seeded_levels | reset_nodes)
    header = [line.replace("$PDK_ROOT/sky130A", str(kit.kit_dir())) for line in lines[:include + 1]]
    return "\n".join(header + body + lines[end + 1:]) + "\n"


@pytest.fixture(scope="module")
def sample_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sample_23")
    shutil.copy(SAMPLE / "cells.spice", folder)
    _, log = spice.run(sample_deck(), folder, "run")
    return log


def test_sample_23_lands_where_signoff_found_it_and_is_refused(sample_run):
    op = common.OP_LINE.search(sample_run)
    assert op
    assert float(op.group(2)) == pytest.approx(SIGNOFF_OP["outp"], abs=1e-6)
    assert float(op.group(3)) == pytest.approx(SIGNOFF_OP["outn"], abs=1e-6)
    with pytest.raises(common.BenchError, match="not the working state"):
        ac.report(sample_run)


@pytest.mark.xfail(strict=True, reason="signoff's draw of sample 23 (ngbehavior=hsa) has no working state with rst "
                   "low: with rst high the outputs sit 92 mV under vcm, and with the sample's mismatch scaled from 0 "
                   "the working state's output common mode falls to 0.794 V at 0.9 of it and the state is gone at 0.95")
def test_sample_23_seeded_op_is_the_working_state(sample_run):
    op = common.working_op(sample_run)[0]
    assert abs((op["outp"] + op["outn"]) / 2 - op["vcm"]) < 0.1


# SAMPLE 9 OF SIGNOFF'S DRAW OF SEED 1225 AT FF
# signoff numbers the samples of --seed 1225 from 12250001; at ff the ninth of the draw on the split schematic of
# commit ae75f99 had no working op in the ac and loop benches (outputs' common mode 944 mV from vcm)
FF_SAMPLE_SEED = 12250009
FF_MODELS = {"parameters_fet_tt": "parameters_fet_ff", "parameters_res_nom": "parameters_res_low",
             "parameters_cap_nom": "parameters_cap_low", "corners/tt": "corners/ff",
             "res_typical__cap_typical": "res_low__cap_low"}


def ff_sample_deck(netlist):
    """The ac bench of today's design under the model lines that signoff writes for ff sample 12250009."""
    lines = (SAMPLE / "run.sp").read_text().splitlines()
    header = []
    for line in lines[1:lines.index(".option seed=23 ")]:
        for typical, fast in FF_MODELS.items():
            line = line.replace(typical, fast)
        header.append(line.replace("$PDK_ROOT/sky130A", str(kit.kit_dir())))
    assert sum("_ff" in line or "/ff" in line or "_low" in line for line in header) == 7
    body = ac.deck(common.load(DESIGN), DESIGN, NETLIST, str(Path(netlist).resolve())).splitlines()
    corner = [f".option seed={FF_SAMPLE_SEED}", ".temp -40", ".param vdd=1.89", ".param ibias_scale=1.1"]
    end = body.index(".end")
    return "\n".join(["ff sample 12250009 of the ac bench"] + header + body[1:end] + corner + body[end:]) + "\n"


def test_ff_sample_deck_takes_signoffs_model_lines():
    text = ff_sample_deck(NETLIST)
    assert "continuous/parameters_fet_ff.spice" in text and "rescap/res_low__cap_low__lin.spice" in text
    assert text.index(".param vdd=1.8 ibias_scale=1") < text.index(".param vdd=1.89")


@pytest.fixture(scope="module")
def ff_sample_run(tmp_path_factory):
    _, log = spice.run(ff_sample_deck(NETLIST), tmp_path_factory.mktemp("ff_sample_12250009"), "ac")
    return log


def test_ff_sample_12250009_finds_the_working_state(ff_sample_run):
    assert any(line.startswith("gain_db = ") for line in ac.report(ff_sample_run))
    op = common.working_op(ff_sample_run)[0]
    assert abs((op["outp"] + op["outn"]) / 2 - op["vcm"]) < common.WORKING_MV / 1e3
