"""VCO tail bias"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from saket import models, tech
from saket.devices import Drawn, mos
from saket.primitives.bias_resistor import bias_resistor
from saket.primitives.guard_ring import guard_ring
from saket.primitives.mirror import mirror
from saket.route import cut, label, new_cell, new_layout, shape, strap, top_cell
from saket.tech import dbu

NAME = "vco_bias"
LENGTH = 0.13
LOGIC = {"MPI": ("pmos", 1.0), "MNI": ("nmos", 0.5), "MPS": ("pmos", 4.0), "MNO": ("nmos", 1.0)}
SEGMENT = (1.0, 23.5)
SEGMENTS = 13
FINGER = (7.5, 3.0)
RATIO = 9
UNITS = 2

WIRE = dbu(0.3)
TAIL_WIRE = dbu(0.4)
RAIL = dbu(0.8)
GAP = dbu(2.0)
CLEAR = dbu(0.6)


def on_grid(value):
    step = dbu(tech.GRID)
    return value // step * step


def moved(drawn, trans):
    """Ports of a placed cell, in the parent's coordinates."""
    return {net: [(layer, box.transformed(trans)) for layer, box in shapes] for net, shapes in drawn.ports.items()}


def outline(shapes):
    """Outer edge of a ring's Metal1."""
    box = db.Box()
    for layer, piece in shapes:
        box += piece
    return box


def first(ports, net, layer):
    return next(box for name, box in ports[net] if name == layer)


def switch(layout, name, device, kind, w):
    """One finger in its own guard ring, its source bus tied to the ring, recorded as device."""
    row = mos(layout, f"{name}_mos", kind, w, LENGTH, 1, dummies=0)
    ring = guard_ring(layout, f"{name}_ring", row, "n" if kind == "pmos" else "p")
    bus = ring.port("s", "Metal1")
    ring_top = max(box.top for layer, box in ring.ports["ring"] if box.width() > box.height() and box.top <= bus.bottom)
    shape(ring.cell, "Metal1", db.Box(bus.left, ring_top, bus.right, bus.bottom))
    ring.devices = [dict(record, name=device) for record in row.devices]
    return ring


def place(cell, drawn, trans):
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    ports = moved(drawn, trans)
    return ports, outline(ports["ring" if "ring" in ports else "vss"])


def at(drawn, x, y, top=False, flip=False):
    """A translation that puts a ring's outer left edge at x and its bottom (or top) at y."""
    base = db.Trans(0, flip, 0, 0)
    ring = outline(moved(drawn, base)["ring" if "ring" in drawn.ports else "vss"])
    dx = x - ring.left
    dy = y - (ring.top if top else ring.bottom)
    return db.Trans(0, flip, dx, dy)


