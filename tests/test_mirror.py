"""Current mirror: generator arguments, bench post script, operating point and guard rings"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from post_runner import run_post
from saket import sim, tech
from saket.primitives.mirror import mirror, placement

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post" / "mirror.py"
DECK = ROOT / "build" / "benches" / "mirror.spice"
CELLS = ["mirror_n_small", "mirror_n_large", "mirror_p_small", "mirror_p_large"]


def layout():
    made = db.Layout()
    made.dbu = tech.DBU
    return made


def draw(**changes):
    arguments = dict(kind="nmos", w=1.0, l=0.5, ratio=4, units=1, style="centroid", dummies=1) | changes
    return mirror(layout(), "mirror", **arguments)


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
    return next(spec["max"] for spec in rows if spec["name"] == row)


# placement of the units

@pytest.mark.parametrize("ratio, units, style, expected", [
    (4, 1, "centroid", "BBABB"),
    (4, 2, "centroid", "BBBBAABBBB"),
    (3, 2, "centroid", "BBBAABBB"),
    (1, 2, "centroid", "BAAB"),
    (3, 2, "interdigitated", "BABBBABB"),
    (4, 2, "interdigitated", "BBABBBBABB"),
    (4, 3, "interdigitated", "BBABB" * 3),
])
def test_placement(ratio, units, style, expected):
    pairs = placement(ratio, units, style)
    print(f"1:{ratio}, {units} units, {style}: {pairs}")
    assert pairs == expected
    assert pairs.count("A") == units and pairs.count("B") == ratio * units


@pytest.mark.parametrize("ratio, units", [(4, 1), (4, 2), (4, 3), (2, 3), (3, 2), (5, 2)])
def test_centroid_rows_are_palindromes(ratio, units):
    pairs = placement(ratio, units, "centroid")
    print(f"1:{ratio}, {units} units: {pairs}")
    assert pairs == pairs[::-1]


def test_drawn_devices_and_ports():
    drawn = draw(units=2, style="interdigitated", dummies=2)
    fingers = {device["role"]: device["fingers"] for device in drawn.devices if not device["dummy"]}
    dummies = sum(device["fingers"] for device in drawn.devices if device["dummy"])
    print("fingers by role:", fingers, "dummies:", dummies, "ports:", sorted(drawn.ports))
    assert fingers == {"reference": 4, "output": 16}
    assert dummies == 4
    assert set(drawn.ports) == {"in", "out", "vss"}
    assert set(draw(kind="pmos").ports) == {"in", "out", "vdd"}
    assert [layer for layer, box in drawn.ports["in"]][:2] == ["Metal3", "Metal3"]


# argument checks

@pytest.mark.parametrize("changes, message", [
    (dict(kind="nokit"), "kind: unknown device 'nokit'"),
    (dict(ratio=0), "ratio: a whole number of at least 1, got 0"),
    (dict(ratio=4.0), "ratio: a whole number of at least 1, got 4.0"),
    (dict(ratio=True), "ratio: a whole number"),
    (dict(units=0), "units: a whole number of at least 1, got 0"),
    (dict(units="2"), "units: a whole number"),
    (dict(style="spread"), "style: 'spread' is not one of centroid, interdigitated"),
    (dict(dummies=0), "dummies: a whole number of at least 1, got 0"),
    (dict(ratio=3, units=1), "units: 1 units at ratio 1:3 give odd counts of both devices"),
    (dict(w=-1.0), "w: must be a positive number"),
    (dict(l=0.125), "l: 0.125 um is below 0.13 um, rule Gat.a1"),
    (dict(w=1.0025), "w: 1.0025 um is off the"),
])
def test_bad_arguments_are_refused(changes, message):
    print("refusing", changes)
    with pytest.raises(ValueError, match=re.escape(message)):
        draw(**changes)


def test_odd_counts_are_drawn_interdigitated():
    drawn = draw(ratio=3, units=1, style="interdigitated")
    fingers = {device["role"]: device["fingers"] for device in drawn.devices if not device["dummy"]}
    print("1:3 with one unit, interdigitated:", fingers)
    assert fingers == {"reference": 2, "output": 6}


# post script on synthetic logs

def post(case, tmp_path):
    """Run the post script as signoff does, on a case copied to run.log; return its exit code and figures."""
    done = run_post("mirror", case, tmp_path)
    errors = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("ratio_error_pct =")]
    signed = sim.figures(done.stdout)
    return done.returncode, errors, signed, done.stderr


def test_exact_mirrors_print_zero(tmp_path):
    code, errors, signed, _ = post("exact.txt", tmp_path)
    assert code == 0
    assert errors == [0.0] * 4


@pytest.mark.parametrize("case, mirror, sign", [
    ("at_limit_high.txt", "n_small", 1),
    ("at_limit_low.txt", "p_large", -1),
])
def test_error_at_the_limit_passes(case, mirror, sign, tmp_path):
    code, errors, signed, _ = post(case, tmp_path)
    assert code == 0
    assert max(errors) == limit("mirror_ratio")
    assert sorted(errors) == [0.0, 0.0, 0.0, 2.0]
    assert signed[f"{mirror}_error_pct"] == sign * 2.0


@pytest.mark.parametrize("case, mirror, sign", [
    ("past_limit_high.txt", "n_small", 1),
    ("past_limit_low.txt", "p_large", -1),
])
def test_error_just_past_the_limit_fails_the_row(case, mirror, sign, tmp_path):
    code, errors, signed, _ = post(case, tmp_path)
    assert code == 0
    assert max(errors) > limit("mirror_ratio")
    assert max(errors) < limit("mirror_ratio") + 0.001
    assert signed[f"{mirror}_error_pct"] * sign > limit("mirror_ratio")


def test_missing_log_fails(tmp_path):
    code, errors, _, message = post(None, tmp_path)
    assert code != 0 and errors == []
    assert "cannot read" in message


def test_missing_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(f"post without SIGNOFF_DIR: exit {done.returncode}\n{done.stderr}")
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_DIR is not set" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("missing_current.txt", "no current printed for p_small_iout_ua"),
    ("garbled_number.txt", "n_large_iout_ua = 160.8.27 is not a number"),
    ("nan_current.txt", "n_large_iout_ua = nan is not a finite number"),
    ("zero_reference.txt", "n_large: the reference current is zero"),
    ("printed_twice.txt", "n_small_iout_ua is printed twice"),
])
def test_unusable_log_fails(case, message, tmp_path):
    code, errors, _, stderr = post(case, tmp_path)
    assert code != 0 and errors == []
    assert message in stderr


# bench against the operating point

def test_ratio_error_matches_output_conductance(tmp_path):
    if not DECK.exists():
        pytest.fail(f"{DECK} is missing; run make views first")

    # read each output device's gds and each reference voltage at the bench's own operating point
    probes, echoes = "", ""
    for cell in CELLS:
        mirror_name = cell.removeprefix("mirror_")
        model = "sg13_lv_nmos" if mirror_name.startswith("n") else "sg13_lv_pmos"
        for parameter in ("gm", "gds"):
            probes += f"let {mirror_name}_{parameter} = @n.x{mirror_name}.xmb.n{model}[{parameter}]\n"
            echoes += f"echo {mirror_name}_{parameter} = $&op1.{mirror_name}_{parameter}\n"
        probes += f"let {mirror_name}_vin = v({mirror_name}_in)\n"
        echoes += f"echo {mirror_name}_vin = $&op1.{mirror_name}_vin\n"
    body = DECK.read_text().split("\n", 1)[1]
    text = body.replace(".control\nop\n", ".control\nop\n" + probes, 1).replace(".endc", echoes + ".endc", 1)
    found = sim.figures(sim.run("* mirror bench at typical\n" + sim.header("tt", 1.2, 37) + text, tmp_path, "mirror"))

    # compare with gds times the gap between the output's drain at 0.6 V and the reference's at its gate voltage
    checked = 0
    for cell in CELLS:
        mirror_name = cell.removeprefix("mirror_")
        reference, output = found[f"{mirror_name}_iin_ua"], found[f"{mirror_name}_iout_ua"]
        bench = (output / (4 * reference) - 1) * 100
        drain_gap = 0.6 - found[f"{mirror_name}_vin"]
        if mirror_name.startswith("p"):
            drain_gap = -drain_gap
        hand = found[f"{mirror_name}_gds"] * drain_gap / (output * 1e-6) * 100
        print(f"{mirror_name}: gm {found[f'{mirror_name}_gm'] * 1e6:.1f} uS, gds {found[f'{mirror_name}_gds'] * 1e6:.3f} uS, "
              f"drain gap {drain_gap * 1000:+.1f} mV, hand {hand:+.4f} %, bench {bench:+.4f} %")
        assert bench == pytest.approx(hand, rel=0.25, abs=0.01)
        checked += abs(bench) > 0.05
    assert checked >= 2, "too few mirrors with an error large enough to tell a factor of 2"
