"""VCO tuning bench: post script on synthetic grids"""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from post_runner import run_post
from saket import sim

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post" / "tuning.py"
CASES = ROOT / "tests" / "cases" / "tuning"
COLUMNS = ("time", "v(outp)", "v(outn)", "v(vdd)", "top", "bottom")
WAVE = "tuning.txt"

CODES = tuple(range(8))
TUNES = (-0.6, 0.0, 0.6)
KEYS = [(code, tune) for code in CODES for tune in TUNES]
WINDOW = 30

REFERENCE = 403.5e6
STEP = 1 / REFERENCE / 30
RUN = 75 / REFERENCE

# Linear interpolation misplaces a rising crossing by at most 0.016 d^3 rad for a step of d rad, 1.8e-4 rad
# at the 28 points a cycle of 425.5 MHz. A window spans 60 pi rad, so a frequency reads within 1.9e-6 (0.0008 MHz)
# and a figure of two frequencies within 0.0016 MHz, to which the printed rounding adds 0.0001 MHz.
FREQUENCY_READ = 0.002

# The largest sample of a cycle lies within half a step of the crest, at most pi / 30 * 425.5 / 403.5 = 0.11 rad
# from it, so a cycle's amplitude reads up to 1 - cos 0.11 = 0.6 % low.
AMPLITUDE_READ = 0.007

spec = importlib.util.spec_from_file_location("tuning_post", POST)
tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning)


def time_grid(length=RUN, step=STEP):
    """Steps of three quarters to a whole step, 30 to 40 points a cycle of 403.5 MHz, ending exactly at length."""
    steps = step * (0.75 + 0.25 * np.random.default_rng(7).random(int(length / step / 0.75) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < length - step / 4], length)

    # round to the file's digits first, so the phase below belongs to the times the script reads
    return np.array([float(f"{value:.7e}") for value in time])


TIME = time_grid()


def plateau(time, centre):
    """1 for a nanosecond about centre, falling to 0 over half a nanosecond each side."""
    return np.clip((1e-9 - np.abs(time - centre)) / 0.5e-9, 0, 1)


def point(frequency, amplitude=0.6, envelope=None, rails=(-0.2, -0.2), trapezoidal=True):
    """Columns of one grid point: a difference sine at frequency (MHz, or a function of time giving MHz) under
    amplitude times envelope (a function of the cycles before the last rising crossing), about a 0.65 V common mode
    on a 1.2 V supply, and terminal extremes whose excess over the rails is rails (top, bottom)."""
    steps = np.diff(TIME)
    middle = (TIME[1:] + TIME[:-1]) / 2
    rate = 1e6 * (frequency(middle) if callable(frequency) else np.full_like(middle, frequency))

    # A lossless tank at F, integrated by the trapezoidal rule, advances 2 atan(pi F h) in a step h, short of
    # 2 pi F h. Building the phase this way puts the point at exactly F after the post script's correction,
    # where a plain sine at F would read high by about (2 pi F h)^2 / 12 (test_plain_sine_reads_high).
    if trapezoidal:
        advance = 2 * np.arctan(np.pi * rate * steps)
    else:
        advance = 2 * np.pi * rate * steps
    phase = -np.pi / 2 + np.concatenate(([0.0], np.cumsum(advance)))

    # count cycles back from the last rising crossing, which falls on a whole number
    cycles = phase / (2 * np.pi)
    before_last = cycles - np.floor(cycles[-1])
    difference = amplitude * (envelope(before_last) if envelope else 1.0) * np.sin(phase)

    vdd = np.full_like(TIME, 1.2)
    return {"time": TIME, "v(outp)": 0.65 + difference / 2, "v(outn)": 0.65 - difference / 2, "v(vdd)": vdd,
            "top": vdd - 0.3 + (0.3 + rails[0]) * plateau(TIME, 0.4 * RUN),
            "bottom": 0.3 - (0.3 + rails[1]) * plateau(TIME, 0.6 * RUN)}


def stepped(ratio):
    """Amplitude 1 up to the crossing between the two windows, ratio after it.

    The step lies a tenth of a cycle after that crossing, so both samples about it are of the earlier amplitude
    and the crossing is not moved."""
    return lambda cycles: np.where(cycles < -WINDOW + 0.1, 1.0, ratio)


