"""Pair offset under a linear threshold gradient, cross-quad against AABB"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from blocks.gallery import DIFF_PAIRS  # noqa: E402
from characterise.pair_pelgrom import CELLS, CONFIG, StudyError, deck, offsets, rst_table  # noqa: E402
from saket import sim  # noqa: E402
from saket.primitives.diff_pair import diff_pair, gate_centres  # noqa: E402
from saket.route import new_layout  # noqa: E402

TABLE = ROOT / "doc" / "pair_gradient_table.rst"
RUNS = ROOT / "build" / "characterise" / "pair_gradient"
COMMAND = "make build/benches/pair.spice build/gds/diff_pair_ota.gds && python3 characterise/pair_gradient.py"
SLOPE_MV_PER_UM = 0.1
CANCEL = 0.1
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def drawn_gates(cell):
    """Gate centres in um of each device of a gallery pair, drawn anew, keyed A, B and dummy."""
    pair = diff_pair(new_layout(), f"{cell}_pair", **DIFF_PAIRS[cell])
    return {device["name"]: device["gates"] for device in pair.devices}


def layout_gates(path):
    """Gate centres in um of a GDS's top cell."""
    if not Path(path).is_file():
        raise StudyError(f"{path} is missing; run make views")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StudyError(f"{path} has {len(tops)} top cells")
    return sorted((point.x / 1000, point.y / 1000) for point in gate_centres(tops[0]))


def check_record(cell, gates, gds):
    """The generator's gate positions must be the gates drawn in the GDS."""
    recorded = sorted(point for points in gates.values() for point in points)
    drawn = layout_gates(gds)
    if len(recorded) != len(drawn) or any(math.dist(a, b) > 1e-3 for a, b in zip(recorded, drawn)):
        raise StudyError(f"{cell}: the generator's {len(recorded)} gates are not the {len(drawn)} drawn in {gds}")


def aabb(gates, direction):
    """The same gate positions given to A and B side by side along a direction: A the lower half in x or y."""
    axis = 0 if direction == "x" else 1
    points = sorted(gates["A"] + gates["B"], key=lambda point: (point[axis], point[1 - axis]))
    half = len(points) // 2
    if len(gates["A"]) != len(gates["B"]) or points[half - 1][axis] == points[half][axis]:
        raise StudyError(f"no split of the gates into equal halves along {direction}")
    return {"A": points[:half], "B": points[half:], "dummy": gates["dummy"]}


def shifts(gates, direction, centre):
    """Threshold shift in mV of each gate, SLOPE_MV_PER_UM along a direction from the centre."""
    axis = 0 if direction == "x" else 1
    return {device: [SLOPE_MV_PER_UM * (point[axis] - centre[axis]) for point in points] for device, points in gates.items()}


def by_hand(kind, shifted):
    """Offset to first order: the difference of the devices' mean shifts, of opposite sense for PMOS."""
    difference = sum(shifted["A"]) / len(shifted["A"]) - sum(shifted["B"]) / len(shifted["B"])
    return difference if kind == "nmos" else -difference


def shifted_netlist(text, cell, shifted):
    """The extracted cell with a gate source on each finger, raising its threshold's magnitude by its shift.

    A finger on inp takes the shifts of A, on inn those of B, any other the dummies'. With wiring
    capacitance only, the fingers of one device lie between the same nets, so which finger takes
    which of its device's shifts does not change the operating point.
    """
    gate_net = {"inp": "A", "inn": "B"}
    left = {device: list(values) for device, values in shifted.items()}
    lines, inside, count = [], False, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if not inside or not words or not words[0].upper().startswith("X"):
            lines.append(line)
            continue
        if len(words) < 6 or words[5] not in MODELS:
            raise StudyError(f"{cell}, line {number}: '{line}' is not a finger of sg13_lv_nmos or sg13_lv_pmos")
        name, drain, gate, source, body = words[:5]
        device = gate_net.get(gate, "dummy")
        if not left[device]:
            raise StudyError(f"{cell}: more fingers on {device} in the netlist than in the layout")
        shift = left[device].pop() * 1e-3
        sense = 1 if MODELS[words[5]] == "nmos" else -1
        inner = f"{gate}__{name.lower()}"
        lines.append(" ".join([name, drain, inner, source, body] + words[5:]))
        lines.append(f"vshift_{name.lower()} {gate} {inner} {sense * shift:.9g}")
        count += 1
    extra = {device: len(values) for device, values in left.items() if values}
    if extra or not count:
        raise StudyError(f"{cell}: {count} fingers in the netlist; the layout has more for {extra}")
    return "\n".join(lines) + "\n"


