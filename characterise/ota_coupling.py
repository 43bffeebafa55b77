"""Coupling between the OTA's nets in its extraction, half against half"""

import argparse
import re
import shutil
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks.ota import PARTNERS  # noqa: E402
from saket import sim  # noqa: E402

RUNS = ROOT / "build" / "characterise" / "ota_coupling"
CONFIG = "signoff/ota.toml"
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)[fF]?$")
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}
SHOWN_FF = 2.0


class CouplingError(RuntimeError):
    pass


def couplings(netlist):
    """Capacitance in fF between each pair of nets, summed over the netlist's capacitors."""
    found = defaultdict(float)
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        match = VALUE.match(words[3]) if len(words) > 3 else None
        if not match:
            raise CouplingError(f"line {number}: '{line.strip()}' is not a capacitor with a value")
        found[tuple(sorted(words[1:3]))] += float(match.group(1)) * SCALE[match.group(2)]
    if not found:
        raise CouplingError("the netlist holds no capacitor")
    return dict(found)


def mirrored(net):
    both = dict(PARTNERS) | {value: key for key, value in PARTNERS.items()}
    return both.get(net, net)


def uneven(found, least=SHOWN_FF):
    """Rows (net, other, fF, partner, its other, fF) for each coupling of a left net that either half holds above
    least, the larger first; each pair of nets once, and a net's coupling to its own partner left out."""
    rows, done = [], set()
    others = sorted({net for pair in found for net in pair})
    for net in PARTNERS:
        done.add(net)
        for other in others:
            if other in (net, mirrored(net)) or other in done:
                continue
            here = found.get(tuple(sorted((net, other))), 0.0)
            there = found.get(tuple(sorted((mirrored(net), mirrored(other)))), 0.0)
            if max(here, there) >= least:
                rows.append((net, other, here, mirrored(net), mirrored(other), there))
    return sorted(rows, key=lambda row: -max(row[2], row[5]))


def main():
    parser = argparse.ArgumentParser(description="Print the OTA's extracted coupling, half against half")
    parser.add_argument("--netlist", help="an extracted netlist to read instead of signoff extract's")
    args = parser.parse_args()
    if args.netlist:
        source = Path(args.netlist)
    else:
        RUNS.mkdir(parents=True, exist_ok=True)
        source = RUNS / "ota.spice"
        shutil.copy(sim.extract(ROOT, CONFIG, "ota"), source)
    for net, other, here, partner, its_other, there in uneven(couplings(source.read_text())):
        print(f"{net}-{other} {here:.2f} fF, {partner}-{its_other} {there:.2f} fF", flush=True)


if __name__ == "__main__":
    main()
