import json
import math
import tomllib

import pytest

from alpine import cli
from alpine.size import guards

SEED = 7
FIRST = SEED * 10_000 + 1  # signoff's name of the draw's first sample
ROWS = {"gain": ("dB", 66.0, 0.1), "f_high": ("Hz", 250e3, 10e3), "pm_dm": ("deg", 58.0, 1.0),
        "pm_cmfb": ("deg", 85.0, 2.0), "idd": ("uA", 51.0, 1.0), "psrr": ("dB", 72.0, 1.0)}
PREDICTED = {"gain_db": 66.03, "f_high_hz": 269770.0, "pm_dm_deg": 63.013, "pm_cm1_deg": 82.59,
             "pm_cm2_deg": 84.237, "idd_ua": 52.713, "psrr_db": 66.601, "pm_dm_sigma_deg": 2.5,
             "idd_sigma_ua": 2.0}
PM_DM = {"name": "pm_dm", "min": 50, "unit": "deg", "corners": ["tt", "ss", "ff"]}
IDD = {"name": "idd", "max": 80, "unit": "uA", "corners": ["tt", "ss", "ff"]}
SPREAD = math.sqrt(100 / 99)  # sample sigma (n - 1) of 50 values at m + 1 and 50 at m - 1
# upper 95 % bound of a sigma from 100 values, sqrt(99 / 77.046), chi-square with 99 degrees at 0.05
BOUND = math.sqrt(99 / 77.046332)


def split(mean, step, count=100):
    """Half the samples a step above the mean, half a step below."""
    return [mean + step if index % 2 else mean - step for index in range(count)]


def lines_of(name, corner, values, first=FIRST, unit=None):
    unit = unit or ROWS[name][0]
    return [f"{name},{corner} sample {first + index},{value!r},{unit},schematic" for index, value in enumerate(values)]


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def full_draw(count=100, first=FIRST):
    lines = []
    for name, (unit, mean, step) in ROWS.items():
        for corner in ("tt", "ss", "ff"):
            lines += lines_of(name, corner, split(mean, step, count), first)
            if name == "pm_cmfb":
                lines += lines_of(name, corner, split(mean + 6, step, count), first)
    lines.append("pm_reset,tt,67.38,deg,schematic")
    return lines


def design(tmp_path, schematic=None):
    predictions = {"corners": {corner: dict(PREDICTED) for corner in ("tt", "ss", "ff")}}
    if schematic is not None:
        predictions["schematic"] = schematic
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"predictions": predictions}))
    return path


def band_of(row, runs, plain, wired=None, samples=100):
    found = {}
    for corner, values in runs.items():
        found[(row["name"], corner)] = {FIRST + index: [value] for index, value in enumerate(values)}
    return guards.row_bands(row["name"], row, found, plain, wired or plain, samples)


# HAND CALCULATIONS
def test_lower_limit_band_against_a_hand_calculation():
    plain = {corner: {"pm_dm_deg": 63.013, "pm_dm_sigma_deg": 2.5} for corner in ("tt", "ss", "ff")}
    result = band_of(PM_DM, {corner: split(58.0, 1.0) for corner in ("tt", "ss", "ff")}, plain)
    tt = result["corners"]["tt"]
    assert tt["mean"] == pytest.approx(58.0, abs=1e-12)
    assert tt["sigma"] == pytest.approx(1.00503782, abs=1e-8)
    assert tt["edge"] == pytest.approx(58.0 - 3.5 * 1.00503782 * BOUND, abs=1e-7)  
    assert tt["bias"] == pytest.approx(5.013, abs=1e-9)
    assert tt["band"] == pytest.approx(5.013 + 3.5 * 1.00503782 * BOUND, abs=1e-7)  
    assert result["band"] == pytest.approx(9.0004207, abs=1e-6)


