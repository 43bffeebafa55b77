#!/usr/bin/env python3
"""VCO capacitance budget at the fundamental, part by part"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "characterise"))

from benches import tuning  # noqa: E402
from saket import sim  # noqa: E402
from vco_hand import board_values, hand_frequency  # noqa: E402

BOARD = ROOT / "benches" / "board.spice"
POST = ROOT / "benches" / "post" / "tuning.py"
OSC = ROOT / "build" / "benches" / "osc.spice"
OSC_POST = ROOT / "benches" / "post" / "osc.py"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
RUNS = ROOT / "build" / "characterise" / "vco_capacitance"
TABLE = ROOT / "doc" / "vco_capacitance_table.rst"
COMMAND = "python3 characterise/vco_capacitance.py"
PARTS = ("pair", "varactor", "bank", "wiring")
TANK = ("outp", "outn")
WAVE = "parts.txt"
RESONANCE_TOLERANCE = 0.01
WINDOW_CYCLES = 20
MARGINS = {"coverage_margin_mhz": "{:.2f}", "overlap_margin_mhz": "{:.2f}", "swing_min_vpk": "{:.3f}",
           "sense_ok": "{:.0f}", "rail_excess_v": "{:.3f}"}

# the crossings of the plan, beside the signed-off corners
CROSSINGS = {
    "slow and cold": dict(name="slow_cold", process="ss", vdd=1.08, temp=-20, res="wcs", cap="wcs",
                          params=dict(ind_scale=1.02, ind_rloss=12.0)),
    "fast and hot at low supply": dict(name="fast_hot", process="ff", vdd=1.08, temp=85, res="bcs", cap="bcs",
                                       params=dict(ind_scale=0.98, ind_rloss=0.0)),
    "passives against transistors": dict(name="ss_bcs", process="ss", vdd=1.08, temp=85, res="bcs", cap="bcs",
                                         params=dict(ind_scale=0.98, ind_rloss=0.0)),
    "transistors against passives": dict(name="ff_wcs", process="ff", vdd=1.32, temp=-20, res="wcs", cap="wcs",
                                         params=dict(ind_scale=1.02, ind_rloss=12.0)),
}


class BudgetError(RuntimeError):
    pass


def conditions(limits=LIMITS):
    """The three signed-off corners from the limits file, then the four crossings."""
    found = {name: corner for name, corner in sim.corners(limits).items()}
    for name in ("typical", "slow", "fast"):
        if name not in found:
            raise BudgetError(f"{limits} has no corner {name}")
    return {name: found[name] for name in ("typical", "slow", "fast")} | CROSSINGS


def part_of(line, nets):
    """Which part of the chip an element of the extracted netlist belongs to, from its model and its other
    terminals; None for an element on neither tank node."""
    words = line.split()
    if words[0][0] in "Cc":
        return "wiring" if set(words[1:3]) & set(TANK) else None
    if words[0][0] not in "Xx":
        if set(words[1:3]) & set(TANK):
            raise BudgetError(f"unexpected element on the tank: {line.strip()}")
        return None
    model = next((word for word in words[1:] if "=" not in word and word.startswith(("sg13_", "cap_", "rppd"))), None)
    terminals = words[1:words.index(model)] if model else []
    if not set(terminals) & set(TANK):
        return None
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return "pair"
    if model == "cap_cmim":
        other = [net for net in terminals if net not in TANK]
        if len(other) == 1 and "gate" in other[0]:
            return "varactor"
        if len(other) == 1 and other[0].startswith("x4_"):
            return "bank"
    raise BudgetError(f"cannot tell which part holds: {line.strip()}")


def split_tank(text, cell="vco"):
    """The netlist with each part's terminals on the tank moved to nodes of their own, fed through 0 V sources
    vm_<part>_p and vm_<part>_n from outp and outn. Raises when a part has no element on the tank."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I))
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise BudgetError(f"no subcircuit {cell}") from None
    found = {part: 0 for part in PARTS}
    for index in range(start + 1, end):
        line = lines[index]
        if not line.strip() or line.startswith(("*", "+")):
            continue
        part = part_of(line, TANK)
        if part is None:
            continue
        found[part] += 1
        words = line.split()
        lines[index] = " ".join([words[0]] + [f"{word}_{part}" if word in TANK else word for word in words[1:]])
    missing = [part for part, count in found.items() if not count]
    if missing:
        raise BudgetError("no element on the tank for " + ", ".join(missing))
    sources = [f"vm_{part}_{side[-1]} {side} {side}_{part} 0" for part in PARTS for side in TANK]
    lines[end:end] = sources
    return "\n".join(lines) + "\n", found


