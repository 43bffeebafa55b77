"""The VCO's capacitance budget and tuning-input load studies: their arithmetic on cases worked by hand"""

import math

import numpy as np
import pytest

from characterise import tuning_load as load
from characterise import vco_capacitance as budget
from saket import sim

FREQUENCY = 400e6
PARTS_FF = {"pair": 230.0, "varactor": 150.0, "bank": 240.0, "wiring": 50.0}


def waveform(path, parts=PARTS_FF, cycles=40, per_cycle=60, amplitude=0.5, swap=False, conductance=None):
    """Tank voltages and part currents of ideal differential capacitors across a sine, in the study's columns."""
    time = np.arange(cycles * per_cycle + 1) / (per_cycle * FREQUENCY)
    omega = 2 * math.pi * FREQUENCY
    difference = 2 * amplitude * np.sin(omega * time)
    slope = 2 * amplitude * omega * np.cos(omega * time)
    columns = [time, 0.6 + difference / 2, 0.6 - difference / 2]
    for part in budget.PARTS:
        current = parts[part] * 1e-15 * slope
        if conductance and part in conductance:
            current = current + conductance[part] * difference
        pair = [-current, current] if swap else [current, -current]
        columns += pair
    np.savetxt(path, np.column_stack(columns), header=" ".join(["time", "v(outp)", "v(outn)"] + [
        f"i{index}" for index in range(2 * len(budget.PARTS))]), comments="")
    return path


def test_each_part_read_back(tmp_path):
    # ideal capacitors give back their values; a loss on the bank stays out of its capacitance
    found = budget.capacitances(waveform(tmp_path / "parts.txt", conductance={"bank": 20e-6}), FREQUENCY)
    print({part: round(value, 3) for part, value in found.items()})
    for part, value in PARTS_FF.items():
        assert found[part] == pytest.approx(value, rel=2e-3)


def test_swapped_currents_read_negative(tmp_path):
    # currents taken with the wrong sense give negative capacitance, so a swapped ammeter cannot pass for a part
    found = budget.capacitances(waveform(tmp_path / "parts.txt", swap=True), FREQUENCY)
    assert all(value < 0 for value in found.values())


def test_resonance_by_hand():
    # 179 nH and two 1 nH bond wires; 670 fF of chip, 125 fF of pads across the tank and 61 fF of winding
    board = budget.board_values()
    hand = 1 / (2 * math.pi * math.sqrt(181e-9 * (670e-15 + 125e-15 + 61e-15))) / 1e6
    print(f"{budget.resonance_mhz(670.0, 1.0, board):.3f} MHz against {hand:.3f} MHz by hand")
    assert budget.resonance_mhz(670.0, 1.0, board) == pytest.approx(hand, rel=1e-9)
    assert budget.resonance_mhz(670.0, 1.02, board) < hand


@pytest.mark.parametrize("text, message", [
    ("", "expected time, two voltages"),
    ("time v(outp)\n1 2 x\n", "cannot read"),
    ("time v(outp) v(outn)\n" + "0 0 0\n" * 200, "expected time, two voltages"),
])
def test_garbled_waveform_fails(text, message, tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match=message):
        budget.capacitances(path, FREQUENCY)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.capacitances(tmp_path / "none.txt", FREQUENCY)


def test_short_or_dead_run_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="shorter than"):
        budget.capacitances(waveform(tmp_path / "short.txt", cycles=10), FREQUENCY)
    with pytest.raises(budget.BudgetError, match="no oscillation"):
        budget.capacitances(waveform(tmp_path / "dead.txt", amplitude=0.0), FREQUENCY)


NETLIST = """* test
.subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en
X0 outp outn tail vss sg13_lv_nmos w=2u l=0.13u
X1 outp x3_gate_pp cap_cmim w=20u l=20u
X2 x4_dp0 outn cap_cmim w=7u l=7u
Cw1 outp outn 2.5e-15
Cw2 outn vss 1e-15
X3 tune_p x3_gate_pp tune_p vdd sg13_lv_pmos w=2u l=0.5u
Rfloat0 net1 0 1e15
.ends
"""


