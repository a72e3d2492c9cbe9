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


def _reason(rep) -> str:
    if hasattr(rep, "wasxfail"):          # an expected failure (or pass) is not a pass either
        return f"xfail: {rep.wasxfail}"
    reason = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
    return reason.removeprefix("Skipped: ")


def _fail(rep, why: str):
    rep.outcome = "failed"
    if hasattr(rep, "wasxfail"):
        del rep.wasxfail
    rep.longrepr = why


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A test skipped in any phase (pytest.skip, a skipif mark, importorskip), an
    xfail and an xpass: failed."""
    rep = (yield).get_result()
    if in_ci() and (rep.skipped or hasattr(rep, "wasxfail")):
        kind = "passed as xpass" if rep.passed else "skipped"
        _fail(rep, f"{kind} under CI=true, which counts as a failure: {_reason(rep)}")


@pytest.hookimpl(hookwrapper=True)
def pytest_make_collect_report(collector):
    """A whole module skipped at collection (module-level pytest.skip, importorskip): failed."""
    rep = (yield).get_result()
    if in_ci() and rep.skipped:
        _fail(rep, f"collection skipped under CI=true, which counts as a failure: {_reason(rep)}")


def pytest_sessionfinish(session, exitstatus):
    """Last guard: under CI, a run in which anything still counts as skipped,
    xfailed or xpassed, or in which no test ran, fails."""
    if not in_ci():
        return
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    stats = tr.stats if tr else {}
    left = {k: len(stats.get(k, [])) for k in ("skipped", "xfailed", "xpassed") if stats.get(k)}
    if left or session.testscollected == 0:
        msg = f"CI=true: {left or 'no test ran'}: a run under CI skips nothing"
        if tr:
            tr.write_line(msg, red=True)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