def drifting(frequency, change):
    """frequency (MHz) at the middle of the last window, changing by change from one window to the next.

    The last crossing lies in the run's last cycle, so the last window's middle is within half a cycle
    of 15.5 cycles before the end, and the frequency read is within change / 60 of frequency."""
    middle = RUN - 15.5 / (frequency * 1e6)
    return lambda time: frequency * (1 + change / WINDOW * frequency * 1e6 * (time - middle))


def band(low, high):
    """Frequencies (MHz) at TUNES falling linearly from high to low."""
    return [high - (high - low) * (tune - TUNES[0]) / (TUNES[-1] - TUNES[0]) for tune in TUNES]


# eight codes 9 MHz wide and 5.5 MHz apart, code 3 from 400 to 409 MHz
LADDER = {code: band(416.5 - 5.5 * code, 425.5 - 5.5 * code) for code in CODES}


def baseline(code, tune, **changes):
    """The base grid's point: the ladder, 0.64 to 0.84 V, rails 0.1 V inside at most."""
    index = TUNES.index(tune)
    settings = dict(frequency=LADDER[code][index], amplitude=0.7 + 0.02 * code - 0.03 * index,
                    rails=(-0.2 + 0.01 * code, -0.1 - 0.03 * index))
    settings.update(changes)
    return point(**settings)


def folder_name(code, tune):
    return f"code{code}_{tune:+.2f}"


def write_wave(path, columns):
    """tuning.txt as wrdata writes it: a header of names, then columns of %e numbers."""
    path.parent.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([columns[name] for name in COLUMNS])
    np.savetxt(path, table, fmt="% .7e", delimiter="  ", header=" ".join(COLUMNS), comments=" ")


def write_grid(folder, points):
    """grid.txt in the order given, with comments, and each point's tuning.txt in its own folder."""
    lines = ["# code tune_v folder", ""]
    for (code, tune), columns in points.items():
        write_wave(folder / folder_name(code, tune) / WAVE, columns)
        lines.append(f"{code} {tune:+.3f} {folder_name(code, tune)}  # {len(columns['time'])} points")
    (folder / "grid.txt").write_text("\n".join(lines) + "\n")


def grid(frequencies):
    """Base points at other frequencies (MHz) for the codes given."""
    return {(code, tune): baseline(code, tune, frequency=frequencies.get(code, LADDER[code])[index])
            for code in CODES for index, tune in enumerate(TUNES)}


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    # written last code first, so the script must sort the points
    folder = tmp_path_factory.mktemp("base")
    write_grid(folder, {key: baseline(*key) for key in reversed(KEYS)})
    return folder


def changed(folder, base, points):
    """The base grid copied to folder with the given points replaced."""
    shutil.copytree(base, folder, dirs_exist_ok=True)
    for (code, tune), columns in points.items():
        write_wave(folder / folder_name(code, tune) / WAVE, columns)
    return folder


def post(folder):
    """Run the post script as signoff does on the folder; return its exit code, figures and errors."""
    done = run_post("tuning", None, folder)
    return done.returncode, sim.figures(done.stdout), done.stderr


def assert_swing(value, amplitude):
    assert amplitude * (1 - AMPLITUDE_READ) <= value <= amplitude + 5e-5


def assert_codes(found, ranges):
    """Each code's printed range against (low, high) in MHz, or 0 for a code left out."""
    for code in CODES:
        low, high = ranges.get(code, (0.0, 0.0))
        assert found[f"code{code}_fmin_mhz"] == pytest.approx(low, abs=FREQUENCY_READ)
        assert found[f"code{code}_fmax_mhz"] == pytest.approx(high, abs=FREQUENCY_READ)
        assert found[f"code{code}_span_mhz"] == pytest.approx(high - low, abs=FREQUENCY_READ)


def ladder_ranges(*left_out):
    return {code: (min(LADDER[code]), max(LADDER[code])) for code in CODES if code not in left_out}


# reading one point

