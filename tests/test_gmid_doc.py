import math
from pathlib import Path

import pytest

from alpine.gmid import doc

NOTE = Path(__file__).parents[1] / "doc" / "gmid.md"


@pytest.mark.parametrize("values", [
    {("ss", -40): 0.71, ("ff", 85): 0.52, ("tt", 27): 0.60},
    {("ff", 85): 0.52, ("tt", 27): 0.60, ("ss", -40): 0.71},
])
def test_extremes_in_both_orders(values):
    assert doc.extremes(values) == (("ff", 85), ("ss", -40))


def test_extremes_of_nothing_or_a_gap_fail():
    with pytest.raises(ValueError):
        doc.extremes({})
    with pytest.raises(ValueError, match="not finite"):
        doc.extremes({("tt", 27): 0.6, ("ss", 27): math.nan})


def test_block_is_replaced_once():
    text = "head\n<!-- begin generated vgs -->\nold\n<!-- end generated vgs -->\ntail\n"
    assert doc.replace_block(text, "vgs", "new\n") == text.replace("old", "new")
    assert doc.block_of(text, "vgs") == "old\n"


@pytest.mark.parametrize("text", [
    "no block at all\n",
    "<!-- begin generated vgs -->\nunclosed\n",
    "<!-- begin generated vgs -->\na\n<!-- end generated vgs -->\n"
    "<!-- begin generated vgs -->\nb\n<!-- end generated vgs -->\n",
])
def test_missing_or_doubled_block_fails(text):
    with pytest.raises(ValueError, match="not one"):
        doc.replace_block(text, "vgs", "new\n")


def test_note_holds_the_tables_of_this_build():
    text = NOTE.read_text()
    assert doc.block_of(text, "vgs") == doc.vgs_block()
    assert doc.block_of(text, "mismatch") == doc.mismatch_block(doc.MISMATCH)


def test_missing_coefficients_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        doc.mismatch_block(tmp_path / "mismatch.toml")
