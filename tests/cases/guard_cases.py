"""Layouts and schematics for the guard-ring check"""

import random
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from saket import tech
from saket.devices import mos, tap
from saket.primitives.cross_pair import cross_pair
from saket.primitives.guard_ring import guard_ring
from saket.route import label, new_layout, shape, top_cell, via
from saket.tech import dbu, rule

STEP = dbu(tech.GRID)


@dataclass
class Case:
    name: str
    layout: db.Layout
    top: str
    spice: str

    def write(self, folder):
        folder = Path(folder)
        gds, netlist = folder / f"{self.name}.gds", folder / f"{self.name}.spice"
        self.layout.write(str(gds))
        netlist.write_text(self.spice)
        return gds, netlist


def deck(cell, *devices):
    """An xschem-style netlist of one subcircuit from (kind, ng) pairs."""
    lines = [f"** sch_path: {cell}.sch", f".subckt {cell} d g s vdd vss"]
    for index, (kind, fingers) in enumerate(devices, 1):
        bulk = "vss" if kind == "nmos" else "vdd"
        lines.append(f"XM{index} d g s {bulk} sg13_lv_{kind} w=1u l=0.13u ng={fingers} m=1")
    return "\n".join(lines + [".ends", ".end", ""])


def layer_region(cell, name):
    return db.Region(cell.shapes(cell.layout().layer(*tech.layer(name)))).merged()


def replace_layer(cell, name, region):
    shapes = cell.shapes(cell.layout().layer(*tech.layer(name)))
    shapes.clear()
    shapes.insert(region)


def ring_boxes(ring):
    """Outer box and hole box of the Activ drawn by guard_ring."""
    polygon = max(layer_region(ring.cell, "Activ").each(), key=lambda part: part.bbox().area())
    return polygon.bbox(), db.Polygon(list(polygon.each_point_hole(0))).bbox()


def well_band(ring):
    """Shrink an n ring's NWell to a band under the ring, leaving its hole as substrate."""
    outer, hole = ring_boxes(ring)
    grow = dbu(rule("NW.e"))
    replace_layer(ring.cell, "NWell", db.Region(outer.enlarged(grow, grow)) - db.Region(hole.enlarged(-grow, -grow)))


def lone_gate(cell, box, kind):
    """A gate on its own: Activ and GatPoly of the same box, with pSD for a PMOS."""
    shape(cell, "Activ", box)
    shape(cell, "GatPoly", box)
    if kind == "pmos":
        shape(cell, "pSD", box)


def device_in_ring(name, kind="nmos", ring_kind=None, net=None, band=False):
    """Four fingers and two dummies in a ring, labelled like the gallery cells."""
    layout = new_layout()
    device = mos(layout, f"{name}_mos", kind, 1.0, 0.13, 4)
    ring_kind = ring_kind or ("p" if kind == "nmos" else "n")
    ring = guard_ring(layout, f"{name}_ring", device, ring_kind)
    if band:
        well_band(ring)
    top = top_cell(layout, name, ring)
    label(top, "Metal2", "d", ring.port("A.d"))
    label(top, "Metal2", "g", ring.port("A.g"))
    label(top, "Metal1", "s", ring.port("s"))
    if net:
        label(top, "Metal1", net, ring.port("ring"))
    return layout, top, ring


def supply_of(kind):
    return "vss" if kind == "nmos" else "vdd"


# good single rings

def good_nmos():
    layout, top, ring = device_in_ring("good_nmos", "nmos", net="vss")
    return Case("good_nmos", layout, top.name, deck(top.name, ("nmos", 4), ("nmos", 2)))


def good_pmos():
    layout, top, ring = device_in_ring("good_pmos", "pmos", net="vdd")
    return Case("good_pmos", layout, top.name, deck(top.name, ("pmos", 4), ("pmos", 2)))


def nmos_count(fingers, dummies=2):
    """The good NMOS against a schematic with other finger counts."""
    layout, top, ring = device_in_ring("nmos_count", "nmos", net="vss")
    return Case(f"nmos_count_{fingers}", layout, top.name, deck(top.name, ("nmos", fingers), ("nmos", dummies)))


# pair halves inside an outer ring

