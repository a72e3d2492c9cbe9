"""Cell LEF, technology LEF, LEF check and OpenROAD read (ocsel.views)."""
from __future__ import annotations

import os
import dataclasses
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from ocsel import family, library
from ocsel.tech import rules as U   # the rules above met2
from ocsel.views import gds as vgds, lef, lefcheck, orcheck, techlef

TIER = "views"      # tests/tiers.py

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = sys.executable
CELLS = list(library.CELLS)


def _run(*args, **kw):
    return subprocess.run([PY, "-m", *args], capture_output=True, text=True, cwd=ROOT, **kw)


def _run_many(*argss):
    """Several CLI runs at once (each pays the gdsfactory import)."""
    ps = [subprocess.Popen([PY, "-m", *a], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                           text=True, cwd=ROOT) for a in argss]
    out = []
    for p in ps:
        o, e = p.communicate()
        out.append(subprocess.CompletedProcess(p.args, p.returncode, o, e))
    return out


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """Every library cell built once, in one process (gdsfactory cell names are unique)."""
    d = tmp_path_factory.mktemp("gds")
    code = ("import sys; from ocsel import build\n"
            "for c in sys.argv[2:]: build.write(c, f'{sys.argv[1]}/{c}.gds')\n")
    r = subprocess.run([PY, "-c", code, str(d), *CELLS], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    return {c: str(d / f"{c}.gds") for c in CELLS}


@pytest.fixture(scope="module")
def lefs(gds, tmp_path_factory):
    d = tmp_path_factory.mktemp("lef")
    out = {}
    for c in CELLS:
        out[c] = str(d / f"{c}.lef")
        with open(out[c], "w") as f:
            f.write(lef.cell_lef(c, gds[c]))
    return out


def _macro(path):
    return lefcheck.parse(open(path).read())


# ---------------------------------------------------------------- cell LEF

def test_every_cell_lef_passes_lefcheck(gds, lefs):
    for c in CELLS:
        assert lefcheck.check(c, gds[c], lefs[c]) == [], c


def test_cell_lef_header_class_site_pins(lefs):
    for c, spec in library.CELLS.items():
        t = open(lefs[c]).read()
        # the LEF class each kind must get (written out here, not taken from the code)
        cls = {"logic": "CORE", "seq": "CORE", "lsdl": "CORE", "tap": "CORE WELLTAP",
               "fill": "CORE SPACER"}[spec.kind.name]
        tap = spec.kind.name == "tap"
        assert f"\n  CLASS {cls} ;\n" in t
        assert "\n  ORIGIN 0.000 0.000 ;\n" in t
        assert "\n  SYMMETRY X Y ;\n" in t
        assert "\n  SITE ocsel_site ;\n" in t
        m = _macro(lefs[c])[c]
        assert m["size"][1] == 3330 and m["size"][0] % 480 == 0
        want = {"VPWR", "VGND"} | set(spec.inputs) | set(spec.outputs)
        if not tap:
            want |= {"VPB", "VNB"}
        assert set(m["pins"]) == want
        assert set(m["pins"]["VPWR"]) == {"met1"} and set(m["pins"]["VGND"]) == {"met1"}
        if not tap:
            assert set(m["pins"]["VPB"]) == {"nwell"} and set(m["pins"]["VNB"]) == {"pwell"}
        blk = {p: re.search(rf"  PIN {p}\n(.*?)  END {p}\n", t, re.S).group(1) for p in want}
        for p in spec.inputs:
            # the LSDL minder/keeper bias: an analog input on its met2 strip
            use = "ANALOG" if spec.kind.name == "lsdl" and p == "VBIAS" else "SIGNAL"
            assert "DIRECTION INPUT ;" in blk[p] and f"USE {use} ;" in blk[p], (c, p)
        for p in spec.outputs:
            assert "DIRECTION OUTPUT ;" in blk[p] and "USE SIGNAL ;" in blk[p]
        assert "USE POWER ;" in blk["VPWR"] and "SHAPE ABUTMENT ;" in blk["VPWR"]
        assert "USE GROUND ;" in blk["VGND"] and "SHAPE ABUTMENT ;" in blk["VGND"]
        if not tap:
            assert "USE POWER ;" in blk["VPB"] and "SHAPE" not in blk["VPB"]
            assert "USE GROUND ;" in blk["VNB"] and "SHAPE" not in blk["VNB"]


def test_inv1_ports_are_the_gds_pin_shapes(lefs):
    m = _macro(lefs["ocsel__inv_1"])["ocsel__inv_1"]
    assert m["pins"]["A"]["li1"] == [kdb.Box(155, 1275, 325, 1715)]
    assert m["pins"]["VGND"]["met1"] == [kdb.Box(0, -240, 960, 240)]
    assert m["pins"]["VNB"]["pwell"] == [kdb.Box(0, 0, 960, 1665)]
    assert "li1" in m["obs"] and "met1" not in m["obs"]


def test_lef_cli_is_byte_deterministic(gds, lefs, tmp_path):
    c = "ocsel__inv_2"
    outs = [tmp_path / "a.lef", tmp_path / "b.lef"]
    for r in _run_many(*[("ocsel.views.lef", c, gds[c], str(o)) for o in outs]):
        assert r.returncode == 0, r.stderr
    assert outs[0].read_bytes() == outs[1].read_bytes() == open(lefs[c], "rb").read()


def test_merge(lefs, tmp_path):
    text = lef.merge([lefs[c] for c in reversed(CELLS)])
    assert text == lef.merge([lefs[c] for c in CELLS])          # order-independent
    assert re.findall(r"^MACRO (\S+)$", text, re.M) == sorted(CELLS)
    assert text.count("END LIBRARY") == 1
    out = tmp_path / "lib.lef"
    r = _run("ocsel.views.lef", "--merge", str(out), *[lefs[c] for c in CELLS])
    assert r.returncode == 0 and out.read_text() == text


def test_merge_refuses_duplicates_and_foreign_files(lefs, tmp_path):
    with pytest.raises(vgds.ViewError, match="twice"):
        lef.merge([lefs["ocsel__inv_1"], lefs["ocsel__inv_1"]])
    bad = tmp_path / "x.lef"
    bad.write_text(open(lefs["ocsel__inv_1"]).read().replace("VERSION 5.7", "VERSION 5.6"))
    with pytest.raises(vgds.ViewError, match="not a cell LEF"):
        lef.merge([str(bad)])
    with pytest.raises(vgds.ViewError, match="cannot read"):
        lef.merge([str(tmp_path / "none.lef")])
    bad.write_text(open(lefs["ocsel__inv_1"]).read().replace("\nEND LIBRARY", "\nSITE x ;\nEND LIBRARY"))
    with pytest.raises(vgds.ViewError, match="left over"):
        lef.merge([str(bad)])


# ------------------------------------------------- writer refuses bad GDS

def _damage(src, dst, fn, cell="ocsel__inv_1"):
    ly = kdb.Layout()
    ly.read(src)
    fn(ly, ly.cell(cell))
    ly.write(dst)
    return dst


def _li(ly, a, b):
    return ly.layer(a, b)


def _drop_texts(ly, c, a, b, name):
    sh = c.shapes(_li(ly, a, b))
    for s in list(sh.each()):
        if s.is_text() and s.text.string == name:
            sh.erase(s)


def test_writer_refuses_unlabelled_pin_shape(gds, tmp_path):
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), lambda ly, c: _drop_texts(ly, c, 67, 5, "Y"))
    with pytest.raises(vgds.ViewError, match="no net name"):
        lef.cell_lef("ocsel__inv_1", d)


