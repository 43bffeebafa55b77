"""MOS varactor: generator arguments, bench post script, capacitance by hand and guard rings"""

import re
import sys
import tomllib
from pathlib import Path

import pytest

from post_runner import run_post
from saket import models, route, sim
from saket.devices import mim_size
from blocks.gallery import VARACTORS
from saket.models import oxide_capacitance
from saket.primitives.varactor import DIVIDER, RATIO, coupling_value, divider_value, varactor

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "varactor.spice"
CELLS = ["varactor_vco", "varactor_small"]
POINTS = ("m06", "m03", "0", "p03", "p06")


def draw(**changes):
    arguments = dict(w=1.0, l=0.5, fingers=4) | changes
    return varactor(route.new_layout(), "varactor", **arguments)


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
    return next(spec["min"] for spec in rows if spec["name"] == row)


def bench_body():
    if not DECK.exists():
        pytest.fail(f"{DECK} is missing; run make views first")
    return DECK.read_text().split("\n", 1)[1]


# drawing

def test_ports_and_devices():
    drawn = draw()
    kinds = {}
    for device in drawn.devices:
        kinds[device["role"]] = kinds.get(device["role"], 0) + 1
    print("ports:", sorted(drawn.ports), "devices by role:", kinds)
    assert set(drawn.ports) == {"outp", "outn", "tune_p", "tune_n", "vmid", "vdd", "vss"}
    assert [layer for layer, box in drawn.ports["outp"]] == ["TopMetal1"]
    assert kinds["varactor"] == 4 and kinds["coupling"] == 4 and "replica" not in kinds
    divider = {role: device for role, device in ((device["role"], device) for device in drawn.devices)
               if role.startswith("divider_") and not device["dummy"]}
    print("divider segments:", {role: device["segments"] for role, device in divider.items()})
    assert {role: device["segments"] for role, device in divider.items()} == {
        f"divider_{tag}": count for tag, _, _, count in DIVIDER}


def test_divider_taps():
    # bias_n, bias_p and vmid as fractions of vdd, from the segment counts from vdd down to vss
    counts = {tag: count for tag, _, _, count in DIVIDER}
    total = sum(counts.values())
    taps = {b: sum(count for _, _, _, count in DIVIDER[index + 1:]) / total for index, (_, _, b, _) in enumerate(DIVIDER[:-1])}
    print("taps as fractions of vdd:", taps)
    assert taps == {"bias_n": 50 / 80, "bias_p": 42 / 80, "vmid": 40 / 80}
    assert min(counts.values()) >= 2
    assert divider_value(3) == pytest.approx(3 * models.rppd_resistance(0.5, 24.0), rel=1e-8)


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_coupling_cap_is_ratio_times_the_oxide(kind):
    drawn = draw(fingers=18)
    gate = 18 * 1.0 * 0.5
    caps = [device for device in drawn.devices if device["role"] == "coupling"]
    value = min(models.cmim_capacitance(device["w"], device["l"]) for device in caps
                if device["net"] in ({"gate_pp", "gate_pn"} if kind == "pmos" else {"gate_np", "gate_nn"}))
    print(f"{kind}: oxide {oxide_capacitance(kind) * gate * 1e15:.1f} fF, coupling {value * 1e15:.1f} fF")
    assert value >= RATIO * oxide_capacitance(kind) * gate * (1 - 2e-3)
    assert value <= RATIO * oxide_capacitance(kind) * gate * (1 + 2e-2)
    assert coupling_value(kind, 1.0, 0.5, 18, 5.0) == pytest.approx(5 * oxide_capacitance(kind) * gate)


def test_oxide_capacitance_from_toxo():
    # 3.9 times the vacuum permittivity over TOXO, 2.2404 nm for the NMOS and 1.9704 nm for the PMOS
    print(f"nmos {oxide_capacitance('nmos') * 1e15:.3f} fF/um2, pmos {oxide_capacitance('pmos') * 1e15:.3f} fF/um2")
    assert oxide_capacitance("nmos") == pytest.approx(3.9 * 8.8541878128e-12 / 2.2404e-9 * 1e-12, rel=1e-9)
    assert oxide_capacitance("pmos") == pytest.approx(3.9 * 8.8541878128e-12 / 1.9704e-9 * 1e-12, rel=1e-9)


# argument checks

@pytest.mark.parametrize("changes, message", [
    (dict(fingers=3), "fingers: an even whole number of at least 2, got 3"),
    (dict(fingers=0), "fingers: an even whole number of at least 2, got 0"),
    (dict(fingers=4.0), "fingers: an even whole number of at least 2, got 4.0"),
    (dict(fingers=True), "fingers: an even whole number"),
    (dict(w=-1.0), "w: must be a positive number"),
    (dict(l=0.125), "l: 0.125 um is below 0.13 um, rule Gat.a2"),
    (dict(w=1.0025), "w: 1.0025 um is off the"),
    (dict(ratio=0.99), "ratio: the coupling cap_cmim must be at least 1 times the varactor, got 0.99"),
    (dict(ratio="5"), "ratio: must be a positive number"),
    (dict(line=40e3), "line: 40000.0 ohm is too low"),
    (dict(line_width=0.4), "w: 0.4 um is below 0.5 um, rule Rppd.a"),
    (dict(dummies=0), "dummies: a whole number of at least 1, got 0"),
])
def test_bad_arguments_are_refused(changes, message):
    print("refusing", changes)
    with pytest.raises(ValueError, match=re.escape(message)):
        draw(**changes)


def test_unknown_device_kind():
    with pytest.raises(ValueError, match="kind: unknown device 'nokit'"):
        oxide_capacitance("nokit")


# post script on synthetic logs

