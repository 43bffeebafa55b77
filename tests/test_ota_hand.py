"""OTA gain, unity gain, noise and common-mode loop against the operating point by hand"""

import math

import pytest

from characterise import ota_hand as hand

GAIN_TOLERANCE_DB = 3.0
UNITY_TOLERANCE = 0.20
NOISE_TOLERANCE_DB = 2.0
MARGIN_TOLERANCE_DEG = 5.0
CM_UNITY_TOLERANCE = 0.30


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    point, folder = hand.run_bench("ac", tmp_path_factory.mktemp("ota_hand"))
    return point, hand.post("ac", folder)


@pytest.fixture(scope="module")
def cmfb(tmp_path_factory):
    return hand.cmfb_bench(tmp_path_factory.mktemp("ota_hand"))


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_hand")
    point, _ = hand.run_bench("noise", folder)
    return point, hand.channel_noise(folder)


def test_dc_gain_by_stage_gains(ac):
    point, figures = ac
    print(f"{figures['gain_db']:.2f} dB simulated against {hand.gain_by_hand(point):.2f} dB by hand")
    assert abs(figures["gain_db"] - hand.gain_by_hand(point)) <= GAIN_TOLERANCE_DB


def test_unity_gain_by_gm_over_miller_capacitance(ac):
    point, figures = ac
    print(f"{figures['ugb_mhz']:.3f} MHz simulated against {hand.unity_by_hand(point):.3f} MHz by hand")
    assert figures["ugb_mhz"] == pytest.approx(hand.unity_by_hand(point), rel=UNITY_TOLERANCE)


def test_phase_margin_by_second_pole_and_zero(ac):
    point, figures = ac
    by_hand = hand.margin_by_hand(point, figures["ugb_mhz"])
    print(f"{figures['pm_deg']:.1f} deg simulated against {by_hand:.1f} deg by hand")
    assert abs(figures["pm_deg"] - by_hand) <= MARGIN_TOLERANCE_DEG


def test_cm_unity_gain_by_gm_over_miller_capacitance(ac, cmfb):
    point, _ = ac
    by_hand, by_output = hand.cm_unity_by_hand(point), hand.cm_unity_by_output(point)
    print(f"{cmfb['ugf_mhz']:.3f} MHz simulated against {by_hand:.3f} MHz by hand over Cc; "
          f"{by_output:.3f} MHz over the output capacitance, not judged")
    assert cmfb["ugf_mhz"] == pytest.approx(by_hand, rel=CM_UNITY_TOLERANCE)


@pytest.mark.parametrize("frequency", [10e6, 1e6])
def test_thermal_noise_by_pair_and_loads(noise, frequency):
    # the channel noise of the pair and the loads, referred by the run's own gain, against 8kT gamma/gm1 and the
    # loads' share; above the unity gain the second stage's noise dominates the total, which is left out here
    point, channel = noise
    simulated, by_hand = channel[round(frequency)], hand.thermal_by_hand(point)
    print(f"{simulated:.2f} nV/rtHz simulated at {frequency / 1e6:g} MHz against {by_hand:.2f} nV/rtHz by hand")
    assert abs(20 * math.log10(simulated / by_hand)) <= NOISE_TOLERANCE_DB


# hand formulas on an operating point worked out on paper
POINT = dict(input_gm=200e-6, input_gds=4e-6, input_ids=6e-6, load_gm=40e-6, load_gds=1e-6,
             second_gm=250e-6, second_gds=2e-6, second_ids=12e-6, source_gds=3e-6, source_gm=1e-4, source_ids=12e-6,
             load_ids=6e-6, error_gm=50e-6, diode_gm=12.5e-6, error_gds=2e-6, diode_gds=0.5e-6, second_cjd=4e-15, second_cgdol=9e-15,
             source_cjd=5e-15, source_cgdol=12e-15)


