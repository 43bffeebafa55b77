#!/usr/bin/env python3
"""VCO tuning grid: a transient at each bank code and tuning voltage, in parallel runs"""

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saket import netlist, sim  # noqa: E402

POST = ROOT / "benches" / "post" / "tuning.py"
WAVE = "tuning.txt"
CELL = "vco"
PORTS = "vdd 0 outp outn tune_p tune_n b0 b1 b2 vdd"
CODES = tuple(range(8))
COMMON_V = 0.6
REFERENCE = 403.5e6

# Sign-off runs the ends of the tuning range only, because the whole grid does not fit the VCO's time budget;
# characterise/tuning_curves.py runs all five points.
TUNE_V = (-0.6, 0.6)
GRID_V = (-0.6, -0.3, 0.0, 0.3, 0.6)

# Length and step. After the kick the varactor gates' means relax through their lines and the divider's
# taps. Over the corners and crossings the ends of the range settle (their last 30 cycles against the 30
# before) within 108 cycles and the five-point grid within 118, and 120 cycles read each frequency within
# 0.17 MHz of 160 (characterise/crossings.py). 30 points a
# cycle with the post script's trapezoidal correction read 0.11 % above a run at four times the points.
CYCLES = 120
PER_CYCLE = 30

# kick: 4 mA for 0.1 ns, 0.4 pC, 1 ns after the operating point
KICK_A = 4e-3
KICK_S = 100e-12
KICK_EDGE = 10e-12
KICK_DELAY = 1e-9


def probes(netlist_path):
    """ngspice names, seen from the bench, of every net on a transistor terminal but the supply and ground."""
    nets = netlist.terminal_nets(netlist_path, CELL)
    ports = dict(zip(netlist.read_netlist(netlist_path).ports[CELL], PORTS.split()))
    return sorted({ports.get(net, f"xvco.{net}") for net in nets} - {"0", "vdd"})


def rail_lines(names):
    """Control lines that make top and bottom the greatest and least of the named voltages at each time."""
    first, *others = names
    lines = [f"let top = v({first})", f"let bottom = v({first})"]
    for name in others:
        lines.append(f"let top = (top + v({name}) + abs(top - v({name}))) / 2")
        lines.append(f"let bottom = (bottom + v({name}) - abs(bottom - v({name}))) / 2")
    return lines


def point_deck(header, netlist_path, code, tune, names, cycles=CYCLES, per_cycle=PER_CYCLE):
    bits = [f"vb{bit} b{bit} 0 {{vdd}}" if code >> bit & 1 else f"vb{bit} b{bit} 0 0" for bit in range(3)]
    rails = "\n".join(rail_lines(names))
    return f"""* VCO tuning point: code {code}, tune_p - tune_n {tune:+.3f} V
.include "{header}"
.include "{netlist_path}"
.option method=trap

xvco {PORTS} {CELL}
vsupply vdd 0 {{vdd}}
{chr(10).join(bits)}
vtune_p tune_p 0 {COMMON_V + tune / 2:.6g}
vtune_n tune_n 0 {COMMON_V - tune / 2:.6g}
xtank outp outn 0 board_tank

* kick the tank from the operating point
ikick outp outn pulse(0 {KICK_A:g} {KICK_DELAY:g} {KICK_EDGE:g} {KICK_EDGE:g} {KICK_S - KICK_EDGE:g} 1)

.control
let period = {1 / REFERENCE!r}
let step = period / {per_cycle}
let stop = {cycles} * period
tran $&step $&stop 0 $&step
{rails}
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata {WAVE} v(outp) v(outn) v(vdd) top bottom
.endc
.end
"""


def folder_name(code, tune):
    return f"code{code}_{tune:+.2f}"


def run_point(deck, folder):
    """One point in its own folder. A waveform left by an earlier run is removed first, because a deck
    that ends without writing one would otherwise be measured on the old one."""
    (Path(folder) / WAVE).unlink(missing_ok=True)
    sim.run(deck, folder, "point", timeout=3600)


def run_grid(folder, header, netlist_path, codes=CODES, tunes=TUNE_V, cycles=CYCLES, per_cycle=PER_CYCLE, workers=None):
    """Write grid.txt and run every point in its own folder, one ngspice thread each; raise on any failure.
    Return the CPU time of the runs in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = probes(netlist_path)
    points = [(code, tune) for code in codes for tune in tunes]
    (folder / "grid.txt").write_text("# code tune_v folder\n" + "".join(
        f"{code} {tune:+.3f} {folder_name(code, tune)}\n" for code, tune in points))

    def one(point):
        code, tune = point
        run_point(point_deck(header, netlist_path, code, tune, names, cycles, per_cycle), folder / folder_name(code, tune))
        print(f"tuning: code {code} at {tune:+.2f} V done", file=sys.stderr, flush=True)

    workers = workers or len(os.sched_getaffinity(0))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(workers) as pool:
        failures = []
        for point, future in [(point, pool.submit(one, point)) for point in points]:
            try:
                future.result()
            except sim.SimulationError as error:
                failures.append(f"code {point[0]} at {point[1]:+.2f} V: {error}")
    if failures:
        raise sim.SimulationError("; ".join(failures))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def voltages(text):
    try:
        values = tuple(float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of voltages") from None
    if len(values) < 2:
        raise argparse.ArgumentTypeError("give two or more tuning voltages")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tune", type=voltages, default=TUNE_V, help="tune_p - tune_n in V, comma separated")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="run length in cycles of 403.5 MHz")
    parser.add_argument("--per-cycle", type=int, default=PER_CYCLE, help="largest time step, as points a cycle")
    parser.add_argument("--workers", type=int, help="parallel runs (default: the cores this process may use)")
    sim.command_options(parser)
    arguments = parser.parse_args(argv)

    # take what signoff gives
    try:
        folder, header, cells = sim.command_paths(arguments)
    except sim.SimulationError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    # run the grid, then measure it
    try:
        seconds = run_grid(folder, header, cells, CODES, arguments.tune, arguments.cycles, arguments.per_cycle,
                           arguments.workers)
    except (sim.SimulationError, netlist.NetlistError, OSError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    print(f"* {len(CODES) * len(arguments.tune)} points in {seconds:.0f} s of CPU")
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
