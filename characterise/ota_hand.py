"""OTA gain, unity gain, noise and common-mode loop against the operating point by hand"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks.ota_sizes import MILLER, RESISTORS  # noqa: E402
from saket import bench, models, sim  # noqa: E402
from saket.primitives.bias_resistor import segments  # noqa: E402

BENCHES = ROOT / "build" / "benches"
NETLIST = ROOT / "build" / "netlists" / "ota.spice"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
RUNS = ROOT / "build" / "characterise" / "ota_hand"
COMMAND = ("make build/benches/ac.spice build/benches/noise.spice build/netlists/ota.spice && "
           "python3 characterise/ota_hand.py")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMP = 37.0

# the load that the benches hang on each output: 2 pF, and half of 1 Mohm to the differential ground
LOAD_CONDUCTANCE = 1 / 0.5e6
LOAD_CAPACITANCE = 2e-12

# devices of one half, as the schematic names them: input, load, second stage and its current source, then the
# common-mode error pair's vsense side (one instance of 8 fingers) and the diode it drains into
DEVICES = {"input": ("xmia", "nmos"), "load": ("xmpp", "pmos"), "second": ("xmpa", "pmos"), "source": ("xmnl", "nmos"),
           "error": ("xmea", "nmos"), "diode": ("xmpd", "pmos")}
QUANTITIES = ("gm", "gds", "ids", "cjd", "cgdol")

# long-channel thermal noise factor of the loads, which run in strong inversion
LOAD_GAMMA = 2 / 3


class HandError(RuntimeError):
    pass


def currents(folder):
    """Every device's drain current in uA and the supply current, from the ac bench's operating point."""
    from blocks.ota_sizes import PAIRS, ROWS, SINGLES
    devices = [(name, row["kind"]) for row in ROWS.values() for name, _, _ in row["devices"].values()]
    devices += [(single["device"][0], single["kind"]) for single in SINGLES.values()]
    devices += [(f"M{key[0].upper()}{letter}", pair["kind"]) for key, pair in PAIRS.items() for letter in pair["nets"]]
    lines = ["op"]
    for name, kind in devices:
        lines += [f"let {name.lower()}_ua = abs({probe('x' + name.lower(), kind, 'ids')}) * 1e6",
                  f"echo {name.lower()}_ua = $&{name.lower()}_ua"]
    lines += ["let supply_ua = -i(vsupply) * 1e6", "echo supply_ua = $&supply_ua",
              "let vst_mv = v(xota.vst) * 1e3", "echo vst_mv = $&vst_mv"]
    path = BENCHES / "ac.spice"
    if not path.is_file():
        raise HandError(f"{path} is missing; run {COMMAND}")
    deck = sim.header("tt", 1.2, TEMP) + path.read_text().replace(".control", ".control\n" + "\n".join(lines), 1)
    found = sim.figures(sim.run(deck, Path(folder) / "currents", "currents"))
    missing = [f"{name.lower()}_ua" for name, _ in devices if f"{name.lower()}_ua" not in found]
    if missing or "supply_ua" not in found or "vst_mv" not in found:
        raise HandError(f"currents: nothing printed for {', '.join(missing) or 'the supply or vst'}")
    return found


def probe(device, kind, quantity):
    return f"@n.xota.{device}.nsg13_lv_{kind}[{quantity}]"


def with_probes(path):
    """A bench deck whose control block prints each device's gm, gds, drain current and drain capacitances first."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path} is missing; run {COMMAND}")
    text = path.read_text()
    if text.count(".control") != 1:
        raise HandError(f"{path} has no single control block")
    lines = ["op"]
    for role, (device, kind) in DEVICES.items():
        for quantity in QUANTITIES:
            lines.append(f"let {role}_{quantity} = {probe(device, kind, quantity)}")
            lines.append(f"echo {role}_{quantity} = $&{role}_{quantity}")
    return text.replace(".control", ".control\n" + "\n".join(lines), 1)


def run_bench(name, folder):
    """Run a bench at the typical corner on the schematic; its printed operating point and its folder."""
    deck = sim.header("tt", 1.2, TEMP) + with_probes(BENCHES / f"{name}.spice")
    here = Path(folder) / name
    output = sim.run(deck, here, name)
    found = sim.figures(output)
    missing = [f"{role}_{quantity}" for role in DEVICES for quantity in QUANTITIES if f"{role}_{quantity}" not in found]
    if missing:
        raise HandError(f"{name}: no operating point printed for {', '.join(missing)}")
    return found, here


