#!/usr/bin/env python3
"""VCO with and without wire resistance"""

import argparse
import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "characterise"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import tuning as tuning_post  # noqa: E402
import vco_capacitance as runner  # noqa: E402
from benches import tuning  # noqa: E402
from saket import bench, netlist, sim  # noqa: E402
from vco_hand import board_conductance, board_values  # noqa: E402

RUNS = ROOT / "build" / "characterise" / "vco_rc"
TABLE = ROOT / "doc" / "vco_rc_table.rst"
COMMAND = "python3 characterise/vco_rc.py"
CONFIG = ROOT / "signoff" / "vco.toml"
CELL = "vco"
NETLISTS = {"c": "capacitance only", "rc": "with resistance"}
CORNERS = ("typical", "slow")
CODES = (0, 7)
TUNES = (-0.6, 0.0, 0.6)
STARTUP_VDD = 1.08
OSC_FIGURES = ("settle_ns", "amp_vpk", "freq_mhz", "supply_ua")
TANK = ("outp", "outn")
TANK_COMMON_V = 0.6
FREQUENCY_LIMIT_MHZ = 0.5
SWING_LIMIT = 0.02
BY_NET_POINT = ("typical", 7, 0.6)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Magic ties floating pieces to ground through 1e12 ohm and more; those stay as they are in every variant.
FLOATING_OHM = 1e12
SHORT = "1m"

GROUPS = {
    "vdd": ("vdd",),
    "vss": ("vss",),
    "tank": ("outp", "outn"),
    "gates": ("x3_*",),
    "bank": ("x4_*",),
    "tail": ("tail", "x2_*"),
    "inputs": ("tune_p", "tune_n", "b0", "b1", "b2", "en", "vmid"),
    "none": (),
}


class StudyError(RuntimeError):
    pass


def rc_config(text):
    """The configuration with its extraction variable set to "rc", as signoff run -D extraction=rc sets it,
    because signoff extract takes no variables."""
    try:
        parsed = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"the configuration cannot be read: {error}") from None
    if parsed.get("library", {}).get("parasitics") != "$extraction" or parsed.get("vars", {}).get("extraction") != "c":
        raise StudyError('the configuration has no parasitics = "$extraction" with extraction = "c" under [vars]')
    result, count = re.subn(r'^extraction = "c"$', 'extraction = "rc"', text, flags=re.M)
    if count != 1 or tomllib.loads(result)["vars"]["extraction"] != "rc":
        raise StudyError('extraction = "c" is not a single line of [vars]')
    return result


def extract_both(folder=RUNS):
    """Magic's netlists without and with wire resistance, each copied into folder as soon as it is made."""
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "vco_rc.toml"
    config.write_text(rc_config(CONFIG.read_text()))
    checked = subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT,
                             capture_output=True, text=True)
    if checked.returncode:
        raise StudyError(f"signoff validate {config} failed: {checked.stdout}{checked.stderr}")

    # Both write build/extracted/vco.spice. The rc one goes first, so the signed-off netlist is the one left there.
    paths = {}
    for name, source in (("rc", config), ("c", CONFIG)):
        print(f"vco_rc: signoff extract {source.relative_to(ROOT)} {CELL}", flush=True)
        made = sim.extract(ROOT, str(source.relative_to(ROOT)), CELL)
        paths[name] = folder / f"vco_{name}.spice"
        shutil.copyfile(made, paths[name])
    return paths


def spice_value(word):
    match = VALUE.fullmatch(word)
    if not match:
        raise StudyError(f"'{word}' is not a value")
    return float(match.group(1)) * SCALES[match.group(2) and match.group(2).lower()]


