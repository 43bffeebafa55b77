"""Process data read from the kit"""

import json
import os
import re
from pathlib import Path

KITS = ("ihp-sg13g2",)
KIT = "ihp-sg13g2"
DBU = 0.001

# largest coordinate of a 32-bit layout database, in um
LARGEST = (2 ** 31 - 1) * DBU


class KitError(ValueError):
    pass


def kit_root(kit=KIT):
    if kit not in KITS:
        raise KitError(f"kit: unknown kit {kit!r}, Saket knows {', '.join(KITS)}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise KitError(f"kit: {kit} not found under PDK_ROOT ({root})")
    return root


def read_layers(kit=KIT):
    """Layer name and purpose to (layer, datatype), from the layer properties and the stream map."""
    tech = kit_root(kit) / "libs.tech" / "klayout" / "tech"
    layers = {}

    # FEOL and BEOL layers from the layer properties file
    text = (tech / "sg13g2.lyp").read_text()
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([\w]+)\.(\w+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)</source>", block)
        if name and source:
            layers[name.groups()] = (int(source.group(1)), int(source.group(2)))

    # metal stack from the stream map, which must agree
    for line in (tech / "sg13g2.map").read_text().splitlines():
        words = line.split()
        if len(words) != 4 or line.startswith("#") or not words[2].isdigit():
            continue
        purpose = {"NET,SPNET,PIN,LEFPIN,VIA": "drawing", "VIA": "drawing", "PIN,LEFPIN": "pin"}.get(words[1])
        if purpose is None:
            continue
        number = (int(words[2]), int(words[3]))
        known = layers.setdefault((words[0], purpose), number)
        if known != number:
            raise KitError(f"kit: {words[0]}.{purpose} is {known} in sg13g2.lyp but {number} in sg13g2.map")
    if not layers:
        raise KitError(f"kit: no layers read from {tech}")
    return layers


def read_rules(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    rules = json.loads(path.read_text())["drc_rules"]
    if "grid" not in rules:
        raise KitError(f"kit: no grid in {path}")
    return rules


LAYERS = read_layers()
RULES = read_rules()
GRID = float(RULES["grid"])


def layer(name, purpose="drawing"):
    try:
        return LAYERS[(name, purpose)]
    except KeyError:
        raise KitError(f"layer: no {name}.{purpose} in the kit's layer table") from None


def rule(name):
    """A rule value in um, by its deck name (Cnt.b or Cnt_b)."""
    key = name.replace(".", "_")
    try:
        return float(RULES[key])
    except KeyError:
        raise KitError(f"rule: no {name} in the kit's rule table") from None
    except (TypeError, ValueError):
        raise KitError(f"rule: {name} is not a number in the kit's rule table") from None


def dbu(um):
    """Micrometres to database units."""
    return int(round(um / DBU))


def snap_up(um):
    """The nearest grid point at or above a value in um, in database units."""
    step = dbu(GRID)
    return -(-dbu(um) // step) * step


def check_extent(name, um, what=None):
    """Raise unless a length fits in the layout's coordinates."""
    if not um <= LARGEST:
        raise ValueError(f"{name}: {what or f'{um} um'} is beyond the layout's coordinate range of {LARGEST} um")


def check_grid(name, um):
    """Raise unless a dimension lies on the manufacturing grid and in the layout's coordinates."""
    check_extent(name, abs(um))
    steps = um / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{name}: {um} um is off the {GRID} um grid")
    return dbu(um)
