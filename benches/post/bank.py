#!/usr/bin/env python3
"""Capacitor bank steps, Q, parallel resistance and rail excess"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket.bench import BenchError, post

FREQUENCY = 403.5e6
CODES = range(8)
SWUNG = (0, 7)

# figure names of each cell: the VCO size takes the plain names that the rows judge
NAMES = {"vco": dict(step="step_error_pct", q="q_min", excess="rail_excess_v", rp="rp_kohm_{code}", mean="step_ff"),
         "small": dict(step="step_error_pct_small", q="q_min_small", excess="rail_excess_v_small",
                       rp="rp_small_kohm_{code}", mean="step_small_ff")}


def steps(capacitances):
    """Code steps in fF, their mean and the largest departure from the mean in percent."""
    rises = [capacitances[code + 1] - capacitances[code] for code in range(len(capacitances) - 1)]
    mean = sum(rises) / len(rises)
    if mean <= 0:
        raise BenchError(f"the mean step is {mean:.4g} fF; the capacitance does not rise with the code")
    return rises, mean, max(abs(rise - mean) / mean * 100 for rise in rises)


def parallel_kohm(capacitance, quality):
    """Differential parallel resistance in kohm from the capacitance in fF and the Q."""
    if capacitance <= 0 or quality <= 0:
        raise BenchError(f"C {capacitance:.4g} fF with Q {quality:.4g} has no positive parallel resistance")
    return quality / (2 * math.pi * FREQUENCY * capacitance * 1e-15) / 1e3


def report(values):
    lines = []
    for cell, names in NAMES.items():
        capacitances = [values[f"c_{cell}_{code}"] for code in CODES]
        qualities = [values[f"q_{cell}_{code}"] for code in CODES]
        excess = {code: values[f"excess_{cell}_{code}"] for code in SWUNG}
        rises, mean, error = steps(capacitances)
        lowest = min(CODES, key=lambda code: qualities[code])
        highest = max(SWUNG, key=lambda code: excess[code])
        lines.append(f"* {cell}: steps " + " ".join(f"{rise:.3f}" for rise in rises) + " fF")
        lines.append(f"* {cell}: least Q at code {lowest}, greatest excess at code {highest}")
        lines += [f"{names['mean']} = {mean:.4f}", f"{names['step']} = {error:.4f}",
                  f"{names['q']} = {qualities[lowest]:.4f}", f"{names['excess']} = {excess[highest]:.4f}"]
        lines += [f"{names['rp'].format(code=code)} = {parallel_kohm(capacitances[code], qualities[code]):.3f}" for code in CODES]
    return lines


if __name__ == "__main__":
    names = [f"{kind}_{cell}_{code}" for cell in NAMES for kind in ("c", "q") for code in CODES]
    names += [f"excess_{cell}_{code}" for cell in NAMES for code in SWUNG]
    sys.exit(post("bank", names, report))
