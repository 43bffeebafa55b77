"""VCO wire resistance study: comparison, netlist surgery and tank Q"""

import math
import tomllib

import numpy as np
import pytest

from characterise import vco_rc as study
from saket import bench, netlist

# thresholds, each side, either netlist higher

@pytest.mark.parametrize("c_mhz, rc_mhz, past", [
    (400.0, 400.49, False), (400.0, 400.51, True), (400.49, 400.0, False), (400.51, 400.0, True),
])
def test_frequency_threshold(c_mhz, rc_mhz, past):
    shift, moved = study.frequency_shift(c_mhz, rc_mhz)
    print(f"{c_mhz} -> {rc_mhz} MHz: {shift:+.3f} MHz, past {moved}")
    assert moved is past
    assert shift == pytest.approx(rc_mhz - c_mhz)


@pytest.mark.parametrize("c_vpk, rc_vpk, past", [
    (0.8, 0.8 * 1.019, False), (0.8, 0.8 * 1.021, True), (0.8 * 1.019, 0.8, False), (0.8 * 1.021, 0.8, True),
])
def test_swing_threshold(c_vpk, rc_vpk, past):
    shift, moved = study.swing_shift(c_vpk, rc_vpk)
    print(f"{c_vpk:.4f} -> {rc_vpk:.4f} V: {shift:+.2%}, past {moved}")
    assert moved is past


def test_zero_swing_cannot_be_compared():
    with pytest.raises(study.StudyError, match="cannot be compared"):
        study.swing_shift(0.0, 0.8)


def rows(frequency_change, swing_change):
    return [dict(where="typical, code 7 at +0.60 V", figure="frequency", c=400.0, rc=400.0 + frequency_change,
                 change=frequency_change, past=abs(frequency_change) > 0.5),
            dict(where="slow, osc at 1.08 V", figure="swing", c=0.8, rc=0.8 * (1 + swing_change),
                 change=swing_change, past=abs(swing_change) > 0.02)]


def test_verdict_lines():
    line = study.verdict(rows(17.15, -0.012))
    print(line)
    assert "moves a frequency by more than 0.5 MHz (largest +17.15 MHz, typical, code 7 at +0.60 V)" in line
    assert "no swing by more than 2 % (largest -1.20 %, slow, osc at 1.08 V)" in line
    line = study.verdict(rows(0.2, 0.03))
    print(line)
    assert "no frequency by more than 0.5 MHz" in line and "a swing by more than 2 %" in line


# pair removal

PLAIN = """* vco, extracted by Magic
.subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en
X3 outp outn vdd vdd sg13_lv_pmos ad=0.456p w=2.4u l=0.13u
X4 vdd outp outn vdd sg13_lv_pmos w=2.4u
+ l=0.13u
X39 outn outp tail vss sg13_lv_nmos w=2u l=0.13u
X1 tune_p x3_gate_pp tune_p vdd sg13_lv_pmos w=2u l=0.5u
X25 outn x3_gate_pn cap_cmim l=25.75u w=25.75u
X5 x4_dn0 b0 x4_dp0 vss sg13_lv_nmos w=5.3u l=0.13u
Cw1 outp outn 2.5e-15
.ends
"""

PIECES = """* vco, extracted by Magic
.subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en
X3 outp__label0xt8 outn__label1xt42 vdd__label5xt46 vdd__label5xt9 sg13_lv_pmos w=2.4u l=0.13u
X39 outn__label1xt8 outp__label0xt38 tail__a_n2172_15193t19 vss__label9xt273 sg13_lv_nmos w=2u l=0.13u
X61 tail__a_n2172_15193t30 outp__label0xt31 outn__label1xt18 vss__label9xt288 sg13_lv_nmos w=2u l=0.13u
X1 tune_p__label6xt1 x3_gate_pp__a_n15458_24242t2 tune_p__label6xt1 vdd__label5xt5 sg13_lv_pmos w=2u l=0.5u
X25 outn__label1xt27 x3_gate_pn__a_n5638_33266t1 cap_cmim l=25.75u w=25.75u
Rw0 outp outp__label0xt8 3.5
Cw1 outp__label0xt8 outn__label1xt42 2.5e-15
.ends vco
"""