def nested_pair(inner_nmos_ring=True):
    name = "nested_pair" if inner_nmos_ring else "nested_pair_open"
    layout = new_layout()
    pair = cross_pair(layout, f"{name}_core", n_width=4.0, p_width=12.0, length=0.13, n_finger=1.0, p_finger=3.0)
    outer = guard_ring(layout, f"{name}_outer", pair, "p")
    top = top_cell(layout, name, outer)
    for net in ("outp", "outn", "tail", "vdd", "vss"):
        layer, box = pair.ports[net][0]
        label(top, layer, net, box)
    label(top, "Metal1", "vss", outer.port("ring"))

    # drop the ring shapes of the NMOS half and keep its transistors
    if not inner_nmos_ring:
        ring_cell = layout.cell(f"{name}_core_nring")
        for layer in ("Activ", "pSD", "Cont", "Metal1"):
            ring_cell.shapes(layout.layer(*tech.layer(layer))).clear()
    spice = deck(name, ("nmos", 4), ("nmos", 4), ("nmos", 2), ("pmos", 4), ("pmos", 4), ("pmos", 2))
    return Case(name, layout, top.name, spice)


def nested_rings(inner_kind):
    """An NMOS in a ring of inner_kind inside a ring of the other kind; n rings get a well band only."""
    outer_kind = "n" if inner_kind == "p" else "p"
    name = f"nmos_in_{inner_kind}_in_{outer_kind}"
    layout = new_layout()
    device = mos(layout, f"{name}_mos", "nmos", 1.0, 0.13, 4)
    inner = guard_ring(layout, f"{name}_inner", device, inner_kind)
    outer = guard_ring(layout, f"{name}_outer", inner, outer_kind)
    for ring, kind in ((inner, inner_kind), (outer, outer_kind)):
        if kind == "n":
            well_band(ring)
    top = top_cell(layout, name, outer)
    label(top, "Metal1", "vss" if inner_kind == "p" else "vdd", inner.port("ring"))
    label(top, "Metal1", "vss" if outer_kind == "p" else "vdd", outer.port("ring"))
    return Case(name, layout, top.name, deck(name, ("nmos", 4), ("nmos", 2)))


# broken rings

def gap_ring(patch=None):
    """The good NMOS ring with a 0.4 um cut across its bottom side.

    patch is None for an open cut, else how far short of the cut's left end a new piece of Activ stops.
    """
    name = "gap_ring" if patch is None else f"gap_patch_{patch}"
    layout, top, ring = device_in_ring(name, "nmos", net="vss")
    outer, hole = ring_boxes(ring)
    centre = hole.center().x
    cut = db.Box(centre - dbu(0.2), outer.bottom, centre + dbu(0.2), hole.bottom)
    replace_layer(ring.cell, "Activ", layer_region(ring.cell, "Activ") - db.Region(cut))
    if patch is not None:
        shape(ring.cell, "Activ", db.Box(cut.left + patch, cut.bottom, cut.right, cut.top))
    return Case(name, layout, top.name, deck(name, ("nmos", 4), ("nmos", 2)))


def wrong_ring(kind):
    """A device in a ring of its own diffusion type; an n ring keeps the NMOS out of its well."""
    name = f"{kind}_wrong_ring"
    ring_kind = "n" if kind == "nmos" else "p"
    net = "vdd" if ring_kind == "n" else "vss"
    layout, top, ring = device_in_ring(name, kind, ring_kind=ring_kind, net=net, band=kind == "nmos")
    return Case(name, layout, top.name, deck(name, (kind, 4), (kind, 2)))


def nmos_in_well():
    """An NMOS in an n ring whose well covers it, which makes its gates neither type."""
    layout, top, ring = device_in_ring("nmos_in_well", "nmos", ring_kind="n", net="vdd")
    return Case("nmos_in_well", layout, top.name, deck(top.name, ("nmos", 4), ("nmos", 2)))


def missing_ring():
    layout = new_layout()
    device = mos(layout, "missing_ring_mos", "nmos", 1.0, 0.13, 4)
    top = top_cell(layout, "missing_ring", device)
    label(top, "Metal1", "s", device.port("s"))
    return Case("missing_ring", layout, top.name, deck(top.name, ("nmos", 4), ("nmos", 2)))


def floating_ring():
    layout, top, ring = device_in_ring("floating_ring", "nmos")
    return Case("floating_ring", layout, top.name, deck(top.name, ("nmos", 4), ("nmos", 2)))


def labelled_ring(kind, net, purpose="text"):
    """A good ring labelled with any net, as text on Metal1 of the given purpose."""
    name = f"{kind}_ring_{net}_{purpose}"
    layout, top, ring = device_in_ring(name, kind)
    box = ring.port("ring")
    index = layout.layer(*tech.layer("Metal1", purpose))
    top.shapes(index).insert(db.Text(net, db.Trans(box.center())))
    return Case(name, layout, top.name, deck(name, (kind, 4), (kind, 2)))


