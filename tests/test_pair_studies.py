"""Pair offset studies: Pelgrom's law and the gradient, on cases worked by hand"""

import math

import pytest

from blocks.gallery import CELLS
from characterise import pair_gradient as gradient
from characterise import pair_pelgrom as pelgrom

NETLIST = """* two fingers a device and two dummies
.subckt pair inp inn dp dn tail vss
X0 dp inp tail vss sg13_lv_nmos w=1u l=1u
X1 dn inn tail vss sg13_lv_nmos w=1u l=1u
X2 tail tail tail vss sg13_lv_nmos w=1u l=1u
X3 dp inp tail vss sg13_lv_nmos w=1u l=1u
X4 dn inn tail vss sg13_lv_nmos w=1u l=1u
X5 tail tail tail vss sg13_lv_nmos w=1u l=1u
Cw0 dp dn 1e-15
.ends pair
"""
SHIFTED = {"A": [1.0, 2.0], "B": [-3.0, -4.0], "dummy": [0.0, 0.0]}


# Pelgrom's law

def test_kit_coefficients():
    print("nmos", pelgrom.mismatch_coefficient("nmos"), "pmos", pelgrom.mismatch_coefficient("pmos"))
    assert pelgrom.mismatch_coefficient("nmos") == pytest.approx(3.9)
    assert pelgrom.mismatch_coefficient("pmos") == pytest.approx(2.2)


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_lv_nmos_delvto_mm  = 0.00x9\n", "is not a number"),
    (".param sg13g2_lv_nmos_delvto_mm  = -0.0039\n", "is not a positive number"),
    (".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n", "no sg13g2_lv_nmos_delvto_mm"),
    (None, "cannot read"),
])
def test_unusable_kit_file_fails(text, message, tmp_path):
    path = tmp_path / "mismatch.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pelgrom.StudyError, match=message):
        pelgrom.mismatch_coefficient("nmos", path)
    with pytest.raises(pelgrom.StudyError, match="kind: 'nokit'"):
        pelgrom.mismatch_coefficient("nokit")


def test_pelgrom_sigma_by_hand():
    # two devices of 160/2 um at 3.9 mV um: sqrt(2) * 3.9 / sqrt(320)
    assert pelgrom.pelgrom_sigma(3.9, 160, 2) == pytest.approx(0.308322, rel=1e-5)
    assert pelgrom.pelgrom_sigma(3.9, 320, 2) == pytest.approx(0.308322 / math.sqrt(2), rel=1e-5)
    with pytest.raises(pelgrom.StudyError):
        pelgrom.pelgrom_sigma(3.9, 0, 2)


@pytest.mark.parametrize("measured, inside", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False)])
def test_agreement_at_its_edges(measured, inside):
    assert pelgrom.agrees(measured, 1.0) is inside


def test_agreement_needs_numbers():
    for measured, expected in ((float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))):
        with pytest.raises(pelgrom.StudyError):
            pelgrom.agrees(measured, expected)


@pytest.mark.parametrize("values, furthest", [
    ([1.0, 2.0, 3.0], 2.0 + 3.0),
    ([-1.0, -2.0, -3.0], 2.0 + 3.0),
])
def test_three_sigma_takes_the_side_further_from_zero(values, furthest):
    rows = pelgrom.compare({"diff_pair_small": values})
    print(rows)
    assert rows[0]["sigma"] == pytest.approx(1.0)
    assert rows[0]["three_sigma"] == pytest.approx(furthest)


def test_too_few_samples_fail():
    with pytest.raises(pelgrom.StudyError, match="too few"):
        pelgrom.compare({"diff_pair_ota": [0.1]})


@pytest.mark.parametrize("text, message", [
    ("ota_offset_mv = 0.1\n", "no small_offset_mv"),
    ("ota_offset_mv = 0.1\nsmall_offset_mv = nan\n", "no small_offset_mv"),
])
def test_run_without_a_figure_fails(text, message):
    with pytest.raises(pelgrom.StudyError, match=message):
        pelgrom.offsets(text)


# gradient

GATES = {"A": [(0.0, 1.0), (3.0, 1.0), (1.0, -1.0), (2.0, -1.0)],
         "B": [(1.0, 1.0), (2.0, 1.0), (0.0, -1.0), (3.0, -1.0)], "dummy": [(-1.0, 1.0)]}


def test_aabb_splits_along_each_direction():
    along_x = gradient.aabb(GATES, "x")
    along_y = gradient.aabb(GATES, "y")
    print("x:", along_x, "y:", along_y)
    assert sorted(along_x["A"]) == [(0.0, -1.0), (0.0, 1.0), (1.0, -1.0), (1.0, 1.0)]
    assert all(point[1] == -1.0 for point in along_y["A"]) and all(point[1] == 1.0 for point in along_y["B"])