def test_tank_split_by_part():
    text, counts = budget.split_tank(NETLIST)
    print(text)
    assert counts == {"pair": 1, "varactor": 1, "bank": 1, "wiring": 2}
    assert "X0 outp_pair outn_pair tail vss sg13_lv_nmos" in text
    assert "Cw1 outp_wiring outn_wiring 2.5e-15" in text
    assert "X3 tune_p x3_gate_pp tune_p vdd sg13_lv_pmos" in text
    assert "vm_bank_n outn outn_bank 0" in text


@pytest.mark.parametrize("line, message", [
    ("R5 outp vss 1k", "unexpected element on the tank"),
    ("X9 outp net7 cap_cmim w=5u l=5u", "cannot tell which part"),
])
def test_unknown_tank_element_fails(line, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.split_tank(NETLIST.replace(".ends", line + "\n.ends"))


def test_missing_part_fails():
    with pytest.raises(budget.BudgetError, match="no element on the tank for bank"):
        budget.split_tank(NETLIST.replace("X2 x4_dp0 outn cap_cmim w=7u l=7u\n", ""))
    with pytest.raises(budget.BudgetError, match="no subcircuit vco"):
        budget.split_tank(NETLIST.replace("subckt vco", "subckt other"))


def test_wiring_per_side():
    # every C on a node, coupling to the other side included, counts on both sides
    assert budget.wiring_per_side(NETLIST) == pytest.approx({"outp": 2.5, "outn": 3.5})
    with pytest.raises(budget.BudgetError, match="unreadable capacitance"):
        budget.wiring_per_side("Cw1 outp vss 2.5f\n")


@pytest.mark.parametrize("first, second", [(0.004, -0.006), (-0.006, 0.004)])
def test_summary_ranges_in_either_order(first, second):
    def row(code, tune, pair, wiring, error):
        return dict(condition="typical", code=code, tune=tune, amp_vpk=1.0, freq_mhz=400.0 - 10 * tune, pair_ff=pair, varactor_ff=100 + 50 * tune,
                    bank_ff=10.0 * code, wiring_ff=wiring, error=error)
    rows = [row(0, -0.6, 230.0, 50.0, first), row(0, 0.6, 240.0, 51.0, second)]
    figures = budget.summary(rows[::-1] if first > 0 else rows)["typical"]
    assert figures["pair"] == (230.0, 240.0) and figures["wiring"] == (50.0, 51.0)
    assert figures["worst_error"] == -0.006
    assert figures["varactor_low"] == pytest.approx(70.0) and figures["varactor_high"] == pytest.approx(130.0)


# tuning-input load

def test_resistance_from_two_points():
    # the difference moves from -50 to +50 mV, and 5 nA more flows in at tune_p and out at tune_n: 20 Mohm
    found = dict(ip_up=-5e-9, in_up=5e-9, ip_down=0.0, in_down=0.0)
    assert load.resistance(found) == pytest.approx(0.1 / 5e-9)
    assert load.resistance(dict(ip_up=1e-12, in_up=1e-12, ip_down=1e-12, in_down=1e-12)) == math.inf


BOUND = {"tune_p": 1300.0, "tune_n": 1200.0}


def rows_of(resistance=1e9, p_ff=(300.0, 600.0), n_ff=(350.0, 900.0)):
    return [dict(corner=corner, tune=tune, r_diff_ohm=resistance, c_p_ff=p, c_n_ff=n)
            for corner in ("typical", "slow") for tune, p, n in zip((-0.6, 0.6), p_ff, n_ff)]


@pytest.mark.parametrize("resistance, met", [(1.0e6, True), (0.999e6, False)])
def test_resistance_limit(resistance, met):
    least, worst, ok = load.judge(rows_of(resistance=resistance), BOUND)
    assert least == resistance and ok == met


@pytest.mark.parametrize("least_p, met", [(700.0, True), (700.1, False)])
def test_capacitance_limit(least_p, met):
    least, worst, ok = load.judge(rows_of(p_ff=(least_p, 1500.0)), BOUND)
    print(worst)
    assert worst["tune_p"] == pytest.approx(least_p + 1300.0) and ok == met


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_bound_takes_each_corners_least(order):
    rows = rows_of()
    rows[0]["c_p_ff"], rows[1]["c_p_ff"] = (320.0, 900.0)[::order]
    least, worst, ok = load.judge(rows, BOUND)
    assert worst["tune_p"] == pytest.approx(320.0 + 1300.0)
    assert worst["tune_n"] == pytest.approx(350.0 + 1200.0)


def test_oxide_bound_by_hand():
    # two varactors of 38 fingers of 2/0.5 um on each input, TOXO 1.9704 nm for the PMOS and 2.2404 nm for the NMOS
    area = 38 * 2.0 * 0.5
    bound = load.oxide_bound_ff()
    print(bound)
    assert bound["tune_p"] == pytest.approx(2 * 3.9 * 8.8541878128e-12 / 1.9704e-9 * 1e-12 * area * 1e15, rel=1e-6)
    assert bound["tune_n"] == pytest.approx(2 * 3.9 * 8.8541878128e-12 / 2.2404e-9 * 1e-12 * area * 1e15, rel=1e-6)


def test_load_deck_on_known_parts(tmp_path):
    # 1 pF and 2 pF to ground and 10 Mohm across the inputs, in place of the VCO, read back by the study's deck
    cells = tmp_path / "known.spice"
    cells.write_text(""".subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en
cp tune_p vss 1p
cn tune_n vss 2p
racross tune_p tune_n 10meg
rtank outp outn 1k
.ends
""")
    corner = sim.corners(load.LIMITS)["typical"]
    found = load.measure(corner, cells, 0.0, tmp_path)
    print(found)
    assert found["r_diff_ohm"] == pytest.approx(10e6, rel=1e-3)
    assert found["c_p_ff"] == pytest.approx(1000.0, rel=1e-3)
    assert found["c_n_ff"] == pytest.approx(2000.0, rel=1e-3)


# the osc bench on the extracted block

BENCH = """** sch_path: osc.sch
xvco vdd 0 outp outn tune_p tune_n 0 0 vdd vdd vco
vsupply vdd 0 pwl(0 0 20n {vdd})
.control
let top = v(xvco.x2.bias)
wrdata osc.txt v(outp) v(outn)
.endc
.subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en
r1 outp outn 1k
.ends
.end
"""


def test_osc_deck_on_the_extracted_block(tmp_path):
    # the schematic's vco is replaced by the extracted one, inner nets are named as Magic names them,
    # the supply is the one asked, and extra lines follow the bench's wrdata
    bench = tmp_path / "osc.spice"
    bench.write_text(BENCH)
    extracted = tmp_path / "vco.spice"
    extracted.write_text(".subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en\nc1 outp outn 1p\n.ends\n")
    corner = budget.conditions()["slow and cold"]
    deck = budget.osc_deck(corner, extracted, bench, vdd=1.2, extra=["wrdata tail.txt v(xvco.tail)"])
    print(deck)
    assert deck.splitlines()[0] == "** sch_path: osc.sch"
    assert ".param vdd=1.2\n" in deck and ".lib cornerMOSlv.lib mos_ss" in deck and ".temp -20" in deck
    assert "v(xvco.x2_bias)" in deck and "xvco.x2." not in deck
    assert "wrdata osc.txt v(outp) v(outn)\nwrdata tail.txt v(xvco.tail)" in deck
    assert "c1 outp outn 1p" in deck and "r1 outp outn 1k" not in deck
    assert "board.spice" in deck
    assert ".param vdd=1.08" in budget.osc_deck(corner, extracted, bench)


def test_osc_deck_needs_one_wrdata(tmp_path):
    bench = tmp_path / "osc.spice"
    bench.write_text(BENCH.replace("wrdata osc.txt v(outp) v(outn)\n", ""))
    extracted = tmp_path / "vco.spice"
    extracted.write_text(".subckt vco vdd vss outp outn tune_p tune_n b0 b1 b2 en\n.ends\n")
    corner = budget.conditions()["typical"]
    with pytest.raises(budget.BudgetError, match="no single wrdata line"):
        budget.osc_deck(corner, extracted, bench)
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.osc_deck(corner, extracted, tmp_path / "none.spice")
