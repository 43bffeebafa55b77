#!/usr/bin/env python3
"""Mirror ratio error from the bench's currents"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket.bench import BenchError, post

MIRRORS = {"n_small": 4, "n_large": 4, "p_small": 4, "p_large": 4}


def ratio_errors(found):
    """Signed error of Iout / (ratio * Iin) in percent, for each mirror, from currents in uA."""
    errors = {}
    for mirror, ratio in MIRRORS.items():
        reference, output = found[f"{mirror}_iin_ua"], found[f"{mirror}_iout_ua"]
        if reference == 0:
            raise BenchError(f"{mirror}: the reference current is zero")
        errors[mirror] = (output / (ratio * reference) - 1) * 100
    return errors


def report(currents):
    # round to four places so that an error of exactly the limit prints as the limit
    lines = []
    for mirror, error in ratio_errors(currents).items():
        lines += [f"{mirror}_error_pct = {error:.4f}", f"ratio_error_pct = {abs(error):.4f}"]
    return lines


if __name__ == "__main__":
    names = [f"{mirror}_{end}_ua" for mirror in MIRRORS for end in ("iin", "iout")]
    sys.exit(post("mirror", names, report, kind="current"))
