"""Bias resistor error against the value asked"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket.bench import BenchError, post


def requested():
    from blocks.gallery import RESISTORS
    return {name: sizes["value"] for name, sizes in RESISTORS.items()}


def errors(values, wanted):
    """Percent error of each measured resistance against its wanted value."""
    result = {}
    for name, want in wanted.items():
        measured = values[f"resistance_{name}"]
        if measured <= 0 or want <= 0:
            raise BenchError(f"{name}: resistance {measured} ohm against {want} ohm is not a resistance")
        result[name] = abs(measured / want - 1) * 100
    return result


def report(values):
    wanted = requested()
    lines = []
    for name, error in errors(values, wanted).items():
        lines += [f"* {name}: {values['resistance_' + name]:.1f} ohm against {wanted[name]:.1f} ohm",
                  f"error_pct = {error:.4f}"]
    return lines


if __name__ == "__main__":
    sys.exit(post("resistor", [f"resistance_{name}" for name in requested()], report))
