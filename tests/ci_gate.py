"""pytest plugin: under CI=true a skip is a failure, whatever its reason.

Loaded by conftest.py (pytest_plugins).  Outside CI a skip stays a skip and
its reason is printed in the summary (`-rs`, pyproject.toml).  A test asked
to skip under CI reports as failed with the skip's reason, so a missing tool
or build product can never pass CI by absence.
"""
from __future__ import annotations

import os

import pytest


def in_ci() -> bool:
    return os.environ.get("CI", "").lower() == "true"


def input_env(name: str) -> str | None:
    """An environment variable that swaps an input under test (OCSEL_TEST_*):
    never read under CI=true, where the tests run on the committed inputs."""
    return None if in_ci() else os.environ.get(name)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if not (in_ci() and rep.skipped):
        return
    if hasattr(rep, "wasxfail"):          # an expected failure is not a pass either
        reason = f"xfail: {rep.wasxfail}"
    else:
        reason = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        reason = reason.removeprefix("Skipped: ")
    rep.outcome = "failed"
    if hasattr(rep, "wasxfail"):
        del rep.wasxfail
    rep.longrepr = f"skipped under CI=true, which counts as a failure: {reason}"