def test_writer_refuses_label_off_pin(gds, tmp_path):
    def f(ly, c):
        c.shapes(_li(ly, 67, 5)).insert(kdb.Text("A", kdb.Trans(480, 2800)))
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), f)
    with pytest.raises(vgds.ViewError, match="on no 67/16 pin shape"):
        lef.cell_lef("ocsel__inv_1", d)


def test_writer_refuses_pin_off_conductor(gds, tmp_path):
    def f(ly, c):
        c.shapes(_li(ly, 68, 16)).insert(kdb.Box(300, 1200, 700, 1600))
        c.shapes(_li(ly, 68, 5)).insert(kdb.Text("Y", kdb.Trans(500, 1400)))
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), f)
    with pytest.raises(vgds.ViewError, match="not on drawn met1"):
        lef.cell_lef("ocsel__inv_1", d)


def test_writer_refuses_pins_not_in_the_port_table(gds, tmp_path):
    def f(ly, c):
        _drop_texts(ly, c, 67, 5, "A")
        c.shapes(_li(ly, 67, 5)).insert(kdb.Text("B", kdb.Trans(240, 1495)))
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), f)
    with pytest.raises(vgds.ViewError, match=r"missing \['A'\], extra \['B'\]"):
        lef.cell_lef("ocsel__inv_1", d)


