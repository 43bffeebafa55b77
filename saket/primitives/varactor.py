"""MOS varactor with its replica bias"""

import klayout.db as db

from saket import models, route
from saket.devices import Drawn, mim, mos, positive
from saket.models import oxide_capacitance
from saket.primitives.bias_resistor import bias_resistor
from saket.primitives.guard_ring import guard_ring
from saket.route import new_cell, shape
from saket.tech import dbu, rule, snap_up

RING = {"nmos": ("p", "vss"), "pmos": ("n", "vdd")}

# coupling over oxide capacitance, and the gate bias lines in ohm and um
RATIO = 1.5
LEAST_RATIO = 1.0
LINE, LINE_WIDTH = 50e3, 0.5

# The gate biases come from an rppd divider on the block's own supply, never from the tuning inputs. Each part is a
# whole number of equal segments, so that the taps are fractions of vdd: bias_n at 50/80, bias_p at 42/80 and vmid,
# the bank's off bias, at 40/80. The taps keep each gate's swing inside the rails at every corner (see doc/vco.rst).
# No part is a single segment, whose two ends would share a column of the router.
DIVIDER = (("top", "vdd", "bias_n", 30), ("middle", "bias_n", "bias_p", 8), ("lower", "bias_p", "vmid", 2),
           ("bottom", "vmid", "vss", 40))
DIVIDER_WIDTH, DIVIDER_SEGMENT = 0.5, 24.0

# placement and routing, in um
GAP = 3.0
TRUNK = 0.4
TRUNK_PITCH = 1.0
RISER = 0.3


def divider_value(count):
    """Resistance in ohm at 37 C of count divider segments, a hair under the exact figure so that bias_resistor
    draws exactly count segments."""
    return count * models.rppd_resistance(DIVIDER_WIDTH, DIVIDER_SEGMENT) * (1 - 1e-9)


def coupling_value(kind, w, l, fingers, ratio):
    """The coupling cap_cmim in F: ratio times the oxide capacitance of the whole gate."""
    return ratio * oxide_capacitance(kind) * w * fingers * l


