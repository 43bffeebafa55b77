"""OTA ac, noise and dc post scripts on generated tables"""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from post_runner import run_post
from saket import sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Hand figures are held to 0.5 %, close enough to catch a factor of 2, a swapped level or the row on the
# wrong side of a crossing. Gains are compared as ratios, not in dB.
HAND = 0.005


def limit(row, bound):
    """A row's min or max from the OTA's configuration."""
    rows = []
    for name in ("ota.limits.toml", "ota.toml"):
        path = ROOT / "signoff" / name
        if path.exists():
            rows += tomllib.loads(path.read_text()).get("spec", [])
    return next(spec[bound] for spec in rows if spec["name"] == row)


def post(bench, case, folder):
    """Run benches/post/BENCH.py as signoff does on a copy of tests/cases/ota_BENCH/CASE; return the exit code,
    the printed figures in order and the errors."""
    if case is not None:
        shutil.copy(CASES / f"ota_{bench}" / case, Path(folder) / f"{bench}.txt")
    done = run_post(bench, None, folder)
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    assert all(sim.FIGURE.match(line) for line in lines)
    printed = [(match.group(1), float(match.group(2))) for match in map(sim.FIGURE.match, lines)]
    return done.returncode, printed, done.stderr


def ratio(db):
    return 10 ** (db / 20)


# ac

def test_two_pole_by_hand(tmp_path):
    # A0 = 1000 with poles at 1 kHz and 10 MHz. Ignoring the 1 in the first pole, |H| = 1 where
    # f^2 (1 + f^2 / p2^2) = (A0 p1)^2, so f^2 = p2^2 / 2 (sqrt(1 + 4 (A0 p1 / p2)^2) - 1) and the unity gain
    # is 1 MHz lowered by p2 to 0.99508 MHz. The margin is 180 - atan(995.08) - atan(0.099508) = 84.375 degrees.
    code, printed, _ = post("ac", "two_pole.txt", tmp_path)
    assert code == 0
    assert [name for name, _ in printed] == ["gain_db", "ugb_mhz", "pm_deg"]
    found = dict(printed)
    assert ratio(found["gain_db"]) == pytest.approx(1000, rel=HAND)
    assert found["ugb_mhz"] == pytest.approx(0.99508, rel=HAND)
    assert found["pm_deg"] == pytest.approx(84.375, rel=HAND)


@pytest.mark.parametrize("case, value, inside", [
    ("past_limits.txt", dict(gain_db=39.999, ugb_mhz=1.999, pm_deg=59.999), False),
    ("inside_limits.txt", dict(gain_db=40.001, ugb_mhz=2.001, pm_deg=60.001), True),
])
def test_ac_limits_pass_through(case, value, inside, tmp_path):
    # gain and phase are straight in log10 frequency about the crossing, so every figure is read exactly
    code, printed, _ = post("ac", case, tmp_path)
    found = dict(printed)
    assert code == 0
    assert found == pytest.approx(value, abs=2e-4)
    for name, row in (("gain_db", "dc_gain"), ("ugb_mhz", "unity_gain"), ("pm_deg", "phase_margin")):
        print(f"{name} = {found[name]} against a min of {limit(row, 'min')}")
        assert (found[name] >= limit(row, "min")) == inside


# noise

def test_flicker_corner_by_hand(tmp_path):
    # 10 nV/rtHz of white noise under flicker noise with a 200 kHz corner: 10 sqrt(1 + 200 / 100) = 17.321 nV/rtHz
    code, printed, _ = post("noise", "typical.txt", tmp_path)
    assert code == 0
    assert [name for name, _ in printed] == ["vin_nv"]
    assert printed[0][1] == pytest.approx(17.321, rel=HAND)


