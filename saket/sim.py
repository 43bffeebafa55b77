"""ngspice runs outside sign-off"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from saket import tech

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def header(process="tt", vdd=1.2, temp=37, res="typ", cap="typ"):
    """Model and condition lines for one corner, as the sign-off corners name them."""
    if process not in PROCESSES:
        raise ValueError(f"process: unknown corner {process!r}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise ValueError(f"{name}: unknown corner {value!r}")
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


def run(deck, folder, name="deck", timeout=600):
    """Run a deck in batch mode in its own folder, one thread, and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=tech.KIT, PDK_ROOT=str(tech.kit_root().parent), OMP_NUM_THREADS="1")
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} did not finish in {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if done.returncode or errors:
        raise SimulationError(f"{path} failed ({done.returncode}): " + "; ".join(errors[:3]))
    return output


def figures(text):
    """Every 'name = number' line, later lines winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
