import klayout.db as db

from .. import kit
from ..verify import guardring
from .common import LayoutError

AXIS_GAP = 2000  # nm between the two feedback cells at the core's axis


def feedback_placements(outline, gap=AXIS_GAP):
    """The two placements of the feedback cell, each on the half of the input that it feeds, so that the
    outputs rather than the inputs cross the axis: XFBN (in = inp) right of the axis as drawn, XFBP
    (in = inn) left of it, mirrored about the axis at x = 0."""
    shift = gap // 2 - outline.left
    return {"XFBN": db.Trans(shift, 0), "XFBP": db.Trans(db.Trans.M90, -shift, 0)}


def terminals(path, cell_name):
    """{name: point} of a cell's met3 pins, refused where a name stands twice or none is found."""
    try:
        layout, cell = guardring.load(path, cell_name)
    except guardring.InputError as error:
        raise LayoutError(str(error)) from None
    index = layout.find_layer(*kit.LAYERS["met3_label"])
    found = {}
    for shape in ([] if index is None else cell.shapes(index).each(db.Shapes.STexts)):
        name = shape.text.string
        if name in found:
            raise LayoutError(f"{cell_name}: pin {name} stands twice")
        found[name] = shape.text.trans.disp.to_p()
    if not found:
        raise LayoutError(f"{cell_name}: no met3 pins")
    return found, cell.bbox()


def placed(points, trans):
    return {name: trans * point for name, point in points.items()}


def mirror_faults(right, left):
    """Terminals whose two placements are not mirror images about x = 0, one line each."""
    faults = [f"{name} only on the {side}" for side, one, other in (("right", right, left), ("left", left, right))
              for name in sorted(set(one) - set(other))]
    for name in sorted(set(right) & set(left)):
        a, b = right[name], left[name]
        if a.x != -b.x or a.y != b.y:
            faults.append(f"{name} at ({a.x}, {a.y}) and ({b.x}, {b.y})")
    return faults
