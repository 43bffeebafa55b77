"""OTA common-mode loop and power-up pictures from small tables"""

import shutil
from pathlib import Path

import pytest

from characterise import ota_pictures as pictures

CASES = Path(__file__).resolve().parent / "cases" / "ota_pictures"


@pytest.fixture
def runs(tmp_path):
    """A sign-off run's folder with every corner's cmfb and power_up tables; slow enters the window last."""
    for corner in pictures.corners():
        loop = tmp_path / "runs" / "spec" / "cmfb" / corner
        loop.mkdir(parents=True)
        for name in ("cmfb_ac.txt", "cmfb_step.txt"):
            shutil.copy(CASES / name, loop / name)
        start = tmp_path / "runs" / "spec" / "power_up" / corner
        start.mkdir(parents=True)
        shutil.copy(CASES / ("power_up_late.txt" if corner == "slow" else "power_up.txt"), start / "power_up.txt")
    return tmp_path / "runs"


def test_draws_three_pictures(runs, tmp_path):
    pictures.draw(runs, tmp_path / "pictures")
    for name in pictures.NAMES.values():
        path = tmp_path / "pictures" / name
        print(f"{name}: {path.stat().st_size} bytes")
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_power_up_of_the_last_corner_to_settle(runs):
    corner, _, settle = pictures.slowest_power_up(runs, pictures.corners(), (0.57, 0.63))
    print(f"{corner} enters the window at {settle:.1f} ns")
    assert corner == "slow"
    assert settle == pytest.approx(749.0, abs=0.5)


@pytest.mark.parametrize("missing", ["cmfb/fast/cmfb_step.txt", "power_up/typical/power_up.txt", "cmfb/slow"])
def test_missing_table_or_corner_is_refused(runs, tmp_path, missing):
    path = runs / "spec" / missing
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()
    with pytest.raises(pictures.PictureError, match="missing"):
        pictures.draw(runs, tmp_path / "pictures")
    assert not (tmp_path / "pictures").exists()
