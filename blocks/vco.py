"""VCO block layout"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from blocks.gallery import BANKS, PAIRS, VARACTORS
from blocks.vco_bias import tail_bias
from saket.devices import Drawn
from saket.primitives.cap_bank import Placed, cap_bank
from saket.primitives.cross_pair import cross_pair
from saket.primitives.guard_ring import guard_ring
from saket.primitives.varactor import varactor
from saket.route import label, new_cell, new_layout, shape, strap, top_via, via_stack
from saket import tech
from saket.tech import dbu, rule

PORTS = ("vdd", "vss", "outp", "outn", "tune_p", "tune_n", "b0", "b1", "b2", "en")

# spacing and wire widths, in um
TAIL_ROOM = 1.0
PAIR_GAP = 2.5
CHANNEL_PITCH = 1.0
SUPPLY = 0.5
TAIL = 0.4
TANK_VIA_PITCH = 2.6
RING_GAP = 0.5
BIAS_GAP = 3.0

# a wire that passes the outn trunk on its way right is mirrored left of the axis as far as this beyond the outp trunk
MIRROR_REACH = 5.0


def grid(value):
    """A length in dbu, rounded to the manufacturing grid."""
    step = dbu(tech.GRID)
    return int(round(value / step)) * step


def horizontal(box):
    return box.width() >= box.height()


def vco():
    layout = new_layout()
    core = new_cell(layout, "vco_core")
    pair = cross_pair(layout, "vco_pair", **PAIRS["cross_pair_vco"])
    tuning = varactor(layout, "vco_varactor", **VARACTORS["varactor_vco"])
    bank = cap_bank(layout, "vco_bank", **BANKS["cap_bank_vco"])
    bias = tail_bias(layout, "vco_bias")
    trunks = {}

    # turn the bank so that outp lies left of the axis and outn right of it
    outp, outn = bank.port("outp"), bank.port("outn")
    axis = (outp.center().y + outn.center().y) // 2
    bank_at = Placed(core, bank, db.Trans(db.Trans.R90, axis, 0))
    bank_box = bank.cell.bbox().transformed(bank_at.trans)

    # place the pair above the bank, with room for the tail wire between them
    outp, outn = pair.port("outp"), pair.port("outn")
    axis = (outp.center().x + outn.center().x) // 2
    box = pair.cell.bbox()
    lift = bank_box.top + dbu(TAIL_ROOM + TAIL) - box.bottom
    pair_at = Placed(core, pair, db.Trans(-axis, grid(lift)))
    pair_box = box.transformed(pair_at.trans)

    # place the varactor above the pair, upside down so that its capacitors face the pair
    outp, outn = tuning.port("outp"), tuning.port("outn")
    axis = (outp.center().x + outn.center().x) // 2
    box = tuning.cell.bbox()
    lift = pair_box.top + dbu(PAIR_GAP) + box.top
    tuning_at = Placed(core, tuning, db.Trans(db.Trans.M0, -axis, grid(lift)))
    tuning_box = box.transformed(tuning_at.trans)

    # stand the tail bias on end right of the bank, clear of the varactor's capacitors
    box = bias.cell.bbox().transformed(db.Trans(db.Trans.R90, 0, 0))
    left = tuning_at.port("outn").right + dbu(BIAS_GAP)
    bias_at = Placed(core, bias, db.Trans(db.Trans.R90, grid(left - box.left), grid(bank_box.bottom - box.bottom)))

    # keep a channel below the bank for the vdd and vmid bars
    pitch = dbu(CHANNEL_PITCH)
    vdd_y = bank_box.bottom - pitch
    vmid_y = vdd_y - pitch
    bottom = vmid_y - pitch

    # keep the supply columns right of the varactor, vdd nearer
    vdd_x = tuning_box.right + pitch
    vmid_x = vdd_x + pitch
    right = vmid_x + pitch

    # run the tank trunks on TopMetal1 from the bottom edge, over the bank's buses, into the varactor's top plates
    reach = tuning_box.bottom + dbu(3.0)
    for net in ("outp", "outn"):
        bus = bank_at.port(net)
        trunk = shape(core, "TopMetal1", db.Box(bus.left, bottom, bus.right, reach))
        trunks[net] = trunk

        # take the pair's strap up to a plate that joins the trunk
        strap_box = pair_at.port(net)
        x = strap_box.center().x
        count = max(1, (strap_box.height() - dbu(rule("TM1.a"))) // dbu(TANK_VIA_PITCH) + 1)
        first = strap_box.center().y - (count - 1) * dbu(TANK_VIA_PITCH) // 2
        pads = []
        for step in range(count):
            y = first + step * dbu(TANK_VIA_PITCH)
            via_stack(core, "Metal3", x, y, "Metal5")
            pads.append(top_via(core, x, y))
        low, high = min(p.bottom for p in pads), max(p.top for p in pads)
        if net == "outp":
            plate = db.Box(trunk.left, low, max(p.right for p in pads), high)
        else:
            plate = db.Box(min(p.left for p in pads), low, trunk.right, high)
        shape(core, "TopMetal1", plate)

    # extend the bank's lines down into the channel
    lines = {net: bank_at.port(net) for net in ("b0", "b1", "b2", "vdd", "vmid")}
    lines["vss"] = bank_at.ports("vss")[0][1]
    ends = {"vmid": vmid_y - dbu(SUPPLY) // 2}
    for net, line in lines.items():
        shape(core, "Metal4", db.Box(line.left, ends.get(net, bottom), line.right, line.bottom))

    # join the bank's and the varactor's vdd, then vmid, each through its bar and column
    # each bar is mirrored left of the axis as far as MIRROR_REACH beyond the outp trunk, so that both tank trunks
    # pass over it alike
    def mirrored(right_end):
        return -min(right_end, trunks["outn"].right + dbu(MIRROR_REACH))

    for net, bar_y, column_x in (("vdd", vdd_y, vdd_x), ("vmid", vmid_y, vmid_x)):
        x = lines[net].center().x
        via_stack(core, "Metal4", x, bar_y, "Metal5")
        strap(core, "Metal5", min(x, mirrored(column_x)), bar_y, column_x, bar_y, dbu(SUPPLY))
        trunk = tuning_at.port(net)
        y = trunk.center().y
        shape(core, "Metal4", db.Box(trunk.right, trunk.bottom, column_x + dbu(SUPPLY) // 2, trunk.top))
        via_stack(core, "Metal4", column_x, y, "Metal5")
        strap(core, "Metal5", column_x, bar_y, column_x, y, dbu(SUPPLY))

    # take the tuning inputs and the varactor's vss out to the right
    for net in ("tune_p", "tune_n", "vss"):
        trunk = tuning_at.port(net)
        shape(core, "Metal4", db.Box(trunk.right, trunk.bottom, right, trunk.top))

    # bring the bias's vdd rail down to its bar and its vss rail towards the outer ring
    rail = bias_at.port("vdd")
    shape(core, "Metal1", db.Box(rail.left, vdd_y - dbu(SUPPLY) // 2, rail.right, rail.bottom))
    via_stack(core, "Metal1", rail.center().x, vdd_y, "Metal5")
    vss_rail = bias_at.port("vss")
    shape(core, "Metal1", db.Box(vss_rail.left, bottom, vss_rail.right, vss_rail.bottom))

    # join the top of the pair's n ring to the bias's vdd rail on Metal2
    ring = max((b for layer, b in pair_at.ports("vdd") if horizontal(b)), key=lambda b: b.top)
    y = ring.center().y
    x = ring.right - dbu(1.0)
    via_stack(core, "Metal1", x, y, "Metal2")
    strap(core, "Metal2", x, y, rail.center().x, y, dbu(SUPPLY))
    via_stack(core, "Metal1", rail.center().x, y, "Metal2")

    # and its mirror image left of the axis, whole, so that the strap passes both tank sides alike
    mirror = ring.left + dbu(1.0)
    via_stack(core, "Metal1", mirror, y, "Metal2")
    strap(core, "Metal2", min(mirror, -rail.center().x), y, mirror, y, dbu(SUPPLY))

    # join the bottom of the pair's p ring to the bank's vss line
    ring = min((b for layer, b in pair_at.ports("vss") if horizontal(b)), key=lambda b: b.bottom)
    x = lines["vss"].center().x
    via_stack(core, "Metal1", x, ring.center().y, "Metal4")
    shape(core, "Metal4", db.Box(lines["vss"].left, lines["vss"].top, lines["vss"].right, ring.center().y))

    # route the tail under the pair on Metal2, mirrored left of the axis as far as MIRROR_REACH beyond the outp
    # trunk so that it leaves the pair symmetrically, then down the gap beside the bias on Metal3
    stem = pair_at.port("tail")
    port = bias_at.port("tail")
    x = left - dbu(BIAS_GAP) // 2
    y = stem.center().y
    shape(core, "Metal2", db.Box(min(stem.left, mirrored(x) - dbu(TAIL) // 2), stem.bottom, x + dbu(TAIL) // 2, stem.top))
    via_stack(core, "Metal2", x, y, "Metal3")
    strap(core, "Metal3", x, y, x, port.center().y, dbu(TAIL))
    shape(core, "Metal3", db.Box(x, port.bottom, port.right, port.top))

    # bring en out of the bias's side and down to the bottom edge
    port = bias_at.port("en")
    en_x = x - dbu(1.0)
    en = db.Box(en_x - port.height() // 2, bottom, en_x + port.height() // 2, port.top)
    shape(core, "Metal3", en)
    shape(core, "Metal3", db.Box(en.left, port.bottom, port.right, port.top))

    # wrap the block in a substrate ring and take the ports across it to the edge
    block = guard_ring(layout, "vco", Drawn(core), "p", gap=RING_GAP)
    top = block.cell
    edge = top.bbox()
    rings = [b for layer, b in block.ports["ring"]]
    ring_bottom = min((b for b in rings if horizontal(b)), key=lambda b: b.bottom)
    ring_right = max((b for b in rings if not horizontal(b)), key=lambda b: b.right)

    for net in ("outp", "outn"):
        trunk = trunks[net]
        shape(top, "TopMetal1", db.Box(trunk.left, edge.bottom, trunk.right, trunk.bottom))
        label(top, "TopMetal1", net, db.Box(trunk.left, edge.bottom, trunk.right, edge.bottom + trunk.width()))
    for net in ("b0", "b1", "b2", "vdd"):
        line = lines[net]
        shape(top, "Metal4", db.Box(line.left, edge.bottom, line.right, bottom))
        label(top, "Metal4", net, db.Box(line.left, edge.bottom, line.right, edge.bottom + line.width()))
    shape(top, "Metal3", db.Box(en.left, edge.bottom, en.right, bottom))
    label(top, "Metal3", "en", db.Box(en.left, edge.bottom, en.right, edge.bottom + en.width()))
    for net in ("tune_p", "tune_n"):
        trunk = tuning_at.port(net)
        shape(top, "Metal4", db.Box(right, trunk.bottom, edge.right, trunk.top))
        label(top, "Metal4", net, db.Box(edge.right - trunk.height(), trunk.bottom, edge.right, trunk.top))

    # tie the bank's vss line, the varactor's vss trunk and the bias's vss rail to the ring
    line = lines["vss"]
    y = ring_bottom.center().y
    shape(top, "Metal4", db.Box(line.left, y, line.right, bottom))
    via_stack(top, "Metal1", line.center().x, y, "Metal4")
    trunk = tuning_at.port("vss")
    x = ring_right.center().x
    shape(top, "Metal4", db.Box(right, trunk.bottom, x, trunk.top))
    via_stack(top, "Metal1", x, trunk.center().y, "Metal4")
    shape(top, "Metal1", db.Box(vss_rail.left, ring_bottom.bottom, vss_rail.right, bottom))
    width = dbu(2.0)
    label(top, "Metal1", "vss", db.Box(line.right + width, ring_bottom.bottom, line.right + 2 * width, ring_bottom.top))

    return layout, top


def main():
    parser = argparse.ArgumentParser(description="Write the VCO block as GDS")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    layout, top = vco()
    top.write(str(out / "vco.gds"))
    print(f"wrote {out / 'vco.gds'}")


if __name__ == "__main__":
    main()
