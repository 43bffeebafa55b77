"""rppd device, bias resistor generator and the resistor bench's post script"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from saket import models, sim, tech
from saket.devices import rppd
from saket.primitives.bias_resistor import bias_resistor, segments
from saket.route import new_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "resistor"
POST = ROOT / "benches" / "post" / "resistor.py"
LIMIT = 2.0


def post(log):
    done = subprocess.run([sys.executable, str(POST), str(log)], capture_output=True, text=True, cwd=ROOT)
    print(done.stdout, done.stderr)
    errors = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("error_pct")]
    return done.returncode, errors


# formula against the kit's model, at two widths, two temperatures and two corners
@pytest.mark.parametrize("w, l, temp, corner", [(1.0, 24.015, 37, "typ"), (2.0, 5.0, 85, "wcs"), (0.5, 60.0, -20, "bcs")])
def test_formula_matches_model(tmp_path, w, l, temp, corner):
    deck = (f"* one rppd\n{sim.header('tt', 1.2, temp, res=corner)}"
            f"xr a 0 0 rppd w={w}e-6 l={l}e-6\nv1 a 0 0.1\n"
            ".control\nop\nlet r = -0.1 / i(v1)\necho r = $&r\n.endc\n.end\n")
    simulated = sim.figures(sim.run(deck, tmp_path, "rppd"))["r"]
    formula = models.rppd_resistance(w, l, temp, corner)
    print(f"w {w} l {l} at {temp} C {corner}: ngspice {simulated:.2f} ohm, formula {formula:.2f} ohm")
    assert formula == pytest.approx(simulated, rel=2e-4)


def test_formula_by_hand():
    # 260 ohm/sq over 10 / (1 + 0.012) squares, plus two 35 ohm contacts, at 27 C
    assert models.rppd_resistance(1.0, 10.0, 27.0) == pytest.approx(260 * 10 / 1.012 + 70, rel=1e-9)


def test_wrong_kit_fails():
    with pytest.raises(tech.KitError):
        models.rppd("typ", kit="nokit")


def test_unknown_corner_fails():
    with pytest.raises(tech.KitError):
        models.rppd("nocorner")


# segment arithmetic
def test_segments_make_the_value():
    count, length = segments(50e3, 1.0, 25.0)
    total = count * models.rppd_resistance(1.0, length)
    print(f"50 kohm: {count} segments of {length} um give {total:.1f} ohm")
    assert count == 8 and total == pytest.approx(50e3, rel=1e-4)
    assert length <= 25.0


def test_segments_too_short_fail():
    with pytest.raises(ValueError, match="Rppd.e"):
        segments(150.0, 1.0)


def test_value_below_contacts_fails():
    with pytest.raises(ValueError, match="value"):
        segments(60.0, 1.0)


@pytest.mark.parametrize("argument, value", [("value", 0), ("value", -5e3), ("w", 0), ("longest", 0)])
def test_segments_refuse_nonpositive(argument, value):
    sizes = dict(value=5e3, w=1.0, longest=25.0)
    sizes[argument] = value
    with pytest.raises(ValueError, match=argument):
        segments(**sizes)


# drawing
def test_narrow_rppd_fails():
    with pytest.raises(ValueError, match="Rppd.a"):
        rppd(new_layout(), "r", 0.45, 10.0)


def test_short_rppd_fails():
    with pytest.raises(ValueError, match="Rppd.e"):
        rppd(new_layout(), "r", 1.0, 0.45)


def test_close_segments_fail():
    with pytest.raises(ValueError, match="space"):
        bias_resistor(new_layout(), "r", 5e3, space=0.5)


def test_drawn_bodies_have_the_length():
    layout = new_layout()
    drawn = bias_resistor(layout, "r", 50e3, w=1.0)
    index = layout.layer(*tech.layer("PolyRes"))
    bodies = [item.shape().bbox().transformed(item.trans()) for item in drawn.cell.begin_shapes_rec(index)]
    print(f"{len(bodies)} bodies, lengths {sorted({box.height() for box in bodies})} dbu")
    assert len(bodies) == 8 + 2
    assert {box.height() for box in bodies} == {24015}
    assert {box.width() for box in bodies} == {1000}


# post script
def test_post_exact_values():
    code, errors = post(CASES / "exact.txt")
    assert code == 0 and len(errors) == 2 and max(errors) < 0.01


def test_post_inside_limit_both_signs():
    code, errors = post(CASES / "inside_limit.txt")
    assert code == 0 and errors == pytest.approx([1.98, 1.98], abs=1e-3)


@pytest.mark.parametrize("case", ["high_past_limit.txt", "low_past_limit.txt"])
def test_post_just_past_limit(case):
    code, errors = post(CASES / case)
    assert code == 0 and max(errors) > LIMIT and max(errors) == pytest.approx(2.01, abs=1e-3)


@pytest.mark.parametrize("case", ["missing_line.txt", "garbled.txt", "negative.txt", "no_such_run.txt"])
def test_post_bad_input_fails(case):
    code, errors = post(CASES / case)
    assert code != 0 and errors == []


def test_post_without_a_run_folder_fails():
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin"})
    print(done.stderr)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
