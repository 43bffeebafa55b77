"""Common-centroid differential pair: generator, layout symmetry, bench and offset against Pelgrom's law"""

import math
import re
from pathlib import Path

import pytest

from blocks.gallery import DIFF_PAIRS
from characterise import pair_pelgrom
from saket import sim, tech
from saket.primitives.diff_pair import diff_pair, row_order
from saket.route import new_layout

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "pair.spice"


def draw(layout=None, **changes):
    arguments = dict(kind="nmos", width=16.0, length=0.5, finger=1.0) | changes
    return diff_pair(layout or new_layout(), "pair", **arguments)


def centroid(points):
    return tuple(sum(point[axis] for point in points) / len(points) for axis in (0, 1))


# placement

@pytest.mark.parametrize("fingers, expected", [
    (8, "AABBBBAA"),
    (16, "AABBBBAAAABBBBAA"),
    (24, "AABBBBAA" * 3),
])
def test_row_order(fingers, expected):
    order = row_order(fingers)
    print(f"{fingers} fingers a device: upper row {order}")
    assert order == expected
    assert order == order[::-1]
    assert order.count("A") == order.count("B") == fingers // 2


@pytest.mark.parametrize("sizes", [dict(), dict(width=24.0), dict(kind="pmos", width=8.0, length=1.0)]
                         + [dict(size) for size in DIFF_PAIRS.values()])
def test_devices_share_a_centroid_in_x_and_y(sizes):
    pair = draw(**sizes)
    gates = {device["name"]: device["gates"] for device in pair.devices}
    a, b = centroid(gates["A"]), centroid(gates["B"])
    print(f"{sizes}: A at {a}, B at {b}, {len(gates['A'])} fingers each, {len(gates['dummy'])} dummies")
    assert math.dist(a, b) < 1e-6
    assert len(gates["A"]) == len(gates["B"]) == round(pair.devices[0]["w"] / (sizes.get("finger", 1.0)))


def test_rows_are_crossed():
    pair = draw()
    gates = {device["name"]: device["gates"] for device in pair.devices}
    upper = {point[0] for point in gates["A"] if point[1] > 0}
    lower = {point[0] for point in gates["B"] if point[1] < 0}
    print("A's columns in the upper row:", sorted(upper))
    assert upper == lower and len(upper) == len(gates["A"]) // 2
    assert not upper & {point[0] for point in gates["B"] if point[1] > 0}


def test_dummies_end_every_row():
    pair = draw(dummies=2)
    gates = {device["name"]: device["gates"] for device in pair.devices}
    for name, row in (("upper", lambda point: point[1] > 0), ("lower", lambda point: point[1] < 0)):
        devices = sorted([point[0] for point in gates["A"] + gates["B"] if row(point)])
        dummies = sorted(point[0] for point in gates["dummy"] if row(point))
        print(f"{name} row: dummies at {dummies}, devices from {devices[0]} to {devices[-1]}")
        assert len(dummies) == 4
        assert dummies[:2] == sorted(dummies)[:2] and max(dummies[:2]) < devices[0] and min(dummies[2:]) > devices[-1]


def test_ports_and_straps_mirror_each_other():
    layout = new_layout()
    pair = draw(layout)
    assert set(pair.ports) == {"inp", "inn", "dp", "dn", "tail", "vss"}
    assert set(draw(kind="pmos").ports) == {"inp", "inn", "dp", "dn", "tail", "vdd"}
    middle = pair.cell.bbox().center().x
    for left, right in (("inp", "inn"), ("dp", "dn")):
        a, b = pair.port(left, "Metal3"), pair.port(right, "Metal3")
        print(f"{left} strap {a}, {right} strap {b}, pair centre x {middle}")
        assert (a.bottom, a.top, a.width()) == (b.bottom, b.top, b.width())
        assert abs((middle - a.center().x) - (b.center().x - middle)) <= 5


def test_pair_cells_lie_on_the_grid():
    step = tech.dbu(tech.GRID)
    for cell, sizes in DIFF_PAIRS.items():
        pair = diff_pair(new_layout(), cell, **sizes)
        for net, shapes in pair.ports.items():
            for layer, box in shapes:
                assert all(value % step == 0 for value in (box.left, box.bottom, box.right, box.top)), (cell, net, box)


# arguments

