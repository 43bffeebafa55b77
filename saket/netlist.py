"""SPICE netlist reading"""

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmos"}
TOKEN = re.compile(r"""[^\s=]+=(?:\{[^}]*\}|'[^']*'|"[^"]*"|\S+)|\{[^}]*\}|'[^']*'|"[^"]*"|\S+""")
GROUNDS = ("0", "gnd")


class NetlistError(Exception):
    """A netlist that cannot be read."""


@dataclass
class Instance:
    name: str
    model: str
    params: dict
    line: int
    nets: list = field(default_factory=list)


class Netlist(dict):
    """Instances by subcircuit name, lower case; the key None holds instances outside any subcircuit."""

    def __init__(self):
        super().__init__({None: []})
        self.ports = {}


def read_cards(path):
    """Logical lines of a SPICE netlist with their first line numbers, comments dropped and continuations joined."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(f"no file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path} ({error})") from None
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path} line {number} continues nothing")
            cards[-1][1] += " " + line[1:]
        else:
            cards.append([number, line])
    return cards


def read_netlist(path):
    """The subcircuits of a netlist with their ports and instances, every name in lower case."""
    circuits = Netlist()
    current = None
    for number, card in read_cards(path):
        words = TOKEN.findall(re.sub(r"\s*=\s*", "=", card.lower()))
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path} line {number} opens a subcircuit inside {current}")
            if len(words) < 2 or words[1] in circuits:
                raise NetlistError(f"{path} line {number} has a .subckt without a new name")
            current = words[1]
            circuits[current] = []
            circuits.ports[current] = [word for word in words[2:] if "=" not in word and word != "params:"]
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path} line {number} has .ends outside a subcircuit")
            current = None
        elif head[0] in "xm":
            positional = [word for word in words[1:] if "=" not in word and word != "params:"]
            if not positional:
                raise NetlistError(f"{path} line {number} has instance {head} without a model")
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            circuits[current].append(Instance(head, positional[-1], params, number, positional[:-1]))
    if current is not None:
        raise NetlistError(f"{path} ends inside subcircuit {current}")
    return circuits


def terminal_nets(path, top):
    """Every net that a MOS terminal under subcircuit top touches, named as ngspice names it from
    inside an instance of top: a port by its name, an inner net by its path (x3.gate_pp, or x3_gate_pp
    in a flat extraction). Ground is left out."""
    circuits = read_netlist(path)
    top = top.lower()
    if top not in circuits.ports:
        raise NetlistError(f"{path} has no subcircuit {top}")
    found = set()

    def walk(name, outer, prefix, stack):
        def resolve(net):
            if net in GROUNDS:
                return None
            return outer[net] if net in outer else prefix + net

        for instance in circuits[name]:
            if instance.model in MOS_MODELS:
                if len(instance.nets) != 4:
                    raise NetlistError(f"{path} line {instance.line}: {instance.name} has {len(instance.nets)} "
                                       "terminals, not drain, gate, source and body")
                found.update(net for net in map(resolve, instance.nets) if net)
            elif instance.name.startswith("x") and instance.model in circuits.ports:
                if instance.model in stack:
                    raise NetlistError(f"{path}: subcircuit {instance.model} instantiates itself")
                inner = circuits.ports[instance.model]
                if len(inner) != len(instance.nets):
                    raise NetlistError(f"{path} line {instance.line}: {instance.name} gives {len(instance.nets)} "
                                       f"nets to the {len(inner)} ports of {instance.model}")
                mapping = {port: resolve(net) or "0" for port, net in zip(inner, instance.nets)}
                walk(instance.model, mapping, f"{prefix}{instance.name}.", stack + (instance.model,))

    walk(top, {port: port for port in circuits.ports[top]}, "", (top,))
    found.discard("0")
    if not found:
        raise NetlistError(f"{path} holds no MOS terminal under {top}")
    return sorted(found)
