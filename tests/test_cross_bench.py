"""Cross-coupled pair bench against a hand calculation"""

import re
from pathlib import Path

import pytest

from saket import sim

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "cross.spice"


def bench_text():
    if not DECK.exists():
        pytest.fail(f"{DECK} is missing; run make views first")
    return DECK.read_text()


def with_header(text):
    body = text.split("\n", 1)[1]
    return "* cross bench at typical\n" + sim.header("tt", 1.2, 37) + body


def test_conductance_matches_operating_point(tmp_path):
    # read gm and gds of each half at the bench's own operating point
    probes, echoes = "", ""
    for half, device in (("n", "xvco.xmn1.nsg13_lv_nmos"), ("p", "xvco.xmp1.nsg13_lv_pmos")):
        for parameter in ("gm", "gds"):
            probes += f"let {parameter}_{half} = @n.{device}[{parameter}]\n"
            echoes += f"echo {parameter}_{half} = $&op1.{parameter}_{half}\n"
    text = bench_text().replace(".control\nop\n", ".control\nop\n" + probes, 1).replace(".endc", echoes + ".endc", 1)
    found = sim.figures(sim.run(with_header(text), tmp_path, "cross"))
    print("bench and operating point:", found)

    hand = ((found["gm_n"] + found["gm_p"]) - (found["gds_n"] + found["gds_p"])) / 2 * 1e6
    print(f"hand calculation (gmn + gmp - gdsn - gdsp) / 2 = {hand:.1f} uS, bench {found['gneg_vco_us']:.1f} uS")
    assert found["gneg_vco_us"] == pytest.approx(hand, rel=0.03)


def test_sign_with_a_resistor(tmp_path):
    # a plain 1 kohm resistor across the port is a positive conductance of 1000 uS
    text = bench_text()
    text = re.sub(r"^xvco .*$", "rload vco_p vco_n 1k\nrbias vco_n 0 1meg\nrtail vco_tail 0 1k", text, flags=re.M)
    found = sim.figures(sim.run(with_header(text), tmp_path, "resistor"))
    print("bench with a resistor:", found)
    assert found["gneg_vco_us"] == pytest.approx(-1000.0, rel=1e-3)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run("* broken deck\nxnothing a b missing_cell\n.end\n", tmp_path, "broken")
