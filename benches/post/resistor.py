"""Bias resistor error against the value asked"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from saket.bench import BenchError, log_path, read_values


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="the deck's output (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        wanted = requested()
        values = read_values(log_path(args.log), [f"resistance_{name}" for name in wanted])
        found = errors(values, wanted)
    except BenchError as error:
        print(f"resistor post: {error}", file=sys.stderr)
        return 1
    for name, error in found.items():
        print(f"* {name}: {values['resistance_' + name]:.1f} ohm against {wanted[name]:.1f} ohm")
        print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