@pytest.mark.parametrize("per_cycle", [20, 30, 40])
def test_trapezoidal_frequency_uniform_steps(per_cycle):
    # with uniform steps h every step advances 2 atan(pi F h), so 30 cycles at a numerical frequency f_n
    # give F = tan(pi f_n h) / (pi h): 401.44 MHz for f_n = 400 MHz at 30 points a cycle of 403.5 MHz;
    # the window starts 0.37 of a step into the run to count part steps at both ends
    step = 1 / REFERENCE / per_cycle
    numerical = 400e6
    time = np.arange(int(40 / numerical / step)) * step
    start = 0.37 * step
    found = tuning.trapezoidal_frequency(time, start, start + WINDOW / numerical, WINDOW)
    exact = math.tan(math.pi * numerical * step) / (math.pi * step)
    print(f"{per_cycle} points a cycle: {found / 1e6:.6f} MHz against {exact / 1e6:.6f} MHz")
    assert found == pytest.approx(exact, rel=1e-10)


@pytest.mark.parametrize("frequency", [378.0, 402.0, 405.0, 425.5])
def test_point_reads_its_frequency(frequency):
    # the phase advances as the trapezoidal rule's, so the corrected frequency is the one built in
    found = tuning.measure(point(frequency), 0, 0.0)
    assert found.settled and found.oscillates
    assert found.freq_mhz == pytest.approx(frequency, abs=FREQUENCY_READ / 2)
    assert_swing(found.amp_vpk, 0.6)
    assert found.rail_excess_v == pytest.approx(-0.2, abs=1e-7)


def test_windows_are_adjacent():
    # three times the amplitude up to 60 cycles before the last crossing lies just outside the window before,
    # so the point is settled at 0.6 V; one cycle of it inside would lift that window by 2 / 30, 6.7 %
    found = tuning.measure(point(400.0, envelope=lambda cycles: np.where(cycles < -2 * WINDOW + 0.1, 3.0, 1.0)), 0, 0.0)
    assert found.settled
    assert_swing(found.amp_vpk, 0.6)


def test_too_few_cycles():
    # starting 50 cycles before the end leaves 50 whole cycles, under the 60 of two windows, so the point
    # is not settled and its amplitude is half the peak-to-peak of the run's last tenth, 0.6 V
    found = tuning.measure(point(400.0, envelope=lambda cycles: np.where(cycles > -50.1, 1.0, 0.0)), 0, 0.0)
    assert found.cycles == 50
    assert not found.settled and found.freq_mhz == 0
    assert_swing(found.amp_vpk, 0.6)


def test_plain_sine_reads_high():
    # a sine sampled at its own 400 MHz reads high by (2 pi f)^2 <h^2> / 12, h^2 weighted by time,
    # 0.254 % (1.02 MHz) on this grid, where the whole run's <h^2> stands in for the last window's
    steps = np.diff(TIME)
    expected = (2 * math.pi * 400e6) ** 2 * np.sum(steps ** 3) / np.sum(steps) / 12
    found = tuning.measure(point(400.0, trapezoidal=False), 0, 0.0)
    print(f"plain sine reads {found.freq_mhz:.4f} MHz, {found.freq_mhz / 400 - 1:.5f} high against {expected:.5f}")
    assert found.freq_mhz / 400 - 1 == pytest.approx(expected, rel=0.02)


# how early a point settles

def crossings_of(columns):
    """First and last rising crossing, and the mean period between them; the trapezoidal phase of point() makes
    the period about 0.4 % longer than one of 403.5 MHz."""
    starts = tuning.bench.rising_crossings(columns["time"], columns["v(outp)"] - columns["v(outn)"])[0]
    return starts[0], starts[-1], (starts[-1] - starts[0]) / (len(starts) - 1)


def test_settling_after_a_step():
    # 1.2 times the amplitude from 62 cycles before the last crossing: a window pair ending at cycle e holds
    # k = 60 - (e - b) cycles of the old amplitude in its earlier window, b the step's cycle, and agrees within 5 %
    # once 1.2 / (1.2 - 0.2 k / 30) <= 1.05, that is k <= 8, so the earliest end is 10 cycles before the last crossing
    columns = point(403.5, envelope=lambda cycles: np.where(cycles < -62 + 0.1, 1.0, 1.2))
    _, last, period = crossings_of(columns)
    found = tuning.settling_time(columns)
    print(f"settled from {found * 1e9:.3f} ns, last crossing at {last * 1e9:.3f} ns")
    assert found == pytest.approx(last - 10 * period, abs=0.01 * period)


