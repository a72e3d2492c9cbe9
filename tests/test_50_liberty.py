"""Liberty: the committed lib reads cleanly in OpenSTA, compare and resim catch damage.

Every check here is also run on a damaged copy to show that it fails.
Needs `sta` and `ngspice` on PATH; the resim/regeneration tests also need the
build products build/ext/<cell>/<cell>.rc.spice (and build/gds for area).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import input_env

TIER = "liberty"      # tests/tiers.py

REPO = Path(__file__).resolve().parents[1]
# OCSEL_TEST_LIB: check another lib file (e.g. a fresh build/lib one) the same way
LIB = Path(input_env("OCSEL_TEST_LIB") or REPO / "lib" / "ocsel__tt_025C_1v80.lib").resolve()
PY = sys.executable


def need_lib():
    if not LIB.exists():
        pytest.skip(f"{LIB} is absent: generate it with python -m ocsel.char "
                    f"(see ocsel/char/__init__.py) and commit it")


def need_tool(t):
    if shutil.which(t) is None:
        pytest.skip(f"{t} not on PATH")


def lib_cells(path):
    return re.findall(r'^\s*cell \("([^"]+)"\)', Path(path).read_text(), re.M)


def need_netlists(cells):
    miss = [c for c in cells if not (REPO / "build/ext" / c / f"{c}.rc.spice").exists()]
    if miss:
        pytest.skip(f"extracted netlists missing for {miss}: run the magic extraction "
                    f"(flow/magic_ext.tcl) into build/ext first")


def sta_read(lib, tmp_path):
    """OpenSTA's output for read_liberty + report_lib_cell of every cell."""
    cells = lib_cells(lib)
    tcl = tmp_path / "read.tcl"
    name = re.search(r'library \("([^"]+)"\)', Path(lib).read_text()).group(1)
    tcl.write_text(f"read_liberty {lib}\n"
                   + "".join(f"report_lib_cell {name}/{c}\n" for c in cells))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout + p.stderr


def problems(out):
    return [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]


def damage(src, dst, fn):
    t = Path(src).read_text()
    t2 = fn(t)
    assert t2 != t, "damage did not change the file"
    Path(dst).write_text(t2)
    return dst


def _values_blocks(t, table):
    """(start, end) spans of the values(...) of every `table` group."""
    for m in re.finditer(rf"\b{table} \(", t):
        i = t.index("values(", m.end())
        yield i + len("values("), t.index(");", i)


def halve_one_cell_rise(t):
    """Halve entry [3,3] of the first cell_rise table."""
    a, b = next(_values_blocks(t, "cell_rise"))
    rows = t[a:b].split("\\\n")
    vals = rows[3].strip().strip('"').split(", ")
    vals[3] = f"{float(vals[3]) / 2:.10f}"
    lead = rows[3][:len(rows[3]) - len(rows[3].lstrip())]
    rows[3] = lead + '"' + ", ".join(vals) + '"' + (", " if rows[3].rstrip().endswith(",") else "")
    return t[:a] + "\\\n".join(rows) + t[b:]


def halve_all_delays(t):
    for table in ("cell_rise", "cell_fall"):
        out, last = [], 0
        for a, b in _values_blocks(t, table):
            block = re.sub(r"-?\d+\.\d+(?:e-?\d+)?",
                           lambda m: f"{float(m.group(0)) / 2:.10f}", t[a:b])
            out += [t[last:a], block]
            last = b
        t = "".join(out) + t[last:]
    return t


def drop_one_value(t):
    a, _ = next(_values_blocks(t, "cell_fall"))
    e = t.index(", ", a)
    return t[:a] + '"' + t[e + 2:]


# ---------------------------------------------------------------------------

def test_sta_reads_committed_lib_without_warnings(tmp_path):
    need_lib()
    need_tool("sta")
    rc, out = sta_read(LIB, tmp_path)
    assert rc == 0, out
    assert not problems(out), "\n".join(problems(out))
    for c in lib_cells(LIB):
        assert f"Cell {c}" in out, out
    # the check sees a damaged lib (one table row short by one value)
    bad = damage(LIB, tmp_path / "bad.lib", drop_one_value)
    rc, out = sta_read(bad, tmp_path)
    assert problems(out), f"sta accepted a lib with a short table row:\n{out}"


def run_mod(mod, *args):
    return subprocess.run([PY, "-m", mod, *map(str, args)], cwd=REPO,
                          capture_output=True, text=True, timeout=120)


def test_compare_detects_one_halved_value(tmp_path):
    need_lib()
    p = run_mod("ocsel.char.compare", LIB, LIB, "--rtol", "0.02")
    assert p.returncode == 0, p.stdout + p.stderr
    bad = damage(LIB, tmp_path / "halved1.lib", halve_one_cell_rise)
    p = run_mod("ocsel.char.compare", LIB, bad, "--rtol", "0.02")
    assert p.returncode == 1, p.stdout + p.stderr
    diffs = [ln for ln in p.stdout.splitlines() if ln.startswith("DIFF")]
    assert len(diffs) == 1, p.stdout
    first = lib_cells(LIB)[0]
    assert f"cell({first})" in diffs[0] and "cell_rise" in diffs[0] \
        and "values[3,3]" in diffs[0] and "related_pin=" in diffs[0], diffs[0]


def test_resim_passes_on_real_lib_and_fails_on_halved_delays(tmp_path):
    need_lib()
    need_tool("ngspice")
    cells = lib_cells(LIB)
    need_netlists(cells)
    work = tmp_path / "work"
    for seed, cell in enumerate(cells):
        p = run_mod("ocsel.char.resim", LIB, cell, "--seed", seed, "--work", work)
        assert p.returncode == 0, p.stdout + p.stderr
        assert "resim: PASS" in p.stdout
    bad = damage(LIB, tmp_path / "halved_all.lib", halve_all_delays)
    p = run_mod("ocsel.char.resim", bad, cells[0], "--seed", 0, "--work", work)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"FAIL\s+cell_(rise|fall)", p.stdout), p.stdout


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_sta_reads_each_corner_lib_without_warnings(tmp_path, corner):
    """Every corner of ocsel.spice.CORNERS that has been built (build/lib) or
    committed (lib/) reads in OpenSTA without a warning, under its own name."""
    need_tool("sta")
    from ocsel import spice
    assert corner in spice.CORNERS
    libs = [p for p in (REPO / "lib" / f"ocsel__{corner}.lib",
                        REPO / "build" / "lib" / f"ocsel__{corner}.lib") if p.exists()]
    if not libs:
        pytest.skip(f"no ocsel__{corner}.lib in lib/ or build/lib/")
    for lib in libs:
        assert re.search(rf'library \("ocsel__{corner}"\)', lib.read_text()), lib
        rc, out = sta_read(lib, tmp_path)
        assert rc == 0 and not problems(out), f"{lib}:\n" + "\n".join(problems(out) or [out])
        for c in lib_cells(lib):
            assert f"Cell {c}" in out, out
        bad = damage(lib, tmp_path / "bad.lib", drop_one_value)
        rc, out = sta_read(bad, tmp_path)
        assert problems(out), f"sta accepted a lib with a short table row:\n{out}"