def resistors(text):
    """Every resistor card as (line index, words, ohms)."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0][0] not in "Rr":
            continue
        if len(words) < 4:
            raise StudyError(f"line {index + 1}: '{line.strip()}' is not a resistor with two nodes and a value")
        try:
            found.append((index, words, spice_value(words[3])))
        except StudyError as error:
            raise StudyError(f"line {index + 1}: {error}") from None
    return found


def wire_count(text):
    return sum(ohms < FLOATING_OHM for _, _, ohms in resistors(text))


def check_kinds(texts, paths):
    """Refuse a swapped or unextracted pair of netlists."""
    if wire_count(texts["c"]):
        raise StudyError(f"{paths['c']} has wire resistors; give the capacitance-only extraction")
    if not wire_count(texts["rc"]):
        raise StudyError(f"{paths['rc']} has no wire resistor under {FLOATING_OHM:g} ohm; "
                         "give the extraction with parasitics = \"rc\"")


def base_net(node):
    return node.lower().split("__", 1)[0]


def group_of(nodes):
    for name, patterns in GROUPS.items():
        if any(fnmatch.fnmatchcase(base_net(node), pattern) for node in nodes for pattern in patterns):
            return name
    return None


def keep_only(text, group):
    """The rc netlist with every wire resistor outside one group set to 1 mohm; the text and the counts kept,
    shorted and in no group."""
    if group not in GROUPS:
        raise StudyError(f"no net group {group}")
    lines = text.splitlines()
    counts = Counter()
    for index, words, ohms in resistors(text):
        if ohms >= FLOATING_OHM:
            continue
        mine = group_of(words[1:3])
        if mine is None:
            counts["in no group"] += 1
        if mine == group:
            counts["kept"] += 1
            continue
        counts["shorted"] += 1
        lines[index] = " ".join(words[:3] + [SHORT] + words[4:])
    if GROUPS[group] and not counts["kept"]:
        raise StudyError(f"no wire resistor on the {group} nets")
    return "\n".join(lines) + "\n", counts


def on_tank(net):
    return base_net(net) in TANK


def without_pair(path, cell=CELL):
    """The netlist with the cross-coupled pair taken out: every MOS with a terminal on outp or outn, or on one
    of their pieces. Returns the text and the count of each kind taken out."""
    circuits = netlist.read_netlist(path)
    if cell not in circuits.ports:
        raise StudyError(f"{path} has no subcircuit {cell}")
    pair = [instance for instance in circuits[cell]
            if instance.model in netlist.MOS_MODELS and any(on_tank(net) for net in instance.nets)]
    if not pair:
        raise StudyError(f"{path}: no transistor of the pair on {' or '.join(TANK)}")
    lines = Path(path).read_text().splitlines()

    # drop each card with its continuation lines
    dropped = set()
    for instance in pair:
        index = instance.line - 1
        dropped.add(index)
        for later in range(index + 1, len(lines)):
            stripped = lines[later].strip()
            if stripped.startswith("+"):
                dropped.add(later)
            elif stripped and not stripped.startswith("*"):
                break
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    return "\n".join(kept) + "\n", Counter(netlist.MOS_MODELS[instance.model] for instance in pair)


def analysis_seconds(path):
    """ngspice's own count of the CPU seconds that its analyses took, from a run's output."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    found = ANALYSIS.findall(text)
    if not found:
        raise StudyError(f"{path}: no analysis time printed")
    try:
        return float(found[-1])
    except ValueError:
        raise StudyError(f"{path}: analysis time '{found[-1]}' is not a number") from None


def point_deck(header, netlist_path, code, tune, names):
    deck, count = re.subn(r"^(wrdata .*)$", r"\1\nrusage time", tuning.point_deck(header, netlist_path, code, tune, names),
                          flags=re.M)
    if count != 1:
        raise StudyError("the tuning deck has no single wrdata line")
    return deck