def test_upper_limit_band_against_a_hand_calculation():
    plain = {corner: {"idd_ua": 52.713, "idd_sigma_ua": 2.0} for corner in ("tt", "ss", "ff")}
    result = band_of(IDD, {corner: split(51.0, 1.0) for corner in ("tt", "ss", "ff")}, plain)
    tt = result["corners"]["tt"]
    assert tt["edge"] == pytest.approx(51.0 + 3.5 * 1.00503782 * BOUND, abs=1e-7)
    assert tt["bias"] == pytest.approx(-1.713, abs=1e-9)
    assert tt["band"] == pytest.approx(-1.713 + 3.5 * 1.00503782 * BOUND, abs=1e-7)  
    assert result["band"] == pytest.approx(2.2744207, abs=1e-6)


def test_sigma_is_the_sample_deviation_with_n_less_one():
    plain = {corner: {"pm_dm_deg": 58.0, "pm_dm_sigma_deg": 2.5} for corner in ("tt", "ss", "ff")}
    result = band_of(PM_DM, {corner: split(58.0, 1.0) for corner in ("tt", "ss", "ff")}, plain)
    assert result["corners"]["ss"]["sigma"] == pytest.approx(SPREAD, abs=1e-12)
    assert result["corners"]["ss"]["sigma"] != pytest.approx(1.0, abs=1e-4)


def test_a_band_is_never_below_zero():
    plain = {corner: {"idd_ua": 60.0, "idd_sigma_ua": 2.0} for corner in ("tt", "ss", "ff")}
    result = band_of(IDD, {corner: split(51.0, 1.0) for corner in ("tt", "ss", "ff")}, plain)
    assert result["corners"]["tt"]["band"] < 0
    assert result["band"] == 0.0


# GREATEST OVER CORNERS
@pytest.mark.parametrize("wide, narrow", [("ss", "ff"), ("ff", "ss")])
def test_the_greatest_band_over_corners_is_taken(wide, narrow):
    plain = {corner: {"pm_dm_deg": 63.0, "pm_dm_sigma_deg": 2.5} for corner in ("tt", "ss", "ff")}
    runs = {"tt": split(58.0, 1.0), wide: split(57.0, 2.0), narrow: split(58.0, 1.5)}
    result = band_of(PM_DM, runs, plain)
    assert result["set_by"] == wide
    assert result["band"] == pytest.approx(6.0 + 3.5 * 2 * SPREAD * BOUND, abs=1e-6)


@pytest.mark.parametrize("high, low", [("tt", "ff"), ("ff", "tt")])
def test_each_side_of_a_window_takes_its_own_corner(high, low):
    gain = {"name": "gain", "min": 64.5, "max": 67.5, "unit": "dB", "corners": ["tt", "ss", "ff"]}
    plain = {corner: {"gain_db": 66.0} for corner in ("tt", "ss", "ff")}
    runs = {high: split(66.2, 0.1), low: split(65.8, 0.1), "ss": split(66.0, 0.1)}
    result = band_of(gain, runs, plain)
    assert (result["set_by_low"], result["set_by_high"]) == (low, high)
    assert result["band_low"] == pytest.approx(0.2 + 3.5 * 0.1 * SPREAD * BOUND, abs=1e-6)
    assert result["band_high"] == pytest.approx(0.2 + 3.5 * 0.1 * SPREAD * BOUND, abs=1e-6)


# SHIFT FROM SCHEMATIC TO LAYOUT
@pytest.mark.parametrize("row, figure, wired, shift", [
    (PM_DM, "pm_dm_deg", 61.0, 1.0), (PM_DM, "pm_dm_deg", 65.0, 0.0),
    (IDD, "idd_ua", 55.0, 1.0), (IDD, "idd_ua", 51.0, 0.0)])
