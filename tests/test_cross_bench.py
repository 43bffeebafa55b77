"""Cross-coupled pair bench against a hand calculation"""

import re
from pathlib import Path

import pytest

from saket import sim

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "cross.spice"


def bench_text(path=DECK):
    if not path.exists():
        pytest.fail(f"{path} is missing; run make views first")
    return path.read_text()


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


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run("* broken deck\nxnothing a b missing_cell\n.end\n", tmp_path, "broken")


def test_missing_deck_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        bench_text(tmp_path / "cross.spice")


@pytest.mark.parametrize("to_ground, mismatch", [((100, 40), 60.0), ((40, 100), -60.0)])
def test_capacitance_with_known_capacitors(tmp_path, to_ground, mismatch):
    # 100 fF and 40 fF to ground with 20 fF across give ports of 120 fF and 60 fF
    high, low = to_ground
    parts = f"cp cap_vco_p 0 {high}f\ncn cap_vco_n 0 {low}f\ncpn cap_vco_p cap_vco_n 20f\nrtail cap_vco_tail 0 1k"
    text = re.sub(r"^xvco_cap .*$", parts, bench_text(), flags=re.M)
    found = sim.figures(sim.run(with_header(text), tmp_path, "capacitors"))
    print("bench with capacitors:", found)
    assert found["cap_outp_vco_ff"] == pytest.approx(high + 20, rel=1e-3)
    assert found["cap_outn_vco_ff"] == pytest.approx(low + 20, rel=1e-3)
    assert found["cap_mismatch_vco_ff"] == pytest.approx(mismatch, rel=1e-3)


def test_capacitance_matches_charge(tmp_path):
    # run the bench, then ramp outp by 10 mV up and down with outn held and take the capacitance
    # from the difference of the currents at the same voltage, so the conductance drops out
    found = sim.figures(sim.run(with_header(bench_text()), tmp_path / "ac", "cross"))
    ramp = "vvco_capp cap_vco_p vco_hold pwl(0 0 1n 10m 2n 0)\nvvco_hold vco_hold 0 dc 0"
    control = """.control
op
let level = v(vco_p)
alter vvco_hold dc = $&level
alter vvco_capn dc = $&level
tran 2p 2n 0 2p
let into = -i(vvco_capp)
meas tran rising find into at=0.5n
meas tran falling find into at=1.5n
let charge_cap = (rising - falling) / (2 * 10m / 1n) * 1e15
echo charge_cap_ff = $&charge_cap
.endc"""
    text = re.sub(r"^vvco_capp .*$", ramp, bench_text(), flags=re.M)
    text = re.sub(r"^\.control$.*?^\.endc$", control, text, flags=re.M | re.S)
    charge = sim.figures(sim.run(with_header(text), tmp_path / "tran", "charge"))["charge_cap_ff"]
    print(f"outp of the 40/48 um pair: bench {found['cap_outp_vco_ff']:.1f} fF, charge {charge:.1f} fF")
    assert found["cap_outp_vco_ff"] == pytest.approx(charge, rel=0.02)
