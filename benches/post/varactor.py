#!/usr/bin/env python3
"""Varactor tuning sense and span from the bench's capacitances"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket.bench import post

POINTS = ("m06", "m03", "0", "p03", "p06")
CELLS = {"": "varactor_vco", "_small": "varactor_small"}


def names():
    return [f"c_{point}{suffix}" for suffix in CELLS for point in POINTS]


def figures(found):
    """Least rise between neighbouring tuning points and the whole span, in fF, for each cell."""
    result = {}
    for suffix in CELLS:
        values = [found[f"c_{point}{suffix}"] for point in POINTS]
        steps = [high - low for low, high in zip(values, values[1:])]
        result[f"least_step{suffix}_ff"] = min(steps)
        result[f"span{suffix}_ff"] = values[-1] - values[0]
    return result


def report(found):
    return [f"{name} = {value:.4f}" for name, value in figures(found).items()]


if __name__ == "__main__":
    sys.exit(post("varactor", names(), report, kind="capacitance"))
