#!/usr/bin/env python3
"""OTA power-up: the output common mode and difference at the end of the supply ramp's run, and when the common
mode enters the output_cm window for good"""

import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from saket import bench  # noqa: E402
from saket.bench import BenchError, emit  # noqa: E402

TABLE = "power_up.txt"
COLUMNS = ("time", "vocm", "vod", "supply")
LEAST_ROWS = 100
LIMITS = ROOT / "signoff" / "ota.limits.toml"
WINDOW_ROW = "output_cm"

# A run whose common mode ends outside the window, or enters it for good less than HOLD_S before the end,
# has not shown that it settles: it reads NEVER_NS, above any settling limit, whatever the run's length.
HOLD_S = 1e-6
NEVER_NS = 100000.0

# the supply must start at 0 V
START_V = 0.01


def window(path=LIMITS, row=WINDOW_ROW):
    """The (min, max) of the named row of the limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the rows of {path}: {error}") from None
    found = [table for table in rows if table.get("name") == row]
    if len(found) != 1 or "min" not in found[0] or "max" not in found[0]:
        raise BenchError(f"{path}: no single row {row} with a min and a max")
    return float(found[0]["min"]), float(found[0]["max"])


def last_entry(time, vocm, bounds):
    """The time of the common mode's last entry into the window, interpolated between the sample outside and the
    one after it; None when it ends outside, and the first time when it never leaves."""
    low, high = bounds
    inside = (vocm >= low) & (vocm <= high)
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if not outside.size:
        return time[0]
    last = outside[-1]
    edge = low if vocm[last] < low else high
    share = (edge - vocm[last]) / (vocm[last + 1] - vocm[last])
    return time[last] + share * (time[last + 1] - time[last])


def figures(wave, bounds):
    """vocm_v and vod_v, the common mode and the difference of the outputs at the end, and cm_settle_ns, the time
    from the start of the ramp after which the common mode stays inside the window. The difference shows an OTA
    whose outputs stand at opposite rails with their common mode inside the window."""
    time, vocm, vod, supply = (wave[name] for name in COLUMNS)
    end = dict(vocm_v=vocm[-1], vod_v=vod[-1])
    if abs(supply[0]) > START_V:
        raise BenchError(f"the supply starts at {supply[0]:.4g} V, not 0 V")
    low, high = bounds
    if low <= vocm[0] <= high:
        raise BenchError(f"the common mode is inside the window at {time[0]:.4g} s, where the supply is "
                         f"{supply[0]:.4g} V, so the run does not start from 0 V")
    entry = last_entry(time, vocm, bounds)
    if entry is None or entry > time[-1] - HOLD_S:
        return dict(end, cm_settle_ns=NEVER_NS)
    return dict(end, cm_settle_ns=(entry - time[0]) * 1e9)


def report(wave, bounds):
    found = figures(wave, bounds)
    return [f"vocm_v = {found['vocm_v']:.5f}", f"vod_v = {found['vod_v']:.5f}",
            f"cm_settle_ns = {found['cm_settle_ns']:.2f}"]


def main(argv=None):
    """Print the figures of the table given; 1 on any bench error."""
    arguments = sys.argv[1:] if argv is None else argv
    where = arguments[0] if arguments else None
    return emit("power_up", lambda: report(bench.read_wave(bench.table_path(TABLE, where), COLUMNS, LEAST_ROWS),
                                           window()))


if __name__ == "__main__":
    sys.exit(main())