def test_shift_is_half_the_allowance_and_only_where_it_hurts(row, figure, wired, shift):
    plain = {corner: {figure: 63.0 if row is PM_DM else 53.0, "pm_dm_sigma_deg": 2.5, "idd_sigma_ua": 2.0}
             for corner in ("tt", "ss", "ff")}
    allowed = {corner: {figure: wired} for corner in ("tt", "ss", "ff")}
    result = band_of(row, {corner: split(55.0, 1.0) for corner in ("tt", "ss", "ff")}, plain, allowed)
    assert result["corners"]["tt"]["shift"] == pytest.approx(shift, abs=1e-12)
    assert result["corners"]["tt"]["prediction"] == plain["tt"][figure]


@pytest.mark.parametrize("first, second", [(82.59, 84.237), (90.0, 80.0)])
def test_each_cmfb_loop_gets_its_own_band_and_the_greater_stands(tmp_path, first, second):
    """The first line of each run is CMFB1 (83 or 87 deg), the second CMFB2 (89 or 93 deg). With predictions
    82.59 and 84.237 CMFB1's band is the greater, with 90 and 80 CMFB2's."""
    values = write(tmp_path / "values.csv", full_draw())
    found = guards.read_values([values], SEED)
    row = {"name": "pm_cmfb", "min": 50, "unit": "deg", "corners": ["tt", "ss", "ff"]}
    plain = {corner: dict(PREDICTED, pm_cm1_deg=first, pm_cm2_deg=second) for corner in ("tt", "ss", "ff")}
    result = guards.row_bands("pm_cmfb", row, found, plain, plain, 100)
    tt = result["corners"]["tt"]
    assert (tt["n"], tt["values"]) == (100, 100)
    bands = {"pm_cm1_deg": first - 85.0 + 3.5 * 2 * SPREAD * BOUND, "pm_cm2_deg": second - 91.0 + 3.5 * 2 * SPREAD * BOUND}
    loop = max(bands, key=bands.get)
    assert tt["loop"] == loop
    assert tt["band"] == pytest.approx(bands[loop], abs=1e-6)
    assert tt["mean"] == pytest.approx(85.0 if loop == "pm_cm1_deg" else 91.0, abs=1e-9)


def test_a_cmfb_run_with_one_loop_only_fails(tmp_path):
    lines = [line for line in full_draw() if not (line.startswith("pm_cmfb,tt sample") and line.split(",")[2] in ("89.0", "93.0")
                                                  and line.split(",")[1].endswith(f" {FIRST}"))]
    found = guards.read_values([write(tmp_path / "values.csv", lines)], SEED)
    row = {"name": "pm_cmfb", "min": 50, "unit": "deg", "corners": ["tt", "ss", "ff"]}
    plain = {corner: dict(PREDICTED) for corner in ("tt", "ss", "ff")}
    with pytest.raises(guards.GuardError, match="not one a loop"):
        guards.row_bands("pm_cmfb", row, found, plain, plain, 100)


