"""VCO frequency and amplitude against the tank by hand"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saket import sim  # noqa: E402

BENCH = ROOT / "build" / "benches" / "osc.spice"
BOARD = ROOT / "benches" / "board.spice"
POST = ROOT / "benches" / "post" / "osc.py"
RUNS = ROOT / "build" / "characterise" / "vco_hand"
COMMAND = "make build/benches/osc.spice && python3 characterise/vco_hand.py"

# name, process, supply, temperature, passives, inductor scale, added series loss
TYPICAL = ("typical", "tt", 1.2, 37, "typ", 1.0, 0.0)
SLOW = ("slow", "ss", 1.08, 85, "wcs", 1.02, 12.0)

FREQUENCY_TOLERANCE = 0.03
AMPLITUDE_TOLERANCE = 0.20
PERIOD = 1 / 403.5e6
CYCLES = 440
TAIL_SENSE = "vtail_sense"


class HandError(RuntimeError):
    pass


def bench_parts(path=BENCH):
    """The osc bench's instances and sources, and its cells with an ammeter in the pair's tail."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path} is missing; run make build/benches/osc.spice")
    text = path.read_text()
    if ".control" not in text or ".endc" not in text:
        raise HandError(f"{path} has no control block")
    sources = text.split("\n", 1)[1].split(".control", 1)[0]
    cells = text.split(".endc", 1)[1]
    pair = re.compile(r"^(x1 outp outn) tail (vdd vss cross_pair_vco)$", re.M)
    if len(pair.findall(cells)) != 1:
        raise HandError(f"{path}: no single cross_pair_vco instance on the tail net")
    cells = pair.sub(rf"\1 tail_sense \2\n{TAIL_SENSE} tail_sense tail 0", cells)
    return sources, cells


def corner_lines(condition):
    name, process, vdd, temp, passives, scale, loss = condition
    return (f"* VCO hand check, {name}\n" + sim.header(process, vdd, temp, passives, passives)
            + f".param ind_scale={scale} ind_rloss={loss}\n.include {BOARD}\n")


def transient_deck(condition, parts):
    sources, cells = parts
    sources = re.sub(r"^xvco vdd 0 outp outn ", "xvco vdd 0 chip_p chip_n ", sources, flags=re.M)
    start = (CYCLES - 100) * PERIOD
    return corner_lines(condition) + sources + cells + f"""
vsense_p outp chip_p 0
vsense_n outn chip_n 0
.control
let period = {PERIOD!r}
let stop = {CYCLES} * period
let step = period / 20
tran $&step $&stop 0 $&step
let top = v(vdd) * 0
let bottom = top
set wr_singlescale
set wr_vecnames
option numdgt = 7
wrdata osc.txt v(outp) v(outn) i(vsupply) v(vdd) top bottom
let voltage = v(outp) - v(outn)
let current = (i(vsense_p) - i(vsense_n)) / 2
wrdata chip.txt voltage current
meas tran tail_a avg i(v.xvco.{TAIL_SENSE}) from={start!r} to=$&stop
let tail_ua = tail_a * 1e6
echo tail_ua = $&tail_ua
.endc
.end
"""


def admittance_deck(condition, parts, frequency, common, whole=True):
    """Differential admittance at one frequency, tank nodes held at a common mode: the whole VCO, or only
    its varactor and bank, which with the board make the tank that the pair drives."""
    if whole:
        duts = "xvco vdd 0 outp outn tune_p tune_n 0 0 vdd vdd vco"
    else:
        duts = ("xvar outp outn tune_p tune_n vmid vdd 0 varactor_vco\n"
                "xbank outp outn 0 0 vdd vmid vdd 0 cap_bank_vco")
    return corner_lines(condition) + parts[1] + f"""
{duts}
vsupply vdd 0 {{vdd}}
vtune_p tune_p 0 0.6
vtune_n tune_n 0 0.6
vcm cm 0 {common!r}
vdrive_p outp cm dc 0 ac 0.5
vdrive_n outn cm dc 0 ac 0.5 180
.control
ac lin 1 {frequency!r} {frequency!r}
let y = (i(vdrive_n) - i(vdrive_p)) / 2
let g_us = real(y) * 1e6
let c_ff = imag(y) / (2 * pi * {frequency!r}) * 1e15
echo g_us = $&g_us
echo c_ff = $&c_ff
.endc
.end
"""


def fundamentals(path, frequency, cycles=20):
    """Fundamental phasors of voltage and current over the last whole cycles of a run."""
    import numpy as np

    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise HandError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise HandError(f"{path}: expected columns time, voltage, current")
    time, voltage, current = data.T
    period = 1 / frequency
    if time[-1] < (cycles + 1) * period:
        raise HandError(f"{path}: shorter than {cycles + 1} cycles")
    grid = np.linspace(time[-1] - cycles * period, time[-1], cycles * 200, endpoint=False)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.mean(np.interp(grid, time, voltage) * phasor), 2 * np.mean(np.interp(grid, time, current) * phasor)


def board_values(path=BOARD):
    """Coil, bond wire, pad and winding values from the board model."""
    text = Path(path).read_text()
    values = {}
    for name in ("l", "c1", "bond", "pad"):
        match = re.search(rf"\b{name}=([\d.]+)([nfp]?)\b", text)
        if not match:
            raise HandError(f"{path}: no value for {name}")
        values[name] = float(match.group(1)) * {"n": 1e-9, "f": 1e-15, "p": 1e-12, "": 1.0}[match.group(2)]
    return values


