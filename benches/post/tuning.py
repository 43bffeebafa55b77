#!/usr/bin/env python3
"""VCO band coverage, code overlap, swing and tuning sense from the tuning grid's waveforms"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket import bench
from saket.bench import BenchError, emit

COLUMNS = ("time", "v(outp)", "v(outn)", "v(vdd)", "top", "bottom")
GRID = "grid.txt"
WAVE = "tuning.txt"
TABLE = "tuning.csv"
CODES = tuple(range(8))
LEAST_ROWS = 1000

BAND_MHZ = (402.0, 405.0)
WINDOW = 30
OSCILLATING_VPK = 0.3
AMPLITUDE_AGREEMENT = 0.05
FREQUENCY_AGREEMENT = 0.0005
NO_CODE = -100.0


@dataclass
class Point:
    code: int
    tune: float
    cycles: int
    freq_mhz: float
    amp_vpk: float
    settled: bool
    rail_excess_v: float

    @property
    def oscillates(self):
        return self.settled and self.amp_vpk >= OSCILLATING_VPK


def trapezoidal_frequency(time, start, stop, cycles):
    """The frequency that ran exactly cycles whole cycles between start and stop in a trapezoidal integration.

    The trapezoidal rule advances a sine of angular frequency w by 2 atan(w h / 2) in a step h, short of w h,
    so it reads low by about (w h)^2 / 12. The steps are taken from the waveform, because ngspice shortens
    some of them, and the frequency is solved for the steps' phase to make up the cycles."""
    steps = np.diff(time)
    inside = np.clip(np.minimum(time[1:], stop) - np.maximum(time[:-1], start), 0, None)
    used = inside > 0
    steps, inside = steps[used], inside[used]
    target = 2 * math.pi * cycles
    angular = target / (stop - start)
    for _ in range(50):
        advance = np.sum(inside / steps * 2 * np.arctan(angular * steps / 2))
        update = angular * target / advance
        if abs(update / angular - 1) < 1e-12:
            return update / (2 * math.pi)
        angular = update
    raise BenchError(f"the frequency between {start:.6g} and {stop:.6g} s does not converge")


def window_pair(time, starts, peaks, end):
    """Frequency and mean peak of the window of cycles that ends at cycle end, and whether they agree with the
    window before it."""
    windows = []
    for stop_cycle in (end - WINDOW, end):
        start, stop = starts[stop_cycle - WINDOW], starts[stop_cycle]
        windows.append((trapezoidal_frequency(time, start, stop, WINDOW), peaks[stop_cycle - WINDOW:stop_cycle].mean()))
    (frequency_before, amplitude_before), (frequency, amplitude) = windows
    settled = (abs(amplitude / amplitude_before - 1) <= AMPLITUDE_AGREEMENT
               and abs(frequency / frequency_before - 1) <= FREQUENCY_AGREEMENT)
    return frequency, amplitude, settled


def measure(wave, code, tune):
    """One grid point: the last window of cycles against the one before it, and the excess over the rails."""
    time = wave["time"]
    difference = wave["v(outp)"] - wave["v(outn)"]
    excess = max(np.max(wave["top"] - wave["v(vdd)"]), np.max(-wave["bottom"]))
    starts, index = bench.rising_crossings(time, difference)
    peaks = bench.cycle_peaks(difference, index)
    cycles = len(peaks)

    # too few cycles to compare two windows
    if cycles < 2 * WINDOW:
        tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
        return Point(code, tune, cycles, 0.0, np.ptp(difference[tail]) / 2, False, excess)

    # compare the last window with the one before
    frequency, amplitude, settled = window_pair(time, starts, peaks, cycles)
    return Point(code, tune, cycles, frequency / 1e6, amplitude, settled, excess)


def settling_time(wave):
    """The earliest time at which a run could end and be settled, with every longer run settled too; None when
    the whole run is not settled."""
    time = wave["time"]
    difference = wave["v(outp)"] - wave["v(outn)"]
    starts, index = bench.rising_crossings(time, difference)
    peaks = bench.cycle_peaks(difference, index)

    # walk back from the end while the windows agree
    earliest = None
    for end in range(len(peaks), 2 * WINDOW - 1, -1):
        if not window_pair(time, starts, peaks, end)[2]:
            break
        earliest = end
    return None if earliest is None else float(starts[earliest])


