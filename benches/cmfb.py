#!/usr/bin/env python3
"""OTA common-mode loop: a voltage-and-current (Tian) probe at the common-mode sense node, and a 20 mV step of
the common-mode reference"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saket import sim  # noqa: E402

POST = ROOT / "benches" / "post" / "cmfb.py"
CELL = "ota"
SENSE = "vsense"
GATES = "vsense_g"

# The probe: vprobe in series between the sense resistors' node and every gate on it, and iprobe into the
# resistors' side. The first AC run drives vprobe, the second iprobe.
PROBE = f"""vprobe {GATES} {SENSE} dc 0 ac 1
iprobe 0 {SENSE} dc 0 ac 0"""

# the reference steps by 20 mV at STEP_AT, and the run ends STEP_AT + SETTLE later
STEP_V = 0.02
STEP_AT = 200e-9
SETTLE = 3e-6
TIME_STEP = 0.5e-9

BENCH = f"""* OTA common-mode loop, loaded as the ac bench is
.include "{{header}}"
.include "{{netlist}}"

xota vdd 0 inp inn outp outn vcm {CELL}
vsupply vdd 0 {{{{vdd}}}}
* the common-mode reference, stepped by {STEP_V * 1e3:g} mV in the transient
vref vcm 0 dc 0.6 pulse(0.6 {0.6 + STEP_V:g} {STEP_AT:g} 1n 1n 1 2)
vin_cm cm 0 0.6
* the ac bench's inputs and its DC-only differential feedback: each output holds the opposite input at DC
* through 1 GH, shorted to the common mode at AC through 1 F
ep inp fbp vid 0 0.5
en inn fbn vid 0 -0.5
vid vid 0 0
lp outn fbp 1e9
cp fbp cm 1
ln outp fbn 1e9
cn fbn cm 1
* the VCO's tuning inputs: 2 pF on each output and 1 Mohm across them
cload_p outp 0 2p
cload_n outn 0 2p
rload outp outn 1meg
.option klu
.control
set wr_vecnames
set wr_singlescale
* run 1: the probe's voltage source drives
ac dec 50 10 1g
let va = v(xota.{SENSE})
let vb = v(xota.{GATES})
* run 2: the probe's current source drives
alter @v.xota.vprobe[acmag] = 0
alter @i.xota.iprobe[acmag] = 1
ac dec 50 10 1g
let ip = i(v.xota.vprobe)
let va_re = real(ac1.va)
let va_im = imag(ac1.va)
let vb_re = real(ac1.vb)
let vb_im = imag(ac1.vb)
let ip_re = real(ip)
let ip_im = imag(ip)
wrdata cmfb_ac.txt va_re va_im vb_re vb_im ip_re ip_im
* the step
tran {TIME_STEP:g} {STEP_AT + SETTLE:g}
let vocm = (v(outp) + v(outn)) / 2
let vref = v(vcm)
wrdata cmfb_step.txt vocm vref
.endc
.end
"""


class ProbeError(RuntimeError):
    pass


def probed(text, cell=CELL):
    """The netlist with the probe put in the cell: every MOS gate on the sense node moved behind the probe.

    The sense resistors and the wiring's capacitance stay on the sense node's side. Return the text and the
    number of gates moved; a cell that is missing or given twice, a sense node split by wire resistance, or no
    gate on the sense node is an error.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(starts) != 1:
        raise ProbeError(f"the netlist defines .subckt {cell} {len(starts)} times, not once")
    end = next((index for index in range(starts[0] + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise ProbeError(f".subckt {cell} has no .ends")

    # move the gates
    moved = 0
    for index in range(starts[0] + 1, end):
        words = lines[index].split()
        if not words or words[0][0] not in "Xx" or not any(word.startswith("sg13_lv_") for word in words):
            continue
        gate = words[2]
        if gate.startswith(SENSE + "__"):
            raise ProbeError(f"{words[0]}: the sense node is split by wire resistance ({gate}); "
                             "the probe needs one sense node")
        if gate == SENSE:
            words[2] = GATES
            lines[index] = " ".join(words)
            moved += 1
    if not moved:
        raise ProbeError(f"no MOS gate on {SENSE} in .subckt {cell}")
    return "\n".join(lines[:end] + PROBE.splitlines() + lines[end:]) + "\n", moved


def deck(header, netlist_path):
    """The bench; the supply is the header's vdd parameter."""
    return BENCH.format(header=header, netlist=netlist_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sim.command_options(parser)
    arguments = parser.parse_args(argv)

    # take what signoff gives
    try:
        folder, header, cells = sim.command_paths(arguments)
    except sim.SimulationError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1

    # put the probe in, run, then measure
    try:
        folder.mkdir(parents=True, exist_ok=True)
        text, moved = probed(cells.read_text())
        (folder / "ota_probed.spice").write_text(text)
        for name in ("cmfb_ac.txt", "cmfb_step.txt"):
            (folder / name).unlink(missing_ok=True)
        sim.run(deck(header, (folder / "ota_probed.spice").resolve()), folder, "cmfb")
    except (ProbeError, sim.SimulationError, OSError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    print(f"* {moved} gates moved behind the probe")
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
