#!/usr/bin/env python3
"""VCO start-up, swing, frequency, current and harmonics from the osc waveform"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket import bench
from saket.bench import BenchError, emit

FREQUENCY = 403.5e6
COLUMNS = ("time", "v(outp)", "v(outn)", "i(vsupply)", "v(vdd)", "top", "bottom")
LAST = 100
STARTED_VPK = 0.3
BAND = 0.1
LEAST_ROWS = 1000
POINTS_PER_CYCLE = 64

# A run that does not start, or that settles inside the final window, reads far above the start-up limit
# whatever its length, so a short run cannot pass a dead or late oscillator.
NOT_SETTLED_NS = 100000.0

# Harmonics are clipped at -200 dBc, because a perfectly balanced core has no even harmonic and log10(0) is not a number.
FLOOR_DBC = -200.0


def wave_path(argument=None):
    """The waveform: a file or folder given, or osc.txt in the sign-off run's folder."""
    if argument:
        path = Path(argument)
        return path / "osc.txt" if path.is_dir() else path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no waveform given and SIGNOFF_DIR is not set")
    return Path(folder) / "osc.txt"


def read_wave(path):
    """The run's columns; a run shorter than the measured cycles is an error too."""
    wave = bench.read_wave(path, COLUMNS, LEAST_ROWS)
    if wave["time"][-1] - wave["time"][0] < LAST / FREQUENCY:
        raise BenchError(f"{path}: the run lasts {wave['time'][-1] * 1e9:.4g} ns, under {LAST} cycles of {FREQUENCY / 1e6} MHz")
    return wave


def window_mean(time, values, start, stop):
    """Time-weighted mean between start and stop, of the waveform joined linearly between its points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, values), points) / (stop - start)


def harmonic(time, values, start, frequency, order):
    """Amplitude of the given harmonic over LAST whole cycles from start, resampled uniformly."""
    count = LAST * POINTS_PER_CYCLE
    phase = np.arange(count) / POINTS_PER_CYCLE
    samples = np.interp(start + phase / frequency, time, values)
    return 2 * abs(np.mean(samples * np.exp(-2j * np.pi * order * phase)))


def dbc(amplitude, fundamental):
    if amplitude <= 0:
        return FLOOR_DBC
    return max(20 * math.log10(amplitude / fundamental), FLOOR_DBC)


def figures(wave):
    """Every figure of the bench, and a line on how the oscillator ran."""
    time = wave["time"]
    difference = wave["v(outp)"] - wave["v(outn)"]
    length = time[-1]

    # find the cycles and their peaks
    starts, index = bench.rising_crossings(time, difference)
    peaks = bench.cycle_peaks(difference, index)
    cycles = len(peaks)

    # take the final amplitude, or the last stretch of a run with too few cycles
    if cycles >= LAST:
        amplitude = peaks[-LAST:].mean()
    else:
        tail = time >= length - LAST / FREQUENCY
        amplitude = np.ptp(difference[tail]) / 2
    started = cycles >= LAST and amplitude >= STARTED_VPK

    # take the excess over the rails for the whole run
    result = dict(rail_excess_v=max(np.max(wave["top"] - wave["v(vdd)"]), np.max(-wave["bottom"])))
    if not started:
        current = window_mean(time, -wave["i(vsupply)"], length - LAST / FREQUENCY, length)
        note = f"* not started: {cycles} whole cycles, final amplitude {amplitude:.4g} V"
        return note, dict(settle_ns=NOT_SETTLED_NS, amp_vpk=amplitude, freq_mhz=0.0, supply_ua=current * 1e6,
                          h2_dbc=0.0, h2_single_dbc=0.0) | result

    # find the first cycle from which every peak stays in the band; inside the final window is too late
    outside = np.flatnonzero(np.abs(peaks - amplitude) > BAND * amplitude)
    settled = outside[-1] + 1 if outside.size else 0
    late = settled > cycles - LAST
    settle_ns = NOT_SETTLED_NS if late else starts[settled] * 1e9

    # measure over the last whole cycles
    start, stop = starts[-LAST - 1], starts[-1]
    frequency = LAST / (stop - start)
    current = window_mean(time, -wave["i(vsupply)"], start, stop)
    fundamental = harmonic(time, difference, start, frequency, 1)
    second = harmonic(time, difference, start, frequency, 2)
    single = harmonic(time, wave["v(outp)"], start, frequency, 2)

    note = (f"* started: {cycles} whole cycles, settled from cycle {settled}"
            + (f", inside the final {LAST} cycles" if late else ""))
    return note, dict(settle_ns=settle_ns, amp_vpk=amplitude, freq_mhz=frequency / 1e6, supply_ua=current * 1e6,
                      h2_dbc=dbc(second, fundamental), h2_single_dbc=dbc(single, fundamental)) | result


def report(wave):
    note, found = figures(wave)
    places = dict(settle_ns=3, amp_vpk=5, freq_mhz=4, supply_ua=3, h2_dbc=3, h2_single_dbc=3, rail_excess_v=4)
    return [note] + [f"{name} = {found[name]:.{places[name]}f}" for name in places]


def main(argv=None):
    """Print the figures of the waveform given; 1 on any bench error."""
    arguments = sys.argv[1:] if argv is None else argv
    return emit("osc", lambda: report(read_wave(wave_path(arguments[0] if arguments else None))))


if __name__ == "__main__":
    sys.exit(main())