def test_writer_refuses_two_names_on_one_pin(gds, tmp_path):
    def f(ly, c):
        c.shapes(_li(ly, 67, 5)).insert(kdb.Text("Z", kdb.Trans(300, 1300)))
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), f)
    with pytest.raises(vgds.ViewError, match="several net names A Z"):
        lef.cell_lef("ocsel__inv_1", d)


def test_writer_refuses_shifted_boundary_and_other_dbu(gds, tmp_path):
    def f(ly, c):
        sh = c.shapes(_li(ly, 81, 4))
        sh.clear()
        sh.insert(kdb.Box(10, 0, 970, 3330))
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), f)
    with pytest.raises(vgds.ViewError, match="does not start at the origin"):
        lef.cell_lef("ocsel__inv_1", d)
    probs = lefcheck.check("ocsel__inv_1", d, str(tmp_path / "x.lef"))
    assert probs and "cannot read LEF" in probs[0]
    (tmp_path / "x.lef").write_text(lef.cell_lef("ocsel__inv_1", gds["ocsel__inv_1"]))
    probs = lefcheck.check("ocsel__inv_1", d, str(tmp_path / "x.lef"))
    assert any("does not start at the origin" in p for p in probs), probs
    ly = kdb.Layout()
    ly.dbu = 0.0005
    ly.create_cell("ocsel__inv_1").shapes(ly.layer(81, 4)).insert(kdb.Box(0, 0, 1920, 6660))
    ly.write(str(tmp_path / "h.gds"))
    with pytest.raises(vgds.ViewError, match="database unit 0.0005"):
        lef.cell_lef("ocsel__inv_1", str(tmp_path / "h.gds"))
    probs = lefcheck.check("ocsel__inv_1", str(tmp_path / "h.gds"), str(tmp_path / "x.lef"))
    assert any("not a multiple of 1 nm" in p for p in probs), probs


def test_writer_refuses_non_manhattan_metal(gds, tmp_path):
    def f(ly, c):
        c.shapes(_li(ly, 68, 20)).insert(kdb.Polygon([kdb.Point(300, 1000), kdb.Point(700, 1000),
                                                       kdb.Point(500, 1200)]))
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), f)
    with pytest.raises(vgds.ViewError, match="obs met1: non-Manhattan shape"):
        lef.cell_lef("ocsel__inv_1", d)


def test_writer_refuses_a_kind_without_lef_class(gds, monkeypatch):
    spec = library.ALL["ocsel__inv_1"]
    monkeypatch.setitem(library.ALL, "ocsel__inv_1", dataclasses.replace(spec, kind=family.STRUCTURE))
    with pytest.raises(vgds.ViewError, match="no LEF class for kind 'structure'"):
        lef.cell_lef("ocsel__inv_1", gds["ocsel__inv_1"])


def test_writer_refuses_bad_boundary(gds, tmp_path):
    def f(ly, c):
        c.shapes(_li(ly, 81, 4)).clear()
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), f)
    with pytest.raises(vgds.ViewError, match="boundary must be one rectangle"):
        lef.cell_lef("ocsel__inv_1", d)
    r = _run("ocsel.views.lef", "ocsel__inv_1", d, str(tmp_path / "o.lef"))
    assert r.returncode == 1 and "boundary" in r.stderr and not (tmp_path / "o.lef").exists()


# ------------------------------------------------------ lefcheck on damage

def _bad_lef(lefs, tmp_path, fn, cell="ocsel__inv_1"):
    t = open(lefs[cell]).read()
    t2 = fn(t)
    assert t2 != t, "damage did not change the LEF"
    p = tmp_path / "bad.lef"
    p.write_text(t2)
    return str(p)


