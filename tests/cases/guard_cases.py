"""Layouts and schematics for the guard-ring check"""

import random
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from saket import tech
from saket.devices import Drawn, mos, tap
from saket.primitives.bias_resistor import bias_resistor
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
    """An xschem-style netlist of one subcircuit from (kind, count) pairs.

    For nmos and pmos the count is one device's ng; rppd and mim give that many resistors or cap_cmim.
    """
    lines = [f"** sch_path: {cell}.sch", f".subckt {cell} d g s vdd vss"]
    for index, (kind, count) in enumerate(devices, 1):
        if kind == "rppd":
            lines += [f"XR{index}_{n} d s vss rppd w=2e-6 l=19.045e-6 m=1 b=0" for n in range(count)]
        elif kind == "mim":
            lines += [f"XC{index}_{n} d s cap_cmim w=10e-6 l=10e-6 m=1" for n in range(count)]
        else:
            bulk = "vss" if kind == "nmos" else "vdd"
            lines.append(f"XM{index} d g s {bulk} sg13_lv_{kind} w=1u l=0.13u ng={count} m=1")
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


# resistor rings

RESISTOR = dict(value=5e3, w=2.0)  # as bias_resistor_5k: two bodies and two dummies
BODIES = 4


def resistor_in_ring(name, net="vss"):
    """The 5 kohm bias resistor in its p ring, its ring labelled net (none when net is None)."""
    layout = new_layout()
    resistor = bias_resistor(layout, f"{name}_res", **RESISTOR)
    top = top_cell(layout, name, resistor)
    label(top, "Metal1", "d", resistor.port("a"))
    label(top, "Metal1", "s", resistor.port("b"))
    if net:
        label(top, "Metal1", net, resistor.port("vss"))
    return layout, top, resistor


def good_resistor():
    layout, top, ring = resistor_in_ring("good_resistor")
    return Case("good_resistor", layout, top.name, deck(top.name, ("rppd", BODIES)))


