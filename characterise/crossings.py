#!/usr/bin/env python3
"""VCO at the corners and the crossings, every bench of a binding row"""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "characterise"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import tuning as tuning_post  # noqa: E402
import vco_capacitance as runner  # noqa: E402
from benches import tuning  # noqa: E402
from saket import bench, sim  # noqa: E402

RUNS = ROOT / "build" / "characterise" / "crossings"
TABLE = ROOT / "doc" / "vco_crossings_table.rst"
COMMAND = "python3 characterise/crossings.py"
CONFIGS = (ROOT / "signoff" / "vco.limits.toml", ROOT / "signoff" / "vco.toml")
OSC_TUNE0 = ROOT / "build" / "benches" / "osc_tune0.spice"
REFERENCE = 403.5e6
LAST = 100
TAIL = "tail.txt"
STARTUP_VDD = 1.08


class CrossingError(RuntimeError):
    pass


def rows(configs=CONFIGS):
    """Every [[spec]] row of the limits file and of the project's own configuration."""
    found = []
    for path in configs:
        try:
            found += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read the rows of {path}: {error}") from None
    if not found:
        raise CrossingError("no [[spec]] rows in " + ", ".join(str(path) for path in configs))
    return found


def row_supply(row, condition):
    """The supply at which a row is judged: its own at = {vdd}, else the condition's."""
    vdd = row.get("at", {}).get("vdd", condition["vdd"])
    if isinstance(vdd, list):
        raise CrossingError(f"row {row['name']}: a list of supplies is not handled")
    return float(vdd)


def left_out(row, name, benches):
    """Why a row is not judged at a condition, or None when it is."""
    if row.get("samples"):
        return "mismatch samples are not run"
    if row.get("corners") and name not in row["corners"]:
        return "limited to " + ", ".join(row["corners"])
    if row["figure"].split(".")[0] not in benches:
        return f"no {row['figure'].split('.')[0]} run"
    return None


def judged(row, name, benches):
    """Whether a row is judged at a condition: not a mismatch row, not limited to other corners, and fed by a
    bench that the study runs."""
    return left_out(row, name, benches) is None


def judge(row, value):
    """'met' or how the value misses the row's limits; a missing or non-finite value misses."""
    if value is None or not math.isfinite(value):
        return "no value"
    if "min" in row and value < row["min"]:
        return f"under {row['min']:g}"
    if "max" in row and value > row["max"]:
        return f"over {row['max']:g}"
    return "met"


def verdicts(name, condition, results, all_rows):
    """Each judged row at a condition: (row, value, verdict). results maps (bench, vdd) to the bench's figures."""
    benches = {bench_name for bench_name, _ in results}
    found = []
    for row in all_rows:
        if not judged(row, name, benches):
            continue
        bench_name, figure = row["figure"].split(".", 1)
        vdd = row_supply(row, condition)
        figures = results.get((bench_name, round(vdd, 3)))
        if figures is None:
            raise CrossingError(f"{name}: no {bench_name} run at {vdd} V for row {row['name']}")
        value = figures.get(figure)
        found.append((row, value, judge(row, value)))
    return found


def least(values):
    """The least of (value, label) pairs, by value."""
    return min(values, key=lambda pair: pair[0])


def greatest(values):
    """The greatest of (value, label) pairs, by value."""
    return max(values, key=lambda pair: pair[0])


def tail_voltage(path, frequency=REFERENCE, cycles=LAST):
    """Mean and least of the tail node over the last whole cycles of a run, from a two-column wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 100:
        raise CrossingError(f"{path}: expected columns time and v(xvco.tail)")
    time, voltage = data.T
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise CrossingError(f"{path}: times that do not rise, or values that are not numbers")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise CrossingError(f"{path}: shorter than {cycles} cycles")
    grid = np.linspace(start, time[-1], cycles * 100)
    values = np.interp(grid, time, voltage)
    return float(values.mean()), float(values.min())


def settling(folder):
    """Each point's settling time in cycles of 403.5 MHz, by (code, tuning voltage); None for a point whose run
    never settles."""
    found = {}
    for code, tune, path in tuning_post.read_grid(folder):
        wave = bench.read_wave(path, tuning_post.COLUMNS, tuning_post.LEAST_ROWS)
        time = tuning_post.settling_time(wave)
        found[(code, tune)] = None if time is None else time * REFERENCE
    return found


def cut_figures(folder, cycles):
    """The tuning figures that a run of the given length would print, read from the first part of longer runs,
    with the greatest change of a point's frequency against the whole run (MHz)."""
    points, change = [], 0.0
    for code, tune, path in tuning_post.read_grid(folder):
        wave = bench.read_wave(path, tuning_post.COLUMNS, tuning_post.LEAST_ROWS)
        if wave["time"][-1] < cycles / REFERENCE * (1 - 1e-6):
            raise CrossingError(f"{path}: the run is shorter than {cycles} cycles")
        keep = wave["time"] <= cycles / REFERENCE * (1 + 1e-9)
        short = tuning_post.measure({name: column[keep] for name, column in wave.items()}, code, tune)
        whole = tuning_post.measure(wave, code, tune)
        points.append(short)
        if short.oscillates and whole.oscillates:
            change = max(change, abs(short.freq_mhz - whole.freq_mhz))
    return tuning_post.figures(points), change


