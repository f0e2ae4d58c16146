import json
import math
from pathlib import Path

import pytest

from alpine.layout import strips
from alpine.size import area

AMPLIFIER = Path("designs/chargeamp.json")
TOLERANCE = 0.10


@pytest.fixture
def cells():
    return json.loads(AMPLIFIER.read_text())["cells"]


def plate_side(cells):
    return cells["chargeamp_core"]["devices"]["CMP"]["width_um"]


def block_area(cells, cell):
    width, height = area.block_outline(cells, cell)
    return width * height


def device(model, fingers, length, d, g, s, b, **extra):
    return {"model": model, "finger_width_um": 2.0, "fingers": fingers, "length_um": length, "units": 1,
            "d": d, "g": g, "s": s, "b": b, "role": "test", "saturated": False, **extra}


def with_bias_stack(cells, count):
    """The bias block with its cascode bias diode as a series stack of count devices."""
    bias = cells["chargeamp_bias"]
    devices = {name: entry for name, entry in bias["devices"].items() if not entry.get("stack")}
    chain = ["vss"] + [f"mb7_{index}" for index in range(1, count)] + ["vbnc"]
    names = [f"MB7S{index + 1}" for index in range(count)]
    for index, name in enumerate(names):
        devices[name] = device("nfet_01v8", 1, 4.0, chain[index + 1], "vbnc", chain[index], "vss", stack="MB7")
    bias["devices"] = devices
    bias["strips"] = [names if "MB7S1" in entry else entry for entry in bias["strips"]]
    return cells


# CALIBRATION

@pytest.mark.parametrize("cell", area.BLOCKS)
def test_each_block_comes_within_ten_percent_of_its_drawn_area(cell):
    found = area.calibration(AMPLIFIER)[cell]
    assert found["drawn_um2"] == pytest.approx(math.prod(area.DRAWN[cell]), abs=0.1)
    assert abs(found["error"]) <= TOLERANCE


def test_the_input_pair_is_estimated_from_its_devices(cells):
    devices = cells["chargeamp_stage1"]["devices"]
    left, right, bottom, top = area.pair_outline("chargeamp_stage1", "inpair",
                                                 {name: devices[name] for name in ("M1", "M2")})
    assert ((right - left) / 1000, (top - bottom) / 1000) == pytest.approx(area.DRAWN_PAIR, abs=0.01)


def test_a_pair_that_four_units_cannot_share_is_refused(cells):
    devices = cells["chargeamp_stage1"]["devices"]
    for name in ("M1", "M2"):
        devices[name]["fingers"] = 10
    with pytest.raises(area.AreaError, match="M1 has 10 fingers, not a multiple of 4 units"):
        area.block_outline(cells, "chargeamp_stage1")


# LIMITS

def test_a_feedback_plate_just_past_the_generator_limit_is_refused(cells):
    plate = cells["chargeamp_feedback"]["devices"]["CF"]
    plate["width_um"] = plate["length_um"] = area.PLATE_SIDE_MAX_UM
    width, height = area.block_outline(cells, "chargeamp_feedback")
    assert height > area.PLATE_SIDE_MAX_UM
    plate["width_um"] = plate["length_um"] = area.PLATE_SIDE_MAX_UM + 0.005
    with pytest.raises(area.AreaError, match="capacitor CF .* at most 30 um a side"):
        area.block_outline(cells, "chargeamp_feedback")


def test_a_stack_one_device_past_the_strip_letters_is_refused(cells):
    most = len(strips.LETTERS)
    area.block_outline(with_bias_stack(cells, most), "chargeamp_bias")
    with pytest.raises(area.AreaError, match=f"{most + 1} devices, more than {most}"):
        area.block_outline(with_bias_stack(cells, most + 1), "chargeamp_bias")


# REFUSALS

def test_a_missing_cell_is_named(cells):
    del cells["chargeamp_reset"]
    with pytest.raises(area.AreaError, match="no cell chargeamp_reset"):
        area.block_outlines(cells)


