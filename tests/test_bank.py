"""Capacitor bank: generator arguments, bench post script, code-7 capacitance and guard rings"""

import re
import sys
import tomllib
from pathlib import Path

import pytest

from blocks.gallery import BANKS
from post_runner import run_post
from saket import models, sim
from saket.primitives.cap_bank import cap_bank
from saket.route import new_layout

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "bank.spice"
CELLS = list(BANKS)


def rows():
    found = {}
    for name in ("primitives.limits.toml", "primitives.toml"):
        for spec in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            found[spec["name"]] = spec
    return found


def draw(**changes):
    return cap_bank(new_layout(), "bank", **(dict(lsb=72e-15) | changes))


# drawing and argument checks

def test_drawn_units_and_ports():
    drawn = draw()
    switches = [device for device in drawn.devices if device["name"].startswith("switch")]
    caps = [device for device in drawn.devices if device["model"] == "cap_cmim"]
    print("switch bits:", [device["bit"] for device in switches], "caps:", len(caps), "ports:", sorted(drawn.ports))
    assert [device["bit"] for device in switches] == [2, 1, 2, 0, 2, 1, 2]
    assert len(caps) == 14
    assert set(drawn.ports) == {"outp", "outn", "b0", "b1", "b2", "vmid", "vdd", "vss"}
    assert [layer for layer, box in drawn.ports["outp"]] == ["TopMetal1"]


def test_outp_and_outn_mirror_each_other():
    drawn = draw()
    top, bottom = drawn.port("outp"), drawn.port("outn")
    print("outp", top, "outn", bottom)
    assert (top.left, top.right, top.bottom, top.top) == (bottom.left, bottom.right, -bottom.top, -bottom.bottom)


def test_trim_scales_each_bit():
    drawn = draw(trim=(1.1, 1.0, 0.9))
    sides = {device["bit"]: device["w"] for device in drawn.devices if device["model"] == "cap_cmim"}
    values = {bit: models.cmim_capacitance(side, side) for bit, side in sides.items()}
    print("MIM per bit (fF):", {bit: round(value * 1e15, 2) for bit, value in values.items()})
    assert values[0] == pytest.approx(1.1 * 72e-15, rel=3e-3)
    assert values[2] == pytest.approx(0.9 * 72e-15, rel=3e-3)


@pytest.mark.parametrize("changes, message", [
    (dict(lsb=-1e-15), "lsb: must be a positive number"),
    (dict(lsb="72f"), "lsb: must be a positive number"),
    (dict(trim=(1.0, 1.0)), "trim: three factors"),
    (dict(trim=(1.0, 0.0, 1.0)), "trim: must be a positive number"),
    (dict(fingers=16), "fingers: 16 is even"),
    (dict(fingers=0), "fingers: a whole number of at least 1, got 0"),
    (dict(fingers=3.0), "fingers: a whole number"),
    (dict(finger=0.2), "finger: 0.2 um is below 0.3 um, rules Cnt.a and Cnt.c"),
    (dict(line_segments=0), "line_segments: a whole number of at least 1, got 0"),
    (dict(line_length=30.0), "line_length: 30.0 um is above 25.0 um"),
    (dict(line_width=0.4), "line_width: 0.4 um is below 0.5 um, rule Rppd.a"),
    (dict(order=(2, 1, 2, 0, 2, 2, 1)), "order: 2120221 does not read the same from both ends"),
    (dict(order=(2, 1, 0, 1, 2)), "order: bits 0, 1 and 2 must appear 1, 2 and 4 times, got 1, 2 and 2"),
    (dict(order=(2, 1, 2, 3, 2, 1, 2)), "order: a sequence of bits 0, 1 and 2"),
    (dict(lsb=9e-12), "largest MIM"),
])
def test_bad_arguments_are_refused(changes, message):
    print("refusing", changes)
    with pytest.raises(ValueError, match=re.escape(message)):
        draw(**changes)


def test_schematics_match_their_generator():
    sys.path.insert(0, str(ROOT / "xschem"))
    import make_banks
    for name in CELLS:
        print("comparing", name)
        assert (ROOT / "xschem" / f"{name}.sch").read_text() == make_banks.schematic(name), \
            f"xschem/{name}.sch is stale; run python3 xschem/make_banks.py"
        assert (ROOT / "xschem" / f"{name}.sym").read_text() == make_banks.symbol()


# post script on synthetic logs

def post(case, tmp_path):
    """Run the post script as signoff does, on a case copied to run.log; return its exit code, figures and errors."""
    done = run_post("bank", case, tmp_path)
    return done.returncode, sim.figures(done.stdout), done.stderr


