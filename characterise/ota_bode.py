"""Bode plot of the extracted OTA from the sign-off run's AC tables"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from characterise import ota_pictures as pictures  # noqa: E402
from saket import bench  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "ota" / "spec" / "ac"
PICTURE = ROOT / "doc" / "pictures" / "ota_bode.png"
COMMAND = "signoff run signoff/ota.toml && python3 characterise/ota_bode.py"
CORNERS = ("typical", "slow", "fast")


def tables(folder):
    """Each corner's AC table from the sign-off run."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "ac.txt"
        found[corner] = bench.read_sweep(path, ("frequency", "gain_db", "phase_deg"), "frequency", 50)
    return found


def plot(found, path):
    pictures.plot_bode({corner: (table, None) for corner, table in found.items()}, path,
                       "OTA open loop, extracted block, 2 pF and 1 Mohm load", 60, "gain (dB)", -200, COMMAND)


def main():
    parser = argparse.ArgumentParser(description="Draw the OTA's Bode plot at the three corners")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(PICTURE))
    args = parser.parse_args()
    plot(tables(args.runs), args.out)


if __name__ == "__main__":
    main()
