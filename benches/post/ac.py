#!/usr/bin/env python3
"""OTA open-loop gain, unity-gain frequency and phase margin"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket import bench
from saket.bench import BenchError, emit

TABLE = "ac.txt"
COLUMNS = ("frequency", "gain_db", "phase_deg")
LEAST_ROWS = 50
DC_HZ = 10.0
START_PHASE_DEG = 10.0


def read_table(path):
    """The run's columns, starting near DC with the gain above 0 dB and the phase near 0 degrees."""
    return checked(bench.read_sweep(path, COLUMNS, "frequency", LEAST_ROWS), path)


def checked(table, path):
    """The table, once its first row is shown to be near DC, above 0 dB and near 0 degrees."""
    frequency, gain, phase = (table[name][0] for name in COLUMNS)
    if frequency > DC_HZ:
        raise BenchError(f"{path}: the table starts at {frequency:.6g} Hz, above {DC_HZ:g} Hz, "
                         "so its first row is not the DC gain")
    if gain < 0:
        raise BenchError(f"{path}: the gain is already {gain:.4g} dB at {frequency:.6g} Hz, below 0 dB")

    # An inverted input or output reads near +-180 degrees at DC and would give a margin near 0 or 360 degrees.
    if abs(phase) > START_PHASE_DEG:
        raise BenchError(f"{path}: the phase is {phase:.4g} degrees at {frequency:.6g} Hz, more than "
                         f"{START_PHASE_DEG:g} degrees from 0, so the sense is inverted")
    return table


def figures(table):
    frequency, gain, phase = (table[name] for name in COLUMNS)

    # find the first fall through 0 dB
    falls = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if not falls.size:
        raise BenchError(f"the gain never falls through 0 dB up to {frequency[-1]:.6g} Hz")
    index = falls[0]

    # interpolate in gain against log10 frequency
    share = gain[index] / (gain[index] - gain[index + 1])
    low, high = np.log10(frequency[index:index + 2])
    unity = 10 ** (low + share * (high - low))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return dict(gain_db=gain[0], ugb_mhz=unity / 1e6, pm_deg=180 + crossing_phase)


def report(table):
    found = figures(table)
    places = dict(gain_db=4, ugb_mhz=5, pm_deg=4)
    return [f"{name} = {found[name]:.{places[name]}f}" for name in places]


def main(argv=None):
    """Print the figures of the table given; 1 on any bench error."""
    arguments = sys.argv[1:] if argv is None else argv
    return emit("ac", lambda: report(read_table(bench.table_path(TABLE, arguments[0] if arguments else None))))


if __name__ == "__main__":
    sys.exit(main())