def passes(cross, reference, cancel=CANCEL):
    """Whether the cross-quad's offset is under a share of the side-by-side one."""
    if not (math.isfinite(cross) and math.isfinite(reference)) or reference == 0:
        raise StudyError(f"cannot compare an offset of {cross} with {reference}")
    return abs(cross) < cancel * abs(reference)


def run(netlists, name, folder):
    text = f"* pair gradient, {name}\n" + sim.header("tt", 1.2, 37) + deck("".join(netlists.values()))
    return offsets(sim.run(text, Path(folder) / name, "pair"))


def study(folder=RUNS):
    extracted = {cell: sim.extract(ROOT, CONFIG, cell).read_text() for cell in CELLS}
    gates = {}
    for cell in CELLS:
        gates[cell] = drawn_gates(cell)
        check_record(cell, gates[cell], ROOT / "build" / "gds" / f"{cell}.gds")
    base = run(extracted, "none", folder)

    rows = []
    for direction in ("x", "y"):
        placed = {"cross-quad": {cell: gates[cell] for cell in CELLS},
                  "AABB": {cell: aabb(gates[cell], direction) for cell in CELLS}}
        found = {}
        for placement, cells in placed.items():
            netlists, hands = {}, {}
            for cell, positions in cells.items():
                centre = tuple(sum(point[axis] for point in positions["A"] + positions["B"]) / len(positions["A"] + positions["B"])
                               for axis in (0, 1))
                shifted = shifts(positions, direction, centre)
                netlists[cell] = shifted_netlist(extracted[cell], cell, shifted)
                hands[cell] = by_hand(DIFF_PAIRS[cell]["kind"], shifted)
            simulated = run(netlists, f"{direction}_{placement.lower().replace('-', '_')}", folder)
            found[placement] = {cell: (simulated[cell] - base[cell], hands[cell]) for cell in CELLS}
        for cell in CELLS:
            cross, reference = found["cross-quad"][cell][0], found["AABB"][cell][0]
            rows.append(dict(cell=cell, direction=direction, cross=cross, cross_hand=found["cross-quad"][cell][1],
                             reference=reference, reference_hand=found["AABB"][cell][1],
                             ratio=abs(cross / reference), passes=passes(cross, reference)))
    return rows


def table(rows):
    heads = ("cell", "gradient", "cross-quad (uV)", "AABB (mV)", "AABB by hand (mV)", "cross-quad against AABB")
    cells = [(f"``{row['cell']}``", f"1 mV per 10 um in {row['direction']}", f"{row['cross'] * 1e3:+.3g}",
              f"{row['reference']:+.4f}", f"{row['reference_hand']:+.4f}", f"{row['ratio']:.2g}") for row in rows]
    return rst_table("characterise/pair_gradient.py", COMMAND, heads, cells)


def main():
    parser = argparse.ArgumentParser(description="Offset of the gallery pairs under a linear threshold gradient")
    parser.add_argument("--no-table", action="store_true", help="print only, leave doc/ alone")
    arguments = parser.parse_args()
    try:
        rows = study()
    except (StudyError, sim.SimulationError) as error:
        print(f"pair_gradient: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['cell']}, gradient in {row['direction']}: cross-quad {row['cross'] * 1e3:+.3g} uV "
              f"(first order {row['cross_hand'] * 1e3:+.3g} uV), AABB {row['reference']:+.4f} mV (by hand {row['reference_hand']:+.4f}), "
              f"ratio {row['ratio']:.2g}, {'under' if row['passes'] else 'not under'} {CANCEL}")
    if not arguments.no_table:
        TABLE.write_text(table(rows))
        print(f"wrote {TABLE}")
    return 0 if all(row["passes"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
