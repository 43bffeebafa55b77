"""Guard ring around a drawn cell"""

import klayout.db as db

from saket import tech
from saket.devices import Drawn, tap
from saket.route import new_cell, shape
from saket.tech import dbu, rule, snap_up


def least_gap(kind):
    """Least space in um from the inner cell's extent to the ring's Activ."""
    gap = max(rule("Act.b"), rule("M1.e"), rule("Gat.d"))
    if kind == "p":
        gap = max(gap, rule("pSD.j") + rule("pSD.c1"), rule("pSD.d") + rule("pSD.c1"))
    else:
        gap = max(gap, rule("pSD.d1"), rule("Cnt.g1"), rule("NW.d"))
    return gap


def ring_width():
    return rule("Cnt.a") + 2 * rule("Cnt.c")


def guard_ring(layout, name, inner, kind, gap=0.5, width=None):
    """A closed tap ring around an inner Drawn: p taps in the substrate for NMOS, n taps in an NWell for PMOS.

    The ring's Metal1 is the port "ring". Gap and width are in um.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"kind: ring kind must be p (substrate, for NMOS) or n (NWell, for PMOS), got {kind!r}")
    width = ring_width() if width is None else width
    for label, value in (("gap", gap), ("width", width)):
        if not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{label}: must be a positive number, got {value!r}")
        tech.check_grid(label, value)
    if gap < least_gap(kind) - 1e-9:
        raise ValueError(f"gap: {gap} um is below {least_gap(kind):.3f} um, the least the kit's rules allow")
    if width < ring_width() - 1e-9:
        raise ValueError(f"width: {width} um is below {ring_width():.2f} um, rules Cnt.a and Cnt.c")

    cell = new_cell(layout, name)
    cell.insert(db.CellInstArray(inner.cell.cell_index(), db.Trans()))
    # an inner ring's port keeps its shapes under another name, so "ring" is always this ring
    ports = {("inner_" + net if net == "ring" else net): list(shapes) for net, shapes in inner.ports.items()}
    drawn = Drawn(cell, ports, list(inner.devices))

    # ring sides, horizontal ones across the corners
    box = inner.cell.bbox()
    hole = db.Box(box.left - dbu(gap), box.bottom - dbu(gap), box.right + dbu(gap), box.top + dbu(gap))
    hole = db.Box(-snap_up(-hole.left / 1000), -snap_up(-hole.bottom / 1000), snap_up(hole.right / 1000), snap_up(hole.top / 1000))
    side = dbu(width)
    outer = hole.enlarged(side, side)
    sides = [db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
             db.Box(outer.left, hole.top, outer.right, outer.top)]
    space = dbu(rule("Cnt.b"))
    sides += [db.Box(outer.left, hole.bottom + space, hole.left, hole.top - space),
              db.Box(hole.right, hole.bottom + space, outer.right, hole.top - space)]
    for piece in sides:
        tap(cell, piece, kind)
    for piece in (db.Box(outer.left, hole.bottom, hole.left, hole.top), db.Box(hole.right, hole.bottom, outer.right, hole.top)):
        shape(cell, "Activ", piece)
        shape(cell, "Metal1", piece)
        if kind == "p":
            shape(cell, "pSD", piece.enlarged(dbu(rule("pSD.c1")), dbu(rule("pSD.c1"))))
    for piece in sides:
        drawn.add_port("ring", "Metal1", piece)

    # well under an n ring
    if kind == "n":
        well = dbu(rule("NW.e"))
        shape(cell, "NWell", outer.enlarged(well, well))
    return drawn
