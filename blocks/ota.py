"""OTA block layout"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from blocks.ota_sizes import MILLER, PAIRS, RESISTORS, ROWS, SINGLES
from saket import tech
from saket.channel import Channel, Pin
from saket.devices import Drawn, mim, mos
from saket.place import Tier
from saket.primitives.bias_resistor import bias_resistor
from saket.primitives.diff_pair import diff_pair
from saket.primitives.guard_ring import guard_ring
from saket.route import label, new_cell, new_layout, shape, top_via, via_stack
from saket.tech import dbu

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm")

# ports that leave the block on the left and on the right
LEFT = ("inp", "outp", "vdd", "vcm")
RIGHT = ("inn", "outn", "vss")

# nets of the two halves, which share their channel tracks
PARTNERS = {"inp": "inn", "outp": "outn", "d1p": "d1n", "zp": "zn"}

# spacing in um
TIER_GAP = 1.2
CELL_GAP = 3.0
CHANNEL_GAP = 1.0
TRACKS = 14
RING_GAP = 0.5

# Miller capacitor pins: distance below the plate, and TopMetal1 strip width
PLATE_TAB = 2.5
TOP_DROP = 6.0
BAR = 6.0


def horizontal(box):
    return box.width() >= box.height()


def ring_sides(placed, net):
    return [box for layer, box in placed.ports(net) if layer == "Metal1" and horizontal(box)]


def tied_row(layout, name, kind, w, l, fingers, dummies, crossed=None, tracks=None):
    """A MOS row in its own guard ring, its source bus tied to the ring's lower side."""
    row = mos(layout, f"{name}_mos", kind, w, l, fingers, dummies, crossed, tracks)
    ring = guard_ring(layout, name, row, "n" if kind == "pmos" else "p")
    bus = ring.port("s", "Metal1")
    below = max(box.top for layer, box in ring.ports["ring"] if horizontal(box) and box.top <= bus.bottom)
    shape(ring.cell, "Metal1", db.Box(bus.left, below, bus.right, bus.bottom))
    return ring


