#!/usr/bin/env python3
"""OTA power-up cases on the extracted block, with its start-up path and with the path's devices deleted"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import power_up  # noqa: E402
from characterise.vco_capacitance import CROSSINGS  # noqa: E402
from saket import bench, sim  # noqa: E402

CONFIG = "signoff/ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
DECK = ROOT / "build" / "benches" / "power_up.spice"
RUNS = ROOT / "build" / "characterise" / "ota_start_up"
TABLE = ROOT / "doc" / "ota_start_up_table.rst"
COMMAND = "python3 characterise/ota_start_up.py"
COLUMNS = ("time", "vocm", "supply")
START_UP_NET = "vst"

# inner nodes written beside the bench's table, and the supply at which the first stage is read
INNER = "inner.txt"
INNER_COLUMNS = ("time", "supply", "d1p", "d1n", START_UP_NET)
INNER_SUPPLY_V = 0.4

# Each case: the supply and reference lines that replace the bench's, lines added, the run's length and largest
# step, and whether every node starts at 0 V (uic) or from the operating point. {vdd} is the condition's supply.
RAMP = "vsupply vdd 0 pwl(0 0 {ramp} {vdd})\nvref vcm 0 pwl(0 0 {ramp} 0.6)"
CASES = {
    "ramp 100 ns (the bench)": dict(sources=RAMP.replace("{ramp}", "100n"), stop=3.1e-6, step="1n"),
    "ramp 1 ns": dict(sources=RAMP.replace("{ramp}", "1n"), stop=3e-6, step="1n"),
    "ramp 10 us (100 times slower)": dict(sources=RAMP.replace("{ramp}", "10u"), stop=13e-6, step="1n"),
    "ramp 1 ms": dict(sources=RAMP.replace("{ramp}", "1m"), stop=1.2e-3, step="20n"),
    "vcm at 0.6 V before the supply": dict(
        sources="vsupply vdd 0 pwl(0 0 100n {vdd})\nvref vcm 0 0.6", stop=3.1e-6, step="1n"),
    "vcm held at 0 V for 2 us": dict(
        sources="vsupply vdd 0 pwl(0 0 100n {vdd})\nvref vcm 0 pwl(0 0 2u 0 2.1u 0.6)", stop=5e-6, step="1n"),
    "supply dip to 0.4 V for 1 us": dict(
        sources="vsupply vdd 0 pwl(0 0 100n {vdd} 2u {vdd} 2.05u 0.4 3.05u 0.4 3.1u {vdd})\n"
                "vref vcm 0 pwl(0 0 100n 0.6 2u 0.6 2.05u 0.3 3.05u 0.3 3.1u 0.6)", stop=6e-6, step="1n"),
    "supply to 0 V for 200 ns": dict(
        sources="vsupply vdd 0 pwl(0 0 100n {vdd} 2u {vdd} 2.01u 0 2.21u 0 2.31u {vdd})\n"
                "vref vcm 0 pwl(0 0 100n 0.6 2u 0.6 2.01u 0 2.21u 0 2.31u 0.6)", stop=6e-6, step="1n"),
    # the charge pump sinks both inputs to 0 V through 1 kohm for 100 us, then lets go
    "inputs held at 0 V for 100 us": dict(
        sources=RAMP.replace("{ramp}", "100n"),
        extra="bhold_p inp 0 i = v(inp) * 1m * (time < 100u ? 1 : 0)\n"
              "bhold_n inn 0 i = v(inn) * 1m * (time < 100u ? 1 : 0)", stop=110e-6, step="5n"),
    # the operating point with 50 uA pulled out of each output and the inputs leaking to ground through 1 Gohm,
    # released at 1 us
    "outputs forced low, then released": dict(
        sources="vsupply vdd 0 {vdd}\nvref vcm 0 0.6",
        extra="bforce_p outp 0 i = 50u * (time < 1u ? 1 : 0)\nbforce_n outn 0 i = 50u * (time < 1u ? 1 : 0)\n"
              "rleak_p inp 0 1g\nrleak_n inn 0 1g", stop=50e-6, step="5n", uic=False),
}
VARIANTS = ("with the path", "without the path")


class StartUpError(RuntimeError):
    pass


def without_path(text):
    """The netlist with every MOS whose gate is on the start-up net deleted; an error when there is none."""
    kept, dropped = [], 0
    for line in text.splitlines():
        words = line.split()
        if (len(words) > 4 and words[0][0] in "Xx" and words[2] == START_UP_NET
                and any(word.startswith("sg13_lv_") for word in words)):
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise StartUpError(f"no MOS with its gate on {START_UP_NET} in the netlist")
    return "\n".join(kept) + "\n", dropped


def case_deck(deck, case, vdd):
    """The power_up bench with the case's sources, extra lines, length and start."""
    lines, replaced = [], 0
    for line in deck.splitlines():
        words = line.split()
        if words[:1] in (["vsupply"], ["vref"]):
            replaced += 1
            if words[0] == "vsupply":
                lines.append(case["sources"].replace("{vdd}", f"{vdd:g}"))
                lines.append(case.get("extra", ""))
            continue
        if words[:1] == ["tran"]:
            replaced += 1
            line = f"tran {case['step']} {case['stop']:g} 0" + (" uic" if case.get("uic", True) else "")
            lines.append(line)
            lines.append(f"wrdata {INNER} v(vdd) v(xota.d1p) v(xota.d1n) v(xota.{START_UP_NET})")
            continue
        lines.append(line)
    if replaced != 3:
        raise StartUpError(f"the bench holds {replaced} of its vsupply, vref and tran lines, not 3")
    return "\n".join(lines) + "\n"


