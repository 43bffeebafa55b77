"""Pair bench post script on synthetic logs"""

import pytest

from post_runner import run_post
from saket import sim


def post(case, tmp_path):
    done = run_post("pair", case, tmp_path)
    return done.returncode, sim.figures(done.stdout), done.stderr


def test_offsets_pass_through(tmp_path):
    code, found, _ = post("typical.txt", tmp_path)
    assert code == 0
    assert found == {"offset_mv": 0.345, "offset_small_mv": -1.356}


@pytest.mark.parametrize("case, ota, small", [
    ("ota_larger_small_first.txt", 1.75, 0.25),
    ("small_larger_ota_first.txt", 0.25, 1.75),
])
def test_each_cell_keeps_its_own_offset(case, ota, small, tmp_path):
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert found == {"offset_mv": ota, "offset_small_mv": small}


def test_offset_just_past_the_limit_reaches_the_row(tmp_path):
    # the row's bound of 5 mV is judged by signoff, so the post script must pass 5.001 on unchanged
    code, found, _ = post("offset_past_limit.txt", tmp_path)
    assert code == 0
    assert found == {"offset_mv": 5.001, "offset_small_mv": -5.001}


def test_current_inside_its_tolerance_passes(tmp_path):
    code, found, _ = post("current_inside.txt", tmp_path)
    assert code == 0 and found == {"offset_mv": 0.1, "offset_small_mv": 0.1}


@pytest.mark.parametrize("case, message", [
    ("current_past_high.txt", "ota: 8.0801 uA a device where the currents cross"),
    ("current_past_low.txt", "small: 7.9199 uA a device where the currents cross"),
    ("missing_current.txt", "no value printed for small_current_ua"),
    ("garbled_number.txt", "ota_offset_mv = 0.1.2 is not a number"),
    ("no_crossing.txt", "no value printed for ota_offset_mv, ota_current_ua"),
    (None, "cannot read"),
])
def test_unusable_log_fails(case, message, tmp_path):
    code, found, stderr = post(case, tmp_path)
    assert code != 0 and found == {}
    assert message in stderr
