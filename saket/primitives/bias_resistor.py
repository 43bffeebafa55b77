"""rppd bias resistor"""

import math

import klayout.db as db

from saket import models, tech
from saket.devices import Drawn, positive, rppd
from saket.primitives.guard_ring import guard_ring
from saket.route import new_cell, shape
from saket.tech import dbu, rule


def segments(value, w=1.0, longest=25.0, temp=37.0):
    """Count and length in um of equal series segments that make value ohm at temp in C."""
    positive("value", value)
    positive("longest", longest)
    positive("w", w)
    count = max(1, math.ceil(value / models.rppd_resistance(w, longest, temp)))
    length = models.rppd_length(value / count, w, temp)
    grid = tech.GRID
    length = round(round(length / grid) * grid, 6)
    if length < rule("Rppd.e") - 1e-9:
        raise ValueError(f"value: {value} ohm needs segments of {length} um, below Rppd.e {rule('Rppd.e')} um; "
                         "choose a narrower w")
    return count, length


def bias_resistor(layout, name, value, w=1.0, longest=25.0, space=1.0, dummies=1, gap=0.8, temp=37.0):
    """Equal rppd segments in series, dummy segments at both ends, in a p-tap ring.

    value is in ohm at temp (C, the typical corner's 37 by default), w, longest (the longest segment), space (between
    bodies) and gap (to the ring) in um. Ports are a, b and the ring vss, which also holds the
    dummies at both of their ends.
    """
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"dummies: a count of 0 or more, got {dummies!r}")
    positive("space", space)
    tech.check_grid("space", space)
    least = max(rule("Sal.b") + 2 * rule("Sal.c"), 0.4)
    if space < least - 1e-9:
        raise ValueError(f"space: {space} um is below {least} um, rules Sal.b and Sal.c")
    count, length = segments(value, w, longest, temp)
    tech.check_extent("value", (count + 2 * dummies) * (w + space), f"{value} ohm in {count} segments of {length} um")
    unit = rppd(layout, f"{name}_segment", w, length)

    row = new_cell(layout, f"{name}_row")
    drawn = Drawn(row)
    pitch = dbu(w) + dbu(space)
    total = count + 2 * dummies
    for index in range(total):
        row.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(index * pitch, 0)))

    def pad(index, port):
        return unit.port(port).moved(db.Vector(index * pitch, 0))

    # series links, alternating top and bottom
    for step in range(count - 1):
        left, right = dummies + step, dummies + step + 1
        port = "b" if step % 2 == 0 else "a"
        first, second = pad(left, port), pad(right, port)
        shape(row, "Metal1", db.Box(first.left, first.bottom, second.right, second.top))
    drawn.add_port("a", "Metal1", pad(dummies, "a"))
    drawn.add_port("b", "Metal1", pad(dummies + count - 1, "b" if count % 2 else "a"))

    # dummy heads strapped together outside the row
    strap = dbu(rule("M1.a")) * 2
    clear = dbu(rule("M1.b")) + dbu(rule("Sal.c"))
    outer = {}
    for side, indices in (("left", range(dummies)), ("right", range(total - dummies, total))):
        if not dummies:
            break
        pads = [pad(index, port) for index in indices for port in "ab"]
        low = min(p.bottom for p in pads)
        high = max(p.top for p in pads)
        if side == "left":
            x = pads[0].left - clear - strap
            bar = db.Box(x, low, x + strap, high)
            for p in pads:
                shape(row, "Metal1", db.Box(bar.left, p.bottom, p.right, p.top))
        else:
            x = max(p.right for p in pads) + clear
            bar = db.Box(x, low, x + strap, high)
            for p in pads:
                shape(row, "Metal1", db.Box(p.left, p.bottom, bar.right, p.top))
        shape(row, "Metal1", bar)
        outer[side] = bar

    # ring, joined to the dummy straps
    ring = guard_ring(layout, name, drawn, "p", gap=gap)
    sides = [box for layer, box in ring.ports["ring"] if box.height() > box.width()]
    for side, bar in outer.items():
        edge = min(sides, key=lambda box: abs(box.center().x - bar.center().x))
        middle = bar.center().y
        middle -= middle % dbu(tech.GRID)
        half = strap // 2
        if side == "left":
            shape(ring.cell, "Metal1", db.Box(edge.left, middle - half, bar.right, middle + half))
        else:
            shape(ring.cell, "Metal1", db.Box(bar.left, middle - half, edge.right, middle + half))
    ring.ports["vss"] = ring.ports.pop("ring")
    ring.devices = [dict(name="R", model="rppd", w=w, l=length, segments=count, dummy=False, value=value)]
    if dummies:
        ring.devices.append(dict(name="dummy", model="rppd", w=w, l=length, segments=2 * dummies, dummy=True))
    return ring
