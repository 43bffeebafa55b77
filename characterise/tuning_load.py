#!/usr/bin/env python3
"""Load of the VCO's tuning inputs on the loop filter"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks.gallery import VARACTORS  # noqa: E402
from saket import sim  # noqa: E402
from saket.models import oxide_capacitance  # noqa: E402

LIMITS = ROOT / "signoff" / "vco.limits.toml"
BOARD = ROOT / "benches" / "board.spice"
RUNS = ROOT / "build" / "characterise" / "tuning_load"
PORTS = "vdd 0 outp outn tune_p tune_n 0 0 vdd vdd"
FREQUENCY = 100e3
STEP = 0.05
TUNES = (-0.6, 0.0, 0.6)
LEAST_RESISTANCE = 1e6
MOST_CAPACITANCE = 2e-12


class LoadError(RuntimeError):
    pass


def deck(corner, netlist_path, tune):
    return sim.corner_header(corner, [BOARD]) + f""".include "{netlist_path}"
xvco {PORTS} vco
xtank outp outn 0 board_tank
vsupply vdd 0 {{vdd}}
vtune_p tune_p 0 dc {0.6 + tune / 2!r} ac 0
vtune_n tune_n 0 dc {0.6 - tune / 2!r} ac 0
.control
* differential resistance at DC from two operating points STEP apart
alter vtune_p dc = {0.6 + STEP / 2!r}
alter vtune_n dc = {0.6 - STEP / 2!r}
op
echo ip_up = $&i(vtune_p)
echo in_up = $&i(vtune_n)
alter vtune_p dc = {0.6 - STEP / 2!r}
alter vtune_n dc = {0.6 + STEP / 2!r}
op
echo ip_down = $&i(vtune_p)
echo in_down = $&i(vtune_n)
* capacitance of each input at the tuning point, the other held
alter vtune_p dc = {0.6 + tune / 2!r}
alter vtune_n dc = {0.6 - tune / 2!r}
alter vtune_p acmag = 1
ac lin 1 {FREQUENCY!r} {FREQUENCY!r}
let c_p_ff = -imag(i(vtune_p)) / (2 * pi * {FREQUENCY!r}) * 1e15
echo c_p_ff = $&c_p_ff
alter vtune_p acmag = 0
alter vtune_n acmag = 1
ac lin 1 {FREQUENCY!r} {FREQUENCY!r}
let c_n_ff = -imag(i(vtune_n)) / (2 * pi * {FREQUENCY!r}) * 1e15
echo c_n_ff = $&c_n_ff
.endc
.end
"""


def oxide_bound_ff():
    """Oxide capacitance of the two varactors on each input, in fF: what a channel inverted all cycle adds."""
    sizes = VARACTORS["varactor_vco"]
    area = sizes["w"] * sizes["fingers"] * sizes["l"]
    return {"tune_p": 2 * oxide_capacitance("pmos") * area * 1e15, "tune_n": 2 * oxide_capacitance("nmos") * area * 1e15}


def measure(corner, netlist_path, tune, runs=RUNS):
    folder = Path(runs) / f"{corner['name']}_{tune:+.1f}"
    found = sim.figures(sim.run(deck(corner, Path(netlist_path).resolve(), tune), folder, "load"))
    missing = [name for name in ("ip_up", "in_up", "ip_down", "in_down", "c_p_ff", "c_n_ff") if name not in found]
    if missing:
        raise LoadError(f"{folder}: no figure for " + ", ".join(missing))
    return dict(r_diff_ohm=resistance(found), c_p_ff=found["c_p_ff"], c_n_ff=found["c_n_ff"])


def resistance(found, step=STEP):
    """Differential resistance in ohm from the two operating points, whose differences are +step and -step;
    infinite when the current does not change."""
    change = ((found["ip_up"] - found["in_up"]) - (found["ip_down"] - found["in_down"])) / 2
    return 2 * step / abs(change) if change else float("inf")


def judge(rows, bound):
    """The least resistance, and for each input a bound on its capacitance under the swing, and whether both hold.

    At each corner the input's least capacitance over the tuning points is the one with the channels least
    inverted: junctions, overlaps and wiring. An inverted channel adds at most its oxide capacitance, so the bound
    is the greatest, over the corners, of that least capacitance, plus the oxide capacitance."""
    least = min(row["r_diff_ohm"] for row in rows)
    worst = {}
    for name, key in (("tune_p", "c_p_ff"), ("tune_n", "c_n_ff")):
        corners = dict.fromkeys(row["corner"] for row in rows)
        worst[name] = max(min(row[key] for row in rows if row["corner"] == corner) for corner in corners) + bound[name]
    met = least >= LEAST_RESISTANCE and max(worst.values()) <= MOST_CAPACITANCE * 1e15
    return least, worst, met


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, help="the extracted netlist (default: signoff extract)")
    arguments = parser.parse_args(argv)
    try:
        netlist_path = arguments.netlist or sim.extract(ROOT, "signoff/vco.toml", "vco")
        rows = []
        for name, corner in sim.corners(LIMITS).items():
            for tune in TUNES:
                found = measure(corner, netlist_path, tune)
                rows.append(dict(corner=name, tune=tune, **found))
                print(f"{name} at {tune:+.1f} V: r_diff {found['r_diff_ohm'] / 1e6:.4g} Mohm, "
                      f"tune_p {found['c_p_ff']:.1f} fF, tune_n {found['c_n_ff']:.1f} fF", flush=True)
    except (LoadError, sim.SimulationError, OSError) as error:
        print(f"tuning_load: FAILED: {error}", file=sys.stderr)
        return 1
    bound = oxide_bound_ff()
    least, worst, met = judge(rows, bound)
    print(f"r_diff_min_mohm = {least / 1e6:.6g}")
    print(f"c_tune_p_max_ff = {worst['tune_p']:.2f}")
    print(f"c_tune_n_max_ff = {worst['tune_n']:.2f}")
    print(f"tuning_load: least differential resistance {least / 1e6:.4g} Mohm (at least 1), capacitance bounded with "
          f"the oxide {worst['tune_p']:.0f} fF on tune_p and {worst['tune_n']:.0f} fF on tune_n (at most 2000), "
          + ("met" if met else "NOT met"))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