def test_lefcheck_pin_rect_moved_03um_fails(gds, lefs, tmp_path):
    # the A port moved 0.3 um to the right
    bad = _bad_lef(lefs, tmp_path, lambda t: t.replace("RECT 0.155 1.275 0.325 1.715 ;",
                                                         "RECT 0.375 1.275 0.705 1.715 ;"))
    r, good = _run_many(("ocsel.views.lefcheck", "ocsel__inv_1", gds["ocsel__inv_1"], bad),
                        ("ocsel.views.lefcheck", "ocsel__inv_1", gds["ocsel__inv_1"], lefs["ocsel__inv_1"]))
    assert r.returncode == 1
    assert "pin A: LEF RECT li1 0.375 1.275 0.705 1.715 is not covered by the GDS li1 pin shape of A" in r.stderr
    assert good.returncode == 0 and "OK" in good.stdout


@pytest.mark.parametrize("what,fn,msg", [
    ("size", lambda t: t.replace("SIZE 0.960 BY", "SIZE 1.440 BY"), "SIZE 1.440 BY 3.330 differs"),
    ("origin", lambda t: t.replace("ORIGIN 0.000 0.000", "ORIGIN 0.000 0.100"), "ORIGIN"),
    ("missing pin", lambda t: re.sub(r"  PIN Y\n.*?  END Y\n", "", t, flags=re.S),
     "pin Y is in the GDS but missing from the LEF"),
    ("extra pin", lambda t: t.replace("  OBS\n", "  PIN Z\n    PORT\n      LAYER li1 ;\n"
                                      "        RECT 0.605 1.275 0.805 1.715 ;\n    END\n  END Z\n  OBS\n"),
     "pin Z is in the LEF but has no labelled pin shape"),
    ("shrunk port", lambda t: t.replace("RECT 0.155 1.275 0.325 1.715 ;", "RECT 0.155 1.275 0.325 1.615 ;"),
     "GDS li1 pin shape 0.155 1.615 0.325 1.715 is not in the LEF port"),
    ("wrong layer", lambda t: t.replace("LAYER li1 ;\n        RECT 0.155", "LAYER met1 ;\n        RECT 0.155"),
     "pin A: LEF RECT met1"),
    ("pin on another net", lambda t: t.replace("RECT 0.605 1.275 0.805 1.715 ;", "RECT 0.155 1.275 0.325 1.715 ;"),
     "pin Y: LEF RECT li1 0.155"),
    ("obs off metal", lambda t: t.replace("RECT 0.605 0.435 0.805 1.275 ;", "RECT 0.605 0.135 0.805 1.275 ;"),
     "OBS RECT li1 0.605 0.135 0.805 1.275 is not on drawn li1"),
    ("obs missing", lambda t: t.replace("      RECT 0.605 1.715 0.805 2.895 ;\n", ""),
     "drawn li1 0.605 1.715 0.805 2.895 is in neither a pin port nor OBS"),
    ("two macros", lambda t: t.replace("END LIBRARY", "MACRO x\nEND x\nEND LIBRARY"), "exactly one MACRO"),
    ("other macro", lambda t: t.replace("ocsel__inv_1", "ocsel__inv_9"), "has no MACRO ocsel__inv_1"),
    ("truncated", lambda t: t[:t.index("  PIN Y")], "missing END"),
])
def test_lefcheck_damaged_fails(gds, lefs, tmp_path, what, fn, msg):
    bad = _bad_lef(lefs, tmp_path, fn)
    probs = lefcheck.check("ocsel__inv_1", gds["ocsel__inv_1"], bad)
    assert probs, what
    assert any(msg in p for p in probs), probs


def test_lefcheck_pin_missing_in_gds_fails(gds, lefs, tmp_path):
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), lambda ly, c: _drop_texts(ly, c, 64, 59, "VNB"))
    probs = lefcheck.check("ocsel__inv_1", d, lefs["ocsel__inv_1"])
    assert any("pin VNB is in the LEF but has no labelled pin shape" in p for p in probs), probs


