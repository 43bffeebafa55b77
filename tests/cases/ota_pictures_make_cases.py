#!/usr/bin/env python3
"""Generator of the OTA picture cases in ota_pictures"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "ota_pictures"

# a loop of 76 dB with its unity gain near 1.3 MHz and a second pole at 3 MHz
LOOP_DB = 76.0
DOMINANT_HZ = 1.3e6 / 10 ** (LOOP_DB / 20)
SECOND_HZ = 3e6

# the probe's current run: a tiny current through vprobe makes the current ratio large, so T is the voltage ratio
PROBE_CURRENT = -1e-9


def write(name, columns):
    """Columns as ngspice's wrdata writes them with wr_vecnames and wr_singlescale."""
    lines = [" " + "".join(f"{name:<15} " for name in columns)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(list(columns.values()))]
    HERE.mkdir(exist_ok=True)
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(lines) - 1} rows")


def loop_table():
    frequency = np.logspace(1, 9, 81)
    loop = 10 ** (LOOP_DB / 20) / ((1 + 1j * frequency / DOMINANT_HZ) * (1 + 1j * frequency / SECOND_HZ))

    # vprobe holds the gates 1 V above the sense node, and Tv = -va / vb
    vb = 1 / (1 + loop)
    va = vb - 1
    current = np.full_like(frequency, PROBE_CURRENT)
    write("cmfb_ac.txt", dict(frequency=frequency, va_re=va.real, va_im=va.imag, vb_re=vb.real, vb_im=vb.imag,
                              ip_re=current, ip_im=np.zeros_like(frequency)))


def step_table():
    time = np.linspace(0, 1e-6, 101)
    after = np.clip(time - 200e-9, 0, None)
    vref = np.where(time >= 200e-9, 0.62, 0.6)
    vocm = 0.6044 + 0.0194 * (1 - np.exp(-after / 120e-9))
    write("cmfb_step.txt", dict(time=time, vocm=vocm, vref=vref))


def power_up_table(name, settle):
    """A supply ramp of 100 ns to 1.2 V and a common mode that rises with the time constant given."""
    time = np.linspace(0, 3.1e-6, 125)
    supply = np.clip(time / 100e-9, 0, 1) * 1.2
    vocm = 0.6 * (1 - np.exp(-time / settle))
    write(name, dict(time=time, vocm=vocm, vod=np.zeros_like(time), supply=supply))


if __name__ == "__main__":
    loop_table()
    step_table()
    power_up_table("power_up.txt", 150e-9)
    power_up_table("power_up_late.txt", 250e-9)
