import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from alpine import kit, spice
from alpine.gmid import grid, mismatch

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "designs" / "mismatch.toml"
# a factor sqrt(2) either way moves a sigma by +41 % or -29 %; every tolerance below stays under this
SQRT2_MISS = 1 - 1 / math.sqrt(2)


def committed():
    if not COMMITTED.is_file():
        raise AssertionError(f"the committed fit {COMMITTED} is missing")
    return tomllib.loads(COMMITTED.read_text())


# FIT ON SYNTHETIC SAMPLES

AREAS = np.array([1.0, 2.0, 4.0, 8.0])


def test_fit_of_exact_sigmas_returns_the_coefficient():
    result = mismatch.fit(AREAS, 5e-3 / np.sqrt(AREAS))
    assert result["a"] == pytest.approx(5e-3, rel=1e-12)
    assert np.allclose(result["residuals"], 0, atol=1e-12)


def test_fit_recovers_a_known_coefficient_from_samples():
    # 250 pairs an area: each sample sigma has a relative standard error of 1/sqrt(500) = 4.5 %,
    # the mean over four areas 2.2 %; three of those, 6.7 %, well under the 29 % of a factor sqrt(2)
    pairs, known = 250, 7e-3
    tolerance = 3 / math.sqrt(2 * pairs * len(AREAS))
    assert tolerance < SQRT2_MISS
    rng = np.random.default_rng(20240)
    sigmas = [mismatch.sample_sigma(rng.normal(0, known / math.sqrt(area), pairs), pairs) for area in AREAS]
    result = mismatch.fit(AREAS, sigmas)
    assert result["a"] == pytest.approx(known, rel=tolerance)
    assert abs(result["residuals"][result["worst"]]) < 4 / math.sqrt(2 * pairs)


def test_fit_needs_four_areas():
    with pytest.raises(mismatch.MismatchError, match="the fit needs 4"):
        mismatch.fit(AREAS[:3], 5e-3 / np.sqrt(AREAS[:3]))
    # four entries but one area twice is still three areas
    repeated = np.array([1.0, 2.0, 4.0, 4.0])
    with pytest.raises(mismatch.MismatchError, match="the fit needs 4"):
        mismatch.fit(repeated, 5e-3 / np.sqrt(repeated))


def test_build_refuses_three_lengths_before_running(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="the fit needs 4"):
        mismatch.build(tmp_path / "fit.toml", tmp_path / "work", 1, lengths=(0.5, 1.0, 2.0))
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("bad", [np.nan, np.inf, -1e-3])
def test_fit_refuses_a_sigma_that_is_not_finite_and_positive(bad):
    sigmas = 5e-3 / np.sqrt(AREAS)
    sigmas[2] = bad
    with pytest.raises(mismatch.MismatchError):
        mismatch.fit(AREAS, sigmas)


def test_fit_refuses_all_zero_sigmas():
    with pytest.raises(mismatch.MismatchError, match="no mismatch"):
        mismatch.fit(AREAS, np.zeros(4))


def test_a_count_one_short_fails():
    pairs = 250
    values = np.random.default_rng(1).normal(0, 1e-3, pairs)
    assert mismatch.sample_sigma(values, pairs) > 0
    with pytest.raises(mismatch.MismatchError, match="249 pairs"):
        mismatch.sample_sigma(values[:-1], pairs)
    with pytest.raises(mismatch.MismatchError, match="251 pairs"):
        mismatch.sample_sigma(np.append(values, 0.0), pairs)


def test_the_worst_residual_in_both_orders():
    assert mismatch.worst([0.1, -0.3]) == 1
    assert mismatch.worst([-0.3, 0.1]) == 0
    assert mismatch.worst([0.3, -0.1]) == 0
    assert mismatch.worst([-0.1, 0.3]) == 1
    # through the fit: the area that sits off the line is the worst, wherever it stands
    for off in (0, 3):
        sigmas = 5e-3 / np.sqrt(AREAS)
        sigmas[off] *= 1.3
        assert mismatch.fit(AREAS, sigmas)["worst"] == off
        assert mismatch.fit(AREAS[::-1], sigmas[::-1])["worst"] == 3 - off


@pytest.mark.parametrize("residuals", [[], [0.1, np.nan], [np.inf, 0.1]])
def test_the_worst_of_nothing_finite_fails(residuals):
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst(residuals)


