"""The list of unmet figures (unmet.toml), the release that it blocks, and the
CI gate that turns every skip into a failure."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import textwrap

import pytest

from conftest import ROOT, run
from ocsel import release, unmet

TIER = "tech"      # tests/tiers.py

ROW = textwrap.dedent('''\
    [[row]]
    id = "liberty/transition_at_max_load/ocsel__inv_1/Y"
    what = "w"
    limit = "<= 1.5 ns"
    value = 1.6
    unit = "ns"
    where = "ss_100C_1v60"
    test = "tests/test_58_limits.py::test_output_transition_at_max_load_within_max_transition"
    closes = "issue 14"
    ''')


def test_committed_list_is_well_formed_and_names_real_tests(pytestconfig):
    rows = unmet.load()
    assert rows == pytestconfig._unmet          # the list this session judges by
    for r in rows.values():
        path, name = r["test"].split("::")
        src = open(os.path.join(ROOT, path)).read()
        assert re.search(rf"^def {re.escape(name)}\(", src, re.M), f"{r['id']}: no test {r['test']}"


def _write(tmp_path, text, name="unmet.toml"):
    p = tmp_path / name
    p.write_text(text)
    os.makedirs(tmp_path / "tests", exist_ok=True)
    (tmp_path / "tests" / "test_58_limits.py").write_text("")
    return str(p)


@pytest.mark.parametrize("edit,msg", [
    (lambda t: t.replace('value = 1.6\n', ''), "missing value"),
    (lambda t: t.replace('value = 1.6', 'value = "1.6"'), "value must be a finite number"),
    (lambda t: t.replace('value = 1.6', 'value = nan'), "value must be a finite number"),
    (lambda t: t.replace('closes = "issue 14"', 'closes = ""'), "closes must be a non-empty string"),
    (lambda t: t.replace('tests/test_58_limits.py::', 'tests/test_58_limits.py:'), "pytest node id"),
    (lambda t: t.replace('test_58_limits.py', 'test_57_nothere.py'), "does not exist"),
    (lambda t: t + "\n" + t, "listed twice"),
    (lambda t: t.replace('unit = "ns"', 'unit = "ns"\nnote = "x"'), "unknown fields"),
    (lambda t: "[other]\nx = 1\n" + t, "unknown top-level keys"),
    (lambda t: t.replace("[[row]]", "[[row]"), "not TOML"),
])
def test_malformed_list_is_refused_naming_the_row(tmp_path, edit, msg):
    good = _write(tmp_path, ROW)
    assert list(unmet.load(good)) == ["liberty/transition_at_max_load/ocsel__inv_1/Y"]
    bad = _write(tmp_path, edit(ROW), "bad.toml")
    with pytest.raises(unmet.UnmetError, match=re.escape(msg)):
        unmet.load(bad)
    p = run("ocsel.unmet", "--file", bad)
    assert p.returncode == 2 and msg in p.stderr, p.stderr


def test_printout_empty_and_with_rows(tmp_path):
    empty = _write(tmp_path, "# nothing unmet\n")
    p = run("ocsel.unmet", "--file", empty)
    assert p.returncode == 0 and p.stdout.strip() == "unmet: none"
    assert run("ocsel.unmet", "--file", empty, "--empty").returncode == 0
    rows = _write(tmp_path, ROW, "rows.toml")
    p = run("ocsel.unmet", "--file", rows)
    assert p.returncode == 0
    assert p.stdout.splitlines()[0] == "unmet: 1 figure(s) not yet met (unmet.toml)"
    assert "ocsel__inv_1/Y: 1.6 ns at ss_100C_1v60, limit <= 1.5 ns" in p.stdout
    p = run("ocsel.unmet", "--file", rows, "--empty")
    assert p.returncode == 1 and "no release while the list holds a row" in p.stderr


def test_make_test_prints_the_list_after_the_suite():
    recipe = re.search(r"^test:.*\n((?:\t.*\n)+)", open(os.path.join(ROOT, "Makefile")).read(), re.M)
    assert recipe, "no test target in the Makefile"
    body = recipe.group(1)
    assert body.index("-m pytest") < body.index("-m ocsel.unmet"), body


# ---- release ---------------------------------------------------------------

GIT_ENV = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@example.invalid",
               GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@example.invalid")


def _repo(tmp_path, unmet_text):
    r = tmp_path / "repo"
    (r / "lib").mkdir(parents=True)
    (r / "tests").mkdir()
    (r / "tests" / "test_58_limits.py").write_text("")
    for f in ("ocsel__tt_025C_1v80.lib", "ocsel.lef"):
        shutil.copy(os.path.join(ROOT, "lib", f), r / "lib" / f)
    shutil.copy(os.path.join(ROOT, "pyproject.toml"), r / "pyproject.toml")
    (r / "unmet.toml").write_text(unmet_text)
    for c in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "x"]):
        subprocess.run(["git", *c], cwd=r, check=True, env=GIT_ENV, capture_output=True)
    return r


def _release(r):
    return subprocess.run([sys.executable, "-m", "ocsel.release", "--root", str(r)], cwd=ROOT,
                          capture_output=True, text=True, env=GIT_ENV)


def _tags(r):
    return subprocess.run(["git", "tag"], cwd=r, capture_output=True, text=True).stdout.split()


def test_release_is_refused_while_a_row_is_listed(tmp_path):
    r = _repo(tmp_path, ROW)
    before = (r / "lib" / "ocsel__tt_025C_1v80.lib").read_text()
    p = _release(r)
    assert p.returncode == 1 and "unmet.toml holds 1 row(s)" in p.stderr, p.stderr
    assert (r / "lib" / "ocsel__tt_025C_1v80.lib").read_text() == before and _tags(r) == []


def test_release_stamps_and_tags_with_an_empty_list(tmp_path):
    r = _repo(tmp_path, "# nothing unmet\n")
    ver = release.version(str(r))
    lef = (r / "lib" / "ocsel.lef").read_text()
    p = _release(r)
    assert p.returncode == 0, p.stderr
    assert _tags(r) == [f"v{ver}"]
    lines = (r / "lib" / "ocsel__tt_025C_1v80.lib").read_text().splitlines()
    assert lines[0].startswith("/* ocsel__tt_025C_1v80: generated by ocsel.char")
    assert lines[1] == f"/* release: ocsel {ver} */"
    assert (r / "lib" / "ocsel.lef").read_text() == lef
    # the same tag again, or a dirty tree, is refused
    p = _release(r)
    assert p.returncode == 1 and f"tag v{ver} exists" in p.stderr
    (r / "lib" / "ocsel.lef").write_text(lef + "\n")
    p = _release(r)
    assert p.returncode == 1 and "uncommitted changes" in p.stderr


def test_stamp_replaces_an_old_stamp():
    t = "/* head */\n/* release: ocsel 0.1.0 */\nlibrary (x) {}\n"
    assert release.stamp_text(t, "0.2.0") == "/* head */\n/* release: ocsel 0.2.0 */\nlibrary (x) {}\n"
    with pytest.raises(ValueError):
        release.stamp_text("library (x) {}\n", "0.2.0")


# ---- CI gate: a skip is a failure under CI=true ------------------------------

INNER = {
    "test_x.py": """\
        import pytest
        def test_skips():
            pytest.skip("no frobnicator on PATH")
        @pytest.mark.skipif(True, reason="marked to skip")
        def test_skipif():
            pass
        @pytest.mark.xfail(reason="known")
        def test_xfails():
            assert False
        @pytest.mark.xfail(reason="stale mark")
        def test_xpasses():
            assert True
        def test_importorskip():
            pytest.importorskip("nokit_module_that_is_not_there")
        def test_passes():
            assert True
        """,
}
MODULE_SKIP = {
    "test_mod.py": """\
        import pytest
        pytest.skip("whole module skipped", allow_module_level=True)
        def test_never():
            pass
        """,
}


def _inner(tmp_path, ci, files=INNER):
    d = tmp_path / "inner"
    d.mkdir(exist_ok=True)
    for name, text in files.items():
        (d / name).write_text(textwrap.dedent(text))
    env = {k: v for k, v in os.environ.items() if k != "CI"}
    if ci:
        env["CI"] = "true"
    env["PYTHONPATH"] = os.path.join(ROOT, "tests")
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "ci_gate", "-rs", "-q", "-p",
                           "no:cacheprovider", str(d)], cwd=d, capture_output=True, text=True, env=env)


def test_every_kind_of_skip_fails_under_ci(tmp_path):
    p = _inner(tmp_path, ci=True)
    out = p.stdout
    assert p.returncode == 1, out
    assert out.splitlines()[-1].startswith("4 failed, 1 passed, 1 error in"), out   # skipif: at setup
    for reason in ("skipped under CI=true, which counts as a failure: no frobnicator on PATH",
                   "skipped under CI=true, which counts as a failure: marked to skip",
                   "skipped under CI=true, which counts as a failure: xfail: known",
                   "passed as xpass under CI=true, which counts as a failure: xfail: stale mark",
                   "skipped under CI=true, which counts as a failure: could not import "
                   "'nokit_module_that_is_not_there'"):
        assert reason in out, (reason, out)
    # a module skipped whole at collection: the run stops with the collection error
    p = _inner(tmp_path, ci=True, files=MODULE_SKIP)
    assert p.returncode == 2, p.stdout
    assert "collection skipped under CI=true, which counts as a failure: whole module skipped" in p.stdout


def test_a_skip_outside_ci_names_its_reason(tmp_path):
    p = _inner(tmp_path, ci=False)
    assert p.returncode == 0, p.stdout
    assert p.stdout.splitlines()[-1].startswith("1 passed, 3 skipped, 1 xfailed, 1 xpassed in"), p.stdout
    assert "SKIPPED [1] test_x.py:3: no frobnicator on PATH" in p.stdout, p.stdout
    p = _inner(tmp_path, ci=False, files=MODULE_SKIP)
    assert p.returncode == 0 and "SKIPPED [1] test_mod.py:2: whole module skipped" in p.stdout, p.stdout


def test_a_run_with_no_test_fails_under_ci(tmp_path):
    files = {"test_none.py": "x = 1\n"}
    assert _inner(tmp_path, ci=True, files=files).returncode != 0
    p = _inner(tmp_path, ci=False, files=files)
    assert p.returncode == 5, p.stdout      # pytest's own "no tests collected"


def test_input_env_is_not_read_under_ci(monkeypatch):
    from ci_gate import input_env
    monkeypatch.setenv("OCSEL_TEST_LIB", "/elsewhere.lib")
    monkeypatch.setenv("CI", "true")
    assert input_env("OCSEL_TEST_LIB") is None
    monkeypatch.delenv("CI")
    assert input_env("OCSEL_TEST_LIB") == "/elsewhere.lib"


def test_no_test_reads_an_ocsel_test_variable_directly():
    for f in sorted(os.listdir(os.path.join(ROOT, "tests"))):
        if f.endswith(".py"):
            src = open(os.path.join(ROOT, "tests", f)).read()
            assert not re.search(r"environ(?:\.get\(|\[)\s*[\"']OCSEL_TEST_", src), \
                f"tests/{f} reads an OCSEL_TEST_* variable directly: use conftest.input_env"


# ---- the session judges the list: stale rows fail the run --------------------

def _session(tmp_path, rows_text, body):
    d = tmp_path / "sess"
    (d / "tests").mkdir(parents=True, exist_ok=True)
    (d / "tests" / "test_f.py").write_text(textwrap.dedent(body))
    (d / "unmet.toml").write_text(rows_text)
    env = {k: v for k, v in os.environ.items() if k != "CI"}
    env["PYTHONPATH"] = os.path.join(ROOT, "tests")
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "unmet_gate", "-q", "-p", "no:cacheprovider",
                           "--unmet", str(d / "unmet.toml"), "--rootdir", str(d), "tests"],
                          cwd=d, capture_output=True, text=True, env=env)


def _row(test, value=1.6):
    return ROW.replace("tests/test_58_limits.py::test_output_transition_at_max_load_within_max_transition",
                       test).replace("value = 1.6", f"value = {value}")


REPORTS = """\
    def test_fig(figures):
        figures.check("liberty/transition_at_max_load/ocsel__inv_1/Y", {v}, {v} <= 1.5, "<= 1.5 ns", "ns")
        figures.done()
    def test_other():
        assert True
    """


@pytest.mark.parametrize("row_test,value,listed,expect", [
    ("tests/test_f.py::test_fig", 1.6, True, "2 passed"),          # listed, fails, reported: ok
    ("tests/test_f.py::test_fig", 1.5, True, "now meets"),         # listed, passes now
    ("tests/test_f.py::test_fig", 1.6, False, "has no row"),       # fails, not listed
    ("tests/test_f.py::test_other", 1.6, True, "ran but did not report it"),   # stale: wrong test
    ("tests/test_f.py::test_gone", 1.6, True, "which does not exist"),        # stale: no such test
])
def test_session_judges_rows(tmp_path, row_test, value, listed, expect):
    p = _session(tmp_path, _row(row_test) if listed else "", REPORTS.format(v=value))
    out = p.stdout + p.stderr
    assert expect in out, out
    assert p.returncode == (0 if expect == "2 passed" else 1), out


def test_a_test_that_never_judges_its_figures_fails(tmp_path):
    p = _session(tmp_path, "", """\
        def test_fig(figures):
            figures.check("x", 1.0, True, "<= 1.5 ns")
        """)
    assert p.returncode == 1 and "never judged" in p.stdout, p.stdout


# ---- tiers: a test file's number names its level, and its TIER says the same ----

def _tiers(tmp_path, files, *args):
    d = tmp_path / "tiers"
    d.mkdir(exist_ok=True)
    for name, text in files.items():
        (d / name).write_text(textwrap.dedent(text))
    env = {k: v for k, v in os.environ.items() if k != "CI"}
    env["PYTHONPATH"] = os.path.join(ROOT, "tests")
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "tiers", "-q", "-p", "no:cacheprovider",
                           *args, str(d)], cwd=d, capture_output=True, text=True, env=env)


GOOD = {"test_02_a.py": 'TIER = "tech"\ndef test_a():\n    assert True\n',
        "test_41_b.py": 'TIER = "views"\ndef test_b():\n    assert True\n'}


def test_tiers_matching_labels_run_and_select(tmp_path):
    p = _tiers(tmp_path, GOOD)
    assert p.returncode == 0 and "2 passed" in p.stdout, p.stdout + p.stderr
    p = _tiers(tmp_path, GOOD, "-m", "views")
    assert p.returncode == 0 and "1 passed, 1 deselected" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("files, msg", [
    ({"test_41_b.py": 'TIER = "liberty"\ndef test_b():\n    pass\n'},
     "test_41_b.py: TIER = 'liberty', but its number puts it in tier 'views'"),
    ({"test_51_b.py": 'TIER = "views"\ndef test_b():\n    pass\n'},
     "test_51_b.py: TIER = 'views', but its number puts it in tier 'liberty'"),
    ({"test_41_b.py": 'def test_b():\n    pass\n'},
     "test_41_b.py: TIER = None, but its number puts it in tier 'views'"),
    ({"test_b.py": 'TIER = "views"\ndef test_b():\n    pass\n'},
     "test_b.py: a test file is named test_NN_<what>.py"),
    ({"test_31_b.py": 'TIER = "views"\ndef test_b():\n    pass\n'},
     "test_31_b.py: no tier 3x"),
])
def test_tiers_a_wrong_label_stops_the_collection(tmp_path, files, msg):
    p = _tiers(tmp_path, files)
    assert p.returncode != 0 and msg in p.stdout + p.stderr, p.stdout + p.stderr