def longest(found):
    """The longest settling over the points as (cycles, (code, tune)); a point that never settles is longest."""
    return greatest([(math.inf if cycles is None else cycles, point) for point, cycles in found.items()])


def run_condition(name, condition, netlist_path, workers, tunes, cycles, reuse, runs=RUNS):
    """The tuning grid, osc at the condition's supply and at the start-up supply, and osc_tune0."""
    print(f"crossings: {name}, {len(tuning.CODES) * len(tunes)} tuning points", flush=True)
    folder, figures, _ = runner.run_grid(condition, netlist_path, workers, tunes=tunes, runs=runs, reuse=reuse,
                                         cycles=cycles)
    results = {("tuning", round(condition["vdd"], 3)): figures}

    # osc at both supplies, with the tail node written beside the bench's columns
    tail = None
    for vdd in dict.fromkeys((condition["vdd"], STARTUP_VDD)):
        where = folder / f"osc_{vdd:g}"
        print(f"crossings: {name}, osc at {vdd:g} V", flush=True)
        found, _ = runner.run_osc(condition, netlist_path, where, vdd=vdd, extra=[f"wrdata {TAIL} v(xvco.tail)"],
                                  reuse=reuse)
        results[("osc", round(vdd, 3))] = found
        if vdd == condition["vdd"]:
            tail = tail_voltage(where / TAIL)
    print(f"crossings: {name}, osc_tune0", flush=True)
    found, _ = runner.run_osc(condition, netlist_path, folder / "osc_tune0", bench=OSC_TUNE0, reuse=reuse)
    results[("osc_tune0", round(condition["vdd"], 3))] = found
    return folder, results, tail


def summary_line(name, condition, results, tail):
    tuning_figures = results[("tuning", round(condition["vdd"], 3))]
    start = results[("osc", STARTUP_VDD)]
    own = results[("osc", round(condition["vdd"], 3))]
    return dict(condition=name, coverage=tuning_figures["coverage_margin_mhz"],
                overlap=tuning_figures["overlap_margin_mhz"], swing=tuning_figures["swing_min_vpk"],
                sense=tuning_figures["sense_ok"], rail_tuning=tuning_figures["rail_excess_v"],
                settle=start["settle_ns"], amplitude=own["amp_vpk"], supply=own["supply_ua"],
                rail_osc=own["rail_excess_v"], rail_tune0=results[("osc_tune0", round(condition["vdd"], 3))]["rail_excess_v"],
                tail_mean=tail[0], tail_least=tail[1])


COLUMNS = (("coverage", "coverage margin (MHz)", "{:.2f}"), ("overlap", "overlap margin (MHz)", "{:.2f}"),
           ("swing", "least swing (V)", "{:.3f}"), ("sense", "sense", "{:.0f}"),
           ("rail_tuning", "rail excess, tuning (V)", "{:.3f}"), ("settle", "start-up at 1.08 V (ns)", "{:.1f}"),
           ("amplitude", "osc swing (V)", "{:.3f}"), ("supply", "supply current (uA)", "{:.1f}"),
           ("rail_osc", "rail excess, osc (V)", "{:.3f}"), ("rail_tune0", "rail excess, osc_tune0 (V)", "{:.3f}"),
           ("tail_mean", "tail node, mean and least (V)", None))


