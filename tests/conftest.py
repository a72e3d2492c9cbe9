import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")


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