def columns(l, regions):
    """x in dbu of source-drain region centres of a mos row drawn with gate length l."""
    pitch = dbu(l) + 2 * (dbu(rule("Cnt.a")) // 2 + dbu(rule("Cnt.f")))
    return [region * pitch for region in regions]


class Router:
    """Metal4 trunks in one channel; Metal3 risers come down to it from above, Metal5 risers up from below."""

    def __init__(self, cell, nets):
        self.cell = cell
        self.nets = list(nets)
        self.risers = {net: [] for net in self.nets}

    def add(self, net, x, y, layer):
        self.risers[net].append((x, y, layer))

    def height(self):
        return dbu(TRUNK_PITCH) * (len(self.nets) + 1)

    def draw(self, bottom):
        pitch, half = dbu(TRUNK_PITCH), dbu(TRUNK) // 2
        trunks = {}
        for index, net in enumerate(self.nets):
            y = bottom + (index + 1) * pitch
            found = self.risers[net]
            if not found:
                raise ValueError(f"route: net {net} has no terminal")
            xs = [x for x, _, _ in found]
            box = db.Box(min(xs) - half, y - half, max(xs) + half, y + half)
            shape(self.cell, "Metal4", box)
            trunks[net] = box

            # risers end on their trunk
            for x, start, layer in found:
                route.strap(self.cell, layer, x, start, x, y, dbu(RISER))
                if layer == "Metal3":
                    route.via_stack(self.cell, "Metal3", x, y)
                else:
                    route.via_stack(self.cell, "Metal4", x, y, "Metal5")
        return trunks


def check_count(name, value, least, even=False):
    if not isinstance(value, int) or isinstance(value, bool) or value < least or (even and value % 2):
        kind = "an even whole number" if even else "a whole number"
        raise ValueError(f"{name}: {kind} of at least {least}, got {value!r}")


def varactor(layout, name, w, l, fingers, ratio=RATIO, line=LINE, line_width=LINE_WIDTH, dummies=1):
    """Differential MOS varactor: a PMOS and an NMOS on each tank side, coupled through cap_cmim, with its own bias.

    w is the finger width and l the gate length in um; each of the four varactors has fingers fingers.
    Each gate is coupled to its tank node by a cap_cmim of ratio times the gate's oxide capacitance and
    biased through an rppd line of line ohm and line_width um from a tap of an rppd divider on vdd. The two
    sides are mirror images: PMOS, NMOS on the outp side and NMOS, PMOS on the outn side. Ports: outp, outn
    (TopMetal1), tune_p, tune_n, vmid (the divider's tap for the bank's off bias), vdd, vss (Metal4).
    """
    for label, value in (("w", w), ("l", l), ("ratio", ratio), ("line", line), ("line_width", line_width)):
        positive(label, value)
    check_count("fingers", fingers, 2, even=True)
    check_count("dummies", dummies, 1)
    if ratio < LEAST_RATIO:
        raise ValueError(f"ratio: the coupling cap_cmim must be at least {LEAST_RATIO:g} times the varactor, got {ratio}")
    if line < 50e3:
        raise ValueError(f"line: {line} ohm is too low a gate bias line, which loads the tank; use at least 50 kohm")

    cell = new_cell(layout, name)
    drawn = Drawn(cell)
    gap = dbu(GAP)
    router = Router(cell, ["tune_p", "tune_n", "vmid", "vdd", "vss", "bias_p", "bias_n",
                           "gate_pp", "gate_np", "gate_pn", "gate_nn"])

    # devices in their rings, each with the net of its source, its gate and its body, the outn side mirroring outp
    upper = [("pp", "pmos", "tune_p"), ("np", "nmos", "tune_n"), ("nn", "nmos", "tune_n"), ("pn", "pmos", "tune_p")]
    blocks = []
    for tag, kind, tune in upper:
        row = mos(layout, f"{name}_var_{tag}", kind, w, l, fingers, dummies)
        ring = guard_ring(layout, f"{name}_var_{tag}_ring", row, RING[kind][0])
        blocks.append(dict(tag=tag, kind=kind, role="varactor", tune=tune, gate=f"gate_{tag}", drawn=ring))

    # coupling capacitors, one for each varactor
    caps = {}
    for block in blocks[:4]:
        value = coupling_value(block["kind"], w, l, fingers, ratio)
        caps[block["tag"]] = mim(layout, f"{name}_cap_{block['tag']}", value)

    # varactor row, left to right, each varactor centred under its capacitor
    x = 0
    for block in blocks:
        box = block["drawn"].cell.bbox()
        span = box.width()
        if block["tag"] in caps:
            span = max(span, caps[block["tag"]].cell.bbox().width())
        left = snap_up((x + (span - box.width()) / 2) / 1000)
        block["shift"] = db.Trans(left - box.left, 0)
        block["column"] = (x, x + span)
        cell.insert(db.CellInstArray(block["drawn"].cell.cell_index(), block["shift"]))
        x += span + gap
    row_top = max(block["drawn"].cell.bbox().transformed(block["shift"]).top for block in blocks)
    row_bottom = min(block["drawn"].cell.bbox().transformed(block["shift"]).bottom for block in blocks)

    def port(block, net, layer=None):
        return block["drawn"].port(net, layer).transformed(block["shift"])

    def ring_side(block):
        sides = [box.transformed(block["shift"]) for layer, box in block["drawn"].ports["ring"] if box.width() > box.height()]
        return min(sides, key=lambda box: box.bottom)

    # capacitors above their varactors
    mims = {}
    mim_bottom = row_top + gap
    for block in blocks[:4]:
        cap = caps[block["tag"]]
        plate = cap.port("bottom")
        centre = (block["column"][0] + block["column"][1]) / 2
        move = db.Trans(snap_up((centre - plate.center().x) / 1000), mim_bottom - plate.bottom)
        cell.insert(db.CellInstArray(cap.cell.cell_index(), move))
        mims[block["tag"]] = dict(top=cap.port("top").transformed(move), bottom=plate.transformed(move), drawn=cap)

    # varactor terminals: tune on the first source column, gate on the last, ring in the middle
    via_y = row_top + gap // 2
    real = range(dummies, dummies + fingers + 1)
    for block in blocks[:4]:
        shift = block["shift"].disp.x
        bus, drain, gate = port(block, "s"), port(block, "A.d"), port(block, "A.g")
        first, middle, last = (shift + x for x in columns(l, [real[0], real[fingers // 2], real[-1]]))
        route.via_stack(cell, "Metal1", first, bus.center().y, "Metal3")
        route.via_stack(cell, "Metal2", first, drain.center().y)
        router.add(block["tune"], first, drain.center().y, "Metal3")
        route.via_stack(cell, "Metal2", last, gate.center().y)
        route.via_stack(cell, "Metal3", last, via_y, "Metal5")
        router.add(block["gate"], last, via_y, "Metal3")
        low = ring_side(block)
        route.via_stack(cell, "Metal1", middle, low.center().y, "Metal3")
        router.add(RING[block["kind"]][1], middle, low.center().y, "Metal3")

        # bottom plate brought down to the gate's via
        plate = mims[block["tag"]]["bottom"]
        half = dbu(1.0) // 2
        centre = snap_up(plate.center().x / 1000)
        tab = db.Box(min(last, centre) - half, via_y - half, max(last, centre) + half, plate.bottom)
        shape(cell, "Metal5", tab)

    # resistors below the channel, their tops in line
    resistors = [("gate_pp", "bias_p", "gate_pp", line, line_width),
                 ("gate_np", "bias_n", "gate_np", line, line_width), ("gate_nn", "bias_n", "gate_nn", line, line_width),
                 ("gate_pn", "bias_p", "gate_pn", line, line_width)]
    resistors = [row + (25.0,) for row in resistors]
    resistors += [(f"divider_{tag}", a, b, divider_value(count), DIVIDER_WIDTH, DIVIDER_SEGMENT)
                  for tag, a, b, count in DIVIDER]
    channel_top = row_bottom - gap // 2
    channel_bottom = channel_top - router.height()
    drawn_resistors = []
    x = 0
    for tag, a, b, value, width, longest in resistors:
        resistor = bias_resistor(layout, f"{name}_r_{tag}", value, w=width, longest=longest)
        box = resistor.cell.bbox()
        move = db.Trans(x - box.left, channel_bottom - gap // 2 - box.top)
        cell.insert(db.CellInstArray(resistor.cell.cell_index(), move))
        x += box.width() + gap
        for net, end in ((a, "a"), (b, "b")):
            pad = resistor.port(end).transformed(move)
            route.via_stack(cell, "Metal1", pad.center().x, pad.center().y, "Metal5")
            router.add(net, pad.center().x, pad.center().y, "Metal5")
        top = max((box.transformed(move) for layer, box in resistor.ports["vss"] if box.width() > box.height()),
                  key=lambda box: box.top)
        corner = top.right - dbu(1.0)
        route.via_stack(cell, "Metal1", corner, top.center().y, "Metal5")
        router.add("vss", corner, top.center().y, "Metal5")
        drawn_resistors.append((tag, a, b, resistor))

    trunks = router.draw(channel_bottom)
    for net in ("tune_p", "tune_n", "vmid", "vdd", "vss"):
        drawn.add_port(net, "Metal4", trunks[net])

    # tank terminals: TopMetal1 across the two plates of each side
    for side, tags in (("outp", ("pp", "np")), ("outn", ("nn", "pn"))):
        tops = [mims[tag]["top"] for tag in tags]
        height = max(dbu(rule("TM1.a")), dbu(2.0))
        low = max(top.bottom for top in tops)
        strap = db.Box(min(top.left for top in tops), low, max(top.right for top in tops), low + height)
        shape(cell, "TopMetal1", strap)
        drawn.add_port(side, "TopMetal1", strap)

    # device record, in the order of the schematic
    for block in blocks:
        for device in block["drawn"].devices:
            record = dict(device, kind=block["kind"], role=block["role"] if not device["dummy"] else "dummy")
            record["net"] = block["gate"]
            drawn.devices.append(record)
    for tag in ("pp", "np", "nn", "pn"):
        drawn.devices.extend(dict(device, role="coupling", net=f"gate_{tag}") for device in mims[tag]["drawn"].devices)
    for tag, a, b, resistor in drawn_resistors:
        drawn.devices.extend(dict(device, role=tag, a=a, b=b) for device in resistor.devices)
    return drawn