def measure_point(folder, code, tune):
    """Frequency, swing and CPU seconds of one tuning point's run; a point that does not settle into
    oscillation fails."""
    wave = bench.read_wave(Path(folder) / tuning.WAVE, tuning_post.COLUMNS, tuning_post.LEAST_ROWS)
    point = tuning_post.measure(wave, code, tune)
    if not point.oscillates:
        raise StudyError(f"{folder}: no settled oscillation ({point.cycles} cycles, {point.amp_vpk:.3f} V)")
    return dict(freq_mhz=float(point.freq_mhz), amp_vpk=float(point.amp_vpk),
                cpu_s=analysis_seconds(Path(folder) / "point.out"))


def run_point(header, netlist_path, names, code, tune, folder, reuse):
    if not (reuse and (Path(folder) / tuning.WAVE).is_file()):
        tuning.run_point(point_deck(header, netlist_path, code, tune, names), folder)
    return measure_point(folder, code, tune)


def run_osc(corner, netlist_path, vdd, folder, reuse):
    figures, _ = runner.run_osc(corner, netlist_path, folder, vdd=vdd, extra=["rusage time"], reuse=reuse)
    missing = [name for name in OSC_FIGURES if name not in figures]
    if missing:
        raise StudyError(f"osc post on {folder} printed no " + ", ".join(missing))
    if figures["freq_mhz"] <= 0:
        raise StudyError(f"{folder}: the oscillator did not start")
    return {name: figures[name] for name in OSC_FIGURES} | dict(cpu_s=analysis_seconds(Path(folder) / "osc.out"))


def admittance_deck(header, netlist_path, code, frequency):
    frequency = f"{float(frequency):.9g}"
    bits = "\n".join(f"vb{bit} b{bit} 0 {{vdd}}" if code >> bit & 1 else f"vb{bit} b{bit} 0 0" for bit in range(3))
    return f"""* VCO tank admittance without the pair: code {code}, zero tuning voltage
.include "{header}"
.include "{netlist_path}"

xvco {tuning.PORTS} {CELL}
vsupply vdd 0 {{vdd}}
{bits}
vtune_p tune_p 0 {tuning.COMMON_V}
vtune_n tune_n 0 {tuning.COMMON_V}

* tank nodes driven in antiphase
vcommon common 0 {TANK_COMMON_V}
vdrive_p outp common dc 0 ac 0.5
vdrive_n outn common dc 0 ac 0.5 180

.control
ac lin 1 {frequency} {frequency}
let admittance = (i(vdrive_n) - i(vdrive_p)) / 2
let g_us = real(admittance) * 1e6
let c_ff = imag(admittance) / (2 * pi * {frequency}) * 1e15
let drive_v = mag(v(outp) - v(outn))
echo g_us = $&g_us
echo c_ff = $&c_ff
echo drive_v = $&drive_v
rusage time
.endc
.end
"""


def read_admittance(output, where="the AC run"):
    """Conductance in uS and capacitance in fF printed by an admittance deck."""
    found = sim.figures(output)
    missing = [name for name in ("g_us", "c_ff", "drive_v") if name not in found]
    if missing:
        raise StudyError(f"{where} printed no " + ", ".join(missing))

    # KLU returns a wrong solution without a word on a singular matrix, such as a node fed only by a current
    # source, so the drive across the tank is read back.
    if abs(found["drive_v"] - 1) > 1e-3:
        raise StudyError(f"{where}: {found['drive_v']:g} V across the tank instead of 1 V, so the solution is wrong")
    return found["g_us"], found["c_ff"]


def tank_q(frequency, conductance, capacitance, scale, loss):
    """The chip's Q, and the tank's with the board's coil, from the chip's differential G (S) and C (F)."""
    if conductance <= 0 or capacitance <= 0:
        raise StudyError(f"chip conductance {conductance:g} S and capacitance {capacitance:g} F must be positive")
    omega = 2 * math.pi * frequency
    board = board_values()
    board_s = board_conductance(frequency, scale, loss)
    inductance = board["l"] * scale + 2 * board["bond"]
    resistance = 1 / (conductance + board_s)
    return dict(chip_q=omega * capacitance / conductance, board_us=board_s * 1e6, rp_kohm=resistance / 1e3,
                tank_q=resistance / (omega * inductance))


