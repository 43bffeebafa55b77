"""VCO block layout"""

from pathlib import Path

import klayout.db as db
import pytest

import blocks.vco as block
from blocks.gallery import PAIRS
from saket import tech
from saket.checks import guard
from saket.route import METALS

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "netlists" / "vco.spice"
MIRROR = db.Trans(db.Trans.M90, 0, 0)


@pytest.fixture(scope="module")
def built():
    layout, top = block.vco()
    box = top.dbbox()
    print(f"vco: {box.width():.2f} by {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return layout, top


def layer(layout, name, purpose="drawing"):
    return layout.layer(*tech.layer(name, purpose))


def own_shapes(layout, top, name):
    """A layer as the block draws it in its top cell and its core cell, primitives left out."""
    index = layer(layout, name)
    region = db.Region(top.shapes(index))
    for instance in top.each_inst():
        if instance.cell.name == "vco_core":
            region += db.Region(instance.cell.shapes(index)).transformed(instance.trans)
    return region.merged()


def primitive_shapes(layout, top, cell_name, name):
    """A layer of one placed primitive, flattened, in the top cell's coordinates."""
    core = next(instance for instance in top.each_inst() if instance.cell.name == "vco_core")
    found = [instance for instance in core.cell.each_inst() if instance.cell.name == cell_name]
    assert len(found) == 1, f"{cell_name} is placed {len(found)} times"
    placed = found[0]
    region = db.Region(placed.cell.begin_shapes_rec(layer(layout, name)))
    return region.transformed(core.trans * placed.trans).merged()


def labels(layout, top):
    """Each port text of the top cell: its metal and the pin box under it."""
    found = {}
    for metal in METALS + ("TopMetal1",):
        pins = db.Region(top.shapes(layer(layout, metal, "pin")))
        drawn = db.Region(top.begin_shapes_rec(layer(layout, metal)))
        for shape in top.shapes(layer(layout, metal, "text")).each():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            pin = pins.interacting(probe)
            assert pin.count() == 1, f"{shape.text.string} has {pin.count()} pin shapes under it"
            assert drawn.interacting(probe).count(), f"{shape.text.string} is on no {metal}"
            assert shape.text.string not in found, f"{shape.text.string} is labelled twice"
            found[shape.text.string] = (metal, pin.bbox())
    return found


def test_block_builds(built):
    layout, top = built
    assert top.name == "vco"
    assert [cell.name for cell in layout.top_cells()] == ["vco"]
    box = top.dbbox()
    assert box.width() * box.height() < 70000


def test_tank_wiring_mirrors(built):
    # check the block's own tank metal and vias against their mirror about the axis
    layout, top = built
    for name in ("TopMetal1", "TopVia1"):
        region = own_shapes(layout, top, name)
        print(f"{name}: {region.count()} polygons drawn by the block")
        assert not region.is_empty()
        assert (region ^ region.transformed(MIRROR)).is_empty(), f"{name} is not mirror-symmetric"


def test_tank_primitives_centred(built):
    # the bank mirrors whole; the varactor's two tank terminals sit at mirrored places
    layout, top = built
    bank = primitive_shapes(layout, top, "vco_bank", "TopMetal1")
    assert (bank ^ bank.transformed(MIRROR)).is_empty()
    tuning = primitive_shapes(layout, top, "vco_varactor", "TopMetal1")
    left = tuning & db.Region(db.Box(tuning.bbox().left, tuning.bbox().bottom, 0, tuning.bbox().top))
    right = tuning - left
    print(f"varactor TopMetal1: left {left.bbox()}, right {right.bbox()}")
    assert left.bbox().transformed(MIRROR) == right.bbox()
    strap = primitive_shapes(layout, top, "vco_pair", "Metal3")
    print(f"pair Metal3 extent {strap.bbox()}")
    assert strap.bbox().center().x == 0


def test_ports_labelled(built):
    layout, top = built
    found = labels(layout, top)
    print("ports:", {name: metal for name, (metal, box) in found.items()})
    assert sorted(found) == sorted(block.PORTS)

    # put every port at the block's edge, the tank nodes on TopMetal1 either side of the axis
    edge = top.bbox()
    near = tech.dbu(0.1)
    for name, (metal, box) in found.items():
        assert box.bottom - edge.bottom <= near or edge.right - box.right <= near, f"{name} is not at the edge"
    assert found["outp"][0] == found["outn"][0] == "TopMetal1"
    assert found["outp"][1].transformed(MIRROR) == found["outn"][1]
    assert found["outp"][1].center().x < 0


def test_pair_sizes_come_from_gallery(monkeypatch):
    # shrink the pair in the gallery's table and find fewer fingers in the block
    def fingers(layout):
        cell = layout.cell("vco_pair")
        activ, poly = (db.Region(cell.begin_shapes_rec(layer(layout, name))) for name in ("Activ", "GatPoly"))
        return (activ & poly).count()

    normal = fingers(block.vco()[0])
    monkeypatch.setitem(PAIRS, "cross_pair_vco", dict(PAIRS["cross_pair_vco"], n_width=16.0, p_width=19.2))
    smaller = fingers(block.vco()[0])
    print(f"pair fingers: {normal} as drawn, {smaller} with 16/19.2 um")
    assert normal == 2 * (20 + 20 + 2) and smaller == 2 * (8 + 8 + 2)


def test_guard_rings(built, tmp_path):
    if not SCHEMATIC.exists():
        pytest.fail(f"{SCHEMATIC} is missing; run make views first")
    layout, top = built
    gds = tmp_path / "vco.gds"
    top.write(str(gds))
    assert guard.check(gds, SCHEMATIC, log=print, block=True) == []


def test_outer_ring_hides_no_missing_ring(monkeypatch, tmp_path):
    # leave out the NMOS ring of the pair and expect the outer ring's hole to be reported
    if not SCHEMATIC.exists():
        pytest.fail(f"{SCHEMATIC} is missing; run make views first")
    pair = block.cross_pair

    def bare(layout, name, **sizes):
        drawn = pair(layout, name, **sizes)
        layout.cell(f"{name}_nring").clear_shapes()
        return drawn

    monkeypatch.setattr(block, "cross_pair", bare)
    layout, top = block.vco()
    gds = tmp_path / "vco.gds"
    top.write(str(gds))
    findings = guard.check(gds, SCHEMATIC, log=print)
    print(findings)
    assert len(findings) == 1 and "holds both NMOS" in findings[0]


def test_varactor_mirrors_about_the_axis(built):
    # the four varactors in their rings, PMOS and NMOS in mirrored order, at mirrored places
    layout, top = built
    core = next(instance for instance in top.each_inst() if instance.cell.name == "vco_core")
    varactor = next(instance for instance in core.cell.each_inst() if instance.cell.name == "vco_varactor")
    rings = []
    for instance in varactor.cell.each_inst():
        name = instance.cell.name
        if name.startswith("vco_varactor_var_") and name.endswith("_ring"):
            box = instance.cell.bbox().transformed(core.trans * varactor.trans * instance.trans)
            rings.append((box.center().x, name.split("_")[-2], box.width()))
    rings.sort()
    print("varactor rings left to right:", [(tag, x) for x, tag, _ in rings])
    assert [tag for _, tag, _ in rings] == ["pp", "np", "nn", "pn"]
    for (x, tag, width), (x_mirror, tag_mirror, width_mirror) in zip(rings, rings[::-1]):
        assert tag[0] == tag_mirror[0] and width == width_mirror
        assert abs(x + x_mirror) <= 1, f"{tag} at {x} does not mirror {tag_mirror} at {x_mirror}"


def test_extracted_tank_wiring_per_side():
    # Magic's wiring capacitance on outp and on outn, every C element on the node whatever its other end
    from characterise import vco_capacitance as budget
    from saket import sim

    wiring = budget.wiring_per_side(sim.extract(ROOT, "signoff/vco.toml", "vco").read_text())
    print(f"extracted wiring: outp {wiring['outp']:.3f} fF, outn {wiring['outn']:.3f} fF, "
          f"difference {wiring['outp'] - wiring['outn']:+.3f} fF")
    assert abs(wiring["outp"] - wiring["outn"]) <= 0.2
