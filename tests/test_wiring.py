import pytest

from alpine.model import wiring
from alpine.size import chargeamp as sizer

NETS = sizer.design_nets()


def write(tmp_path, body):
    path = tmp_path / "wiring.toml"
    path.write_text(body)
    return path


def full(**changes):
    values = {net: 10.0 for net in wiring.NETS}
    values.update(changes)
    return "[nets]\n" + "".join(f"{net} = {value}\n" for net, value in values.items())


def test_the_committed_allowance_loads_in_farads():
    found = wiring.load(wiring.PATH, NETS)
    assert set(wiring.NETS) <= set(found)
    assert found["outp"] == pytest.approx(65e-15, rel=1e-9, abs=0)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.load(tmp_path / "none.toml", NETS)


@pytest.mark.parametrize("body, message", [
    ("[nets\nfp = 1\n", "cannot be read"),
    ("fp = 1\n", "no \\[nets\\] table"),
    (full(fp='"ten"'), "not a number"),
    (full(fp="nan"), "not a number"),
    (full(fp=-0.1), "outside"),
    (full(fp=1000.1), "outside"),
    (full() + "[other]\nx = 1\n", "unknown table other"),
])
def test_a_garbled_file_fails(tmp_path, body, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.load(write(tmp_path, body), NETS)


def test_a_net_the_design_lacks_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="the design has no net nokit_net"):
        wiring.load(write(tmp_path, full(nokit_net=5.0)), NETS)


def test_a_net_the_model_needs_and_the_file_lacks_fails(tmp_path):
    body = "\n".join(line for line in full().splitlines() if not line.startswith("cm2g"))
    with pytest.raises(wiring.WiringError, match="no allowance for cm2g"):
        wiring.load(write(tmp_path, body), NETS)


def test_every_net_of_the_file_is_a_net_of_the_design():
    assert set(wiring.NETS) <= NETS


@pytest.mark.parametrize("order", [("outp", "outn"), ("outn", "outp")])
def test_the_model_takes_the_larger_of_two_sides(order):
    from alpine.model import chargeamp as model
    sizes = model.Sizes(devices={}, cm_f=0.0, wiring={"outp": 30e-15, "outn": 65e-15})
    assert sizes.wire(*order) == pytest.approx(65e-15, rel=1e-9, abs=0)


def test_the_model_refuses_a_net_without_allowance():
    from alpine.model import chargeamp as model
    sizes = model.Sizes(devices={}, cm_f=0.0, wiring={"outp": 30e-15})
    with pytest.raises(model.ModelError, match="no wiring allowance for net outn"):
        sizes.wire("outp", "outn")
