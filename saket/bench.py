"""Reading a bench run's printed figures"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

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


def table_path(name, argument=None):
    """A bench's table: a file or folder given, or the named file in the sign-off run's folder."""
    if argument:
        path = Path(argument)
        return path / name if path.is_dir() else path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no table given and SIGNOFF_DIR is not set")
    return Path(folder) / name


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


def read_table(path, columns):
    """Columns of a wrdata file by name, and its number of rows; any gap or garble is an error."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{path} is empty")

    # check the header
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")

    # parse every row
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BenchError(f"{path}, line {number}: {len(fields)} fields under a header of {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}, line {number}: '{line.strip()}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}, line {number}: '{line.strip()}' holds a value that is not finite")
        rows.append(row)

    table = np.array(rows).reshape(-1, len(names))
    return {name: table[:, names.index(name)] for name in columns}, len(rows)


def read_wave(path, columns, least_rows):
    """Columns of a wrdata file by name; any gap, garble or backward step in time is an error."""
    wave, count = read_table(path, columns)

    # check time and length
    backward = np.flatnonzero(np.diff(wave["time"]) < 0)
    if backward.size:
        raise BenchError(f"{path}: time goes backwards after {wave['time'][backward[0]]:.6g} s")
    if count < least_rows:
        raise BenchError(f"{path}: {count} time points, fewer than {least_rows}")
    return wave


def read_sweep(path, columns, scale, least_rows):
    """Columns of a wrdata file by name, the scale column among them rising at every row; any gap or garble
    is an error too."""
    table, count = read_table(path, columns)

    # check the scale and length
    stalled = np.flatnonzero(np.diff(table[scale]) <= 0)
    if stalled.size:
        raise BenchError(f"{path}: {scale} does not rise after {table[scale][stalled[0]]:.6g}")
    if count < least_rows:
        raise BenchError(f"{path}: {count} rows, fewer than {least_rows}")
    return table


def rising_crossings(time, signal):
    """Times of the rising zero crossings, interpolated linearly, and the index of the sample before each."""
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    low, high = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * -low / (high - low), index


def cycle_peaks(signal, index):
    """Half the peak-to-peak of the samples in each whole cycle between the crossings that index gives."""
    return np.array([np.ptp(signal[first + 1:last + 1]) / 2 for first, last in zip(index, index[1:])])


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