@pytest.mark.parametrize("key, value, message", [
    ("fingers", "x", "chargeamp_stage2: device M11 has fingers 'x'"),
    ("length_um", None, "chargeamp_stage2: device M11 has no length_um"),
    ("finger_width_um", -2.0, "chargeamp_stage2: device M11 has finger_width_um -2.0"),
    ("model", "nokit_nfet", "chargeamp_stage2: device M11 has model 'nokit_nfet'"),
])
def test_a_garbled_device_is_named(cells, key, value, message):
    entry = cells["chargeamp_stage2"]["devices"]["M11"]
    if value is None:
        del entry[key]
    else:
        entry[key] = value
    with pytest.raises(area.AreaError, match=message):
        area.block_outlines(cells)


def test_a_garbled_strip_list_is_refused_as_an_area_error(cells):
    cells["chargeamp_cmfb1"]["strips"].append({"wall": ["MC1"]})
    with pytest.raises(area.AreaError, match="chargeamp_cmfb1: 'strips' must be a list"):
        area.block_outlines(cells)
    assert issubclass(area.AreaError, ValueError)


def test_an_outline_missing_from_the_packing_is_named(cells):
    outlines = area.block_outlines(cells)
    del outlines["chargeamp_stage2"]
    with pytest.raises(area.AreaError, match="no outline for chargeamp_stage2"):
        area.packed_core_um2(outlines, plate_side(cells))
    outlines["chargeamp_stage2"] = (31.3, "tall")
    with pytest.raises(area.AreaError, match="chargeamp_stage2 has outline"):
        area.packed_core_um2(outlines, plate_side(cells))


def test_an_arrangement_that_drops_a_plate_is_refused(cells):
    short = area.Arrangement("one plate", (area.Band((area.STAGE1,), False), area.Band(("XFBP", "XFBN")),
                                           area.OTHERS, area.Band(("CMP",))))
    with pytest.raises(area.AreaError, match="arrangement one plate places"):
        area.packed_core_um2(area.block_outlines(cells), plate_side(cells), (short,))


# GROWTH

def test_more_fingers_in_a_row_never_give_a_smaller_outline(cells):
    found = []
    for fingers in range(1, 33):
        cells["chargeamp_reset"]["devices"]["MRG"]["fingers"] = fingers
        found.append(area.block_outline(cells, "chargeamp_reset"))
    for before, after in zip(found, found[1:]):
        assert after[0] >= before[0] and after[1] >= before[1]
    assert found[-1][0] > found[0][0]


def test_more_sense_fingers_in_cmfb2_never_give_a_smaller_outline(cells):
    found = []
    for fingers in range(2, 17, 2):
        for name in ("MD1", "MD2", "MD3", "MD4"):
            cells["chargeamp_cmfb2"]["devices"][name]["fingers"] = fingers
        found.append(block_area(cells, "chargeamp_cmfb2"))
    assert found == sorted(found) and found[-1] > found[0]


def test_a_longer_stack_never_gives_a_smaller_outline(cells):
    found = [block_area(with_bias_stack(cells, count), "chargeamp_bias") for count in range(1, 13)]
    assert found == sorted(found) and found[-1] > found[0]


def test_an_odd_count_drawn_in_one_row_costs_more_than_the_next_even_count(cells):
    # the strip planner draws 9 fingers of MSD as one unit in one row, and 10 as two rows of 5
    sizes = {}
    for fingers in (9, 10):
        cells["chargeamp_reset"]["devices"]["MSD"]["fingers"] = fingers
        sizes[fingers] = area.block_outline(cells, "chargeamp_reset")
    assert sizes[9][0] > sizes[10][0] and sizes[9][1] < sizes[10][1]
    assert math.prod(sizes[9]) > math.prod(sizes[10])


