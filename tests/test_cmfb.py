"""OTA common-mode loop bench: the probe, the Tian loop gain and the reference step"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import cmfb
from post_runner import limit, load, run_post
from saket import bench, sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ota_cmfb"

FIGURES = ["pm_deg", "ugf_mhz", "loop_gain_db", "inject_pm_deg", "inject_ugf_mhz", "step_mv", "step_overshoot_pct",
           "step_pm_deg", "step_error_deg"]

# A simulated loop gain is held to 1 % of the loop gain by hand, as a complex ratio, so a gain or phase off by
# more than 0.6 degrees is caught.
HAND = 0.01


post_cmfb = load("cmfb_post", ROOT / "benches" / "post" / "cmfb.py")


def post(folder, ac="ac_typical.txt", step="step_typical.txt"):
    """Run benches/post/cmfb.py as signoff does on copies of two tables of tests/cases/ota_cmfb; return the
    exit code, the printed figures and the errors."""
    for case, name in ((ac, "cmfb_ac.txt"), (step, "cmfb_step.txt")):
        if case is not None:
            shutil.copy(CASES / case, Path(folder) / name)
    done = run_post("cmfb", None, folder)
    notes = [line for line in done.stdout.splitlines() if line.startswith("*")]
    lines = [line for line in done.stdout.splitlines() if line.strip() and not line.startswith("*")]
    assert all(sim.FIGURE.match(line) for line in lines)
    printed = [(match.group(1), float(match.group(2))) for match in map(sim.FIGURE.match, lines)]

    # the voltage ratio's two figures are left out, with a note, only where it gives no margin
    if done.returncode == 0:
        expected = FIGURES if not notes else [name for name in FIGURES if not name.startswith("inject_")]
        assert [name for name, _ in printed] == expected
    return done.returncode, dict(printed), done.stderr + "".join(line + "\n" for line in notes)


def return_ratio(frequency, gm, r_out, c_out, r_sense, c_sense, r_gate, c_gate):
    """Loop gain T and voltage ratio Tv of a transconductor gm from the gates to an output loaded by r_out and
    c_out, fed back through r_sense onto a sense node with c_sense, whose gates load it with r_gate and c_gate.

    The gates' voltage v pulls gm v out of the output, which divides through r_sense onto the sense node and the
    gates, so T = gm Gs / (Yo Gs + Yo Yn + Gs Yn) with Yn the sense node's and the gates' admittance together.
    A voltage injected between the sense node and the gates reads Tv = T (1 + Z1/Z2) + Z1/Z2 (Middlebrook),
    where Z1 looks back into the sense node and Z2 into the gates.
    """
    s = 2j * np.pi * np.asarray(frequency)
    output = 1 / r_out + s * c_out
    sense = 1 / r_sense
    gates = 1 / r_gate + s * c_gate
    node = s * c_sense + gates
    loop = gm * sense / (output * sense + output * node + sense * node)
    ratio = gates / (s * c_sense + 1 / (r_sense + 1 / output))
    return loop, loop * (1 + ratio) + ratio


def crossing(loop, low=1e5, high=1e9):
    """Unity-gain frequency in Hz and phase margin in degrees of a loop gain function, by bisection."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(np.angle(loop(low)))


# the probe in the netlist

NETLIST = """* error amplifier, start-up sensor and bystanders
.subckt other a b
X9 a vsense b b sg13_lv_nmos w=1u l=1u
.ends

.subckt ota vdd vss inp inn outp outn vcm
X1 vcmfb vsense etail vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u
X2 etail  vsense vcmfb vss sg13_lv_nmos w=1u l=1u
X3 vst vsense vss vss sg13_lv_nmos w=1u l=1u
X4 vsense nbias vss vss sg13_lv_nmos w=1u l=1u
X5 vdd nbias vsense vdd sg13_lv_pmos w=1u l=1u
X6 etail vsensex vcmfb vss sg13_lv_nmos w=1u l=1u
X7 net_1 vsense vss rppd l=19.385u w=0.5u
X8 vdd vsense vdd vdd sg13_lv_pmos w=1u l=1u
R1 outp vsense 200k
Cw1 vsense vss 1.46e-17
.ends
"""

