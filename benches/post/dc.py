#!/usr/bin/env python3
"""OTA output common mode, gain at swing and supply current from the DC sweep"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket import bench
from saket.bench import BenchError, emit

TABLE = "dc.txt"
COLUMNS = ("vdiff", "vod", "vocm", "supply")
LEAST_ROWS = 50
LEVELS = (-0.6, -0.3, 0.0, 0.3, 0.6)
SWINGS = (0.6, -0.6)
WINDOW_V = 0.02
LEAST_WINDOW_ROWS = 3


def crossing(table, level):
    """The row before the single crossing of vod through level, and the share of the step to it."""
    vdiff, vod = table["vdiff"], table["vod"]
    above = vod >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    if not index.size:
        raise BenchError(f"vod does not cross {level:g} V between vdiff {vdiff[0] * 1e3:.4g} and {vdiff[-1] * 1e3:.4g} mV")
    if index.size > 1:
        places = ", ".join(f"{vdiff[row] * 1e3:.4g}" for row in index)
        raise BenchError(f"vod crosses {level:g} V {index.size} times, after vdiff {places} mV")
    row = index[0]
    return row, (level - vod[row]) / (vod[row + 1] - vod[row])


def at_crossing(values, row, share):
    return values[row] + share * (values[row + 1] - values[row])


def slope(table, level):
    """d(vod)/d(vdiff) of the least-squares line through the rows whose vod lies near level."""
    near = np.abs(table["vod"] - level) <= WINDOW_V
    count = np.count_nonzero(near)
    if count < LEAST_WINDOW_ROWS:
        raise BenchError(f"{count} rows with vod within {WINDOW_V * 1e3:g} mV of {level:g} V, "
                         f"fewer than {LEAST_WINDOW_ROWS}; the vdiff step is too coarse for the gain")
    vdiff, vod = table["vdiff"][near], table["vod"][near]
    spread = vdiff - vdiff.mean()
    result = np.sum(spread * (vod - vod.mean())) / np.sum(spread ** 2)
    if result <= 0:
        raise BenchError(f"d(vod)/d(vdiff) is {result:.4g} at vod = {level:g} V, not positive, so the sense is inverted")
    return result


def report(table):
    lines = []

    # read the common mode at each output level
    for level in LEVELS:
        row, share = crossing(table, level)
        lines.append(f"vocm_v = {at_crossing(table['vocm'], row, share):.6f}")

    # take the lesser gain of the two swings
    gain = min(20 * math.log10(slope(table, level)) for level in SWINGS)
    lines.append(f"gain_at_swing_db = {gain:.4f}")

    # A supply current read with the wrong sign would pass a maximum, so it is refused.
    row, share = crossing(table, 0.0)
    current = at_crossing(table["supply"], row, share)
    if current <= 0:
        raise BenchError(f"the supply current is {current * 1e6:.4g} uA at vod = 0, not positive")
    lines.append(f"supply_ua = {current * 1e6:.4f}")
    return lines


def main(argv=None):
    """Print the figures of the table given; 1 on any bench error."""
    arguments = sys.argv[1:] if argv is None else argv
    return emit("dc", lambda: report(bench.read_sweep(bench.table_path(TABLE, arguments[0] if arguments else None),
                                                      COLUMNS, "vdiff", LEAST_ROWS)))


if __name__ == "__main__":
    sys.exit(main())