def run_tank(header, netlist_path, corner, code, frequency, folder, reuse):
    folder = Path(folder)
    out, deck = folder / "ac.out", admittance_deck(header, netlist_path, code, frequency)

    # reuse an output only from the same deck, because the frequency follows the tuning point
    earlier = folder / "ac.sp"
    if reuse and out.is_file() and earlier.is_file() and earlier.read_text() == deck:
        output = out.read_text(errors="replace")
    else:
        output = sim.run(deck, folder, "ac")
    g_us, c_ff = read_admittance(output, str(out))
    params = corner.get("params", {})
    quality = tank_q(frequency, g_us * 1e-6, c_ff * 1e-15, params.get("ind_scale", 1.0), params.get("ind_rloss", 0.0))
    return dict(freq_mhz=frequency / 1e6, g_us=g_us, c_ff=c_ff, cpu_s=analysis_seconds(out), **quality)


def frequency_shift(c_mhz, rc_mhz):
    """The change in MHz, and whether it is past the limit."""
    shift = rc_mhz - c_mhz
    return shift, abs(shift) > FREQUENCY_LIMIT_MHZ


def swing_shift(c_vpk, rc_vpk):
    """The change as a fraction of the capacitance-only swing, and whether it is past the limit."""
    if c_vpk <= 0:
        raise StudyError(f"a swing of {c_vpk:g} V cannot be compared")
    shift = rc_vpk / c_vpk - 1
    return shift, abs(shift) > SWING_LIMIT


def side_by_side(where, found, other):
    shifts = dict(frequency=frequency_shift(found["freq_mhz"], other["freq_mhz"]),
                  swing=swing_shift(found["amp_vpk"], other["amp_vpk"]))
    return [dict(where=where, figure=figure, c=found[key], rc=other[key], change=shifts[figure][0], past=shifts[figure][1])
            for figure, key in (("frequency", "freq_mhz"), ("swing", "amp_vpk"))]


def comparisons(points, oscs):
    """Each frequency and swing of both netlists, side by side, with its change."""
    rows = []
    for (name, corner, code, tune), found in points.items():
        if name == "c":
            rows += side_by_side(f"{corner}, code {code} at {tune:+.2f} V", found, points[("rc", corner, code, tune)])
    for (name, corner, vdd), found in oscs.items():
        if name == "c":
            rows += side_by_side(f"{corner}, osc at {vdd:g} V", found, oscs[("rc", corner, vdd)])
    return rows


def shown(figure, change):
    return f"{change:+.2f} MHz" if figure == "frequency" else f"{change * 100:+.2f} %"


def verdict(rows):
    """One line: whether resistance moves any frequency past 0.5 MHz or any swing past 2 %, with the largest."""
    parts = []
    for figure, limit in (("frequency", f"{FREQUENCY_LIMIT_MHZ:g} MHz"), ("swing", f"{SWING_LIMIT * 100:g} %")):
        mine = [row for row in rows if row["figure"] == figure]
        if not mine:
            raise StudyError(f"no {figure} to compare")
        largest = max(mine, key=lambda row: abs(row["change"]))
        moved = any(row["past"] for row in mine)
        parts.append(("a " if moved else "no ") + f"{figure} by more than {limit} (largest "
                     f"{shown(figure, largest['change'])}, {largest['where']})")
    return f"vco_rc: wire resistance moves {parts[0]} and {parts[1]}"


def describe(key):
    kind, *rest = key
    if kind == "point":
        name, corner, code, tune = rest
        return f"{name} {corner} code {code} at {tune:+.2f} V"
    if kind == "osc":
        name, corner, vdd = rest
        return f"{name} {corner} osc at {vdd:g} V"
    if kind == "tank":
        name, corner, code = rest
        return f"{name} {corner} tank at code {code}"
    corner, code, tune = BY_NET_POINT
    return f"rc {corner} code {code} at {tune:+.2f} V, {rest[0]} resistors kept"


