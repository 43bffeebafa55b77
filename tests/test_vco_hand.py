"""VCO frequency and amplitude against the tank by hand"""

import math

import numpy as np
import pytest

from characterise import vco_hand as hand


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return hand.check(hand.TYPICAL, tmp_path_factory.mktemp("hand"))


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    return hand.check(hand.SLOW, tmp_path_factory.mktemp("hand"))


def test_frequency_by_small_signal_capacitance(typical):
    # the plan's check: the tank capacitance from an AC run at the oscillation's bias and common mode
    print(f"{typical['freq_mhz']:.2f} MHz against {typical['ac_freq_mhz']:.2f} MHz from {typical['small_ff']:.1f} fF")
    assert typical["freq_mhz"] == pytest.approx(typical["ac_freq_mhz"], rel=hand.FREQUENCY_TOLERANCE)


def test_frequency_by_capacitance_at_the_fundamental(typical):
    # chip current and voltage at the fundamental, from ammeters in the same oscillating run
    print(f"{typical['freq_mhz']:.2f} MHz against {typical['large_freq_mhz']:.2f} MHz from {typical['large_ff']:.1f} fF")
    assert typical["freq_mhz"] == pytest.approx(typical["large_freq_mhz"], rel=hand.FREQUENCY_TOLERANCE)


def test_amplitude_by_tail_current(slow):
    # 4/pi I Rp at the slow corner, where the tail current and not the supply limits the swing
    print(f"{slow['amp_vpk']:.3f} V against {slow['hand_amp_vpk']:.3f} V ({slow['tail_ua']:.1f} uA, {slow['rp_kohm']:.2f} kohm)")
    assert slow["amp_vpk"] == pytest.approx(slow["hand_amp_vpk"], rel=hand.AMPLITUDE_TOLERANCE)


def test_fundamental_by_tail_current(slow):
    # the formula gives the fundamental, which the phasor of the same run measures
    print(f"{slow['fundamental_vpk']:.3f} V against {slow['hand_amp_vpk']:.3f} V")
    assert slow["fundamental_vpk"] == pytest.approx(slow["hand_amp_vpk"], rel=hand.AMPLITUDE_TOLERANCE)


def test_peak_against_fundamental(typical, slow):
    # a factor of 2 or a peak-to-peak reading would show here
    for result in (typical, slow):
        assert result["amp_vpk"] == pytest.approx(result["fundamental_vpk"], rel=0.10)


def test_hand_frequency_by_formula():
    # 181 nH and 0.952 pF: 1 / (2 pi sqrt(1.72312e-19)) = 383.40 MHz
    board = {"l": 179e-9, "bond": 1e-9, "pad": 250e-15, "c1": 61e-15}
    assert hand.hand_frequency(766.0, 1.0, board) == pytest.approx(383.40, abs=0.01)
    assert hand.hand_frequency(766.0, 1.02, board) < hand.hand_frequency(766.0, 1.0, board)


def test_hand_amplitude_by_formula():
    # 100 uA into 5 kohm (100 uS and 100 uS in parallel): 4/pi * 0.5 V = 0.63662 V
    amplitude, resistance = hand.hand_amplitude(100.0, 100.0, 100e-6)
    assert resistance == pytest.approx(5e3)
    assert amplitude == pytest.approx(0.63662, abs=1e-5)


def test_board_values_read():
    values = hand.board_values()
    assert values == pytest.approx({"l": 179e-9, "c1": 61e-15, "bond": 1e-9, "pad": 250e-15})


def test_board_without_value_fails(tmp_path):
    path = tmp_path / "board.spice"
    path.write_text(".param l=179n c1=61f\n")
    with pytest.raises(hand.HandError, match="bond"):
        hand.board_values(path)


def test_fundamentals_of_a_capacitor(tmp_path):
    # 1 pF driven by 1 V at 400 MHz: current 2 pi f C V = 2.5133 mA, 90 degrees ahead
    frequency = 400e6
    time = np.linspace(0, 30 / frequency, 30 * 97)
    voltage = np.sin(2 * math.pi * frequency * time)
    current = 2 * math.pi * frequency * 1e-12 * np.cos(2 * math.pi * frequency * time)
    path = tmp_path / "chip.txt"
    np.savetxt(path, np.column_stack([time, voltage, current]), header="time voltage current", comments="")
    volts, amps = hand.fundamentals(path, frequency)
    assert abs(volts) == pytest.approx(1.0, rel=1e-3)
    assert (amps / volts).imag / (2 * math.pi * frequency) == pytest.approx(1e-12, rel=1e-3)
    assert (amps / volts).real == pytest.approx(0.0, abs=1e-6)


def test_fundamentals_of_a_short_run_fail(tmp_path):
    path = tmp_path / "chip.txt"
    np.savetxt(path, np.column_stack([np.linspace(0, 5e-9, 100), np.zeros(100), np.zeros(100)]),
               header="time voltage current", comments="")
    with pytest.raises(hand.HandError, match="shorter"):
        hand.fundamentals(path, 400e6)


def test_fundamentals_of_a_garbled_file_fail(tmp_path):
    path = tmp_path / "chip.txt"
    path.write_text("time voltage current\n0 1 x\n")
    with pytest.raises(hand.HandError):
        hand.fundamentals(path, 400e6)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(hand.HandError, match="missing"):
        hand.bench_parts(tmp_path / "osc.spice")
