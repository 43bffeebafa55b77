"""VCO tail bias bench against hand calculations"""

import re

import pytest

from characterise import vco_bias as bias
from saket import models, sim

RATIO = 9
TYPICAL = ("typical", "tt", 1.2, 37, "typ")
SLOW = ("slow", "ss", 1.08, 85, "wcs")


def si(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}
    number, suffix = re.fullmatch(r"([-+.\deE]+?)([unm]?)", text).groups()
    return float(number) * scale[suffix]


def bias_cell(text):
    """Instance lines of the vco_bias subcircuit in the bench netlist, by name."""
    match = re.search(r"^\.subckt vco_bias .*?^\.ends", text, re.M | re.S)
    assert match, "no vco_bias subcircuit in the bench netlist"
    cell = {}
    for line in match.group(0).splitlines()[1:-1]:
        if line and not line.startswith("*"):
            words = line.split()
            cell[words[0].lower()] = dict(word.split("=", 1) for word in words if "=" in word)
    return cell


def run(condition, folder, extra=""):
    body = bias.bench_body()
    if extra:
        body = body.replace(".control\nop\n", ".control\nop\n" + extra, 1)
    return sim.figures(sim.run(bias.deck(body, condition), folder, condition[0]))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    # add the tail's output conductance to the bench's figures
    probe = "let tail_gds = @n.xbias.xmnt.nsg13_lv_nmos[gds]\necho tail_gds = $&tail_gds\n"
    found = run(TYPICAL, tmp_path_factory.mktemp("typical"), probe)
    print("typical:", found)
    return found


def test_reference_matches_resistor(typical):
    # resistor from the kit's model constants over the drawn segments
    segments = [device for name, device in bias_cell(bias.DECK.read_text()).items()
                if name.startswith("xr") and not name.startswith("xrd")]
    assert len(segments) >= 2
    resistance = 0.0
    for device in segments:
        width, length = si(device["w"]), si(device["l"])
        assert device["b"] == "0" and width == pytest.approx(1e-6) and length <= 25e-6 + 1e-12
        resistance += models.rppd_resistance(width * 1e6, length * 1e6, temp=37.0)

    drop = 1.2 - typical["ref_gate_v"] - typical["switch_drop_v"]
    hand = drop / resistance * 1e6
    print(f"{len(segments)} segments, {resistance / 1e3:.2f} kohm, drop {drop:.4f} V: "
          f"hand {hand:.3f} uA, bench {typical['ref_ua']:.3f} uA")
    assert typical["ref_ua"] == pytest.approx(hand, rel=0.03)


def test_tail_matches_ratio(typical):
    # one unit device in both, at the ratio the design states
    cell = bias_cell(bias.DECK.read_text())
    reference, tail = cell["xmnr"], cell["xmnt"]
    assert reference["l"] == tail["l"]
    unit = si(reference["w"]) / int(reference["ng"])
    assert si(tail["w"]) / int(tail["ng"]) == pytest.approx(unit)
    assert int(tail["ng"]) == RATIO * int(reference["ng"])

    # ratio times reference, moved along the tail's own output conductance
    shift = typical["tail_v"] - typical["ref_gate_v"]
    hand = RATIO * typical["ref_ua"] + typical["tail_gds"] * shift * 1e6
    print(f"hand {RATIO} x {typical['ref_ua']:.3f} uA + gds x {shift:.3f} V = {hand:.2f} uA, "
          f"bench {typical['tail_ua']:.2f} uA")
    assert typical["tail_ua"] == pytest.approx(hand, rel=0.05)


def test_slow_corner_holds_tail(tmp_path):
    found = run(SLOW, tmp_path)
    print("slow:", found)
    assert found["tail_ua"] >= bias.SLOW_TAIL_MIN_UA


def test_slow_limit_edges():
    assert bias.meets_slow({"tail_ua": 82.0})
    assert not bias.meets_slow({"tail_ua": 81.99})


def test_missing_bench_fails(tmp_path):
    missing = tmp_path / "vco_bias.spice"
    with pytest.raises(bias.BenchError):
        bias.bench_body(missing)
    assert bias.main(["--deck", str(missing), "--out", str(tmp_path / "table.rst"),
                      "--runs", str(tmp_path / "runs")]) != 0
    assert not (tmp_path / "table.rst").exists()


def test_missing_or_garbled_figure_fails():
    complete = "\n".join(f"{name} = 1.5" for name in bias.FIGURES)
    assert bias.collect(complete)["off_ua"] == 1.5
    with pytest.raises(bias.BenchError):
        bias.collect(complete.replace("off_ua = 1.5", ""))
    with pytest.raises(bias.BenchError):
        bias.collect(complete.replace("tail_ua = 1.5", "tail_ua = nan"))