def test_lefcheck_gds_side_damage(gds, lefs, tmp_path):
    def f(ly, c):
        c.shapes(_li(ly, 81, 4)).clear()
        c.shapes(_li(ly, 67, 5)).insert(kdb.Text("A", kdb.Trans(480, 2800)))
    d = _damage(gds["ocsel__inv_1"], str(tmp_path / "d.gds"), f)
    probs = lefcheck.check("ocsel__inv_1", d, lefs["ocsel__inv_1"])
    assert any("GDS boundary 81/4 is not one rectangle" in p for p in probs), probs
    assert any("GDS text A on li1 label layer is on no pin shape" in p for p in probs), probs
    d2 = _damage(gds["ocsel__inv_1"], str(tmp_path / "d2.gds"), lambda ly, c: None)
    assert "no cell ocsel__nope" in lefcheck.check("ocsel__nope", d2, lefs["ocsel__inv_1"])[0]


@pytest.mark.parametrize("fn,msg", [
    (lambda t: t.replace("END LIBRARY\n", "MACRO"), "ends inside a statement"),
    (lambda t: t.replace("SIZE 0.960 BY 3.330 ;", "SIZE 0.960 BY 3.330"), "bad SIZE"),
    (lambda t: t.replace("SIZE 0.960 BY", "SIZE 0.96x BY"), "not a number"),
    (lambda t: t.replace("RECT 0.155 1.275 0.325 1.715 ;", "RECT 0.075 1.275 0.405 ;"), "bad RECT"),
    (lambda t: t.replace("RECT 0.155 1.275 0.325 1.715 ;", "POLYGON 0 0 1 0 1 1 ;"),
     "unsupported geometry statement POLYGON"),
    (lambda t: t.replace("  PIN Y\n", "  PIN A\n    PORT\n    END\n  END A\n  PIN Y\n"), "PIN A twice"),
    (lambda t: t.replace("  OBS\n    LAYER li1 ;", "  OBS\n    LAYER met3 ;"), "OBS on layer met3"),
    (lambda t: t.replace("LAYER li1 ;\n        RECT 0.605", "LAYER met3 ;\n        RECT 0.605"),
     "pin Y: LEF layer met3 is not a pin layer"),
    (lambda t: t[:t.rindex(";")], "unterminated statement"),
])
def test_lefcheck_malformed_lef_fails(gds, lefs, tmp_path, fn, msg):
    bad = _bad_lef(lefs, tmp_path, fn)
    probs = lefcheck.check("ocsel__inv_1", gds["ocsel__inv_1"], bad)
    assert any(msg in p for p in probs), probs


def test_lefcheck_missing_files(gds, lefs, tmp_path):
    assert "cannot read LEF" in lefcheck.check("ocsel__inv_1", gds["ocsel__inv_1"], str(tmp_path / "no.lef"))[0]
    assert "GDS not found" in lefcheck.check("ocsel__inv_1", str(tmp_path / "no.gds"), lefs["ocsel__inv_1"])[0]


# --------------------------------------------------------------- tech LEF