# READING AND MEASURING

def synthetic(lengths=(0.5, 1.0, 2.0, 4.0), pairs=5, seed=3):
    rng = np.random.default_rng(seed)
    shape = (len(lengths), pairs, 2)
    vt = 0.5 + rng.normal(0, 5e-3, shape)
    beta = {"vth": vt + 1e-3, "id": 1e-4 * (1 + rng.normal(0, 1e-2, shape)), "gm": np.full(shape, 2e-4)}
    return {"vt": {"vth": vt, "id": np.full(shape, 1e-5), "gm": np.full(shape, 1e-4)}, "beta": beta}


def test_measure_takes_the_threshold_out_of_the_current():
    data = synthetic()
    samples = mismatch.measure(data)
    current = data["beta"]["id"]
    gm_id = (data["beta"]["gm"] / current).mean(axis=2)
    assert np.all(np.abs(gm_id - 2.0) < 0.1)
    dvt = data["beta"]["vth"][..., 0] - data["beta"]["vth"][..., 1]
    expected = np.log(current[..., 0] / current[..., 1]) + gm_id * dvt
    assert np.allclose(samples["dbeta"], expected)
    assert np.allclose(samples["dvt"], data["vt"]["vth"][..., 0] - data["vt"]["vth"][..., 1])


@pytest.mark.parametrize("bias,name", [("vt", "vth"), ("beta", "id"), ("beta", "gm")])
def test_measure_refuses_a_value_that_is_not_finite(bias, name):
    data = synthetic()
    data[bias][name][1, 2, 0] = np.nan
    with pytest.raises(mismatch.MismatchError, match="not finite"):
        mismatch.measure(data)


def test_measure_refuses_a_device_without_current():
    data = synthetic()
    data["beta"]["id"][0, 0, 1] = 0.0
    with pytest.raises(mismatch.MismatchError, match="no current"):
        mismatch.measure(data)


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        mismatch.read_raw(tmp_path / "absent.raw", (1.0,), 10)


def test_a_garbled_output_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: not a raw file\nthis line means nothing\n\x00\x01\x02")
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        mismatch.read_raw(garbled, (1.0,), 10)


def test_the_deck_holds_every_instance_and_the_seed():
    device = grid.DEVICES["pfet_01v8"]
    text = mismatch.deck(device, (0.5, 1.0), 7, 4242, "p.raw")
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 2 * 2 * 7
    assert sum("l=0.5 " in line for line in instances) == 14
    assert ".options seed=4242" in text.splitlines()
    assert "vg g 0 -0.9" in text and "alter vg dc = -1.8" in text
    assert " m=" not in text


def test_the_toml_is_deterministic_and_rounded():
    lengths = (0.5, 1.0, 2.0, 4.0)
    samples = mismatch.measure(synthetic(lengths, pairs=9))
    device = dict(mismatch.device_fit(samples, lengths, 2.0, 9), seed=5)
    result = {"devices": {"nfet_01v8": device},
              "meta": {"runs": 1, "instances": 72, "pairs": 9, "lengths": lengths, "width": 2.0,
                       "model_hash": "0" * 64, "ngspice": "ngspice-45"}}
    text = mismatch.render(result)
    assert text == mismatch.render(result)
    assert text.splitlines()[0] == mismatch.HEADER
    data = tomllib.loads(text)
    a_vt = data["nfet_01v8"]["a_vt_mv_um"]
    assert a_vt == float(f"{device['a_vt'] * 1e3:.4g}")
    assert len(data["nfet_01v8"]["area"]) == 4
    assert mismatch.significant(123456.0) == "123500.0"
    assert mismatch.significant(-1.234567e-5) == "-1.235e-05"
    with pytest.raises(mismatch.MismatchError):
        mismatch.significant(float("nan"))


# AGAINST NGSPICE

# fresh Monte Carlo at an area the fit did not use: W = 2 um, L = 1.5 um (3 um^2), other seeds
FRESH_LENGTH = 1.5
FRESH_PAIRS = 200
FRESH_SEEDS = {"nfet_01v8": 2101, "pfet_01v8": 2102}


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    work = tmp_path_factory.mktemp("mismatch")
    samples, counts = mismatch.monte_carlo(list(FRESH_SEEDS), (FRESH_LENGTH,), FRESH_PAIRS, FRESH_SEEDS,
                                           work, 2, report=lambda *args: None)
    assert counts == {"runs": 2, "instances": 2 * 2 * FRESH_PAIRS, "pairs": 2 * FRESH_PAIRS}
    return samples, work