MOVED = {
    "X1 vcmfb vsense etail": "X1 vcmfb vsense_g etail vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u",
    "X2 etail  vsense vcmfb": "X2 etail vsense_g vcmfb vss sg13_lv_nmos w=1u l=1u",
    "X3 vst vsense vss": "X3 vst vsense_g vss vss sg13_lv_nmos w=1u l=1u",
    "X8 vdd vsense vdd": "X8 vdd vsense_g vdd vdd sg13_lv_pmos w=1u l=1u",
}


def test_only_the_gates_on_vsense_move():
    text, moved = cmfb.probed(NETLIST)
    print(text)
    assert moved == 4
    before, after = NETLIST.splitlines(), text.splitlines()

    # the probe goes in just before the cell's .ends, and nothing else is added or lost
    end = max(index for index, line in enumerate(after) if line == ".ends")
    assert after[end - 2:end] == ["vprobe vsense_g vsense dc 0 ac 1", "iprobe 0 vsense dc 0 ac 0"]
    del after[end - 2:end]
    assert len(after) == len(before)

    # every line is kept but the four gates on vsense; drains, sources, resistors and the other cell stay
    for old, new in zip(before, after):
        changed = next((moved_line for start, moved_line in MOVED.items() if old.startswith(start)), old)
        assert new == changed
    assert "X9 a vsense b b sg13_lv_nmos w=1u l=1u" in after


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.split("\n\n")[0] + "\n", "defines .subckt ota 0 times, not once"),
    (NETLIST + NETLIST.split("\n\n")[1], "defines .subckt ota 2 times, not once"),
    (NETLIST.rstrip("\n").rsplit("\n", 1)[0] + "\n", ".subckt ota has no .ends"),
    (NETLIST.replace("X2 etail  vsense", "X2 etail  vsense__1"), "X2: the sense node is split by wire resistance"),
    (NETLIST.replace("vcmfb vsense etail", "vcmfb vsensex etail").replace("etail  vsense", "etail  vsensex")
     .replace("vst vsense", "vst vsensex").replace("vdd vsense vdd", "vdd vsensex vdd"),
     "no MOS gate on vsense in .subckt ota"),
])
def test_unusable_netlist_is_refused(netlist, message):
    print(netlist)
    with pytest.raises(cmfb.ProbeError, match=re.escape(message)):
        cmfb.probed(netlist)


