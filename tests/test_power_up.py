"""OTA power-up post script on generated ramps"""

import functools
import shutil
import tomllib
from pathlib import Path

import pytest

from post_runner import limit, load, run_post
from saket import sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ota_power_up"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
NEVER = 100000.0


power_up = load("power_up_post", ROOT / "benches" / "post" / "power_up.py")


def post(case, folder):
    """Run benches/post/power_up.py as signoff does on a copy of tests/cases/ota_power_up/CASE; return the exit
    code, the printed figures and the errors."""
    if case is not None:
        shutil.copy(CASES / case, Path(folder) / "power_up.txt")
    done = run_post("power_up", None, folder)
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    assert all(sim.FIGURE.match(line) for line in lines)
    printed = [(match.group(1), float(match.group(2))) for match in map(sim.FIGURE.match, lines)]
    if done.returncode == 0:
        assert [name for name, _ in printed] == ["vocm_v", "vod_v", "cm_settle_ns"]
    return done.returncode, dict(printed), done.stderr


# the window

def test_window_is_the_output_cm_row():
    row = next(spec for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == "output_cm")
    print(f"output_cm: {row['min']} to {row['max']} V")
    assert power_up.window() == (row["min"], row["max"]) == (0.570, 0.630)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the rows of"),
    ("[[spec]\nname = 'output_cm'\n", "cannot read the rows of"),
    ("[[spec]]\nname = 'dc_gain'\nmin = 40.0\n", "no single row output_cm with a min and a max"),
    ("[[spec]]\nname = 'output_cm'\nmin = 0.57\nmax = 0.63\n" * 2, "no single row output_cm"),
    ("[[spec]]\nname = 'output_cm'\nmin = 0.57\n", "no single row output_cm with a min and a max"),
])
def test_unusable_limits_fail(text, message, tmp_path, monkeypatch, capsys):
    path = tmp_path / "ota.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(power_up.BenchError, match=message):
        power_up.window(path)

    # main stops with the same message
    shutil.copy(CASES / "by_hand.txt", tmp_path / "power_up.txt")
    monkeypatch.setattr(power_up, "window", functools.partial(power_up.window, path))
    assert power_up.main([str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and message in printed.err


# settling by hand

def test_settle_by_hand(tmp_path):
    # The common mode rises from 0.565 V at 400 ns to 0.585 V at 405 ns and enters the window at
    # 400 + 5 * 0.005 / 0.020 = 401.25 ns; the nearer row would give 400 ns, interpolation from the wrong end
    # 403.75 ns.
    code, found, _ = post("by_hand.txt", tmp_path)
    assert code == 0
    assert found == {"vocm_v": pytest.approx(0.6, abs=1e-5), "vod_v": pytest.approx(0.0, abs=1e-9),
                     "cm_settle_ns": pytest.approx(401.25, abs=0.01)}


@pytest.mark.parametrize("case, settle", [
    # both excursions above: 0.70 V at 700 ns then 0.64 V at 1100 ns, back to 0.6 V 200 ns after each peak;
    # the last entry is 1100 + 200 * 0.01 / 0.04 = 1150 ns, the larger excursion's 840 ns
    ("larger_first.txt", 1150.0),
    # 0.64 V then 0.70 V: the last entry is 1100 + 200 * 0.07 / 0.10 = 1240 ns
    ("larger_second.txt", 1240.0),
    # 0.66 V then 0.55 V: the last entry is through min, 1100 + 200 * 0.02 / 0.05 = 1180 ns
    ("above_then_below.txt", 1180.0),
    # 0.55 V then 0.66 V: the last entry is through max, 1100 + 200 * 0.03 / 0.06 = 1200 ns
    ("below_then_above.txt", 1200.0),
])
def test_last_entry_taken(case, settle, tmp_path):
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert found["cm_settle_ns"] == pytest.approx(settle, abs=0.01)


# limits just past on both sides

@pytest.mark.parametrize("case, end, settle", [
    ("end_min_past.txt", 0.5699, NEVER),
    ("end_min_inside.txt", 0.5701, 401.25),
    ("end_at_min.txt", 0.570, 401.25),
    ("end_max_inside.txt", 0.6299, 401.25),
    ("end_max_past.txt", 0.6301, NEVER),
])
def test_window_edges_at_the_end(case, end, settle, tmp_path):
    # the common mode enters at 401.25 ns as in by_hand and ends at the given level from 600 ns on
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert found == {"vocm_v": pytest.approx(end, abs=1e-5), "vod_v": pytest.approx(0.0, abs=1e-9),
                     "cm_settle_ns": pytest.approx(settle, abs=0.01)}
    inside = settle < NEVER
    assert (limit("power_up_cm", "min") <= found["vocm_v"] <= limit("power_up_cm", "max")) == inside
    assert (found["cm_settle_ns"] <= limit("power_up_settle", "max")) == inside


@pytest.mark.parametrize("case, settle", [
    # from 0.521 V at 2095 ns to 0.571 V at 2100 ns: in at 2095 + 5 * 0.049 / 0.05 = 2099.9 ns, 1.0001 us
    # before the end of the 3.1 us run
    ("hold_inside.txt", 2099.9),
    # from 0.569 V at 2100 ns to 0.619 V at 2105 ns: in at 2100.1 ns, 0.9999 us before the end
    ("hold_past.txt", NEVER),
])
def test_entry_before_the_hold(case, settle, tmp_path):
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert found == {"vocm_v": pytest.approx(0.6, abs=1e-5), "vod_v": pytest.approx(0.0, abs=1e-9),
                     "cm_settle_ns": pytest.approx(settle, abs=0.01)}


@pytest.mark.parametrize("case, settle", [
    # 0.5201 V at 995 ns to 0.5701 V at 1000 ns: 995 + 5 * 0.0499 / 0.05 = 999.99 ns
    ("settle_inside.txt", 999.99),
    # 0.5699 V at 1000 ns to 0.6199 V at 1005 ns: 1000 + 5 * 0.0001 / 0.05 = 1000.01 ns
    ("settle_past.txt", 1000.01),
])
def test_settle_limit_passes_through(case, settle, tmp_path):
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert found["cm_settle_ns"] == pytest.approx(settle, abs=0.005)
    print(f"{found['cm_settle_ns']} ns against a max of {limit('power_up_settle', 'max')} ns")
    assert (found["cm_settle_ns"] <= limit("power_up_settle", "max")) == (settle < 1000)


def test_run_starting_inside_fails(tmp_path):
    code, found, stderr = post("start_inside.txt", tmp_path)
    assert code == 1 and found == {}
    assert "the common mode is inside the window at 0 s, where the supply is 0 V, so the run does not start" in stderr


def test_run_starting_just_below_is_read(tmp_path):
    # from 0.5699 V at 0 to 0.6 V at 5 ns: in at 5 * 0.0001 / 0.0301 = 0.0166 ns
    code, found, _ = post("start_just_below.txt", tmp_path)
    assert code == 0
    assert found["cm_settle_ns"] == pytest.approx(0.0166, abs=0.005)


@pytest.mark.parametrize("case, message", [
    ("supply_inside.txt", None),
    ("supply_past.txt", "the supply starts at 0.0101 V, not 0 V"),
    ("supply_below.txt", "the supply starts at -0.0101 V, not 0 V"),
])
def test_supply_must_start_at_0_v(case, message, tmp_path):
    code, found, stderr = post(case, tmp_path)
    if message is None:
        assert code == 0 and found["cm_settle_ns"] == pytest.approx(401.25, abs=0.01)
    else:
        assert code == 1 and found == {} and message in stderr


# unusable tables

@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("missing_column.txt", "no column supply"),
    ("missing_vod.txt", "no column vod"),
    ("garbled_row.txt", "line 152: '7.5000000e-07  5.8O00000e-01  0.0000000e+00  1.2000000e+00' is not a row of numbers"),
    ("backwards.txt", "time goes backwards after 1.005e-06 s"),
    ("few_rows.txt", "99 time points, fewer than 100"),
])
def test_unusable_table_fails(case, message, tmp_path):
    code, found, stderr = post(case, tmp_path)
    assert code == 1 and found == {}
    assert stderr.startswith("power_up post: ") and message in stderr


# the difference of the outputs at the end

def test_opposite_rails_read_with_the_common_mode_inside(tmp_path):
    # the common mode enters the window at 401.25 ns while the outputs stand 1.1 V apart from 600 ns on
    code, found, _ = post("opposite_rails.txt", tmp_path)
    assert code == 0
    assert found["cm_settle_ns"] == pytest.approx(401.25, abs=0.01)
    assert found["vod_v"] == pytest.approx(1.1, abs=1e-6)
    assert not limit("power_up_vod", "min") <= found["vod_v"] <= limit("power_up_vod", "max")


@pytest.mark.parametrize("case, end, inside", [
    ("vod_min_past.txt", -0.1001, False),
    ("vod_min_inside.txt", -0.0999, True),
    ("vod_max_inside.txt", 0.0999, True),
    ("vod_max_past.txt", 0.1001, False),
])
def test_difference_limit_passes_through(case, end, inside, tmp_path):
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert found["vod_v"] == pytest.approx(end, abs=1e-7)
    assert (limit("power_up_vod", "min") <= found["vod_v"] <= limit("power_up_vod", "max")) == inside