@pytest.mark.parametrize("changes, message", [
    (dict(kind="nokit"), "kind: unknown device 'nokit'"),
    (dict(width=12.0), "width: 12.0 um is not a multiple of 8 fingers of 1.0 um"),
    (dict(width=16.5), "width: 16.5 um is not a multiple of 8 fingers"),
    (dict(width=-16.0), "width: must be a positive number"),
    (dict(width=float("inf")), "width: must be a positive number"),
    (dict(width=float("nan")), "width: must be a positive number"),
    (dict(finger=0.0), "finger: must be a positive number"),
    (dict(width=2.0, finger=0.25), "finger: 0.25 um is below 0.3 um, rule Cnt.a and Cnt.c"),
    (dict(width=8.008, finger=1.001), "finger: 1.001 um is off the 0.005 um grid"),
    (dict(length=0.12), "length: 0.12 um is below 0.13 um, rule Gat.a1"),
    (dict(length=0.1301), "length: 0.1301 um is off the 0.005 um grid"),
    (dict(length=float("inf")), "length: must be a positive number"),
    (dict(dummies=0), "dummies: a whole number of at least 1"),
    (dict(dummies=True), "dummies: a whole number of at least 1"),
    (dict(strap=0.2), "strap: 0.2 um is below"),
])
def test_bad_arguments_are_refused(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        draw(**changes)
    print(f"{changes}: refused with '{message}'")


def test_taken_names_are_refused():
    layout = new_layout()
    draw(layout)
    for name in ("pair", "pair_row", "pair_core"):
        fresh = new_layout()
        fresh.create_cell(name)
        with pytest.raises(ValueError, match=f"name: the layout already holds a cell '{name}'"):
            diff_pair(fresh, "pair", "nmos", 16.0, 0.5, 1.0)
    names = sorted(cell.name for cell in layout.each_cell())
    print("cells of one pair:", names)
    assert not any("$" in name for name in names)


# extracted wiring

@pytest.mark.parametrize("cell", list(DIFF_PAIRS))
def test_extracted_wiring_is_the_same_on_both_sides(cell):
    if not (ROOT / "build" / "gds" / f"{cell}.gds").exists():
        pytest.fail(f"build/gds/{cell}.gds is missing; run make views first")
    text = sim.extract(ROOT, "signoff/primitives.toml", cell).read_text()
    total = {}
    for name, first, second, value in re.findall(r"^(Cw\d+) (\S+) (\S+) (\S+)$", text, re.M):
        for net in (first, second):
            total[net] = total.get(net, 0.0) + float(value) * 1e15
    print(f"{cell}: wiring capacitance by net (fF)", {net: round(value, 3) for net, value in total.items()})
    for left, right in (("inp", "inn"), ("dp", "dn")):
        assert total[left] > 1.0
        assert total[left] == pytest.approx(total[right], rel=0.005)


# bench on known parts

def test_bench_reads_a_known_gate_offset(tmp_path):
    if not DECK.exists():
        pytest.fail(f"{DECK} is missing; run make views first")

    # lower each inp gate by 2 mV with a series source, so that the bench must drive inp 2 mV above inn
    body = DECK.read_text().split("\n", 1)[1]
    for prefix in ("ota", "small"):
        line = f"e{prefix}_p {prefix}_inp {prefix}_cm diff 0 0.5"
        assert line in body
        body = body.replace(line, f"e{prefix}_p {prefix}_inp_source {prefix}_cm diff 0 0.5\n"
                                  f"v{prefix}_known {prefix}_inp {prefix}_inp_source -2m")
    found = sim.figures(sim.run("* pair bench with a known offset\n" + sim.header("tt", 1.2, 37) + body, tmp_path, "pair"))
    print(found)
    assert found["ota_offset_mv"] == pytest.approx(2.0, abs=0.002)
    assert found["small_offset_mv"] == pytest.approx(2.0, abs=0.002)
    assert found["ota_current_ua"] == pytest.approx(8.0, rel=1e-3)


# offset over mismatch against Pelgrom's law

def test_offset_sigma_follows_pelgrom(tmp_path):
    if not DECK.exists():
        pytest.fail(f"{DECK} is missing; run make views first")
    cells = "".join(sim.extract(ROOT, pair_pelgrom.CONFIG, cell).read_text() for cell in pair_pelgrom.CELLS)
    rows = pair_pelgrom.compare(pair_pelgrom.samples(pair_pelgrom.deck(cells), folder=tmp_path))
    for row in rows:
        print(f"{row['cell']}: Pelgrom {row['expected']:.3f} mV, 30 samples sigma {row['sigma']:.3f} mV, "
              f"mean {row['mean']:+.3f} mV ({row['ratio'] - 1:+.1%})")
        assert row["agrees"]
        assert row["three_sigma"] < 5.0


# operating point at the corners

def test_operating_point(tmp_path):
    if not DECK.exists():
        pytest.fail(f"{DECK} is missing; run make views first")
    probes = ["op"]
    for prefix, model in (("ota", "nmos"), ("small", "pmos")):
        probes += [f"let {prefix}_gm = @n.x{prefix}.xma.nsg13_lv_{model}[gm]", f"let {prefix}_tail_v = v({prefix}_tail)",
                   f"echo {prefix}_gm = $&{prefix}_gm", f"echo {prefix}_tail_v = $&{prefix}_tail_v"]
    body = DECK.read_text().split("\n", 1)[1].replace(".control\n", ".control\n" + "\n".join(probes) + "\n", 1)
    found = {}
    for corner, header in (("typical", sim.header("tt", 1.2, 37)), ("slow", sim.header("ss", 1.08, 85, "wcs", "wcs")),
                           ("fast", sim.header("ff", 1.32, -20, "bcs", "bcs"))):
        found[corner] = sim.figures(sim.run(f"* pair operating point, {corner}\n" + header + body, tmp_path / corner, "pair"))
        figures = found[corner]
        print(f"{corner}: OTA pair gm {figures['ota_gm'] * 1e6:.1f} uS (gm/Id {figures['ota_gm'] / 8e-6:.1f}), "
              f"tail {figures['ota_tail_v']:.3f} V; small pair gm {figures['small_gm'] * 1e6:.1f} uS "
              f"(gm/Id {figures['small_gm'] / 8e-6:.1f}), tail {figures['small_tail_v']:.3f} V")

    # the OTA's budget takes gm1 of about 225 uS at 8 uA, weak inversion, at typical
    assert found["typical"]["ota_gm"] == pytest.approx(225e-6, rel=0.1)
    assert found["typical"]["ota_gm"] / 8e-6 > 25
    for figures in found.values():
        assert 0.7 - figures["ota_tail_v"] > 0.2