def test_equal_steps(tmp_path):
    code, found, _ = post("equal.txt", tmp_path)
    assert code == 0
    assert found["step_error_pct"] == 0.0
    assert found["step_ff"] == 36.0
    assert found["q_min"] == 80.0
    assert found["rail_excess_v"] == 0.005
    assert found["step_error_pct_small"] == 0.0


def test_parallel_resistance_by_hand(tmp_path):
    # Q 80 at 200 fF and 403.5 MHz is 80 / (2 pi 403.5e6 * 200e-15) ohm
    code, found, _ = post("equal.txt", tmp_path)
    assert code == 0
    assert found["rp_kohm_0"] == pytest.approx(157.77, abs=0.01)
    assert sorted(name for name in found if name.startswith("rp_kohm_")) == [f"rp_kohm_{code}" for code in range(8)]
    assert sorted(name for name in found if name.startswith("rp_small_kohm_")) == [f"rp_small_kohm_{code}" for code in range(8)]


@pytest.mark.parametrize("case, figure, row, inside", [
    ("step_inside.txt", "step_error_pct", "bank_step", True),
    ("step_past.txt", "step_error_pct", "bank_step", False),
    ("small_step_past.txt", "step_error_pct_small", "bank_step_small", False),
    ("q_inside.txt", "q_min", "bank_q", True),
    ("q_past.txt", "q_min", "bank_q", False),
    ("excess_inside.txt", "rail_excess_v", "bank_rail_excess", True),
    ("excess_past.txt", "rail_excess_v", "bank_rail_excess", False),
])
def test_limits(case, figure, row, inside, tmp_path):
    code, found, _ = post(case, tmp_path)
    spec = rows()[row]
    assert code == 0
    assert spec["figure"] == f"bank.{figure}"
    value = found[figure]
    meets = spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))
    print(f"{figure} = {value} against {spec.get('min')} .. {spec.get('max')}")
    assert meets == inside
    bound = spec["max"] if "max" in spec and row != "bank_q" else spec["min"]
    assert abs(value - bound) < 0.02


@pytest.mark.parametrize("case, figure, expected", [
    ("step_larger_first.txt", "step_error_pct", 2.5743),
    ("step_larger_last.txt", "step_error_pct", 2.5743),
    ("q_least_first.txt", "q_min", 45.0),
    ("q_least_last.txt", "q_min", 45.0),
    ("excess_greatest_first.txt", "rail_excess_v", 0.3),
    ("excess_greatest_last.txt", "rail_excess_v", 0.3),
    ("excess_negative.txt", "rail_excess_v", -0.15),
])
def test_worst_is_picked_in_either_order(case, figure, expected, tmp_path):
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert found[figure] == expected


def test_negative_excess_is_inside_the_row(tmp_path):
    code, found, _ = post("excess_negative.txt", tmp_path)
    spec = rows()["bank_rail_excess"]
    assert code == 0
    assert spec["min"] <= found["rail_excess_v"] <= spec["max"]


@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("missing_figure.txt", "no value printed for q_vco_5"),
    ("garbled_number.txt", "c_vco_4 = 34O.0 is not a number"),
    ("falling_steps.txt", "the capacitance does not rise with the code"),
])
def test_unusable_log_fails(case, message, tmp_path):
    code, found, stderr = post(case, tmp_path)
    assert code != 0 and found == {}
    assert message in stderr


# code 7 of the schematic bench against the MIM area

def test_code_7_against_mim_area(tmp_path):
    for path in [DECK] + [ROOT / "build" / "netlists" / f"{cell}.spice" for cell in CELLS]:
        if not path.exists():
            pytest.fail(f"{path} is missing; run make views first")
    cells = "".join((ROOT / "build" / "netlists" / f"{cell}.spice").read_text() for cell in CELLS)
    body = DECK.read_text().split("\n", 1)[1].replace("foreach code 0 1 2 3 4 5 6 7", "foreach code 7", 1)
    body = body.replace("foreach code 0 7", "foreach code 7", 1)
    found = sim.figures(sim.run("* bank bench, code 7 at typical\n" + sim.header("tt", 1.2, 37) + cells + body, tmp_path, "bank"))

    # every unit on: two MIMs in series, 1.5 fF/um2 over the drawn plate
    for cell, short in (("cap_bank_vco", "vco"), ("cap_bank_small", "small")):
        devices = cap_bank(new_layout(), cell, **BANKS[cell]).devices
        units = [device for device in devices if device["model"] == "cap_cmim"]
        hand = sum(1.5 * device["w"] * device["l"] for device in units) / 4
        bench = found[f"c_{short}_7"]
        print(f"{cell}: code 7 {bench:.2f} fF against {hand:.2f} fF from the MIM area")
        assert bench == pytest.approx(hand, rel=0.05)