def test_the_reset_block_takes_its_coming_devices(cells):
    reset = cells["chargeamp_reset"]
    before = area.block_outline(cells, "chargeamp_reset")
    devices = reset["devices"]
    devices["MI3"] = device("pfet_01v8", 1, 0.15, "rstc", "rstb", "vdd", "vdd")
    devices["MI4"] = device("nfet_01v8", 1, 0.15, "rstc", "rstb", "vss", "vss")
    devices["MEN"] = device("nfet_01v8", 1, 0.15, "rse2", "rstc", "vss", "vss")
    chain = ["rse2"] + [f"rl_{index}" for index in range(1, 20)] + ["rq"]
    stack = [f"MLS{index + 1}" for index in range(20)]
    for index, name in enumerate(stack):
        devices[name] = device("nfet_01v8", 1, 4.0, chain[index + 1], "ibias", chain[index], "vss", stack="MLS")
    devices["MCAP"] = device("nfet_01v8", 40, 4.0, "vss", "vcm", "vss", "vss")
    reset["strips"] += [{"row": ["MI3"]}, {"row": ["MI4", "MEN"]}, stack, ["MCAP"]]
    after = area.block_outline(cells, "chargeamp_reset")
    assert after[0] > before[0] and after[1] > before[1]


# PACKING

@pytest.mark.parametrize("side", [5.0, 53.7])
def test_packing_keeps_the_smaller_arrangement_in_either_order(cells, side):
    outlines = area.block_outlines(cells)
    below, beside = area.ARRANGEMENTS[:2]
    alone = {arrangement.name: area.packed_core_um2(outlines, side, (arrangement,))[0]
             for arrangement in (below, beside)}
    assert alone[below.name] != pytest.approx(alone[beside.name], rel=0.01)
    smaller = min(alone, key=alone.get)
    for order in ((below, beside), (beside, below)):
        found, chosen = area.packed_core_um2(outlines, side, order)
        assert found == alone[smaller] and chosen["arrangement"] == smaller


def test_packing_takes_both_plates_beside_the_first_stage_when_they_are_small(cells):
    # a first stage much taller than wide leaves room at its sides for small plates
    outlines = {**area.block_outlines(cells), area.STAGE1: (60.0, 300.0)}
    _, chosen = area.packed_core_um2(outlines, 5.0)
    assert chosen["arrangement"] == "plates beside the first stage"


def test_packing_takes_the_least_of_its_arrangements(cells):
    outlines = area.block_outlines(cells)
    each = [area.packed_core_um2(outlines, plate_side(cells), (arrangement,))[0] for arrangement in area.ARRANGEMENTS]
    assert len(set(each)) > 1
    assert area.packed_core_um2(outlines, plate_side(cells))[0] == min(each)


def test_the_ramp_plate_packs_as_a_free_block(cells):
    outlines = area.block_outlines(cells)
    without, _ = area.packed_core_um2(outlines, plate_side(cells))
    found, chosen = area.packed_core_um2(outlines, plate_side(cells), su_plate_um=13.0)
    assert found >= without and "CS" in str(chosen["bands"])
    for side in (0.0, -1.0, "13"):
        with pytest.raises(area.AreaError, match="ramp plate"):
            area.packed_core_um2(outlines, plate_side(cells), su_plate_um=side)


@pytest.mark.parametrize("cell", area.BLOCKS)
def test_a_larger_block_never_packs_smaller(cells, cell):
    outlines = area.block_outlines(cells)
    before, _ = area.packed_core_um2(outlines, plate_side(cells))
    width, height = outlines[cell]
    for grown in ((width + 10, height), (width, height + 10)):
        assert area.packed_core_um2({**outlines, cell: grown}, plate_side(cells))[0] >= before


def test_the_present_core_packs_between_its_parts_and_twice_their_sum(cells):
    outlines = area.block_outlines(cells)
    side = plate_side(cells)
    found, chosen = area.packed_core_um2(outlines, side)
    parts = sum(width * height for width, height in outlines.values())
    parts += math.prod(outlines[area.FEEDBACK]) + 2 * (side + 2 * area.PLATE_RING_UM) ** 2
    assert parts < found < 2 * parts
    assert chosen["width_um"] * chosen["height_um"] == pytest.approx(found, rel=1e-4)
    assert chosen["arrangement"] in {arrangement.name for arrangement in area.ARRANGEMENTS}
    assert area.core_area_um2(cells, side) == found