def post(name, folder):
    """Figures of a bench's post script on its run folder."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{name}.py"), str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise HandError(f"{name} post failed: {done.stderr.strip()}")
    return sim.figures(done.stdout)


def sense_conductance():
    resistor = RESISTORS["sense_p"]
    return 1 / resistor["value"]


def miller_capacitance():
    cap = MILLER["miller_p"]
    return models.cmim_capacitance(cap["w"], cap["l"], TEMP)


def gain_by_hand(point):
    """Differential DC gain in dB: each stage's gm over the conductance at its output."""
    first = point["input_gm"] / (point["input_gds"] + point["load_gds"])
    second = point["second_gm"] / (point["second_gds"] + point["source_gds"] + sense_conductance() + LOAD_CONDUCTANCE)
    return 20 * math.log10(first * second)


def unity_by_hand(point):
    """Unity-gain frequency in MHz, gm1 over 2 pi Cc."""
    return point["input_gm"] / (2 * math.pi * miller_capacitance()) / 1e6


def cm_transconductance(point):
    """Common-mode transconductance from vsense to the first-stage outputs, in S.

    Half the error pair's gm reaches vcmfb, which the diode MPD loads with its gm and both devices' output
    conductance, and the loads MPP and MPQ turn vcmfb into current by their gm.
    """
    vcmfb = point["diode_gm"] + point["diode_gds"] + point["error_gds"]
    return point["error_gm"] / 2 / vcmfb * point["load_gm"]


def output_capacitance(point):
    """Capacitance of one output in F besides the Miller capacitor: the bench's 2 pF and the second stage's drains."""
    drains = sum(point[f"{role}_cjd"] + point[f"{role}_cgdol"] for role in ("second", "source"))
    return LOAD_CAPACITANCE + drains


def cm_unity_by_hand(point):
    """Unity-gain frequency of the common-mode loop in MHz, gm_cm over 2 pi Cc."""
    return cm_transconductance(point) / (2 * math.pi * miller_capacitance()) / 1e6


def cm_unity_by_output(point):
    """The same gm_cm over the output capacitance in MHz, which ignores the Miller capacitor."""
    return cm_transconductance(point) / (2 * math.pi * output_capacitance(point)) / 1e6


def cmfb_bench(folder):
    """Figures of the cmfb bench on the schematic netlist at the typical corner."""
    if not NETLIST.is_file():
        raise HandError(f"{NETLIST} is missing; run {COMMAND}")
    here = Path(folder) / "cmfb"
    here.mkdir(parents=True, exist_ok=True)
    header = here / "header.spice"
    header.write_text(sim.corner_header(sim.corners(LIMITS)["typical"], klu=False))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cmfb.py"), "--folder", str(here),
                           "--header", str(header), "--netlist", str(NETLIST)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise HandError(f"cmfb bench failed: {done.stderr.strip()}")
    found = sim.figures(done.stdout)
    if "ugf_mhz" not in found:
        raise HandError("cmfb bench printed no ugf_mhz")
    return found


def nulling_resistance():
    resistor = RESISTORS["nulling_p"]
    count, length = segments(resistor["value"], resistor["w"], resistor["longest"], TEMP)
    return count * models.rppd_resistance(resistor["w"], length, TEMP)


def margin_by_hand(point, unity_mhz):
    """Phase margin in degrees at the simulated unity gain: the second pole gm2 over the output's 2 pF, and the
    zero of the nulled Miller capacitor at 1 / (2 pi Cc (1/gm2 - Rz)), which lies in the left half-plane once Rz
    passes 1/gm2."""
    unity = unity_mhz * 1e6
    second = point["second_gm"] / (2 * math.pi * LOAD_CAPACITANCE)
    margin = 90 - math.degrees(math.atan(unity / second))
    lag = 1 / point["second_gm"] - nulling_resistance()
    return margin - math.degrees(math.atan(2 * math.pi * unity * miller_capacitance() * lag))


def thermal_by_hand(point):
    """Differential input-referred thermal noise in nV/rtHz: 8kT gamma/gm1 for the pair, with the loads' share.

    gamma of the pair is half its slope factor, n = Id / (gm Ut), since it runs in weak inversion.
    """
    kelvin = TEMP + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    slope = abs(point["input_ids"]) / (point["input_gm"] * thermal)
    gamma = slope / 2
    share = 1 + LOAD_GAMMA * point["load_gm"] / (gamma * point["input_gm"])
    return math.sqrt(8 * BOLTZMANN * kelvin * gamma / point["input_gm"] * share) * 1e9


