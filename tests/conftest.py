"""Shared test set-up"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

MISSES = ROOT / "tests" / "misses"


def read_misses():
    """Test ids listed as known misses, with their reasons."""
    misses = {}
    for line in MISSES.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        test_id, _, reason = line.partition(" ")
        misses[test_id] = reason.strip() or "listed in tests/misses"
    return misses


def pytest_collection_modifyitems(config, items):
    import pytest

    # keep a listed miss running, but let it fail without failing the run
    misses = read_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=False))