def wiring_per_side(text):
    """Extracted wiring capacitance on outp and on outn, in fF: every C element on the node, whatever its other end."""
    totals = {side: 0.0 for side in TANK}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            for side in TANK:
                if side in words[1:3]:
                    try:
                        totals[side] += float(words[3]) * 1e15
                    except ValueError:
                        raise BudgetError(f"unreadable capacitance: {line.strip()}") from None
    return totals


def point_deck(header, netlist_path, code, tune, names, cycles=tuning.CYCLES):
    """The tuning bench's deck, writing the tank voltages and each part's currents."""
    deck = tuning.point_deck(header, netlist_path, code, tune, names, cycles)
    currents = " ".join(f"i(v.xvco.vm_{part}_{side[-1]})" for part in PARTS for side in TANK)
    deck, count = re.subn(r"^wrdata .*$", f"wrdata {tuning.WAVE} v(outp) v(outn) v(vdd) top bottom\n"
                                         f"wrdata {WAVE} v(outp) v(outn) {currents}", deck, flags=re.M)
    if count != 1:
        raise BudgetError("the tuning deck has no single wrdata line")
    return deck


def phasors(time, columns, frequency, cycles=WINDOW_CYCLES):
    """Fundamental phasors of each column over the last whole cycles."""
    period = 1 / frequency
    if time[-1] - time[0] < (cycles + 1) * period:
        raise BudgetError(f"the run is shorter than {cycles + 1} cycles")
    grid = np.linspace(time[-1] - cycles * period, time[-1], cycles * 200, endpoint=False)
    turn = np.exp(-2j * np.pi * frequency * grid)
    return [2 * np.mean(np.interp(grid, time, column) * turn) for column in columns]


def capacitances(path, frequency):
    """Each part's differential capacitance in fF at the fundamental, from one point's waveform file."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 + 2 * len(PARTS) or len(data) < 100:
        raise BudgetError(f"{path}: expected time, two voltages and {2 * len(PARTS)} currents")
    time = data[:, 0]
    voltage, *currents = phasors(time, [data[:, 1] - data[:, 2]] + [
        (data[:, 3 + 2 * index] - data[:, 4 + 2 * index]) / 2 for index in range(len(PARTS))], frequency)
    if abs(voltage) < 1e-3:
        raise BudgetError(f"{path}: no oscillation to measure")
    omega = 2 * math.pi * frequency
    return {part: (current / voltage).imag / omega * 1e15 for part, current in zip(PARTS, currents)}


def resonance_mhz(chip_ff, scale, board):
    return hand_frequency(chip_ff, scale, board)


def run_grid(corner, netlist_path, workers, deck=tuning.point_deck, codes=tuning.CODES, tunes=tuning.TUNE_V,
             runs=RUNS, reuse=False, waves=(tuning.WAVE,), cycles=tuning.CYCLES):
    """The tuning bench's points at one condition, a folder and one ngspice thread each, measured by its post
    script. Returns the folder, the post script's figures and its table's rows by (code, tuning voltage)."""
    folder = Path(runs) / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sim.corner_header(corner, [BOARD]))
    names = tuning.probes(netlist_path)
    points = [(code, tune) for code in codes for tune in tunes]
    (folder / "grid.txt").write_text("# code tune_v folder\n" + "".join(
        f"{code} {tune:+.3f} {tuning.folder_name(code, tune)}\n" for code, tune in points))

    def one(point):
        code, tune = point
        where = folder / tuning.folder_name(code, tune)
        for stale in waves:
            (where / stale).unlink(missing_ok=True)
        sim.run(deck(header, netlist_path, code, tune, names, cycles=cycles), where, "point", timeout=3600)

    # run unless every waveform of an earlier run is there and reuse is asked
    if not (reuse and all((folder / tuning.folder_name(*point) / wave).is_file() for point in points for wave in waves)):
        with ThreadPoolExecutor(workers) as pool:
            list(pool.map(one, points))

    # measure with the bench's own script
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    if done.returncode:
        raise BudgetError(f"tuning post failed on {folder}: {done.stderr.strip()}")
    bench = sim.figures(done.stdout)
    missing = [figure for figure in MARGINS if figure not in bench]
    if missing:
        raise BudgetError(f"tuning post on {folder} printed no " + ", ".join(missing))
    with open(folder / "tuning.csv") as table:
        read = {(int(row["code"]), float(row["tune_v"])): row for row in csv.DictReader(table)}
    return folder, bench, read


def osc_deck(corner, netlist_path, bench=OSC, vdd=None, extra=()):
    """The osc bench's deck on the extracted block at a condition, its supply changed where vdd is given;
    extra lines go after its wrdata line."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {bench}: {error.strerror}; run make {bench}") from None
    if len(re.findall(r"^wrdata .*$", text, re.M)) != 1:
        raise BudgetError(f"{bench} has no single wrdata line")
    if extra:
        text = re.sub(r"^(wrdata .*)$", lambda match: "\n".join([match.group(1), *extra]), text, flags=re.M)

    # probe inner nets as Magic names them, as signoff does
    text = re.sub(r"\bxvco\.(x\d+)\.", r"xvco.\1_", text)
    condition = dict(corner, vdd=vdd if vdd is not None else corner["vdd"])
    return sim.corner_deck(condition, text, Path(netlist_path).read_text(), [BOARD])


