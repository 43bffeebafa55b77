"""Switched-capacitor bank"""

import klayout.db as db

from saket import models
from saket.devices import Drawn, mim, mos, positive
from saket.primitives.bias_resistor import bias_resistor
from saket.primitives.guard_ring import guard_ring
from saket.route import new_cell, shape, strap, via_stack
from saket.tech import dbu, rule

WEIGHTS = (1, 2, 4)
ORDER = (2, 1, 2, 0, 2, 1, 2)
LONGEST_SEGMENT = 25.0

# inverter finger width in um and finger count
INVERTER = {"nmos": (0.7, 4), "pmos": (0.7, 6)}

# grid, vertical wires, buses and gaps, in dbu
STEP = 5
JUMPER = 300
BUS = 500
NODE = 300
BUS_PITCH = 1000
GAP = 1500


def grid(value):
    return int(round(value / STEP)) * STEP


class Placed:
    """A drawn cell placed in a parent, with its ports moved along."""

    def __init__(self, parent, drawn, trans):
        parent.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        self.drawn, self.trans = drawn, trans

    def port(self, net, layer=None):
        return self.drawn.port(net, layer).transformed(self.trans)

    def ports(self, net):
        return [(layer, box.transformed(self.trans)) for layer, box in self.drawn.ports[net]]


def check_order(order):
    if not isinstance(order, (tuple, list)) or any(bit not in (0, 1, 2) or isinstance(bit, bool) for bit in order):
        raise ValueError(f"order: a sequence of bits 0, 1 and 2, got {order!r}")
    counts = tuple(list(order).count(bit) for bit in range(3))
    if counts != WEIGHTS:
        raise ValueError(f"order: bits 0, 1 and 2 must appear 1, 2 and 4 times, got {counts[0]}, {counts[1]} and {counts[2]}")
    if list(order) != list(order)[::-1]:
        raise ValueError(f"order: {''.join(map(str, order))} does not read the same from both ends")
    return tuple(order)


def line_value(width, length, count):
    """Resistance in ohm at 37 C of a bias line of count segments of width by length um, a hair under the exact
    figure so that bias_resistor does not round the count up."""
    return count * models.rppd_resistance(width, length) * (1 - 1e-9)