def run_jobs(jobs, workers):
    """Run (key, callable) jobs in parallel, each printing a line as it ends, and return their results by key.
    Every job is let finish before a failure is raised, so a rerun with --reuse has the rest."""
    results, failures = {}, []

    def one(key, job):
        found = job()
        print(f"vco_rc: {describe(key)}: " + ", ".join(f"{name} {value:.4g}" for name, value in found.items()),
              flush=True)
        return found

    with ThreadPoolExecutor(workers) as pool:
        futures = [(key, pool.submit(one, key, job)) for key, job in jobs]
        for key, future in futures:
            try:
                results[key] = future.result()
            except (StudyError, runner.BudgetError, sim.SimulationError, bench.BenchError, netlist.NetlistError,
                    OSError) as error:
                failures.append(f"{describe(key)}: {error}")
    if failures:
        raise StudyError("; ".join(failures))
    return results


def of_kind(results, kind):
    return {key[1:]: found for key, found in results.items() if key[0] == kind}


def header_for(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(sim.corner_header(corner, [runner.BOARD]))
    return path


def list_table(title, headings, rows):
    lines = ["", f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


OSC_FORMS = dict(settle_ns=("start-up (ns)", 1), amp_vpk=("swing (V)", 3), freq_mhz=("frequency (MHz)", 2),
                 supply_ua=("supply current (uA)", 1))


def table_text(points, oscs, tanks, by_net, counts):
    text = [f".. Generated by {COMMAND}; run it again rather than editing this file."]

    # tuning points
    rows = []
    for (name, corner, code, tune), found in points.items():
        if name == "c":
            other = points[("rc", corner, code, tune)]
            rows.append([corner, code, f"{tune:+.1f}", f"{found['freq_mhz']:.2f}", f"{other['freq_mhz']:.2f}",
                         f"{frequency_shift(found['freq_mhz'], other['freq_mhz'])[0]:+.2f}",
                         f"{found['amp_vpk']:.3f}", f"{other['amp_vpk']:.3f}",
                         shown("swing", swing_shift(found["amp_vpk"], other["amp_vpk"])[0])])
    text += list_table(
        f"Tuning points of {tuning.CYCLES} cycles, capacitance only (C) and with wire resistance (RC), changes "
        f"counted past {FREQUENCY_LIMIT_MHZ:g} MHz and {SWING_LIMIT * 100:g} %",
        ["corner", "code", "tune_p - tune_n (V)", "C (MHz)", "RC (MHz)", "change (MHz)", "C swing (V)",
         "RC swing (V)", "swing change"], rows)

    # osc runs, one row per figure
    rows = []
    for (name, corner, vdd), found in oscs.items():
        if name == "c":
            other = oscs[("rc", corner, vdd)]
            for figure, (title, places) in OSC_FORMS.items():
                change = (shown("swing", swing_shift(found[figure], other[figure])[0]) if figure == "amp_vpk"
                          else f"{other[figure] - found[figure]:+.{places}f}")
                rows.append([corner, f"{vdd:g}", title, f"{found[figure]:.{places}f}", f"{other[figure]:.{places}f}",
                             change])
    text += list_table("Start-up runs of the osc bench", ["corner", "supply (V)", "figure", "C", "RC", "change"], rows)

    # tank Q
    rows = [[corner, code, NETLISTS[name], f"{found['freq_mhz']:.2f}", f"{found['c_ff']:.1f}", f"{found['g_us']:.2f}",
             f"{found['chip_q']:.1f}", f"{found['board_us']:.2f}", f"{found['rp_kohm']:.2f}", f"{found['tank_q']:.2f}"]
            for (name, corner, code), found in tanks.items()]
    text += list_table(
        f"Tank Q at zero tuning voltage, pair removed, tank nodes driven about {TANK_COMMON_V:g} V",
        ["corner", "code", "netlist", "frequency (MHz)", "chip C (fF)", "chip G (uS)", "chip Q", "board G (uS)",
         "R_p (kohm)", "tank Q"], rows)

    # one net group at a time
    if by_net:
        corner, code, tune = BY_NET_POINT
        base = by_net["none"]["freq_mhz"]
        rows = [[group, counts[group]["kept"], f"{found['freq_mhz']:.2f}", f"{found['freq_mhz'] - base:+.2f}"]
                for group, found in by_net.items()]
        for name, title, count in (("rc", "all", counts["all"]["kept"]), ("c", "capacitance-only netlist", 0)):
            found = points.get((name, corner, code, tune))
            if found:
                rows.append([title, count, f"{found['freq_mhz']:.2f}", f"{found['freq_mhz'] - base:+.2f}"])
        text += list_table(
            f"One net group's wire resistors kept, the others set to 1 mohm, {corner}, code {code} at {tune:+.1f} V",
            ["resistors kept", "count", "frequency (MHz)", "against none kept (MHz)"], rows)
    return "\n".join(text) + "\n"


def netlists(arguments):
    """Both netlists' paths and texts, extracted unless both are given."""
    paths = {"c": arguments.c_netlist, "rc": arguments.rc_netlist}
    if not all(paths.values()):
        made = extract_both()
        paths = {name: path or made[name] for name, path in paths.items()}
    paths = {name: Path(path).resolve() for name, path in paths.items()}
    texts = {}
    for name, path in paths.items():
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        texts[name] = path.read_text(errors="replace")
    check_kinds(texts, paths)
    return paths, texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated names (default typical,slow)")
    parser.add_argument("--workers", type=int, help="parallel runs (default: the cores this process may use)")
    parser.add_argument("--c-netlist", type=Path, help="the capacitance-only extraction (skips extracting)")
    parser.add_argument("--rc-netlist", type=Path, help="the extraction with wire resistance (skips extracting)")
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of an earlier run where they are there")
    parser.add_argument("--by-net", action="store_true", help="also run with one net group's resistors at a time")
    parser.add_argument("--no-table", action="store_true", help="print only, leave the table alone")
    arguments = parser.parse_args(argv)

    try:
        everything = runner.conditions()
        corners = [name for name in arguments.corners.split(",") if name]
        unknown = [name for name in corners if name not in everything]
        if unknown or not corners:
            raise StudyError("unknown corners: " + ", ".join(unknown) if unknown else "no corner given")
        workers = arguments.workers or len(os.sched_getaffinity(0))
        RUNS.mkdir(parents=True, exist_ok=True)
        paths, texts = netlists(arguments)

        # write the netlists without the pair
        tank_paths = {}
        for name, path in paths.items():
            text, kinds = without_pair(path)
            tank_paths[name] = RUNS / name / "vco_tank.spice"
            tank_paths[name].parent.mkdir(parents=True, exist_ok=True)
            tank_paths[name].write_text(text)
            print(f"vco_rc: {NETLISTS[name]}: {kinds['nmos']} NMOS and {kinds['pmos']} PMOS of the pair taken out "
                  "for the tank runs", flush=True)

        # queue tuning points and osc runs on both netlists
        jobs = []
        for name, path in paths.items():
            names = tuning.probes(path)
            for corner_name in corners:
                corner = everything[corner_name]
                folder = RUNS / name / corner_name
                header = header_for(folder, corner)
                for code in CODES:
                    for tune in TUNES:
                        where = folder / tuning.folder_name(code, tune)
                        jobs.append((("point", name, corner_name, code, tune),
                                     partial(run_point, header, path, names, code, tune, where, arguments.reuse)))
                for vdd in dict.fromkeys((corner["vdd"], STARTUP_VDD)):
                    jobs.append((("osc", name, corner_name, vdd),
                                 partial(run_osc, corner, path, vdd, folder / f"osc_{vdd:g}", arguments.reuse)))

        # queue one net group's resistors at a time
        counts = {}
        if arguments.by_net:
            corner_name, code, tune = BY_NET_POINT
            folder = RUNS / "by_net"
            header = header_for(folder, everything[corner_name])
            names = tuning.probes(paths["rc"])
            for group in GROUPS:
                text, counts[group] = keep_only(texts["rc"], group)
                path = folder / f"vco_{group}.spice"
                path.write_text(text)
                jobs.append((("by_net", group),
                             partial(run_point, header, path, names, code, tune, folder / group, arguments.reuse)))
            counts["all"] = Counter(kept=wire_count(texts["rc"]))
            print(f"vco_rc: {counts['none']['in no group']} wire resistors lie in no group, so only the whole rc "
                  "netlist has them", flush=True)

        print(f"vco_rc: {len(jobs)} runs on {workers} workers", flush=True)
        results = run_jobs(jobs, workers)
        points, oscs, by_net = of_kind(results, "point"), of_kind(results, "osc"), of_kind(results, "by_net")
        by_net = {key[0]: found for key, found in by_net.items()}

        # measure the tank at each zero-tuning point's frequency
        jobs = []
        for name in paths:
            for corner_name in corners:
                folder = RUNS / name / corner_name
                for code in CODES:
                    frequency = points[(name, corner_name, code, 0.0)]["freq_mhz"] * 1e6
                    jobs.append((("tank", name, corner_name, code),
                                 partial(run_tank, folder / "header.spice", tank_paths[name], everything[corner_name],
                                         code, frequency, folder / f"tank_code{code}", arguments.reuse)))
        tanks = of_kind(run_jobs(jobs, workers), "tank")
        rows = comparisons(points, oscs)
    except (StudyError, runner.BudgetError, sim.SimulationError, bench.BenchError, netlist.NetlistError,
            OSError) as error:
        print(f"vco_rc: FAILED: {error}", file=sys.stderr)
        return 1

    # print the comparison
    print("vco_rc: capacitance only -> with resistance")
    for row in rows:
        form = "{:.2f} MHz" if row["figure"] == "frequency" else "{:.3f} V"
        print(f"  {row['where']}, {row['figure']}: {form.format(row['c'])} -> {form.format(row['rc'])} "
              f"({shown(row['figure'], row['change'])}"
              + (", past the limit)" if row["past"] else ")"))
    for (name, corner, vdd), found in oscs.items():
        if name == "c":
            other = oscs[("rc", corner, vdd)]
            print(f"  {corner}, osc at {vdd:g} V: start-up {found['settle_ns']:.1f} -> {other['settle_ns']:.1f} ns, "
                  f"supply {found['supply_ua']:.1f} -> {other['supply_ua']:.1f} uA")
    for (name, corner, code), found in tanks.items():
        print(f"  tank, {corner}, code {code}, {NETLISTS[name]}: {found['freq_mhz']:.2f} MHz, chip {found['c_ff']:.1f} fF "
              f"and {found['g_us']:.2f} uS (Q {found['chip_q']:.1f}), board {found['board_us']:.2f} uS, "
              f"R_p {found['rp_kohm']:.2f} kohm, tank Q {found['tank_q']:.2f}")
    for group, found in by_net.items():
        print(f"  {group} resistors kept ({counts[group]['kept']}): {found['freq_mhz']:.2f} MHz")

    # report CPU by kind of run
    for name in paths:
        for kind, found in (("a tuning point", points), ("an osc run", oscs)):
            seconds = [value["cpu_s"] for key, value in found.items() if key[0] == name]
            print(f"vco_rc: {NETLISTS[name]}: {sum(seconds) / len(seconds):.1f} s of ngspice analysis CPU {kind}")

    if not arguments.no_table:
        TABLE.write_text(table_text(points, oscs, tanks, by_net, counts))
        print(f"wrote {TABLE.relative_to(ROOT)}")
    print(verdict(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