def run_osc(corner, netlist_path, folder, bench=OSC, vdd=None, extra=(), reuse=False):
    """One run of the osc bench at a condition, measured by its post script; its figures and the run's output."""
    folder = Path(folder)
    wave = folder / "osc.txt"
    output = ""
    if not (reuse and wave.is_file()):
        wave.unlink(missing_ok=True)
        output = sim.run(osc_deck(corner, netlist_path, bench, vdd, extra), folder, "osc", timeout=3600)
    done = subprocess.run([sys.executable, str(OSC_POST), str(folder)], capture_output=True, text=True)
    if done.returncode:
        raise BudgetError(f"osc post failed on {folder}: {done.stderr.strip() or done.stdout.strip()}")
    return sim.figures(done.stdout), output


def run_condition(name, corner, netlist_path, workers, codes=tuning.CODES, tunes=tuning.TUNE_V, runs=RUNS,
                  reuse=False):
    folder, bench, read = run_grid(corner, netlist_path, workers, point_deck, codes, tunes, runs, reuse,
                                   (tuning.WAVE, WAVE))
    points = [(code, tune) for code in codes for tune in tunes]
    board = board_values()
    scale = corner.get("params", {}).get("ind_scale", 1.0)
    rows = []
    for code, tune in points:
        row = read.get((code, round(tune, 3)))
        if row is None or row["oscillates"] != "1":
            raise BudgetError(f"{name}: code {code} at {tune:+.2f} V does not oscillate")
        frequency = float(row["freq_mhz"]) * 1e6
        parts = capacitances(folder / tuning.folder_name(code, tune) / WAVE, frequency)
        chip = sum(parts.values())
        predicted = resonance_mhz(chip, scale, board)
        rows.append(dict(condition=name, code=code, tune=tune, freq_mhz=frequency / 1e6, amp_vpk=float(row["amp_vpk"]),
                         chip_ff=chip, predicted_mhz=predicted, error=predicted / (frequency / 1e6) - 1,
                         **{f"{part}_ff": value for part, value in parts.items()},
                         **{figure: bench[figure] for figure in MARGINS}))
    return rows


def summary(rows):
    """One line a condition: the pair, the varactor at each tuning extreme, the bank at each code and the wiring."""
    low, high = min(row["tune"] for row in rows), max(row["tune"] for row in rows)
    mean = lambda values: sum(values) / len(values)  # noqa: E731
    result = {}
    for name in dict.fromkeys(row["condition"] for row in rows):
        mine = [row for row in rows if row["condition"] == name]
        result[name] = dict(
            pair=(min(row["pair_ff"] for row in mine), max(row["pair_ff"] for row in mine)),
            varactor_low=mean([row["varactor_ff"] for row in mine if row["tune"] == low]),
            varactor_high=mean([row["varactor_ff"] for row in mine if row["tune"] == high]),
            bank={code: mean([row["bank_ff"] for row in mine if row["code"] == code])
                  for code in sorted({row["code"] for row in mine})},
            wiring=(min(row["wiring_ff"] for row in mine), max(row["wiring_ff"] for row in mine)),
            swing=(min(row["amp_vpk"] for row in mine), max(row["amp_vpk"] for row in mine)),
            bench={figure: mine[0][figure] for figure in MARGINS if figure in mine[0]},
            range=(min(row["freq_mhz"] for row in mine), max(row["freq_mhz"] for row in mine)),
            worst_error=max((row["error"] for row in mine), key=abs))
    return result


