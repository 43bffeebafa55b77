#!/usr/bin/env python3
"""Generator of the OTA post cases in ota_cmfb and ota_power_up"""

import math

import numpy as np

from ota_make_cases import ac_grid, drop, replace, swap, write

PROBE = ("frequency", "va_re", "va_im", "vb_re", "vb_im", "ip_re", "ip_im")
STEP = ("time", "vocm", "vref")
POWER_UP = ("time", "vocm", "vod", "supply")

NS = 1e-9


# the probe's two runs from a loop gain

def probe(frequency, loop, ratio=0.5):
    """The probe's columns for a loop gain T whose break point sees Z1/Z2 = ratio (Middlebrook): the voltage
    ratio is Tv = T (1 + ratio) + ratio and the current ratio Ti = T (1 + 1 / ratio) + 1 / ratio. With vprobe
    at 1 V, vb - va = 1 and Tv = -va / vb. With 1 A into the sense node, ip = -1 / (1 + Ti)."""
    voltage_ratio = loop * (1 + ratio) + ratio
    current_ratio = loop * (1 + 1 / ratio) + 1 / ratio
    vb = 1 / (1 + voltage_ratio)
    va = vb - 1
    ip = -1 / (1 + current_ratio)
    return {"frequency": frequency, "va_re": va.real, "va_im": va.imag, "vb_re": vb.real, "vb_im": vb.imag,
            "ip_re": ip.real, "ip_im": ip.imag}


def straight_loop(frequency, gain_db, unity_hz, margin_deg):
    """A flat gain falling at 20 dB a decade through 0 dB at unity_hz, and a phase linear in log10 frequency
    from 0 at 10 Hz to margin_deg - 180 at unity_hz; both are exact under linear interpolation in log10 frequency."""
    decades = np.log10(frequency)
    gain = np.minimum(gain_db, 20 * (np.log10(unity_hz) - decades))
    phase = (margin_deg - 180) * (decades - 1) / (np.log10(unity_hz) - 1)
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def bumped_loop(frequency, first_margin, second_margin):
    """A loop gain that falls through 0 dB at 10^5.975 Hz, rises back to 3.5 dB and falls again at 10^6.6375 Hz,
    with the given margins at the two falls. Every knot is on a row of 20 a decade, so gain and phase are
    straight in log10 frequency between rows, and the phase is flat about each fall."""
    decades = np.log10(frequency)
    gain = np.interp(decades, [1, 4, 6.1, 6.25, 6.55, 6.7, 9], [39.5, 39.5, -2.5, -8.5, 3.5, -2.5, -48.5])
    phase = np.interp(decades, [1, 5.95, 6, 6.6, 6.65, 9],
                      [0, first_margin - 180, first_margin - 180, second_margin - 180, second_margin - 180, -170])
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def margin_of_overshoot(overshoot):
    """Phase margin of wn^2 / (s (s + 2 zeta wn)) whose closed loop overshoots by the share given."""
    log = math.log(overshoot)
    zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# the reference step, 5 ns rows from 0 to 3.2 us

STEP_TIME = np.arange(641) * 5 * NS


def knots(time, points):
    """A waveform straight between (ns, V) knots and flat past the last."""
    return np.interp(time, [point[0] * NS for point in points], [point[1] for point in points])


def stepped(output, reference=0.02, at=200.0, ripple=0.0):
    """The reference stepping from 0.6 V by reference between at and at + 5 ns, and the output common mode
    from (ns, V) knots about 0.6 V, plus a sine of ripple peak to peak and 100 ns period from 250 ns on.
    The sine's crests fall on rows, and the last 300 ns hold three whole periods, so their mean is 0."""
    sine = ripple / 2 * np.sin(2 * np.pi * (STEP_TIME - 250 * NS) / (100 * NS))
    return {"time": STEP_TIME, "vocm": knots(STEP_TIME, output) + np.where(STEP_TIME >= 250 * NS, sine, 0),
            "vref": knots(STEP_TIME, [(at, 0.6), (at + 5, 0.6 + reference)])}


def rise(move=0.02, excursions=()):
    """Knots of an output common mode that rises by move from 200 to 250 ns, then leaves its final value by
    each (centre ns, height V) excursion, a triangle 50 ns either side."""
    points = [(0, 0.6), (200, 0.6), (250, 0.6 + move)]
    for centre, height in excursions:
        points += [(centre - 50, 0.6 + move), (centre, 0.6 + move + height), (centre + 50, 0.6 + move)]
    return points


