"""Inductor Q by hand and by ngspice AC"""

import math
import re

import pytest

from saket import inductor, sim

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
CORNERS = inductor.corners()
GOOD_OUTPUT = """No. of Data Rows : 1
coil_zre = 9.167879e+00
coil_zim = 4.831835e+02
coil_q = 5.270395e+01
No. of Data Rows : 1
tank_zre = 1.297587e+01
tank_zim = 5.844058e+02
tank_rp = 2.633337e+04
"""


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def board_parameters():
    """The .param values and the subcircuits' default freq in board.spice."""
    values, frequencies = {}, []
    for line in inductor.BOARD.read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".param", ".subckt"):
            continue
        for word in words[1:]:
            if "=" not in word:
                continue
            name, value = word.split("=", 1)
            if words[0].lower() == ".param":
                values[name.lower()] = spice_number(value)
            elif name.lower() == "freq":
                frequencies.append(spice_number(value))
    return values, frequencies


def test_board_holds_the_same_values():
    values, frequencies = board_parameters()
    print("board.spice:", values, "freq defaults:", frequencies)
    assert sorted(values) == sorted(inductor.VALUES)
    for name, value in inductor.VALUES.items():
        assert values[name] == pytest.approx(value, rel=1e-9, abs=0), name
    assert frequencies == [inductor.CARRIER, inductor.CARRIER]


def test_rvar_at_400_mhz():
    print(f"Rvar at 400 MHz: {inductor.rvar(400e6):.6f} ohm")
    assert inductor.rvar(400e6) == pytest.approx(7.74, rel=1e-9)


def test_typical_quality_against_parallel_form():
    # figure 1 of the paper typed again here, so that a wrong table entry fails
    omega = 2 * math.pi * 400e6
    inductance, capacitance, winding_r = 179e-9, 61e-15, 33.0
    series_r = 50e-3 + 3.87e-4 * math.sqrt(400e6)
    series_q = omega * inductance / series_r

    # convert each branch to a parallel conductance and susceptance
    winding_q = 1 / (omega * capacitance * winding_r)
    conductance = 1 / (series_r * (1 + series_q ** 2)) + 1 / (winding_r * (1 + winding_q ** 2))
    susceptance = 1 / (omega * inductance * (1 + series_q ** -2)) - omega * capacitance / (1 + winding_q ** -2)
    expected = susceptance / conductance

    hand = inductor.quality(400e6)
    print(f"Q by hand {hand:.3f}, parallel form {expected:.3f}, series formula without C1 {series_q:.3f}")
    assert hand == pytest.approx(expected, rel=1e-6)
    assert 50 < hand < series_q


@pytest.mark.parametrize("corner", ["typical", "slow"])
def test_hand_and_ngspice_agree(corner, tmp_path):
    scale, rloss = CORNERS[corner]
    simulated = inductor.simulate(scale, rloss, tmp_path, corner)
    hand = inductor.quality(inductor.SPOT, scale, rloss)
    tank = inductor.parallel_resistance(inductor.tank_impedance(inductor.CARRIER, scale, rloss))
    print(f"{corner}: Q {hand:.4f} by hand, {simulated['coil_q']:.4f} by ngspice; "
          f"tank Rp {tank:.1f} ohm by hand, {simulated['tank_rp']:.1f} ohm by ngspice")
    assert simulated["coil_q"] == pytest.approx(hand, rel=0.01)
    assert simulated["tank_rp"] == pytest.approx(tank, rel=0.01)


def test_slow_corner_quality_near_23(tmp_path):
    scale, rloss = CORNERS["slow"]
    simulated = inductor.simulate(scale, rloss, tmp_path, "slow")
    print(f"slow: Q {simulated['coil_q']:.3f} at 400 MHz with ind_rloss {rloss} ohm")
    assert abs(simulated["coil_q"] - 23.0) <= 1.0


def test_rloss_for_23():
    solved = inductor.rloss_for_quality(23.0, 1.02)
    print(f"ind_rloss for Q 23 at ind_scale 1.02: {solved:.4f} ohm")
    assert inductor.quality(inductor.SPOT, 1.02, solved) == pytest.approx(23.0, rel=1e-6)
    assert inductor.quality(inductor.SPOT, 1.02, solved - 0.1) > 23.0 > inductor.quality(inductor.SPOT, 1.02, solved + 0.1)


def test_rloss_target_at_the_lossless_q():
    lossless = inductor.quality(inductor.SPOT, 1.02, 0.0)
    print(f"lossless Q at ind_scale 1.02: {lossless:.4f}")
    assert 0.0 < inductor.rloss_for_quality(lossless - 0.01, 1.02) < 0.1
    with pytest.raises(ValueError):
        inductor.rloss_for_quality(lossless + 0.01, 1.02)


def test_reader_takes_good_output():
    found = inductor.read_ac(GOOD_OUTPUT)
    print("read:", found)
    assert found["coil_q"] == pytest.approx(52.70395)
    assert found["tank_rp"] == pytest.approx(26333.37)


def test_reader_refuses_a_garbled_line():
    text = GOOD_OUTPUT.replace("coil_q = 5.270395e+01", "coil_q = 5.27O395e+01")
    with pytest.raises(sim.SimulationError, match="unreadable"):
        inductor.read_ac(text)


def test_reader_refuses_a_missing_figure():
    text = GOOD_OUTPUT.replace("tank_rp = 2.633337e+04\n", "")
    with pytest.raises(sim.SimulationError, match="tank_rp"):
        inductor.read_ac(text)
    with pytest.raises(sim.SimulationError):
        inductor.read_ac("")


def test_run_without_corner_parameters_fails(tmp_path):
    deck = re.sub(r"^\.param ind_\w+=.*\n", "", inductor.ac_deck(1.0, 0.0), flags=re.M)
    assert "ind_scale" not in deck.split(".include")[0]
    with pytest.raises(sim.SimulationError):
        sim.run(deck, tmp_path, "no_params")
    print("ngspice stopped:", [line for line in (tmp_path / "no_params.out").read_text().splitlines()
                               if "Undefined parameter" in line])


def test_run_with_a_missing_board_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        inductor.simulate(1.0, 0.0, tmp_path, "no_board", board=tmp_path / "missing.spice")


def test_run_that_prints_nothing_fails(tmp_path):
    deck = inductor.ac_deck(1.0, 0.0).replace("print tank_zre tank_zim tank_rp\n", "")
    with pytest.raises(sim.SimulationError, match="tank_rp"):
        inductor.read_ac(sim.run(deck, tmp_path, "silent"))