@pytest.mark.parametrize("device", list(FRESH_SEEDS))
def test_the_fit_predicts_an_area_it_did_not_use(fresh, device):
    fit = committed()
    samples, _ = fresh
    sigma = mismatch.sample_sigma(samples[device]["dvt"][0], FRESH_PAIRS)
    area = grid.DEVICES[device].finger_width_um * FRESH_LENGTH
    predicted = fit[device]["a_vt_mv_um"] * 1e-3 / math.sqrt(area)
    # standard errors: 1/sqrt(2 * 200) = 5.0 % for the fresh sigma, 1/sqrt(2 * 250 * 4) = 2.2 % for
    # the fit; three of their sum in quadrature is 16.4 %, under the 29 % of a factor sqrt(2)
    pairs, areas = fit["pairs_per_area"], len(fit["lengths_um"])
    tolerance = 3 * math.sqrt(1 / (2 * FRESH_PAIRS) + 1 / (2 * pairs * areas))
    assert tolerance < SQRT2_MISS
    assert sigma == pytest.approx(predicted, rel=tolerance), (
        f"{device}: sample sigma {sigma * 1e3:.3f} mV at {FRESH_PAIRS} pairs, fit {predicted * 1e3:.3f} mV")


@pytest.mark.parametrize("device", list(FRESH_SEEDS))
def test_each_instance_draws_its_own_mismatch(fresh, device):
    samples, _ = fresh
    vt = samples[device]["vt"][0]
    # two devices of a pair: correlation within 3/sqrt(200) = 0.21 of zero, and no two alike
    assert abs(np.corrcoef(vt[:, 0], vt[:, 1])[0, 1]) < 3 / math.sqrt(FRESH_PAIRS)
    assert len(np.unique(vt)) == vt.size


def test_the_seed_reproduces_and_another_differs(tmp_path):
    name, lengths, pairs = "nfet_01v8", (1.0,), 10
    runs = {}
    for tag, seed in (("first", 77), ("again", 77), ("other", 78)):
        samples, _ = mismatch.monte_carlo([name], lengths, pairs, {name: seed}, tmp_path / tag, 1,
                                          report=lambda *args: None)
        runs[tag] = samples[name]["vt"]
    assert np.array_equal(runs["first"], runs["again"])
    assert not np.any(runs["first"] == runs["other"])


def test_a_count_one_short_in_the_output_fails(fresh):
    _, work = fresh
    raw = work / "nfet_01v8" / "nfet_01v8.raw"
    assert mismatch.read_raw(raw, (FRESH_LENGTH,), FRESH_PAIRS)["vt"]["vth"].shape == (1, FRESH_PAIRS, 2)
    with pytest.raises(mismatch.MismatchError, match="device vectors"):
        mismatch.read_raw(raw, (FRESH_LENGTH,), FRESH_PAIRS + 1)
    with pytest.raises(mismatch.MismatchError, match="unexpected vector"):
        mismatch.read_raw(raw, (FRESH_LENGTH,), FRESH_PAIRS - 1)