def test_aabb_needs_equal_halves():
    with pytest.raises(pelgrom.StudyError, match="no split"):
        gradient.aabb({"A": [(0.0, 0.0)], "B": [(0.0, 1.0), (0.0, 2.0)], "dummy": []}, "x")
    with pytest.raises(pelgrom.StudyError, match="no split"):
        gradient.aabb({"A": [(0.0, 0.0)], "B": [(0.0, 1.0)], "dummy": []}, "x")


def test_shifts_and_first_order_offset():
    shifted = gradient.shifts(gradient.aabb(GATES, "x"), "x", (1.5, 0.0))
    # 0.1 mV per um: A at x 0 and 1 (mean -1 um from the centre), B at 2 and 3 (+1 um)
    assert sum(shifted["A"]) / 4 == pytest.approx(-0.1)
    assert gradient.by_hand("nmos", shifted) == pytest.approx(-0.2)
    assert gradient.by_hand("pmos", shifted) == pytest.approx(0.2)
    cross = gradient.shifts(GATES, "x", (1.5, 0.0))
    assert gradient.by_hand("nmos", cross) == pytest.approx(0.0)


def test_shifted_netlist_puts_a_source_on_each_gate():
    text = gradient.shifted_netlist(NETLIST, "pair", SHIFTED)
    print(text)
    sources = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("vshift_")}
    assert len(sources) == 6
    # an NMOS threshold rise of s takes s off the gate: v(g) - v(inner) = s
    assert sorted(float(value) for gate, inner, value in sources.values() if gate == "inp") == [0.001, 0.002]
    assert sorted(float(value) for gate, inner, value in sources.values() if gate == "inn") == [-0.004, -0.003]
    assert "X0 dp inp__x0 tail vss sg13_lv_nmos w=1u l=1u" in text
    assert "Cw0 dp dn 1e-15" in text


def test_pmos_shift_raises_the_inner_gate():
    text = gradient.shifted_netlist(NETLIST.replace("sg13_lv_nmos", "sg13_lv_pmos"), "pair", SHIFTED)
    values = [float(line.split()[3]) for line in text.splitlines() if line.startswith("vshift_x0 ")]
    assert values == [-0.002]


@pytest.mark.parametrize("netlist, shifted, message", [
    (NETLIST.replace("X3 dp inp tail vss sg13_lv_nmos", "X3 dp inp tail"), SHIFTED, "is not a finger"),
    (NETLIST, dict(SHIFTED, A=[1.0]), "more fingers on A"),
    (NETLIST, dict(SHIFTED, B=[1.0, 2.0, 3.0]), "the layout has more"),
    (NETLIST.replace(".subckt pair", ".subckt other"), SHIFTED, "0 fingers"),
])
def test_netlist_and_layout_must_agree(netlist, shifted, message):
    with pytest.raises(pelgrom.StudyError, match=message):
        gradient.shifted_netlist(netlist, "pair", shifted)


@pytest.mark.parametrize("cross, reference, expected", [
    (0.0999, 1.0, True), (0.1001, 1.0, False), (-0.1001, 1.0, False), (0.0999, -1.0, True), (1.0, 0.0999, False),
])
def test_cancellation_at_a_tenth(cross, reference, expected):
    assert gradient.passes(cross, reference) is expected


def test_cancellation_needs_a_reference():
    for cross, reference in ((0.0, 0.0), (float("nan"), 1.0)):
        with pytest.raises(pelgrom.StudyError):
            gradient.passes(cross, reference)


def test_record_must_match_the_drawing(tmp_path):
    layout, top = CELLS["diff_pair_small"]()
    gds = tmp_path / "diff_pair_small.gds"
    top.write(str(gds))
    gates = gradient.drawn_gates("diff_pair_small")
    gradient.check_record("diff_pair_small", gates, gds)

    # move one finger by 5 nm, then drop one
    moved = dict(gates, A=[(gates["A"][0][0] + 0.005, gates["A"][0][1])] + gates["A"][1:])
    with pytest.raises(pelgrom.StudyError, match="20 gates are not the 20 drawn"):
        gradient.check_record("diff_pair_small", moved, gds)
    with pytest.raises(pelgrom.StudyError, match="19 gates are not the 20"):
        gradient.check_record("diff_pair_small", dict(gates, B=gates["B"][1:]), gds)
    with pytest.raises(pelgrom.StudyError, match="is missing"):
        gradient.check_record("diff_pair_small", gates, tmp_path / "none.gds")