def test_techlef_deterministic_and_from_tech(tmp_path):
    outs = [tmp_path / "a.lef", tmp_path / "b.lef"]
    for r in _run_many(*[("ocsel.views.techlef", str(o)) for o in outs]):
        assert r.returncode == 0, r.stderr
    t = outs[0].read_text()
    assert outs[0].read_bytes() == outs[1].read_bytes() == techlef.techlef().encode()
    assert "DATABASE MICRONS 1000 ;" in t and "MANUFACTURINGGRID 0.005 ;" in t
    assert re.search(r"SITE ocsel_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 3.33 ;", t)
    lay = dict(re.findall(r"^LAYER (\w+)\n(.*?)^END \1$", t, re.S | re.M))
    assert list(lay) == ["nwell", "pwell", "li1", "mcon", "met1", "via", "met2", "via2",
                         "met3", "via3", "met4", "via4", "met5"]
    for name, d, pitch, off, w, s, area in [
            ("li1", "VERTICAL", "0.48", "0.24", "0.17", "0.17", "0.0561"),
            ("met1", "HORIZONTAL", "0.37", "0.185", "0.14", "0.14", "0.083"),
            ("met2", "VERTICAL", "0.48", "0.24", "0.14", "0.14", "0.0676"),
            ("met3", "HORIZONTAL", "0.74", "0.37", "0.3", "0.3", "0.24"),
            ("met4", "VERTICAL", "0.96", "0.48", "0.3", "0.3", "0.24"),
            ("met5", "HORIZONTAL", "3.33", "1.665", "1.6", "1.6", "4")]:
        assert (f"  TYPE ROUTING ;\n  DIRECTION {d} ;\n  PITCH {pitch} ;\n  OFFSET {off} ;\n"
                f"  WIDTH {w} ;\n  SPACING {s} ;\n  AREA {area} ;\n") == lay[name], name
    for cut, w, s, below, above in [("mcon", "0.17", "0.19", "0 0", "0.03 0.06"),
                                    ("via", "0.15", "0.17", "0.055 0.085", "0.055 0.085"),
                                    ("via2", "0.2", "0.2", "0.04 0.085", "0.065 0.065"),
                                    ("via3", "0.2", "0.2", "0.06 0.09", "0.065 0.065"),
                                    ("via4", "0.8", "0.8", "0.19 0.19", "0.31 0.31")]:
        assert (f"  TYPE CUT ;\n  WIDTH {w} ;\n  SPACING {s} ;\n  ENCLOSURE BELOW {below} ;\n"
                f"  ENCLOSURE ABOVE {above} ;\n") == lay[cut], cut
    vias = re.findall(r"^VIA (\w+) DEFAULT$", t, re.M)
    assert {"L1M1", "M1M2", "M2M3", "M3M4", "M4M5"} <= set(vias)


def test_techlef_refuses_pitch_below_width_plus_space(monkeypatch):
    bad = list(techlef.ROUTING)
    bad[3] = ("met3", "HORIZONTAL", (0.3, 0.55), 0.3, 0.3, 0.24)
    monkeypatch.setattr(techlef, "ROUTING", bad)
    with pytest.raises(ValueError, match="met3: pitch 0.55 below"):
        techlef.techlef()


def test_via_pads_meet_enclosures():
    """Each VIA's metal pads enclose the cut by the rule values (both orientations)."""
    from ocsel.tech import rules as R
    t = techlef.techlef()
    for name, lo, cut, hi in [
            ("L1M1", (U.LI_ENC_MCON, U.LI_ENC_MCON), R.MCON, (R.M1_ENC_MCON, R.M1_ENC_MCON_1D)),
            ("M1M2", (R.M1_ENC_VIA, R.M1_ENC_VIA_1D), R.VIA, (R.M2_ENC_VIA, R.M2_ENC_VIA_1D)),
            ("M2M3", (U.M2_ENC_VIA2, U.M2_ENC_VIA2_1D), U.VIA2, (U.M3_ENC_VIA2,) * 2),
            ("M3M4", (U.M3_ENC_VIA3, U.M3_ENC_VIA3_1D), U.VIA3, (U.M4_ENC_VIA3,) * 2),
            ("M4M5", (U.M4_ENC_VIA4,) * 2, U.VIA4, (U.M5_ENC_VIA4,) * 2)]:
        for v in (name, name + "_R"):
            m = re.search(rf"^VIA {v} DEFAULT\n(.*?)^END {v}", t, re.S | re.M)
            if m is None:
                assert v.endswith("_R") and lo[0] == lo[1] and hi[0] == hi[1], v
                continue
            rs = {l: tuple(map(float, x)) for l, *x in
                  re.findall(r"LAYER (\w+) ;\n\s+RECT (\S+) (\S+) (\S+) (\S+) ;", m.group(1))}
            assert len(rs) == 3, v
            (l0, p0), (lc, pc), (l1, p1) = list(rs.items())
            assert lc in ("mcon", "via", "via2", "via3", "via4"), v
            assert pc == (-cut / 2, -cut / 2, cut / 2, cut / 2), v
            for pad, enc, lname in ((p0, lo, l0), (p1, hi, l1)):
                assert pad[0] == -pad[2] and pad[1] == -pad[3]
                # each enclosure at least the rule (pads may be stretched to
                # the layer's minimum area, techlef._fit) ...
                got = sorted([round(pad[2] - cut / 2, 4), round(pad[3] - cut / 2, 4)])
                assert all(g >= e - 1e-9 for g, e in zip(got, sorted(round(e, 4) for e in enc))), \
                    (v, pad, enc)
                # ... and every pad meets its layer's minimum area
                if lname in techlef.STRETCH:
                    area = {r[0]: r[5] for r in techlef.ROUTING}[lname]
                    assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= area - 1e-9, (v, lname, pad)
                else:
                    assert got == sorted(round(e, 4) for e in enc), (v, pad, enc)


