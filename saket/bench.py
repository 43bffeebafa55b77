"""Reading a bench run's printed figures"""

import math
import os
import sys
import re
from pathlib import Path

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BenchError(RuntimeError):
    pass


def log_path(argument=None):
    """The run's log: a path given, or run.log in the sign-off run's folder."""
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no log given and SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"


def read_values(path, names, kind="value"):
    """The value printed for each name; a missing log, name or number, or a name printed twice, is an error."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if value.lower().lstrip("+-") in ("nan", "inf", "infinity") or (NUMBER.fullmatch(value) and math.isinf(float(value))):
            raise BenchError(f"{path}, line {number}: {name} = {value} is not a finite number")
        if not NUMBER.fullmatch(value):
            raise BenchError(f"{path}, line {number}: {name} = {value} is not a number")
        if name in found:
            raise BenchError(f"{path}, line {number}: {name} is printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no {kind} printed for {', '.join(missing)}")
    return found


def emit(label, produce):
    """Print the lines that produce returns; 1 with a message on any bench error."""
    try:
        lines = produce()
    except BenchError as error:
        print(f"{label} post: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def post(label, names, compute, argv=None, kind="value"):
    """Read the run's values, print what compute returns; 1 on any bench error."""
    arguments = sys.argv[1:] if argv is None else argv
    return emit(label, lambda: compute(read_values(log_path(arguments[0] if arguments else None), names, kind)))
