"""Channel routing between tiers of cells"""

from dataclasses import dataclass

import klayout.db as db

from saket import route, tech
from saket.route import shape
from saket.tech import dbu

# wire widths and clearances in um
RISER = 0.3
TRACK = 0.3
CLEAR = 0.3

KINDS = ("track", "metal1", "pad", "riser", "bar")


def on_grid(value):
    step = dbu(tech.GRID)
    return int(round(value / step)) * step


@dataclass
class Pin:
    """Where a net leaves a placed cell for the channel.

    kind track is a horizontal Metal2 track, entered by a Via2 anywhere along it; metal1 a Metal1 shape entered
    by a via stack anywhere along its long side; pad a Metal1 pad entered at its centre; riser a Metal3 shape whose
    own width is carried on to the channel; bar a horizontal Metal3 shape left anywhere along it.
    """
    net: str
    kind: str
    box: db.Box
    prefer: int = None
    x: int = None


class Channel:
    """Metal4 tracks between y = bottom and the tracks' top; Metal3 risers run from each pin to its net's track.

    Pins below the channel rise to it and pins above drop to it. A riser takes the x nearest the pin's preferred x
    at which it keeps its clearance from every Metal3 shape already in the cell and from every other riser, counted
    over the riser's whole length to the far side of the channel; tracks are then shared by nets whose spans do not
    overlap, and partners (outp and outn, say) always share one.
    """

    def __init__(self, cell, bottom, tracks, edges=None, partners=None):
        self.cell = cell
        self.bottom = bottom
        self.limit = tracks
        self.pitch = dbu(TRACK) + dbu(CLEAR)
        self.top = bottom + (tracks + 1) * self.pitch
        self.pins = []
        self.edges = dict(edges or {})
        self.partners = {}
        for net, partner in dict(partners or {}).items():
            self.partners[net], self.partners[partner] = partner, net

    def add(self, pin):
        if pin.kind not in KINDS:
            raise ValueError(f"pin: kind {pin.kind!r} is not one of {', '.join(KINDS)}")
        if self.bottom < pin.box.center().y < self.top:
            raise ValueError(f"pin: {pin.net} lies inside the channel")
        self.pins.append(pin)

    def obstacles(self, metal="Metal3"):
        """Polygons of a metal in the cell, flattened and merged."""
        index = self.cell.layout().layer(*tech.layer(metal))
        return list(db.Region(self.cell.begin_shapes_rec(index)).merged().each())

    @staticmethod
    def stack_pad():
        """Side of the Metal2 and Metal3 pads that a via stack draws, in dbu."""
        step = dbu(tech.GRID)
        least = -(-dbu(tech.rule("Mn.d") ** 0.5) // (2 * step)) * 2 * step
        return max(least, route.landing("Metal3", "Via2"), route.metal_width("Metal3"))

    def reserve(self, pin):
        """Width kept clear for a pin's riser: its own, or the wider pad of its via stack."""
        width = self.width(pin)
        return max(width, self.stack_pad()) if pin.kind in ("metal1", "pad") else width

    def span(self, pin):
        """y extent of a pin's riser, to the far side of the channel."""
        box = pin.box
        if box.center().y < self.bottom:
            return box.bottom, self.top
        return self.bottom, box.top

    def width(self, pin):
        return pin.box.width() if pin.kind == "riser" else dbu(RISER)

    def choices(self, pin):
        """Least and greatest x of a pin's riser centre."""
        half = self.width(pin) // 2
        if pin.kind in ("pad", "riser"):
            x = on_grid(pin.box.center().x)
            return x, x
        margin = max(half, dbu(0.2))
        return on_grid(pin.box.left + margin), on_grid(pin.box.right - margin)

    def place(self):
        """Choose every riser's x, fixed pins first."""
        blocked = [(polygon.bbox(), polygon) for polygon in self.obstacles()]
        lower = [polygon.bbox() for polygon in self.obstacles("Metal2")]
        order = sorted(self.pins, key=lambda pin: (self.choices(pin)[1] - self.choices(pin)[0]))
        clear = dbu(CLEAR)
        space = route.metal_space("Metal2")
        for pin in order:
            low, high = self.choices(pin)
            bottom, top = self.span(pin)
            half = self.reserve(pin) // 2
            intervals = []
            for box, polygon in blocked:
                if box.top + clear <= bottom or box.bottom - clear >= top:
                    continue
                if polygon is not None and pin.kind in ("riser", "bar") and polygon.touches(pin.box):
                    continue
                intervals.append((box.left - clear - half, box.right + clear + half))

            # keep a via stack's Metal2 pad clear of the cell's Metal2
            if pin.kind in ("metal1", "pad"):
                y = pin.box.center().y
                for box in lower:
                    if box.top + space + half > y and box.bottom - space - half < y:
                        intervals.append((box.left - space - half, box.right + space + half))
            prefer = on_grid(pin.prefer if pin.prefer is not None else (low + high) // 2)
            x = self.nearest(prefer, low, high, intervals)
            if x is None:
                raise ValueError(f"route: no room for a riser of {pin.net} between x = {low / 1000} and "
                                 f"{high / 1000} um")
            pin.x = x
            blocked.append((db.Box(x - half, bottom, x + half, top), None))

    @staticmethod
    def nearest(prefer, low, high, intervals):
        """The x in low..high nearest prefer that lies in no open interval, on the grid."""
        step = dbu(tech.GRID)
        candidates = {min(max(prefer, low), high)}
        for left, right in intervals:
            candidates.add(-(-right // step) * step)
            candidates.add(left // step * step)
        free = [x for x in candidates if low <= x <= high and all(not (left < x < right) for left, right in intervals)]
        return min(free, key=lambda x: (abs(x - prefer), x)) if free else None

    def assign(self):
        """Share tracks among nets whose spans, with clearance, do not overlap; the track index of each net."""
        spans, counts = {}, {}
        for pin in self.pins:
            counts[pin.net] = counts.get(pin.net, 0) + 1
            half = self.width(pin) // 2 + dbu(0.1)
            left, right = spans.get(pin.net, (pin.x - half, pin.x + half))
            spans[pin.net] = (min(left, pin.x - half), max(right, pin.x + half))
        lone = sorted(net for net, count in counts.items() if count < 2 and net not in self.edges)
        if lone:
            raise ValueError(f"route: {', '.join(lone)} has a single pin and leaves by no edge")
        for net, (left, right) in self.edges.items():
            low, high = spans.get(net, (left, right))
            spans[net] = (min(low, left), max(high, right))

        # a net and its mirror partner take one track together, so that both halves see the same neighbours
        groups, seen = [], set()
        for net in sorted(spans, key=lambda net: spans[net]):
            if net in seen:
                continue
            group = [net] + [partner for partner in (self.partners.get(net),) if partner in spans and partner != net]
            seen.update(group)
            groups.append(group)
        groups.sort(key=lambda group: min(spans[net][0] for net in group))
        taken, tracks = [], {}
        clear = dbu(CLEAR)

        def free(intervals, left, right):
            return all(right + clear <= low or high + clear <= left for low, high in intervals)

        for group in groups:
            wanted = [spans[net] for net in group]
            if len(wanted) == 2 and not free([wanted[0]], *wanted[1]):
                raise ValueError(f"route: {group[0]} and {group[1]} overlap, so they cannot share a track")
            for index, intervals in enumerate(taken):
                if all(free(intervals, *span) for span in wanted):
                    break
            else:
                index = len(taken)
                taken.append([])
            taken[index] += wanted
            tracks.update({net: index for net in group})
        if len(taken) > self.limit:
            raise ValueError(f"route: {len(taken)} tracks needed, the channel holds {self.limit}")
        return spans, tracks

    def draw(self):
        """Draw tracks, risers and their vias; the Metal4 track of each net."""
        self.place()
        spans, tracks = self.assign()
        half = dbu(TRACK) // 2
        boxes = {}
        for net, (left, right) in spans.items():
            y = self.bottom + (tracks[net] + 1) * self.pitch
            boxes[net] = shape(self.cell, "Metal4", db.Box(left, y - half, right, y + half))
        end = route.via_size("Via2") // 2 + dbu(0.05)
        for pin in self.pins:
            y = boxes[pin.net].center().y
            width = self.width(pin)
            box = pin.box
            if pin.kind == "track":
                start = box.center().y
                route.cut(self.cell, "Via2", pin.x, start)
            elif pin.kind in ("metal1", "pad"):
                start = box.center().y
                route.via_stack(self.cell, "Metal1", pin.x, start, "Metal3")
            else:
                start = box.top if box.center().y < self.bottom else box.bottom
            reach = end if pin.kind == "track" else 0
            low, high = sorted((start, y))
            sign = 1 if start < y else -1
            low = low - (reach if sign > 0 else end)
            high = high + (end if sign > 0 else reach)
            shape(self.cell, "Metal3", db.Box(pin.x - width // 2, low, pin.x + width // 2, high))
            route.cut(self.cell, "Via3", pin.x, y)
        return boxes
