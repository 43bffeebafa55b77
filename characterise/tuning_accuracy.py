#!/usr/bin/env python3
"""Tuning bench frequency against a run at four times the points a cycle"""

import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import tuning  # noqa: E402
from saket import bench, sim  # noqa: E402

LIMITS = ROOT / "signoff" / "vco.limits.toml"
BOARD = ROOT / "benches" / "board.spice"
RUNS = ROOT / "build" / "characterise" / "tuning_accuracy"
TOLERANCE = 0.0005
CODE, TUNE = 4, 0.0


def post_module():
    spec = importlib.util.spec_from_file_location("tuning_post", ROOT / "benches" / "post" / "tuning.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def uncorrected(post, wave):
    """The frequency over the last 30 cycles as their zero crossings give it, before the trapezoidal correction."""
    difference = wave["v(outp)"] - wave["v(outn)"]
    starts, _ = bench.rising_crossings(wave["time"], difference)
    return post.WINDOW / (starts[-1] - starts[-1 - post.WINDOW]) / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--per-cycle", type=int, default=tuning.PER_CYCLE, help="the bench's points a cycle")
    arguments = parser.parse_args(argv)
    post = post_module()

    # extract and write the corner
    cells = sim.extract(ROOT, "signoff/vco.toml", "vco")
    runs = RUNS / f"{arguments.corner}_{arguments.per_cycle}"
    runs.mkdir(parents=True, exist_ok=True)
    header = runs / "header.spice"
    header.write_text(sim.corner_header(sim.corners(LIMITS)[arguments.corner], [BOARD]))
    names = tuning.probes(cells)

    # run the bench's step and a quarter of it side by side
    steps = {"bench": arguments.per_cycle, "fine": 4 * arguments.per_cycle}

    def one(label):
        deck = tuning.point_deck(header, cells, CODE, TUNE, names, tuning.CYCLES, steps[label])
        tuning.run_point(deck, runs / label)
        print(f"tuning accuracy: {label} run at {steps[label]} points a cycle done", flush=True)
        wave = bench.read_wave(runs / label / post.WAVE, post.COLUMNS, post.LEAST_ROWS)
        return post.measure(wave, CODE, TUNE), uncorrected(post, wave)

    with ThreadPoolExecutor(2) as pool:
        (coarse, coarse_raw), (fine, fine_raw) = pool.map(one, steps)

    # compare
    for label, point, raw in (("bench", coarse, coarse_raw), ("fine", fine, fine_raw)):
        print(f"{label}: {steps[label]} points a cycle, {point.freq_mhz:.4f} MHz corrected, {raw:.4f} MHz read, "
              f"{point.amp_vpk:.4f} V, settled {point.settled}")
    error = coarse.freq_mhz / fine.freq_mhz - 1
    print(f"difference_pct = {100 * error:.4f}")
    print(f"uncorrected_difference_pct = {100 * (coarse_raw / fine_raw - 1):.4f}")
    if not (coarse.settled and fine.settled) or not np.isfinite(error) or abs(error) > TOLERANCE:
        print(f"tuning accuracy: the bench reads {100 * error:+.4f} % from the fine run, "
              f"against {100 * TOLERANCE:.2f} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