# the rules above met2 (ocsel.tech.rules) against the kit's Magic tech file: every
# constant is checked.
def _kit_rule_problems(tech_text: str) -> list[str]:
    def num(pat):
        m = re.search(pat, tech_text, re.M)
        return None if m is None else int(m.group(1))

    def squares(layer):
        m = re.search(rf"^\s*layer\s+{layer}\s+\S+\n(?:\s*or .*\n)?\s*squares-grid (\d+) (\d+) (\d+)",
                      tech_text, re.M | re.I)
        return None if m is None else tuple(int(x) for x in m.groups())

    um = lambda x: round(x * 1000)                                # noqa: E731
    want = {  # description -> (kit value nm (or nm^2), ours)
        "met3.1": (num(r'^\s*width allm3\S* (\d+) ".*\(met3\.1\)'), um(U.M3_W)),
        "met3.2": (num(r'^\s*spacing allm3\s+\S+\s+(\d+) .*\(met3\.2\)'), um(U.M3_S)),
        "met3.6": (num(r'^\s*area allm3\S* (\d+) \d+ ".*\(met3\.6\)'), round(U.M3_AREA * 1e6)),
        "met4.1": (num(r'^\s*width allm4\S* (\d+) ".*\(met4\.1\)'), um(U.M4_W)),
        "met4.2": (num(r'^\s*spacing allm4\s+\S+\s+(\d+) .*\(met4\.2\)'), um(U.M4_S)),
        "met4.4a": (num(r'^\s*area allm4\S* (\d+) \d+ ".*\(met4\.4a\)'), round(U.M4_AREA * 1e6)),
        "met5.1": (num(r'^\s*width allm5\S* (\d+) ".*\(met5\.1\)'), um(U.M5_W)),
        "met5.2": (num(r'^\s*spacing allm5\s+\S+\s+(\d+) .*\(met5\.2\)'), um(U.M5_S)),
        "met5.4": (num(r'^\s*area allm5\S* (\d+) \d+ ".*\(met5\.4\)'), round(U.M5_AREA * 1e6)),
        "via2.4a-via2.4": (num(r'^\s*surround v2/m2 \S+ (\d+) directional'), um(U.M2_ENC_VIA2_1D - U.M2_ENC_VIA2)),
        "met3.4-via2.4": (num(r'^\s*surround v2/m3 \S+ (\d+) .*\(met3\.4\)'), um(U.M3_ENC_VIA2 - U.M2_ENC_VIA2)),
        "via3.5-via3.4": (num(r'^\s*surround v3/m3 \S+ (\d+) directional'), um(U.M3_ENC_VIA3_1D - U.M3_ENC_VIA3)),
        "met4.3-via3.4": (num(r'^\s*surround v3/m4 \S+ (\d+) '), um(U.M4_ENC_VIA3 - U.M3_ENC_VIA3)),
        "met5.3-via4.4": (num(r'^\s*surround v4/m5 \S+ (\d+) '), um(U.M5_ENC_VIA4 - U.M4_ENC_VIA4)),
        "MCON squares": (squares("MCON"), (um(U.LI_ENC_MCON), 170, 190)),
        "VIA2 squares": (squares("VIA2"), (um(U.M2_ENC_VIA2), um(U.VIA2), um(U.VIA2_S))),
        "VIA3 squares": (squares("VIA3"), (um(U.M3_ENC_VIA3), um(U.VIA3), um(U.VIA3_S))),
        "VIA4 squares": (squares("VIA4"), (um(U.M4_ENC_VIA4), um(U.VIA4), um(U.VIA4_S))),
    }
    return [f"{k}: kit {a} ours {b}" for k, (a, b) in want.items() if a != b]


