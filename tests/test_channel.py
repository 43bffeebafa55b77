"""Channel routing and tier placement"""

import klayout.db as db
import pytest

from saket import tech
from saket.channel import Channel, Pin
from saket.devices import Drawn
from saket.place import Tier
from saket.route import new_cell, new_layout, shape


def cell_with(boxes=()):
    layout = new_layout()
    cell = new_cell(layout, "top")
    for box in boxes:
        shape(cell, "Metal3", box)
    return layout, cell


def track(x0, x1, y):
    return db.Box(x0, y - 100, x1, y + 100)


def test_nearest_free_point_either_side():
    # blocked from 1000 to 3000: 1900 goes left to 1000, 2100 right to 3000, whatever the order given
    for intervals in ([(1000, 3000), (5000, 6000)], [(5000, 6000), (1000, 3000)]):
        assert Channel.nearest(1900, 0, 10000, intervals) == 1000
        assert Channel.nearest(2100, 0, 10000, intervals) == 3000
        assert Channel.nearest(4000, 0, 10000, intervals) == 4000


def test_nearest_none_when_all_blocked():
    assert Channel.nearest(500, 0, 1000, [(-100, 1100)]) is None


def test_riser_steps_round_an_obstacle():
    layout, cell = cell_with([db.Box(4000, -8000, 6000, -6000)])
    channel = Channel(cell, 0, 4)
    pin = Pin("a", "track", track(0, 10000, -9000), prefer=5000)
    channel.add(pin)
    channel.add(Pin("a", "track", track(0, 10000, 9000), prefer=1000))
    channel.place()
    clear = 4000 - 300 - 150
    assert pin.x == clear - clear % 5


def test_fixed_pin_on_an_obstacle_is_refused():
    layout, cell = cell_with([db.Box(4000, -8000, 6000, -6000)])
    channel = Channel(cell, 0, 4)
    channel.add(Pin("a", "pad", db.Box(4800, -9200, 5200, -8800)))
    with pytest.raises(ValueError, match="no room for a riser of a"):
        channel.place()


def test_nets_apart_share_a_track_and_overlapping_nets_do_not():
    layout, cell = cell_with()
    channel = Channel(cell, 0, 4)
    for net, x0, x1 in (("a", 0, 3000), ("b", 5000, 8000), ("c", 2000, 6000)):
        channel.add(Pin(net, "pad", db.Box(x0 - 200, -2200, x0 + 200, -1800)))
        channel.add(Pin(net, "pad", db.Box(x1 - 200, 1800 + 3000, x1 + 200, 2200 + 3000)))
    channel.place()
    spans, tracks = channel.assign()
    assert tracks["a"] == tracks["b"] != tracks["c"]


def test_too_many_tracks_are_refused():
    layout, cell = cell_with()
    channel = Channel(cell, 0, 1)
    for index, net in enumerate("ab"):
        channel.add(Pin(net, "pad", db.Box(-200 + 1000 * index, -2200, 200 + 1000 * index, -1800)))
        channel.add(Pin(net, "pad", db.Box(4800 + 1000 * index, -2200, 5200 + 1000 * index, -1800)))
    channel.place()
    with pytest.raises(ValueError, match="2 tracks needed, the channel holds 1"):
        channel.assign()


def test_pin_inside_the_channel_and_unknown_kind_are_refused():
    layout, cell = cell_with()
    channel = Channel(cell, 0, 4)
    with pytest.raises(ValueError, match="inside the channel"):
        channel.add(Pin("a", "pad", db.Box(0, 800, 400, 1200)))
    with pytest.raises(ValueError, match="kind 'via'"):
        channel.add(Pin("a", "via", db.Box(0, -2200, 400, -1800)))


def test_drawn_risers_end_on_their_tracks():
    layout, cell = cell_with()
    channel = Channel(cell, 0, 2)
    channel.add(Pin("a", "pad", db.Box(-200, -2200, 200, -1800)))
    channel.add(Pin("a", "pad", db.Box(2800, 3800, 3200, 4200)))
    boxes = channel.draw()
    via3 = db.Region(cell.shapes(layout.layer(*tech.layer("Via3"))))
    assert via3.count() == 2
    assert all(boxes["a"].contains(polygon.bbox().center()) for polygon in via3.each())


def drawn_box(layout, name, width, height):
    cell = new_cell(layout, name)
    shape(cell, "Metal1", db.Box(0, 0, width, height))
    return Drawn(cell)