# an overshoot of 20 % reads a damping of 0.45595 and a margin of 48.148 degrees
OVERSHOOT = [(300, 0.004), (450, -0.001)]
STEP_MARGIN = margin_of_overshoot(0.2)


def cmfb_cases():
    grid = ac_grid(start=1.0, stop=9.0, per_decade=20)
    typical = straight_loop(grid, 40.0, 5e6, 60.0)

    # write the hand cases
    write("ota_cmfb", "ac_typical.txt", PROBE, probe(grid, typical))
    write("ota_cmfb", "ac_first_fall_lower.txt", PROBE, probe(grid, bumped_loop(grid, 45.0, 70.0)))
    write("ota_cmfb", "ac_first_fall_higher.txt", PROBE, probe(grid, bumped_loop(grid, 70.0, 45.0)))
    write("ota_cmfb", "step_typical.txt", STEP, stepped(rise(excursions=OVERSHOOT)))
    write("ota_cmfb", "step_peak_larger_first.txt", STEP, stepped(rise(excursions=[(300, 0.004), (500, 0.002)])))
    write("ota_cmfb", "step_peak_larger_second.txt", STEP, stepped(rise(excursions=[(300, 0.002), (500, 0.004)])))
    write("ota_cmfb", "step_undershoot_larger.txt", STEP, stepped(rise(excursions=[(300, -0.006), (500, 0.004)])))

    # The gates' capacitance twice the sense node's: Z1/Z2 rises from 0 at DC to 2 above 100 kHz, so the
    # voltage ratio tends to 3 T + 2 and never falls through 0 dB, while T itself has a margin of 80 degrees.
    ratio = 2 * (1j * grid / 1e5) / (1 + 1j * grid / 1e5)
    healthy = straight_loop(grid, 40.0, 5e6, 80.0)
    write("ota_cmfb", "ac_voltage_ratio_above_unity.txt", PROBE, probe(grid, healthy, ratio))

    # write the limit cases
    for name, error in (("inside", 9.99), ("past", 10.01)):
        loop = straight_loop(grid, 40.0, 5e6, STEP_MARGIN + error)
        write("ota_cmfb", f"ac_agreement_{name}.txt", PROBE, probe(grid, loop))
    for name, reference in (("low_past", 0.01799), ("low_inside", 0.01801), ("high_inside", 0.02199),
                            ("high_past", 0.02201)):
        write("ota_cmfb", f"step_reference_{name}.txt", STEP, stepped(rise(excursions=OVERSHOOT), reference))
    for name, move in (("under", 0.00999), ("over", 0.01001), ("opposite", -0.02)):
        write("ota_cmfb", f"step_half_{name}.txt", STEP, stepped(rise(move)))
    for name, ripple in (("inside", 199e-6), ("past", 201e-6)):
        write("ota_cmfb", f"step_band_{name}.txt", STEP, stepped(rise(), ripple=ripple))
    for name, at in (("inside", 15.0), ("past", 10.0)):
        write("ota_cmfb", f"step_early_{name}.txt", STEP, stepped([(0, 0.6), (at, 0.6), (at + 50, 0.62)], at=at))
    for name, height in (("inside", 0.01998), ("past", 0.02002)):
        write("ota_cmfb", f"step_overshoot_{name}.txt", STEP, stepped(rise(excursions=[(300, height)])))

    # write the unusable tables
    coarse = ac_grid(start=1.0, stop=9.0, per_decade=10)
    loop = straight_loop(coarse, 40.0, 5e6, 60.0)
    write("ota_cmfb", "ac_missing_column.txt", PROBE, probe(coarse, loop), drop("ip_im", PROBE))
    write("ota_cmfb", "ac_garbled_row.txt", PROBE, probe(coarse, loop), replace(20, 3, "3.3O00000e-01"))
    write("ota_cmfb", "ac_falling.txt", PROBE, probe(coarse, loop), swap(40))
    write("ota_cmfb", "ac_no_current.txt", PROBE, probe(coarse, loop) | {"ip_re": 0 * coarse, "ip_im": 0 * coarse})
    write("ota_cmfb", "step_missing_column.txt", STEP, stepped(rise()), drop("vref", STEP))
    write("ota_cmfb", "step_garbled_row.txt", STEP, stepped(rise()), replace(100, 1, "6.2000000e-01e"))
    write("ota_cmfb", "step_backwards.txt", STEP, stepped(rise()), swap(300))
    write("ota_cmfb", "step_flat_reference.txt", STEP, stepped(rise(), reference=0.0))


