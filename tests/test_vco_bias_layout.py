"""VCO tail bias layout"""

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from blocks import vco_bias
from saket import tech
from saket.route import METALS

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "vco_bias.sch"
PORTS = ("en", "tail", "vdd", "vss")


def schematic_devices(path=SCHEMATIC):
    """Kit devices of the sheet by name: model, total width and length in um, fingers."""
    devices = {}
    for line in path.read_text().splitlines():
        match = re.match(r"C \{sg13g2_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}$", line)
        if not match:
            continue
        words = dict(word.split("=", 1) for word in match.group(2).split())
        if match.group(1) == "rppd":
            devices[words["name"]] = ("rppd", float(words["w"]) * 1e6, float(words["l"]) * 1e6, 1)
        else:
            devices[words["name"]] = (words["model"], float(words["w"].rstrip("u")), float(words["l"].rstrip("u")),
                                      int(words["ng"]))
    return devices


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    layout, top, drawn = vco_bias.vco_bias()
    path = tmp_path_factory.mktemp("gds") / "vco_bias.gds"
    top.write(str(path))
    box = top.dbbox()
    print(f"vco_bias: {box.width():.2f} by {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    written = db.Layout()
    written.read(str(path))
    return layout, drawn, written


def test_cell_builds(built):
    layout, drawn, written = built
    assert [cell.name for cell in written.top_cells()] == ["vco_bias"]
    box = written.top_cell().dbbox()
    assert box.width() * box.height() < 7000


def test_ports_labelled_on_metal(built):
    # find each port's text on a pin shape of its metal, en and tail above Metal1
    layout, drawn, written = built
    top = written.top_cell()
    found = {}
    for metal in METALS:
        pins = db.Region(top.shapes(written.layer(*tech.layer(metal, "pin"))))
        for text in top.shapes(written.layer(*tech.layer(metal, "text"))).each():
            point = text.text.trans.disp
            if pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                found[text.text.string] = metal
    print("ports:", found)
    assert sorted(found) == sorted(PORTS)
    assert found["en"] != "Metal1" and found["tail"] != "Metal1"


def test_en_and_tail_reach_top_edge(built):
    layout, drawn, written = built
    edge = drawn.cell.bbox().top
    assert drawn.port("tail").top == edge
    assert drawn.port("en").top == edge


def test_devices_match_schematic(built):
    layout, drawn, written = built
    sheet = schematic_devices()
    print("schematic:", sheet)
    for device in drawn.devices:
        print("drawn:", device)

    # compare the transistors one for one, with total width, length and fingers
    mos = {device["name"]: device for device in drawn.devices if device["model"] != "rppd"}
    sheet_mos = {name: values for name, values in sheet.items() if values[0] != "rppd"}
    assert sorted(mos) == sorted(sheet_mos)
    for name, (model, w, l, fingers) in sheet_mos.items():
        device = mos[name]
        assert (device["model"], device["fingers"]) == (model, fingers), name
        assert device["w"] == pytest.approx(w) and device["l"] == pytest.approx(l), name

    # count the resistor segments and dummies by size
    drawn_segments = Counter()
    for device in drawn.devices:
        if device["model"] == "rppd":
            drawn_segments[(device["name"], device["w"], device["l"])] += device["segments"]
    sheet_segments = Counter()
    for name, (model, w, l, fingers) in sheet.items():
        if model == "rppd":
            sheet_segments[("RD" if name.startswith("RD") else "R", round(w, 6), round(l, 6))] += 1
    assert drawn_segments == sheet_segments


def test_schematic_reader_sees_a_changed_size(tmp_path):
    changed = tmp_path / "vco_bias.sch"
    changed.write_text(SCHEMATIC.read_text().replace("name=MNO l=0.13u w=1u", "name=MNO l=0.13u w=2u"))
    assert schematic_devices(changed)["MNO"][1] == 2.0
    assert schematic_devices()["MNO"][1] == 1.0
