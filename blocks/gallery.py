"""Gallery cells of the primitives"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from saket.devices import mos
from saket.primitives.bias_resistor import bias_resistor
from saket.primitives.cap_bank import cap_bank
from saket.primitives.cross_pair import cross_pair
from saket.primitives.diff_pair import diff_pair
from saket.primitives.guard_ring import guard_ring
from saket.primitives.mirror import mirror
from saket.primitives.varactor import varactor
from saket.route import label, new_layout, top_cell


def guard_ring_n():
    layout = new_layout()
    device = mos(layout, "guard_ring_n_mos", "nmos", 1.0, 0.13, 4)
    ring = guard_ring(layout, "guard_ring_n_ring", device, "p")
    top = top_cell(layout, "guard_ring_n", ring)
    label(top, "Metal2", "d", ring.port("A.d"))
    label(top, "Metal2", "g", ring.port("A.g"))
    label(top, "Metal1", "s", ring.port("s"))
    label(top, "Metal1", "vss", ring.port("ring"))
    return layout, top


def guard_ring_p():
    layout = new_layout()
    device = mos(layout, "guard_ring_p_mos", "pmos", 2.0, 0.13, 4)
    ring = guard_ring(layout, "guard_ring_p_ring", device, "n")
    top = top_cell(layout, "guard_ring_p", ring)
    label(top, "Metal2", "d", ring.port("A.d"))
    label(top, "Metal2", "g", ring.port("A.g"))
    label(top, "Metal1", "s", ring.port("s"))
    label(top, "Metal1", "vdd", ring.port("ring"))
    return layout, top


def labelled(layout, name, drawn, nets):
    """A top cell holding a drawn cell, with a label on the first shape of each named port."""
    top = top_cell(layout, name, drawn)
    for net in nets:
        layer, box = drawn.ports[net][0]
        label(top, layer, net, box)
    return layout, top


def pair_cell(name):
    layout = new_layout()
    pair = cross_pair(layout, f"{name}_core", **PAIRS[name])
    return labelled(layout, name, pair, ("outp", "outn", "tail", "vdd", "vss"))


PAIRS = {"cross_pair_vco": dict(n_width=40.0, p_width=48.0, length=0.13, n_finger=2.0, p_finger=2.4),
         "cross_pair_small": dict(n_width=8.0, p_width=24.0, length=0.13, n_finger=1.0, p_finger=3.0)}


RESISTORS = {"bias_resistor_50k": dict(value=50e3, w=1.0), "bias_resistor_5k": dict(value=5e3, w=2.0)}


def resistor_cell(name):
    layout = new_layout()
    resistor = bias_resistor(layout, f"{name}_core", **RESISTORS[name])
    return labelled(layout, name, resistor, ("a", "b", "vss"))


def mirror_cell(name, kind, **sizes):
    layout = new_layout()
    drawn = mirror(layout, f"{name}_core", kind, ratio=4, **sizes)
    return labelled(layout, name, drawn, ("in", "out", "vss" if kind == "nmos" else "vdd"))


def mirror_n_small():
    return mirror_cell("mirror_n_small", "nmos", w=2.0, l=3.0, units=1)


def mirror_n_large():
    return mirror_cell("mirror_n_large", "nmos", w=2.0, l=4.0, units=2, style="interdigitated")


def mirror_p_small():
    return mirror_cell("mirror_p_small", "pmos", w=4.0, l=2.0, units=1)


def mirror_p_large():
    return mirror_cell("mirror_p_large", "pmos", w=4.0, l=3.0, units=2)


VARACTORS = {"varactor_vco": dict(w=2.0, l=0.5, fingers=38), "varactor_small": dict(w=1.25, l=0.5, fingers=8)}


def varactor_cell(name):
    layout = new_layout()
    drawn = varactor(layout, f"{name}_core", **VARACTORS[name])
    return labelled(layout, name, drawn, ("outp", "outn", "tune_p", "tune_n", "vmid", "vdd", "vss"))


# MIM values at 37 C and the bit trims, set from the bank bench on the extracted netlists at typical
BANKS = {"cap_bank_vco": dict(lsb=83.3e-15, trim=(1.0391, 1.0226, 1.0), finger=5.3, fingers=15),
         "cap_bank_small": dict(lsb=73.87e-15, trim=(1.0450, 1.0261, 1.0), finger=5.3, fingers=15)}


def bank_cell(name):
    layout = new_layout()
    bank = cap_bank(layout, f"{name}_core", **BANKS[name])
    return labelled(layout, name, bank, ("outp", "outn", "b0", "b1", "b2", "vmid", "vdd", "vss"))


# the OTA's input pair, and a small PMOS pair
DIFF_PAIRS = {"diff_pair_ota": dict(kind="nmos", width=160.0, length=2.0, finger=10.0),
              "diff_pair_small": dict(kind="pmos", width=16.0, length=1.0, finger=2.0)}


def diff_pair_cell(name):
    layout = new_layout()
    pair = diff_pair(layout, f"{name}_pair", **DIFF_PAIRS[name])
    supply = "vss" if DIFF_PAIRS[name]["kind"] == "nmos" else "vdd"
    return labelled(layout, name, pair, ("inp", "inn", "dp", "dn", "tail", supply))


CELLS = {"guard_ring_n": guard_ring_n, "guard_ring_p": guard_ring_p,
         "mirror_n_small": mirror_n_small, "mirror_n_large": mirror_n_large,
         "mirror_p_small": mirror_p_small, "mirror_p_large": mirror_p_large}
CELLS.update({name: (lambda name=name: pair_cell(name)) for name in PAIRS})
CELLS.update({name: (lambda name=name: resistor_cell(name)) for name in RESISTORS})
CELLS.update({name: (lambda name=name: varactor_cell(name)) for name in VARACTORS})
CELLS.update({name: (lambda name=name: bank_cell(name)) for name in BANKS})
CELLS.update({name: (lambda name=name: diff_pair_cell(name)) for name in DIFF_PAIRS})


def main():
    parser = argparse.ArgumentParser(description="Write the gallery cells as GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        layout, top = CELLS[name]()
        top.write(str(out / f"{name}.gds"))
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main()
