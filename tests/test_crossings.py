"""VCO crossings study: judging, worst cases and its own measurements"""

import math

import numpy as np
import pytest

from characterise import crossings

TYPICAL = {"name": "typical", "vdd": 1.2}
SLOW_COLD = {"name": "slow_cold", "vdd": 1.08}


def row(name):
    return next(spec for spec in crossings.rows() if spec["name"] == name)


def results(vdd, changes=None):
    """Figures of every bench the study runs at a condition's supply and at 1.08 V, all inside their rows."""
    tuning = dict(coverage_margin_mhz=4.0, overlap_margin_mhz=7.0, swing_min_vpk=0.8, sense_ok=1.0, rail_excess_v=0.05)
    osc = dict(settle_ns=100.0, amp_vpk=0.85, supply_ua=120.0, h2_dbc=-70.0, rail_excess_v=0.05)
    found = {("tuning", vdd): dict(tuning), ("osc", vdd): dict(osc), ("osc", 1.08): dict(osc),
             ("osc_tune0", vdd): dict(osc)}
    for (bench, supply, figure), value in (changes or {}).items():
        found[(bench, supply)][figure] = value
    return found


# limits, read from the configuration

@pytest.mark.parametrize("name", ["band_coverage", "swing", "tuning_sense", "rail_excess", "rail_excess_tuning",
                                  "rail_excess_tune0", "startup", "core_current", "code_overlap"])
def test_just_past_each_limit(name):
    # a hundredth of a unit inside and outside each bound of the row
    spec = row(name)
    for bound, sign in (("min", -1), ("max", 1)):
        if bound in spec:
            print(f"{name}: {bound} {spec[bound]}")
            assert crossings.judge(spec, spec[bound] - sign * 0.01) == "met"
            assert crossings.judge(spec, spec[bound] + sign * 0.01) != "met"


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_no_value_misses(value):
    assert crossings.judge(row("band_coverage"), value) == "no value"


def test_rows_judged_at_a_crossing():
    # the start-up row takes the run at 1.08 V, core current is judged at typical only, mismatch rows are not run
    found = crossings.verdicts("ss_bcs", SLOW_COLD, results(1.08), crossings.rows())
    names = {spec["name"] for spec, _, _ in found}
    print(sorted(names))
    assert {"band_coverage", "swing", "tuning_sense", "startup", "rail_excess", "rail_excess_tune0",
            "rail_excess_tuning", "code_overlap"} <= names
    assert not names & {"core_current", "startup_mismatch", "second_harmonic_mismatch", "phase_noise", "area"}
    assert all(verdict == "met" for _, _, verdict in found)
    assert "core_current" in {spec["name"] for spec, _, _ in crossings.verdicts("typical", TYPICAL, results(1.2),
                                                                              crossings.rows())}


def test_startup_read_at_its_own_supply():
    # a late start at 1.2 V does not count against the row, one at 1.08 V does
    late_nominal = results(1.2, {("osc", 1.2, "settle_ns"): 100000.0})
    late_low = results(1.2, {("osc", 1.08, "settle_ns"): 100000.0})
    start = lambda found: next(verdict for spec, _, verdict in crossings.verdicts("typical", TYPICAL, found, crossings.rows())
                               if spec["name"] == "startup")
    assert start(late_nominal) == "met"
    assert start(late_low) == "over 1000"


def test_missing_run_fails():
    found = results(1.2)
    del found[("osc", 1.08)]
    with pytest.raises(crossings.CrossingError, match="no osc run at 1.08 V for row startup"):
        crossings.verdicts("typical", TYPICAL, found, crossings.rows())


def test_missing_figure_misses():
    found = results(1.08)
    del found[("tuning", 1.08)]["swing_min_vpk"]
    verdict = next(verdict for spec, _, verdict in crossings.verdicts("slow_cold", SLOW_COLD, found, crossings.rows())
                   if spec["name"] == "swing")
    assert verdict == "no value"


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = 'x'\n")
    with pytest.raises(crossings.CrossingError, match="cannot read the rows"):
        crossings.rows([tmp_path / "limits.toml"])
    with pytest.raises(crossings.CrossingError, match="cannot read the rows"):
        crossings.rows([tmp_path / "none.toml"])


