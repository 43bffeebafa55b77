"""Text snapshots of the gallery cells"""

import argparse
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from blocks.gallery import CELLS  # noqa: E402
from saket import tech  # noqa: E402

FOLDER = ROOT / "tests" / "cases" / "gallery"
COMMAND = "python3 tests/gallery_snapshot.py --write"
NAMES = {number: f"{name}.{purpose}" for (name, purpose), number in tech.LAYERS.items()}


def um(value):
    return f"{value * tech.DBU:.3f}"


def box_text(box):
    return f"{um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}"


def region(top, name, purpose="drawing"):
    layout = top.layout()
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def layer_name(info):
    return NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")


def ports(top):
    """Each label of the top cell with the pin shape under it, as lines."""
    layout = top.layout()
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = layer_name(info)
        if not name.endswith(".text"):
            continue
        pins = region(top, name.split(".")[0], "pin")
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            under = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(point)]
            pin = box_text(under[0]) if len(under) == 1 else f"{len(under)} pin shapes"
            lines.append(f"port {shape.text.string} {name.split('.')[0]} at {um(point.x)} {um(point.y)} pin {pin}")
    return sorted(lines)


def devices(top):
    """Gates by type and drawn size, rppd bodies and MIM plates, as counted lines."""
    activ, poly, implant = region(top, "Activ"), region(top, "GatPoly"), region(top, "pSD")
    found = Counter()
    for gate in (poly & activ).each():
        box = gate.bbox()
        kind = "pmos" if not (db.Region(gate) & implant).is_empty() else "nmos"
        found[f"gate {kind} {um(box.width())} by {um(box.height())}"] += 1
    for name, label in (("PolyRes", "rppd"), ("MIM", "mim")):
        for body in region(top, name).each():
            box = body.bbox()
            found[f"{label} {um(box.width())} by {um(box.height())}"] += 1
    return [f"{line} x{count}" for line, count in sorted(found.items())]


def areas(top):
    """Merged area of every drawn layer in um2."""
    layout = top.layout()
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = layer_name(info)
        if name.endswith(".text"):
            continue
        merged = db.Region(top.begin_shapes_rec(index)).merged()
        if not merged.is_empty():
            lines.append(f"area {name} {merged.area() * tech.DBU ** 2:.6f}")
    return sorted(lines)


def off_grid(top):
    """Label points and pin shape corners of the top cell that lie off the manufacturing grid."""
    step = tech.dbu(tech.GRID)
    layout = top.layout()
    found = []
    for index in layout.layer_indexes():
        name = layer_name(layout.get_info(index))
        for shape in top.shapes(index).each():
            if shape.is_text():
                values = (shape.text.x, shape.text.y)
            elif name.endswith(".pin"):
                box = shape.bbox()
                values = (box.left, box.bottom, box.right, box.top)
            else:
                continue
            if any(value % step for value in values):
                found.append(f"{name} {shape}")
    return found


def snapshot(name):
    layout, top = CELLS[name]()
    lines = [f"# {name}, written by {COMMAND}", f"cell {top.name}", f"bbox {box_text(top.bbox())}"]
    lines += ports(top) + devices(top) + areas(top)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write or compare the text snapshot of each gallery cell")
    parser.add_argument("--write", action="store_true", help="write tests/cases/gallery/CELL.txt anew")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args()
    changed = []
    for name in arguments.cells:
        text = snapshot(name)
        path = FOLDER / f"{name}.txt"
        if arguments.write:
            FOLDER.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
        elif not path.is_file() or path.read_text() != text:
            changed.append(name)
            print(f"{name}: differs from {path}")
    return 1 if changed else 0


if __name__ == "__main__":
    sys.exit(main())
