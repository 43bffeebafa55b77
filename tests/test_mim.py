"""cap_cmim drawing and value"""

import math

import klayout.db as db
import pytest

from saket import models, route, sim, tech
from saket.devices import mim, mim_size


def shapes(drawn, name):
    index = drawn.cell.layout().layer(*tech.layer(name))
    return [shape.box for shape in drawn.cell.shapes(index).each()]


# formula against the kit's model, at three corners and temperatures
@pytest.mark.parametrize("w, l, temp, corner", [(6.875, 6.875, 37, "typ"), (20.0, 5.0, 85, "wcs"), (1.145, 1.145, -20, "bcs")])
def test_formula_matches_model(tmp_path, w, l, temp, corner):
    omega = 2 * math.pi * 403.5e6
    deck = (f"* one cap_cmim\n{sim.header('tt', 1.2, temp, cap=corner)}"
            f"xc a 0 cap_cmim w={w}e-6 l={l}e-6\nv1 a 0 dc 0 ac 1\n"
            f".control\nac lin 1 403.5e6 403.5e6\nlet c = -imag(i(v1)) / {omega}\necho c = $&c\n.endc\n.end\n")
    simulated = sim.figures(sim.run(deck, tmp_path, "cmim"))["c"]
    formula = models.cmim_capacitance(w, l, temp, corner)
    print(f"{w} by {l} um at {temp} C {corner}: ngspice {simulated * 1e15:.4f} fF, formula {formula * 1e15:.4f} fF")
    assert formula == pytest.approx(simulated, rel=1e-4)


def test_formula_by_hand():
    # 1.5 fF/um2 over 49 um2 and 40 aF/um over 28 um, at 27 C
    assert models.cmim_capacitance(7.0, 7.0, 27.0) == pytest.approx(73.5e-15 + 1.12e-15, rel=1e-9)


def test_corners_scale_the_area_term():
    print("area terms", models.cmim("bcs")["area"], models.cmim("typ")["area"], models.cmim("wcs")["area"])
    assert models.cmim("wcs")["area"] == pytest.approx(1.1 * 1.5e-15)
    assert models.cmim("bcs")["area"] == pytest.approx(0.9 * 1.5e-15)


def test_unknown_corner_fails():
    with pytest.raises(tech.KitError, match="cap_nocorner"):
        models.cmim("nocorner")


# drawing
def test_size_for_a_value():
    w, l = mim_size(72e-15)
    print("72 fF ->", w, l, models.cmim_capacitance(w, l) * 1e15, "fF")
    assert (w, l) == (6.875, 6.875)
    assert models.cmim_capacitance(w, l) == pytest.approx(72e-15, rel=2e-3)


def test_smallest_cap_meets_the_area_rule():
    w, l = mim_size(1e-16)
    assert w * l >= tech.rule("Mim.f")
    assert w * l - tech.rule("Mim.f") < 2 * tech.GRID * w


def test_largest_cap_is_refused():
    w, l = mim_size(8.4e-12)
    assert w * l <= tech.rule("Mim.g")
    with pytest.raises(ValueError, match="largest MIM"):
        mim_size(8.6e-12)


@pytest.mark.parametrize("value", [72e-15, 300e-15, 1e-15])
def test_plates_and_contacts_keep_the_rules(value):
    layout = route.new_layout()
    drawn = mim(layout, "cap", value)
    plate, = shapes(drawn, "MIM")
    bottom, = shapes(drawn, "Metal5")
    top, = shapes(drawn, "TopMetal1")
    cuts = shapes(drawn, "Vmim")
    print(f"{value * 1e15:.0f} fF: plate {plate}, {len(cuts)} Vmim")
    assert bottom == plate.enlarged(tech.dbu(tech.rule("Mim.c")), tech.dbu(tech.rule("Mim.c")))
    assert min(top.width(), top.height()) >= tech.dbu(tech.rule("TM1.a"))
    inset = tech.dbu(tech.rule("Mim.d"))
    for cut in cuts:
        assert cut.width() == cut.height() == tech.dbu(tech.rule("TV1.a"))
        assert plate.enlarged(-inset, -inset).contains(cut.p1) and plate.enlarged(-inset, -inset).contains(cut.p2)
        assert top.enlarged(-tech.dbu(tech.rule("TV1.d")), -tech.dbu(tech.rule("TV1.d"))).contains(cut.p1)
    step = tech.dbu(tech.GRID)
    for box in [plate, bottom, top] + cuts:
        assert all(coordinate % step == 0 for coordinate in (box.left, box.bottom, box.right, box.top))
    assert drawn.devices == [dict(name="C", model="cap_cmim", w=plate.width() / 1000, l=plate.height() / 1000, dummy=False)]


@pytest.mark.parametrize("arguments, message", [
    (dict(), "give a capacitance"),
    (dict(value=72e-15, w=7.0, l=7.0), "not both"),
    (dict(w=7.0), "both w and l"),
    (dict(value=-1e-15), "value: must be a positive"),
    (dict(w=1.1, l=5.0), "Mim.a"),
    (dict(w=7.001, l=7.0), "off the"),
    (dict(w=80.0, l=80.0), "Mim.f and Mim.g"),
])
def test_bad_arguments_are_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        mim(route.new_layout(), "cap", **arguments)


def test_top_via_lands_on_both_metals():
    layout = route.new_layout()
    cell = layout.create_cell("via")
    pad = route.top_via(cell, 0, 0)
    index = cell.layout().layer(*tech.layer("Metal5"))
    metal5, = [shape.box for shape in cell.shapes(index).each()]
    assert pad.width() >= tech.dbu(tech.rule("TM1.a"))
    assert metal5.width() >= tech.dbu(tech.rule("TV1.a") + 2 * tech.rule("TV1.c"))
    assert isinstance(pad, db.Box)
