"""The OTA's power-up bench under the planted faults, on the schematic at the three corners"""

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from post_runner import limit
from saket import sim

POST = ROOT / "benches" / "post" / "power_up.py"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
COPIED = ("Makefile", "blocks", "saket", "xschem", "benches")
CORNERS = ("typical", "slow", "fast")


def power_up(tmp_path, patch=None):
    """power_up's figures at each corner, on the schematic of a copy of the tree with the patch applied."""
    tree = tmp_path / "tree"
    tree.mkdir()
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, tree / name)
    if patch:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)], cwd=tree,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["make", "build/benches/power_up.spice"], cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    deck = (tree / "build" / "benches" / "power_up.spice").read_text()
    found = {}
    corners = sim.corners(LIMITS)
    for name in CORNERS:
        here = tmp_path / name
        sim.run(sim.corner_header(corners[name]) + deck, here, "power_up")
        done = subprocess.run([sys.executable, str(POST), str(here)], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        found[name] = sim.figures(done.stdout)
    return found


def missed(figures):
    """The corners at which power_up_cm, power_up_vod or power_up_settle misses."""
    def meets(row, value):
        low = limit(row, "min") if row != "power_up_settle" else -float("inf")
        return low <= value <= limit(row, "max")

    return [name for name, found in figures.items()
            if not (meets("power_up_cm", found["vocm_v"]) and meets("power_up_vod", found["vod_v"])
                    and meets("power_up_settle", found["cm_settle_ns"]))]


def test_power_up_is_met_on_the_schematic(tmp_path):
    figures = power_up(tmp_path)
    assert not missed(figures), figures


def test_swapped_error_inputs_fail_power_up(tmp_path):
    figures = power_up(tmp_path, ROOT / "tests" / "faults" / "swapped_error_inputs.patch")
    assert missed(figures) == list(CORNERS), figures


@pytest.fixture(scope="module")
def without_path(tmp_path_factory):
    return power_up(tmp_path_factory.mktemp("start_up"), ROOT / "tests" / "faults" / "ota_missing_start_up_path.patch")


def test_missing_start_up_path_builds_and_runs(without_path):
    # the patch applies, the schematic and the bench build, and every corner's run gives its figures, so that the
    # listed miss below fails on its verdict alone
    assert sorted(without_path) == sorted(CORNERS)
    assert all({"vocm_v", "vod_v", "cm_settle_ns"} <= set(found) for found in without_path.values())


def test_missing_start_up_path_fails_power_up(without_path):
    assert missed(without_path), f"the OTA comes up without its start-up path at every corner: {without_path}"