# THE WHOLE COMMAND
def test_guards_file_holds_every_row_and_reads_back(tmp_path):
    values = write(tmp_path / "values.csv", full_draw())
    out = tmp_path / "guards.toml"
    assert cli.main(["guards", "--values", str(values), "--design", str(design(tmp_path)), "--seed", str(SEED),
                     "--samples", "100", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(f"# Generated by `alpine guards` from the draw of seed {SEED}, 100 samples a corner, in {values}")
    bands = tomllib.loads(text)
    assert bands["draw"]["predictions"] == "corners"
    assert set(bands["rows"]) == set(ROWS)
    assert {"band_low", "band_high"} <= set(bands["rows"]["gain"]) and "band" not in bands["rows"]["gain"]
    assert bands["rows"]["pm_dm"]["band"] == pytest.approx(5.013 + 3.5 * SPREAD * BOUND, abs=1e-4)
    assert bands["rows"]["f_high"]["band"] == pytest.approx(19770 + 3.5 * 10e3 * SPREAD * BOUND, rel=1e-5)
    for name in ROWS:
        assert all(isinstance(value, float) for key, value in bands["rows"][name].items() if key.startswith("band"))


def test_schematic_predictions_serve_where_the_design_has_them(tmp_path):
    values = write(tmp_path / "values.csv", full_draw())
    plain = {corner: dict(PREDICTED, pm_dm_deg=64.013) for corner in ("tt", "ss", "ff")}
    out = tmp_path / "guards.toml"
    result, source = guards.build([values], design(tmp_path, plain), "signoff/chargeamp.toml", SEED, 100, out)
    assert source == "schematic"
    assert result["pm_dm"]["corners"]["tt"]["shift"] == pytest.approx(0.5, abs=1e-12)
    assert result["pm_dm"]["band"] == pytest.approx(6.013 + 3.5 * SPREAD * BOUND + 0.5, abs=1e-6)


# REFUSALS
@pytest.mark.parametrize("count, stated", [(99, 100), (100, 101)])
def test_fewer_samples_than_stated_fail(tmp_path, count, stated):
    values = write(tmp_path / "values.csv", full_draw(count))
    with pytest.raises(guards.GuardError, match=f"{count} samples at tt, fewer than the draw's {stated}"):
        guards.build([values], design(tmp_path), "signoff/chargeamp.toml", SEED, stated, tmp_path / "out.toml")
    assert not (tmp_path / "out.toml").exists()


def test_a_draw_under_a_hundred_fails_even_if_stated(tmp_path):
    values = write(tmp_path / "values.csv", full_draw(99))
    with pytest.raises(guards.GuardError, match="99 samples a corner is too small"):
        guards.build([values], design(tmp_path), "signoff/chargeamp.toml", SEED, 99, tmp_path / "out.toml")


@pytest.mark.parametrize("seed", [None, 0, 100_000, -200_000])
def test_sign_offs_own_seed_fails(tmp_path, seed):
    values = write(tmp_path / "values.csv", full_draw(first=1))
    with pytest.raises(guards.GuardError, match="sign-off's own draw"):
        guards.build([values], design(tmp_path), "signoff/chargeamp.toml", seed, 100, tmp_path / "out.toml")


def test_samples_of_another_draw_fail(tmp_path):
    values = write(tmp_path / "values.csv", full_draw(first=1))
    with pytest.raises(guards.GuardError, match="not a sample of the draw of seed 7"):
        guards.read_values([values], SEED)


@pytest.mark.parametrize("line, message", [
    ("pm_dm,tt sample 70001,5x,deg,schematic", "not a number"),
    ("pm_dm,tt sample 70001,inf,deg,schematic", "is inf"),
    ("pm_dm,tt sample 70001,nan,deg,schematic", "is nan"),
    ("pm_dm,tt sample,58,deg,schematic", "unparsed place"),
    ("pm_dm,tt sample 7x,58,deg,schematic", "unparsed place"),
    ("pm_dm,,58,deg,schematic", "unparsed place"),
    ("pm_dm,tt,58,deg,schematic", "not a mismatch sample"),
    ("pm_dm,tt vdd=1.71 sample 70001,58,deg,schematic", "not a mismatch sample"),
    ("pm_dm,tt sample 70001,58,deg", "not 5 fields"),
    ("pm_dm,tt sample 70001,58,deg,schematic,extra", "not 5 fields"),
    ("pm_dm,tt sample 70001,58,deg,layout", "not the schematic"),
    ("f_high,tt sample 70001,250,kHz,schematic", "not Hz"),
])
def test_garbled_values_fail(tmp_path, line, message):
    values = write(tmp_path / "values.csv", [line])
    with pytest.raises(guards.GuardError, match=message):
        guards.read_values([values], SEED)


def test_a_file_without_the_columns_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row;where;value\npm_dm;tt sample 70001;58\n")
    with pytest.raises(guards.GuardError, match="lacks the columns"):
        guards.read_values([values], SEED)


def test_an_empty_file_fails(tmp_path):
    with pytest.raises(guards.GuardError, match="holds no values"):
        guards.read_values([write(tmp_path / "values.csv", [])], SEED)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(guards.GuardError, match="values file missing"):
        guards.read_values([tmp_path / "values.csv"], SEED)


def test_the_same_file_twice_fails(tmp_path):
    values = write(tmp_path / "values.csv", full_draw())
    copy = write(tmp_path / "copy.csv", full_draw())
    with pytest.raises(guards.GuardError, match="in both"):
        guards.read_values([values, copy], SEED)


def test_two_values_of_one_sample_fail(tmp_path):
    values = write(tmp_path / "values.csv", lines_of("pm_dm", "tt", [58.0, 58.1], first=FIRST) * 2)
    with pytest.raises(guards.GuardError, match="2 values at tt sample 70001"):
        guards.read_values([values], SEED)


def test_a_missing_corner_fails(tmp_path):
    values = write(tmp_path / "values.csv", [line for line in full_draw() if not line.startswith("psrr,ff")])
    with pytest.raises(guards.GuardError, match="row psrr has 0 samples at ff"):
        guards.build([values], design(tmp_path), "signoff/chargeamp.toml", SEED, 100, tmp_path / "out.toml")


def test_a_missing_prediction_fails(tmp_path):
    values = write(tmp_path / "values.csv", full_draw())
    path = design(tmp_path)
    broken = json.loads(path.read_text())
    del broken["predictions"]["corners"]["ss"]["pm_cm2_deg"]
    path.write_text(json.dumps(broken))
    with pytest.raises(guards.GuardError, match="lack pm_cm2_deg at ss"):
        guards.build([values], path, "signoff/chargeamp.toml", SEED, 100, tmp_path / "out.toml")


def test_a_garbled_design_fails(tmp_path):
    values = write(tmp_path / "values.csv", full_draw())
    path = tmp_path / "design.json"
    path.write_text("{\"predictions\": ")
    with pytest.raises(guards.GuardError, match="not JSON"):
        guards.build([values], path, "signoff/chargeamp.toml", SEED, 100, tmp_path / "out.toml")


@pytest.mark.parametrize("factor", [-0.1, math.nan])
def test_a_bad_shift_factor_fails(tmp_path, factor):
    values = write(tmp_path / "values.csv", full_draw())
    with pytest.raises(guards.GuardError, match="shift factor"):
        guards.build([values], design(tmp_path), "signoff/chargeamp.toml", SEED, 100, tmp_path / "out.toml", factor)


# PSRR AS A RATIO
def test_psrr_band_from_the_rms_supply_gain():
    """Four samples of 80 dB and four of 86.0206 dB (half the supply gain): the rms gain is
    sqrt((4 * 1e-8 + 4 * 0.25e-8) / 8) = 0.79057e-4, 82.04 dB, and the edge 3.5 times that gain, 71.16 dB."""
    entry = guards.ratio_entry([80.0] * 4 + [86.0206] * 4, 66.0, 0.5)
    rms = math.sqrt((4 * 1e-8 + 4 * 0.25e-8) / 8)
    assert entry["sigma"] == pytest.approx(rms, rel=1e-4)
    assert entry["mean"] == pytest.approx(82.041, abs=1e-3)
    assert entry["edge"] == pytest.approx(82.041 - 20 * math.log10(3.5), abs=1e-3)
    assert entry["band"] == pytest.approx(66.0 - entry["edge"] + 0.5, abs=1e-9)


@pytest.mark.parametrize("values", [[80.0, 140.0], [140.0, 80.0]])
def test_psrr_edge_follows_the_lowest_sample_in_either_order(values):
    # the 140 dB sample adds nothing to the rms gain, so the edge is 80 dB less 3 dB and 3.5 times
    entry = guards.ratio_entry(values, 66.0, 0.0)
    assert entry["edge"] == pytest.approx(80.0 + 20 * math.log10(math.sqrt(2)) - 20 * math.log10(3.5), abs=1e-4)


# THE SIZER'S READING
from alpine.size import chargeamp as sizer


def guard_file(tmp_path, **changes):
    rows = {"gain": {"band_low": 0.04, "band_high": 0.02}, "f_high": {"band": 27000.0}, "pm_dm": {"band": 10.7},
            "pm_cmfb": {"band": 10.8}, "idd": {"band": 7.4}, "psrr": {"band": 0.0}}
    for key, value in changes.items():
        if key.startswith("corner__"):
            continue
        row, _, band = key.partition("__")
        if value is None:
            rows[row].pop(band)
        else:
            rows[row][band] = value
    corners = {corner: {"bias": -0.5, "shift": 0.3, "scale": 1.1} for corner in ("tt", "ss", "ff")}
    for key, value in changes.items():
        if key.startswith("corner__"):
            _, corner, name = key.split("__")
            corners[corner][name] = value
    text = "".join(f"[rows.{row}]\n" + "".join(f"{key} = {value}\n" for key, value in bands.items())
                   for row, bands in rows.items() if not row.startswith("corner"))
    for row in ("pm_dm", "idd"):
        text += "".join(f"[rows.{row}.{corner}]\n" + "".join(f"{key} = {value}\n" for key, value in entry.items())
                        for corner, entry in corners.items())
    path = tmp_path / "guards.toml"
    path.write_text(text)
    return path


def test_the_committed_guard_file_sets_the_sizers_bands():
    guard, source = sizer.load_guard()
    assert source == "designs/guards.toml"
    assert guard["pm_dm"] > sizer.GUARD["pm_dm"]
    assert guard["headroom"] == sizer.GUARD["headroom"]


@pytest.mark.parametrize("band, expected", [(3.0, 5.0), (12.0, 12.0)])
def test_a_drawn_band_only_tightens_the_fixed_one(tmp_path, band, expected):
    guard, _ = sizer.load_guard(guard_file(tmp_path, pm_cmfb__band=band))
    assert guard["pm_cmfb"] == expected
    assert guard["gain_low"] == 0.05 and guard["gain_high"] == 0.05


def test_without_a_guard_file_the_fixed_bands_stand(tmp_path):
    assert sizer.load_guard(tmp_path / "none.toml") == (sizer.GUARD, None)


@pytest.mark.parametrize("change, message", [
    ({"pm_dm__band": None}, "pm_dm.band"),
    ({"idd__band": -0.1}, "idd.band is -0.1"),
    ({"psrr__band": '"five"'}, "psrr.band"),
    ({"gain__band_high": "nan"}, "gain.band_high"),
    ({"corner__ss__scale": 0.0}, "pm_dm.ss.scale is 0.0"),
    ({"corner__ff__bias": '"x"'}, "pm_dm.ff.bias"),
])
def test_a_garbled_guard_file_fails(tmp_path, change, message):
    with pytest.raises(sizer.SizingError, match=message):
        sizer.load_guard(guard_file(tmp_path, **change))


def test_an_unreadable_guard_file_fails(tmp_path):
    path = tmp_path / "guards.toml"
    path.write_text("[rows.pm_dm\nband = 3\n")
    with pytest.raises(sizer.SizingError, match="cannot be read"):
        sizer.load_guard(path)


# SPREAD SCALED BY THE MODEL
def test_pm_dm_scale_is_the_drawn_sigma_over_the_models():
    plain = {corner: {"pm_dm_deg": 63.0, "pm_dm_sigma_deg": 2.0} for corner in ("tt", "ss", "ff")}
    result = band_of(PM_DM, {corner: split(58.0, 1.0) for corner in ("tt", "ss", "ff")}, plain)
    assert result["corners"]["ss"]["model_sigma"] == 2.0
    assert result["corners"]["ss"]["scale"] == pytest.approx(SPREAD * BOUND / 2.0, rel=1e-4, abs=0)


@pytest.mark.parametrize("spread", [0.0, -1.0, float("nan")])
def test_a_model_spread_that_is_no_spread_fails(spread):
    plain = {corner: {"pm_dm_deg": 63.0, "pm_dm_sigma_deg": spread} for corner in ("tt", "ss", "ff")}
    with pytest.raises(guards.GuardError, match="not a positive spread"):
        band_of(PM_DM, {corner: split(58.0, 1.0) for corner in ("tt", "ss", "ff")}, plain)


# THE SIZER'S DIFFERENTIAL MARGIN
SCALED = {"pm_dm_corners": {corner: {"offset": 0.5, "scale": 1.2} for corner in ("tt", "ss", "ff")}}
IDD_SCALED = {"idd_corners": {corner: {"offset": -1.0, "scale": 1.5} for corner in ("tt", "ss", "ff")}}


@pytest.mark.parametrize("low, high", [("ss", "ff"), ("ff", "ss")])
def test_the_worst_corner_sets_the_margins_shortfall(low, high):
    # band at a corner: 0.5 + 3.5 * 1.2 * sigma; 62 deg with sigma 3 needs 50 + 13.1, 63 deg with sigma 2 needs 58.9
    corners = {"tt": {"pm_dm_deg": 70.0, "pm_dm_sigma_deg": 1.0}, low: {"pm_dm_deg": 62.0, "pm_dm_sigma_deg": 3.0},
               high: {"pm_dm_deg": 63.0, "pm_dm_sigma_deg": 2.0}}
    assert sizer.scaled_excess(corners, "pm_dm", 50.0, SCALED) == pytest.approx((63.1 - 62.0) / 10, abs=1e-9)


def test_a_margin_just_inside_its_scaled_band_holds():
    corners = {corner: {"pm_dm_deg": 63.11, "pm_dm_sigma_deg": 3.0} for corner in ("tt", "ss", "ff")}
    assert sizer.scaled_excess(corners, "pm_dm", 50.0, SCALED) < 0
    corners["ss"]["pm_dm_deg"] = 63.09
    assert sizer.scaled_excess(corners, "pm_dm", 50.0, SCALED) > 0


def test_without_scales_the_fixed_band_stands():
    corners = {corner: {"pm_dm_deg": 56.0, "pm_dm_sigma_deg": 3.0} for corner in ("tt", "ss", "ff")}
    assert sizer.scaled_excess(corners, "pm_dm", 50.0, {"pm_dm": 5.0}) == pytest.approx(-0.1, abs=1e-9)


@pytest.mark.parametrize("high, low", [("ss", "ff"), ("ff", "ss")])
def test_the_worst_corner_sets_the_currents_shortfall(high, low):
    # band: -1 + 3.5 * 1.5 * sigma; 70 uA with sigma 2 may reach 80 - 9.5, 68 uA with sigma 3 only 80 - 14.75
    corners = {"tt": {"idd_ua": 60.0, "idd_sigma_ua": 1.0}, high: {"idd_ua": 70.0, "idd_sigma_ua": 2.0},
               low: {"idd_ua": 68.0, "idd_sigma_ua": 3.0}}
    assert sizer.scaled_excess(corners, "idd", 80.0, IDD_SCALED) == pytest.approx((68.0 - 65.25) / 10, abs=1e-9)
    corners[low]["idd_ua"] = 60.0
    assert sizer.scaled_excess(corners, "idd", 80.0, IDD_SCALED) == pytest.approx((70.0 - 70.5) / 10, abs=1e-9)


@pytest.mark.parametrize("spread", [0.1, 0.4])
def test_a_scaled_band_never_falls_under_the_fixed_one(spread):
    # a band of 0.5 + 3.5 * 1.2 * 0.1 or 0.4 deg is under the fixed 5 deg, which then stands
    corners = {corner: {"pm_dm_deg": 55.01, "pm_dm_sigma_deg": spread} for corner in ("tt", "ss", "ff")}
    assert sizer.scaled_excess(corners, "pm_dm", 50.0, SCALED) < 0
    corners["ss"]["pm_dm_deg"] = 54.99
    assert sizer.scaled_excess(corners, "pm_dm", 50.0, SCALED) > 0