def test_settled_from_the_first_pair():
    # a steady amplitude agrees from the first pair of windows, which ends 60 cycles after the first crossing
    columns = point(403.5)
    first, _, period = crossings_of(columns)
    assert tuning.settling_time(point(403.5)) == pytest.approx(first + 60 * period, abs=0.01 * period)


def test_never_settled():
    # the last two windows differ by 20 %, so no run length up to this one settles
    assert tuning.settling_time(point(403.5, envelope=stepped(1.2))) is None


# normal operation

def test_ladder(base, tmp_path):
    # code c spans 416.5 - 5.5 c to 425.5 - 5.5 c MHz; code 3 (400 to 409) has min(402 - 400, 409 - 405) = 2 MHz,
    # code 4 (394.5 to 403.5) -1.5 MHz and code 2 (405.5 to 414.5) -3.5 MHz, so coverage is 2 MHz;
    # neighbours share 9 - 5.5 = 3.5 MHz, less 3 is 0.5 MHz; the least swing is 0.7 - 0.06 = 0.64 V
    # at code 0, +0.6 V, and the greatest excess -0.1 V on bottom at -0.6 V
    code, found, _ = post(changed(tmp_path, base, {}))
    assert code == 0
    assert found["coverage_margin_mhz"] == pytest.approx(2.0, abs=FREQUENCY_READ)
    assert found["overlap_margin_mhz"] == pytest.approx(0.5, abs=FREQUENCY_READ)
    assert_swing(found["swing_min_vpk"], 0.64)
    assert found["sense_ok"] == 1
    assert found["rail_excess_v"] == pytest.approx(-0.1, abs=1e-6)
    assert_codes(found, ladder_ranges())

    # check the table
    rows = (tmp_path / "tuning.csv").read_text().splitlines()
    assert len(rows) == 1 + len(KEYS)
    assert rows[1].startswith("0,-0.600,") and rows[-1].startswith("7,0.600,")
    assert all(row.split(",")[5:7] == ["1", "1"] for row in rows[1:])


