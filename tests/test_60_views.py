"""Tier 6: the committed views equal the ones this build regenerated.

LEF files are deterministic and compared byte for byte.  The Liberty is
compared number by number at 2 % relative (ocsel.char.compare), because
ngspice's floating point may differ in the last digits between machines;
a halved delay (test_50) is far outside that.
"""
import filecmp
import os
import re

import pytest

from conftest import BUILD, ROOT, run

TIER = "libcheck"      # tests/tiers.py


@pytest.mark.parametrize("name", ["ocsel.lef", "ocsel_tech.tlef"])
def test_committed_lef_equals_regenerated(name):
    built = os.path.join(BUILD, "lib", name)
    assert os.path.exists(built), "views not built: run through `make test`"
    assert filecmp.cmp(built, os.path.join(ROOT, "lib", name), shallow=False), \
        f"lib/{name} differs from the regenerated {built}: run `make lib` and commit"


CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
# the fixed seeds `make libcheck` re-simulates (the Makefile's LIBCHECK_SEEDS)
LIBCHECK_SEEDS = tuple(re.search(r"^LIBCHECK_SEEDS \?= *(.+)$", open(os.path.join(ROOT, "Makefile")).read(),
                                 re.M).group(1).split())


def libcheck_problems(folder: str, lib: str, cells: list[str]) -> list[str]:
    """What is wrong with `make libcheck`'s records of one Liberty file: each cell's
    <folder>/<cell>.ok must hold one passing re-simulation per fixed seed, made after
    the file and the cell's extraction were last written."""
    out = []
    for c in cells:
        ok = os.path.join(folder, f"{c}.ok")
        if not os.path.exists(ok):
            out.append(f"{c}: no libcheck record {ok}")
            continue
        text = open(ok).read()
        seeds = re.findall(r"^resim: .*\(seed (\d+)\)$", text, re.M)
        runs = re.findall(r"^resim: ocsel__\w+ ", text, re.M)
        if tuple(seeds) != LIBCHECK_SEEDS or len(runs) != len(LIBCHECK_SEEDS):
            out.append(f"{c}: seeds {seeds} in {ok}, expected {list(LIBCHECK_SEEDS)}")
        if text.count("\nresim: PASS") + text.startswith("resim: PASS") != len(LIBCHECK_SEEDS) \
                or re.search(r"^\s*FAIL\b|resim: FAIL", text, re.M):
            out.append(f"{c}: not every re-simulation passed in {ok}")
        ext = os.path.join(BUILD, "ext", c, f"{c}.rc.spice")
        for src in (lib, ext):
            if os.path.exists(src) and os.path.getmtime(src) > os.path.getmtime(ok):
                out.append(f"{c}: {ok} is older than {src}")
    return out


@pytest.mark.parametrize("prefix", ["ocsel", "ocsel_lsdl"])
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(corner, prefix):
    """With a full characterisation in this build (`make views`; main Liberty): every
    number of lib/ at 2 %.  In every run: the fixed, seeded table points `make libcheck`
    regenerated on this build's extraction (LIBCHECK_SEEDS, ocsel.char.resim at 2 %)
    all passed, for every cell of the file, after the file was last changed."""
    from ocsel import library
    committed = os.path.join(ROOT, "lib", f"{prefix}__{corner}.lib")
    cells = library.timed_cells() if prefix == "ocsel" else library.lsdl_lib_cells()
    assert cells, "the library lists no cell for this Liberty"
    folder = os.path.join(BUILD, "libcheck", "" if prefix == "ocsel" else "lsdl", corner)
    probs = libcheck_problems(folder, committed, cells)
    assert not probs, "\n".join(probs)
    checked = os.path.join(BUILD, "libcheck", f"{prefix}__{corner}.lib")
    assert os.path.exists(checked) and filecmp.cmp(checked, committed, shallow=False), \
        f"{checked} is not the committed {committed}: run `make libcheck`"
    built = os.path.join(BUILD, "lib", f"{prefix}__{corner}.lib")
    if prefix == "ocsel" and os.path.exists(os.path.join(BUILD, "lib", ".libs.stamp")):
        r = run("ocsel.char.compare", committed, built, "--rtol", "0.02")
        assert r.returncode == 0, r.stdout + r.stderr


def test_libcheck_records_fail_when_wrong(tmp_path):
    """The record check above, on damaged copies of one real record."""
    src = os.path.join(BUILD, "libcheck", "tt_025C_1v80", "ocsel__nand2_1.ok")
    assert os.path.exists(src), "no libcheck record: run through `make test`"
    lib = os.path.join(ROOT, "lib", "ocsel__tt_025C_1v80.lib")
    text = open(src).read()
    d = tmp_path / "rec"
    d.mkdir()

    def probs(t):
        (d / "ocsel__nand2_1.ok").write_text(t)
        return libcheck_problems(str(d), lib, ["ocsel__nand2_1"])
    assert probs(text) == []
    assert "not every re-simulation passed" in probs(text.replace("resim: PASS", "resim: FAIL", 1))[0]
    assert "not every re-simulation passed" in probs(text.replace("  ok   cell_rise", "  FAIL cell_rise", 1))[0]
    assert "seeds" in probs(text.replace("(seed 1)", "(seed 7)"))[0]
    cut = text[:text.index("(seed 1)")]
    assert any("seeds" in p for p in probs(cut[:cut.rindex("resim: ocsel")]))
    assert probs(text) == []
    os.utime(d / "ocsel__nand2_1.ok", (1, 1))
    assert "is older than" in libcheck_problems(str(d), lib, ["ocsel__nand2_1"])[0]
    assert "no libcheck record" in libcheck_problems(str(d), lib, ["ocsel__inv_9"])[0]


def test_lef_compare_sees_a_changed_file(tmp_path):
    bad = tmp_path / "ocsel.lef"
    bad.write_text(open(os.path.join(ROOT, "lib", "ocsel.lef")).read().replace("SIZE 0.960", "SIZE 0.965", 1))
    assert not filecmp.cmp(bad, os.path.join(BUILD, "lib", "ocsel.lef"), shallow=False)