@pytest.mark.parametrize("netlist, message", [
    (None, "cmfb: SIGNOFF_NETLIST is not set and no option gives it"),
    (NETLIST.replace("vsense", "vsense__1"), "cmfb: X1: the sense node is split by wire resistance (vsense__1)"),
])
def test_bench_stops_before_running(netlist, message, tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    arguments = ["--folder", str(tmp_path / "run"), "--header", str(tmp_path / "header.spice")]
    if netlist is not None:
        (tmp_path / "ota.spice").write_text(netlist)
        arguments += ["--netlist", str(tmp_path / "ota.spice")]
    assert cmfb.main(arguments) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert printed.out == "" and message in printed.err
    assert not (tmp_path / "run" / "cmfb.sp").exists()


# the Tian loop gain against a second simulation

TIAN_LOOP = dict(gm=1e-3, r_out=100e3, c_out=2e-12, r_sense=100e3, c_sense=0.2e-12, r_gate=300e3, c_gate=0.5e-12)
CHECKED_HZ = (100.0, 1e5, 1e6, 5e6, 1e7, 2e7, 1e8)


def test_tian_formula_by_ngspice(tmp_path):
    # tests/cases/ota_cmfb/tian_loop.sp, a loop of ideal elements broken by the bench's probe. At DC
    # T = 1e-3 * 1e-5 / (1e-5 * 1e-5 + 2 * 1e-5 * 3.333e-6) = 60, and Z1/Z2 = (100 k + 100 k) / 300 k, so the
    # voltage ratio alone reads 60 * 5/3 + 2/3 = 100.67, 68 % high.
    deck = (CASES / "tian_loop.sp").read_text()

    # check the deck probes and runs as the bench does, with the names of a top-level circuit
    lines = cmfb.BENCH.splitlines()
    last = next(index for index, line in enumerate(lines) if line.startswith("wrdata cmfb_ac.txt"))
    runs = lines[lines.index("ac dec 50 10 1g"):last + 1]
    for line in cmfb.PROBE.splitlines() + [line for line in runs if not line.startswith("*")]:
        plain = line.replace("v.xota.", "").replace("i.xota.", "").replace("xota.", "").replace(cmfb.SENSE, "sense")
        assert plain in deck.splitlines()

    sim.run(deck, tmp_path, "tian_loop")
    frequency, (loop, voltage_ratio) = post_cmfb.read_loop(tmp_path / "cmfb_ac.txt")
    loop_by_hand, ratio_by_hand = return_ratio(frequency, **TIAN_LOOP)
    rows = [int(np.argmin(np.abs(np.log(frequency / hertz)))) for hertz in CHECKED_HZ]
    for row in rows:
        print(f"{frequency[row]:.4g} Hz: T {abs(loop[row]):.5g} at {np.degrees(np.angle(loop[row])):.3f} deg, "
              f"by hand {abs(loop_by_hand[row]):.5g} at {np.degrees(np.angle(loop_by_hand[row])):.3f} deg; "
              f"Tv {abs(voltage_ratio[row]):.5g}, by hand {abs(ratio_by_hand[row]):.5g}")
        assert abs(loop[row] / loop_by_hand[row] - 1) < HAND
        assert abs(voltage_ratio[row] / ratio_by_hand[row] - 1) < HAND
    assert loop[0].real == pytest.approx(60.0, rel=HAND)
    assert voltage_ratio[0].real == pytest.approx(100.67, rel=HAND)
    assert abs(voltage_ratio[0] / loop[0]) == pytest.approx(1.6778, rel=HAND)

    # a voltage ratio alone, the probe's sides swapped or the current read the other way would miss by far more
    table = bench.read_sweep(tmp_path / "cmfb_ac.txt", post_cmfb.AC_COLUMNS, "frequency", post_cmfb.LEAST_ROWS)
    va, vb, ip = (table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("va", "vb", "ip"))
    for label, wrong in (("Tv alone", voltage_ratio), ("sides swapped", post_cmfb.loop_gain(vb, va, ip)[0]),
                         ("current reversed", post_cmfb.loop_gain(va, vb, -ip)[0])):
        miss = max(abs(wrong[row] / loop_by_hand[row] - 1) for row in rows)
        print(f"{label}: misses by up to {miss * 100:.1f} %")
        assert miss > 10 * HAND

    # the margins follow the loop gain by hand
    found = post_cmfb.margins(frequency, loop)
    unity, margin = crossing(lambda hertz: return_ratio(hertz, **TIAN_LOOP)[0])
    print(f"unity gain {found['ugb_mhz']:.4f} MHz, {unity / 1e6:.4f} by hand; margin {found['pm_deg']:.3f} deg, "
          f"{margin:.3f} by hand")
    assert found["ugb_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)


# The cell of tests/cases/ota_cmfb/ideal_ota.spice, as one half of its common mode: each output has 100 kohm,
# the bench's 2 pF and its own 80 kohm sense resistor, and half of the sense node's 20 fF and one gate.
IDEAL_HALF = dict(gm=1e-3, r_out=100e3, c_out=2e-12, r_sense=80e3, c_sense=0.01e-12, r_gate=300e3, c_gate=0.05e-12)


def test_bench_on_an_ideal_cell(tmp_path):
    # The bench itself, run as signoff runs it on a cell of ideal elements, so its own alter and let lines name
    # the probe inside xota. At DC T = 1e-3 * 1.25e-5 / (1e-5 * 1.25e-5 + 1e-5 * 3.333e-6 + 1.25e-5 * 3.333e-6)
    # = 62.5 (35.918 dB). After the step the sense node sits at 300 / 380 of the outputs' common mode, which
    # settles where 2.25e-5 vo + 0.7895 vo (1e-3 - 1.25e-5) = 1e-3 * 20 mV, 24.934 mV.
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / "ideal_ota.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cmfb.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    print(f"cmfb on ideal_ota.spice: exit {done.returncode}\n{done.stdout}{done.stderr}")
    assert done.returncode == 0
    assert done.stdout.startswith("* 2 gates moved behind the probe\n")
    found = sim.figures(done.stdout)
    assert list(found) == FIGURES

    unity, margin = crossing(lambda hertz: return_ratio(hertz, **IDEAL_HALF)[0])
    print(f"by hand: unity gain {unity / 1e6:.4f} MHz, margin {margin:.3f} deg")
    assert found["loop_gain_db"] == pytest.approx(20 * math.log10(62.5), abs=0.01)
    assert found["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert found["step_mv"] == pytest.approx(24.934, rel=0.005)


# the step read as a second-order loop

@pytest.mark.parametrize("zeta, overshoot_pct, margin_deg", [
    # exp(-pi 0.5 / sqrt(0.75)) = exp(-1.8138) = 16.30 %; sqrt(sqrt(1.25) - 0.5) = 0.78615 and
    # atan(1 / 0.78615) = atan(1.27202) = 51.83 degrees
    (0.5, 16.30, 51.83),
    # exp(-pi 0.6 / 0.8) = exp(-2.3562) = 9.48 %; sqrt(sqrt(1.5184) - 0.72) = 0.71571 and
    # atan(1.2 / 0.71571) = atan(1.67667) = 59.19 degrees
    (0.6, 9.48, 59.19),
    # exp(-pi) = 4.32 %; sqrt(sqrt(2) - 1) = 0.64359 and atan(1.41421 / 0.64359) = atan(2.19737) = 65.53 degrees
    (1 / math.sqrt(2), 4.32, 65.53),
])
def test_second_order_margin_by_hand(zeta, overshoot_pct, margin_deg):
    # The standard second-order loop wn^2 / (s (s + 2 zeta wn)) overshoots its step by exp(-pi zeta / sqrt(1 -
    # zeta^2)), crosses unity at wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2) and has a margin of atan(2 zeta wn / w)
    # there (Ogata, Modern Control Engineering, the standard second-order system).
    overshoot = overshoot_pct / 100
    print(f"{overshoot_pct} %: damping {post_cmfb.damping(overshoot):.5f}, "
          f"margin {post_cmfb.margin_of(post_cmfb.damping(overshoot)):.4f} deg")
    assert post_cmfb.damping(overshoot) == pytest.approx(zeta, abs=0.001)
    assert post_cmfb.margin_of(post_cmfb.damping(overshoot)) == pytest.approx(margin_deg, abs=0.05)


@pytest.mark.parametrize("zeta", [0.1, 0.3, 0.5, 0.7, 0.9, 1.0])
def test_margin_of_by_crossing(zeta):
    # the margin read at the crossing of wn^2 / (jw (jw + 2 zeta wn)), with wn = 1
    _, margin = crossing(lambda w: 1 / (1j * w * (1j * w + 2 * zeta)), 1e-3, 1e3)
    assert post_cmfb.margin_of(zeta) == pytest.approx(margin, abs=1e-6)

    # damping inverts the overshoot, which is 0 from a damping of 1 on
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0
    assert post_cmfb.damping(overshoot) == pytest.approx(zeta, abs=1e-9)


def test_damping_at_its_ends():
    assert post_cmfb.damping(0.0) == post_cmfb.damping(-0.001) == 1.0
    assert post_cmfb.damping(0.999) < 0.001
    with pytest.raises(post_cmfb.BenchError, match="overshoots by 100 %, as much as the step itself"):
        post_cmfb.damping(1.0)


def second_order_step(zeta, natural_hz=10e6, step=0.5e-9):
    """The bench's step sampled every step: the reference rises by 20 mV over 1 ns at 200 ns, and the output
    common mode follows it as the closed loop wn^2 / (s^2 + 2 zeta wn s + wn^2) from the middle of the rise."""
    time = np.arange(round(3.2e-6 / step) + 1) * step
    reference = 0.6 + 0.02 * np.clip((time - 200e-9) / 1e-9, 0, 1)
    since = np.maximum(time - 200.5e-9, 0)
    natural = 2 * np.pi * natural_hz
    damped = natural * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * natural * since) * (np.cos(damped * since)
                                                     + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * since))
    return {"time": time, "vocm": 0.6 + 0.02 * response, "vref": reference}


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_second_order_step_reads_its_margin(zeta):
    found = post_cmfb.step_figures(second_order_step(zeta))
    _, margin = crossing(lambda w: 1 / (1j * w * (1j * w + 2 * zeta)), 1e-3, 1e3)
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    print(f"damping {zeta}: {found['step_overshoot_pct']:.4f} % against {overshoot:.4f} %, "
          f"{found['step_pm_deg']:.3f} deg against {margin:.3f} deg")
    assert found["step_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["step_overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    assert found["step_pm_deg"] == pytest.approx(margin, abs=2.0)


# the post script on generated tables

def test_typical_by_hand(tmp_path):
    # T is 40 dB falling through 0 dB at 5 MHz with 60 degrees of margin, straight in log10 frequency, and the
    # output rises by 20 mV and overshoots by 4 mV: 20 %, damping 1.6094 / sqrt(pi^2 + 1.6094^2) = 0.45595 and
    # margin atan(0.91190 / sqrt(sqrt(1.17287) - 0.41578)) = atan(1.11639) = 48.148 degrees. The voltage ratio
    # is 1.5 T + 0.5, so its own margin reads far from 60 degrees.
    code, found, _ = post(tmp_path)
    assert code == 0
    expected = dict(pm_deg=60.0, ugf_mhz=5.0, loop_gain_db=40.0, step_mv=20.0, step_overshoot_pct=20.0,
                    step_pm_deg=48.148, step_error_deg=60.0 - 48.148)
    assert {name: found[name] for name in expected} == pytest.approx(expected, abs=0.001)
    assert found["inject_pm_deg"] > 70


@pytest.mark.parametrize("case, margin", [("ac_first_fall_lower.txt", 45.0), ("ac_first_fall_higher.txt", 70.0)])
def test_first_fall_through_unity_taken(case, margin, tmp_path):
    # T falls through 0 dB at 10^5.975 Hz = 0.94406 MHz, rises back to 3.5 dB and falls again at 4.3401 MHz
    # with the other margin
    code, found, _ = post(tmp_path, ac=case)
    assert code == 0
    assert found["ugf_mhz"] == pytest.approx(0.94406, abs=1e-5)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.001)


@pytest.mark.parametrize("case", ["step_peak_larger_first.txt", "step_peak_larger_second.txt",
                                  "step_undershoot_larger.txt"])
def test_step_peak_taken(case, tmp_path):
    # excursions of 4 and 2 mV in either order, or an undershoot of 6 mV before 4 mV of overshoot: 20 %
    code, found, _ = post(tmp_path, step=case)
    assert code == 0
    assert found["step_overshoot_pct"] == pytest.approx(20.0, abs=0.001)
    assert found["step_pm_deg"] == pytest.approx(48.148, abs=0.001)


@pytest.mark.parametrize("case, figures, message", [
    # the reference moves by 20 mV within 10 %
    ("step_reference_low_past.txt", None, "the reference moves by 17.99 mV, not 20 mV"),
    ("step_reference_low_inside.txt", dict(step_mv=20.0, step_overshoot_pct=20.0), None),
    ("step_reference_high_inside.txt", dict(step_mv=20.0, step_overshoot_pct=20.0), None),
    ("step_reference_high_past.txt", None, "the reference moves by 22.01 mV, not 20 mV"),
    # the output follows it by at least half, in the same sense
    ("step_half_under.txt", None, "the output common mode moves by 9.99 mV for a 20 mV step of the reference"),
    ("step_half_over.txt", dict(step_mv=10.01, step_overshoot_pct=0.0, step_pm_deg=76.3454), None),
    ("step_half_opposite.txt", None, "the output common mode moves by -20 mV for a 20 mV step of the reference"),
    # the last 300 ns hold within 1 % of the 20 mV move; the ripple's crest is its overshoot, 99.5 uV or 0.4975 %
    ("step_band_inside.txt", dict(step_mv=20.0, step_overshoot_pct=0.4975), None),
    ("step_band_past.txt", None, "still moves by 201 uV over the last 10 % of the run, more than 1 % of its step"),
    # at least 3 rows of 5 ns before the step
    ("step_early_inside.txt", dict(step_mv=20.0, step_overshoot_pct=0.0), None),
    ("step_early_past.txt", None, "fewer than 3 points in the 100 ns before the step at 10 ns"),
    # an overshoot short of the whole step
    ("step_overshoot_inside.txt", dict(step_mv=20.0, step_overshoot_pct=99.9), None),
    ("step_overshoot_past.txt", None, "the step overshoots by 100.1 %, as much as the step itself"),
])
def test_step_limits(case, figures, message, tmp_path):
    # margin_of(1) for no overshoot is atan(2 / sqrt(sqrt(5) - 2)) = atan(4.11634) = 76.3454 degrees
    code, found, stderr = post(tmp_path, step=case)
    if message is None:
        assert code == 0
        assert {name: found[name] for name in figures} == pytest.approx(figures, abs=0.0001)
    else:
        assert code == 1 and found == {}
        assert message in stderr


@pytest.mark.parametrize("case, error", [("ac_agreement_inside.txt", 9.99), ("ac_agreement_past.txt", 10.01)])
def test_step_agreement_limit_passes_through(case, error, tmp_path):
    # the loop's margin is 48.148 + 9.99 or + 10.01 degrees against the step's 48.148
    code, found, _ = post(tmp_path, ac=case)
    assert code == 0
    assert found["step_error_deg"] == pytest.approx(error, abs=0.0002)
    print(f"step_error_deg = {found['step_error_deg']} against a max of {limit('cm_step_agreement', 'max')}")
    assert (found["step_error_deg"] <= limit("cm_step_agreement", "max")) == (error < 10)


def test_voltage_ratio_above_unity_keeps_the_loop_figures(tmp_path):
    # The gates' capacitance is twice the sense node's, so the voltage ratio tends to 3 T + 2 and stays above
    # 0 dB to 1 GHz, while T itself is 40 dB through 0 dB at 5 MHz with 80 degrees of margin.
    code, found, stderr = post(tmp_path, ac="ac_voltage_ratio_above_unity.txt")
    print(stderr)
    assert code == 0
    assert "the voltage ratio alone gives no margin" in stderr
    assert "inject_pm_deg" not in found
    assert found["pm_deg"] == pytest.approx(80.0, abs=0.001)
    assert found["ugf_mhz"] == pytest.approx(5.0, abs=1e-5)


# unusable tables

@pytest.mark.parametrize("ac, step, message", [
    (None, "step_typical.txt", "cmfb_ac.txt: No such file"),
    ("ac_typical.txt", None, "cmfb_step.txt: No such file"),
    ("ac_missing_column.txt", "step_typical.txt", "cmfb_ac.txt: no column ip_im"),
    ("ac_typical.txt", "step_missing_column.txt", "cmfb_step.txt: no column vref"),
    ("ac_garbled_row.txt", "step_typical.txt", "cmfb_ac.txt, line 22: '1.0000000e+03 -9.9506159e-01  4.4048293e-03  "
     "3.3O00000e-01"),
    ("ac_typical.txt", "step_garbled_row.txt", "cmfb_step.txt, line 102: '5.0000000e-07 6.2000000e-01e"),
    ("ac_falling.txt", "step_typical.txt", "frequency does not rise after 125893"),
    ("ac_no_current.txt", "step_typical.txt", "the probe's current is zero, so the probe is not in the loop"),
    ("ac_typical.txt", "step_backwards.txt", "time goes backwards after 1.505e-06 s"),
    ("ac_typical.txt", "step_flat_reference.txt", "the reference never steps"),
])
def test_unusable_table_fails(ac, step, message, tmp_path):
    code, found, stderr = post(tmp_path, ac, step)
    assert code == 1 and found == {}
    assert stderr.startswith("cmfb post: ") and message in stderr