def check_count(name, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{name}: a whole number of at least {least}, got {value!r}")


def cap_bank(layout, name, lsb, trim=(1.0, 1.0, 1.0), finger=5.3, fingers=15, line_segments=8,
             line_length=25.0, line_width=0.5, order=ORDER):
    """A 3-bit binary bank of switched cap_cmim units between outp and outn.

    lsb is the value in F (typical, 37 C) of each of the two MIMs of a unit, and trim scales it for
    bits 0, 1 and 2. A unit's switch is an NMOS of fingers by finger um at L 0.13 um; the units of a bit
    share their switch nodes and one pair of bias lines, each line_segments rppd segments of
    line_width by line_length um, driven from the bit's inverter (PMOS source vmid, NMOS source vss).
    Ports: outp, outn (TopMetal1), b0, b1, b2 (Metal4), vmid, vdd, vss (Metal4).
    """
    positive("lsb", lsb)
    if not isinstance(trim, (tuple, list)) or len(trim) != 3:
        raise ValueError(f"trim: three factors, for bits 0, 1 and 2, got {trim!r}")
    for value in trim:
        positive("trim", value)
    check_count("fingers", fingers)
    if fingers % 2 == 0:
        raise ValueError(f"fingers: {fingers} is even; an odd count gives drain and source the same diffusion")
    positive("finger", finger)
    least = round(rule("Cnt.a") + 2 * rule("Cnt.c"), 3)
    if finger < least - 1e-9:
        raise ValueError(f"finger: {finger} um is below {least} um, rules Cnt.a and Cnt.c")
    positive("line_width", line_width)
    if line_width < rule("Rppd.a") - 1e-9:
        raise ValueError(f"line_width: {line_width} um is below {rule('Rppd.a')} um, rule Rppd.a")
    check_count("line_segments", line_segments)
    positive("line_length", line_length)
    if line_length > LONGEST_SEGMENT:
        raise ValueError(f"line_length: {line_length} um is above {LONGEST_SEGMENT} um; a longer segment hides "
                         "the line's spread capacitance from the extracted netlist")
    order = check_order(order)

    # devices
    switch = guard_ring(layout, f"{name}_switch", mos(layout, f"{name}_switch_row", "nmos", finger, 0.13, fingers, 0), "p")
    caps = [mim(layout, f"{name}_mim{bit}", lsb * trim[bit]) for bit in range(3)]
    (n_finger, n_count), (p_finger, p_count) = INVERTER["nmos"], INVERTER["pmos"]
    nmos = guard_ring(layout, f"{name}_invn", mos(layout, f"{name}_invn_row", "nmos", n_finger, 0.13, n_count, 0), "p")
    pmos = guard_ring(layout, f"{name}_invp", mos(layout, f"{name}_invp_row", "pmos", p_finger, 0.13, p_count, 0), "n")
    line = bias_resistor(layout, f"{name}_line", line_value(line_width, line_length, line_segments),
                         w=line_width, longest=line_length)

    cell = new_cell(layout, name)
    drawn = Drawn(cell)
    wires = Wires(cell)

    # switch row centred on the axis, one column a unit
    box = switch.cell.bbox()
    plate_width = max(c.port("bottom").width() for c in caps)
    top_width = max(c.port("top").width() for c in caps)
    pitch = grid(max(box.width() + GAP, plate_width + dbu(rule("Mn.b")) + 2 * BUS,
                     top_width + dbu(rule("TM1.b")) + 2 * STEP))
    lift = grid(-box.center().y)
    half = max(box.top + lift, -(box.bottom + lift))
    centres = [index * pitch for index in range(len(order))]
    switches = [Placed(cell, switch, db.Trans(grid(x - box.center().x), lift)) for x in centres]

    # bus bands above and below the row: gates then p nodes above, n nodes below at the mirrored places
    band = grid(half + dbu(0.5) + STEP)
    slot = [band + BUS_PITCH // 2 + index * BUS_PITCH for index in range(6)]
    band_top = band + 6 * BUS_PITCH
    gate_y = {bit: slot[2 * bit] for bit in range(3)}
    p_y = {bit: slot[2 * bit + 1] for bit in range(3)}
    n_y = {bit: -slot[2 * bit + 1] for bit in range(3)}
    shield_y = [-slot[2 * bit] for bit in range(3)]
    extent = {bit: [] for bit in range(3)}

    # MIM rows, plates' Metal5 a tab's length clear of the bands
    tab = dbu(1.5)
    tops = {"p": [], "n": []}
    left = []
    for index, bit in enumerate(order):
        drain_x = grid(centres[index] - pitch // 4)
        gate_x = grid(centres[index] + pitch // 4)
        extent[bit].append(drain_x)
        sw = switches[index]
        for side, sign in (("p", 1), ("n", -1)):
            cap = caps[bit]
            plate = cap.port("bottom")
            reach = band_top + tab
            if sign > 0:
                trans = db.Trans(grid(centres[index] - plate.center().x), reach - plate.bottom)
            else:
                trans = db.Trans(db.Trans.M0, grid(centres[index] - plate.center().x), -reach + plate.bottom)
            placed = Placed(cell, cap, trans)
            tops[side].append(placed.port("top"))
            near = placed.port("bottom")
            edge = near.bottom if sign > 0 else near.top

            # plate tab and its stack down to Metal3
            tab_box = db.Box(drain_x - dbu(0.5), min(edge, sign * (band_top + dbu(0.3))),
                             drain_x + dbu(0.5), max(edge, sign * (band_top + dbu(0.3))))
            shape(cell, "Metal5", tab_box)
            tab_y = sign * (band_top + dbu(0.8))
            via_stack(cell, "Metal3", drain_x, tab_y, "Metal5")

            # jumper from the switch to the plate, joined to its bit's node bus
            if sign > 0:
                start = sw.port("A.d").center().y
                via_stack(cell, "Metal2", drain_x, start, "Metal3")
                node_y = p_y[bit]
            else:
                start = sw.port("s").center().y
                via_stack(cell, "Metal1", drain_x, start, "Metal3")
                node_y = n_y[bit]
            wires.jumper(drain_x, start, tab_y)
            wires.tap(drain_x, node_y)

        # gate jumper to the bit's gate bus
        start = sw.port("A.g").center().y
        via_stack(cell, "Metal2", gate_x, start, "Metal3")
        wires.jumper(gate_x, start, gate_y[bit])
        wires.tap(gate_x, gate_y[bit])

        # ring to the vss line, through its left side
        left.append(min((b for layer, b in sw.ports("ring") if b.height() > b.width()), key=lambda b: b.left))

    # outp and outn on TopMetal1, each MIM's top plate strapped to them
    for side, sign in (("p", 1), ("n", -1)):
        plates = tops[side]
        far = max(abs(b.top) if sign > 0 else abs(b.bottom) for b in plates) + dbu(rule("TM1.b"))
        bus = db.Box(plates[0].left, sign * far, plates[-1].right, sign * (far + dbu(2.0)))
        bus = db.Box(bus.left, min(bus.bottom, bus.top), bus.right, max(bus.bottom, bus.top))
        shape(cell, "TopMetal1", bus)
        for plate in plates:
            shape(cell, "TopMetal1", db.Box(plate.left, min(plate.bottom, bus.bottom), plate.right, max(plate.top, bus.top)))
        drawn.add_port("out" + side, "TopMetal1", bus)

    # bias columns to the left of the bank, bit 0 nearest
    line_box = line.cell.bbox()
    n_box, p_box = nmos.cell.bbox(), pmos.cell.bbox()
    column = grid(max(line_box.width(), n_box.width(), p_box.width()) + GAP)
    first = grid(centres[0] - pitch // 2 - column)
    lines_y = band_top + dbu(1.0)
    ends = {}
    for bit in range(3):
        x0 = first - bit * column
        upper = Placed(cell, line, db.Trans(grid(x0 - line_box.left), grid(lines_y - line_box.bottom)))
        lower = Placed(cell, line, db.Trans(db.Trans.M0, grid(x0 - line_box.left), grid(-lines_y + line_box.bottom)))
        bias_x = grid(upper.port("b").center().x)
        centre = bias_x + dbu(0.5)

        # inverter: PMOS above the axis, NMOS below, both centred on the bias column
        p_place = Placed(cell, pmos, db.Trans(grid(centre - pmos.port("A.d").center().x), grid(dbu(0.75) - p_box.bottom)))
        n_place = Placed(cell, nmos, db.Trans(grid(centre - nmos.port("A.d").center().x), grid(-dbu(0.75) - n_box.top)))

        # bias node: both lines' far ends and both drains
        top_end, bottom_end = upper.port("b").center().y, lower.port("b").center().y
        via_stack(cell, "Metal1", bias_x, top_end, "Metal3")
        via_stack(cell, "Metal1", bias_x, bottom_end, "Metal3")
        wires.jumper(bias_x, bottom_end, top_end)
        for placed in (p_place, n_place):
            via_stack(cell, "Metal2", bias_x, placed.port("A.d").center().y, "Metal3")

        # gates to the bit's gate bus
        gate_x = centre + dbu(0.5)
        low = n_place.port("A.g").center().y
        for placed in (p_place, n_place):
            via_stack(cell, "Metal2", gate_x, placed.port("A.g").center().y, "Metal3")
        wires.jumper(gate_x, low, gate_y[bit])
        wires.tap(gate_x, gate_y[bit])

        # near ends of the lines to the bit's node buses
        for placed, node_y in ((upper, p_y[bit]), (lower, n_y[bit])):
            x, y = placed.port("a").center().x, placed.port("a").center().y
            extent[bit].append(x)
            via_stack(cell, "Metal1", x, y, "Metal3")
            wires.jumper(x, y, node_y)
            wires.tap(x, node_y)

        # NMOS source to its ring
        bus = n_place.port("s")
        below = max(b.top for layer, b in n_place.ports("ring") if b.width() > b.height() and b.top <= bus.bottom)
        shape(cell, "Metal1", db.Box(bus.left, below, bus.right, bus.bottom))

        # PMOS source to vmid, PMOS ring to vdd, NMOS ring and line rings to vss
        bus = p_place.port("s")
        ends.setdefault("vmid", []).append((bus.right - dbu(0.35), bus.center().y))
        ring = min((b for layer, b in p_place.ports("ring") if b.height() > b.width()), key=lambda b: b.left)
        ends.setdefault("vdd", []).append((ring.center().x, ring.center().y))
        ring = min((b for layer, b in n_place.ports("ring") if b.height() > b.width()), key=lambda b: b.left)
        ends.setdefault("vss", []).append((ring.center().x, ring.center().y))
        rings = []
        for placed in (upper, lower):
            side = min((b for layer, b in placed.ports("vss") if b.height() > b.width()), key=lambda b: b.left)
            rings.append(side)
        x = rings[0].center().x
        upper_y = rings[0].bottom + dbu(0.5)
        lower_y = rings[1].top - dbu(0.5)
        via_stack(cell, "Metal1", x, upper_y, "Metal3")
        via_stack(cell, "Metal1", x, lower_y, "Metal3")
        wires.jumper(x, lower_y, upper_y)
        ends["vss"].append((x, "tap"))
        for y in shield_y:
            wires.tap(x, y)
    for ring in left:
        ends["vss"].append((ring.center().x, "stack"))

    # supply lines on Metal4 through the row
    span_left = first - 2 * column
    span_right = grid(centres[-1] + pitch // 2)
    for net in ("vss", "vdd", "vmid"):
        points = ends[net]
        y = grid(next(point for x, point in points if not isinstance(point, str)))
        for x, point in points:
            if point == "tap":
                wires.tap(x, y)
            else:
                via_stack(cell, "Metal1", x, y, "Metal4")
        right = span_right if net == "vss" else max(x for x, _ in points) + dbu(1.0)
        drawn.add_port(net, "Metal4", strap(cell, "Metal4", span_left, y, right, y, BUS))

    # gate buses and vss shields across the whole cell, each node bus between two of them and no longer than it must be
    for bit in range(3):
        drawn.add_port(f"b{bit}", "Metal4", strap(cell, "Metal4", span_left, gate_y[bit], span_right, gate_y[bit], BUS))
        drawn.add_port("vss", "Metal4", strap(cell, "Metal4", span_left, shield_y[bit], span_right, shield_y[bit], BUS))
        low, high = min(extent[bit]) - dbu(0.5), max(extent[bit]) + dbu(0.5)
        strap(cell, "Metal4", low, p_y[bit], high, p_y[bit], NODE)
        strap(cell, "Metal4", low, n_y[bit], high, n_y[bit], NODE)
    wires.finish()

    drawn.devices = [dict(name=f"switch{index}", bit=bit, model="sg13_lv_nmos", w=round(finger * fingers, 6), l=0.13,
                          fingers=fingers, dummy=False) for index, bit in enumerate(order)]
    drawn.devices += [dict(name=f"cap{index}{side}", bit=bit, model="cap_cmim", w=caps[bit].devices[0]["w"],
                           l=caps[bit].devices[0]["l"], dummy=False) for index, bit in enumerate(order) for side in "pn"]
    drawn.devices += [dict(name=f"inverter{bit}", model=f"sg13_lv_{kind}", w=round(size * count, 6), l=0.13,
                           fingers=count, dummy=False) for bit in range(3) for kind, (size, count) in INVERTER.items()]
    drawn.devices += [dict(name=f"line{bit}{side}", model="rppd", w=line_width, l=line.devices[0]["l"],
                           segments=line.devices[0]["segments"], dummy=False) for bit in range(3) for side in "pn"]
    return drawn


class Wires:
    """Vertical Metal3 jumpers and the Via3 taps that join them to Metal4 lines."""

    def __init__(self, cell):
        self.cell = cell
        self.runs = []
        self.taps = []

    def jumper(self, x, y0, y1):
        self.runs.append((grid(x), grid(min(y0, y1)), grid(max(y0, y1))))

    def tap(self, x, y):
        self.taps.append((grid(x), grid(y)))

    def finish(self):
        for x, low, high in self.runs:
            strap(self.cell, "Metal3", x, low, x, high, JUMPER)
        for x, y in self.taps:
            if not any(run_x == x and low <= y <= high for run_x, low, high in self.runs):
                raise ValueError(f"tap at ({x}, {y}) lands on no jumper")
            via_stack(self.cell, "Metal3", x, y, "Metal4")