def test_noise_between_rows(tmp_path):
    # 25 nV/rtHz at 100 kHz falling as f^-0.5, on rows a quarter step either side of 100 kHz in log10 frequency.
    # A power law is straight in log-log, so it reads 25 exactly. Noise linear in frequency would read 25.031 and
    # noise linear in log10 frequency 25.010, so the tolerance is tighter than the hand figures.
    code, printed, _ = post("noise", "between_rows.txt", tmp_path)
    assert code == 0
    assert printed[0][1] == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("case, value, inside", [("past_limit.txt", 30.001, False), ("inside_limit.txt", 29.999, True)])
def test_noise_limit_passes_through(case, value, inside, tmp_path):
    code, printed, _ = post("noise", case, tmp_path)
    assert code == 0
    assert printed == [("vin_nv", pytest.approx(value, abs=2e-4))]
    assert (printed[0][1] <= limit("input_noise", "max")) == inside


# dc

def dc_figures(printed):
    assert [name for name, _ in printed] == ["vocm_v"] * 5 + ["gain_at_swing_db", "supply_ua"]
    return [value for _, value in printed[:5]], printed[5][1], printed[6][1]


def test_dc_sweep_by_hand(tmp_path):
    # vod = 1.2 tanh((vdiff - 0.5 mV) / s), with s = 6 mV above the offset and 3 mV below it, so the slope at
    # vod = +-0.6 V is 0.75 * 1.2 / s: 150 at +0.6 V and 300 at -0.6 V, and the lesser gain is 43.52 dB.
    # vocm = 0.6 + 0.04 vod + 0.01 vod^2 is 0.5796, 0.5889, 0.6, 0.6129 and 0.6276 V at the five levels, 9 mV
    # or more apart, so a level out of order is caught,
    # and the supply current, 40 uA + 2 mA/V * vdiff, is 41 uA where vod crosses 0 at the offset.
    code, printed, _ = post("dc", "plus_lower.txt", tmp_path)
    assert code == 0
    vocm, gain, supply = dc_figures(printed)
    assert vocm == pytest.approx([0.5796, 0.5889, 0.6, 0.6129, 0.6276], rel=HAND)
    assert ratio(gain) == pytest.approx(150, rel=HAND)
    assert supply == pytest.approx(41.0, rel=HAND)


@pytest.mark.parametrize("case, slope", [
    ("plus_lower.txt", 150.0),
    ("minus_lower.txt", 112.5),
])
def test_gain_at_swing_takes_the_lesser_side(case, slope, tmp_path):
    # plus_lower reads 150 at +0.6 V and 300 at -0.6 V; minus_lower (s = 4 mV above, 8 mV below) 225 and 112.5.
    # The least-squares line over 20 mV of vod either side reads the tanh within 0.1 % of its tangent.
    code, printed, _ = post("dc", case, tmp_path)
    assert code == 0
    gain = dc_figures(printed)[1]
    print(f"{case}: {ratio(gain):.2f} V/V against {slope} V/V by hand")
    assert ratio(gain) == pytest.approx(slope, rel=HAND)


@pytest.mark.parametrize("case, vocm, gain, supply, inside", [
    ("past_limits.txt", [0.5699, 0.58495, 0.6, 0.61505, 0.6301], 29.999, 60.001, False),
    ("inside_limits.txt", [0.5701, 0.58505, 0.6, 0.61495, 0.6299], 30.001, 59.999, True),
])
def test_dc_limits_pass_through(case, vocm, gain, supply, inside, tmp_path):
    # vod is straight in vdiff and vocm straight in vod, so every figure is read exactly
    code, printed, _ = post("dc", case, tmp_path)
    assert code == 0
    found_vocm, found_gain, found_supply = dc_figures(printed)
    assert found_vocm == pytest.approx(vocm, abs=2e-6)
    assert found_gain == pytest.approx(gain, abs=2e-4)
    assert found_supply == pytest.approx(supply, abs=2e-4)
    low, high = limit("output_cm", "min"), limit("output_cm", "max")
    assert (found_vocm[0] >= low) == inside and (found_vocm[-1] <= high) == inside
    assert (found_gain >= limit("swing_gain", "min")) == inside
    assert (found_supply <= limit("supply_current", "max")) == inside


