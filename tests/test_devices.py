"""Argument checks of the kit data and the generators"""

import re

import klayout.db as db
import pytest

from saket import tech
from saket.devices import mos, tap
from saket.primitives.cross_pair import cross_pair
from saket.primitives.bias_resistor import bias_resistor
from saket.primitives.guard_ring import guard_ring, least_gap
from saket.route import top_cell

GRID = tech.GRID


def layout():
    made = db.Layout()
    made.dbu = tech.DBU
    return made


def draw(**changes):
    arguments = dict(kind="nmos", w=1.0, l=0.13, fingers=4, dummies=1) | changes
    return mos(layout(), "device", **arguments)


# kit and layer table
def test_layers_come_from_the_kit():
    print("Activ", tech.layer("Activ"), "Metal2 pin", tech.layer("Metal2", "pin"))
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("GatPoly") == (5, 0)
    assert tech.layer("Metal2", "pin") == (10, 2)


def test_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="kit: unknown kit 'nokit'"):
        tech.kit_root("nokit")


def test_missing_kit_folder_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not found under PDK_ROOT"):
        tech.kit_root()


def test_unknown_layer_and_rule_are_refused():
    with pytest.raises(tech.KitError, match="layer: no Nolayer.drawing"):
        tech.layer("Nolayer")
    with pytest.raises(tech.KitError, match="rule: no Xyz.a"):
        tech.rule("Xyz.a")


# device kind
def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="kind: unknown device 'nokit'"):
        draw(kind="nokit")


# gate length, rule Gat.a1 and Gat.a2
@pytest.mark.parametrize("kind,rule", [("nmos", "Gat.a1"), ("pmos", "Gat.a2")])
def test_length_at_and_below_the_rule(kind, rule):
    least = tech.rule(rule)
    draw(kind=kind, l=least)
    with pytest.raises(ValueError, match=f"l: .*rule {rule}"):
        draw(kind=kind, l=round(least - GRID, 3))


# finger width, rules Cnt.a and Cnt.c
def test_width_at_and_below_the_contact_rule():
    least = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
    draw(w=round(least, 3))
    with pytest.raises(ValueError, match="w: .*rule Cnt.a and Cnt.c"):
        draw(w=round(least - GRID, 3))


# manufacturing grid
@pytest.mark.parametrize("name,value", [("w", 1.0025), ("l", 0.1325)])
def test_off_grid_is_refused(name, value):
    with pytest.raises(ValueError, match=f"{name}: .* off the {GRID} um grid"):
        draw(**{name: value})


# signs and types
@pytest.mark.parametrize("name,value", [("w", -1.0), ("l", 0.0), ("w", "1u"), ("l", float("nan"))])
def test_non_positive_is_refused(name, value):
    with pytest.raises(ValueError, match=f"{name}: must be a positive number"):
        draw(**{name: value})


# fingers and dummies
@pytest.mark.parametrize("fingers,message", [
    (0, "fingers: must be at least 1"),
    ("ab", "fingers: a finger count or a string"),
    ("ABAB", "fingers: fingers 0 and 1 share a drain"),
    (True, "fingers: a finger count or a string"),
])
def test_bad_fingers_are_refused(fingers, message):
    with pytest.raises(ValueError, match=message):
        draw(fingers=fingers)


def test_dummies_need_sources_at_both_ends():
    draw(fingers=3, dummies=0)
    with pytest.raises(ValueError, match="dummies: need an even finger count"):
        draw(fingers=3, dummies=1)
    with pytest.raises(ValueError, match="dummies: a count of 0 or more"):
        draw(dummies=-1)


def test_devices_are_counted():
    drawn = draw(fingers="AABBBBAA", dummies=2)
    counts = {device["name"]: device["fingers"] for device in drawn.devices if not device["dummy"]}
    print("fingers per device:", counts)
    assert counts == {"A": 4, "B": 4}
    assert sum(device["fingers"] for device in drawn.devices if device["dummy"]) == 4
    assert set(drawn.ports) == {"s", "A.d", "A.g", "B.d", "B.g"}