def table_text(lines, settle, cycles, tunes):
    text = [f".. Generated by {COMMAND}; run it again rather than editing this file.", "",
            f".. Tuning points of {cycles} cycles at " + ", ".join(f"{tune:+.1f}" for tune in tunes) + " V.", "",
            ".. list-table::", "   :header-rows: 1", "", "   * - condition"]
    text += [f"     - {title}" for _, title, _ in COLUMNS]
    for line in lines:
        text += [f"   * - {line['condition']}"]
        for key, _, form in COLUMNS:
            if key == "tail_mean":
                text += [f"     - {line['tail_mean']:.3f}, {line['tail_least']:.3f}"]
            else:
                text += [f"     - {form.format(line[key])}"]
    text += ["", ".. list-table::", "   :header-rows: 1", "", "   * - condition",
             "     - longest tuning settling (cycles of 403.5 MHz)", "     - at code and tuning voltage"]
    for name, (length, (code, tune)) in settle.items():
        shown = "never" if math.isinf(length) else f"{length:.1f}"
        text += [f"   * - {name}", f"     - {shown}", f"     - code {code}, {tune:+.1f} V"]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conditions", help="comma-separated names, default the three corners and the four crossings")
    parser.add_argument("--workers", type=int, help="parallel runs (default: the cores this process may use)")
    parser.add_argument("--cycles", type=int, default=tuning.CYCLES, help="tuning run length in cycles of 403.5 MHz")
    parser.add_argument("--netlist", type=Path, help="the extracted netlist (default: signoff extract)")
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of an earlier run where they are all there")
    parser.add_argument("--no-table", action="store_true", help="print only, leave the datasheet's table alone")
    parser.add_argument("--compare", type=int, help="also read the tuning figures at this shorter length")
    parser.add_argument("--runs", type=Path, default=RUNS, help="where the runs go (default: build/characterise/crossings)")
    arguments = parser.parse_args(argv)

    try:
        everything = runner.conditions()
        wanted = arguments.conditions.split(",") if arguments.conditions else list(everything)
        unknown = [name for name in wanted if name not in everything]
        if unknown:
            raise CrossingError("unknown conditions: " + ", ".join(unknown))
        all_rows = rows()
        netlist_path = (arguments.netlist or sim.extract(ROOT, "signoff/vco.toml", "vco")).resolve()
        workers = arguments.workers or len(os.sched_getaffinity(0))
        tunes = tuning.GRID_V

        # run every condition and judge its rows
        lines, settle, misses = [], {}, []
        for name in wanted:
            condition = everything[name]
            folder, results, tail = run_condition(name, condition, netlist_path, workers, tunes, arguments.cycles,
                                                  arguments.reuse, arguments.runs.resolve())
            benches = {bench_name for bench_name, _ in results}
            skipped = [f"{row['name']} ({left_out(row, name, benches)})" for row in all_rows
                       if left_out(row, name, benches)]
            print("  not judged: " + ", ".join(skipped), flush=True)
            for row, value, verdict in verdicts(name, condition, results, all_rows):
                kind = "stretch" if row.get("stretch") else "binding"
                print(f"  {row['name']} ({kind}): {value if value is None else f'{value:g}'} {row.get('unit', '')}, {verdict}",
                      flush=True)
                if verdict != "met":
                    misses.append(f"{name}: {row['name']} ({kind}) {verdict}")
            lines.append(summary_line(name, condition, results, tail))
            settle[name] = longest(settling(folder))
            if arguments.compare:
                short, change = cut_figures(folder, arguments.compare)
                print(f"  at {arguments.compare} cycles: " + ", ".join(
                    f"{figure} {short[figure]:.4g}" for figure in runner.MARGINS)
                      + f"; frequencies within {change:.3f} MHz of {arguments.cycles} cycles", flush=True)
            print(f"  tail node {tail[0]:.3f} V mean, {tail[1]:.3f} V least; longest tuning settling "
                  f"{settle[name][0]:.1f} cycles", flush=True)
    except (CrossingError, runner.BudgetError, sim.SimulationError, bench.BenchError, OSError) as error:
        print(f"crossings: FAILED: {error}", file=sys.stderr)
        return 1

    if not arguments.no_table:
        TABLE.write_text(table_text(lines, settle, arguments.cycles, tunes))
        print(f"wrote {TABLE.relative_to(ROOT)}")
    for miss in misses:
        print(f"crossings: missed at {miss}")
    binding = [miss for miss in misses if "(binding)" in miss]
    print(f"crossings: {len(wanted)} conditions, {len(binding)} binding rows missed, {len(misses) - len(binding)} stretch")
    return 1 if binding else 0


if __name__ == "__main__":
    sys.exit(main())
