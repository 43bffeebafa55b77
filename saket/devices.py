"""MOS transistors, resistors, capacitors, taps and contacts"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from saket import models, tech
from saket.route import cut, metal_space, metal_width, new_cell, shape, via_size
from saket.tech import dbu, rule, snap_up

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "sg13_lv_nmos": "sg13_lv_nmos", "sg13_lv_pmos": "sg13_lv_pmos"}


@dataclass
class Drawn:
    """A drawn cell, its ports (net to metal shapes) and its devices."""
    cell: db.Cell
    ports: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    def add_port(self, net, layer, box):
        self.ports.setdefault(net, []).append((layer, box))

    def port(self, net, layer=None):
        """The first shape of a net, on a given metal if named."""
        for name, box in self.ports.get(net, []):
            if layer in (None, name):
                return box
        raise KeyError(f"{self.cell.name} has no port {net}" + (f" on {layer}" if layer else ""))


def model_name(kind):
    try:
        return MODELS[kind]
    except KeyError:
        raise ValueError(f"kind: unknown device {kind!r}, expected nmos or pmos") from None


def positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be a positive number, got {value!r}")


def at_least(name, value, least, rule_name):
    if value < least - 1e-9:
        raise ValueError(f"{name}: {value} um is below {round(least, 6)} um, rule {rule_name}")


def contact_column(cell, x, y0, y1, layer="Activ"):
    """Contacts centred on x filling y0..y1 (dbu) with the kit's enclosure; returns (first, last) contact edges."""
    size, space = dbu(rule("Cnt.a")), dbu(rule("Cnt.b"))
    inset = dbu(rule("Cnt.c") if layer == "Activ" else rule("Cnt.d"))
    room = y1 - y0 - 2 * inset
    if room < size:
        raise ValueError(f"contact: {(y1 - y0) / 1000} um leaves no room for a contact")
    count = (room + space) // (size + space)
    span = count * size + (count - 1) * space
    start = y0 + inset + (room - span) // 2
    start -= start % dbu(tech.GRID)
    half = size // 2
    for step in range(count):
        bottom = start + step * (size + space)
        shape(cell, "Cont", db.Box(x - half, bottom, x + half, bottom + size))
    return start, start + span


def contact_row(cell, y, x0, x1, layer="Activ"):
    """Contacts centred on y filling x0..x1 (dbu)."""
    size, space = dbu(rule("Cnt.a")), dbu(rule("Cnt.b"))
    inset = dbu(rule("Cnt.c") if layer == "Activ" else rule("Cnt.d"))
    room = x1 - x0 - 2 * inset
    if room < size:
        raise ValueError(f"contact: {(x1 - x0) / 1000} um leaves no room for a contact")
    count = (room + space) // (size + space)
    span = count * size + (count - 1) * space
    start = x0 + inset + (room - span) // 2
    start -= start % dbu(tech.GRID)
    half = size // 2
    for step in range(count):
        left = start + step * (size + space)
        shape(cell, "Cont", db.Box(left, y - half, left + size, y + half))


def tap(cell, box, kind):
    """A tap on Activ with a contact row and Metal1: kind p ties the substrate, n an NWell."""
    if kind not in ("p", "n"):
        raise ValueError(f"kind: tap kind must be p or n, got {kind!r}")
    thinnest = dbu(rule("Cnt.a") + 2 * rule("Cnt.c"))
    if min(box.width(), box.height()) < thinnest:
        raise ValueError(f"box: a tap must be at least {thinnest / 1000} um wide for its contacts")
    shape(cell, "Activ", box)
    shape(cell, "Metal1", box)
    if kind == "p":
        shape(cell, "pSD", box.enlarged(dbu(rule("pSD.c1")), dbu(rule("pSD.c1"))))
    if box.width() >= box.height():
        contact_row(cell, box.center().y, box.left, box.right)
    else:
        contact_column(cell, box.center().x, box.bottom, box.top)


