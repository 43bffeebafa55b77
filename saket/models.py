"""Model constants read from the kit"""

import re
from functools import lru_cache

from saket import tech

EPSILON_0 = 8.8541878128e-12

# ngspice's nominal temperature, which the kit's resistor models do not override
TNOM = 27.0


def _number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*", text)
    if not match:
        raise tech.KitError(f"models: {text!r} is not a plain number")
    return float(match.group(1))


def _section(text, start, end):
    begin = re.search(start, text, flags=re.I | re.M)
    if not begin:
        raise tech.KitError(f"models: no {start!r} in the kit's model file")
    finish = re.search(end, text[begin.end():], flags=re.I | re.M)
    if not finish:
        raise tech.KitError(f"models: {start!r} has no end")
    return text[begin.end():begin.end() + finish.start()]


def _parameter(block, name):
    match = re.search(rf"(?:^|[\s+]){name}\s*=\s*([^\s;]+)", block, flags=re.M)
    if not match:
        raise tech.KitError(f"models: parameter {name} not found")
    return match.group(1)


def _model_files(kit, *names):
    """Text of model files from the kit's ngspice folder."""
    folder = tech.kit_root(kit) / "libs.tech" / "ngspice" / "models"
    try:
        return [(folder / name).read_text() for name in names]
    except OSError as error:
        raise tech.KitError(f"models: {error}") from None


@lru_cache(maxsize=None)
def rppd(corner="typ", kit=tech.KIT):
    """Sheet resistance, width offset and contact term of the rppd model, in ohm and um."""
    corners, model = _model_files(kit, "cornerRES.lib", "resistors_mod.lib")
    sheet = _number(_parameter(_section(corners, rf"^\.lib\s+res_{corner}\s*$", r"^\.endl"), "rsh_rppd"))
    body = _section(model, r"^\.subckt\s+rppd\b.*$", r"^\.ends")
    card = _section(body, r"^\.model\s+res_rppd\b.*$", r"\Z")

    # the subcircuit widens w once and the model's xw once more
    offset = re.fullmatch(r"w\s*\+\s*(.+)", _parameter(body, "weff"))
    if not offset:
        raise tech.KitError("models: rppd weff is not of the form w+offset")
    widening = _number(offset.group(1)) * 1e6 + _number(_parameter(card, "xw"))
    return dict(sheet=sheet, width_offset=widening, contact=_number(_parameter(body, "rzspec")) * 1e6,
                tc1=_number(_parameter(card, "tc1")), tc2=_number(_parameter(card, "tc2")),
                tc1_contact=_number(_parameter(card, "tc1rc")))


def rppd_resistance(w, l, temp=37.0, corner="typ"):
    """Low-current resistance in ohm of one straight rppd of w by l um at temp in C."""
    model = rppd(corner)
    rise = temp - TNOM
    body = model["sheet"] * l / (w + model["width_offset"]) * (1 + model["tc1"] * rise + model["tc2"] * rise ** 2)
    return body + 2 * model["contact"] / w * (1 + model["tc1_contact"] * rise)


def rppd_length(value, w, temp=37.0, corner="typ"):
    """Length in um of one straight rppd of w um for a resistance in ohm at temp in C."""
    contacts = rppd_resistance(w, 0.0, temp, corner)
    if value <= contacts:
        raise ValueError(f"value: {value} ohm is not above the contacts' own {contacts:.1f} ohm")
    return (value - contacts) / (rppd_resistance(w, 1.0, temp, corner) - contacts)


@lru_cache(maxsize=None)
def cmim(corner="typ", kit=tech.KIT):
    """Area and edge capacitance of cap_cmim, in F per um2 and F per um, with its temperature terms."""
    corners, model = _model_files(kit, "cornerCAP.lib", "capacitors_mod.lib")
    area = _parameter(_section(corners, rf"^\.lib\s+cap_{corner}\s*$", r"^\.endl"), "cap_carea")

    # corners write the area term as a factor times the typical value
    factors = area.split("*")
    if not 1 <= len(factors) <= 2:
        raise tech.KitError(f"models: cap_carea {area!r} is not a number or a product of two")
    value = 1.0
    for factor in factors:
        value *= _number(factor)
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model, flags=re.I | re.M)
    if not card:
        raise tech.KitError("models: no cmim_core model card")
    return dict(area=value, edge=_number(_parameter(card.group(1), "CJSW")),
                tc1=_number(_parameter(card.group(1), "TC1")), tc2=_number(_parameter(card.group(1), "TC2")),
                tnom=_number(_parameter(card.group(1), "TNOM")))


def cmim_capacitance(w, l, temp=37.0, corner="typ"):
    """Capacitance in F of one cap_cmim of w by l um at temp in C."""
    model = cmim(corner)
    rise = temp - model["tnom"]
    return (model["area"] * w * l + model["edge"] * 2 * (w + l)) * (1 + model["tc1"] * rise + model["tc2"] * rise ** 2)


def cmim_side(value, temp=37.0, corner="typ"):
    """Side in um of a square cap_cmim of a capacitance in F, before snapping to the grid."""
    model = cmim(corner)
    rise = temp - model["tnom"]
    plain = value / (1 + model["tc1"] * rise + model["tc2"] * rise ** 2)
    if plain <= 0:
        raise ValueError(f"value: {value} F is not a positive capacitance")
    area, edge = model["area"], 4 * model["edge"]
    return (-edge + (edge ** 2 + 4 * area * plain) ** 0.5) / (2 * area)


@lru_cache(maxsize=None)
def oxide_capacitance(kind, kit=tech.KIT):
    """Gate oxide capacitance in F per um2 at the typical corner, from TOXO and EPSROXO of the kit's PSP card."""
    model = {"nmos": "sg13g2_lv_nmos_psp", "pmos": "sg13g2_lv_pmos_psp"}.get(kind)
    if model is None:
        raise ValueError(f"kind: unknown device {kind!r}, expected nmos or pmos")
    text, = _model_files(kit, "sg13g2_moslv_parm.lib")
    start = re.search(rf"^\.model\s+{model}\s", text, flags=re.M)
    if not start:
        raise tech.KitError(f"models: no model card {model}")
    card = text[start.end():]
    following = re.search(r"^\.model", card, flags=re.M)
    if following:
        card = card[:following.start()]
    thickness = re.search(r"\btoxo\s*=\s*'([\d.eE+-]+)\s*\*", card)
    permittivity = re.search(r"\bepsroxo\s*=\s*([\d.eE+-]+)", card)
    if not thickness or not permittivity:
        raise tech.KitError(f"models: toxo or epsroxo not found in {model}")
    return float(permittivity.group(1)) * EPSILON_0 / float(thickness.group(1)) * 1e-12