def test_tier_places_pairs_as_mirror_images():
    layout, parent = cell_with()
    cells = {"middle": drawn_box(layout, "middle", 4000, 1000), "left": drawn_box(layout, "left", 2000, 3000),
             "right": drawn_box(layout, "right", 2000, 3000)}
    placed = Tier(parent, cells, 1000).place(5000, True, ["middle", ("left", "right")])
    assert (placed["middle"].box.left, placed["middle"].box.right) == (-2000, 2000)
    assert (placed["left"].box.left, placed["left"].box.right) == (-5000, -3000)
    assert (placed["right"].box.left, placed["right"].box.right) == (3000, 5000)
    assert placed["right"].trans.is_mirror() and all(item.box.bottom == 5000 for item in placed.values())


def test_tier_below_aligns_upper_edges_and_refuses_a_bad_slot():
    layout, parent = cell_with()
    cells = {"left": drawn_box(layout, "left", 2000, 3000)}
    tiers = Tier(parent, cells, 1000)
    placed = tiers.place(-1000, False, [None, ("left", None)])
    assert placed["left"].box.top == -1000 and placed["left"].box.right == -500 and tiers.bottom == -4000
    with pytest.raises(ValueError, match="a pair of names"):
        tiers.place(0, True, [None, ("left",)])


def test_net_with_one_pin_and_no_edge_is_refused():
    layout, cell = cell_with()
    channel = Channel(cell, 0, 4, edges={"out": (-5000, -5000)})
    channel.add(Pin("out", "pad", db.Box(-200, -2200, 200, -1800)))
    channel.add(Pin("typo", "pad", db.Box(2800, -2200, 3200, -1800)))
    channel.place()
    with pytest.raises(ValueError, match="typo has a single pin"):
        channel.assign()


def test_stack_pad_keeps_clear_of_metal2():
    # a Metal2 track of another cell runs 0.11 um below where the pad would sit; the stack moves off one of its ends
    layout, cell = cell_with()
    shape(cell, "Metal2", db.Box(0, -2500, 3000, -2300))
    channel = Channel(cell, 0, 4)
    pin = Pin("a", "metal1", db.Box(-2000, -2150, 6000, -1850), prefer=1500)
    channel.add(pin)
    channel.add(Pin("a", "pad", db.Box(7800, -2200, 8200, -1800)))
    channel.place()
    half = Channel.stack_pad() // 2
    assert pin.x <= -210 - half or pin.x >= 3000 + 210 + half


def test_other_net_beside_a_strap_still_blocks_its_riser():
    # an L of Metal3 whose box overlaps the strap but whose metal does not touch it
    layout, cell = cell_with([db.Box(1000, -6000, 1400, -3000)])
    other = db.Polygon([db.Point(1800, -2600), db.Point(1800, -3200), db.Point(3000, -3200), db.Point(3000, -1000),
                        db.Point(2600, -1000), db.Point(2600, -2600)])
    cell.shapes(layout.layer(*tech.layer("Metal3"))).insert(other)
    channel = Channel(cell, 0, 4)
    channel.add(Pin("a", "riser", db.Box(1000, -6000, 1400, -3000)))
    channel.add(Pin("a", "pad", db.Box(7800, -2200, 8200, -1800)))
    channel.place()
    assert channel.pins[0].x == 1200
    layout, cell = cell_with([db.Box(1000, -6000, 1400, -3000)])
    cell.shapes(layout.layer(*tech.layer("Metal3"))).insert(db.Polygon([db.Point(1000, -2900), db.Point(1000, -2700),
                                                                        db.Point(3000, -2700), db.Point(3000, -2900)]))
    channel = Channel(cell, 0, 4)
    channel.add(Pin("a", "riser", db.Box(1000, -6000, 1400, -3000)))
    with pytest.raises(ValueError, match="no room for a riser of a"):
        channel.place()


def test_partners_share_a_track_even_where_another_net_would_fit():
    layout, cell = cell_with()
    channel = Channel(cell, 0, 4, partners={"outp": "outn"})
    for net, x0, x1 in (("outp", -6000, -2000), ("other", -1000, 1000), ("outn", 2000, 6000)):
        channel.add(Pin(net, "pad", db.Box(x0 - 200, -2200, x0 + 200, -1800)))
        channel.add(Pin(net, "pad", db.Box(x1 - 200, -4200, x1 + 200, -3800)))
    channel.place()
    spans, tracks = channel.assign()
    print(tracks)
    assert tracks["outp"] == tracks["outn"]


def test_partners_that_overlap_are_refused():
    layout, cell = cell_with()
    channel = Channel(cell, 0, 4, partners={"outp": "outn"})
    for net, x0, x1 in (("outp", -6000, 1000), ("outn", -1000, 6000)):
        channel.add(Pin(net, "pad", db.Box(x0 - 200, -2200, x0 + 200, -1800)))
        channel.add(Pin(net, "pad", db.Box(x1 - 200, -4200, x1 + 200, -3800)))
    channel.place()
    with pytest.raises(ValueError, match="outp and outn overlap"):
        channel.assign()