def stacked_label(connected=True):
    """The ring's label on a Metal5 pad above its Metal1, with or without the via stack down to it."""
    name = "stacked_label" if connected else "stacked_label_open"
    layout, top, ring = device_in_ring(name, "nmos")
    centre = ring.port("ring").center()
    if connected:
        via(top, "Metal1", centre.x, centre.y, "Metal5")
    pad = db.Box(centre.x - dbu(0.5), centre.y - dbu(0.5), centre.x + dbu(0.5), centre.y + dbu(0.5))
    shape(top, "Metal5", pad)
    label(top, "Metal5", "vss", pad)
    return Case(name, layout, top.name, deck(name, ("nmos", 4), ("nmos", 2)))


def no_gates():
    """The good NMOS ring with every GatPoly shape removed."""
    layout, top, ring = device_in_ring("no_gates", "nmos", net="vss")
    layout.cell("no_gates_mos").shapes(layout.layer(*tech.layer("GatPoly"))).clear()
    return Case("no_gates", layout, top.name, deck(top.name, ("nmos", 4), ("nmos", 2)))


def two_tops():
    """The good NMOS ring and a second top cell holding one tap."""
    layout, top, ring = device_in_ring("two_tops", "nmos", net="vss")
    spare = layout.create_cell("two_tops_spare")
    tap(spare, db.Box(0, 0, dbu(2.0), dbu(0.4)), "p")
    return Case("two_tops", layout, top.name, deck(top.name, ("nmos", 4), ("nmos", 2)))


# one grid step either side of a limit

def gate_at_hole_edge(offset):
    """A lone PMOS gate in the good n ring, its left edge offset (dbu) from the hole's left edge.

    A negative offset puts the gate into the ring.
    """
    name = f"hole_edge_{'in' if offset >= 0 else 'out'}"
    layout, top, ring = device_in_ring(name, "pmos", net="vdd")
    outer, hole = ring_boxes(ring)
    left = hole.left + offset
    bottom = hole.center().y - dbu(0.1)
    lone_gate(top, db.Box(left, bottom, left + dbu(0.2), bottom + dbu(0.2)), "pmos")
    return Case(name, layout, top.name, deck(name, ("pmos", 4), ("pmos", 2), ("pmos", 1)))


def gate_at_psd_edge(offset):
    """A lone NMOS gate in the good p ring, its left edge offset (dbu) from the inner edge of the ring's pSD."""
    name = f"psd_edge_{'clear' if offset >= 0 else 'under'}"
    layout, top, ring = device_in_ring(name, "nmos", net="vss")
    outer, hole = ring_boxes(ring)
    left = hole.left + dbu(rule("pSD.c1")) + offset
    bottom = hole.center().y - dbu(0.1)
    lone_gate(top, db.Box(left, bottom, left + dbu(0.2), bottom + dbu(0.2)), "nmos")
    return Case(name, layout, top.name, deck(name, ("nmos", 4), ("nmos", 2), ("nmos", 1)))


# files that cannot be used

def garbled_gds(path, seed=1):
    path = Path(path)
    path.write_bytes(random.Random(seed).randbytes(4096))
    return path


def truncated_gds(case, folder):
    gds, netlist = case.write(folder)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    return gds, netlist


# schematics on their own

HIERARCHY = """** sch_path: core.sch
.include models.lib
.param nf=2
.subckt leaf a b
XM1 a b a vss sg13_lv_nmos w=1u l=0.13u
+ ng=3 m=2
XM2 a b a vdd sg13_hv_pmos w=1u l=0.45u ng=2
XR1 a b rppd w=0.5u l=2u m=1
.ends
.subckt core a b
Xleaf1 a b leaf
Xleaf2 a b leaf
Xleaf3 a b leaf
XM3 a b a vdd sg13_lv_pmos w = 1u l = 0.13u
XM4 a b a vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; one more
.ends
.end
"""

TWO_ROOTS = """.subckt first a
XM1 a a a vss sg13_lv_nmos w=1u l=0.13u ng=2
.ends
.subckt second a
XM1 a a a vdd sg13_lv_pmos w=1u l=0.13u ng=3
.ends
"""

NO_MOS = """** sch_path: passive.sch
.subckt passive a b
XR1 a b rppd w=0.5u l=2u m=1
XC1 a b cap_cmim w=5u l=5u m=1
.ends
.end
"""


def bad_value(cell, key, value):
    """The good NMOS schematic with one unusable ng or m."""
    changed = f"ng={value} m=1" if key == "ng" else f"ng=4 m={value}"
    return deck(cell, ("nmos", 4), ("nmos", 2)).replace("ng=4 m=1", changed)