# channel noise sources of the input pair and the first-stage loads, as ngspice names their contributions
CHANNEL = [f"onoise_n.xota.{device}.nsg13_lv_{kind}_idid"
           for device, kind in (("xmia", "nmos"), ("xmib", "nmos"), ("xmpp", "pmos"), ("xmpq", "pmos"))]
SWEEP = "noise v(outp, outn) vid dec 20 1k 100meg"


def channel_noise(folder, frequencies=(1e6, 10e6)):
    """The pair's and loads' channel noise at the output, referred to the input by the run's own gain, in nV/rtHz.

    The noise bench runs again with a contribution summary at each frequency. ngspice keeps the channel (idid)
    and flicker sources of each PSP device apart, so the thermal part is read directly.
    """
    text = (BENCHES / "noise.spice").read_text()
    if text.count(SWEEP) != 1:
        raise HandError(f"the noise bench has no single line '{SWEEP}'")
    low, high = frequencies
    columns = " ".join(CHANNEL)
    lines = [f"noise v(outp, outn) vid lin 2 {low:g} {high:g} 1", "setplot noise1", "set wr_vecnames",
             "set wr_singlescale", f"wrdata channel.txt onoise_spectrum inoise_spectrum {columns}"]
    deck = sim.header("tt", 1.2, TEMP) + text.replace(SWEEP, "\n".join(lines))
    here = Path(folder) / "channel"
    sim.run(deck, here, "channel")
    table, rows = bench.read_table(here / "channel.txt", ("frequency", "onoise_spectrum", "inoise_spectrum") + tuple(CHANNEL))
    if rows != 2:
        raise HandError(f"{here / 'channel.txt'}: {rows} rows, not the 2 frequencies asked")
    found = {}
    for index, frequency in enumerate(table["frequency"]):
        gain = table["onoise_spectrum"][index] / table["inoise_spectrum"][index]
        total = math.sqrt(sum(table[name][index] ** 2 for name in CHANNEL))
        found[round(frequency)] = total / gain * 1e9
    return found


def noise_at(folder, frequency):
    """The noise bench's input-referred noise at a frequency, in nV/rtHz, read as the post script reads 100 kHz."""
    table = bench.read_sweep(Path(folder) / "noise.txt", ("frequency", "inoise_spectrum"), "frequency", 50)
    level = np.interp(np.log10(frequency), np.log10(table["frequency"]), np.log10(table["inoise_spectrum"]))
    return 10 ** level * 1e9


def main():
    parser = argparse.ArgumentParser(description="Compare the OTA's gain, unity gain, noise and common-mode loop "
                                                 "with hand figures")
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args()
    for name, value in currents(args.runs).items():
        print(f"{name} = {value:.2f}")
    point, folder = run_bench("ac", args.runs)
    figures = post("ac", folder)
    print(f"gm1 = {point['input_gm'] * 1e6:.1f} uS, gm2 = {point['second_gm'] * 1e6:.1f} uS")
    print(f"dc gain: {figures['gain_db']:.2f} dB simulated, {gain_by_hand(point):.2f} dB by hand")
    print(f"unity gain: {figures['ugb_mhz']:.3f} MHz simulated, {unity_by_hand(point):.3f} MHz by hand")
    print(f"phase margin: {figures['pm_deg']:.1f} deg simulated, {margin_by_hand(point, figures['ugb_mhz']):.1f} deg "
          "by hand")
    loop = cmfb_bench(args.runs)
    print(f"gm_cm = {cm_transconductance(point) * 1e6:.1f} uS from gm of MEA {point['error_gm'] * 1e6:.1f} uS, "
          f"MPD {point['diode_gm'] * 1e6:.1f} uS and MPP {point['load_gm'] * 1e6:.1f} uS")
    print(f"common-mode unity gain: {loop['ugf_mhz']:.3f} MHz simulated, {cm_unity_by_hand(point):.3f} MHz by hand "
          f"over Cc ({miller_capacitance() * 1e12:.2f} pF), {cm_unity_by_output(point):.3f} MHz over the output's "
          f"{output_capacitance(point) * 1e12:.2f} pF")
    point, folder = run_bench("noise", args.runs)
    channel = channel_noise(args.runs)
    for frequency in (1e6, 10e6):
        print(f"input noise at {frequency / 1e6:g} MHz: {noise_at(folder, frequency):.2f} nV/rtHz in all, "
              f"{channel[round(frequency)]:.2f} nV/rtHz of it the pair's and loads' channel noise, "
              f"{thermal_by_hand(point):.2f} nV/rtHz thermal by hand")


if __name__ == "__main__":
    main()
