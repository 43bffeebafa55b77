"""Bank terminal voltages with the old off-switch bias"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saket import sim  # noqa: E402

NETLIST = ROOT / "build" / "netlists" / "cap_bank_vco.spice"
RUNS = ROOT / "build" / "characterise" / "bank_old_bias"
COMMAND = "make build/netlists/cap_bank_vco.spice && python3 characterise/bank_old_bias.py"
FAST = ("ff", 1.32, -20, "bcs", "bcs")
CYCLES = 20
FREQUENCY = 403.5e6
NODES = [f"{kind}{bit}" for kind in ("dp", "dn", "bias") for bit in range(3)]


class StudyError(RuntimeError):
    pass


def netlists(path=NETLIST):
    """The product's subcircuit and a copy whose inverters pull the off nodes to vdd instead of vmid."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; run make build/netlists/cap_bank_vco.spice")
    text = path.read_text()
    inverters = re.findall(r"^XMPI\d\s+\S+\s+\S+\s+vmid\s+vdd\s+sg13_lv_pmos\b.*$", text, flags=re.M)
    if len(inverters) != 3:
        raise StudyError(f"{path}: found {len(inverters)} PMOS inverters with their source on vmid, expected 3")
    old = text.replace(".subckt cap_bank_vco ", ".subckt cap_bank_old ")
    for line in inverters:
        old = old.replace(line, re.sub(r"\svmid\s+vdd\s", " vdd vdd ", line, count=1))
    return text, old


def deck(product, old, corner=FAST):
    """Both banks side by side under the same drive, every code, with each code's excess printed."""
    lines = ["* capacitor bank, product bias against the old bias", sim.header(*corner), product, old,
             "vsupply vdd 0 {vdd}", "vvmid vmid 0 0.6", "vcm cm 0 0.6"]
    for bit in range(3):
        lines.append(f"vb{bit} b{bit} 0 0")
    for cell in ("new", "old"):
        lines += [f"x{cell} {cell}_p {cell}_n b0 b1 b2 vmid vdd 0 cap_bank_{'vco' if cell == 'new' else 'old'}",
                  f"v{cell}_p {cell}_p cm sin(0 0.5 {FREQUENCY:g})",
                  f"v{cell}_n {cell}_n cm sin(0 -0.5 {FREQUENCY:g})"]
    lines += [".control", "op", 'set supply = "$&v(vdd)"', "foreach code 0 1 2 3 4 5 6 7", "  let c = $code",
              "  let level0 = (c - 2 * floor(c / 2)) * $supply",
              "  let level1 = (floor(c / 2) - 2 * floor(c / 4)) * $supply",
              "  let level2 = floor(c / 4) * $supply"]
    lines += [f"  alter vb{bit} dc = $&level{bit}" for bit in range(3)]
    lines += [f"  let stop = {CYCLES} / {FREQUENCY:g}", f"  let step = 1 / {FREQUENCY:g} / 200", "  tran $&step $&stop",
              "  let half = $supply / 2"]
    for cell in ("new", "old"):
        lines.append("  let worst = -1")
        for node in [f"x{cell}.{name}" for name in NODES]:
            lines += [f"  let e = vecmax(abs(v({node}) - half)) - half", "  let worst = (worst + e + abs(worst - e)) / 2"]
        lines.append(f"  echo excess_{cell}_$code = $&worst")
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def excesses(text):
    """Excess per code for each bias; every code must be there."""
    found = sim.figures(text)
    result = {}
    for cell in ("new", "old"):
        missing = [code for code in range(8) if f"excess_{cell}_{code}" not in found]
        if missing:
            raise StudyError(f"no excess printed for the {cell} bias at codes {missing}")
        result[cell] = [found[f"excess_{cell}_{code}"] for code in range(8)]
    return result


def main():
    product, old = netlists()
    print(f"running both biases at the fast corner, {CYCLES} cycles at each code", flush=True)
    found = excesses(sim.run(deck(product, old), RUNS, "bank_old_bias"))
    for cell, label in (("new", "product bias (off nodes to vmid)"), ("old", "old bias (off nodes to vdd)")):
        print(f"{label}: " + " ".join(f"{value:+.3f}" for value in found[cell]) + " V over codes 0 to 7")
        print(f"rail_excess_v_{cell} = {max(found[cell]):.4f}")
    print(f"command: {COMMAND}")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, sim.SimulationError) as error:
        print(f"bank_old_bias: {error}", file=sys.stderr)
        sys.exit(1)
