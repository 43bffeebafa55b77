"""A row drawn in three steps"""

import klayout.db as db
import pytest

from pathlib import Path

from saket import tech
from saket.devices import mos, mos_place, mos_ports, mos_route
from tests.cases import mos_reference

ROOT = Path(__file__).resolve().parent.parent

ROWS = {
    "nmos": ("nmos", 1.0, 0.13, 4, 1, None),
    "pmos crossed": ("pmos", 2.0, 0.13, "AABBBBAA", 1, "A"),
    "nmos lone finger": ("nmos", 0.3, 0.13, 3, 0, None),
}


def layout():
    made = db.Layout()
    made.dbu = tech.DBU
    return made


def shapes(cell):
    layout = cell.layout()
    return {str(layout.get_info(index)): sorted(str(item) for item in cell.shapes(index).each())
            for index in layout.layer_indexes() if not cell.shapes(index).is_empty()}


def test_mos_and_its_steps_draw_what_mos_drew_before_the_split():
    # digests written from mos at the commit before the split, by tests/cases/mos_reference.py
    reference = [line for line in (ROOT / "tests" / "cases" / "mos_reference.txt").read_text().splitlines()
                 if not line.startswith("#")]

    def by_steps(layout, name, *arguments):
        row = mos_place(layout, name, *arguments)
        mos_route(row)
        return mos_ports(row)

    for drawing in (mos, by_steps):
        found = mos_reference.digests(drawing)
        print(f"{drawing.__name__}: {len(found)} layers against {len(reference)}")
        assert found == reference


def test_place_leaves_the_metal_to_route():
    made = layout()
    row = mos_place(made, "device", *ROWS["pmos crossed"])
    placed = shapes(row.cell)
    drawn = {name for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
             if str(db.LayerInfo(*tech.layer(name))) in placed}
    print("placed on", ", ".join(sorted(drawn)), "with gate tracks at", row.gate_y)
    assert drawn == {"Activ", "GatPoly", "Cont", "pSD", "NWell"}
    assert row.gate_y["A"] < row.gate_y["B"]
    assert not row.routed and row.tracks == {}


def test_misused_steps_are_refused():
    made = layout()
    row = mos_place(made, "device", *ROWS["nmos"])
    with pytest.raises(ValueError, match="row: device is not routed yet"):
        mos_ports(row)

    mos_route(row)
    with pytest.raises(ValueError, match="row: device is already routed"):
        mos_route(row)

    drawn = mos_ports(row)
    with pytest.raises(ValueError, match="row: expected a Row from mos_place, got Drawn"):
        mos_route(drawn)
    print("second route, early ports and a Drawn record are refused")


def test_tracks_follow_the_order_given():
    made = layout()
    drawn = mos(made, "device", "nmos", 2.0, 1.0, "AABBCC", 1, tracks="CAB")
    heights = {device: drawn.port(f"{device}.d").center().y for device in "ABC"}
    print("drain tracks at", heights)
    assert heights["C"] < heights["A"] < heights["B"]
    assert list(drawn.ports)[1:] == ["C.d", "C.g", "A.d", "A.g", "B.d", "B.g"]


@pytest.mark.parametrize("tracks", ["AB", "ABCC", "ABD", ["A", "B", "C"]])
def test_tracks_that_are_not_the_devices_are_refused(tracks):
    with pytest.raises(ValueError, match="tracks: the row's devices ABC once each"):
        mos(layout(), "device", "nmos", 2.0, 1.0, "AABBCC", 1, tracks=tracks)
