#!/usr/bin/env python3
"""OTA input-referred noise at 100 kHz"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket import bench
from saket.bench import BenchError, emit

TABLE = "noise.txt"
COLUMNS = ("frequency", "inoise_spectrum")
LEAST_ROWS = 50
AT_HZ = 1e5


def read_table(path):
    """The run's columns, spanning 100 kHz with a positive noise at every row."""
    table = bench.read_sweep(path, COLUMNS, "frequency", LEAST_ROWS)
    frequency, noise = table["frequency"], table["inoise_spectrum"]
    if not frequency[0] <= AT_HZ <= frequency[-1]:
        raise BenchError(f"{path}: the table spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                         f"which leaves out {AT_HZ:.6g} Hz")
    flat = np.flatnonzero(noise <= 0)
    if flat.size:
        raise BenchError(f"{path}: inoise_spectrum is {noise[flat[0]]:.4g} at {frequency[flat[0]]:.6g} Hz, not positive")
    return table


def report(table):
    # interpolate in log10 noise against log10 frequency
    level = np.interp(np.log10(AT_HZ), np.log10(table["frequency"]), np.log10(table["inoise_spectrum"]))
    return [f"vin_nv = {10 ** level * 1e9:.4f}"]


def main(argv=None):
    """Print the figure of the table given; 1 on any bench error."""
    arguments = sys.argv[1:] if argv is None else argv
    return emit("noise", lambda: report(read_table(bench.table_path(TABLE, arguments[0] if arguments else None))))


if __name__ == "__main__":
    sys.exit(main())