def table_text(result, wiring):
    lines = [f".. Generated by {COMMAND}; run it again rather than editing this file.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - condition", "     - swing (V peak)", "     - pair (fF)",
             "     - varactor at -0.6 V (fF)", "     - varactor at +0.6 V (fF)"]
    codes = sorted(next(iter(result.values()))["bank"])
    lines += [f"     - bank, code {code} (fF)" for code in codes]
    lines += ["     - wiring (fF)", "     - resonance against the bench, worst"]
    for name, figures in result.items():
        lines += [f"   * - {name}", f"     - {figures['swing'][0]:.2f} to {figures['swing'][1]:.2f}",
                  f"     - {figures['pair'][0]:.0f} to {figures['pair'][1]:.0f}",
                  f"     - {figures['varactor_low']:.0f}", f"     - {figures['varactor_high']:.0f}"]
        lines += [f"     - {figures['bank'][code]:.0f}" for code in codes]
        lines += [f"     - {figures['wiring'][0]:.1f} to {figures['wiring'][1]:.1f}",
                  f"     - {figures['worst_error']:+.2%}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - condition", "     - range (MHz)"]
    lines += [f"     - ``{figure}``" for figure in MARGINS]
    for name, figures in result.items():
        lines += [f"   * - {name}", f"     - {figures['range'][0]:.1f} to {figures['range'][1]:.1f}"]
        lines += [f"     - {MARGINS[figure].format(figures['bench'][figure])}" for figure in MARGINS]
    lines += ["", f"Extracted wiring capacitance on each tank node: {wiring['outp']:.2f} fF on ``outp`` and "
              f"{wiring['outn']:.2f} fF on ``outn``."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--conditions", help="comma-separated names, default all seven")
    parser.add_argument("--workers", type=int, help="parallel runs (default: the cores this process may use)")
    parser.add_argument("--netlist", type=Path, help="the extracted netlist (default: signoff extract)")
    parser.add_argument("--no-table", action="store_true", help="print only, leave the datasheet's table alone")
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of an earlier run where every one is there")
    arguments = parser.parse_args(argv)

    try:
        everything = conditions()
        wanted = arguments.conditions.split(",") if arguments.conditions else list(everything)
        unknown = [name for name in wanted if name not in everything]
        if unknown:
            raise BudgetError("unknown conditions: " + ", ".join(unknown))
        extracted = arguments.netlist or sim.extract(ROOT, "signoff/vco.toml", "vco")
        text = Path(extracted).read_text()
        wiring = wiring_per_side(text)
        print(f"wiring_outp_ff = {wiring['outp']:.3f}\nwiring_outn_ff = {wiring['outn']:.3f}", flush=True)
        split, counts = split_tank(text)
        RUNS.mkdir(parents=True, exist_ok=True)
        netlist_path = RUNS / "vco_parts.spice"
        netlist_path.write_text(split)
        print("elements on the tank: " + ", ".join(f"{part} {count}" for part, count in counts.items()), flush=True)
        workers = arguments.workers or len(os.sched_getaffinity(0))
        rows = []
        for name in wanted:
            print(f"vco_capacitance: {name}", flush=True)
            rows += run_condition(name, everything[name], netlist_path, workers, reuse=arguments.reuse)
    except (BudgetError, sim.SimulationError, OSError) as error:
        print(f"vco_capacitance: FAILED: {error}", file=sys.stderr)
        return 1

    with open(RUNS / "parts.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    result = summary(rows)
    for name, figures in result.items():
        bank = " ".join(f"{value:.0f}" for value in figures["bank"].values())
        print(f"{name}: pair {figures['pair'][0]:.0f}-{figures['pair'][1]:.0f} fF, varactor {figures['varactor_low']:.0f} "
              f"/ {figures['varactor_high']:.0f} fF, bank {bank} fF, wiring {figures['wiring'][0]:.1f}-"
              f"{figures['wiring'][1]:.1f} fF, worst resonance error {figures['worst_error']:+.2%}")
    if not arguments.no_table:
        TABLE.write_text(table_text(result, wiring))
        print(f"wrote {TABLE.relative_to(ROOT)}")
    worst = max((row["error"] for row in rows), key=abs)
    met = abs(worst) <= RESONANCE_TOLERANCE
    print(f"vco_capacitance: resonance from the parts against the tuning bench, worst {worst:+.2%}, "
          + ("within" if met else "NOT within") + f" {RESONANCE_TOLERANCE:.0%}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
