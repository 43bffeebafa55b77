#!/usr/bin/env python3
"""Mirror ratio error from the bench's currents"""

import math
import os
import re
import sys
from pathlib import Path

MIRRORS = {"n_small": 4, "n_large": 4, "p_small": 4, "p_large": 4}
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PostError(Exception):
    pass


def currents(text):
    """Reference and output current of every mirror, in uA, from the echo lines."""
    wanted = {f"{mirror}_{end}_ua" for mirror in MIRRORS for end in ("iin", "iout")}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        try:
            current = float(value)
        except ValueError:
            raise PostError(f"line {number}: {name} = {value} is not a number") from None
        if not math.isfinite(current):
            raise PostError(f"line {number}: {name} = {value} is not a finite number")
        if name in found:
            raise PostError(f"line {number}: {name} is printed twice")
        found[name] = current
    missing = sorted(wanted - set(found))
    if missing:
        raise PostError("no current printed for " + ", ".join(missing))
    return found


def ratio_errors(text):
    """Signed error of Iout / (ratio * Iin) in percent, for each mirror."""
    found = currents(text)
    errors = {}
    for mirror, ratio in MIRRORS.items():
        reference, output = found[f"{mirror}_iin_ua"], found[f"{mirror}_iout_ua"]
        if reference == 0:
            raise PostError(f"{mirror}: the reference current is zero")
        errors[mirror] = (output / (ratio * reference) - 1) * 100
    return errors


def main():
    # take run.log from the run's folder unless a file is named
    if len(sys.argv) > 1:
        log = Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("mirror post: SIGNOFF_DIR is not set and no log is named", file=sys.stderr)
        return 2
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        print(f"mirror post: cannot read {log} ({error.strerror})", file=sys.stderr)
        return 2
    try:
        errors = ratio_errors(text)
    except PostError as error:
        print(f"mirror post: {log}: {error}", file=sys.stderr)
        return 1

    # round to four places so that an error of exactly the limit prints as the limit
    for mirror, error in errors.items():
        print(f"{mirror}_error_pct = {error:.4f}")
        print(f"ratio_error_pct = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