def _parse_fingers(fingers):
    if isinstance(fingers, int) and not isinstance(fingers, bool):
        if fingers < 1:
            raise ValueError(f"fingers: must be at least 1, got {fingers}")
        return "A" * fingers
    if not isinstance(fingers, str) or not fingers or not fingers.isalpha() or not fingers.isupper():
        raise ValueError(f"fingers: a finger count or a string of device letters, got {fingers!r}")
    return fingers


@dataclass
class Row:
    """A placed row of fingers: its cell, the positions in dbu that routing needs and the track heights chosen."""
    cell: db.Cell
    model: str
    w: float
    l: float
    order: str
    dummies: int
    crossed: str | None
    devices: list
    activ: db.Box
    centres: list
    middle: int
    pitch: int
    strip: int
    track: int
    drain_y: dict
    gate_y: dict
    bus_bottom: int
    bus_top: int
    strip_high: int
    drain_low: int
    drain_high: int
    pad_low: int
    comb_top: int
    sources: list
    drains: list
    gates: list
    combs: list
    bus: db.Box | None = None
    tracks: dict = field(default_factory=dict)
    routed: bool = False

    def track_y(self, heights, device, x):
        """The height of a device's track at x, which is the other device's right of the middle when crossed."""
        if self.crossed is None or x < self.middle:
            return heights[device]
        return heights[self.devices[1 - self.devices.index(device)]]


def mos(layout, name, kind, w, l, fingers, dummies=1, crossed=None, tracks=None):
    """Fingers in a row on one Activ, sources shared, each drain shared by two fingers of one device.

    w is the width of one finger and l the gate length, in um. fingers is a count for a single
    device A, or a string with one letter a finger ("AABBBBAA"). Region 0, 2, 4 ... is the common
    source, region 1, 3 ... the drain of the fingers on both its sides. Sources join on a Metal1
    bus below the row; each device has a Metal2 drain track over the row and a Metal2 gate track
    above it. Dummy fingers at both ends have gate, source and drain on the source net.

    crossed names one of exactly two devices. Its tracks then change places with the other's at the
    middle of the row, hopping over on Metal3 while the other's drop on Metal2, so that both devices
    see the same tracks; each track port is then a left and a right piece.

    tracks gives the order of the devices' tracks from the row upwards, first appearance by default.

    It runs mos_place, mos_route and mos_ports in turn. A block that places several rows before
    routing them can call the three itself.
    """
    row = mos_place(layout, name, kind, w, l, fingers, dummies, crossed, tracks)
    mos_route(row)
    return mos_ports(row)