def write(tmp_path, text, name="vco.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_pair_removed_plain(tmp_path):
    text, kinds = study.without_pair(write(tmp_path, PLAIN))
    print(text)
    assert kinds == {"pmos": 2, "nmos": 1}
    assert not any(line.startswith(("X3 ", "X4 ", "X39 ", "+")) for line in text.splitlines())
    for kept in ("X1 tune_p", "X25 outn", "X5 x4_dn0", "Cw1 outp outn"):
        assert kept in text


def test_pair_removed_in_pieces(tmp_path):
    text, kinds = study.without_pair(write(tmp_path, PIECES))
    print(text)
    assert kinds == {"pmos": 1, "nmos": 2}
    assert not any(line.startswith(("X3 ", "X39 ", "X61 ")) for line in text.splitlines())
    for kept in ("X1 tune_p__label6xt1", "X25 outn__label1xt27", "Rw0 outp outp__label0xt8", "Cw1 "):
        assert kept in text
    assert netlist.read_netlist(write(tmp_path, text, "tank.spice")).ports["vco"][2:4] == ["outp", "outn"]


def test_netlist_without_pair_fails(tmp_path):
    text = "\n".join(line for line in PLAIN.splitlines() if not line.startswith(("X3", "X4", "+", "X39")))
    with pytest.raises(study.StudyError, match="no transistor of the pair on outp or outn"):
        study.without_pair(write(tmp_path, text))


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no file"):
        study.without_pair(tmp_path / "none.spice")
    with pytest.raises(netlist.NetlistError, match="ends inside subcircuit vco"):
        study.without_pair(write(tmp_path, PLAIN.replace(".ends\n", "")))
    with pytest.raises(study.StudyError, match="no subcircuit vco"):
        study.without_pair(write(tmp_path, PLAIN.replace("subckt vco", "subckt other")))


# one group of resistors at a time

RESISTORS = """.subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en
Rw0 vdd vdd__label5xn1 12.5
Rw1 outp outp__label0xt8 3.5k
Rw2 x3_gate_pp__a1 x3_gate_pp__a2 40
Rw3 net_n9_07_141_6 net_n9_07_141_6__a1 2
Rw4 vss__label9xn3909 vss__label9xt0 1.1293e+12
Rfloat0 net_1 0 1e15
.ends
"""


def test_only_vdd_kept():
    text, counts = study.keep_only(RESISTORS, "vdd")
    print(text)
    assert counts == {"kept": 1, "shorted": 3, "in no group": 1}
    assert "Rw0 vdd vdd__label5xn1 12.5" in text
    assert "Rw1 outp outp__label0xt8 1m" in text and "Rw3 net_n9_07_141_6 net_n9_07_141_6__a1 1m" in text
    assert "Rw4 vss__label9xn3909 vss__label9xt0 1.1293e+12" in text and "Rfloat0 net_1 0 1e15" in text


def test_groups_by_piece_name():
    assert study.keep_only(RESISTORS, "gates")[1]["kept"] == 1
    assert study.keep_only(RESISTORS, "tank")[1]["kept"] == 1
    text, counts = study.keep_only(RESISTORS, "none")
    assert counts["kept"] == 0 and counts["shorted"] == 4


def test_group_without_resistors_fails():
    with pytest.raises(study.StudyError, match="no wire resistor on the bank nets"):
        study.keep_only(RESISTORS, "bank")


def test_garbled_resistor_fails():
    with pytest.raises(study.StudyError, match="line 3: 'k3.5' is not a value"):
        study.keep_only(RESISTORS.replace("3.5k", "k3.5"), "vdd")
    with pytest.raises(study.StudyError, match="line 2: 'Rw0 vdd 12.5' is not a resistor"):
        study.keep_only(RESISTORS.replace("Rw0 vdd vdd__label5xn1 12.5", "Rw0 vdd 12.5"), "vdd")


def test_netlists_in_their_places():
    paths = {"c": "c.spice", "rc": "rc.spice"}
    study.check_kinds({"c": PLAIN, "rc": PIECES}, paths)
    with pytest.raises(study.StudyError, match="c.spice has wire resistors"):
        study.check_kinds({"c": PIECES, "rc": PIECES}, paths)
    with pytest.raises(study.StudyError, match="rc.spice has no wire resistor"):
        study.check_kinds({"c": PLAIN, "rc": PLAIN}, paths)


def test_rc_configuration():
    # only the extraction variable changes
    text = study.rc_config(study.CONFIG.read_text())
    made, signed = tomllib.loads(text), tomllib.loads(study.CONFIG.read_text())
    assert made["vars"].pop("extraction") == "rc" and signed["vars"].pop("extraction") == "c"
    assert made == signed
    with pytest.raises(study.StudyError, match="no parasitics"):
        study.rc_config("include = 'x'\n[library]\ncells = []\n")
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.rc_config("[library\n")
    with pytest.raises(study.StudyError, match="no parasitics"):
        study.rc_config(text)


# tank Q

def test_tank_q_by_hand():
    # 400 MHz, chip 100 uS and 700 fF, typical board: coil 179 nH and two 1 nH bond wires give 181 nH and
    # 454.903 ohm. Coil loss 50 mohm + 3.87e-4 * sqrt(403.5e6) = 7.8238 ohm in series, 7.8238 / (7.8238^2 +
    # 454.903^2) = 37.797 uS in parallel. R_p = 1 / 137.797 uS = 7257.1 ohm, tank Q = 7257.1 / 454.903 = 15.953,
    # chip Q = 2 pi 400 MHz 700 fF / 100 uS = 17.593.
    found = study.tank_q(400e6, 100e-6, 700e-15, 1.0, 0.0)
    print(found)
    assert found["board_us"] == pytest.approx(37.797, abs=1e-3)
    assert found["rp_kohm"] == pytest.approx(7.2571, abs=1e-4)
    assert found["tank_q"] == pytest.approx(15.953, abs=1e-3)
    assert found["chip_q"] == pytest.approx(17.593, abs=1e-3)


def test_tank_q_slow_board():
    # slow: coil 1.02 * 179 nH, 12 ohm more loss; 19.824 ohm in series with 463.900 ohm gives 91.949 uS,
    # R_p = 1 / 191.949 uS = 5209.7 ohm, Q = 11.230
    found = study.tank_q(400e6, 100e-6, 700e-15, 1.02, 12.0)
    print(found)
    assert found["tank_q"] == pytest.approx(11.230, abs=1e-3)


@pytest.mark.parametrize("conductance, capacitance", [(0.0, 700e-15), (-1e-6, 700e-15), (100e-6, -1e-15)])
def test_tank_q_refuses_nonsense(conductance, capacitance):
    with pytest.raises(study.StudyError, match="must be positive"):
        study.tank_q(400e6, conductance, capacitance, 1.0, 0.0)


PASSIVES = """* vco, by hand
.subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en
X1 outp__a1 outn__a2 tail vss sg13_lv_nmos w=20u l=0.13u
X2 outn__a2 outp__a1 tail vss sg13_lv_nmos w=20u l=0.13u
Rw0 outp outp__a1 1m
Rw1 outn outn__a2 1m
Rload outp__a1 outn__a2 10k
Ctank outp__a1 outn__a2 500f
Cp outp vss 100f
Cn outn vss 100f
Rfloat0 net_1 0 1e15
.ends
"""


def test_tank_admittance_by_ngspice(tmp_path):
    # 10 kohm and 500 fF across the tank, 100 fF from each side to ground: 100 uS and 550 fF once the pair is out
    text, kinds = study.without_pair(write(tmp_path, PASSIVES))
    tank = write(tmp_path, text, "tank.spice")
    corner = study.runner.conditions()["typical"]
    header = study.header_for(tmp_path, corner)
    found = study.run_tank(header, tank, corner, 7, 400e6, tmp_path / "tank", reuse=False)
    print(found)
    assert kinds == {"nmos": 2}
    assert found["g_us"] == pytest.approx(100.0, rel=1e-3)
    assert found["c_ff"] == pytest.approx(550.0, rel=1e-3)
    assert found["chip_q"] == pytest.approx(2 * math.pi * 400e6 * 550e-15 / 100e-6, rel=1e-3)
    assert found["cpu_s"] >= 0


def test_deck_frequency_from_numpy():
    # the post script measures in numpy floats, whose repr ngspice cannot read
    deck = study.admittance_deck("header.spice", "tank.spice", 7, np.float64(408588336.35153574))
    print(deck)
    assert "ac lin 1 408588336 408588336" in deck and "np." not in deck


def test_singular_tank_fails(tmp_path):
    # a node fed by nothing but a current source leaves the matrix singular, which KLU solves wrongly without a word
    text, _ = study.without_pair(write(tmp_path, PASSIVES.replace(".ends", "Itail tail vss 1m\n.ends")))
    corner = study.runner.conditions()["typical"]
    with pytest.raises(study.StudyError, match="instead of 1 V"):
        study.run_tank(study.header_for(tmp_path, corner), write(tmp_path, text, "tank.spice"), corner, 7, 400e6,
                       tmp_path / "tank", reuse=False)


# missing and garbled inputs

def test_admittance_output_must_be_read():
    assert study.read_admittance("g_us = 12.5\nc_ff = 650.25\ndrive_v = 1\n") == (12.5, 650.25)
    with pytest.raises(study.StudyError, match="printed no c_ff"):
        study.read_admittance("g_us = 12.5\nc_ff = nan\ndrive_v = 1\n")
    with pytest.raises(study.StudyError, match="printed no g_us, c_ff, drive_v"):
        study.read_admittance("")


def test_analysis_time_must_be_read(tmp_path):
    assert study.analysis_seconds(write(tmp_path, "Total analysis time (seconds) = 25.5\n", "point.out")) == 25.5
    with pytest.raises(study.StudyError, match="cannot read"):
        study.analysis_seconds(tmp_path / "none.out")
    with pytest.raises(study.StudyError, match="no analysis time printed"):
        study.analysis_seconds(write(tmp_path, "Error: no such vector\n", "point.out"))
    with pytest.raises(study.StudyError, match="is not a number"):
        study.analysis_seconds(write(tmp_path, "Total analysis time (seconds) = 2x5\n", "point.out"))


def tuning_wave(folder, amplitude=0.4, frequency=400e6, cycles=160, per_cycle=200):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(cycles * per_cycle + 1) / (per_cycle * frequency)
    difference = 2 * amplitude * np.sin(2 * np.pi * frequency * time)
    columns = [time, 0.6 + difference / 2, 0.6 - difference / 2, np.full_like(time, 1.2), 0.6 + np.abs(difference) / 2,
               0.6 - np.abs(difference) / 2]
    np.savetxt(folder / "tuning.txt", np.column_stack(columns), fmt="% .9e",
               header="time v(outp) v(outn) v(vdd) top bottom", comments=" ")
    (folder / "point.out").write_text("Total analysis time (seconds) = 31.25\n")
    return folder


def test_point_measured(tmp_path):
    found = study.measure_point(tuning_wave(tmp_path / "point"), 7, 0.6)
    print(found)
    assert found["freq_mhz"] == pytest.approx(400.0, rel=1e-3)
    assert found["amp_vpk"] == pytest.approx(0.8, rel=1e-2)
    assert found["cpu_s"] == 31.25


def test_dead_point_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no settled oscillation"):
        study.measure_point(tuning_wave(tmp_path / "point", amplitude=0.1), 7, 0.6)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        study.measure_point(tmp_path, 7, 0.6)
    folder = tuning_wave(tmp_path / "point")
    lines = (folder / "tuning.txt").read_text().splitlines()
    (folder / "tuning.txt").write_text("\n".join(lines[:500] + [" 1e-9 x 0 0 0 0"] + lines[500:]) + "\n")
    with pytest.raises(bench.BenchError, match="is not a row of numbers"):
        study.measure_point(folder, 7, 0.6)
    (folder / "point.out").unlink()
    tuning_wave(tmp_path / "other")
    (tmp_path / "other" / "point.out").unlink()
    with pytest.raises(study.StudyError, match="cannot read"):
        study.measure_point(tmp_path / "other", 7, 0.6)