def hand_frequency(chip_ff, scale, board):
    """1 / (2 pi sqrt(L C)) with the coil and both bond wires in series, pads and winding in parallel."""
    inductance = board["l"] * scale + 2 * board["bond"]
    capacitance = chip_ff * 1e-15 + board["pad"] / 2 + board["c1"]
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e6


def board_conductance(frequency, scale, loss, board_path=BOARD):
    """Parallel conductance of the coil branch at one frequency, from its series loss."""
    text = Path(board_path).read_text()
    series = float(re.search(r"\br2=([\d.]+)m\b", text).group(1)) * 1e-3 + loss
    series += float(re.search(r"\bk=([\d.eE+-]+)", text).group(1)) * math.sqrt(403.5e6)
    board = board_values(board_path)
    reactance = 2 * math.pi * frequency * (board["l"] * scale + 2 * board["bond"])
    return series / (series ** 2 + reactance ** 2)


def hand_amplitude(tail_ua, chip_us, board_s):
    """4 / pi times the tail current times the tank's parallel resistance."""
    resistance = 1 / (chip_us * 1e-6 + board_s)
    return 4 / math.pi * tail_ua * 1e-6 * resistance, resistance


def post(folder):
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    if done.returncode:
        raise HandError(f"osc post failed in {folder}: {done.stderr.strip()}")
    return sim.figures(done.stdout)


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise HandError("missing figures: " + ", ".join(missing))
    return [found[name] for name in names]


def check(condition, runs=RUNS, bench=BENCH):
    """Transient figures, the AC tank at the same bias, and the hand values, for one corner."""
    parts = bench_parts(bench)
    name, scale, loss = condition[0], condition[5], condition[6]
    folder = Path(runs) / name

    # oscillate, and measure with the bench's own script
    output = sim.run(transient_deck(condition, parts), folder, "osc")
    figures = post(folder)
    freq, amp, supply = need(figures, "freq_mhz", "amp_vpk", "supply_ua")
    (tail,) = need(sim.figures(output), "tail_ua")

    # mean tank common mode while oscillating
    common = transient_common(folder / "osc.txt")

    # chip capacitance small-signal at that common mode, and at the fundamental of the oscillation itself
    small = sim.figures(sim.run(admittance_deck(condition, parts, freq * 1e6, common), folder, "ac"))
    (small_ff,) = need(small, "c_ff")
    voltage, current = fundamentals(folder / "chip.txt", freq * 1e6)
    large_ff = (current / voltage).imag / (2 * math.pi * freq * 1e6) * 1e15

    # tank loss: board, varactor and bank, without the pair
    passive = sim.figures(sim.run(admittance_deck(condition, parts, freq * 1e6, common, whole=False), folder, "tank"))
    (passive_us,) = need(passive, "g_us")

    board = board_values()
    hand_amp, resistance = hand_amplitude(tail, passive_us, board_conductance(freq * 1e6, scale, loss))
    return dict(freq_mhz=freq, ac_freq_mhz=hand_frequency(small_ff, scale, board),
                large_freq_mhz=hand_frequency(large_ff, scale, board), amp_vpk=amp, hand_amp_vpk=hand_amp,
                fundamental_vpk=abs(voltage), supply_ua=supply, tail_ua=tail, small_ff=small_ff, large_ff=large_ff,
                tank_us=passive_us,
                rp_kohm=resistance / 1e3, common_v=common)


def transient_common(path):
    """Mean of the two tank nodes over the last 100 cycles of the oscillation run."""
    import numpy as np

    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0]
    grid = np.linspace(time[-1] - 100 * PERIOD, time[-1], 20000)
    return float(np.mean(np.interp(grid, time, (data[:, 1] + data[:, 2]) / 2)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--runs", type=Path, default=RUNS)
    args = parser.parse_args(argv)

    # frequency at typical, amplitude at slow where the tail current limits it
    try:
        results = {}
        for condition in (TYPICAL, SLOW):
            print(f"vco_hand: running {condition[0]}", flush=True)
            results[condition[0]] = check(condition, args.runs, args.bench)
            print("  " + ", ".join(f"{key} = {value:.4g}" for key, value in results[condition[0]].items()), flush=True)
    except (HandError, sim.SimulationError) as error:
        print(f"vco_hand: FAILED: {error}", file=sys.stderr)
        return 1

    typical, slow = results["typical"], results["slow"]
    freq_error = typical["freq_mhz"] / typical["large_freq_mhz"] - 1
    ac_error = typical["freq_mhz"] / typical["ac_freq_mhz"] - 1
    amp_error = slow["amp_vpk"] / slow["hand_amp_vpk"] - 1
    print(f"vco_hand: typical frequency {typical['freq_mhz']:.2f} MHz against {typical['large_freq_mhz']:.2f} MHz "
          f"by hand with the capacitance at the fundamental ({freq_error:+.1%}) and {typical['ac_freq_mhz']:.2f} MHz with the "
          f"small-signal one ({ac_error:+.1%}); slow amplitude {slow['amp_vpk']:.3f} V against {slow['hand_amp_vpk']:.3f} V "
          f"by hand ({amp_error:+.1%})")
    met = abs(freq_error) <= FREQUENCY_TOLERANCE and abs(amp_error) <= AMPLITUDE_TOLERANCE
    print("vco_hand: " + ("within" if met else "NOT within") + " 3 % and 20 %")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