# worst cases, in both orders

@pytest.mark.parametrize("values", [[(0.83, "slow"), (1.03, "typical")], [(1.03, "typical"), (0.83, "slow")]])
def test_least_and_greatest_either_order(values):
    assert crossings.least(values) == (0.83, "slow")
    assert crossings.greatest(values) == (1.03, "typical")


@pytest.mark.parametrize("found", [{(0, -0.6): 80.0, (7, 0.6): 104.5}, {(7, 0.6): 104.5, (0, -0.6): 80.0}])
def test_longest_settling_either_order(found):
    assert crossings.longest(found) == (104.5, (7, 0.6))


def test_point_that_never_settles_is_longest():
    assert crossings.longest({(0, -0.6): 150.0, (3, 0.0): None}) == (math.inf, (3, 0.0))


# tail node

def write_tail(path, mean=0.28, ripple=0.05, cycles=200, per_cycle=40, frequency=403.5e6):
    time = np.arange(cycles * per_cycle + 1) / (per_cycle * frequency)
    voltage = mean + ripple * np.sin(2 * np.pi * 2 * frequency * time)
    np.savetxt(path, np.column_stack([time, voltage]), fmt="% .7e", header="time v(xvco.tail)", comments=" ")
    return path


def test_tail_voltage_by_hand(tmp_path):
    # a 0.28 V mean with 50 mV of ripple at twice the frequency: mean 0.28 V, least 0.23 V
    mean, lowest = crossings.tail_voltage(write_tail(tmp_path / "tail.txt"))
    assert mean == pytest.approx(0.28, abs=1e-4)
    assert lowest == pytest.approx(0.23, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "expected columns"),
    (" time v(xvco.tail)\n 0 0.1\n 1e-12 x\n", "cannot read"),
    (" time v(xvco.tail)\n" + "".join(f" {index}e-12 0.2 0.3\n" for index in range(200)), "expected columns"),
])
def test_garbled_tail_fails(text, message, tmp_path):
    (tmp_path / "tail.txt").write_text(text)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.tail_voltage(tmp_path / "tail.txt")


def test_missing_or_short_tail_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.tail_voltage(tmp_path / "none.txt")
    with pytest.raises(crossings.CrossingError, match="shorter than 100 cycles"):
        crossings.tail_voltage(write_tail(tmp_path / "tail.txt", cycles=50))


# tuning figures of a shorter run

def write_grid(folder, cycles, per_cycle=30):
    """Steady sines at every code and two tuning voltages, 400 MHz less 5 MHz a code and 10 MHz from -0.6 to +0.6 V."""
    lines = ["# code tune_v folder"]
    time = np.arange(int(cycles * per_cycle) + 1) / (per_cycle * crossings.REFERENCE)
    for code in range(8):
        for tune in (-0.6, 0.6):
            frequency = (400.0 - 5.0 * code - 10.0 * tune) * 1e6
            difference = 0.8 * np.sin(2 * np.pi * frequency * time)
            name = f"code{code}_{tune:+.2f}"
            (folder / name).mkdir()
            table = np.column_stack([time, 0.6 + difference / 2, 0.6 - difference / 2, np.full_like(time, 1.2),
                                     np.full_like(time, 1.0), np.full_like(time, 0.2)])
            np.savetxt(folder / name / "tuning.txt", table, fmt="% .7e", comments=" ",
                       header="time v(outp) v(outn) v(vdd) top bottom")
            lines.append(f"{code} {tune:+.3f} {name}")
    (folder / "grid.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_shorter_run_of_steady_points(tmp_path):
    # a steady point reads the same over the first 120 of 160 cycles, within the file's 7 digits of time;
    # code 0 spans 394 to 406 MHz, read about 0.35 % high because a plain sine lacks the trapezoidal phase error
    # that the post script corrects
    short, change = crossings.cut_figures(write_grid(tmp_path, 160), 120)
    print(short, change)
    assert change < 0.005
    assert short["code0_fmin_mhz"] == pytest.approx(394.0 * 1.0035, rel=1e-3)
    assert short["sense_ok"] == 1


def test_shorter_than_the_cut_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="shorter than 120 cycles"):
        crossings.cut_figures(write_grid(tmp_path, 100), 120)
