#!/usr/bin/env python3
"""Generator of the OTA post cases in ota_ac, ota_noise and ota_dc"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

AC = ("frequency", "gain_db", "phase_deg")
NOISE = ("frequency", "inoise_spectrum", "onoise_spectrum")
DC = ("v-sweep", "vdiff", "vod", "vocm", "supply")


def write(folder, name, columns, table, edit=None):
    """A table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale, after an optional edit of its lines."""
    lines = [" " + "".join(f"{column:<14} " for column in columns)]
    lines += ["".join(f"{value: .7e} " for value in row) for row in np.column_stack([table[column] for column in columns])]
    if edit:
        lines = edit(lines)
    path = HERE / folder / name
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}: {len(lines) - 1} rows")


def drop(column, columns):
    """The header and rows without one column."""
    place = columns.index(column)

    def edit(lines):
        header = lines[0].split()
        kept = [" " + "".join(f"{name:<14} " for name in header if name != column)]
        for line in lines[1:]:
            fields = line.split()
            kept.append("".join(f"{float(field): .7e} " for number, field in enumerate(fields) if number != place))
        return kept
    return edit


def replace(row, field, text):
    """The line of the given row with one field replaced by text."""
    def edit(lines):
        fields = lines[row + 1].split()
        fields[field] = text
        lines[row + 1] = "".join(f"{value:>14} " for value in fields)
        return lines
    return edit


def swap(row):
    """The lines of the given row and the next one swapped."""
    def edit(lines):
        lines[row + 1], lines[row + 2] = lines[row + 2], lines[row + 1]
        return lines
    return edit


# ac tables from 1 Hz to 1 GHz

def ac_grid(start=0.0, stop=9.0, per_decade=50):
    return 10 ** np.linspace(start, stop, round((stop - start) * per_decade) + 1)


def two_pole(frequency, gain=1000.0, first=1e3, second=1e7, sign=1.0):
    response = sign * gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return {"frequency": frequency, "gain_db": 20 * np.log10(np.abs(response)),
            "phase_deg": np.degrees(np.unwrap(np.angle(response)))}


def straight(gain_db, unity_hz, margin_deg, frequency=None):
    """A flat gain falling at 20 dB a decade through 0 dB at unity_hz, and a phase linear in log10 frequency
    from 0 at 1 Hz to margin_deg - 180 at unity_hz; both are exact under linear interpolation in log10 frequency."""
    frequency = ac_grid() if frequency is None else frequency
    decades = np.log10(frequency)
    return {"frequency": frequency, "gain_db": np.minimum(gain_db, 20 * (np.log10(unity_hz) - decades)),
            "phase_deg": (margin_deg - 180) * decades / np.log10(unity_hz)}


def ac_cases():
    grid = ac_grid()
    coarse = ac_grid(per_decade=10)

    # write the hand and limit cases
    write("ota_ac", "two_pole.txt", AC, two_pole(grid))
    write("ota_ac", "past_limits.txt", AC, straight(39.999, 1.999e6, 59.999))
    write("ota_ac", "inside_limits.txt", AC, straight(40.001, 2.001e6, 60.001))

    # write the unusable tables
    write("ota_ac", "missing_column.txt", AC, two_pole(coarse), drop("phase_deg", AC))
    write("ota_ac", "garbled_number.txt", AC, two_pole(coarse), replace(30, 1, "4.O000000e+01"))
    write("ota_ac", "nan_row.txt", AC, two_pole(coarse), replace(40, 2, "nan"))
    write("ota_ac", "falling.txt", AC, two_pole(coarse), swap(25))
    write("ota_ac", "few_rows.txt", AC, two_pole(ac_grid(per_decade=48 / 9)))
    write("ota_ac", "late_start.txt", AC, two_pole(ac_grid(start=2.0, per_decade=10)))
    write("ota_ac", "never_falls.txt", AC, two_pole(coarse, first=1e7, second=1e9))
    write("ota_ac", "below_at_start.txt", AC, two_pole(coarse, gain=0.5))
    write("ota_ac", "inverted.txt", AC, two_pole(coarse, sign=-1.0))


# noise tables, 1 kHz to 100 MHz at 20 points a decade

def noise_grid(start=3.0, stop=8.0, per_decade=20):
    return 10 ** np.linspace(start, stop, round((stop - start) * per_decade) + 1)


def flicker(frequency, white=10e-9, corner=2e5, slope=0.5):
    """A white floor under flicker noise falling as frequency ** -slope, input and output referred."""
    noise = white * np.sqrt(1 + (corner / frequency) ** (2 * slope))
    gain = 1000 / np.abs((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e7))
    return {"frequency": frequency, "inoise_spectrum": noise, "onoise_spectrum": noise * gain}


def power_law(frequency, at_100k=25e-9):
    noise = at_100k * (frequency / 1e5) ** -0.5
    return {"frequency": frequency, "inoise_spectrum": noise, "onoise_spectrum": noise * 1000}


def noise_cases():
    grid = noise_grid()

    # write the hand and limit cases
    write("ota_noise", "typical.txt", NOISE, flicker(grid))
    write("ota_noise", "between_rows.txt", NOISE, power_law(10 ** (3.025 + np.arange(100) / 20)))
    write("ota_noise", "past_limit.txt", NOISE, flicker(grid, white=30.001e-9 / np.sqrt(1.5), corner=5e4))
    write("ota_noise", "inside_limit.txt", NOISE, flicker(grid, white=29.999e-9 / np.sqrt(1.5), corner=5e4))

    # write the unusable tables
    write("ota_noise", "missing_column.txt", NOISE, flicker(grid), drop("inoise_spectrum", NOISE))
    write("ota_noise", "garbled_number.txt", NOISE, flicker(grid), replace(30, 1, "1.2e-08e"))
    write("ota_noise", "nan_row.txt", NOISE, flicker(grid), replace(60, 1, "-nan"))
    write("ota_noise", "falling.txt", NOISE, flicker(grid), swap(70))
    write("ota_noise", "few_rows.txt", NOISE, flicker(noise_grid(per_decade=48 / 5)))
    write("ota_noise", "starts_above.txt", NOISE, flicker(noise_grid(start=np.log10(2e5))))
    write("ota_noise", "ends_below.txt", NOISE, flicker(noise_grid(stop=np.log10(5e4), per_decade=40)))
    write("ota_noise", "zero_noise.txt", NOISE, flicker(grid), replace(10, 1, "0.0000000e+00"))


# dc sweeps of vdiff

def sweep(start, stop, step):
    vdiff = np.linspace(start, stop, round((stop - start) / step) + 1)
    return {"v-sweep": vdiff, "vdiff": vdiff}


def tanh_sweep(plus_scale, minus_scale, swing=1.2, offset=0.5e-3):
    """vod = swing tanh((vdiff - offset) / scale), with its own scale each side of the offset; the slope at
    vod = +-0.6 V is 0.75 swing / scale. vocm and the supply current vary along the sweep."""
    table = sweep(-5e-3, 5e-3, 25e-6)
    shifted = table["vdiff"] - offset
    vod = swing * np.tanh(shifted / np.where(shifted >= 0, plus_scale, minus_scale))
    return table | {"vod": vod, "vocm": 0.6 + 0.04 * vod + 0.01 * vod ** 2, "supply": 40e-6 + 2e-3 * table["vdiff"]}


def linear_sweep(gain_db, vocm_at_swing, supply, offset=-0.3e-3):
    """A straight vod of the given gain, vocm rising linearly from 1.2 - vocm_at_swing at vod = -0.6 V to
    vocm_at_swing at +0.6 V, and the given supply current at vod = 0."""
    table = sweep(-30e-3, 30e-3, 200e-6)
    vod = 10 ** (gain_db / 20) * (table["vdiff"] - offset)
    return table | {"vod": vod, "vocm": 0.6 + (vocm_at_swing - 0.6) / 0.6 * vod,
                    "supply": supply + 1e-3 * (table["vdiff"] - offset)}


def plain(vod=lambda vdiff: 100 * (vdiff - 0.2e-3), supply=40e-6, step=100e-6):
    table = sweep(-10e-3, 10e-3, step)
    levels = vod(table["vdiff"])
    return table | {"vod": levels, "vocm": 0.6 + 0.01 * levels, "supply": np.full_like(levels, supply)}


def dc_cases():
    # write the hand and limit cases
    write("ota_dc", "plus_lower.txt", DC, tanh_sweep(6e-3, 3e-3))
    write("ota_dc", "minus_lower.txt", DC, tanh_sweep(4e-3, 8e-3))
    write("ota_dc", "past_limits.txt", DC, linear_sweep(29.999, 0.6301, 60.001e-6))
    write("ota_dc", "inside_limits.txt", DC, linear_sweep(30.001, 0.6299, 59.999e-6))

    # write the unusable tables
    write("ota_dc", "missing_column.txt", DC, plain(), drop("supply", DC))
    write("ota_dc", "garbled_number.txt", DC, plain(), replace(90, 2, "1,0000000e-02"))
    write("ota_dc", "nan_row.txt", DC, plain(), replace(120, 3, "nan"))
    write("ota_dc", "falling.txt", DC, plain(), swap(40))
    write("ota_dc", "few_rows.txt", DC, plain(step=20e-3 / 48))
    write("ota_dc", "short_of_swing.txt", DC, plain(lambda vdiff: 0.5 * np.tanh(vdiff / 2e-3)))
    dip = lambda vdiff: 100 * vdiff - 0.2 * np.exp(-((vdiff - 4e-3) / 0.3e-3) ** 2)
    write("ota_dc", "crosses_thrice.txt", DC, plain(dip))
    write("ota_dc", "inverted.txt", DC, plain(lambda vdiff: -100 * vdiff))
    write("ota_dc", "coarse_step.txt", DC, plain(lambda vdiff: 180 * vdiff))
    write("ota_dc", "negative_supply.txt", DC, plain(supply=-40e-6))


if __name__ == "__main__":
    ac_cases()
    noise_cases()
    dc_cases()
