"""A row drawn in three steps"""

import klayout.db as db
import pytest

from saket import tech
from saket.devices import mos, mos_place, mos_ports, mos_route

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


@pytest.mark.parametrize("name", list(ROWS))
def test_steps_draw_what_mos_draws(name):
    whole_layout, steps_layout = layout(), layout()
    whole = mos(whole_layout, "device", *ROWS[name])

    row = mos_place(steps_layout, "device", *ROWS[name])
    mos_route(row)
    drawn = mos_ports(row)

    print(f"{name}: {sum(map(len, shapes(drawn.cell).values()))} shapes, ports {', '.join(drawn.ports)}")
    assert shapes(drawn.cell) == shapes(whole.cell)
    assert drawn.ports == whole.ports
    assert drawn.devices == whole.devices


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
