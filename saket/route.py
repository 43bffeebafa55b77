"""Straps, via stacks, pins and labels"""

import klayout.db as db

from saket import tech
from saket.tech import dbu, rule

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def shape(cell, name, box, purpose="drawing"):
    index = cell.layout().layer(*tech.layer(name, purpose))
    cell.shapes(index).insert(box)
    return box


def metal_width(name):
    """Least width of a metal, in dbu."""
    return dbu(rule("M1.a") if name == "Metal1" else rule("Mn.a"))


def metal_space(name):
    return dbu(rule("M1.b") if name == "Metal1" else rule("Mn.b"))


def wide_space(name):
    """Space to a line wider than the rule's width over a long run, in dbu."""
    return dbu(rule("M1.e") if name == "Metal1" else rule("Mn.e"))


def via_size(name):
    return dbu(rule("V1.a") if name == "Via1" else rule("Vn.a"))


def via_space(name):
    return dbu(rule("V1.b") if name == "Via1" else rule("Vn.b"))


def enclosure(metal, via):
    """(side, endcap) enclosure of a via by a metal, in dbu."""
    if metal == "Metal1":
        return dbu(rule("V1.c")), dbu(rule("V1.c1"))
    if via == "Via1":
        return dbu(rule("Mn.c")), dbu(rule("Vn.c1"))
    return dbu(rule("Vn.c")), dbu(rule("Vn.c1"))


def landing(metal, via):
    """Side of a square pad that lands a via with endcap enclosure on every side."""
    return via_size(via) + 2 * enclosure(metal, via)[1]


def cut(cell, name, x, y):
    """A single via cut centred on (x, y) in dbu, for metals that already enclose it."""
    half = via_size(name) // 2
    return shape(cell, name, db.Box(x - half, y - half, x + half, y + half))


def via(cell, bottom, x, y, top=None):
    """A single-cut via stack centred on (x, y) in dbu from metal bottom to metal top, with square pads."""
    top = top or METALS[METALS.index(bottom) + 1]
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise ValueError(f"top: {top} is not above {bottom}")
    for level in range(low, high):
        lower, upper, cut = METALS[level], METALS[level + 1], VIAS[METALS[level]]
        half = via_size(cut) // 2
        shape(cell, cut, db.Box(x - half, y - half, x + half, y + half))
        for metal in (lower, upper):
            pad = max(landing(metal, cut), metal_width(metal)) // 2
            shape(cell, metal, db.Box(x - pad, y - pad, x + pad, y + pad))


def via_row(cell, bottom, box, top=None):
    """As many via stacks as fit along the long side of a box in dbu, centred in it."""
    top = top or METALS[METALS.index(bottom) + 1]
    cuts = [VIAS[m] for m in METALS[METALS.index(bottom):METALS.index(top)]]
    metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pitch = max(max(landing(m, c) for m in metals for c in cuts) + max(metal_space(m) for m in metals),
                max(via_size(c) + via_space(c) for c in cuts))
    horizontal = box.width() >= box.height()
    length = box.width() if horizontal else box.height()
    pad = max(landing(m, c) for m in metals for c in cuts)
    count = max(1, (length - pad) // pitch + 1)
    start = -(count - 1) * pitch // 2
    centre = box.center()
    for step in range(count):
        offset = start + step * pitch
        if horizontal:
            via(cell, bottom, centre.x + offset, centre.y, top)
        else:
            via(cell, bottom, centre.x, centre.y + offset, top)


def strap(cell, name, x0, y0, x1, y1, width=None):
    """A straight wire of a metal from (x0, y0) to (x1, y1) in dbu, squared off at the ends."""
    width = width or metal_width(name)
    if x0 != x1 and y0 != y1:
        raise ValueError("strap: ends must share x or y")
    half = width // 2
    box = db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    return shape(cell, name, box)


def label(cell, name, text, box):
    """A port: pin shape and text on a metal, in the top cell."""
    shape(cell, name, box, "pin")
    index = cell.layout().layer(*tech.layer(name, "text"))

    # the centre of a box with an odd number of grid steps lies between two grid points, so take the lower
    step = dbu(tech.GRID)
    centre = box.center()
    cell.shapes(index).insert(db.Text(text, db.Trans(centre.x // step * step, centre.y // step * step)))


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def new_cell(layout, name, argument="name"):
    """A new cell of the layout; an empty name or one that the layout already holds is refused."""
    if not isinstance(name, str) or not name.strip():
        raise ValueError(f"{argument}: a cell needs a name, got {name!r}")
    if layout.has_cell(name):
        raise ValueError(f"{argument}: the layout already holds a cell {name!r}, and a second one would be renamed")
    return layout.create_cell(name)


def top_cell(layout, name, drawn):
    """A top cell holding one drawn cell, where its ports get their labels."""
    top = new_cell(layout, name)
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    return top


def top_via(cell, x, y):
    """A TopVia1 centred on (x, y) in dbu, with a Metal5 pad below and a TopMetal1 pad of least width above."""
    size = dbu(rule("TV1.a"))
    half = size // 2
    shape(cell, "TopVia1", db.Box(x - half, y - half, x + half, y + half))
    low = half + dbu(rule("TV1.c"))
    low = max(low, -(-dbu(rule("Mn.d") ** 0.5) // 2))
    shape(cell, "Metal5", db.Box(x - low, y - low, x + low, y + low))
    high = max(half + dbu(rule("TV1.d")), dbu(rule("TM1.a")) // 2)
    return shape(cell, "TopMetal1", db.Box(x - high, y - high, x + high, y + high))


def via_stack(cell, bottom, x, y, top=None):
    """A via stack as via draws it, on the grid, with pads that also meet each metal's least area.

    Use it where a pad lands on nothing else, because via's pads alone are below Mn.d.
    """
    step = dbu(tech.GRID)
    x, y = int(round(x / step)) * step, int(round(y / step)) * step
    top = top or METALS[METALS.index(bottom) + 1]
    via(cell, bottom, x, y, top)
    for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        least = rule("M1.d") if metal == "Metal1" else rule("Mn.d")
        half = -(-dbu(least ** 0.5) // (2 * step)) * step
        shape(cell, metal, db.Box(x - half, y - half, x + half, y + half))