@pytest.fixture(scope="module")
def magic_tech():
    from ocsel import spice
    try:
        p = spice.kit_file("libs.tech/magic/{kit}.tech", "kit Magic tech file")
    except SystemExit as e:
        pytest.fail(str(e))
    return open(p).read()


def test_rules_above_met2_match_kit(magic_tech):
    assert _kit_rule_problems(magic_tech) == []


@pytest.mark.parametrize("old,new,key", [
    (' width allm3,m3fill 300 ', ' width allm3,m3fill 310 ', "met3.1"),
    (' area allm5,obsm5 4000000 ', ' area allm5,obsm5 4100000 ', "met5.4"),
    ('squares-grid 40 200 200', 'squares-grid 40 210 200', "VIA2 squares"),
    ('surround v3/m3 *m3,rm3 30 directional', 'surround v3/m3 *m3,rm3 35 directional', "via3.5-via3.4"),
])
def test_rules_above_met2_check_sees_damage(magic_tech, old, new, key):
    assert old in magic_tech
    probs = _kit_rule_problems(magic_tech.replace(old, new, 1))
    assert any(p.startswith(key + ":") for p in probs), probs


# ----------------------------------------------------------- OpenROAD read

@pytest.fixture(scope="module")
def orfiles(lefs, tmp_path_factory):
    if shutil.which("openroad") is None:
        pytest.fail("openroad not on PATH")
    d = tmp_path_factory.mktemp("or")
    tech = d / "tech.lef"
    tech.write_text(techlef.techlef())
    lib = d / "lib.lef"
    lib.write_text(lef.merge([lefs[c] for c in CELLS]))
    return str(tech), str(lib)


def test_openroad_reads_tech_and_cells(orfiles, lefs):
    tech, lib = orfiles
    probs, log = orcheck.check(tech, [lib])
    assert probs == [], log
    assert f"created {len(CELLS)} library cells" in log
    r = _run("ocsel.views.orcheck", tech, *[lefs[c] for c in CELLS])
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("fn,msg", [
    (lambda t: t.replace("LAYER li1 ;", "LAYER li9 ;"), "undefined layer (li9)"),
    (lambda t: t.replace("SITE ocsel_site ;", "SITE nosite ;"), "unknown site nosite"),
])
def test_openroad_check_sees_damage(orfiles, lefs, tmp_path, fn, msg):
    tech, _ = orfiles
    bad = _bad_lef(lefs, tmp_path, fn)
    probs, _ = orcheck.check(tech, [bad])
    assert any(msg in p for p in probs), probs


@pytest.mark.parametrize("old,new", [("  PIN Y\n", "  PIN Y\n    FOO BAR ;\n"),
                                     ("MACRO ocsel__inv_1\n", "MACRO ocsel__inv_1\n  CLASS\n")])
def test_openroad_check_sees_unreadable_lef(orfiles, lefs, tmp_path, old, new):
    tech, _ = orfiles
    bad = _bad_lef(lefs, tmp_path, lambda t: t.replace(old, new, 1))
    probs, _ = orcheck.check(tech, [bad])
    for msg in ("openroad exited 1", "0 'created N library cells' lines for 1 cell LEFs",
                "macro ocsel__inv_1 not in the OpenROAD database"):
        assert msg in probs, probs


def test_openroad_missing_is_a_failure(orfiles, monkeypatch):
    monkeypatch.setattr(orcheck.shutil, "which", lambda name: None)
    assert orcheck.check(*orfiles[:1], [orfiles[1]])[0] == ["openroad not found on PATH"]


def test_openroad_check_sees_damaged_tech(orfiles, lefs, tmp_path):
    tech, lib = orfiles
    bad = tmp_path / "tech.lef"
    bad.write_text(open(tech).read().replace("LAYER pwell\n  TYPE MASTERSLICE", "LAYER pwellx\n  TYPE MASTERSLICE")
                   .replace("END pwell\n", "END pwellx\n"))
    probs, _ = orcheck.check(str(bad), [lib])
    assert any("pwell" in p for p in probs), probs
