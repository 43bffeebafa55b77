"""Reading a bench run's printed figures"""

import os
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


def read_values(path, names):
    """The last value printed for each name; a missing log, name or number is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if not NUMBER.fullmatch(match.group(2)):
            raise BenchError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return found
