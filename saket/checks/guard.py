"""Guard-ring check"""

import argparse
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from saket import netlist, tech
from saket.netlist import MOS_MODELS

RING_FOR = {"nmos": "p", "pmos": "n"}
TYPE_NAME = {"nmos": "NMOS", "pmos": "PMOS"}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")


class GuardError(Exception):
    """Input that the check cannot use."""


DEVICE_MODELS = dict(MOS_MODELS, rppd="rppd", cap_cmim="mim")
NOUNS = {"nmos": ("NMOS gate", "NMOS gates"), "pmos": ("PMOS gate", "PMOS gates"),
         "neither": ("gate of neither type", "gates of neither type"), "rppd": ("rppd body", "rppd bodies"),
         "mim": ("MIM plate", "MIM plates")}


@dataclass(eq=False)
class Ring:
    kind: str
    polygon: db.Polygon
    hole: db.Polygon
    labels: set = field(default_factory=set)
    holds: list = field(default_factory=list)
    owns: list = field(default_factory=list)
    bodies: list = field(default_factory=list)
    owns_bodies: list = field(default_factory=list)


@dataclass
class Result:
    findings: list
    summary: str


# schematic

def read_netlist(path):
    try:
        return netlist.read_netlist(path)
    except netlist.NetlistError as error:
        raise GuardError(f"schematic: {error}") from None


def whole(path, instance, key):
    value = instance.params.get(key, "1")
    try:
        number = float(value)
    except ValueError:
        number = float("nan")
    if not number.is_integer() or number < 1:
        raise GuardError(f"schematic: {path} line {instance.line}: {instance.name} has {key}={value}, "
                         "which is not a whole number of 1 or more")
    return int(number)


def schematic_devices(path, top_name=None):
    """The top subcircuit and its device counts through the hierarchy.

    MOS gates count ng * m by type (nmos, pmos), rppd bodies and cap_cmim plates count m.
    """
    circuits = read_netlist(path)
    named = {name for name in circuits if name}
    used = {instance.model for name in named for instance in circuits[name] if instance.name.startswith("x")}

    # pick the top subcircuit
    if top_name and top_name.lower() in named:
        top = top_name.lower()
    elif not named:
        top = None
    else:
        roots = sorted(named - used)
        if len(roots) != 1:
            raise GuardError(f"schematic: {path} has no subcircuit named {top_name} and "
                             f"{len(roots)} top subcircuits ({', '.join(roots) or 'none'})")
        top = roots[0]

    # count down the hierarchy
    counts = {"nmos": 0, "pmos": 0, "rppd": 0, "mim": 0}

    def walk(name, scale, stack):
        for instance in circuits[name]:
            kind = DEVICE_MODELS.get(instance.model)
            if kind in ("nmos", "pmos"):
                counts[kind] += scale * whole(path, instance, "ng") * whole(path, instance, "m")
            elif kind:
                counts[kind] += scale * whole(path, instance, "m")
            elif instance.name.startswith("x") and instance.model in named:
                if instance.model in stack:
                    raise GuardError(f"schematic: {path} subcircuit {instance.model} instantiates itself")
                if whole(path, instance, "m") != 1:
                    raise GuardError(f"schematic: {path} line {instance.line}: {instance.name} has "
                                     f"m={instance.params['m']} on subcircuit {instance.model}, which ngspice "
                                     "can drop; repeat the instance instead")
                walk(instance.model, scale, stack + (instance.model,))

    walk(top, 1, (top,))
    if not counts["nmos"] + counts["pmos"] + counts["rppd"]:
        raise GuardError(f"schematic: {path} holds no MOS or rppd device under {top or 'the top level'}")
    return top, counts


# layout

