"""pytest plugin: every test file is numbered by its level, and says so.

A test file is tests/test_NN_<what>.py; its tens digit names the tier it
belongs to (TIERS), and the module states the same tier by name in `TIER`.
Files run in number order, so a failure in a lower tier (the technology, the
generators) shows before the flow steps that depend on it.  A file without a
number, without TIER, or whose TIER is not its number's tier stops the
collection.  Each test carries its tier as a mark: `pytest -m signoff` runs
that tier alone.  Loaded by conftest.py (pytest_plugins).
"""
from __future__ import annotations

import os
import re

import pytest

TIERS = {
    0: "tech",        # rules, device plans, the flow spec, the test harness: no build needed
    1: "layout",      # the generators' GDS
    2: "signoff",     # per-cell sign-off: DRC, LVS, simulation after extraction, XOR, damage
    4: "views",       # LEF views
    5: "liberty",     # characterisation and the Liberty views
    6: "libcheck",    # the committed Liberty against this build
    7: "blocks",      # blocks and test structures through the block flow
    8: "studies",     # studies and benches (LSDL margins, kit comparisons)
}
NAME = re.compile(r"^test_(\d\d)_\w+\.py$")


def pytest_configure(config):
    for label in TIERS.values():
        config.addinivalue_line("markers", f"{label}: tests of the {label} tier (tests/tiers.py)")


def tier_of(path: str, module) -> str:
    """The tier label of a test file, or a UsageError naming what is wrong."""
    base = os.path.basename(path)
    m = NAME.match(base)
    if not m:
        raise pytest.UsageError(f"{base}: a test file is named test_NN_<what>.py (NN: its level, tests/tiers.py)")
    want = TIERS.get(int(m.group(1)) // 10)
    if want is None:
        raise pytest.UsageError(f"{base}: no tier {int(m.group(1)) // 10}x (tiers: "
                                + ", ".join(f"{k}x {v}" for k, v in TIERS.items()) + ")")
    got = getattr(module, "TIER", None)
    if got != want:
        raise pytest.UsageError(f"{base}: TIER = {got!r}, but its number puts it in tier {want!r}")
    return want


def pytest_collection_modifyitems(config, items):
    seen = {}
    for item in items:
        path = str(item.path)
        if path not in seen:
            seen[path] = tier_of(path, item.module)
        item.add_marker(getattr(pytest.mark, seen[path]))