def test_gain_formula_on_paper():
    # 200/5 = 40 and 250/(2 + 3 + 5 + 2) = 20.833, so 833.3, or 58.42 dB
    assert hand.gain_by_hand(POINT) == pytest.approx(20 * math.log10(40 * 250 / 12), abs=1e-3)


def test_unity_formula_on_paper():
    expected = 200e-6 / (2 * math.pi * hand.miller_capacitance()) / 1e6
    assert hand.unity_by_hand(POINT) == pytest.approx(expected, rel=1e-9)
    assert 3.5 < hand.unity_by_hand(POINT) < 5.5


def test_margin_formula_on_paper(monkeypatch):
    # second pole 250 uS / (2 pi 2 pF) = 19.89 MHz; at 4 MHz 90 - 11.37 deg, and a zero term of 2 pi 4 MHz x 7 pF
    # x (4 kohm - 3.9 kohm) = 0.0176 rad, 1.01 deg, taken off because Rz is below 1/gm2 here
    monkeypatch.setattr(hand, "miller_capacitance", lambda: 7e-12)
    monkeypatch.setattr(hand, "nulling_resistance", lambda: 3.9e3)
    expected = 90 - math.degrees(math.atan(4e6 / (250e-6 / (2 * math.pi * 2e-12))))
    expected -= math.degrees(math.atan(2 * math.pi * 4e6 * 7e-12 * (1 / 250e-6 - 3.9e3)))
    assert hand.margin_by_hand(POINT, 4.0) == pytest.approx(expected, rel=1e-9)
    assert 77.5 < expected < 77.7


def test_cm_unity_formula_on_paper(monkeypatch):
    # (50/2)/(12.5 + 0.5 + 2) x 40 = 66.67 uS; over 2 pi 7 pF 1.516 MHz, over 2 pF and 30 fF of drains 5.227 MHz
    monkeypatch.setattr(hand, "miller_capacitance", lambda: 7e-12)
    assert hand.cm_transconductance(POINT) == pytest.approx(25 / 15 * 40e-6, rel=1e-9)
    assert hand.cm_unity_by_hand(POINT) == pytest.approx(25 / 15 * 40e-6 / (2 * math.pi * 7e-12) / 1e6, rel=1e-9)
    assert hand.cm_unity_by_output(POINT) == pytest.approx(25 / 15 * 40e-6 / (2 * math.pi * 2.03e-12) / 1e6, rel=1e-9)
    assert 1.511 < hand.cm_unity_by_hand(POINT) < 1.521
    assert 5.222 < hand.cm_unity_by_output(POINT) < 5.232


def test_thermal_formula_on_paper():
    # n = 6 uA / (200 uS x 26.73 mV) = 1.1224, gamma 0.5612; loads add 1 + (2/3)(40)/(0.5612 x 200)
    ut = hand.BOLTZMANN * 310.15 / hand.CHARGE
    gamma = 6e-6 / (200e-6 * ut) / 2
    share = 1 + (2 / 3) * 40 / (gamma * 200)
    expected = math.sqrt(8 * hand.BOLTZMANN * 310.15 * gamma / 200e-6 * share) * 1e9
    assert hand.thermal_by_hand(POINT) == pytest.approx(expected, rel=1e-9)
    assert 9.0 < expected < 12.0


def test_missing_bench_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(hand, "BENCHES", tmp_path)
    with pytest.raises(hand.HandError, match="missing"):
        hand.run_bench("ac", tmp_path)


def test_missing_netlist_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(hand, "NETLIST", tmp_path / "ota.spice")
    with pytest.raises(hand.HandError, match="missing"):
        hand.cmfb_bench(tmp_path)


def test_missing_probe_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "ac.spice"
    deck.write_text("* no control block\n.end\n")
    monkeypatch.setattr(hand, "BENCHES", tmp_path)
    with pytest.raises(hand.HandError, match="control block"):
        hand.run_bench("ac", tmp_path / "runs")