def outcome(wave, bounds):
    """The common mode at the end, and the time of its last entry into the window (None if it ends outside)."""
    return wave["vocm"][-1], power_up.last_entry(wave["time"], wave["vocm"], bounds)


def inner(wave, level=INNER_SUPPLY_V):
    """The greatest of vst over the run, and the mean of the first-stage outputs where the supply first reaches
    level (None if it never does)."""
    reached = np.flatnonzero(wave["supply"] >= level)
    first_stage = None if not reached.size else (wave["d1p"][reached[0]] + wave["d1n"][reached[0]]) / 2
    return float(np.max(wave[START_UP_NET])), first_stage


def run_one(condition, case_name, variant, netlists, folder):
    case = CASES[case_name]
    here = folder / condition["name"] / variant.replace(" ", "_") / case_name.split(" (")[0].replace(" ", "_")
    cells = netlists[variant]
    deck = sim.corner_deck(condition, case_deck(DECK.read_text(), case, condition["vdd"]), cells, klu=False)
    for name in (power_up.TABLE, INNER):
        (here / name).unlink(missing_ok=True)
    sim.run(deck, here, "power_up", timeout=3600)
    wave = bench.read_wave(here / power_up.TABLE, COLUMNS, power_up.LEAST_ROWS)
    nodes = read_inner(here / INNER)
    return outcome(wave, power_up.window(LIMITS)) + inner(nodes)


def read_inner(path):
    """The inner nodes' table, its columns named as INNER_COLUMNS."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StartUpError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < power_up.LEAST_ROWS or len(lines[0].split()) != len(INNER_COLUMNS):
        raise StartUpError(f"{path}: not a table of {', '.join(INNER_COLUMNS)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise StartUpError(f"{path}: a row that is not numbers") from None
    return {name: table[:, index] for index, name in enumerate(INNER_COLUMNS)}


def conditions():
    corners = sim.corners(LIMITS)
    return [corners[name] for name in ("typical", "slow", "fast")] + list(CROSSINGS.values())


def table_text(results, names):
    """An rst table: one row per case, one column per condition, each cell the entry time with the path and
    without it in ns, or the end value where it ends outside the window."""
    def cell(found):
        end, entry = found[:2]
        return f"ends {end:.3f} V" if entry is None else f"{entry * 1e9:.0f}"

    lines = [f".. Generated by {COMMAND}; run it again rather than editing this file.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - case"]
    lines += [f"     - {name}" for name in names]
    for case_name in CASES:
        lines.append(f"   * - {case_name}")
        for name in names:
            pair = [results[(name, case_name, variant)] for variant in VARIANTS]
            lines.append(f"     - {cell(pair[0])} / {cell(pair[1])}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="an extracted netlist to use instead of signoff extract's")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default=str(TABLE))
    args = parser.parse_args()
    folder = Path(args.runs)
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(args.netlist) if args.netlist else sim.extract(ROOT, CONFIG, "ota")
    drawn = source.read_text()
    stripped, dropped = without_path(drawn)
    print(f"{source}: {dropped} MOS on {START_UP_NET} deleted for the runs without the path", flush=True)
    netlists = dict(zip(VARIANTS, (drawn, stripped)))
    jobs = [(condition, case_name, variant) for condition in conditions() for case_name in CASES for variant in VARIANTS]

    def one(job):
        condition, case_name, variant = job
        found = run_one(condition, case_name, variant, netlists, folder)
        end, entry, vst, first_stage = found
        entered = "ends outside the window" if entry is None else f"inside from {entry * 1e9:.0f} ns"
        stage = ("the supply never reaches" if first_stage is None else f"d1p and d1n at {first_stage:.3f} V where "
                 "the supply reaches")
        print(f"{condition['name']}, {case_name}, {variant}: ends at {end:.4f} V, {entered}; {START_UP_NET} up to "
              f"{vst:.3f} V; {stage} {INNER_SUPPLY_V:g} V", flush=True)
        return found

    with ThreadPoolExecutor(args.workers) as pool:
        futures = {(job[0]["name"], job[1], job[2]): pool.submit(one, job) for job in jobs}
        results, failures = {}, []
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (sim.SimulationError, bench.BenchError, StartUpError) as error:
                failures.append(f"{', '.join(key)}: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    names = [condition["name"] for condition in conditions()]
    Path(args.out).write_text(table_text(results, names))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
