"""Post scripts run as signoff runs them"""

import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(bench, case, folder):
    """Run benches/post/BENCH.py on tests/cases/BENCH/CASE copied to run.log; return the finished process."""
    if case is not None:
        shutil.copy(ROOT / "tests" / "cases" / bench / case, Path(folder) / "run.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(ROOT / "benches" / "post" / f"{bench}.py")]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(f"post {bench} on {case}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def load(name, path):
    """A post script as a module, with sys.path left as it was."""
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved
    return module


def limit(row, bound):
    """A row's min or max from the OTA's limits and configuration."""
    rows = []
    for name in ("ota.limits.toml", "ota.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return next(spec[bound] for spec in rows if spec["name"] == row)
