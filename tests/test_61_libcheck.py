"""The committed Liberty is released to the block only when it holds exactly
the library's timed cells with their areas (ocsel.char.libcheck); the table
values themselves are re-simulated per cell and corner by the make graph
(ocsel.char.resim, checked in test_50 to catch halved delays)."""
import os
import re

import pytest

from conftest import ROOT, run

from ocsel import library

TIER = "libcheck"      # tests/tiers.py

LIB = os.path.join(ROOT, "lib", "ocsel__tt_025C_1v80.lib")
TIMED = library.timed_cells()


def _check(lib, out, cells=TIMED):
    return run("ocsel.char.libcheck", str(lib), "--cells", ",".join(cells), "--copy", str(out))


def test_committed_lib_passes(tmp_path, built_gds):
    r = _check(LIB, tmp_path / "ok.lib")
    assert r.returncode == 0, r.stdout + r.stderr
    assert (tmp_path / "ok.lib").read_text() == open(LIB).read()


def test_missing_cell_fails_and_writes_nothing(tmp_path, built_gds):
    text = open(LIB).read()
    # drop the last cell group
    i = text.rindex('    cell ("')
    bad = tmp_path / "short.lib"
    bad.write_text(text[:i] + "}\n")
    gone = re.findall(r'cell \("([^"]+)"\)', text[i:])[0]
    r = _check(bad, tmp_path / "out.lib")
    assert r.returncode == 1 and f"no cell {gone}" in r.stdout, r.stdout + r.stderr
    assert not (tmp_path / "out.lib").exists()


def test_cell_outside_the_library_fails(tmp_path, built_gds):
    r = _check(LIB, tmp_path / "out.lib", [c for c in TIMED if c != "ocsel__inv_1"])
    assert r.returncode == 1 and "ocsel__inv_1 is not a timed cell" in r.stdout


def test_wrong_area_fails(tmp_path, built_gds):
    text = open(LIB).read()
    m = re.search(r'cell \("ocsel__nand2_1"\)\s*\{.*?area\s*:\s*([0-9.]+)', text, re.S)
    assert m
    bad = tmp_path / "area.lib"
    bad.write_text(text[:m.start(1)] + "9.99" + text[m.end(1):])
    r = _check(bad, tmp_path / "out.lib")
    assert r.returncode == 1 and "ocsel__nand2_1 area 9.99" in r.stdout, r.stdout


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_every_timed_cell_was_resimulated(corner):
    """make libcheck re-simulated table points of every timed cell of lib/ on
    this build's extraction, and each passed."""
    d = os.path.join(ROOT, "build", "libcheck", corner)
    if not os.path.isdir(d):
        pytest.fail(f"{d} missing: run the tests through `make test`")
    for c in TIMED:
        ok = os.path.join(d, f"{c}.ok")
        assert os.path.exists(ok), f"{c} was not re-simulated at {corner}"
        text = open(ok).read()
        assert text.count("resim: PASS") >= 1 and "resim: FAIL" not in text, text[-2000:]
