"""VCO osc bench: post script on synthetic waveforms"""

import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from post_runner import run_post
from saket import netlist, sim

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
import osc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post" / "osc.py"
CASES = ROOT / "tests" / "cases" / "osc"
COLUMNS = ("time", "v(outp)", "v(outn)", "i(vsupply)", "v(vdd)", "top", "bottom")

REFERENCE = 403.5e6
RUN = 600 / REFERENCE
STEP = 1 / REFERENCE / 40
CYCLE = 2.5e-9

def limit(row):
    """A row's max, from the locked limits or the project's own rows in the configuration."""
    rows = []
    for name in ("vco.limits.toml", "vco.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return next(spec["max"] for spec in rows if spec["name"] == row)


def bench_cycles():
    """The osc run's length in cycles of 403.5 MHz, from its schematic."""
    text = (ROOT / "benches" / "osc.sch").read_text()
    cycles = [int(line.split("=")[1]) for line in text.splitlines() if line.startswith("let cycles =")]
    assert len(cycles) == 1
    return cycles[0]


def test_dead_run_of_the_bench_length_fails(tmp_path):
    # 1 mV of ringing over the bench's own length reads far above the start-up limit, however short the run
    length = bench_cycles() / REFERENCE
    ringing = lambda time: 1e-3 * np.exp(-np.clip(time - 20e-9, 0, None) / 50e-9) * (time > 20e-9)
    code, found, _ = post(tmp_path, oscillation(ringing, length=length))
    print(f"{bench_cycles()} cycles, {length * 1e9:.1f} ns: settle_ns = {found.get('settle_ns')}")
    assert code == 0
    assert found["settle_ns"] > limit("startup") > length * 1e9


@pytest.mark.parametrize("settle, late", [(215.0, False), (275.0, True)])
def test_late_settling_in_a_run_of_the_bench_length(settle, late, tmp_path):
    # 50 mV of ringing that grows to 0.8 V with tau 10 ns reaches 0.72 V 10 ln(0.75 / 0.08) = 22.38 ns after it
    # starts; the last 100 cycles of 400 MHz begin 250 ns before the end of the 495.7 ns run, near 245.7 ns, so
    # 215 ns is read as it is and 275 ns, inside the final window, as far above the limit
    length = bench_cycles() / REFERENCE
    start = (settle - 10 * math.log(0.75 / 0.08)) * 1e-9
    envelope = lambda time: 0.05 + 0.75 * np.clip(1 - np.exp(-(time - start) / 10e-9), 0, None)
    code, found, _ = post(tmp_path, oscillation(envelope, length=length))
    print(f"settle at {settle} ns: settle_ns = {found.get('settle_ns')}")
    assert code == 0
    if late:
        assert found["settle_ns"] == osc.NOT_SETTLED_NS
    else:
        assert found["settle_ns"] == pytest.approx(settle, abs=2.5)


def test_rails_cover_every_transistor_terminal():
    # every net on a MOS terminal in the VCO's schematic, seen through the bench's instance line, is in the
    # top and bottom expressions; vdd is the reference and ground needs no probe
    schematic = ROOT / "build" / "netlists" / "vco.spice"
    text = (ROOT / "benches" / "osc.sch").read_text()
    instance = next(line.split()[1:-1] for line in (ROOT / "build" / "benches" / "osc.spice").read_text().splitlines()
                    if line.startswith("xvco "))
    ports = dict(zip(netlist.read_netlist(schematic).ports["vco"], instance))
    wanted = {ports.get(net, f"xvco.{net}") for net in netlist.terminal_nets(schematic, "vco")} - {"0", "vdd"}
    probed = set()
    for line in text.splitlines():
        if line.startswith(("let top", "let bottom")):
            probed.update(part.split(")")[0] for part in line.split("v(")[1:])
    print(f"{len(wanted)} nets on transistor terminals, {len(probed)} probed")
    assert "xvco.x3.gate_pp" in wanted and len(wanted) > 20
    assert wanted - probed == set()


def time_grid(length=RUN, step=STEP):
    """Steps of a half to a whole step, as uneven as ngspice's, ending exactly at length."""
    steps = step * (0.5 + 0.5 * np.random.default_rng(7).random(int(2 * length / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < length - step / 4], length)


def plateau(time, centre):
    """1 for a nanosecond about centre, falling to 0 over half a nanosecond each side."""
    return np.clip((1e-9 - np.abs(time - centre)) / 0.5e-9, 0, 1)


def growing(amplitude, start, tau):
    return lambda time: amplitude * np.clip(1 - np.exp(-(time - start) / tau), 0, None)


def oscillation(envelope, frequency=400e6, second=0.0, phase=0.0, common=0.0, supply=120e-6,
                ripple_frequency=None, rails=(-0.2, -0.2), length=RUN, step=STEP):
    """Columns of a run: a sine under an envelope about half the supply, a supply current with ripple,
    and terminal extremes whose excess over the rails is rails (top, bottom)."""
    time = time_grid(length, step)
    vdd = 1.2 * np.minimum(time / 20e-9, 1)
    angle = 2 * np.pi * frequency * time
    difference = envelope(time) * (np.sin(angle) + second * np.sin(2 * angle + phase))
    middle = vdd / 2 + common * np.sin(2 * angle)
    ripple = np.sin(2 * np.pi * (ripple_frequency or frequency) * time)
    return {"time": time, "v(outp)": middle + difference / 2, "v(outn)": middle - difference / 2,
            "i(vsupply)": -supply * (1 + 0.5 * ripple), "v(vdd)": vdd,
            "top": vdd - 0.3 + (0.3 + rails[0]) * plateau(time, 700e-9),
            "bottom": 0.3 - (0.3 + rails[1]) * plateau(time, 900e-9)}


def write_wave(folder, columns):
    """osc.txt as wrdata writes it: a header of names, then columns of %e numbers."""
    path = Path(folder) / "osc.txt"
    table = np.column_stack([columns[name] for name in COLUMNS])
    np.savetxt(path, table, fmt="% .7e", delimiter="  ", header=" ".join(COLUMNS), comments=" ")
    return path


def post(folder, columns=None):
    """Run the post script as signoff does on the folder's osc.txt; return its exit code, figures and errors."""
    if columns is not None:
        write_wave(folder, columns)
    done = run_post("osc", None, folder)
    return done.returncode, sim.figures(done.stdout), done.stderr


def settled_sine(amplitude=0.8, **changes):
    # settles from 50 ns with a 20 ns time constant, within 0.1 % by 190 ns
    return oscillation(growing(amplitude, 50e-9, 20e-9), **changes)


# normal operation

def test_growing_sine(tmp_path):
    # 0.8 V at 400 MHz from 50 ns with tau 100 ns: the envelope reaches 90 % at 50 + 100 ln 10 = 280.26 ns,
    # and a cycle's peak is the envelope near its middle, so settle_ns is 280.26 ns give or take one cycle (2.5 ns);
    # the envelope is 0.8 V to 1e-5 over the last 100 cycles, the current 120 uA with a ripple that whole cycles cancel
    code, found, _ = post(tmp_path, oscillation(growing(0.8, 50e-9, 100e-9)))
    assert code == 0
    assert found["settle_ns"] == pytest.approx(50 + 100 * math.log(10), abs=2.5)
    assert found["amp_vpk"] == pytest.approx(0.8, rel=3e-3)
    assert found["freq_mhz"] == pytest.approx(400.0, abs=0.01)
    assert found["supply_ua"] == pytest.approx(120.0, abs=0.01)
    assert found["h2_dbc"] < -80 and found["h2_single_dbc"] < -80
    assert found["rail_excess_v"] == -0.2


def test_dip_after_settling(tmp_path):
    # settled 0.8 V, then 0.56 V from 600 to 621 ns; the cycle from 620 to 622.5 ns peaks at (0.56 + 0.8) / 2 = 0.68 V,
    # outside 0.72 to 0.88 V, so the settled stretch starts with the crossing at 622.5 ns
    envelope = growing(0.8, 50e-9, 20e-9)
    columns = oscillation(lambda time: envelope(time) * np.where((time >= 600e-9) & (time < 621e-9), 0.7, 1.0))
    code, found, _ = post(tmp_path, columns)
    assert code == 0
    assert found["settle_ns"] == pytest.approx(622.5, abs=0.01)


@pytest.mark.parametrize("second, common, h2, single", [
    (0.02, 0.0, 20 * math.log10(0.02), -40.0),
    (0.0, 0.008, None, -40.0),
])
def test_differential_and_single_harmonics(second, common, h2, single, tmp_path):
    # a differential second harmonic of 0.02 of the fundamental is -33.98 dBc, and half of it, 0.008 V, is in outp alone;
    # a common-mode one of 0.008 V cancels in the difference and is 0.008 / 0.8, -40 dBc, in outp alone.
    # Linear resampling at up to 62 ps steps reads the second harmonic about 0.4 % (0.035 dB) low against
    # the fundamental, so the harmonic figures are held to 0.05 dB.
    code, found, _ = post(tmp_path, settled_sine(second=second, phase=1.0, common=common))
    assert code == 0
    if h2 is None:
        assert found["h2_dbc"] < -80
    else:
        assert found["h2_dbc"] == pytest.approx(h2, abs=0.05)
    assert found["h2_single_dbc"] == pytest.approx(single, abs=0.05)


def test_against_fft(tmp_path):
    # frequency from the peak of a zero-padded FFT over 500 settled cycles, and H2 from the bins
    # of exactly the last 100 cycles of 400 MHz, both read back from the file
    columns = settled_sine(second=0.03, phase=-2.0)
    code, found, _ = post(tmp_path, columns)
    assert code == 0
    table = np.loadtxt(tmp_path / "osc.txt", skiprows=1)
    time, difference = table[:, 0], table[:, 1] - table[:, 2]

    # compare the frequency
    points = np.linspace(235e-9, 1485e-9, 32000, endpoint=False)
    spectrum = np.abs(np.fft.rfft(np.interp(points, time, difference), n=64 * len(points)))
    peak = np.argmax(spectrum)
    left, middle, right = np.log(spectrum[peak - 1:peak + 2])
    bin_width = 1 / (64 * (points[1] - points[0]) * len(points))
    frequency = (peak + (left - right) / (2 * (left - 2 * middle + right))) * bin_width
    print(f"FFT {frequency / 1e6:.4f} MHz against {found['freq_mhz']} MHz")
    assert found["freq_mhz"] == pytest.approx(frequency / 1e6, abs=0.02)

    # compare the second harmonic
    points = np.linspace(1485e-9 - 100 * CYCLE, 1485e-9, 6400, endpoint=False)
    bins = np.abs(np.fft.rfft(np.interp(points, time, difference)))
    fft_h2 = 20 * np.log10(bins[200] / bins[100])
    print(f"FFT {fft_h2:.3f} dBc against {found['h2_dbc']} dBc")
    assert fft_h2 == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert found["h2_dbc"] == pytest.approx(fft_h2, abs=0.02)


# limits

@pytest.mark.parametrize("settle, inside", [(985.0, True), (1015.0, False)])
def test_settle_limit(settle, inside, tmp_path):
    # tau 50 ns puts the envelope at 90 % 50 ln 10 = 115.13 ns after its start, so starting
    # at settle - 115.13 ns gives settle_ns within one cycle of settle, 15 ns from the 1000 ns limit
    code, found, _ = post(tmp_path, oscillation(growing(0.8, (settle - 50 * math.log(10)) * 1e-9, 50e-9)))
    print(f"settle_ns = {found.get('settle_ns')} against {limit('startup')}")
    assert code == 0
    assert found["settle_ns"] == pytest.approx(settle, abs=2.5)
    assert (found["settle_ns"] <= limit("startup")) == inside


@pytest.mark.parametrize("supply, inside", [(149.5, True), (150.5, False)])
def test_supply_limit(supply, inside, tmp_path):
    # the mean of the current, its ripple at the oscillation frequency cancelling over 100 whole cycles
    code, found, _ = post(tmp_path, settled_sine(supply=supply * 1e-6))
    assert code == 0
    assert found["supply_ua"] == pytest.approx(supply, abs=0.01)
    assert (found["supply_ua"] <= limit("core_current")) == inside


@pytest.mark.parametrize("h2, inside", [(-36.5, True), (-35.5, False)])
def test_second_harmonic_limit(h2, inside, tmp_path):
    # a differential second harmonic of 10^(h2 / 20) of the fundamental: 0.014962 at -36.5 dBc, 0.016788 at -35.5 dBc,
    # read within 0.05 dB as in the test of both harmonics
    code, found, _ = post(tmp_path, settled_sine(second=10 ** (h2 / 20), phase=0.7))
    assert code == 0
    assert found["h2_dbc"] == pytest.approx(h2, abs=0.05)
    assert (found["h2_dbc"] <= limit("second_harmonic")) == inside


@pytest.mark.parametrize("excess, inside", [(0.095, True), (0.105, False)])
def test_rail_excess_limit(excess, inside, tmp_path):
    # top goes excess above vdd for one nanosecond at 700 ns, bottom stays 0.2 V above ground
    code, found, _ = post(tmp_path, settled_sine(rails=(excess, -0.2)))
    assert code == 0
    assert found["rail_excess_v"] == pytest.approx(excess, abs=1e-6)
    assert (found["rail_excess_v"] <= limit("rail_excess")) == inside


@pytest.mark.parametrize("rails", [(0.07, 0.03), (0.03, 0.07)])
def test_greatest_excess_in_either_order(rails, tmp_path):
    # top above vdd against bottom below ground, each the larger in turn: 0.07 V
    code, found, _ = post(tmp_path, settled_sine(rails=rails))
    assert code == 0
    assert found["rail_excess_v"] == pytest.approx(0.07, abs=1e-6)


# an oscillator that does not start

def test_dead_ringing(tmp_path):
    # 1 mV ringing from the kick that decays with tau 50 ns reads 100000 ns whatever the run's length,
    # and 80 uA with a 403.5 MHz ripple averages to 80 uA over the last 100 periods of 403.5 MHz
    ringing = lambda time: 1e-3 * np.exp(-np.clip(time - 20e-9, 0, None) / 50e-9) * (time > 20e-9)
    code, found, _ = post(tmp_path, oscillation(ringing, supply=80e-6, ripple_frequency=REFERENCE))
    assert code == 0
    assert found["settle_ns"] == osc.NOT_SETTLED_NS
    assert found["freq_mhz"] == 0
    assert found["amp_vpk"] < 1e-3
    assert found["supply_ua"] == pytest.approx(80.0, abs=0.01)
    assert found["h2_dbc"] == 0 and found["h2_single_dbc"] == 0
    assert found["rail_excess_v"] == -0.2
    assert found["settle_ns"] > limit("startup") and found["h2_dbc"] > limit("second_harmonic")


@pytest.mark.parametrize("amplitude, started", [(0.29, False), (0.31, True)])
def test_started_threshold(amplitude, started, tmp_path):
    # a settled sine 10 mV either side of 0.3 V; the live one settles at 50 + 20 ln 10 = 96.05 ns, give or take one cycle
    code, found, _ = post(tmp_path, settled_sine(amplitude))
    assert code == 0
    assert found["amp_vpk"] == pytest.approx(amplitude, rel=3e-3)
    if started:
        assert found["settle_ns"] == pytest.approx(50 + 20 * math.log(10), abs=2.5)
        assert found["freq_mhz"] == pytest.approx(400.0, abs=0.01)
    else:
        assert found["settle_ns"] == osc.NOT_SETTLED_NS
        assert found["freq_mhz"] == 0 and found["h2_dbc"] == 0


def test_too_few_cycles(tmp_path):
    # 0.8 V from 125 ns before the end is 50 cycles of 400 MHz, under 100, so not started;
    # the amplitude is half the peak-to-peak over the last 100 periods of 403.5 MHz, 0.8 V
    code, found, _ = post(tmp_path, oscillation(lambda time: 0.8 * (time >= RUN - 125e-9)))
    assert code == 0
    assert found["settle_ns"] == osc.NOT_SETTLED_NS
    assert found["amp_vpk"] == pytest.approx(0.8, abs=3e-3)
    assert found["freq_mhz"] == 0


# paths and unusable waveforms

def test_file_or_folder_argument(tmp_path):
    path = write_wave(tmp_path, settled_sine())
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    for argument in (path, tmp_path):
        done = subprocess.run([sys.executable, str(POST), str(argument)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
        print(f"post osc on {argument}: exit {done.returncode}\n{done.stdout}{done.stderr}")
        assert done.returncode == 0
        assert sim.figures(done.stdout)["freq_mhz"] == pytest.approx(400.0, abs=0.01)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stderr


@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("empty.txt", "is empty"),
    ("missing_column.txt", "no column bottom"),
    ("garbled_row.txt", "line 4: '1.2000000e-10  3.6O00000e-03"),
    ("short_row.txt", "line 3: 6 fields under a header of 7"),
    ("nan_row.txt", "line 5: '1.8000000e-10  nan"),
    ("backwards.txt", "time goes backwards after 1.8e-10 s"),
    ("few_rows.txt", "6 time points, fewer than 1000"),
])
def test_unusable_waveform_fails(case, message, tmp_path):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "osc.txt")
    code, found, stderr = post(tmp_path)
    assert code == 1 and found == {}
    assert message in stderr


def test_short_run_fails(tmp_path):
    # 2000 points a picosecond apart span 2 ns, far under 100 periods of 403.5 MHz
    code, found, stderr = post(tmp_path, oscillation(growing(0.8, 0.0, 1e-9), length=2e-9, step=1e-12))
    assert code == 1 and found == {}
    assert "under 100 cycles" in stderr