def resistor_ring_gap(layer, width):
    """The resistor's ring with a cut of width dbu across the middle of its left side, in Activ or pSD."""
    name = f"resistor_{layer.lower()}_gap_{width}"
    layout, top, ring = resistor_in_ring(name)
    outer, hole = ring_boxes(ring)
    reach = dbu(rule("pSD.c1")) if layer == "pSD" else 0
    middle = hole.center().y
    cut = db.Box(outer.left - reach, middle - width // 2, hole.left + reach, middle - width // 2 + width)
    replace_layer(ring.cell, layer, layer_region(ring.cell, layer) - db.Region(cut))
    return Case(name, layout, top.name, deck(top.name, ("rppd", BODIES)))


def resistor_body_across_ring():
    """The resistor's ring with one more rppd body, 2 um wide, whose left half lies in the hole and right half
    over and past the ring's right side."""
    name = "resistor_body_across"
    layout, top, ring = resistor_in_ring(name)
    outer, hole = ring_boxes(ring)
    middle = hole.center().y
    shape(top, "PolyRes", db.Box(hole.right - dbu(1.0), middle - dbu(5.0), hole.right + dbu(1.0), middle + dbu(5.0)))
    return Case(name, layout, top.name, deck(top.name, ("rppd", BODIES + 1)))


def labelled_resistor(net):
    """The resistor's ring labelled net, or floating when net is None."""
    name = f"resistor_ring_{net or 'floating'}"
    layout, top, ring = resistor_in_ring(name, net)
    return Case(name, layout, top.name, deck(top.name, ("rppd", BODIES)))


def resistor_in_nmos_ring():
    """An NMOS in a p ring drawn 3 um clear of it, with one rppd body in that gap, so the resistor shares the
    transistor's ring instead of having its own."""
    name = "resistor_in_nmos_ring"
    layout = new_layout()
    device = mos(layout, f"{name}_mos", "nmos", 1.0, 0.13, 4)
    ring = guard_ring(layout, f"{name}_ring", device, "p", gap=3.0)
    top = top_cell(layout, name, ring)
    label(top, "Metal1", "vss", ring.port("ring"))
    outer, hole = ring_boxes(ring)
    middle = hole.center().y
    shape(top, "PolyRes", db.Box(hole.left + dbu(1.0), middle - dbu(1.0), hole.left + dbu(2.0), middle + dbu(1.0)))
    return Case(name, layout, top.name, deck(top.name, ("nmos", 4), ("nmos", 2), ("rppd", 1)))


# blocks with an outer ring

def block(name="block", outside=None, side="right", outer_net="vss", bare=None):
    """An NMOS in its p ring and the 5 kohm resistor in its p ring, side by side inside an outer p ring.

    outside puts one more device beyond the outer ring, on the given side: "mos" (an NMOS in its own tied p
    ring), "mim" (a 10 um MIM plate) or "ring" (an NMOS in its own ring inside a larger
    tied p ring, so the larger of two top-level rings is not the block's).
    """
    layout = new_layout()
    core = layout.create_cell(f"{name}_core")
    device = mos(layout, f"{name}_mos", "nmos", 1.0, 0.13, 4)
    nring = guard_ring(layout, f"{name}_nring", device, "p")
    resistor = bias_resistor(layout, f"{name}_res", **RESISTOR)
    shift = db.Vector(nring.cell.bbox().right + dbu(2.0) - resistor.cell.bbox().left, 0)
    core.insert(db.CellInstArray(nring.cell.cell_index(), db.Trans()))
    core.insert(db.CellInstArray(resistor.cell.cell_index(), db.Trans(shift)))
    outer = guard_ring(layout, f"{name}_outer", Drawn(core), "p")
    top = top_cell(layout, name, outer)
    label(top, "Metal2", "d", nring.port("A.d"))
    label(top, "Metal2", "g", nring.port("A.g"))
    label(top, "Metal1", "s", nring.port("s"))
    label(top, "Metal1", "vss", nring.port("ring"))
    label(top, "Metal1", "vss", resistor.port("vss").moved(shift))
    if outer_net:
        label(top, "Metal1", outer_net, outer.port("ring"))
    devices = [("nmos", 4), ("nmos", 2), ("rppd", BODIES)]

    # one more device beyond the outer ring
    edge = top.bbox()
    if outside in ("mos", "ring"):
        extra = mos(layout, f"{name}_extra_mos", "nmos", 1.0, 0.13, 4)
        extra_ring = guard_ring(layout, f"{name}_extra_ring", extra, "p")
        rings = [extra_ring]
        if outside == "ring":
            rings.append(guard_ring(layout, f"{name}_extra_outer", extra_ring, "p", gap=60.0))
        box = rings[-1].cell.bbox()
        x = edge.right + dbu(3.0) - box.left if side == "right" else edge.left - dbu(3.0) - box.right
        at = db.Vector(x, edge.center().y - box.center().y)
        top.insert(db.CellInstArray(rings[-1].cell.cell_index(), db.Trans(at)))
        for ring in rings:
            label(top, "Metal1", "vss", ring.port("ring").moved(at))
        devices += [("nmos", 4), ("nmos", 2)]
    elif outside == "mim":
        size = dbu(10.0)
        x = edge.right + dbu(3.0) if side == "right" else edge.left - dbu(3.0) - size
        shape(top, "MIM", db.Box(x, edge.center().y - size // 2, x + size, edge.center().y + size // 2))
        devices += [("mim", 1)]
    elif outside is not None:
        raise ValueError(f"outside: {outside!r}")
    # leave out one inner ring, keeping what it holds
    if bare:
        ring_cell = layout.cell(f"{name}_nring" if bare == "nmos" else f"{name}_res")
        for layer in ("Activ", "pSD", "Cont", "Metal1"):
            ring_cell.shapes(layout.layer(*tech.layer(layer))).clear()
        name = f"{name}_no_{bare}_ring"
    case_name = name if outside is None else f"{name}_{outside}_{side}"
    return Case(case_name, layout, top.name, deck(top.name, *devices))


# defects cut into a copy of the built VCO block

# The seven ring defects of the review's draw that the check passed before it held resistor rings and the
# outer ring. Each ring is found by the cell that draws it, so the case follows the ring if the floorplan
# moves; the box is where the first VCO had it, in um of the block's top cell. Three of those rings held the
# replica's pull-down and the two sense lines, which the re-centred VCO no longer has, so their defects are cut
# into rings of the varactor's bias divider instead.
VCO_CUTS = [
    ("divider_top_activ_left", "vco_varactor_r_divider_top", (150.7, 143.2, 165.2, 170.7), ("Activ", "left", 0.19)),
    ("divider_bottom_removed", "vco_varactor_r_divider_bottom", (76.8, 143.2, 100.4, 171.0), ("removed",)),
    ("gate_pn_removed", "vco_varactor_r_gate_pn", (-21.0, 143.2, 8.5, 171.0), ("removed",)),
    ("gate_pp_activ_right", "vco_varactor_r_gate_pp", (-53.7, 143.2, -24.1, 171.0), ("Activ", "right", 0.65)),
    ("outer_psd_top", "vco", (-54.5, -67.1, 169.1, 171.8), ("pSD", "top", 0.36)),
    ("bias_activ_right", "vco_bias_resistor", (57.4, -63.3, 84.3, -30.7), ("Activ", "right", 0.50)),
    ("divider_middle_psd_left", "vco_varactor_r_divider_middle", (133.1, 143.2, 147.6, 170.7), ("pSD", "left", 0.13)),
]


def drawn_ring_box(layout, top, name):
    """The extent, in the top cell, of the Activ that one cell draws itself (a ring cell draws only its ring)."""
    target = layout.cell(name)
    if target is None:
        raise LookupError(f"the block has no cell {name}")
    box = db.Box()
    shapes = top.begin_shapes_rec(layout.layer(*tech.layer("Activ")))
    while not shapes.at_end():
        if shapes.cell_index() == target.cell_index():
            box += shapes.shape().bbox().transformed(shapes.trans())
        shapes.next()
    if box.empty():
        raise LookupError(f"cell {name} draws no Activ of its own")
    return box


def snap(value):
    return int(round(value / STEP)) * STEP


def cut_vco(gds, cut, out):
    """Write a copy of the block's GDS with one defect cut into one ring; return the ring's outer and hole boxes."""
    name, cell_name, first_box, defect = cut
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    wanted = drawn_ring_box(layout, top, cell_name)
    layout.flatten(top.cell_index(), -1, True)

    # the closed tap ring whose extent is that of the cell's own Activ
    activ, psd, poly, nwell = (layer_region(top, layer) for layer in ("Activ", "pSD", "GatPoly", "NWell"))
    rings = [polygon for polygon in ((activ & psd) - poly - nwell).merged().each()
             if polygon.holes() and polygon.bbox() == wanted]
    if len(rings) != 1:
        raise LookupError(f"{len(rings)} closed p rings match the Activ of {cell_name} at {wanted}")
    ring = rings[0]
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()

    if defect[0] == "removed":
        # take out the ring's diffusion, contacts, Metal1 and implant
        band = db.Region(ring)
        for layer in ("Activ", "Cont", "Metal1"):
            replace_layer(top, layer, layer_region(top, layer) - band)
        reach = dbu(rule("pSD.c1"))
        replace_layer(top, "pSD", layer_region(top, "pSD") - band.sized(reach))
    else:
        layer, side, fraction = defect
        reach = dbu(rule("pSD.c1")) if layer == "pSD" else 0
        if side in ("left", "right"):
            length = snap(outer.height() * fraction)
            low = snap(outer.center().y - length / 2)
            x1, x2 = (outer.left, hole.left) if side == "left" else (hole.right, outer.right)
            box = db.Box(x1 - reach, low, x2 + reach, low + length)
        else:
            length = snap(outer.width() * fraction)
            low = snap(outer.center().x - length / 2)
            y1, y2 = (hole.top, outer.top) if side == "top" else (outer.bottom, hole.bottom)
            box = db.Box(low, y1 - reach, low + length, y2 + reach)
        replace_layer(top, layer, layer_region(top, layer) - db.Region(box))
    layout.write(str(out))
    return outer, hole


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

ONLY_MIM = """** sch_path: plate.sch
.subckt plate a b
XC1 a b cap_cmim w=5u l=5u m=1
.ends
.end
"""


def bad_value(cell, key, value):
    """The good NMOS schematic with one unusable ng or m."""
    changed = f"ng={value} m=1" if key == "ng" else f"ng=4 m={value}"
    return deck(cell, ("nmos", 4), ("nmos", 2)).replace("ng=4 m=1", changed)
