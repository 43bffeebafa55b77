"""Off-chip tank inductor by hand and by ngspice AC"""

import math
from pathlib import Path

from saket import sim

ROOT = Path(__file__).resolve().parent.parent
BOARD = ROOT / "benches" / "board.spice"
LIMITS = ROOT / "signoff" / "vco.limits.toml"

# 0603CS-R18 and board, the same numbers as benches/board.spice
VALUES = {
    "l": 179e-9,
    "c1": 61e-15,
    "r1": 33.0,
    "r2": 50e-3,
    "k": 3.87e-4,
    "bond": 1e-9,
    "pad": 250e-15,
}

# 0603CS-R12, for comparison only.
# The paper prints k as 2.70 * 10^4; the exponent must be -4 like the R18's,
# since 10^4 would give megohms at 400 MHz.
VALUES_R12 = {"l": 119e-9, "c1": 63e-15, "r1": 26.0, "r2": 10e-3, "k": 2.70e-4}

# Q stated in the reference paper at 400 MHz
PAPER_Q = {"0603CS-R18": 23.0, "0603CS-R12": 32.0}

SPOT = 400e6
CARRIER = 403.5e6
FIGURES = ("coil_zre", "coil_zim", "coil_q", "tank_zre", "tank_zim", "tank_rp")


def corners(limits=LIMITS):
    """ind_scale and ind_rloss of each sign-off corner, by name."""
    found = {}
    for name, corner in sim.corners(limits).items():
        params = corner.get("params", {})
        if "ind_scale" not in params or "ind_rloss" not in params:
            raise ValueError(f"{limits}: corner {name!r} lacks ind_scale or ind_rloss")
        found[name] = (float(params["ind_scale"]), float(params["ind_rloss"]))
    return found


def rvar(frequency, values=VALUES):
    return values["k"] * math.sqrt(frequency)


def impedance(frequency, scale=1.0, rloss=0.0, values=VALUES):
    """Inductor model impedance in ohm, Rvar taken at the same frequency."""
    omega = 2 * math.pi * frequency
    series = 1j * omega * values["l"] * scale + values["r2"] + rloss + rvar(frequency, values)
    winding = values["r1"] + 1 / (1j * omega * values["c1"])
    return series * winding / (series + winding)


def quality(frequency=SPOT, scale=1.0, rloss=0.0, values=VALUES):
    z = impedance(frequency, scale, rloss, values)
    return z.imag / z.real


def tank_impedance(frequency=CARRIER, scale=1.0, rloss=0.0):
    """Differential impedance between the tank ports: bond wires, inductor, pads."""
    omega = 2 * math.pi * frequency
    path = impedance(frequency, scale, rloss) + 2j * omega * VALUES["bond"]
    pads = 1 / (1j * omega * VALUES["pad"] / 2)
    return path * pads / (path + pads)


def parallel_resistance(z):
    """Equivalent parallel resistance of an impedance."""
    return 1 / (1 / z).real


def rloss_for_quality(target, scale, frequency=SPOT):
    """Series loss in ohm that brings the model's Q down to target."""
    if not target > 0:
        raise ValueError(f"target Q must be positive, not {target}")
    lossless = quality(frequency, scale, 0.0)
    if target > lossless:
        raise ValueError(f"Q {target} is above the model's own {lossless:.2f} at ind_scale {scale}")

    # widen the bracket, then bisect
    low, high = 0.0, 1.0
    while quality(frequency, scale, high) > target:
        low, high = high, high * 2
        if high > 1e6:
            raise ValueError(f"no series loss brings Q to {target}")
    for _ in range(100):
        middle = (low + high) / 2
        if quality(frequency, scale, middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ac_deck(scale, rloss, board=BOARD):
    return f"""* 0603CS-R18 inductor and board tank, AC
.param ind_scale={scale!r}
.param ind_rloss={rloss!r}
.include {board}

* inductor alone, Rvar at the test frequency
icoil 0 coil dc 0 ac 1
xcoil coil 0 ind_0603cs_r18 freq={SPOT:g}

* tank between its ports
itank outn outp dc 0 ac 1
xtank outp outn 0 board_tank freq={CARRIER:g}
* the pads leave the tank floating at DC
rfloatp outp 0 1e12
rfloatn outn 0 1e12

.control
ac lin 1 {SPOT:g} {SPOT:g}
let coil_zre = real(v(coil))
let coil_zim = imag(v(coil))
let coil_q = coil_zim / coil_zre
print coil_zre coil_zim coil_q
ac lin 1 {CARRIER:g} {CARRIER:g}
let tank_z = v(outp) - v(outn)
let tank_zre = real(tank_z)
let tank_zim = imag(tank_z)
let tank_rp = 1 / real(1 / tank_z)
print tank_zre tank_zim tank_rp
.endc
.end
"""


def read_ac(text, names=FIGURES):
    """The AC figures from ngspice's output; a garbled or missing one raises."""
    found = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in names:
            continue
        match = sim.FIGURE.match(line)
        if not match:
            raise sim.SimulationError(f"unreadable AC line: {line.strip()!r}")
        found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise sim.SimulationError(f"ngspice printed no {', '.join(missing)}")
    return found


def simulate(scale, rloss, folder, name="inductor_ac", board=BOARD):
    return read_ac(sim.run(ac_deck(scale, rloss, board), folder, name))