def test_a_truncated_output_fails(fresh, tmp_path):
    _, work = fresh
    data = (work / "pfet_01v8" / "pfet_01v8.raw").read_bytes()
    for cut in (len(data) - 8, len(data) // 2):
        truncated = tmp_path / f"cut{cut}.raw"
        truncated.write_bytes(data[:cut])
        with pytest.raises(spice.SpiceError):
            mismatch.read_raw(truncated, (FRESH_LENGTH,), FRESH_PAIRS)


# HAND CALCULATION FROM THE KIT

def library_section(section):
    text = kit.model_lib(grid.KIT).read_text(errors="replace").splitlines()
    start = text.index(f".lib {section}")
    return text[start + 1:text.index(f".endl {section}", start)]


def kit_constants():
    """Numeric .param values of the mismatch corner: its own switches and the matching constants."""
    values = {}
    for line in library_section(mismatch.CORNER):
        match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    for path in kit.model_files(mismatch.CORNER, grid.KIT):
        text = path.read_text(errors="replace")
        for match in re.finditer(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s", text, re.M):
            values[match.group(1).lower()] = float(match.group(2))
    return values


def kit_subcircuit(model):
    pattern = re.compile(rf"^\.subckt\s+{model}\s.*?(?=^\.model|^\.ends)", re.M | re.S | re.I)
    for path in kit.model_files(mismatch.CORNER, grid.KIT):
        match = pattern.search(path.read_text(errors="replace"))
        if match:
            lines = [line for line in match.group(0).splitlines() if not line.lstrip().startswith("*")]
            return re.sub(r"\n\s*\+", " ", "\n".join(lines)).lower()
    raise AssertionError(f"no subcircuit {model} in the files of section {mismatch.CORNER}")


def kit_sigma_vt(model, width, length):
    """One device's threshold sigma (V) as the kit writes it: delvto at a draw of 1 less at 0."""
    text = kit_subcircuit(model)
    assert text.count("agauss") == 1, f"{model}: the hand calculation knows one random term only"
    expressions = dict(re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", text))
    constants = kit_constants()

    def delvto(draw):
        class Scope(dict):
            def __missing__(self, name):
                if name in expressions:
                    self[name] = eval(expressions[name], functions, self)
                elif name in constants:
                    self[name] = constants[name]
                elif name.startswith("sw_"):
                    # corner and process shifts: they enter without the draw and cancel below
                    self[name] = 0.0
                else:
                    raise KeyError(f"{model}: the hand calculation does not know {name}")
                return self[name]

        functions = {"__builtins__": {}, "sqrt": math.sqrt, "agauss": lambda *args: draw}
        return eval(expressions["delvto"], functions, Scope(l=length, w=width, mult=1.0))

    return delvto(1.0) - delvto(0.0)


@pytest.mark.parametrize("device", list(grid.DEVICES))
def test_the_fit_against_the_kit_slope(device):
    fit = committed()
    model = grid.DEVICES[device].model
    slope = kit_constants()[f"sw_mm_vth0_{model}"]
    width = fit["finger_width_um"]
    lengths = fit["lengths_um"]
    # the kit draws delvto = slope * g(W, L) * N(0, 1) / sqrt(W L) an instance; g is 1 but for
    # nfet_01v8, where it lies between 1.10 and 1.29 over the areas fitted. No other term is drawn
    # (the toxe line of the kit is a comment), so sigma(dVT) = sqrt(2) slope g / sqrt(W L).
    factors = [kit_sigma_vt(model, width, length) * math.sqrt(width * length) / slope for length in lengths]
    expected = math.sqrt(2) * slope * float(np.mean(factors)) * 1e3
    # the fit's standard error is 1/sqrt(2 * 250 * 4) = 2.2 %; three of them, 6.7 %, catch a
    # factor sqrt(2) or 2 on the coefficient
    tolerance = 3 / math.sqrt(2 * fit["pairs_per_area"] * len(lengths))
    assert tolerance < SQRT2_MISS
    assert fit[device]["a_vt_mv_um"] == pytest.approx(expected, rel=tolerance), (
        f"{device}: fit {fit[device]['a_vt_mv_um']} mV um, kit sqrt(2) x {slope * 1e3:.4g} mV um "
        f"x {np.mean(factors):.4f} = {expected:.4g} mV um")


REFERENCE_MISS = ("the kit's reference mismatch file gives pfet_01v8_lvt a vth0 slope of 1.389e-2 "
                  "(its slope2 is 1.089e-2); the library that the Monte Carlo loads uses 1.089e-2")


@pytest.mark.parametrize("device", [
    "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt",
    pytest.param("pfet_01v8_lvt", marks=pytest.mark.xfail(strict=True, reason=REFERENCE_MISS)),
])
def test_the_reference_slope_is_the_one_simulated(device):
    model = grid.DEVICES[device].model
    reference = (kit.kit_dir(grid.KIT) / "libs.ref" / "sky130_fd_pr" / "spice"
                 / f"{model}__mismatch.corner.spice")
    match = re.search(rf"^\.param\s+{model}__vth0_slope\s*=\s*([-+0-9.eE]+)", reference.read_text(), re.M)
    assert match, f"no vth0_slope in {reference}"
    assert float(match.group(1)) == kit_constants()[f"sw_mm_vth0_{model}"]