def load(gds, top=None):
    path = Path(gds)
    if not path.is_file():
        raise GuardError(f"layout: no file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown format"
        raise GuardError(f"layout: cannot read {gds} ({reason})") from None
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise GuardError(f"layout: {gds} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise GuardError(f"layout: {gds} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GuardError(f"layout: {gds} has {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def layer_index(layout, name, purpose="drawing"):
    return layout.find_layer(*tech.layer(name, purpose))


def flat(layout, cell, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def counted(number, noun):
    if noun in NOUNS:
        return f"{number} {NOUNS[noun][number != 1]}"
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def um(value, layout):
    return f"{value * layout.dbu:.3f}".rstrip("0").rstrip(".")


def extent(boxes, layout):
    box = db.Box()
    for item in boxes:
        box += item
    return f"({um(box.left, layout)}, {um(box.bottom, layout)}; {um(box.right, layout)}, {um(box.top, layout)}) um"


def inner_point(polygon):
    """A point well inside a polygon, for probing its net."""
    piece = max(polygon.decompose_trapezoids(), key=lambda part: part.area())
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def unclassified_reason(gate, psd, nwell):
    region = db.Region(gate)
    covered = (region - psd).is_empty()
    touched = not (region & psd).is_empty()
    inside = (region - nwell).is_empty()
    if touched and not covered:
        return "pSD covers only part of it"
    if not inside and not (region & nwell).is_empty():
        return "NWell covers only part of it"
    if covered:
        return "pSD without NWell"
    return "NWell without pSD"


def tie_labels(layout, cell, rings):
    """Read the labels on each ring's net, through Cont and the metal stack up to Metal5."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        index = layer_index(layout, name)
        if index is None:
            return l2n.make_layer(name)
        return l2n.make_polygon_layer(index, name)

    activ, poly, psd, nwell = (drawn(name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
    taps = {"p": (activ & psd) - poly - nwell, "n": (activ - psd - poly) & nwell}
    l2n.register(taps["p"], "p_tap")
    l2n.register(taps["n"], "n_tap")
    metals = {name: drawn(name) for name in METALS}
    chain = [drawn("Cont")]
    for metal, via in zip(METALS, VIAS + (None,)):
        chain.append(metals[metal])
        if via:
            chain.append(drawn(via))

    # connect taps to Cont and up the stack
    for layer in list(taps.values()) + chain:
        l2n.connect(layer)
    for layer in taps.values():
        l2n.connect(layer, chain[0])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    def key(net):
        return None if net is None else (net.circuit().name, net.cluster_id)

    # attach each label to the net under it
    labels = {}
    for metal in METALS:
        for purpose in ("text", "pin"):
            index = layer_index(layout, metal, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                net = key(l2n.probe_net(metals[metal], db.Point(text.x, text.y)))
                if net is not None:
                    labels.setdefault(net, set()).add(text.string.lower())

    for ring in rings:
        net = key(l2n.probe_net(taps[ring.kind], inner_point(ring.polygon)))
        ring.labels = labels.get(net, set()) if net is not None else set()


def tally(devices):
    """Counts by kind of (kind, shape) pairs, as text."""
    numbers = {}
    for kind, item in devices:
        numbers[kind] = numbers.get(kind, 0) + 1
    return ", ".join(counted(number, kind) for kind, number in numbers.items())


def ring_name(ring, layout):
    return f"{ring.kind} ring {extent([ring.polygon.bbox()], layout)}"


def tie_findings(ring, names, layout):
    """Findings on a ring's labels: none, or one that is not a ground (p ring) or supply (n ring) name."""
    where = ring_name(ring, layout)
    role = "ground" if ring.kind == "p" else "supply"
    allowed = ", ".join(sorted(names[ring.kind]))
    findings = []
    if not ring.labels:
        findings.append(f"{where} is floating, as its net carries no label")
    for label in sorted(ring.labels - names[ring.kind]):
        findings.append(f"{where} is tied to {label}, which is not a {role} name ({allowed})")
    return findings


def evaluate(gds, schematic, top=None, grounds=("vss",), supplies=("vdd",), log=None, block=False):
    """Findings and a summary line for one GDS file against its schematic.

    With block set, the outermost closed ring must also be tied and hold every MOS gate, rppd body and MIM plate.
    """
    say = log or (lambda line: None)
    layout, cell = load(gds, top)
    say(f"layout {gds}, top cell {cell.name}")
    circuit, wanted = schematic_devices(schematic, cell.name)
    expected = wanted["nmos"] + wanted["pmos"]
    say(f"schematic {schematic}, subcircuit {circuit or 'top level'}: {expected} gates "
        f"({wanted['nmos']} NMOS, {wanted['pmos']} PMOS), {counted(wanted['rppd'], 'rppd')}, "
        f"{counted(wanted['mim'], 'mim')}")
    names = {"p": {name.lower() for name in grounds if name}, "n": {name.lower() for name in supplies if name}}
    if not names["p"] or not names["n"]:
        raise GuardError("options: at least one ground and one supply name are needed")

    # flatten the top cell
    layout.flatten(cell.cell_index(), -1, True)
    activ, poly, psd, nwell = (flat(layout, cell, name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
    findings = []

    # classify the gates
    gates = (activ & poly).merged()
    polygons = sorted(gates.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
    pmos = set(gates.inside(psd).inside(nwell).each())
    nmos = set(gates.not_overlapping(psd).not_overlapping(nwell).each())
    kinds = {}
    odd = {}
    for gate in polygons:
        if gate in pmos:
            kinds[gate] = "pmos"
        elif gate in nmos:
            kinds[gate] = "nmos"
        else:
            kinds[gate] = None
            odd.setdefault(unclassified_reason(gate, psd, nwell), []).append(gate)
    count = {kind: sum(1 for gate in polygons if kinds[gate] == kind) for kind in ("nmos", "pmos")}
    neither = len(polygons) - sum(count.values())
    say(f"gates: {len(polygons)} ({count['nmos']} NMOS, {count['pmos']} PMOS, {neither} of neither type)")
    for reason, group in odd.items():
        findings.append(f"gate of neither type ({reason}): {counted(len(group), 'gate')} within "
                        f"{extent((g.bbox() for g in group), layout)}")

    # resistor bodies and MIM plates
    resistors = flat(layout, cell, "PolyRes")
    bodies = sorted(resistors.each(), key=lambda body: (body.bbox().left, body.bbox().bottom))
    plates = list(flat(layout, cell, "MIM").each())
    say(f"rppd bodies: {len(bodies)}, MIM plates: {len(plates)}")

    # find the closed rings
    taps = {"p": ((activ & psd) - poly - nwell).merged(), "n": ((activ - psd - poly) & nwell).merged()}
    rings = []
    for kind, region in taps.items():
        for polygon in region.each():
            for hole in range(polygon.holes()):
                rings.append(Ring(kind, polygon, db.Polygon(list(polygon.each_point_hole(hole)))))
    say(f"closed rings: {sum(r.kind == 'p' for r in rings)} p tap, {sum(r.kind == 'n' for r in rings)} n tap")

    # Flag every gate that meets tap diffusion. A tap is Activ less GatPoly, so a gate drawn
    # into a ring only cuts a notch that widens the hole, and the hole test alone would accept it.
    touching = list(gates.interacting(taps["p"] + taps["n"]).each())
    if touching:
        findings.append(f"gate meeting tap diffusion, so outside every ring's hole: {counted(len(touching), 'gate')} "
                        f"within {extent((g.bbox() for g in touching), layout)}")

    # give each gate and each rppd body to the innermost ring around it
    for ring in rings:
        hole = db.Region(ring.hole)
        ring.holds = list(gates.inside(hole).each())
        ring.bodies = list(resistors.inside(hole).each())
    owner, body_owner = {}, {}
    for ring in sorted(rings, key=lambda r: r.hole.area(), reverse=True):
        for gate in ring.holds:
            owner[gate] = ring
        for body in ring.bodies:
            body_owner[body] = ring
    for gate, ring in owner.items():
        ring.owns.append(gate)
    for body, ring in body_owner.items():
        ring.owns_bodies.append(body)
    owners = [ring for ring in rings if ring.owns]
    body_owners = [ring for ring in rings if ring.owns_bodies]
    outer = max(rings, key=lambda r: r.hole.area()) if block and rings else None
    tied = list(dict.fromkeys(owners + body_owners + ([outer] if outer else [])))
    if tied:
        tie_labels(layout, cell, tied)

    # report gates in no ring
    for kind in ("nmos", "pmos", None):
        loose = [gate for gate in polygons if gate not in owner and kinds[gate] == kind]
        if loose:
            what = f"{TYPE_NAME[kind]} gate" if kind else "gate of neither type"
            findings.append(f"{what} in no closed tap ring, so the ring around it is missing or has a gap: "
                            f"{counted(len(loose), 'gate')} within {extent((g.bbox() for g in loose), layout)}")

    # report rppd bodies in no ring
    loose = [body for body in bodies if body not in body_owner]
    if loose:
        findings.append(f"rppd body in no closed tap ring, so the p ring around it is missing or has a gap, "
                        f"or the body crosses it: {counted(len(loose), 'rppd')} within "
                        f"{extent((b.bbox() for b in loose), layout)}")

    # check each owning ring
    for ring in owners:
        where = ring_name(ring, layout)
        owned = [kinds[gate] for gate in ring.owns]
        held = [kinds[gate] for gate in ring.holds]
        say(f"{where} owns {counted(len(ring.owns), 'gate')}, labels {', '.join(sorted(ring.labels)) or 'none'}")
        for kind in ("nmos", "pmos"):
            if RING_FOR[kind] != ring.kind and kind in owned:
                gates_here = counted(owned.count(kind), kind)
                needed = "a p" if RING_FOR[kind] == "p" else "an n"
                findings.append(f"{where} is the wrong tap type for its {gates_here}, which need {needed} tap ring")
        if "nmos" in held and "pmos" in held:
            findings.append(f"{where} holds both NMOS ({held.count('nmos')}) and PMOS ({held.count('pmos')}) gates "
                            "in its hole, and each type needs its own inner ring")

    # check each ring that owns rppd bodies: a p ring of the resistors' own, with no gate in its hole
    for ring in body_owners:
        where = ring_name(ring, layout)
        mine = counted(len(ring.owns_bodies), "rppd")
        within = extent((b.bbox() for b in ring.owns_bodies), layout)
        say(f"{where} owns {mine}, labels {', '.join(sorted(ring.labels)) or 'none'}")
        if ring.kind != "p":
            findings.append(f"{where} is the wrong tap type for its {mine} within {within}, which need a p tap ring")
        if ring.holds:
            findings.append(f"{where} owns {mine} within {within} but also holds {counted(len(ring.holds), 'gate')} "
                            "in its hole, and rppd bodies need a p ring of their own, so the ring around them is "
                            "missing or has a gap")

    # the block's outer ring
    if block:
        devices = [(kinds[gate] or "neither", gate) for gate in polygons]
        devices += [("rppd", body) for body in bodies] + [("mim", plate) for plate in plates]
        if outer is None:
            findings.append(f"block outer ring: {cell.name} has no closed tap ring, so its outer ring is missing "
                            "or has a gap")
        else:
            hole = db.Region(outer.hole)
            left_out = [(kind, item) for kind, item in devices if db.Region(item).inside(hole).is_empty()]
            say(f"outermost ring {ring_name(outer, layout)} holds {len(devices) - len(left_out)} of "
                f"{len(devices)} devices")
            if left_out:
                findings.append(f"block outer ring: the outermost closed ring, {ring_name(outer, layout)}, leaves out "
                                f"{len(left_out)} of {len(devices)} devices ({tally(left_out)}) within "
                                f"{extent((item.bbox() for kind, item in left_out), layout)}, so the block's outer "
                                "ring is missing or has a gap, or a device lies outside it")

            # An inner ring that is missing or open leaves its devices to the outer ring, which may hold
            # only one gate type and no gate at all around a resistor, so the other rules would pass.
            # A ring that leaves devices out is not the block's outer ring, so it may own its devices.
            owned = [(kinds[gate] or "neither", gate) for gate in outer.owns] + [("rppd", b) for b in outer.owns_bodies]
            if owned and not left_out:
                findings.append(f"block outer ring: {ring_name(outer, layout)} is the innermost ring of {tally(owned)} "
                                f"within {extent((item.bbox() for kind, item in owned), layout)}, and every device of "
                                "a block needs its own ring inside the outer ring, so the ring around them is "
                                "missing or has a gap")

    # one tie check for every ring that owns a device, and for the block's outer ring
    for ring in tied:
        findings.extend(tie_findings(ring, names, layout))

    # compare the device counts with the schematic
    if not polygons and not bodies:
        findings.append(f"no MOS gate or rppd body in {cell.name}")
    else:
        if len(polygons) != expected:
            findings.append(f"{cell.name} has {len(polygons)} gates ({count['nmos']} NMOS, {count['pmos']} PMOS) "
                            f"but the schematic has {expected} ({wanted['nmos']} NMOS, {wanted['pmos']} PMOS)")
        if len(bodies) != wanted["rppd"]:
            findings.append(f"{cell.name} has {counted(len(bodies), 'rppd')} but the schematic has "
                            f"{counted(wanted['rppd'], 'rppd')}")
    if len(plates) != wanted["mim"]:
        findings.append(f"{cell.name} has {counted(len(plates), 'mim')} but the schematic has "
                        f"{counted(wanted['mim'], 'mim')} (cap_cmim)")

    summary = (f"{cell.name}: {len(polygons)} gates ({count['nmos']} NMOS, {count['pmos']} PMOS) and "
               f"{counted(len(bodies), 'rppd')} in {counted(len(tied), 'tied ring')}, as in the schematic")
    if outer is not None:
        summary += f"; the outer {ring_name(outer, layout)} holds every device"
    return Result(findings, summary)


def check(gds, schematic, top=None, grounds=("vss",), supplies=("vdd",), log=None, block=False):
    """Findings for one GDS file, empty when it passes; GuardError for input that cannot be used."""
    return evaluate(gds, schematic, top, grounds, supplies, log, block).findings


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"GUARD ERROR {message}")
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog="python3 -m saket.checks.guard",
                    description="Check that every MOS gate sits in a tied tap ring of the opposite type and every "
                                "rppd body in a tied p ring of its own.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--schematic", required=True, help="SPICE netlist of the same cell")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    parser.add_argument("--ground", action="append", help="net name a p tap ring may carry (vss)")
    parser.add_argument("--supply", action="append", help="net name an n tap ring may carry (vdd)")
    parser.add_argument("--block", action="store_true",
                        help="also hold the outermost ring closed, tied and around every device, as block sign-off does")
    args = parser.parse_args(argv)
    try:
        result = evaluate(args.gds, args.schematic, args.top, tuple(args.ground or ("vss",)),
                         tuple(args.supply or ("vdd",)), log=lambda line: print(line, flush=True),
                         block=args.block)
    except GuardError as error:
        print(f"GUARD ERROR {error}")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"GUARD ERROR check crashed ({type(error).__name__}: {error})")
        return 2
    for finding in result.findings:
        print(f"finding: {finding}")
    if result.findings:
        print(f"GUARD FAIL {len(result.findings)} findings")
        return 1
    print(f"GUARD PASS {result.summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
