"""VCO tuning bench: the decks it writes and how it fails"""

import re

import pytest

from benches import tuning
from conftest import ROOT
from saket import sim

SCHEMATIC = ROOT / "build" / "netlists" / "vco.spice"


def deck(code, tune, names=("outp", "xvco.x3.gate_pp")):
    return tuning.point_deck("header.spice", "cells.spice", code, tune, list(names))


def test_probes_hold_every_terminal():
    # the schematic netlist names inner nets by path; the gates and the bench's own inputs are in, vdd is not
    names = tuning.probes(SCHEMATIC)
    print(names)
    for name in ("outp", "outn", "tune_p", "tune_n", "b0", "b1", "b2", "xvco.tail", "xvco.x3.gate_pp",
                 "xvco.x3.gate_nn", "xvco.x4.dp2", "xvco.x2.en_b"):
        assert name in names
    assert "vdd" not in names and "0" not in names


@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0)), (5, (1, 0, 1)), (6, (0, 1, 1)), (7, (1, 1, 1))])
def test_bits_follow_the_code(code, bits):
    text = deck(code, 0.0)
    for bit, level in enumerate(bits):
        value = "{vdd}" if level else "0"
        assert f"\nvb{bit} b{bit} 0 {value}\n" in text, (code, bit)


@pytest.mark.parametrize("tune, high, low", [(-0.6, 0.3, 0.9), (0.0, 0.6, 0.6), (0.3, 0.75, 0.45)])
def test_tuning_voltage_about_the_common_mode(tune, high, low):
    text = deck(4, tune)
    assert float(re.search(r"^vtune_p tune_p 0 (\S+)$", text, re.M).group(1)) == pytest.approx(high)
    assert float(re.search(r"^vtune_n tune_n 0 (\S+)$", text, re.M).group(1)) == pytest.approx(low)


def test_kick_and_length():
    # 4 mA over 90 ps flat and two 10 ps edges carry 0.4 pC; 30 points a cycle over 120 cycles of 403.5 MHz
    text = deck(4, 0.0)
    low, high, delay, rise, fall, width = (float(word) for word in
                                           re.search(r"^ikick outp outn pulse\(([^)]*)\)", text, re.M).group(1).split()[:6])
    assert (high - low) * (width + (rise + fall) / 2) == pytest.approx(0.4e-12)
    assert delay == pytest.approx(1e-9)
    assert "let step = period / 30" in text and "let stop = 120 * period" in text
    assert "tran $&step $&stop 0 $&step" in text and "uic" not in text and ".ic" not in text


def test_rail_lines_take_the_extremes():
    lines = tuning.rail_lines(["a", "b", "c"])
    assert lines[:2] == ["let top = v(a)", "let bottom = v(a)"]
    assert "let top = (top + v(c) + abs(top - v(c))) / 2" in lines
    assert "let bottom = (bottom + v(b) - abs(bottom - v(b))) / 2" in lines
    assert len(lines) == 6


def test_grid_lists_every_point(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(tuning.sim, "run", lambda text, folder, name, timeout: ran.append(folder.name))
    tuning.run_grid(tmp_path, "header.spice", SCHEMATIC, workers=2)
    listed = [line.split() for line in (tmp_path / "grid.txt").read_text().splitlines() if not line.startswith("#")]
    assert len(listed) == 16 and sorted(ran) == sorted(folder for _, _, folder in listed)
    assert {float(tune) for _, tune, _ in listed} == {-0.6, 0.6}


def test_one_failed_point_fails_the_grid(tmp_path, monkeypatch):
    def run(text, folder, name, timeout):
        if folder.name == "code3_+0.60":
            raise sim.SimulationError("code3_+0.60/point.sp failed (1): Error: no such vector")

    monkeypatch.setattr(tuning.sim, "run", run)
    with pytest.raises(sim.SimulationError) as raised:
        tuning.run_grid(tmp_path, "header.spice", SCHEMATIC, workers=2)
    print(raised.value)
    assert "code 3 at +0.60 V" in str(raised.value)


def test_main_fails_on_a_failed_point(tmp_path, monkeypatch, capsys):
    def run(text, folder, name, timeout):
        raise sim.SimulationError("point.sp failed (1)")

    monkeypatch.setattr(tuning.sim, "run", run)
    code = tuning.main(["--folder", str(tmp_path), "--header", "header.spice", "--netlist", str(SCHEMATIC)])
    assert code == 1
    assert "tuning: code 0 at -0.60 V" in capsys.readouterr().err


def test_main_fails_without_signoff_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert tuning.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_old_waveform_is_not_measured(tmp_path, monkeypatch):
    # a run that ends without writing its waveform must leave no waveform from an earlier run behind
    old = tmp_path / "code4_+0.60" / tuning.WAVE
    old.parent.mkdir()
    old.write_text("time v(outp)\n")
    monkeypatch.setattr(tuning.sim, "run", lambda text, folder, name, timeout: None)
    tuning.run_grid(tmp_path, "header.spice", SCHEMATIC, workers=2)
    assert not old.exists()