def mos_place(layout, name, kind, w, l, fingers, dummies=1, crossed=None, tracks=None):
    """Check the arguments of mos and draw its devices: Activ, poly, contacts, gate heads, dummies and implants.

    Returns the Row for mos_route, with no metal drawn yet.
    """
    model = model_name(kind)
    positive("w", w)
    positive("l", l)
    tech.check_grid("w", w)
    tech.check_grid("l", l)
    at_least("l", l, rule("Gat.a1" if "nmos" in model else "Gat.a2"), "Gat.a1" if "nmos" in model else "Gat.a2")
    at_least("w", w, rule("Cnt.a") + 2 * rule("Cnt.c"), "Cnt.a and Cnt.c")
    order = _parse_fingers(fingers)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"dummies: a count of 0 or more, got {dummies!r}")
    if dummies and len(order) % 2:
        raise ValueError(f"dummies: need an even finger count so that both ends are sources, got {len(order)}")
    for region in range(1, len(order), 2):
        if order[region - 1] != order[region]:
            raise ValueError(f"fingers: fingers {region - 1} and {region} share a drain but are devices "
                             f"{order[region - 1]} and {order[region]}")
    devices = list(dict.fromkeys(order))
    if tracks is not None:
        if not isinstance(tracks, str) or sorted(tracks) != sorted(devices):
            raise ValueError(f"tracks: the row's devices {''.join(devices)} once each, in the order of their tracks, "
                             f"got {tracks!r}")
        devices = list(tracks)
    if crossed is not None:
        if len(devices) != 2 or crossed not in devices:
            raise ValueError(f"crossed: must name one of exactly two devices, got {crossed!r} for {''.join(devices)}")
        if len(order) % 4:
            raise ValueError(f"crossed: needs a multiple of 4 fingers so that a source sits at the middle, got {len(order)}")

    width, length = dbu(w), dbu(l)
    cont, to_gate, in_activ = dbu(rule("Cnt.a")), dbu(rule("Cnt.f")), dbu(rule("Cnt.c"))
    half_gap = cont // 2 + to_gate
    pitch = length + 2 * half_gap
    total = len(order) + 2 * dummies
    strip = max(metal_width("Metal1"), dbu(rule("V1.a") + 2 * rule("V1.c")))
    endcap = dbu(rule("M1.c1"))
    track = max(metal_width("Metal2"), dbu(rule("V1.a") + 2 * rule("Mn.c")))
    track_pitch = track + dbu(rule("Mn.b"))
    via_half = dbu(rule("V1.a")) // 2
    via_cap = dbu(rule("V1.c1"))

    # refuse a crossing with no room before anything is drawn
    end = via_size("Via2") // 2 + dbu(rule("Vn.c1"))
    if crossed is not None and pitch - end - track // 2 < metal_space("Metal2"):
        raise ValueError(f"crossed: l = {l} um leaves no room for the crossing")

    cell = new_cell(layout, name)

    # regions and fingers along x, region 0 at the left end
    centres = [region * pitch for region in range(total + 1)]
    left_edges = [centres[finger] + half_gap for finger in range(total)]
    activ = db.Box(centres[0] - cont // 2 - in_activ, 0, centres[-1] + cont // 2 + in_activ, width)
    shape(cell, "Activ", activ)

    # contact columns
    bottom, top = None, None
    for centre in centres:
        bottom, top = contact_column(cell, centre, 0, width)
    strip_low, strip_high = bottom - endcap, top + endcap

    # drain tracks over the row
    drain_y = {}
    span = len(devices) * track + (len(devices) - 1) * (track_pitch - track)
    first = width // 2 - span // 2 + track // 2
    for index, device in enumerate(devices):
        drain_y[device] = snap_up((first + index * track_pitch) / 1000)
    drain_low = min(strip_low, min(drain_y.values()) - via_half - via_cap)
    drain_high = max(strip_high, max(drain_y.values()) + via_half + via_cap)

    # a narrow finger's drain strip is stretched to the least Metal1 area
    short = rule("M1.d") / (strip / 1000) - (drain_high - drain_low) / 1000
    if short > 0:
        drain_low, drain_high = drain_low - snap_up(short / 2), drain_high + snap_up(short / 2)

    # source bus below, gate row above
    bus_top = drain_low - dbu(rule("M1.e"))
    bus_bottom = bus_top - max(dbu(0.4), metal_width("Metal1"))
    poly_cap, poly_in = dbu(rule("Gat.c")), dbu(rule("Cnt.d"))
    gate_row = max(width + dbu(rule("Gat.d")), width + dbu(rule("Cnt.e")) - poly_in,
                   drain_high + metal_space("Metal1") + endcap - poly_in)
    gate_row = snap_up(gate_row / 1000)
    row_top = gate_row + cont + 2 * poly_in
    contact_y = gate_row + poly_in + cont // 2
    pad_low = contact_y - cont // 2 - endcap
    gate_first = max(row_top, contact_y + cont // 2 + endcap) + metal_space("Metal2") + track // 2
    gate_y = {device: snap_up((gate_first + index * track_pitch) / 1000) for index, device in enumerate(devices)}

    # poly fingers
    for finger in range(total):
        shape(cell, "GatPoly", db.Box(left_edges[finger], -poly_cap, left_edges[finger] + length, row_top))

    def gate_contact(x):
        half = cont // 2
        shape(cell, "Cont", db.Box(x - half, contact_y - half, x + half, contact_y + half))

    # sources and drains of the real fingers
    sources, drains = [], []
    for region in range(dummies, dummies + len(order) + 1):
        local = region - dummies
        if local % 2 == 0:
            sources.append(centres[region])
        else:
            drains.append((order[local - 1], centres[region]))

    # gate bridges over each drain, or a head on a lone last finger
    gates = []
    for local in range(0, len(order), 2):
        left = left_edges[dummies + local]
        if local + 1 < len(order):
            x = centres[dummies + local + 1]
            right = left_edges[dummies + local + 1] + length
        else:
            x = left + length // 2
            head = max(length, cont + 2 * poly_in) // 2
            left, right = x - head, x + head
        shape(cell, "GatPoly", db.Box(left, gate_row, right, row_top))
        gate_contact(x)
        gates.append((order[local], x))

    # dummies: gate combs contacted over their outer regions
    combs = []
    for side in ("left", "right"):
        if not dummies:
            break
        if side == "left":
            fingers_here, outer = range(0, dummies), range(0, dummies)
        else:
            fingers_here, outer = range(total - dummies, total), range(total - dummies + 1, total + 1)
        lefts = [left_edges[f] for f in fingers_here] + [centres[r] - cont // 2 - poly_in for r in outer]
        rights = [left_edges[f] + length for f in fingers_here] + [centres[r] + cont // 2 + poly_in for r in outer]
        shape(cell, "GatPoly", db.Box(min(lefts), gate_row, max(rights), row_top))
        for region in outer:
            gate_contact(centres[region])
            combs.append(centres[region])

    # implant and well of a PMOS
    if "pmos" in model:
        grow = dbu(max(rule("pSD.c"), rule("pSD.i")))
        shape(cell, "pSD", activ.enlarged(grow, grow))
        well = dbu(rule("NW.c"))
        shape(cell, "NWell", activ.enlarged(well, well))

    return Row(cell=cell, model=model, w=w, l=l, order=order, dummies=dummies, crossed=crossed, devices=devices,
               activ=activ, centres=centres, middle=centres[total // 2], pitch=pitch, strip=strip, track=track,
               drain_y=drain_y, gate_y=gate_y, bus_bottom=bus_bottom, bus_top=bus_top, strip_high=strip_high,
               drain_low=drain_low, drain_high=drain_high, pad_low=pad_low, comb_top=contact_y + cont // 2 + endcap,
               sources=sources, drains=drains, gates=gates, combs=combs)


def mos_route(row):
    """Draw the metal of a placed row: Metal1 strips, Via1 cuts, the source bus and the Metal2 tracks.

    A crossed row also gets its Metal3 hop and Metal2 drop. A row is routed once.
    """
    if not isinstance(row, Row):
        raise ValueError(f"row: expected a Row from mos_place, got {type(row).__name__}")
    if row.routed:
        raise ValueError(f"row: {row.cell.name} is already routed, a second route would draw its metal twice")
    cell, strip, track, middle, pitch = row.cell, row.strip, row.track, row.middle, row.pitch
    via_half, via_cap = dbu(rule("V1.a")) // 2, dbu(rule("V1.c1"))

    # source strips down to the bus, drain strips with their vias
    for x in row.sources:
        shape(cell, "Metal1", db.Box(x - strip // 2, row.bus_bottom, x + strip // 2, row.strip_high))
    for device, x in row.drains:
        shape(cell, "Metal1", db.Box(x - strip // 2, row.drain_low, x + strip // 2, row.drain_high))
        cut(cell, "Via1", x, row.track_y(row.drain_y, device, x))

    # gate pads up to their tracks
    for device, x in row.gates:
        top = row.track_y(row.gate_y, device, x)
        shape(cell, "Metal1", db.Box(x - strip // 2, row.pad_low, x + strip // 2, top + via_half + via_cap))
        cut(cell, "Via1", x, top)

    # dummy gates down to the bus
    for x in row.combs:
        shape(cell, "Metal1", db.Box(x - strip // 2, row.bus_bottom, x + strip // 2, row.comb_top))

    # Metal3 hop for the crossed device and Metal2 step for the other
    end = via_size("Via2") // 2 + dbu(rule("Vn.c1"))
    upper = metal_width("Metal3")

    def hop(left_y, right_y):
        for x, y in ((middle - pitch, left_y), (middle + pitch, right_y)):
            cut(cell, "Via2", x, y)
        shape(cell, "Metal3", db.Box(middle - pitch - end, left_y - upper // 2, middle + upper // 2, left_y + upper // 2))
        shape(cell, "Metal3", db.Box(middle - upper // 2, min(left_y, right_y) - upper // 2, middle + upper // 2, max(left_y, right_y) + upper // 2))
        shape(cell, "Metal3", db.Box(middle - upper // 2, right_y - upper // 2, middle + pitch + end, right_y + upper // 2))

    def drop(left_y, right_y):
        shape(cell, "Metal2", db.Box(middle - pitch, left_y - track // 2, middle + track // 2, left_y + track // 2))
        shape(cell, "Metal2", db.Box(middle - track // 2, min(left_y, right_y) - track // 2, middle + track // 2, max(left_y, right_y) + track // 2))
        shape(cell, "Metal2", db.Box(middle - track // 2, right_y - track // 2, middle + pitch, right_y + track // 2))

    # buses and tracks
    activ = row.activ
    row.bus = shape(cell, "Metal1", db.Box(activ.left, row.bus_bottom, activ.right, row.bus_top))
    for device in row.devices:
        for net, ys in ((f"{device}.d", row.drain_y), (f"{device}.g", row.gate_y)):
            y = ys[device]
            pieces = row.tracks.setdefault(net, [])
            if row.crossed is None:
                pieces.append(shape(cell, "Metal2", db.Box(activ.left, y - track // 2, activ.right, y + track // 2)))
                continue
            right_y = row.track_y(ys, device, activ.right)
            pieces.append(shape(cell, "Metal2", db.Box(activ.left, y - track // 2, middle - pitch + end, y + track // 2)))
            pieces.append(shape(cell, "Metal2", db.Box(middle + pitch - end, right_y - track // 2, activ.right, right_y + track // 2)))
            if device == row.crossed:
                hop(y, right_y)
            else:
                drop(y, right_y)
    row.routed = True


def mos_ports(row):
    """The Drawn record of a routed row: the source bus, each device's drain and gate tracks, and its devices."""
    if not isinstance(row, Row):
        raise ValueError(f"row: expected a Row from mos_place, got {type(row).__name__}")
    if not row.routed:
        raise ValueError(f"row: {row.cell.name} is not routed yet, so it has no metal to name as ports")
    drawn = Drawn(row.cell)
    drawn.add_port("s", "Metal1", row.bus)
    for net, pieces in row.tracks.items():
        for box in pieces:
            drawn.add_port(net, "Metal2", box)

    # one dummy record for each end, then the devices in finger order
    if row.dummies:
        for _ in range(2):
            drawn.devices.append(dict(name="dummy", model=row.model, w=row.w, l=row.l, fingers=row.dummies, dummy=True))
    for device in row.devices:
        count = row.order.count(device)
        drawn.devices.append(dict(name=device, model=row.model, w=round(row.w * count, 6), l=row.l, fingers=count, dummy=False))
    return drawn


def rppd(layout, name, w, l):
    """One straight rppd resistor, body w by l um along y from 0, contact heads below and above.

    Ports a (bottom head) and b (top head) are the Metal1 over the contacts.
    """
    positive("w", w)
    positive("l", l)
    tech.check_grid("w", w)
    tech.check_grid("l", l)
    at_least("w", w, rule("Rppd.a"), "Rppd.a")
    at_least("l", l, rule("Rppd.e"), "Rppd.e")

    cell = new_cell(layout, name)
    drawn = Drawn(cell)
    width, length = dbu(w), dbu(l)
    cont, poly_in, to_block = dbu(rule("Cnt.a")), dbu(rule("Cnt.d")), dbu(rule("Rppd.c"))
    endcap = dbu(rule("M1.c1"))
    head = to_block + cont + poly_in
    block = dbu(rule("Sal.c"))
    implant = dbu(rule("Rppd.b"))

    # body and its salicide block
    shape(cell, "PolyRes", db.Box(0, 0, width, length))
    shape(cell, "SalBlock", db.Box(-block, 0, width + block, length))

    # contact heads on plain poly
    for port, low, contact_y in (("a", -head, -to_block - cont // 2), ("b", length, length + to_block + cont // 2)):
        shape(cell, "GatPoly", db.Box(0, low, width, low + head))
        contact_row(cell, contact_y, 0, width, layer="GatPoly")
        pad = db.Box(poly_in - endcap, contact_y - cont // 2 - endcap, width - poly_in + endcap, contact_y + cont // 2 + endcap)
        shape(cell, "Metal1", pad)
        drawn.add_port(port, "Metal1", pad)

    # implant and extraction block over the whole resistor
    cover = max(implant, block)
    shape(cell, "pSD", db.Box(-cover, -head - implant, width + cover, length + head + implant))
    shape(cell, "EXTBlock", db.Box(-cover, -head - implant, width + cover, length + head + implant))
    drawn.devices.append(dict(name="R", model="rppd", w=w, l=l, dummy=False))
    return drawn


def mim_size(value, temp=37.0, corner="typ"):
    """Width and length in um, on the grid, of the square cap_cmim nearest a capacitance in F."""
    positive("value", value)
    side = round(models.cmim_side(value, temp, corner) / tech.GRID) * tech.GRID
    least = math.ceil(max(rule("Mim.a"), rule("Mim.f") ** 0.5) / tech.GRID - 1e-9) * tech.GRID
    side = round(max(side, least), 3)
    if side * side > rule("Mim.g") + 1e-9:
        raise ValueError(f"value: {value} F needs {side} um square, above the largest MIM of {rule('Mim.g')} um2")
    return side, side


def mim(layout, name, value=None, w=None, l=None):
    """One cap_cmim, either of a capacitance in F or of w by l um, with its MIM from (0, 0).

    Port top is the TopMetal1 over the Vmim array (the model's first terminal), bottom the Metal5 plate.
    """
    if value is not None:
        if w is not None or l is not None:
            raise ValueError("value: give a capacitance or w and l, not both")
        w, l = mim_size(value)
    elif w is None or l is None:
        raise ValueError("value: give a capacitance or both w and l")
    for label, size in (("w", w), ("l", l)):
        positive(label, size)
        tech.check_grid(label, size)
        at_least(label, size, rule("Mim.a"), "Mim.a")
    if w * l < rule("Mim.f") - 1e-9 or w * l > rule("Mim.g") + 1e-9:
        raise ValueError(f"w, l: {w} by {l} um is outside the MIM area rules Mim.f and Mim.g")

    cell = new_cell(layout, name)
    drawn = Drawn(cell)
    width, length = dbu(w), dbu(l)
    plate = db.Box(0, 0, width, length)
    shape(cell, "MIM", plate)

    # bottom plate
    bottom = shape(cell, "Metal5", plate.enlarged(dbu(rule("Mim.c")), dbu(rule("Mim.c"))))
    drawn.add_port("bottom", "Metal5", bottom)

    # Vmim array centred in the plate, at the pitch that the kit's own cells use
    size, inset, pitch = dbu(rule("TV1.a")), dbu(rule("Mim.d")), dbu(rule("TV1.a") + 0.84)
    columns = max(1, (width - 2 * inset - size) // pitch + 1)
    rows = max(1, (length - 2 * inset - size) // pitch + 1)
    step = dbu(tech.GRID)
    x0 = (width - (columns - 1) * pitch - size) // (2 * step) * step
    y0 = (length - (rows - 1) * pitch - size) // (2 * step) * step
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            shape(cell, "Vmim", db.Box(x, y, x + size, y + size))

    # top plate over the array, at least TopMetal1's width
    cover = dbu(rule("TV1.d"))
    array = db.Box(x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size).enlarged(cover, cover)
    least = dbu(rule("TM1.a"))
    grow_x, grow_y = max(0, least - array.width()), max(0, least - array.height())
    top = shape(cell, "TopMetal1", array.enlarged(-(-grow_x // (2 * step)) * step, -(-grow_y // (2 * step)) * step))
    drawn.add_port("top", "TopMetal1", top)
    drawn.devices.append(dict(name="C", model="cap_cmim", w=w, l=l, dummy=False))
    return drawn