def read_grid(folder):
    """The grid's points as (code, tuning voltage, wave path); every code must have the same tuning voltages."""
    path = Path(folder) / GRID
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    points = []
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            code, tune, run = int(words[0]), float(words[1]), words[2]
        except (ValueError, IndexError):
            raise BenchError(f"{path}, line {number}: '{line.strip()}' is not a code, a tuning voltage and a folder") from None
        if len(words) != 3 or code not in CODES or not math.isfinite(tune):
            raise BenchError(f"{path}, line {number}: '{line.strip()}' is not a code, a tuning voltage and a folder")
        points.append((code, tune, Path(folder) / run / WAVE))

    # check the grid is whole
    keys = [(code, tune) for code, tune, _ in points]
    if len(set(keys)) != len(keys):
        raise BenchError(f"{path}: a point is listed twice")
    voltages = {code: sorted(tune for other, tune in keys if other == code) for code in CODES}
    if any(not voltages[code] for code in CODES):
        raise BenchError(f"{path}: no point for code {', '.join(str(code) for code in CODES if not voltages[code])}")
    if len({tuple(voltages[code]) for code in CODES}) != 1 or len(voltages[0]) < 2:
        raise BenchError(f"{path}: the codes do not share one set of two or more tuning voltages")
    return points


def code_ranges(points):
    """Least and greatest frequency of each code, for the codes that oscillate at every tuning voltage."""
    ranges = {}
    for code in CODES:
        mine = [point for point in points if point.code == code]
        if all(point.oscillates for point in mine):
            frequencies = [point.freq_mhz for point in mine]
            ranges[code] = (min(frequencies), max(frequencies))
    return ranges


def figures(points):
    """The grid's figures by name."""
    ranges = code_ranges(points)

    # the code that covers the band with the most room
    margins = [min(BAND_MHZ[0] - low, high - BAND_MHZ[1]) for low, high in ranges.values()]
    coverage = max(margins) if margins else NO_CODE

    # neighbours in frequency, every code needed
    if len(ranges) == len(CODES):
        ordered = sorted(ranges.values(), key=lambda span: (span[0] + span[1]) / 2)
        shared = [min(first[1], second[1]) - max(first[0], second[0]) for first, second in zip(ordered, ordered[1:])]
        overlap = min(shared) - (BAND_MHZ[1] - BAND_MHZ[0])
    else:
        overlap = NO_CODE

    # frequency falls as tune_p - tune_n rises, at every code
    falling = len(ranges) == len(CODES)
    for code in CODES:
        curve = sorted((point.tune, point.freq_mhz) for point in points if point.code == code)
        falling = falling and all(later[1] < earlier[1] for earlier, later in zip(curve, curve[1:]))

    found = dict(coverage_margin_mhz=coverage, overlap_margin_mhz=overlap,
                 swing_min_vpk=min(point.amp_vpk for point in points), sense_ok=1 if falling else 0,
                 rail_excess_v=max(point.rail_excess_v for point in points))
    for code in CODES:
        low, high = ranges.get(code, (0.0, 0.0))
        found.update({f"code{code}_fmin_mhz": low, f"code{code}_fmax_mhz": high, f"code{code}_span_mhz": high - low})
    return found


def write_table(folder, points):
    lines = ["code,tune_v,cycles,freq_mhz,amp_vpk,settled,oscillates,rail_excess_v"]
    for point in points:
        lines.append(f"{point.code},{point.tune:.3f},{point.cycles},{point.freq_mhz:.4f},{point.amp_vpk:.5f},"
                     f"{int(point.settled)},{int(point.oscillates)},{point.rail_excess_v:.5f}")
    try:
        (Path(folder) / TABLE).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise BenchError(f"cannot write {Path(folder) / TABLE}: {error.strerror}") from None


def report(folder):
    points = [measure(bench.read_wave(path, COLUMNS, LEAST_ROWS), code, tune) for code, tune, path in read_grid(folder)]
    points.sort(key=lambda point: (point.code, point.tune))
    write_table(folder, points)
    lines = []
    for point in points:
        state = "oscillates" if point.oscillates else "settled below 0.3 V" if point.settled else "not settled"
        lines.append(f"* code {point.code} at {point.tune:+.2f} V: {point.freq_mhz:.3f} MHz, "
                     f"{point.amp_vpk:.4f} V, {point.cycles} cycles, {state}")
    found = figures(points)
    for name, value in found.items():
        lines.append(f"{name} = {value:d}" if name == "sense_ok" else f"{name} = {value:.4f}")
    return lines


def grid_folder(argument=None):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no grid folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def main(argv=None):
    """Print the figures of the grid in the folder given, or in the sign-off run's folder; 1 on any bench error."""
    arguments = sys.argv[1:] if argv is None else argv
    return emit("tuning", lambda: report(grid_folder(arguments[0] if arguments else None)))


if __name__ == "__main__":
    sys.exit(main())
