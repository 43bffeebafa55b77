"""Common-mode loop gain of the extracted OTA by voltage injection"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from characterise.vco_capacitance import CROSSINGS  # noqa: E402
from saket import sim  # noqa: E402

LIMITS = ROOT / "signoff" / "ota.limits.toml"
CONFIG = "signoff/ota.toml"
RUNS = ROOT / "build" / "characterise" / "ota_cm_loop"
COMMAND = "python3 characterise/ota_cm_loop.py"

# the error amplifier's gates on vsense are moved to vsense_g, behind the injecting source
INJECTED = "vsense_g"
SOURCE = f"vinject {INJECTED} vsense dc 0 ac 1"

BENCH = """* common-mode loop gain, loaded as the ac bench is
xota vdd 0 inp inn outp outn vcm ota
vsupply vdd 0 {vdd}
vref vcm 0 0.6
vin_cm cm 0 0.6
ep inp fbp vid 0 0.5
en inn fbn vid 0 -0.5
vid vid 0 0
lp outn fbp 1e9
cp fbp cm 1
ln outp fbn 1e9
cn fbn cm 1
cload_p outp 0 2p
cload_n outn 0 2p
rload outp outn 1meg
.option klu
.control
set wr_vecnames
set wr_singlescale
ac dec 50 1 1e9
let loop = -v(xota.vsense) / v(xota.vsense_g)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
wrdata ac.txt gain_db phase_deg
.endc
.end
"""


class LoopError(RuntimeError):
    pass


def injected(netlist):
    """The extracted netlist with a voltage source in series with the error amplifier's vsense gates.

    Those are the MOS whose terminals hold both vsense and the amplifier's tail etail; the start-up sensor's gate
    stays on vsense, where its load belongs to the loop.
    """
    lines, moved = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "vsense" in words[1:4] and "etail" in words[1:4]:
            words = [INJECTED if word == "vsense" else word for word in words]
            line, moved = " ".join(words), moved + 1
        lines.append(line)
    if not moved:
        raise LoopError("no MOS with its gate on vsense and a terminal on etail in the netlist")
    text = "\n".join(lines) + "\n"
    if text.count("\n.ends") != 1:
        raise LoopError("the netlist holds no single subcircuit")
    return text.replace("\n.ends", f"\n{SOURCE}\n.ends", 1), moved


def run(condition, netlist, folder):
    """Unity-gain frequency in MHz and phase margin in degrees of the loop at one condition."""
    here = Path(folder) / condition["name"]
    here.mkdir(parents=True, exist_ok=True)
    (here / "ota.spice").write_text(netlist)
    deck = sim.corner_header(condition) + f'.include "{here / "ota.spice"}"\n' + BENCH.replace("{vdd}", str(condition["vdd"]))
    sim.run(deck, here, "loop")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "ac.py"), str(here)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode:
        raise LoopError(f"{condition['name']}: {done.stderr.strip()}")
    return sim.figures(done.stdout)


def conditions():
    corners = sim.corners(LIMITS)
    return [corners[name] for name in ("typical", "slow", "fast")] + list(CROSSINGS.values())


def main():
    parser = argparse.ArgumentParser(description="Measure the OTA's common-mode loop on its extracted netlist")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--netlist", help="an extracted netlist to use instead of signoff extract's")
    args = parser.parse_args()
    runs = Path(args.runs)
    runs.mkdir(parents=True, exist_ok=True)
    if args.netlist:
        source = Path(args.netlist)
    else:
        source = runs / "ota.spice"
        shutil.copy(sim.extract(ROOT, CONFIG, "ota"), source)
    netlist, moved = injected(source.read_text())
    print(f"{source}: {moved} error-amplifier devices moved behind the injection")
    for condition in conditions():
        found = run(condition, netlist, runs)
        print(f"{condition['name']}: unity gain {found['ugb_mhz']:.3f} MHz, phase margin {found['pm_deg']:.1f} deg, "
              f"loop gain {found['gain_db']:.1f} dB at 1 Hz", flush=True)


if __name__ == "__main__":
    main()