def miller(layout, name, w, l):
    """A cap_cmim with both plates brought to Metal3 pads below it: bottom at the left quarter, top at the right."""
    cap = mim(layout, f"{name}_mim", w=w, l=l)
    cell = new_cell(layout, name)
    cell.insert(db.CellInstArray(cap.cell.cell_index(), db.Trans()))
    drawn = Drawn(cell)
    plate = cap.port("bottom")
    top = cap.port("top")
    step = dbu(tech.GRID)

    def pad(x, y):
        via_stack(cell, "Metal3", x, y, "Metal5")
        return shape(cell, "Metal3", db.Box(x - dbu(BAR), y - dbu(0.2), x + dbu(BAR), y + dbu(0.2)))

    # bottom plate: a Metal5 tab down to a stack
    x = (plate.left + plate.width() // 4) // step * step
    y = plate.bottom - dbu(PLATE_TAB)
    shape(cell, "Metal5", db.Box(x - dbu(0.5), y - dbu(0.5), x + dbu(0.5), plate.bottom))
    drawn.add_port("bottom", "Metal3", pad(x, y))

    # top plate: a TopMetal1 strip down past the bottom plate, then TopVia1 and a stack
    x = (plate.left + 3 * plate.width() // 4) // step * step
    y = plate.bottom - dbu(TOP_DROP)
    strip = dbu(tech.rule("TM1.a")) // 2
    shape(cell, "TopMetal1", db.Box(x - strip, y - strip, x + strip, top.bottom + strip))
    shape(cell, "TopMetal1", db.Box(min(x - strip, top.left), top.bottom, max(x + strip, top.right), top.bottom + 2 * strip))
    top_via(cell, x, y)
    drawn.add_port("top", "Metal3", pad(x, y))
    drawn.devices = cap.devices
    return drawn


def build(layout):
    """Every cell of the block, by name."""
    cells = {}
    for name, row in ROWS.items():
        fingers = "".join(letter * 2 for letter in row["pairs"])
        cells[name] = tied_row(layout, f"ota_{name}", row["kind"], row["w"], row["l"], fingers, 1, row.get("crossed"),
                               row.get("tracks"))
    for name, single in SINGLES.items():
        cells[name] = tied_row(layout, f"ota_{name}", single["kind"], single["w"], single["l"], 1, 0)
    for name, pair in PAIRS.items():
        cells[name] = diff_pair(layout, f"ota_{name}", pair["kind"], pair["width"], pair["length"], pair["finger"])
    for name, resistor in RESISTORS.items():
        cells[name] = bias_resistor(layout, f"ota_{name}", resistor["value"], resistor["w"], resistor["longest"])
    for name, cap in MILLER.items():
        cells[name] = miller(layout, f"ota_{name}", cap["w"], cap["l"])
    return cells


def row_pins(placed, row, channel, above):
    """A pin on each device's drain and gate track, near the device's own fingers, and one on the ring.

    A net of one half is left from the device's fingers in that half of the row, so that it stays on its side.
    """
    pairs = row["pairs"]
    for letter, (device, drain, gate) in row["devices"].items():
        for key, net in (("d", drain), ("g", gate)):
            places = [index for index, found in enumerate(pairs) if found == letter]
            if net in PARTNERS:
                places = [index for index in places if index < len(pairs) / 2] or places
            elif net in PARTNERS.values():
                places = [index for index in places if index >= len(pairs) / 2] or places
            pieces = [box for layer, box in placed.ports(f"{letter}.{key}") if layer == "Metal2"]
            whole = pieces[0] + pieces[-1]
            share = (sum(places) / len(places) + 1.5) / (len(pairs) + 2)
            prefer = whole.left + int(share * whole.width())

            # a crossed row's track is a left and a right piece: take the one nearer the fingers
            track = min(pieces, key=lambda box: 0 if box.left <= prefer <= box.right else
                        min(abs(box.left - prefer), abs(box.right - prefer)))
            channel.add(Pin(net, "track", track, prefer))
    side = pick_side(ring_sides(placed, "ring"), above)
    channel.add(Pin(row["source"], "metal1", side))


def pick_side(sides, above):
    return min(sides, key=lambda box: box.bottom) if above else max(sides, key=lambda box: box.top)


def ota():
    layout = new_layout()
    core = new_cell(layout, "ota_core")
    cells = build(layout)

    # tiers above the channel, nearest first: PMOS loads between the start-up sensor and the error amplifier's
    # pair, then the second stage with the nulling resistors, the reference resistor and the start-up pull-up,
    # then the Miller capacitors
    channel = Channel(core, 0, TRACKS, partners=PARTNERS)
    tiers = Tier(core, cells, dbu(CELL_GAP))
    y = channel.top + dbu(CHANNEL_GAP)
    up1 = tiers.place(y, True, ["loads", ("sensor", "error")])
    y = tiers.top + dbu(TIER_GAP)
    up2 = tiers.place(y, True, ["second", ("nulling_p", "nulling_n"), ("reference", "pullup")])
    y = tiers.top + dbu(TIER_GAP)
    up3 = tiers.place(y, True, [None, ("miller_p", "miller_n")])

    # tiers below, nearest first: input pair between the sense resistors, then the bias row
    y = channel.bottom - dbu(CHANNEL_GAP)
    down1 = tiers.place(y, False, ["input", ("sense_p", "sense_n")])
    y = tiers.bottom - dbu(TIER_GAP)
    down2 = tiers.place(y, False, ["bias"])

    # pins
    extent = core.bbox()
    channel.edges = {net: (extent.left, extent.left) for net in LEFT}
    channel.edges.update({net: (extent.right, extent.right) for net in RIGHT})
    placed = {**up1, **up2, **up3, **down1, **down2}
    above = {name: name in {**up1, **up2, **up3} for name in placed}
    for name, row in ROWS.items():
        row_pins(placed[name], row, channel, above[name])

    # start-up pull-up and sensor
    for name, single in SINGLES.items():
        here = placed[name]
        device, drain, gate = single["device"]
        channel.add(Pin(drain, "track", here.port("A.d", "Metal2")))
        channel.add(Pin(gate, "track", here.port("A.g", "Metal2")))
        channel.add(Pin(single["source"], "metal1", pick_side(ring_sides(here, "ring"), above[name])))

    # pairs: straps straight to the channel, tail by its Metal2 bar
    for name, pair in PAIRS.items():
        here = placed[name]
        for letter, strap_gate, strap_drain in (("A", "inp", "dp"), ("B", "inn", "dn")):
            gate, drain = pair["nets"][letter]
            channel.add(Pin(gate, "riser", here.port(strap_gate, "Metal3")))
            channel.add(Pin(drain, "riser", here.port(strap_drain, "Metal3")))
        channel.add(Pin(pair["tail"], "track", here.port("tail", "Metal2")))
        channel.add(Pin("vss", "metal1", pick_side(ring_sides(here, "vss"), above[name])))

    # resistors
    for name, resistor in RESISTORS.items():
        here = placed[name]
        for port, net in zip("ab", resistor["ends"]):
            channel.add(Pin(net, "pad", here.port(port, "Metal1")))
        channel.add(Pin("vss", "metal1", pick_side(ring_sides(here, "vss"), above[name])))

    # Miller capacitors
    for name, cap in MILLER.items():
        here = placed[name]
        channel.add(Pin(cap["top"], "bar", here.port("top", "Metal3")))
        channel.add(Pin(cap["bottom"], "bar", here.port("bottom", "Metal3")))

    tracks = channel.draw()

    # wrap the block in a substrate ring and take the ports across it
    block = guard_ring(layout, "ota", Drawn(core), "p", gap=RING_GAP)
    top = block.cell
    edge = top.bbox()
    for net in PORTS:
        track = tracks[net]
        if net in LEFT:
            wire = db.Box(edge.left, track.bottom, track.left, track.top)
            pin = db.Box(edge.left, track.bottom, edge.left + dbu(1.0), track.top)
        else:
            wire = db.Box(track.right, track.bottom, edge.right, track.top)
            pin = db.Box(edge.right - dbu(1.0), track.bottom, edge.right, track.top)
        shape(top, "Metal4", wire)
        label(top, "Metal4", net, pin)

    # tie the outer ring to vss where the vss track crosses it
    ring = max((box for layer, box in block.ports["ring"] if not horizontal(box)), key=lambda box: box.right)
    via_stack(top, "Metal1", ring.center().x, tracks["vss"].center().y, "Metal4")
    return layout, top


def main():
    parser = argparse.ArgumentParser(description="Write the OTA block as GDS")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    layout, top = ota()
    top.write(str(out / "ota.gds"))
    print(f"wrote {out / 'ota.gds'}")


if __name__ == "__main__":
    main()
