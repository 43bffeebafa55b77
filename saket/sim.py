"""ngspice runs outside sign-off"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from saket import tech

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def header(process="tt", vdd=1.2, temp=37, res="typ", cap="typ", seed=None):
    """Model and condition lines for one corner, as the sign-off corners name them.

    With a seed, the kit's mismatch models are taken and ngspice's random numbers start from it,
    as in one of the sign-off's mismatch samples.
    """
    if process not in PROCESSES:
        raise ValueError(f"process: unknown corner {process!r}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise ValueError(f"{name}: unknown corner {value!r}")
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool) or seed < 1):
        raise ValueError(f"seed: a whole number of at least 1, got {seed!r}")
    suffix = "" if seed is None else "_mismatch"
    lines = [
        f".lib cornerMOSlv.lib mos_{process}{suffix}",
        f".lib cornerRES.lib res_{res}{suffix}",
        f".lib cornerCAP.lib cap_{cap}{suffix}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def with_cells(deck, cells):
    """A deck with the subcircuits that cells defines put in place of its own copies."""
    names = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I)}
    if not names:
        raise SimulationError("with_cells: no .subckt in the cells given")
    kept, skipping = [], False
    for line in deck.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] and words[0].lower() == ".ends":
            skipping = False
    if skipping:
        raise SimulationError("with_cells: a .subckt of the deck has no .ends")
    body = "\n".join(kept)
    end = re.search(r"^\.end\s*$", body, re.M | re.I)
    if end:
        return body[:end.start()] + cells.rstrip("\n") + "\n" + body[end.start():] + "\n"
    return body + "\n" + cells.rstrip("\n") + "\n"


def corners(path):
    """The [[corner]] tables of a limits file, by name."""
    try:
        tables = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read the corners of {path}: {error}") from None
    if not tables:
        raise SimulationError(f"{path} has no [[corner]]")
    return {table["name"]: table for table in tables}


def corner_header(corner, includes=(), klu=True):
    """The lines that signoff puts before a deck at a corner: models, conditions and parameters, and KLU unless
    klu is false. ngspice refuses .noise under KLU, so a deck that runs one leaves the solver to itself."""
    lines = [f"* {corner['name']}", header(corner["process"], corner["vdd"], corner["temp"],
                                           corner.get("res", "typ"), corner.get("cap", "typ")).rstrip("\n")]
    if klu:
        lines.append(".option klu")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    return "\n".join(lines) + "\n"


def corner_deck(corner, deck, cells, includes=(), klu=True):
    """A bench deck at a corner, as signoff runs it: the corner's lines after its title line, and the cells given
    in place of the deck's own copies."""
    title, body = deck.split("\n", 1)
    return with_cells(f"{title}\n{corner_header(corner, includes, klu)}{body}", cells)


def extract(root, config, cell):
    """Magic's netlist of a cell, as signoff simulates it (signoff extract); its path."""
    if not shutil.which("signoff"):
        raise SimulationError("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", config, cell], cwd=root, capture_output=True, text=True)
    path = Path(root) / "build" / "extracted" / f"{cell}.spice"
    if done.returncode or not path.is_file():
        raise SimulationError(f"signoff extract {config} {cell} failed: {done.stdout}{done.stderr}")
    return path


def spiceinit(folder):
    """The kit's .spiceinit in folder, with ngspice held to one thread."""
    kit = (tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()

    # ngspice's OpenMP device loading takes two threads unless num_threads says otherwise
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n" + kit)


def run(deck, folder, name="deck", timeout=600):
    """Run a deck in batch mode in its own folder, one thread, and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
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


def command_options(parser):
    """The options of a sign-off command bench that name what signoff gives it."""
    parser.add_argument("--folder", help="where the run goes (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="corner lines to include (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells (default: $SIGNOFF_NETLIST)")


def command_paths(arguments):
    """The run folder, corner header and netlist of a command bench: its options, else what signoff sets."""
    try:
        return (Path(arguments.folder or os.environ["SIGNOFF_DIR"]),
                Path(arguments.header or os.environ["SIGNOFF_HEADER"]).resolve(),
                Path(arguments.netlist or os.environ["SIGNOFF_NETLIST"]).resolve())
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set and no option gives it") from None
