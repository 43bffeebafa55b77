"""Complementary cross-coupled pair"""

import klayout.db as db

from saket import route
from saket.devices import Drawn, mos, positive
from saket.primitives.guard_ring import guard_ring
from saket.route import new_cell, shape
from saket.tech import dbu, rule, snap_up

# A drives outp and is gated by outn, B the other way round
DRAINS = {"A": "outp", "B": "outn"}
GATES = {"A": "outn", "B": "outp"}


def centroid_order(units):
    """ABBA repeated over 2 * units fingers pairs, so each device's pairs share a centroid."""
    pattern = "ABBA" * (units // 2) + ("AB" if units % 2 else "")
    return "".join(letter * 2 for letter in pattern)


def fingers_of(name, width, finger):
    positive(name, width)
    positive(name.replace("width", "finger"), finger)
    count = width / finger
    if abs(count - round(count)) > 1e-6 or round(count) % 2:
        raise ValueError(f"{name}: {width} um is not an even number of {finger} um fingers")
    return round(count)


def cross_pair(layout, name, n_width=40.0, p_width=120.0, length=0.13, n_finger=2.0, p_finger=6.0, strap=0.4):
    """NMOS pair to tail and PMOS pair to vdd, each half in its own ring, drains and gates crossed.

    Widths are per device in um. Both halves use the same finger count per device, so the two
    rows line up; ports are outp, outn (Metal3 straps), tail (Metal2), vdd and vss (ring Metal1).
    """
    n_count = fingers_of("n_width", n_width, n_finger)
    p_count = fingers_of("p_width", p_width, p_finger)
    if n_count != p_count:
        raise ValueError(f"p_finger: {p_count} PMOS fingers per device against {n_count} NMOS; "
                         "choose fingers so that both halves have the same count")
    order = centroid_order(n_count // 2)

    # tracks cross at the middle of each row, A hopping over in the NMOS row and B in the PMOS row,
    # so that the Metal3 hops are shared out between outp and outn
    nmos = mos(layout, f"{name}_nmos", "nmos", n_finger, length, order, crossed="A")
    pmos = mos(layout, f"{name}_pmos", "pmos", p_finger, length, order, crossed="B")
    n_half = guard_ring(layout, f"{name}_nring", nmos, "p")
    p_half = guard_ring(layout, f"{name}_pring", pmos, "n")

    cell = new_cell(layout, name)
    drawn = Drawn(cell)

    # PMOS half above the NMOS half, centred on it
    n_box, p_box = n_half.cell.bbox(), p_half.cell.bbox()
    lift = n_box.top + dbu(rule("NW.f")) + dbu(0.6) - p_box.bottom
    shift = snap_up(((n_box.center().x - p_box.center().x)) / 1000)
    cell.insert(db.CellInstArray(n_half.cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(p_half.cell.cell_index(), db.Trans(shift, snap_up(lift / 1000))))
    moved = db.Trans(shift, snap_up(lift / 1000))
    p_ports = {net: [(layer, box.transformed(moved)) for layer, box in shapes] for net, shapes in p_half.ports.items()}

    # straps for outp at the left and outn at the right, each fed from the track pieces on its own side
    extent = cell.bbox()
    width = dbu(strap)
    clear = dbu(0.3)
    left_x = extent.left - clear - width // 2
    right_x = extent.right + clear + width // 2
    strap_x = {"outp": left_x, "outn": right_x}
    reach = {"outp": [], "outn": []}
    for ports in (n_half.ports, p_ports):
        for device in "AB":
            for net, key in ((DRAINS[device], f"{device}.d"), (GATES[device], f"{device}.g")):
                pieces = [b for layer, b in ports[key] if layer == "Metal2"]
                box = pieces[0] if net == "outp" else pieces[-1]
                y = box.center().y
                x = strap_x[net]
                if net == "outp":
                    shape(cell, "Metal2", db.Box(x, box.bottom, box.left, box.top))
                else:
                    shape(cell, "Metal2", db.Box(box.right, box.bottom, x, box.top))
                route.via(cell, "Metal2", x, y)
                reach[net].append(y)
    pad = route.landing("Metal3", "Via2") // 2
    for net, ys in reach.items():
        box = db.Box(strap_x[net] - width // 2, min(ys) - pad, strap_x[net] + width // 2, max(ys) + pad)
        shape(cell, "Metal3", box)
        drawn.add_port(net, "Metal3", box)

    # tail: the NMOS source bus brought below its ring on Metal2
    bus = n_half.port("s", "Metal1")
    bar = db.Box(bus.left, bus.bottom, bus.right, bus.top)
    shape(cell, "Metal2", bar)
    route.via_row(cell, "Metal1", bar)
    ring_bottom = min(b.bottom for layer, b in n_half.ports["ring"])
    stem = db.Box(bus.center().x - width // 2, ring_bottom - dbu(0.3) - width, bus.center().x + width // 2, bus.top)
    shape(cell, "Metal2", stem)
    drawn.add_port("tail", "Metal2", db.Box(stem.left, stem.bottom, stem.right, stem.bottom + width))

    # vdd: the PMOS source bus joined to its ring
    bus = [b for layer, b in p_ports["s"] if layer == "Metal1"][0]
    ring_inner = max(b.top for layer, b in p_ports["ring"] if b.width() > b.height() and b.top <= bus.bottom)
    shape(cell, "Metal1", db.Box(bus.left, ring_inner, bus.right, bus.bottom))
    for layer, box in p_ports["ring"]:
        drawn.add_port("vdd", layer, box)
    for layer, box in n_half.ports["ring"]:
        drawn.add_port("vss", layer, box)

    drawn.devices = [dict(device, half="nmos") for device in nmos.devices] + [dict(device, half="pmos") for device in pmos.devices]
    return drawn