@pytest.mark.parametrize("width", [0.3, 0.5, 0.64, 1.0])
def test_narrow_fingers_meet_the_least_metal1_area(width):
    # every piece of Metal1 of a narrow device, drain strips included, holds at least M1.d
    made = layout()
    drawn = mos(made, "device", "nmos", width, 0.13, 1, 0)
    metal = db.Region(drawn.cell.begin_shapes_rec(made.layer(*tech.layer("Metal1")))).merged()
    least = tech.rule("M1.d") / tech.DBU ** 2
    areas = sorted(polygon.area() for polygon in metal.each())
    print(f"{width} um finger, Metal1 areas in um2:", [round(area * tech.DBU ** 2, 4) for area in areas])
    assert areas and areas[0] >= least - 1e-6


# taps
def test_tap_arguments():
    made = layout()
    cell = made.create_cell("tap")
    thinnest = tech.dbu(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))
    tap(cell, db.Box(0, 0, 5000, thinnest), "p")
    with pytest.raises(ValueError, match="box: a tap must be at least"):
        tap(cell, db.Box(0, 0, 5000, thinnest - tech.dbu(GRID)), "p")
    with pytest.raises(ValueError, match="kind: tap kind must be p or n"):
        tap(cell, db.Box(0, 0, 5000, thinnest), "x")


# guard ring spacing and width
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_gap_at_and_below_the_rules(kind):
    least = round(-(-least_gap(kind) // GRID) * GRID, 3)
    made = layout()
    inner = mos(made, "inner", "nmos" if kind == "p" else "pmos", 1.0, 0.13, 2)
    guard_ring(made, "ring", inner, kind, gap=least)
    with pytest.raises(ValueError, match="gap: .* below"):
        guard_ring(made, "ring2", inner, kind, gap=round(least - GRID, 3))


def test_ring_arguments():
    made = layout()
    inner = mos(made, "inner", "nmos", 1.0, 0.13, 2)
    with pytest.raises(ValueError, match="width: .* below"):
        guard_ring(made, "thin", inner, "p", width=0.25)
    with pytest.raises(ValueError, match="kind: ring kind"):
        guard_ring(made, "odd", inner, "q")
    with pytest.raises(ValueError, match="gap: .* off the"):
        guard_ring(made, "offgrid", inner, "p", gap=0.5012)


# cross-coupled pair sizes
def test_pair_sizes():
    with pytest.raises(ValueError, match="n_width: 41.0 um is not an even number of 2.0 um fingers"):
        cross_pair(layout(), "pair", n_width=41.0)
    with pytest.raises(ValueError, match="p_finger: 30 PMOS fingers per device against 20 NMOS"):
        cross_pair(layout(), "pair", p_finger=4.0)
    with pytest.raises(ValueError, match="n_width: must be a positive number"):
        cross_pair(layout(), "pair", n_width=-8.0)


# sizes that the layout cannot hold, and names it already has
@pytest.mark.parametrize("changes, message", [
    (dict(w=float("inf")), "w: must be a positive number, got inf"),
    (dict(l=float("inf")), "l: must be a positive number, got inf"),
    (dict(w=True), "w: must be a positive number, got True"),
    (dict(w=1e12), "w: 1000000000000.0 um is beyond the layout's coordinate range"),
])
def test_sizes_past_the_layout_are_refused(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        draw(**changes)
    print(f"{changes}: refused")


def test_resistor_past_the_layout_is_refused():
    with pytest.raises(ValueError, match=re.escape("value: 1000000000000.0 ohm in ") + ".* beyond the layout's coordinate range"):
        bias_resistor(layout(), "huge", 1e12)


def test_taken_cell_names_are_refused():
    made = layout()
    mos(made, "device", "nmos", 1.0, 0.13, 2)
    with pytest.raises(ValueError, match="name: the layout already holds a cell 'device'"):
        mos(made, "device", "nmos", 1.0, 0.13, 2)
    with pytest.raises(ValueError, match="name: the layout already holds a cell 'device'"):
        top_cell(made, "device", None)
    for name in ("", "  ", None):
        with pytest.raises(ValueError, match="name: a cell needs a name"):
            mos(made, name, "nmos", 1.0, 0.13, 2)
    names = [cell.name for cell in made.each_cell()]
    print("cells:", names)
    assert names == ["device"]


def test_generator_children_are_not_renamed():
    made = layout()
    made.create_cell("pair_row")
    with pytest.raises(ValueError, match="name: the layout already holds a cell 'pair_row'"):
        bias_resistor(made, "pair", 5e3)
