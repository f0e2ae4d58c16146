from pathlib import Path

import klayout.db as db
import pytest

from alpine import cli, kit
from alpine.verify.guardring import CONTACT_GAP_UM

GDS = Path(__file__).resolve().parents[1] / "build" / "gds"
CONTACT_UM = 0.17  # licon


def um(value):
    return round(value * 1000)


class Copy:
    """A flattened copy of a built cell, edited with klayout.db."""

    def __init__(self, cell="inpair"):
        path = GDS / f"{cell}.gds"
        assert path.is_file(), f"{path} is missing, make layouts first"
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(cell)
        self.top.flatten(True)

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*kit.LAYERS[name]))

    def region(self, name):
        return db.Region(self.shapes(name))

    def replace(self, name, region):
        self.shapes(name).clear()
        self.shapes(name).insert(region)

    def add(self, name, shape):
        self.shapes(name).insert(shape)

    def ptap(self):
        return (self.region("tap") & self.region("psdm")) - self.region("nwell")

    def write(self, folder, name="copy.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def bottom_side(ring):
    """The lower straight side of a ring, as a box spanning its width."""
    outer, inner = ring.bbox(), ring.holes().bbox()
    return db.Box(inner.left, outer.bottom, inner.right, inner.bottom)


def right_side(ring):
    outer, inner = ring.bbox(), ring.holes().bbox()
    return db.Box(inner.right, inner.bottom, outer.right, inner.top)


def ring_around(box, width):
    return db.Region(box.enlarged(width, width)) - db.Region(box)


def run(capsys, *words):
    status = cli.main(["guardring", *map(str, words)])
    out, err = capsys.readouterr()
    assert not err, err
    return status, out


def assert_fails(capsys, path, phrase):
    status, out = run(capsys, path)
    assert status != 0, out
    assert out.splitlines()[-1] == "guardring FAIL"
    assert phrase in out, out


# CLEAN CELLS

@pytest.mark.parametrize("cell", ["inpair", "inpair_nf3"])
def test_clean_cell_passes(capsys, cell):
    path = GDS / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing, make layouts first"
    status, out = run(capsys, path)
    assert (status, out) == (0, "guardring PASS\n")


def test_flattened_copy_passes(capsys, tmp_path):
    status, out = run(capsys, Copy().write(tmp_path))
    assert (status, out) == (0, "guardring PASS\n")


# P-TAP RING

def test_ring_deleted_fails(capsys, tmp_path):
    copy = Copy()
    copy.replace("tap", copy.region("tap") - copy.ptap())
    assert_fails(capsys, copy.write(tmp_path), "p-tap ring: missing")


def test_ring_with_gap_fails(capsys, tmp_path):
    copy = Copy()
    side = bottom_side(copy.ptap())
    cut = db.Box(side.center().x - um(0.25), side.bottom - um(0.1), side.center().x + um(0.25), side.top + um(0.1))
    copy.replace("tap", copy.region("tap") - db.Region(cut))
    assert_fails(capsys, copy.write(tmp_path), "p-tap ring: open, gap at")


def test_device_outside_ring_fails(capsys, tmp_path):
    copy = Copy()
    right = copy.top.bbox().right + um(3.0)
    copy.add("diff", db.Box(right, 0, right + um(2.0), um(2.0)))
    copy.add("poly", db.Box(right + um(0.5), -um(0.2), right + um(1.5), um(2.2)))
    assert_fails(capsys, copy.write(tmp_path), "p-tap ring: encloses")


def thinned(stretch_um):
    """A copy whose ring has one bare stretch of the given length on its lower side."""
    copy = Copy()
    licon = copy.region("licon")
    side = licon.inside(db.Region(bottom_side(copy.ptap())))
    boxes = sorted((polygon.bbox() for polygon in side.each()), key=lambda box: box.left)
    anchor = boxes[len(boxes) // 2 - 2]
    start = anchor.right + um(stretch_um)
    removed = [box for box in boxes if anchor.right < box.left <= start + um(CONTACT_UM)]
    added = db.Box(start, anchor.bottom, start + um(CONTACT_UM), anchor.top)
    assert db.Region(added).inside(copy.region("li1")).count() == 1
    copy.replace("licon", licon - db.Region([db.Polygon(box) for box in removed]) + db.Region(added))
    return copy


def test_contacts_just_past_limit_fail(capsys, tmp_path):
    path = thinned(CONTACT_GAP_UM + 0.01).write(tmp_path)
    assert_fails(capsys, path, f"p-tap ring: {CONTACT_GAP_UM + 0.01:.3f} um without a contact")


def test_contacts_just_inside_limit_pass(capsys, tmp_path):
    status, out = run(capsys, thinned(CONTACT_GAP_UM - 0.01).write(tmp_path))
    assert (status, out) == (0, "guardring PASS\n")


def test_contact_without_li1_fails(capsys, tmp_path):
    copy = Copy()
    contact = next(copy.region("licon").inside(db.Region(bottom_side(copy.ptap()))).each()).bbox()
    copy.replace("li1", copy.region("li1") - db.Region(contact.enlarged(um(0.1), um(0.1))))
    assert_fails(capsys, copy.write(tmp_path), "1 contact without li1")


def test_tie_to_vss_cut_fails(capsys, tmp_path):
    copy = Copy()
    ring_li1 = copy.region("li1").interacting(copy.region("licon").inside(copy.ptap()))
    copy.replace("mcon", copy.region("mcon").not_overlapping(ring_li1))
    assert_fails(capsys, copy.write(tmp_path), "p-tap ring: not tied to a vss label")


def test_extra_ptap_inside_fails(capsys, tmp_path):
    copy = Copy()
    corner = copy.ptap().holes().bbox().p1 + db.Vector(um(0.1), um(0.1))
    tap = db.Box(corner, corner + db.Vector(um(0.15), um(0.15)))
    copy.add("tap", tap)
    copy.add("psdm", tap.enlarged(um(0.125), um(0.125)))
    assert_fails(capsys, copy.write(tmp_path), "p-tap ring: other substrate tap inside")


def test_bare_ring_outside_is_ignored(capsys, tmp_path):
    copy = Copy()
    outer = ring_around(copy.top.bbox().enlarged(um(2.0), um(2.0)), um(0.3))
    copy.add("tap", outer)
    copy.add("psdm", outer.sized(um(0.125)))
    status, out = run(capsys, copy.write(tmp_path))
    assert (status, out) == (0, "guardring PASS\n")


def test_bare_ring_inside_fails(capsys, tmp_path):
    copy = Copy()
    hole = copy.ptap().holes().bbox()
    inner = ring_around(hole.enlarged(-um(0.15), -um(0.15)), um(0.1))
    copy.add("tap", inner)
    copy.add("psdm", inner)
    assert_fails(capsys, copy.write(tmp_path), "p-tap ring: no contact")


# N-WELL RING

def test_nwell_deleted_fails(capsys, tmp_path):
    copy = Copy()
    copy.replace("nwell", db.Region())
    assert_fails(capsys, copy.write(tmp_path), "n-well ring: missing")


def test_nwell_broken_fails(capsys, tmp_path):
    copy = Copy()
    side = right_side(copy.region("nwell"))
    cut = db.Box(side.left - um(0.1), side.center().y - um(0.5), side.right + um(0.1), side.center().y + um(0.5))
    copy.replace("nwell", copy.region("nwell") - db.Region(cut))
    assert_fails(capsys, copy.write(tmp_path), "n-well ring: open, gap at")


def test_ntap_contacts_removed_fails(capsys, tmp_path):
    copy = Copy()
    ntap = copy.region("tap") & copy.region("nsdm") & copy.region("nwell")
    copy.replace("licon", copy.region("licon").not_inside(ntap))
    assert_fails(capsys, copy.write(tmp_path), "n-tap ring:")


# INPUTS THAT CANNOT BE CHECKED

def test_missing_file_fails(capsys, tmp_path):
    assert_fails(capsys, tmp_path / "none.gds", "no such file")


def test_text_file_fails(capsys, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert_fails(capsys, path, "is not a GDS file")


def test_truncated_gds_fails(capsys, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((GDS / "inpair.gds").read_bytes()[:300])
    assert_fails(capsys, path, "cannot be read as GDS")


def test_cell_choice(capsys, tmp_path):
    copy = Copy()
    empty = copy.layout.create_cell("empty")
    empty.shapes(copy.layout.layer(*kit.LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    path = copy.write(tmp_path)
    assert_fails(capsys, path, "2 top cells")
    assert run(capsys, path, "--cell", "inpair") == (0, "guardring PASS\n")
    assert run(capsys, path, "--cell", "nocell")[0] != 0
    status, out = run(capsys, path, "--cell", "empty")
    assert status != 0 and "has no NMOS gate" in out
