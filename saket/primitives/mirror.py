"""Current mirror with dummies"""

import klayout.db as db

from saket.devices import Drawn, model_name, mos
from saket.primitives.guard_ring import guard_ring
from saket.route import cut, new_cell, shape
from saket.tech import dbu, rule

STYLES = ("centroid", "interdigitated")
RING = {"nmos": ("p", "vss"), "pmos": ("n", "vdd")}


def count(name, value, least):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{name}: a whole number of at least {least}, got {value!r}")


def placement(ratio, units, style):
    """One letter per unit (finger pair): A the reference, B the output."""
    count("ratio", ratio, 1)
    count("units", units, 1)
    if style not in STYLES:
        raise ValueError(f"style: {style!r} is not one of {', '.join(STYLES)}")
    reference, output = units, ratio * units

    # place each reference unit in the middle of its own group of output units
    if style == "interdigitated":
        group = "B" * (ratio // 2) + "A" + "B" * (ratio - ratio // 2)
        return group * units

    # gather the reference units at the centre and split the output units around them
    if output % 2 == 0:
        side = "B" * (output // 2)
        return side + "A" * reference + side
    if reference % 2 == 0:
        side, half = "B" * (output // 2), "A" * (reference // 2)
        return side + half + "B" + half + side
    raise ValueError(f"units: {units} units at ratio 1:{ratio} give odd counts of both devices, "
                     "which no symmetric row holds; use an even number of units")


def mirror(layout, name, kind, w, l, ratio, units=1, style="centroid", dummies=1):
    """A 1:ratio mirror in one row inside its own guard ring.

    A unit is one finger pair around a shared drain, w the finger width and l the gate length in um.
    The reference A has units pairs and is diode-connected, the output B has ratio * units pairs.
    Ports: in (reference drain and the common gate, Metal3 straps and Metal2 tracks), out (Metal2
    track), and vss for an NMOS mirror or vdd for a PMOS one (ring Metal1, joined to the sources).
    """
    model = model_name(kind)
    kind = "nmos" if "nmos" in model else "pmos"
    pairs = placement(ratio, units, style)
    count("dummies", dummies, 1)
    fingers = "".join(letter * 2 for letter in pairs)

    row = mos(layout, f"{name}_row", kind, w, l, fingers, dummies)
    ring_kind, supply = RING[kind]
    ring = guard_ring(layout, f"{name}_ring", row, ring_kind)

    cell = new_cell(layout, name)
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    drawn = Drawn(cell)

    # join the reference drain to both gates with a Metal3 strap at each end of the row
    joined = [ring.port(track, "Metal2") for track in ("A.d", "A.g", "B.g")]
    width = dbu(0.3)
    via_half = dbu(rule("Vn.a")) // 2
    reach = via_half + dbu(rule("Vn.c1"))
    left, right = joined[0].left, joined[0].right
    bottom = min(track.center().y for track in joined) - reach
    top = max(track.center().y for track in joined) + reach
    for x in (left + width // 2, right - width // 2):
        strap = shape(cell, "Metal3", db.Box(x - width // 2, bottom, x + width // 2, top))
        for track in joined:
            cut(cell, "Via2", x, track.center().y)
        drawn.add_port("in", "Metal3", strap)
    for track in ("A.d", "A.g", "B.g"):
        drawn.add_port("in", "Metal2", ring.port(track, "Metal2"))
    drawn.add_port("out", "Metal2", ring.port("B.d", "Metal2"))

    # tie the source bus to the ring's lower side
    bus = ring.port("s", "Metal1")
    ring_top = max(box.top for layer, box in ring.ports["ring"] if box.width() > box.height() and box.top <= bus.bottom)
    shape(cell, "Metal1", db.Box(bus.left, ring_top, bus.right, bus.bottom))
    for layer, box in ring.ports["ring"]:
        drawn.add_port(supply, layer, box)

    roles = {"A": "reference", "B": "output"}
    drawn.devices = [dict(device, role=roles.get(device["name"], "dummy")) for device in row.devices]
    return drawn
