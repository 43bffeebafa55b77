"""Placement of cells in tiers about a vertical axis"""

import klayout.db as db

from saket import tech
from saket.tech import dbu


def on_grid(value):
    step = dbu(tech.GRID)
    return int(round(value / step)) * step


class Placed:
    """A drawn cell placed in a parent, with its ports moved along."""

    def __init__(self, parent, drawn, trans):
        parent.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        self.drawn, self.trans = drawn, trans
        self.box = drawn.cell.bbox().transformed(trans)

    def port(self, net, layer=None):
        return self.drawn.port(net, layer).transformed(self.trans)

    def ports(self, net):
        return [(layer, box.transformed(self.trans)) for layer, box in self.drawn.ports[net]]


class Tier:
    """Rows of cells, each row centred on x = 0, mirrored cells to its right.

    A row is a list of slots, from the axis outwards: a name for a cell centred on the axis (or None), then pairs
    (left, right) of names, the right cell drawn as the mirror image of its own cell so that a pair of equal cells
    is symmetric; either side may be None.
    """

    def __init__(self, parent, cells, gap):
        self.parent = parent
        self.cells = cells
        self.gap = gap
        self.top = None
        self.bottom = None

    def place(self, y, above, slots):
        """Place one row with its cells' lower edges at y (above) or their upper edges at y; the placed cells."""
        placed = {}
        first, pairs = slots[0], slots[1:]
        if first is not None:
            box = self.cells[first].cell.bbox()
            dx = on_grid(-box.center().x)
            placed[first] = self.put(first, db.Trans(dx, 0), y, above)
            left, right = placed[first].box.left, placed[first].box.right
        else:
            # the first pair's inner edges then lie half a gap either side of the axis
            left, right = self.gap // 2, -self.gap // 2
        for pair in pairs:
            if len(pair) != 2:
                raise ValueError(f"slots: a pair of names or None, got {pair!r}")
            low, high = pair
            if low is not None:
                box = self.cells[low].cell.bbox()
                placed[low] = self.put(low, db.Trans(on_grid(left - self.gap - box.right), 0), y, above)
            if high is not None:
                box = self.cells[high].cell.bbox().transformed(db.Trans(db.Trans.M90, 0, 0))
                placed[high] = self.put(high, db.Trans(db.Trans.M90, on_grid(right + self.gap - box.left), 0), y, above)
            if low is not None:
                left = placed[low].box.left
            if high is not None:
                right = placed[high].box.right
            if low is not None and high is not None:
                left, right = min(left, -right), max(right, -left)
        boxes = [item.box for item in placed.values()]
        if above:
            self.top = max(box.top for box in boxes)
        else:
            self.bottom = min(box.bottom for box in boxes)
        return placed

    def put(self, name, trans, y, above):
        box = self.cells[name].cell.bbox().transformed(trans)
        dy = on_grid(y - box.bottom) if above else on_grid(y - box.top)
        return Placed(self.parent, self.cells[name], db.Trans(db.Vector(0, dy)) * trans)