# paths and unusable tables

@pytest.mark.parametrize("bench, case", [("ac", "two_pole.txt"), ("noise", "typical.txt"), ("dc", "plus_lower.txt")])
def test_table_given_as_argument(bench, case, tmp_path):
    script = ROOT / "benches" / "post" / f"{bench}.py"
    shutil.copy(CASES / f"ota_{bench}" / case, tmp_path / f"{bench}.txt")
    expected = post(bench, None, tmp_path)[1]
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

    # read the file or its folder
    for argument in (tmp_path / f"{bench}.txt", tmp_path):
        done = subprocess.run([sys.executable, str(script), str(argument)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
        print(f"post {bench} on {argument}: exit {done.returncode}\n{done.stdout}{done.stderr}")
        assert done.returncode == 0
        assert [(name, float(value)) for name, value in (line.split(" = ") for line in done.stdout.splitlines())] == expected

    # refuse to guess without either
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == "" and "SIGNOFF_DIR is not set" in done.stderr


@pytest.mark.parametrize("bench, case, message", [
    ("ac", None, "cannot read"),
    ("ac", "missing_column.txt", "no column phase_deg"),
    ("ac", "garbled_number.txt", "line 32: '1.0000000e+03  4.O000000e+01"),
    ("ac", "nan_row.txt", "line 42: '1.0000000e+04  3.9956782e+01            nan' holds a value that is not finite"),
    ("ac", "falling.txt", "frequency does not rise after 398.107"),
    ("ac", "few_rows.txt", "49 rows, fewer than 50"),
    ("ac", "late_start.txt", "starts at 100 Hz, above 10 Hz"),
    ("ac", "below_at_start.txt", "the gain is already -6.021 dB at 1 Hz, below 0 dB"),
    ("ac", "inverted.txt", "the phase is 179.9 degrees at 1 Hz"),
    ("ac", "never_falls.txt", "never falls through 0 dB up to 1e+09 Hz"),
    ("noise", None, "cannot read"),
    ("noise", "missing_column.txt", "no column inoise_spectrum"),
    ("noise", "garbled_number.txt", "line 32: '3.1622777e+04       1.2e-08e"),
    ("noise", "nan_row.txt", "line 62: '1.0000000e+06           -nan"),
    ("noise", "falling.txt", "frequency does not rise after 3.54813e+06"),
    ("noise", "few_rows.txt", "49 rows, fewer than 50"),
    ("noise", "starts_above.txt", "spans 200000 to 1e+08 Hz, which leaves out 100000 Hz"),
    ("noise", "ends_below.txt", "spans 1000 to 50000 Hz, which leaves out 100000 Hz"),
    ("noise", "zero_noise.txt", "inoise_spectrum is 0 at 3162.28 Hz, not positive"),
    ("dc", None, "cannot read"),
    ("dc", "missing_column.txt", "no column supply"),
    ("dc", "garbled_number.txt", "line 92: '-1.0000000e-03 -1.0000000e-03  1,0000000e-02"),
    ("dc", "nan_row.txt", "line 122: '2.0000000e-03  2.0000000e-03  1.8000000e-01            nan"),
    ("dc", "falling.txt", "vdiff does not rise after -0.0059"),
    ("dc", "few_rows.txt", "49 rows, fewer than 50"),
    ("dc", "short_of_swing.txt", "vod does not cross -0.6 V"),
    ("dc", "crosses_thrice.txt", "vod crosses 0.3 V 3 times"),
    ("dc", "inverted.txt", "d(vod)/d(vdiff) is -100 at vod = 0.6 V, not positive"),
    ("dc", "coarse_step.txt", "2 rows with vod within 20 mV of 0.6 V, fewer than 3"),
    ("dc", "negative_supply.txt", "the supply current is -40 uA at vod = 0, not positive"),
])
def test_unusable_table_fails(bench, case, message, tmp_path):
    code, printed, stderr = post(bench, case, tmp_path)
    assert code == 1 and printed == []
    assert message in stderr
