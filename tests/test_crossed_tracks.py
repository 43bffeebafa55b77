"""Tracks that change places at the middle of a row"""

import klayout.db as db
import pytest

from saket import tech
from saket.devices import mos


def draw(fingers="AABBBBAA", crossed="A"):
    made = db.Layout()
    made.dbu = tech.DBU
    return mos(made, "device", "nmos", 1.0, 0.13, fingers, crossed=crossed)


def mirrored(box, middle):
    return db.Box(2 * middle - box.right, box.bottom, 2 * middle - box.left, box.top)


@pytest.mark.parametrize("crossed", ["A", "B"])
def test_pieces_mirror_each_other(crossed):
    drawn = draw(crossed=crossed)
    for kind in ("d", "g"):
        a_left, a_right = [box for layer, box in drawn.ports[f"A.{kind}"]]
        b_left, b_right = [box for layer, box in drawn.ports[f"B.{kind}"]]
        middle = (a_left.left + a_right.right) // 2
        print(f"{kind}: A {a_left} {a_right}, B {b_left} {b_right}, middle {middle}")
        assert a_left.center().y < b_left.center().y
        assert mirrored(a_left, middle) == b_right
        assert mirrored(b_left, middle) == a_right


def test_straight_tracks_stay_whole():
    drawn = draw(crossed=None)
    assert all(len(drawn.ports[net]) == 1 for net in ("A.d", "A.g", "B.d", "B.g"))


@pytest.mark.parametrize("fingers,crossed,message", [
    ("AABBBBAA", "C", "crossed: must name one of exactly two devices"),
    ("AAAA", "A", "crossed: must name one of exactly two devices"),
    ("AABBCCCCBBAA", "A", "crossed: must name one of exactly two devices"),
    ("AABBAA", "A", "crossed: needs a multiple of 4 fingers"),
])
def test_bad_crossing_is_refused(fingers, crossed, message):
    with pytest.raises(ValueError, match=message):
        draw(fingers, crossed)
