import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
sys.path.insert(0, ROOT)

pytest.register_assert_rewrite("ci_gate", "unmet_gate", "tiers")
from ci_gate import input_env  # noqa: E402,F401  (OCSEL_TEST_* variables, None under CI)
from unmet_gate import Figures  # noqa: E402,F401

pytest_plugins = ["ci_gate", "unmet_gate", "tiers"]


def run(*args, **kw):
    """Run `python -m ...` (or a tool) from the repo root; return CompletedProcess."""
    cmd = [sys.executable, "-m", *args] if not args[0].startswith("/") and "." in args[0] else list(args)
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, **kw)


@pytest.fixture(scope="session")
def built_gds():
    """The build's GDS folder (make test builds it before pytest runs)."""
    d = os.path.join(BUILD, "gds")
    if not os.path.exists(os.path.join(d, ".stamp")):
        pytest.fail("build/gds is missing: run the tests through `make test`")
    return d


def scale_tables(names, k=None, add=0.0):
    """Liberty text edit for damaged inputs: multiply by k and/or add `add` to every
    value of the named tables (test_55, test_56)."""
    def f(t):
        for name in names:
            out, last = [], 0
            for m in re.finditer(rf"\b{name} \(", t):
                i = t.index("values(", m.end()) + len("values(")
                e = t.index(");", i)
                blk = re.sub(r"-?\d+\.\d+(?:e-?\d+)?",
                             lambda x: f"{float(x.group(0)) * (k or 1) + add:.10f}", t[i:e])
                out += [t[last:i], blk]
                last = e
            t = "".join(out) + t[last:]
        return t
    return f
