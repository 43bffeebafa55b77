"""OTA device sizes"""

from blocks.gallery import DIFF_PAIRS

# rows of one MOS type, one letter a finger pair; each letter is (device, drain, gate). tracks orders the devices'
# tracks so that the two halves' nets have like neighbours, and the second stage's two tracks cross at the middle.
ROWS = {
    "bias": dict(kind="nmos", w=4.0, l=4.0, pairs="ULMLTRTETMLMV", source="vss", tracks="RTELUVM", devices={
        "R": ("MNR", "nbias", "nbias"), "T": ("MNT", "tail", "nbias"), "E": ("MNE", "etail", "nbias"),
        "L": ("MNL", "outp", "nbias"), "M": ("MNM", "outn", "nbias"),
        "U": ("MNU", "d1p", "vst"), "V": ("MNV", "d1n", "vst")}),
    "loads": dict(kind="pmos", w=1.0, l=4.0, pairs="PQPDFQPQ", source="vdd", tracks="PDQF", devices={
        "P": ("MPP", "d1p", "vcmfb"), "Q": ("MPQ", "d1n", "vcmfb"),
        "D": ("MPD", "vcmfb", "vcmfb"), "F": ("MPF", "vx", "vx")}),
    "second": dict(kind="pmos", w=3.0, l=0.5, pairs="ABBABAAB", source="vdd", crossed="A", devices={
        "A": ("MPA", "outp", "d1p"), "B": ("MPB", "outn", "d1n")}),
}

# start-up pull-up and sensor, each a single finger: (device, drain, gate). The sensor's gate is kept small
# because it loads vsense, whose pole lies inside the common-mode loop.
SINGLES = {"pullup": dict(kind="pmos", w=0.5, l=30.0, device=("MPW", "vst", "vss"), source="vdd"),
           "sensor": dict(kind="nmos", w=1.0, l=1.0, device=("MNZ", "vst", "vsense"), source="vss")}

# input pair and the common-mode error amplifier's pair: (gate, drain) of A and B, and the tail
PAIRS = {
    "input": dict(DIFF_PAIRS["diff_pair_ota"], nets={"A": ("inp", "d1p"), "B": ("inn", "d1n")}, tail="tail"),
    "error": dict(kind="nmos", width=8.0, length=1.0, finger=1.0, nets={"A": ("vsense", "vcmfb"), "B": ("vcm", "vx")},
                  tail="etail"),
}

# rppd resistors in ohm at 37 C, with their ends
RESISTORS = {
    "reference": dict(value=230e3, w=0.5, longest=20.0, ends=("vdd", "nbias")),
    "sense_p": dict(value=200e3, w=0.5, longest=20.0, ends=("outp", "vsense")),
    "sense_n": dict(value=200e3, w=0.5, longest=20.0, ends=("outn", "vsense")),
    "nulling_p": dict(value=4e3, w=1.0, longest=8.0, ends=("d1p", "zp")),
    "nulling_n": dict(value=4e3, w=1.0, longest=8.0, ends=("d1n", "zn")),
}

# Miller capacitors: top plate on the nulling resistor, bottom plate on the output
MILLER = {"miller_p": dict(w=68.0, l=68.0, top="zp", bottom="outp"),
          "miller_n": dict(w=68.0, l=68.0, top="zn", bottom="outn")}
