"""xschem sheets written from Python"""

VERSION = "xschem version=3.4.6 file_version=1.2"
GLOBALS = "G {}\nK {}\nV {}\nS {}\nE {}\n"


def number(value):
    return f"{value:.6g}"


class Sheet:
    """Kit devices wired by net labels, the way the hand-drawn gallery schematics are."""

    def __init__(self, origin):
        self.origin = origin
        self.lines = []
        self.labels = 0

    def text(self, x, y, words, size=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def ports(self, x, y, names):
        for index, port in enumerate(names):
            self.lines.append(f"C {{devices/iopin.sym}} {x} {y + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    def label(self, x, y, net, flip=True):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{self.labels} lab={net}}}")

    def mos(self, name, kind, x, y, w, l, fingers, drain, gate, source, body):
        """One sg13_lv MOS of total width w um and gate length l um."""
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={number(l)}u w={number(w)}u "
                          f"ng={fingers} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
        top, bottom = (source, drain) if kind == "pmos" else (drain, source)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate, False)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)

    def resistor(self, name, x, y, w, l, plus, minus):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={number(w)}e-6 l={number(l)}e-6 "
                          f"model=rppd body=vss spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def capacitor(self, name, x, y, w, l, top, bottom):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={number(w)}e-6 "
                          f"l={number(l)}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def line(self, name, y, count, w, l, start, end):
        """Equal rppd segments in series from start to end, then a dummy at each end with every terminal on vss."""
        for index in range(count):
            here = start if index == 0 else f"{name}_{index}"
            there = end if index == count - 1 else f"{name}_{index + 1}"
            self.resistor(f"R{name.upper()}{index + 1}", 100 + 100 * index, y, w, l, here, there)
        for index in range(2):
            self.resistor(f"R{name.upper()}D{index + 1}", 100 + 100 * (count + index), y, w, l, "vss", "vss")

    def text_of(self):
        """The sheet, its first lines naming what generated it, in the comment block of the version line."""
        return f"v {{{VERSION}\n* {self.origin}\n}}\n" + GLOBALS + "\n".join(self.lines) + "\n"
