#!/usr/bin/env python3
"""OTA common-mode loop: gain and phase margin from the Tian probe's two AC runs, and the overshoot of the
reference step read as a second-order loop's margin"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ac  # noqa: E402
from saket import bench  # noqa: E402
from saket.bench import BenchError, emit  # noqa: E402

AC_TABLE = "cmfb_ac.txt"
STEP_TABLE = "cmfb_step.txt"
AC_COLUMNS = ("frequency", "va_re", "va_im", "vb_re", "vb_im", "ip_re", "ip_im")
STEP_COLUMNS = ("time", "vocm", "vref")
LEAST_ROWS = 50

# The step: the reference's move must be this, and the output's at least HALF of it in the same sense. Before
# the step the output common mode is read over BEFORE_S; it has settled when its last SETTLED_SHARE of the run
# stays within SETTLED_BAND of the step of its mean.
STEP_V = 0.02
STEP_TOLERANCE = 0.1
HALF = 0.5
BEFORE_S = 100e-9
SETTLED_SHARE = 0.1
SETTLED_BAND = 0.01


def loop_gain(va, vb, ip):
    """Loop gain at the probe from its two runs (Middlebrook's general method, in Tian's probe).

    Run 1 drives vprobe (from the sense node a to the gates b): the voltage ratio is Tv = -va / vb. Run 2 drives
    1 A into a with vprobe at 0: ip is the current through vprobe from b to a, so -ip flows into the gates and
    1 + ip into the resistors' side, and the current ratio is Ti = (1 + ip) / -ip. Then
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = -va / vb
    ti = -(1 + ip) / ip
    return (tv * ti - 1) / (tv + ti + 2), tv


def as_table(frequency, loop):
    """A complex loop gain as the ac post script's table: gain in dB and continuous phase in degrees."""
    return dict(frequency=frequency, gain_db=20 * np.log10(np.abs(loop)),
                phase_deg=np.degrees(np.unwrap(np.angle(loop))))


def read_loop(path):
    table = bench.read_sweep(path, AC_COLUMNS, "frequency", LEAST_ROWS)
    va = table["va_re"] + 1j * table["va_im"]
    vb = table["vb_re"] + 1j * table["vb_im"]
    ip = table["ip_re"] + 1j * table["ip_im"]
    if np.any(vb == 0) or np.any(ip == 0):
        raise BenchError(f"{path}: the gates' voltage or the probe's current is zero, so the probe is not in the loop")
    return table["frequency"], loop_gain(va, vb, ip)


def margins(frequency, loop):
    """Loop gain at the lowest frequency (dB), unity-gain frequency (MHz) and phase margin (degrees), with the ac
    post script's checks of start and sense."""
    table = as_table(frequency, loop)
    return ac.figures(ac.checked(table, "the loop gain"))


def damping(overshoot):
    """Damping of a second-order system whose unit step overshoots by the given share (0.1 for 10 %)."""
    if overshoot <= 0:
        return 1.0
    if overshoot >= 1:
        raise BenchError(f"the step overshoots by {overshoot * 100:.4g} %, as much as the step itself")
    log = math.log(overshoot)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def margin_of(zeta):
    """Phase margin in degrees of the loop gain wn^2 / (s (s + 2 zeta wn)), whose closed loop has that damping."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def step_figures(wave):
    """Overshoot of the output common mode in %, and the margin of a second-order loop that gives it."""
    time, vocm, vref = (wave[name] for name in STEP_COLUMNS)
    moves = np.flatnonzero(np.abs(np.diff(vref)) > STEP_V / 100)
    if not moves.size:
        raise BenchError("the reference never steps")
    start = time[moves[0]]
    reference = vref[-1] - vref[0]
    if abs(reference - STEP_V) > STEP_TOLERANCE * STEP_V:
        raise BenchError(f"the reference moves by {reference * 1e3:.4g} mV, not {STEP_V * 1e3:g} mV")
    before = (time >= start - BEFORE_S) & (time < start)
    if np.count_nonzero(before) < 3:
        raise BenchError(f"fewer than 3 points in the {BEFORE_S * 1e9:g} ns before the step at {start * 1e9:.4g} ns")
    initial = vocm[before].mean()

    # the output must have settled by the end
    tail = time >= time[-1] - SETTLED_SHARE * (time[-1] - start)
    final = vocm[tail].mean()
    move = final - initial
    if move * np.sign(reference) < HALF * abs(reference):
        raise BenchError(f"the output common mode moves by {move * 1e3:.4g} mV for a {reference * 1e3:.4g} mV step "
                         "of the reference, so the loop does not follow it")
    spread = np.ptp(vocm[tail])
    if spread > SETTLED_BAND * abs(move):
        raise BenchError(f"the output common mode still moves by {spread * 1e6:.4g} uV over the last "
                         f"{SETTLED_SHARE * 100:g} % of the run, more than {SETTLED_BAND * 100:g} % of its step")

    # overshoot past the final value, in the step's sense
    after = time > start
    peak = np.max((vocm[after] - final) * np.sign(move))
    overshoot = max(peak, 0.0) / abs(move)
    return dict(step_overshoot_pct=overshoot * 100, step_pm_deg=margin_of(damping(overshoot)),
                step_mv=move * 1e3)


def report(loop_table, wave):
    frequency, (loop, injection) = loop_table
    found = margins(frequency, loop)
    step = step_figures(wave)
    lines = [f"pm_deg = {found['pm_deg']:.4f}", f"ugf_mhz = {found['ugb_mhz']:.5f}",
             f"loop_gain_db = {found['gain_db']:.4f}"]

    # The voltage ratio alone is printed beside the loop gain for comparison; no row reads it. Where the gates
    # load the sense node more than its own capacitance it stays above 0 dB, and a note says so instead.
    try:
        injected = margins(frequency, injection)
        lines += [f"inject_pm_deg = {injected['pm_deg']:.4f}", f"inject_ugf_mhz = {injected['ugb_mhz']:.5f}"]
    except BenchError as error:
        lines.append(f"* the voltage ratio alone gives no margin: {error}")
    lines += [f"step_mv = {step['step_mv']:.4f}", f"step_overshoot_pct = {step['step_overshoot_pct']:.4f}",
              f"step_pm_deg = {step['step_pm_deg']:.4f}",
              f"step_error_deg = {abs(step['step_pm_deg'] - found['pm_deg']):.4f}"]
    return lines


def main(argv=None):
    """Print the figures of the run in the folder given; 1 on any bench error."""
    arguments = sys.argv[1:] if argv is None else argv
    where = arguments[0] if arguments else None

    def produce():
        loop_table = read_loop(bench.table_path(AC_TABLE, where))
        wave = bench.read_wave(bench.table_path(STEP_TABLE, where), STEP_COLUMNS, LEAST_ROWS)
        return report(loop_table, wave)

    return emit("cmfb", produce)


if __name__ == "__main__":
    sys.exit(main())
