"""Post scripts run as signoff runs them"""

import os
import shutil
import subprocess
import sys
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
