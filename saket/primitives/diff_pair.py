"""Common-centroid differential pair"""

import klayout.db as db

from saket import route, tech
from saket.devices import Drawn, at_least, model_name, mos, positive
from saket.primitives.guard_ring import guard_ring
from saket.route import new_cell, shape
from saket.tech import GRID, dbu, rule

RING = {"nmos": ("p", "vss"), "pmos": ("n", "vdd")}

# nets of the devices: A is the inp device, B the inn device
GATES = {"A": "inp", "B": "inn"}
DRAINS = {"A": "dp", "B": "dn"}
SWAPPED = {"A": "B", "B": "A"}


def fingers_per_device(width, finger):
    positive("width", width)
    positive("finger", finger)
    count = width / finger
    if abs(count - round(count)) > 1e-6 or round(count) % 8:
        raise ValueError(f"width: {width} um is not a multiple of 8 fingers of {finger} um; "
                         "each device needs two rows of ABBA finger pairs")
    return round(count)


def row_order(count):
    """Fingers of the upper row, ABBA finger pairs repeated; the lower row is the same with A and B swapped."""
    return "".join(letter * 2 for letter in "ABBA" * (count // 8))


def gate_centres(cell):
    """Centres in dbu of the gates (GatPoly over Activ) of a cell, left to right."""
    layout = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly"))))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    gates = (poly & activ).merged()
    return sorted(polygon.bbox().center() for polygon in gates.each())


def diff_pair(layout, name, kind, width, length, finger, dummies=1, strap=0.4):
    """An NMOS or PMOS pair drawn as a cross-quad in two rows, inside its own guard ring.

    width is the width of each device, length the gate length and finger the width of one finger,
    all in um. The upper row holds ABBA finger pairs and the lower row BAAB, mirrored about the
    common source bus between them, so that A (gate inp, drain dp) and B (gate inn, drain dn)
    share a centroid in x and in y. dummies fingers end each row. Ports are inp, inn, dp and dn
    (Metal3 straps, A's at the left and B's at the right), tail (the source bus, Metal1 with a
    Metal2 bar) and the ring, vss for NMOS and vdd for PMOS.
    """
    model = model_name(kind)
    kind = "nmos" if "nmos" in model else "pmos"
    count = fingers_per_device(width, finger)
    positive("length", length)
    tech.check_grid("finger", finger)
    tech.check_grid("length", length)
    at_least("finger", finger, rule("Cnt.a") + 2 * rule("Cnt.c"), "Cnt.a and Cnt.c")
    gate_rule = "Gat.a1" if kind == "nmos" else "Gat.a2"
    at_least("length", length, rule(gate_rule), gate_rule)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise ValueError(f"dummies: a whole number of at least 1 at each row end, got {dummies!r}")
    positive("strap", strap)
    tech.check_grid("strap", strap)
    if dbu(strap) < route.landing("Metal3", "Via2"):
        raise ValueError(f"strap: {strap} um is below {route.landing('Metal3', 'Via2') / 1000} um, "
                         "the Metal3 landing of a Via2 (Vn.a and Vn.c1)")
    order = row_order(count)

    # one row cell, placed upright above the bus and mirrored below it
    row = mos(layout, f"{name}_row", kind, finger, length, order, dummies, crossed="A")
    bus = row.port("s", "Metal1")
    step = dbu(GRID)
    centre = (bus.bottom + bus.top) // (2 * step) * step
    upper = db.Trans(0, -centre)
    lower = db.Trans(db.Trans.M0, 0, centre)

    core = new_cell(layout, f"{name}_core")
    for placed in (upper, lower):
        core.insert(db.CellInstArray(row.cell.cell_index(), placed))
    drawn = Drawn(core)

    # track pieces of each net in the pair's coordinates, upper row first
    pieces = {net: [] for net in ("inp", "inn", "dp", "dn")}
    for placed, letters in ((upper, {"A": "A", "B": "B"}), (lower, SWAPPED)):
        for letter, device in letters.items():
            for key, nets in (("g", GATES), ("d", DRAINS)):
                boxes = [box.transformed(placed) for layer, box in row.ports[f"{letter}.{key}"] if layer == "Metal2"]
                pieces[nets[device]].append(boxes)

    # straps: drains inside, gates outside, A's nets fed from the left pieces and B's from the right
    extent = core.bbox()
    width_strap = dbu(strap)
    clear = route.metal_space("Metal3") + dbu(0.1)
    reach = route.landing("Metal3", "Via2") // 2
    for net, side, rank in (("dp", "left", 0), ("inp", "left", 1), ("dn", "right", 0), ("inn", "right", 1)):
        offset = clear + width_strap // 2 + rank * (width_strap + clear)
        x = extent.left - offset if side == "left" else extent.right + offset
        ys = []
        for boxes in pieces[net]:
            box = boxes[0] if side == "left" else boxes[-1]
            if side == "left":
                shape(core, "Metal2", db.Box(x, box.bottom, box.left, box.top))
            else:
                shape(core, "Metal2", db.Box(box.right, box.bottom, x, box.top))
            route.via(core, "Metal2", x, box.center().y)
            ys.append(box.center().y)
        bar = shape(core, "Metal3", db.Box(x - width_strap // 2, min(ys) - reach, x + width_strap // 2, max(ys) + reach))
        drawn.add_port(net, "Metal3", bar)

    # tail: the shared source bus with a Metal2 bar over it
    bus = bus.transformed(upper)
    bar = shape(core, "Metal2", db.Box(bus.left, bus.bottom, bus.right, bus.top))
    route.via_row(core, "Metal1", bar)
    drawn.add_port("tail", "Metal2", bar)
    drawn.add_port("tail", "Metal1", bus)

    # implant between the rows of a PMOS pair
    if kind == "pmos":
        grow = dbu(max(rule("pSD.c"), rule("pSD.i")))
        activ = db.Region(core.begin_shapes_rec(layout.layer(*tech.layer("Activ")))).bbox()
        shape(core, "pSD", activ.enlarged(grow, grow))

    # ring
    ring_kind, supply = RING[kind]
    ring = guard_ring(layout, name, drawn, ring_kind)
    ring.ports[supply] = ring.ports.pop("ring")

    # gates of each device by position, dummies at the row ends
    centres = gate_centres(row.cell)
    letters = ["dummy"] * dummies + list(order) + ["dummy"] * dummies
    if len(centres) != len(letters):
        raise RuntimeError(f"{name}: found {len(centres)} gates in the row, expected {len(letters)}")
    gates = {"A": [], "B": [], "dummy": []}
    for placed, letters_to in ((upper, {"A": "A", "B": "B"}), (lower, SWAPPED)):
        for centre_point, letter in zip(centres, letters):
            point = placed * centre_point
            device = letters_to.get(letter, "dummy")
            gates[device].append((point.x / 1000, point.y / 1000))
    ring.devices = [
        dict(name="A", role="inp", model=model, w=round(width, 6), l=length, fingers=count, dummy=False, gates=gates["A"]),
        dict(name="B", role="inn", model=model, w=round(width, 6), l=length, fingers=count, dummy=False, gates=gates["B"]),
        dict(name="dummy", role="dummy", model=model, w=round(finger * 4 * dummies, 6), l=length, fingers=4 * dummies,
             dummy=True, gates=gates["dummy"]),
    ]
    return ring