# the supply ramp, 5 ns rows from 0 to 3.1 us, the supply rising to 1.2 V over 100 ns

POWER_UP_TIME = np.arange(621) * 5 * NS


def ramp(output, supply_start=0.0, difference=((0, 0.0),)):
    return {"time": POWER_UP_TIME, "vocm": knots(POWER_UP_TIME, output),
            "vod": knots(POWER_UP_TIME, list(difference)),
            "supply": knots(POWER_UP_TIME, [(0, supply_start), (100, 1.2)])}


def entering(end=0.6):
    """Knots of a common mode that enters the window between the rows at 400 and 405 ns, from 0.565 to 0.585 V,
    so at 401.25 ns, and ends at end from 600 ns on."""
    return [(0, 0.0), (100, 0.0), (400, 0.565), (405, 0.585), (600, end)]


def power_up_cases():
    # write the hand cases
    write("ota_power_up", "by_hand.txt", POWER_UP, ramp(entering()))
    above = lambda first, second: entering() + [(700, first), (900, 0.6), (1100, second), (1300, 0.6)]
    write("ota_power_up", "larger_first.txt", POWER_UP, ramp(above(0.70, 0.64)))
    write("ota_power_up", "larger_second.txt", POWER_UP, ramp(above(0.64, 0.70)))
    write("ota_power_up", "above_then_below.txt", POWER_UP, ramp(above(0.66, 0.55)))
    write("ota_power_up", "below_then_above.txt", POWER_UP, ramp(above(0.55, 0.66)))

    # write the limit cases
    for name, end in (("min_past", 0.5699), ("min_inside", 0.5701), ("at_min", 0.570), ("max_inside", 0.6299),
                      ("max_past", 0.6301)):
        write("ota_power_up", f"end_{name}.txt", POWER_UP, ramp(entering(end)))
    write("ota_power_up", "hold_inside.txt", POWER_UP, ramp([(0, 0.0), (100, 0.0), (2095, 0.521), (2100, 0.571),
                                                              (2300, 0.6)]))
    write("ota_power_up", "hold_past.txt", POWER_UP, ramp([(0, 0.0), (100, 0.0), (2100, 0.569), (2105, 0.619),
                                                            (2300, 0.6)]))
    write("ota_power_up", "settle_inside.txt", POWER_UP, ramp([(0, 0.0), (100, 0.0), (995, 0.5201), (1000, 0.5701),
                                                                (1200, 0.6)]))
    write("ota_power_up", "settle_past.txt", POWER_UP, ramp([(0, 0.0), (100, 0.0), (1000, 0.5699), (1005, 0.6199),
                                                              (1200, 0.6)]))
    write("ota_power_up", "start_inside.txt", POWER_UP, ramp([(0, 0.6)]))
    write("ota_power_up", "start_just_below.txt", POWER_UP, ramp([(0, 0.5699), (5, 0.6)]))
    for name, start in (("inside", 0.0099), ("past", 0.0101), ("below", -0.0101)):
        write("ota_power_up", f"supply_{name}.txt", POWER_UP, ramp(entering(), supply_start=start))

    # the difference at the end: a latch with the outputs at opposite rails, and each end of the power_up_vod row
    write("ota_power_up", "opposite_rails.txt", POWER_UP, ramp(entering(), difference=[(0, 0.0), (600, 1.1)]))
    for name, end in (("vod_min_past", -0.1001), ("vod_min_inside", -0.0999), ("vod_max_inside", 0.0999),
                      ("vod_max_past", 0.1001)):
        write("ota_power_up", f"{name}.txt", POWER_UP, ramp(entering(), difference=[(0, 0.0), (600, end)]))

    # write the unusable tables
    write("ota_power_up", "missing_column.txt", POWER_UP, ramp(entering()), drop("supply", POWER_UP))
    write("ota_power_up", "missing_vod.txt", POWER_UP, ramp(entering()), drop("vod", POWER_UP))
    write("ota_power_up", "garbled_row.txt", POWER_UP, ramp(entering()), replace(150, 1, "5.8O00000e-01"))
    write("ota_power_up", "backwards.txt", POWER_UP, ramp(entering()), swap(200))
    few = ramp(entering())
    write("ota_power_up", "few_rows.txt", POWER_UP, {name: column[:99] for name, column in few.items()})


if __name__ == "__main__":
    cmfb_cases()
    power_up_cases()
