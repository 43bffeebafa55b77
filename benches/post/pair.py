#!/usr/bin/env python3
"""Pair offsets from the bench's crossings"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket.bench import BenchError, post

# figure printed for each cell, and the share of the 16 uA tail that each device must carry at the crossing
FIGURES = {"ota": "offset_mv", "small": "offset_small_mv"}
SHARE_UA = 8.0
TOLERANCE = 0.01


def offsets(found):
    """Each cell's offset in mV, once the current at its crossing shows the tail split evenly."""
    result = {}
    for cell in FIGURES:
        current = found[f"{cell}_current_ua"]
        if abs(current / SHARE_UA - 1) > TOLERANCE:
            raise BenchError(f"{cell}: {current} uA a device where the currents cross, not {SHARE_UA} uA "
                             f"within {TOLERANCE:.0%}; the tail or a drain is not as the bench sets it")
        result[cell] = found[f"{cell}_offset_mv"]
    return result


def report(found):
    return [f"{FIGURES[cell]} = {value:.5f}" for cell, value in offsets(found).items()]


if __name__ == "__main__":
    names = [f"{cell}_{figure}" for cell in FIGURES for figure in ("offset_mv", "current_ua")]
    sys.exit(post("pair", names, report))