def tail_bias(layout, name):
    """Reference resistor, its enable switch and the 4:36 tail mirror, with ports en, tail, vdd and vss."""
    cell = new_cell(layout, name)
    drawn = Drawn(cell)

    # place the resistor flipped, so that its bias end is low and next to the mirror
    value = SEGMENTS * models.rppd_resistance(*SEGMENT, 37.0)
    resistor = bias_resistor(layout, f"{name}_resistor", value=value, w=SEGMENT[0])
    res_ports, res_ring = place(cell, resistor, at(resistor, 0, RAIL, flip=True))

    # place the mirror beside it on the same vss rail
    current = mirror(layout, f"{name}_mirror", "nmos", w=FINGER[0], l=FINGER[1], ratio=RATIO, units=UNITS)
    mirror_ports, mirror_ring = place(cell, current, at(current, res_ring.right + GAP, RAIL))

    # draw vss along the bottom and vdd just above the resistor ring
    vdd_bottom = res_ring.top + CLEAR
    right = mirror_ring.right
    vss_rail = shape(cell, "Metal1", db.Box(0, 0, right, RAIL))
    vdd_rail = shape(cell, "Metal1", db.Box(0, vdd_bottom, right, vdd_bottom + RAIL))
    top = vdd_rail.top

    # stack each switch over the mirror, NMOS low and PMOS against the vdd rail, switch column first
    devices = {device: switch(layout, f"{name}_{device.lower()}", device, *LOGIC[device]) for device in LOGIC}
    ports, rings = {}, {}
    column = mirror_ring.left + dbu(1.0)
    for pair in (("MNO", "MPS"), ("MNI", "MPI")):
        low, high = (devices[device] for device in pair)
        ports[pair[0]], rings[pair[0]] = place(cell, low, at(low, column, mirror_ring.top + CLEAR))
        ports[pair[1]], rings[pair[1]] = place(cell, high, at(high, column, vdd_bottom, top=True))
        column = max(rings[pair[0]].right, rings[pair[1]].right) + GAP

    # tie the NMOS rings to the mirror ring
    for device in ("MNO", "MNI"):
        ring = rings[device]
        shape(cell, "Metal1", db.Box(ring.left, mirror_ring.top, ring.right, ring.bottom))

    def reach(device, net, x):
        """A Metal2 run from a device's track to x, with a Via2 at x."""
        box = first(ports[device], f"A.{net}", "Metal2")
        y = box.center().y
        strap(cell, "Metal2", box.center().x, y, x, y, WIRE)
        cut(cell, "Via2", x, y)
        return y

    def riser(x, y0, y1, width=WIRE):
        return strap(cell, "Metal3", x, y0, x, y1, width)

    # join bias from the resistor end to the mirror's gate strap and the pull-down drain
    bias_x = res_ring.right + GAP // 2 - dbu(0.3)
    pad = first(res_ports, "b", "Metal1")
    cut(cell, "Via1", pad.center().x, pad.center().y)
    strap(cell, "Metal2", pad.center().x, pad.center().y, bias_x, pad.center().y, WIRE)
    cut(cell, "Via2", bias_x, pad.center().y)
    pull_down = reach("MNO", "d", bias_x)
    riser(bias_x, pad.center().y, pull_down)
    gate_strap = first(mirror_ports, "in", "Metal3")
    gate_y = on_grid(gate_strap.center().y)
    strap(cell, "Metal3", bias_x, gate_y, gate_strap.center().x, gate_y, WIRE)

    # join rtop from the switch drain to the resistor's far end
    rtop_x = rings["MPS"].left - CLEAR
    pad = first(res_ports, "a", "Metal1")
    cut(cell, "Via1", pad.center().x, pad.center().y)
    strap(cell, "Metal2", pad.center().x, pad.center().y, rtop_x, pad.center().y, WIRE)
    cut(cell, "Via2", rtop_x, pad.center().y)
    riser(rtop_x, pad.center().y, reach("MPS", "d", rtop_x))

    # join the inverter output to the switch and pull-down gates
    first_column = max(rings["MNO"].right, rings["MPS"].right)
    gates_x = first_column + CLEAR
    drains_x = max(rings["MNI"].right, rings["MPI"].right) + CLEAR
    riser(gates_x, reach("MNO", "g", gates_x), reach("MPS", "g", gates_x))
    riser(drains_x, reach("MNI", "d", drains_x), reach("MPI", "d", drains_x))
    band = on_grid((max(rings["MNO"].top, rings["MNI"].top) + min(rings["MPS"].bottom, rings["MPI"].bottom)) // 2)
    strap(cell, "Metal2", gates_x, band, drains_x, band, WIRE)
    cut(cell, "Via2", gates_x, band)
    cut(cell, "Via2", drains_x, band)

    # bring en from the inverter gates out through the top edge
    en_x = first_column + GAP - CLEAR
    lowest = reach("MNI", "g", en_x)
    reach("MPI", "g", en_x)
    en = riser(en_x, lowest, top - WIRE // 2)
    drawn.add_port("en", "Metal3", db.Box(en.left, top - WIRE, en.right, top))

    # bring tail from the middle of the output drain track out through the top edge
    out = first(mirror_ports, "out", "Metal2")
    middle, y = out.center().x, out.center().y
    for offset in (-dbu(0.25), dbu(0.25)):
        cut(cell, "Via2", middle + offset, y)
    strap(cell, "Metal3", middle - dbu(0.25), y, middle + dbu(0.25), y, WIRE)
    stem = strap(cell, "Metal3", middle, y, middle, top - TAIL_WIRE // 2, TAIL_WIRE)
    drawn.add_port("tail", "Metal3", db.Box(stem.left, top - TAIL_WIRE, stem.right, top))

    # label the rails
    drawn.add_port("vdd", "Metal1", vdd_rail)
    drawn.add_port("vss", "Metal1", vss_rail)

    # record the devices under the schematic's names
    roles = {"reference": "MNR", "output": "MNT"}
    for device in current.devices:
        if device["dummy"]:
            continue
        drawn.devices.append(dict(device, name=roles[device["role"]]))
    dummies = [device for device in current.devices if device["dummy"]]
    drawn.devices.append(dict(dummies[0], name="MND", w=sum(d["w"] for d in dummies),
                              fingers=sum(d["fingers"] for d in dummies)))
    for device in LOGIC:
        drawn.devices.extend(devices[device].devices)
    for device in resistor.devices:
        drawn.devices.append(dict(device, name="RD" if device["dummy"] else "R"))
    return drawn


def vco_bias():
    layout = new_layout()
    drawn = tail_bias(layout, f"{NAME}_core")
    top = top_cell(layout, NAME, drawn)
    for net in ("en", "tail", "vdd", "vss"):
        layer, box = drawn.ports[net][0]
        label(top, layer, net, box)
    return layout, top, drawn


def main():
    parser = argparse.ArgumentParser(description="Write the VCO tail bias cell as GDS")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    layout, top, drawn = vco_bias()
    path = out / f"{NAME}.gds"
    top.write(str(path))
    box = top.dbbox()
    print(f"wrote {path}, {box.width():.2f} by {box.height():.2f} um")


if __name__ == "__main__":
    main()
