#!/usr/bin/env python3
"""OTA at the corners and the crossings, every bench of a row"""

import argparse
import math
import os
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "characterise"))

import crossings  # noqa: E402
import vco_capacitance as runner  # noqa: E402
from crossings import CrossingError  # noqa: E402
from ota_table import limit_text, span  # noqa: E402
from saket import sim  # noqa: E402

RUNS = ROOT / "build" / "characterise" / "ota_crossings"
TABLE = ROOT / "doc" / "ota_crossings_table.rst"
COMMAND = "python3 characterise/ota_crossings.py"
CONFIG = "signoff/ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CONFIGS = (LIMITS, ROOT / CONFIG)
DECK_TIMEOUT = 3600

# the transient benches take longest, so they start first
FIRST = ("power_up", "cmfb")


def conditions(limits=None):
    """The three corners of the OTA's limits file, then the four crossings."""
    try:
        return runner.conditions(limits or LIMITS)
    except (runner.BudgetError, sim.SimulationError) as error:
        raise CrossingError(str(error)) from None


def benches(all_rows, config=None):
    """The [[bench]] tables of the OTA's configuration that feed a row, by name, in the file's order."""
    path = Path(config or ROOT / CONFIG)
    try:
        tables = tomllib.loads(path.read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the benches of {path}: {error}") from None
    fed = {row["figure"].split(".")[0] for row in all_rows}
    found = {table["name"]: table for table in tables if table.get("name") in fed}
    if not found:
        raise CrossingError(f"{path} has no [[bench]] that a row reads")
    return found


def figures_of(text):
    """Every 'name = number' line, each name with all its values in order."""
    found = {}
    for line in text.splitlines():
        match = sim.FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def python_command(command):
    """A configured command as arguments, with python3 taken as this interpreter."""
    words = shlex.split(command)
    return [sys.executable, *words[1:]] if words[:1] == ["python3"] else words


def post(command, folder):
    done = subprocess.run(python_command(command) + [str(folder)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise CrossingError(f"post script failed: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def deck_text(condition, deck, netlist_text):
    """A deck bench at a condition: its title, the corner's lines, its body, and the extracted cells in place of
    its own."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {deck}: {error.strerror}; run make {deck}") from None
    # leave the solver to the deck, as signoff does, because the noise bench cannot run under KLU
    return sim.corner_deck(condition, text, netlist_text, klu=False)


def run_bench(condition, bench, folder, netlist_path):
    """One bench at one condition in its own folder; the text its post script or command printed."""
    folder.mkdir(parents=True, exist_ok=True)
    if "deck" in bench:
        deck = deck_text(condition, ROOT / bench["deck"], Path(netlist_path).read_text())
        for stale in folder.glob("*.txt"):
            stale.unlink()
        sim.run(deck, folder, bench["name"], timeout=DECK_TIMEOUT)
        return post(bench["post"], folder)

    # a command bench takes the corner's lines from a file, as signoff gives them
    header = folder / "header.spice"
    header.write_text(sim.corner_header(condition, klu=False))
    done = subprocess.run(python_command(bench["command"]) + ["--folder", str(folder), "--header", str(header),
                                                              "--netlist", str(netlist_path)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise CrossingError(f"command failed: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def run_all(jobs, netlist_path, workers, runs=RUNS):
    """Every (condition name, condition, bench) job, one ngspice thread each; each job's figures by (condition
    name, bench name). Every failure is gathered and raised together, naming its condition and bench."""
    ordered = sorted(jobs, key=lambda job: job[2]["name"] not in FIRST)
    printed, failures, done = {}, [], 0

    def one(job):
        name, condition, bench = job
        started = time.monotonic()
        try:
            text = run_bench(condition, bench, Path(runs) / condition["name"] / bench["name"], netlist_path)
        except (CrossingError, sim.SimulationError, OSError) as error:
            raise CrossingError(f"{name}, {bench['name']}: {error}") from None
        return figures_of(text), time.monotonic() - started

    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = {pool.submit(one, job): job for job in ordered}
        for future in as_completed(futures):
            name, _, bench = futures[future]
            done += 1
            try:
                printed[(name, bench["name"])], seconds = future.result()
            except CrossingError as error:
                failures.append(str(error))
                print(f"ota_crossings: FAILED {error}", flush=True)
                continue
            print(f"ota_crossings: {name}, {bench['name']} done in {seconds:.0f} s ({done} of {len(ordered)})",
                  flush=True)
    if failures:
        raise CrossingError("; ".join(sorted(failures)))
    return printed


def margin(row, value):
    """How far a value lies inside a row's limits, in the row's unit; negative past a limit, -inf for no value."""
    if value is None or not math.isfinite(value):
        return -math.inf
    room = [value - row["min"]] if "min" in row else []
    room += [row["max"] - value] if "max" in row else []
    return min(room, default=math.inf)


def worst_figures(name, bench_name, figures, all_rows, bench_names):
    """One value a figure for crossings.verdicts. Where a bench prints a figure several times (dc prints vocm_v at
    each output level), the value nearest to or furthest past a limit of the rows judged on it is kept."""
    kept = {}
    for figure, values in figures.items():
        readers = [row for row in all_rows if row["figure"] == f"{bench_name}.{figure}"
                   and crossings.judged(row, name, bench_names)]
        if not readers:
            kept[figure] = values[-1]
            continue
        kept[figure] = min(values, key=lambda value: min(margin(row, value) for row in readers))
    return kept


def judge_condition(name, condition, printed, all_rows, bench_names):
    """crossings.verdicts at one condition, from every figure each bench printed there (by bench name). A bench of
    bench_names that has no run there is an error."""
    # verdicts takes its benches from the results and would leave a missing bench's rows out
    missing = [bench_name for bench_name in bench_names if bench_name not in printed]
    if missing:
        raise CrossingError(f"{name}: no {', '.join(missing)} run")

    vdd = round(condition["vdd"], 3)
    results = {(bench_name, vdd): worst_figures(name, bench_name, figures, all_rows, set(bench_names))
               for bench_name, figures in printed.items()}
    return crossings.verdicts(name, condition, results, all_rows)


def least_margins(judgements, all_rows):
    """Each row judged somewhere: (margin, condition name) of its least margin, and the value there."""
    found = {}
    for row in all_rows:
        pairs = [(margin(row, value), name) for name, verdicts in judgements.items()
                 for judged_row, value, _ in verdicts if judged_row is row]
        if pairs:
            low = crossings.least(pairs)
            value = next(value for judged_row, value, _ in judgements[low[1]] if judged_row is row)
            found[row["name"]] = (low, value)
    return found


def cell_text(value, verdict):
    if value is None or not math.isfinite(value):
        return "no value"
    return f"{value:.5g}" if verdict == "met" else f"{value:.5g} ({verdict})"


def margin_text(row, low):
    size, name = low
    if not math.isfinite(size):
        return f"no value at {name}" if size < 0 else "no limit"
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{size:.4g}{unit} at {name}"


def table_text(everything, judgements, all_rows):
    """A list-table with a line for each row of the configuration: its value at each condition, "left out" where
    it is not judged, and its least margin. A second table gives the conditions."""
    names = list(judgements)
    lines = [f".. Generated by {COMMAND}; run it again rather than editing this file.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit"]
    lines += [f"     - {name}" for name in names]
    lines += ["     - least margin"]
    least = least_margins(judgements, all_rows)
    for row in all_rows:
        lines += [f"   * - ``{row['name']}``", f"     - {limit_text(row)} {row.get('unit', '')}".rstrip()]
        for name in names:
            found = next(((value, verdict) for judged_row, value, verdict in judgements[name] if judged_row is row),
                         None)
            lines.append("     - left out" if found is None else f"     - {cell_text(*found)}")
        lines.append(f"     - {margin_text(row, least[row['name']][0])}" if row["name"] in least else "     - left out")

    # the conditions
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - condition", "     - process",
              "     - supply (V)", "     - temperature (C)", "     - resistors", "     - capacitors"]
    for name in names:
        condition = everything[name]
        lines += [f"   * - {name}", f"     - {condition['process']}", f"     - {condition['vdd']:g}",
                  f"     - {condition['temp']:g}", f"     - {condition.get('res', 'typ')}",
                  f"     - {condition.get('cap', 'typ')}"]
    return "\n".join(lines) + "\n"


def figure_line(name, bench_name, figures):
    shown = ", ".join(f"{figure} {span(values)}" for figure, values in figures.items())
    return f"{name}, {bench_name}: {shown or 'no figures'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conditions", help="comma-separated names, default the three corners and the four crossings")
    parser.add_argument("--workers", type=int, help="parallel runs (default: the cores this process may use)")
    parser.add_argument("--netlist", type=Path, help="the extracted netlist (default: signoff extract)")
    parser.add_argument("--no-table", action="store_true", help="print only, leave the table alone")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="where the runs go (default: build/characterise/ota_crossings)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        everything = conditions()
        wanted = arguments.conditions.split(",") if arguments.conditions else list(everything)
        unknown = [name for name in wanted if name not in everything]
        if unknown:
            raise CrossingError("unknown conditions: " + ", ".join(unknown))
        all_rows = crossings.rows(CONFIGS)
        fed = benches(all_rows)
        workers = arguments.workers or len(os.sched_getaffinity(0))

        # keep the netlist that was run beside the runs
        runs = arguments.runs.resolve()
        runs.mkdir(parents=True, exist_ok=True)
        source = arguments.netlist or sim.extract(ROOT, CONFIG, "ota")
        netlist_path = runs / "ota.spice"
        if Path(source).resolve() != netlist_path:
            shutil.copy(source, netlist_path)
        print(f"ota_crossings: {len(wanted)} conditions, benches {', '.join(fed)}, {workers} workers, on {source}",
              flush=True)

        # run every bench at every condition
        jobs = [(name, everything[name], bench) for name in wanted for bench in fed.values()]
        printed = run_all(jobs, netlist_path, workers, runs)
        for name in wanted:
            for bench_name in fed:
                print(figure_line(name, bench_name, printed[(name, bench_name)]), flush=True)

        # judge each condition
        judgements, misses = {}, []
        for name in wanted:
            found = {bench_name: printed[(name, bench_name)] for bench_name in fed if (name, bench_name) in printed}
            judgements[name] = judge_condition(name, everything[name], found, all_rows, fed)
            print(f"{name}:")
            skipped = [f"{row['name']} ({crossings.left_out(row, name, set(fed))})" for row in all_rows
                       if crossings.left_out(row, name, set(fed))]
            print("  left out: " + ", ".join(skipped))
            for row, value, verdict in judgements[name]:
                kind = "stretch" if row.get("stretch") else "binding"
                shown = "no value" if value is None else f"{value:g} {row.get('unit', '')}".rstrip()
                print(f"  {row['name']} ({kind}): {shown}, {verdict}")
                if verdict != "met":
                    misses.append(f"{name}: {row['name']} ({kind}) {verdict}")
    except (CrossingError, sim.SimulationError, OSError) as error:
        print(f"ota_crossings: FAILED: {error}", file=sys.stderr)
        return 1

    # least margin of each row over the conditions
    print(f"least margins over {len(wanted)} conditions:")
    for row_name, ((size, name), value) in least_margins(judgements, all_rows).items():
        row = next(row for row in all_rows if row["name"] == row_name)
        shown = "no value" if value is None else f"{value:g}"
        print(f"  {row_name}: {margin_text(row, (size, name))} ({shown})")

    if not arguments.no_table:
        TABLE.write_text(table_text(everything, judgements, all_rows))
        print(f"wrote {TABLE.relative_to(ROOT) if TABLE.is_relative_to(ROOT) else TABLE}")
    for miss in misses:
        print(f"ota_crossings: missed at {miss}")
    print(f"ota_crossings: {len(wanted)} conditions, {len(misses)} misses, {time.monotonic() - started:.0f} s")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
