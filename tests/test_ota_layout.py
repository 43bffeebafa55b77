"""OTA block layout"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import blocks.ota as block
from blocks.ota_sizes import ROWS
from saket import tech
from saket.checks import guard

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "netlists" / "ota.spice"


@pytest.fixture(scope="module")
def built():
    layout, top = block.ota()
    box = top.dbbox()
    print(f"ota: {box.width():.2f} by {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return layout, top


def test_every_port_is_labelled_once_on_metal(built):
    layout, top = built
    found = []
    for metal in ("Metal4",):
        for shape in top.shapes(layout.layer(*tech.layer(metal, "text"))).each():
            found.append(shape.text.string)
    assert sorted(found) == sorted(block.PORTS)


def test_halves_are_placed_as_mirror_images(built):
    layout, top = built
    core = next(instance for instance in top.each_inst() if instance.cell.name == "ota_core")
    places = {instance.cell.name: instance for instance in core.cell.each_inst()}
    for left, right in (("ota_miller_p", "ota_miller_n"), ("ota_nulling_p", "ota_nulling_n"),
                        ("ota_sense_p", "ota_sense_n")):
        box_left = places[left].bbox()
        box_right = places[right].bbox()
        assert places[right].trans.is_mirror() and not places[left].trans.is_mirror()
        assert (box_left.left, box_left.right) == (-box_right.right, -box_right.left)
        assert (box_left.bottom, box_left.top) == (box_right.bottom, box_right.top)
    for centred in ("ota_input", "ota_bias", "ota_loads", "ota_second"):
        box = places[centred].bbox()
        assert abs(box.left + box.right) <= 10, f"{centred} is off the axis by {(box.left + box.right) / 2000} um"


def test_rows_mirror_their_differential_devices():
    # each row reads the same from both ends once the two sides' letters are exchanged
    swaps = {"bias": {"L": "M", "M": "L", "U": "V", "V": "U"}, "loads": {"P": "Q", "Q": "P", "D": "F", "F": "D"},
             "second": {"A": "B", "B": "A"}}
    for name, swap in swaps.items():
        pairs = ROWS[name]["pairs"]
        mirrored = "".join(swap.get(letter, letter) for letter in reversed(pairs))
        differential = [index for index, letter in enumerate(pairs) if letter in "LMUVPQAB"]
        assert all(pairs[index] == mirrored[index] for index in differential), f"{name}: {pairs} against {mirrored}"


def test_guard_rings_hold_every_device(built, tmp_path):
    layout, top = built
    gds = tmp_path / "ota.gds"
    top.write(str(gds))
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make build/netlists/ota.spice")
    assert guard.check(gds, SCHEMATIC, log=print, block=True) == []


def test_schematic_is_its_generator_output():
    done = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'xschem'); import ota_sch; "
                           "sys.stdout.write(ota_sch.sheet())"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == (ROOT / "xschem" / "ota.sch").read_text(), "run python3 xschem/ota_sch.py"
