"""Every gallery cell: ports on the grid, and a snapshot that a change must update on purpose"""

import difflib

import pytest

import gallery_snapshot
from blocks.gallery import CELLS, DIFF_PAIRS

MAKE = "Rewrite it with python3 tests/gallery_snapshot.py --write NAME once the change is meant."


@pytest.mark.parametrize("name", list(CELLS))
def test_ports_lie_on_the_grid(name):
    layout, top = CELLS[name]()
    found = gallery_snapshot.off_grid(top)
    labels = [line for line in gallery_snapshot.ports(top)]
    print(f"{name}: {len(labels)} ports")
    assert labels, f"{name} has no labelled port"
    assert found == []


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_matches_its_snapshot(name):
    path = gallery_snapshot.FOLDER / f"{name}.txt"
    if not path.is_file():
        pytest.fail(f"{path} is missing. {MAKE}")
    drawn, kept = gallery_snapshot.snapshot(name), path.read_text()
    difference = "".join(difflib.unified_diff(kept.splitlines(True), drawn.splitlines(True), str(path), "drawn now"))
    print(difference or f"{name}: as in {path.name}")
    assert drawn == kept, f"{name} is drawn differently from its snapshot. {MAKE}"


def test_snapshot_sees_a_moved_port_and_a_changed_device(monkeypatch):
    kept = gallery_snapshot.snapshot("diff_pair_small")

    # a finger 5 nm narrower changes the gates and areas
    monkeypatch.setitem(DIFF_PAIRS, "diff_pair_small", dict(DIFF_PAIRS["diff_pair_small"], finger=1.995, width=15.96))
    changed = gallery_snapshot.snapshot("diff_pair_small")
    lines = set(changed.splitlines()) ^ set(kept.splitlines())
    print("\n".join(sorted(lines)))
    assert any(line.startswith("gate pmos 1.000 by 1.995") for line in lines)
    assert any(line.startswith("area Activ") for line in lines)
    assert any(line.startswith("port ") for line in lines)


def test_snapshot_lists_ports_devices_and_areas():
    text = gallery_snapshot.snapshot("mirror_n_small")
    print(text)
    assert "port in Metal3 at" in text and "port out Metal2 at" in text and "port vss Metal1 at" in text
    assert "gate nmos 3.000 by 2.000 x12" in text
    assert "area Activ.drawing" in text
