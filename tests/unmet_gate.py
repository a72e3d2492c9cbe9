"""pytest plugin: the tests' measured figures judged against the list of unmet
figures (unmet.toml, ocsel.unmet).

A test takes the `figures` fixture, calls figures.check(id, value, ok, limit,
unit) for each figure it measures and figures.done() at the end, which fails
naming every problem: a failing figure without a row (or with another value),
a listed figure that now passes.  At the end of the session a row whose test
ran without reporting its id, or that names a test which does not exist, fails
the run (a stale row).  --unmet FILE reads another list (this plugin's own tests).
"""
from __future__ import annotations

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from ocsel import unmet  # noqa: E402


class Figures:
    """One test's figures.  rows: {id: row} of the list; seen: (id, test node id)
    of every figure reported in the session; test: this test's node id."""

    def __init__(self, rows: dict, seen: set | None = None, test: str = ""):
        self.rows, self.seen, self.test = rows, seen if seen is not None else set(), test
        self.problems, self.count, self.closed = [], 0, False

    def check(self, fid: str, value: float, ok: bool, limit: str, unit: str = ""):
        self.seen.add((fid, self.test))
        self.count += 1
        p = unmet.judge(self.rows, fid, value, ok, limit, unit)
        if p:
            self.problems.append(p)

    def done(self):
        self.closed = True
        assert self.count, "no figure was checked"
        assert not self.problems, "\n".join(self.problems)


def pytest_addoption(parser):
    parser.addoption("--unmet", default=unmet.PATH, help="the list of unmet figures [unmet.toml]")


def pytest_configure(config):
    try:
        config._unmet = unmet.load(config.getoption("unmet"))
    except unmet.UnmetError as e:
        raise pytest.UsageError(str(e)) from None
    config._unmet_seen, config._unmet_ran = set(), set()


@pytest.fixture
def figures(request):
    f = Figures(request.config._unmet, request.config._unmet_seen, request.node.nodeid.split("[")[0])
    yield f
    if not f.closed:
        pytest.fail("the test did not call figures.done(): its figures were never judged")


def pytest_runtest_call(item):
    item.config._unmet_ran.add(item.nodeid.split("[")[0])


def pytest_sessionfinish(session, exitstatus):
    cfg = session.config
    rows, ran, seen = cfg._unmet, cfg._unmet_ran, cfg._unmet_seen
    stale = [f"{r['id']}: its test {r['test']} ran but did not report it: remove or fix the row"
             for r in rows.values() if r["test"] in ran and (r["id"], r["test"]) not in seen]
    collected = {it.nodeid.split("[")[0] for it in session.items}
    files = {n.split("::")[0] for n in collected}
    stale += [f"{r['id']}: names the test {r['test']}, which does not exist"
              for r in rows.values() if r["test"].split("::")[0] in files and r["test"] not in collected]
    if stale:
        msg = "unmet.toml: stale rows:\n  " + "\n  ".join(stale)
        tr = cfg.pluginmanager.get_plugin("terminalreporter")
        tr.write_line(msg, red=True) if tr else print(msg)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