def test_folder_argument_or_signoff_dir(base, tmp_path):
    # the folder as an argument reads as through SIGNOFF_DIR, and neither is an error
    folder = changed(tmp_path, base, {})
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST), str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    print(f"post tuning on {folder}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    assert done.returncode == 0
    assert sim.figures(done.stdout) == post(folder)[1]
    assert all(line.startswith("*") or " = " in line for line in done.stdout.splitlines())

    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert "SIGNOFF_DIR is not set" in done.stderr


# limits on one point, code 3 at +0.6 V (400 MHz, the low end of the only code that covers the band)

def check_code_three(found, inside):
    # with code 3 in, as in test_ladder; without it code 4's -1.5 MHz is the best, and overlap and sense fail
    if inside:
        assert found["coverage_margin_mhz"] == pytest.approx(2.0, abs=FREQUENCY_READ)
        assert found["overlap_margin_mhz"] == pytest.approx(0.5, abs=FREQUENCY_READ)
        assert found["sense_ok"] == 1
        assert_codes(found, ladder_ranges())
    else:
        assert found["coverage_margin_mhz"] == pytest.approx(-1.5, abs=FREQUENCY_READ)
        assert found["overlap_margin_mhz"] == -100
        assert found["sense_ok"] == 0
        assert_codes(found, ladder_ranges(3))


@pytest.mark.parametrize("amplitude, inside", [(0.29, False), (0.31, True)])
def test_oscillation_threshold(amplitude, inside, base, tmp_path):
    # settled at 10 mV either side of 0.3 V; the point is also the least swing
    code, found, _ = post(changed(tmp_path, base, {(3, 0.6): baseline(3, 0.6, amplitude=amplitude)}))
    assert code == 0
    assert_swing(found["swing_min_vpk"], amplitude)
    check_code_three(found, inside)


@pytest.mark.parametrize("ratio, inside", [(1.045, True), (1.055, False), (0.955, True), (0.945, False)])
def test_amplitude_agreement(ratio, inside, base, tmp_path):
    # 0.7 V in the window before and 0.7 ratio in the last: 4.5 % apart is settled, 5.5 % is not;
    # the sampling error differs between the windows by far less than the 0.5 % to the limit
    code, found, _ = post(changed(tmp_path, base, {(3, 0.6): baseline(3, 0.6, envelope=stepped(ratio))}))
    assert code == 0
    check_code_three(found, inside)


@pytest.mark.parametrize("change, inside", [(0.0004, True), (0.0006, False), (-0.0004, True), (-0.0006, False)])
def test_frequency_agreement(change, inside, base, tmp_path):
    # 400 MHz at the last window's middle, moving change / 30 a cycle, so the windows differ by 0.04 or 0.06 %;
    # the read is within 0.0006 / 60 of 400 MHz, 0.004 MHz, on top of the usual error, and so are coverage and
    # overlap, both set by this end of code 3
    columns = baseline(3, 0.6, frequency=drifting(400.0, change))
    found_point = tuning.measure(columns, 3, 0.6)
    print(f"drift {change:+.2%}: {found_point.freq_mhz:.4f} MHz, settled {found_point.settled}")
    assert found_point.freq_mhz == pytest.approx(400.0, abs=0.005)
    code, found, _ = post(changed(tmp_path, base, {(3, 0.6): columns}))
    assert code == 0
    if inside:
        assert found["coverage_margin_mhz"] == pytest.approx(2.0, abs=0.005 + FREQUENCY_READ)
        assert found["overlap_margin_mhz"] == pytest.approx(0.5, abs=0.005 + FREQUENCY_READ)
        assert found["sense_ok"] == 1
    else:
        check_code_three(found, False)


# points that do not oscillate

@pytest.mark.parametrize("envelope", [
    pytest.param(lambda cycles: 0.005 * np.exp(-(cycles + 75) / 20), id="rings_down"),
    pytest.param(lambda cycles: 0 * cycles, id="flat"),
])
def test_dead_point(envelope, base, tmp_path):
    # code 3 dead at 0 V: 5 mV falling e-fold in 20 cycles leaves a last window of about 0.3 mV
    # (unsettled, e^-1.5 of the one before), and a flat difference has no crossings at all;
    # code 3 leaves coverage to code 4 (-1.5 MHz), the overlap needs every code and so does the sense
    code, found, _ = post(changed(tmp_path, base, {(3, 0.0): baseline(3, 0.0, amplitude=1.0, envelope=envelope)}))
    assert code == 0
    assert found["swing_min_vpk"] < 1e-3
    check_code_three(found, False)


def test_unsettled_point(base, tmp_path):
    # code 3 at -0.6 V growing e-fold in 50 cycles to 0.6 V at the last crossing: the windows differ by e^0.6 = 1.82,
    # and the last one averages 0.6 (50 / 30) (1 - e^-0.6) = 0.4512 V, the least swing
    growing = lambda cycles: np.exp(cycles / 50)
    code, found, _ = post(changed(tmp_path, base, {(3, -0.6): baseline(3, -0.6, amplitude=0.6, envelope=growing)}))
    assert code == 0
    assert_swing(found["swing_min_vpk"], 0.6 * 50 / 30 * (1 - math.exp(-0.6)))
    check_code_three(found, False)


def test_no_code_oscillates(base, tmp_path):
    # every code settles at 0.25 V at +0.6 V, so no code covers, overlaps or counts for the sense
    points = {(code, 0.6): baseline(code, 0.6, amplitude=0.25) for code in CODES}
    code, found, _ = post(changed(tmp_path, base, points))
    assert code == 0
    assert found["coverage_margin_mhz"] == -100
    assert found["overlap_margin_mhz"] == -100
    assert found["sense_ok"] == 0
    assert_swing(found["swing_min_vpk"], 0.25)
    assert_codes(found, {})


# tuning sense

@pytest.mark.parametrize("code_changed, frequencies", [
    pytest.param(3, (407.0, 409.0, 400.0), id="rises_then_falls"),
    pytest.param(5, (398.0, 398.0, 389.0), id="flat_then_falls"),
])
def test_sense_not_falling(code_changed, frequencies, base, tmp_path):
    # code 3 rising to 409 MHz at 0 V, or code 5 staying at 398 MHz from -0.6 to 0 V, each keeping the ladder's
    # range, so coverage stays 2 MHz and the overlap 0.5 MHz while the sense fails; the flat pair is one waveform
    # written twice and reads exactly equal
    amplitude = 0.7 + 0.02 * code_changed
    points = {(code_changed, tune): baseline(code_changed, tune, frequency=frequency, amplitude=amplitude)
              for tune, frequency in zip(TUNES, frequencies)}
    code, found, _ = post(changed(tmp_path, base, points))
    assert code == 0
    assert found["sense_ok"] == 0
    assert found["coverage_margin_mhz"] == pytest.approx(2.0, abs=FREQUENCY_READ)
    assert found["overlap_margin_mhz"] == pytest.approx(0.5, abs=FREQUENCY_READ)
    ranges = ladder_ranges()
    ranges[code_changed] = (min(frequencies), max(frequencies))
    assert_codes(found, ranges)


# least and greatest in either order

@pytest.mark.parametrize("best, other", [(0, 7), (7, 0)])
def test_best_coverage_first_or_last(best, other, tmp_path):
    # 399 to 406.5 MHz has min(3, 1.5) = 1.5 MHz and 401.2 to 410 MHz min(0.8, 5) = 0.8 MHz, on code 0 and 7
    # in turn; codes 3 (403 to 411) and 4 (394 to 404) miss by 1 MHz and the rest by more, so coverage is 1.5 MHz
    ranges = {best: (399.0, 406.5), other: (401.2, 410.0), 1: (412.0, 421.0), 2: (407.0, 416.0),
              3: (403.0, 411.0), 4: (394.0, 404.0), 5: (388.0, 397.0), 6: (383.0, 392.0)}
    write_grid(tmp_path, grid({code: band(*span) for code, span in ranges.items()}))
    code, found, _ = post(tmp_path)
    assert code == 0
    assert found["coverage_margin_mhz"] == pytest.approx(1.5, abs=FREQUENCY_READ)
    assert found["sense_ok"] == 1
    assert_codes(found, ranges)


# bank codes from low to high frequency, out of code order as a bank with uneven units might be
FREQUENCY_ORDER = (7, 5, 6, 3, 4, 1, 2, 0)
SPANS = (9.0, 10.0, 8.5, 11.0, 9.5, 10.5, 9.0, 12.0)


@pytest.mark.parametrize("shared_ends", [(3.6, 4.1), (4.1, 3.6)])
def test_least_overlap_first_or_last(shared_ends, tmp_path):
    # ranges from 378 MHz up, each starting the shared amount below the end of the one under it; the pairs share
    # 3.6 or 4.1 MHz at the low end, 4.5, 6, 5.5, 4.8, 5.2 MHz between, and 4.1 or 3.6 MHz at the high end,
    # so the least pair is at one end in turn and the overlap is 3.6 - 3 = 0.6 MHz
    shared = (shared_ends[0], 4.5, 6.0, 5.5, 4.8, 5.2, shared_ends[1])
    ranges, low = {}, 378.0
    for index, (code, span) in enumerate(zip(FREQUENCY_ORDER, SPANS)):
        ranges[code] = (low, low + span)
        if index < len(shared):
            low = low + span - shared[index]
    write_grid(tmp_path, grid({code: band(*span) for code, span in ranges.items()}))
    code, found, _ = post(tmp_path)
    assert code == 0
    assert found["overlap_margin_mhz"] == pytest.approx(0.6, abs=FREQUENCY_READ)
    assert found["sense_ok"] == 1
    assert_codes(found, ranges)


@pytest.mark.parametrize("first, last", [(0.42, 0.47), (0.47, 0.42)])
def test_least_swing_first_or_last(first, last, base, tmp_path):
    # code 0 at -0.6 V and code 7 at +0.6 V under every other point's 0.64 V, each the least in turn: 0.42 V
    points = {(0, -0.6): baseline(0, -0.6, amplitude=first), (7, 0.6): baseline(7, 0.6, amplitude=last)}
    code, found, _ = post(changed(tmp_path, base, points))
    assert code == 0
    assert_swing(found["swing_min_vpk"], 0.42)
    assert found["sense_ok"] == 1


@pytest.mark.parametrize("where, side", [("first", "top"), ("first", "bottom"), ("last", "top"), ("last", "bottom")])
def test_greatest_excess(where, side, base, tmp_path):
    # 0.12 V on one side of code 0 at -0.6 V or code 7 at +0.6 V, 0.05 V on its other side,
    # and 0.08 V on the opposite side of the other end's point, over every other point's -0.1 V: 0.12 V
    winner, other = ((0, -0.6), (7, 0.6)) if where == "first" else ((7, 0.6), (0, -0.6))
    rails = ((0.12, 0.05), (-0.2, 0.08)) if side == "top" else ((0.05, 0.12), (0.08, -0.2))
    points = {winner: baseline(*winner, rails=rails[0]), other: baseline(*other, rails=rails[1])}
    code, found, _ = post(changed(tmp_path, base, points))
    assert code == 0
    assert found["rail_excess_v"] == pytest.approx(0.12, abs=1e-6)


# the band's edges

def test_code_spans_the_band_exactly(base, tmp_path):
    # code 3 from 402 to 405 MHz has min(0, 0) = 0; codes 2 (402.1 to 411) and 4 (395 to 404.9) miss by 0.1 MHz,
    # so coverage is 0 within FREQUENCY_READ, and code 3 spans 3 MHz
    ranges = {2: (402.1, 411.0), 3: (402.0, 405.0), 4: (395.0, 404.9)}
    points = {(code, tune): baseline(code, tune, frequency=frequency)
              for code, span in ranges.items() for tune, frequency in zip(TUNES, band(*span))}
    code, found, _ = post(changed(tmp_path, base, points))
    assert code == 0
    assert found["coverage_margin_mhz"] == pytest.approx(0.0, abs=FREQUENCY_READ)
    assert_codes(found, ladder_ranges() | ranges)


# unusable grids

def test_no_grid_fails(tmp_path):
    code, found, stderr = post(tmp_path)
    assert code == 1 and found == {}
    assert f"cannot read {tmp_path / 'grid.txt'}" in stderr


@pytest.mark.parametrize("case, message", [
    ("garbled_grid.txt", "line 15: '4 +0.0O0 code4_+0.00' is not a code, a tuning voltage and a folder"),
    ("missing_code.txt", "no point for code 5"),
    ("uneven_tunes.txt", "the codes do not share one set of two or more tuning voltages"),
    ("twice.txt", "a point is listed twice"),
])
def test_unusable_grid_fails(case, message, base, tmp_path):
    changed(tmp_path, base, {})
    shutil.copy(CASES / case, tmp_path / "grid.txt")
    code, found, stderr = post(tmp_path)
    assert code == 1 and found == {}
    assert stderr.startswith("tuning post: ") and message in stderr


def test_missing_wave_fails(base, tmp_path):
    changed(tmp_path, base, {})
    path = tmp_path / folder_name(4, 0.0) / WAVE
    path.unlink()
    code, found, stderr = post(tmp_path)
    assert code == 1 and found == {}
    assert f"cannot read {path}" in stderr


@pytest.mark.parametrize("case, message", [
    ("garbled_row.txt", "line 4: '1.2000000e-10  6.94S5624e-01"),
    ("missing_column.txt", "no column bottom"),
    ("few_rows.txt", "6 time points, fewer than 1000"),
])
def test_unusable_wave_fails(case, message, base, tmp_path):
    changed(tmp_path, base, {})
    shutil.copy(CASES / case, tmp_path / folder_name(4, 0.0) / WAVE)
    code, found, stderr = post(tmp_path)
    assert code == 1 and found == {}
    assert message in stderr