def post(case, tmp_path):
    """Run the post script as signoff does, on a case copied to run.log; return its exit code and figures."""
    done = run_post("varactor", case, tmp_path)
    return done.returncode, sim.figures(done.stdout), done.stderr


def test_typical_figures(tmp_path):
    code, found, _ = post("typical.txt", tmp_path)
    assert code == 0
    assert found["least_step_ff"] == pytest.approx(7.5)
    assert found["span_ff"] == pytest.approx(65.9)
    assert found["least_step_small_ff"] == pytest.approx(3.6)
    assert found["span_small_ff"] == pytest.approx(31.7)


@pytest.mark.parametrize("case, passes", [("step_inside.txt", True), ("step_past.txt", False)])
def test_least_step_either_side_of_the_limit(case, passes, tmp_path):
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert abs(found["least_step_ff"] - limit("varactor_sense")) == pytest.approx(1e-4, abs=1e-9)
    assert (found["least_step_ff"] >= limit("varactor_sense")) == passes


@pytest.mark.parametrize("case, vco, small", [("least_first.txt", 1.0, 3.6), ("least_last.txt", 1.0, 1.0)])
def test_least_step_in_either_order(case, vco, small, tmp_path):
    code, found, _ = post(case, tmp_path)
    assert code == 0
    assert found["least_step_ff"] == pytest.approx(vco)
    assert found["least_step_small_ff"] == pytest.approx(small)


def test_falling_capacitance_gives_a_negative_step(tmp_path):
    code, found, _ = post("falling.txt", tmp_path)
    assert code == 0
    assert found["least_step_ff"] == pytest.approx(-2.0)
    assert found["least_step_ff"] < limit("varactor_sense")


def test_missing_log_fails(tmp_path):
    code, found, message = post(None, tmp_path)
    assert code != 0 and found == {}
    assert "cannot read" in message


@pytest.mark.parametrize("case, message", [
    ("missing_point.txt", "no capacitance printed for c_0_small"),
    ("garbled_number.txt", "c_p03 = 90.0.1 is not a number"),
])
def test_unusable_log_fails(case, message, tmp_path):
    code, found, stderr = post(case, tmp_path)
    assert code != 0 and found == {}
    assert message in stderr


# the bench's measure by hand

def test_quadrature_measure_on_ideal_capacitors(tmp_path):
    body = bench_body()
    cells = {"vco": 64e-15, "small": 32e-15}
    for cell, value in cells.items():
        body, count = re.subn(rf"^x{cell} outp_{cell} outn_{cell} .*$", f"c{cell} outp_{cell} outn_{cell} {value}", body, flags=re.M)
        assert count == 1
        body = re.sub(rf"v\((x{cell}\.bias_[pn]|vmid_{cell})\)", "v(vdd)", body)
    found = sim.figures(sim.run("* varactor bench on ideal capacitors\n" + sim.header("tt", 1.2, 37) + body, tmp_path, "ideal"))
    for cell, value in cells.items():
        suffix = "" if cell == "vco" else "_small"
        for point in POINTS:
            measured = found[f"c_{point}{suffix}"]
            print(f"{cell} {point}: {measured:.4f} fF against {value * 1e15:.1f} fF")
            assert measured == pytest.approx(value * 1e15, rel=0.01)


def test_strong_inversion_capacitance_by_hand(tmp_path):
    # The gate biases sit near mid-supply, so that the gates stay inside the rails under the VCO's swing, and the
    # small-signal run does not invert the varactors within the tuning range. The tuning inputs are therefore
    # stretched to twice the range, so that +0.6 V becomes tune_p at 1.2 V and tune_n at 0 V.
    body = bench_body()
    for line in ("let tp = 0.6 + (0.3 * k - 0.6) / 2", "let tn = 0.6 - (0.3 * k - 0.6) / 2"):
        assert line in body
        body = body.replace(line, line.replace(" / 2", ""))
    found = sim.figures(sim.run("* varactor bench at typical\n" + sim.header("tt", 1.2, 37) + body, tmp_path, "bench"))

    # each side holds a PMOS and an NMOS behind its coupling cap; the two sides are in series
    for cell, suffix in (("varactor_vco", ""), ("varactor_small", "_small")):
        w, l, fingers = (VARACTORS[cell][key] for key in ("w", "l", "fingers"))
        side = 0.0
        for kind in ("pmos", "nmos"):
            gate = oxide_capacitance(kind) * w * fingers * l
            coupling = models.cmim_capacitance(*mim_size(coupling_value(kind, w, l, fingers, RATIO)))
            side += 1 / (1 / gate + 1 / coupling)
        hand = side / 2 * 1e15
        measured = found[f"cs_p06{suffix}"]
        print(f"{cell}: small-signal {measured:.2f} fF at +0.6 V, Cox W L with the coupling caps {hand:.2f} fF, "
              f"ratio {measured / hand:.3f}")
        assert measured == pytest.approx(hand, rel=0.10)


# generated schematics

def test_schematics_are_up_to_date():
    sys.path.insert(0, str(ROOT / "xschem"))
    import varactor_sch
    for name, sizes in VARACTORS.items():
        print(f"comparing xschem/{name}.sch with its generator")
        assert (ROOT / "xschem" / f"{name}.sch").read_text() == varactor_sch.sheet(name, **sizes), \
            f"xschem/{name}.sch is stale; run python3 xschem/varactor_sch.py"


def test_least_ratio_and_line_are_drawn():
    # the least coupling and the shortest line that the generator takes, just inside its refusals
    drawn = draw(ratio=1.0, line=50e3)
    caps = [device for device in drawn.devices if device["role"] == "coupling"]
    print("coupling sides at ratio 1:", sorted({device["w"] for device in caps}))
    assert len(caps) == 4
