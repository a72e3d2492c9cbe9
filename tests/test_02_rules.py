"""Tier 0: every design-rule number lives in ocsel/tech/rules.py (the one rule
table).  A source check of the rest of the package, no build:

  * stray rule numbers: in the layout code (ocsel/cells, ocsel/stack.py,
    ocsel/draw.py, ocsel/views) a float literal equal to a value of the rule
    table, to twice or half of one, or to the sum of two, is flagged, unless it
    is a device W or L in a device plan row (ocsel/devices.py) or the value of
    a module-level constant whose comment says it is an Ocsel layout choice
    ("layout choice") or not a length ("not a length"); keyword arguments in ns
    (settle_ns=) are times.  Literals below the manufacturing grid (tolerances)
    and zero are not rule numbers.
  * rules defined outside ocsel/tech: anywhere in the package, a float literal
    on a line whose comment names a kit rule (poly.2, lvtn.3b, met3.6, ...).

Each check is shown failing on small damaged copies of real modules
(a `0.415` typed in, a derived spacing typed as its value, a rule constant
in a cell module, ...) and passing on the clean tree.
"""
from __future__ import annotations

import ast
import io
import itertools
import os
import re
import tokenize

import pytest

from ocsel.tech import rules as R

TIER = "tech"      # tests/tiers.py

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PKG = os.path.join(ROOT, "ocsel")
LAYOUT = ("ocsel/cells/", "ocsel/stack.py", "ocsel/draw.py", "ocsel/views/")
MARKERS = ("layout choice", "not a length")
PLAN_MODELS = {"NFET", "NFET_LVT", "PFET"}       # ocsel/devices.py model names in plan rows
# a kit rule name in a comment: poly.2, licon.8a, lvtn.3b, met3.6, via2.4a, LU.2, ...
RULE_ID = re.compile(r"\b(difftap|tap|poly|licon|li|ct|m1|m2|met[1-5]|via[2-4]?|nwell|nsd|psd|npc|"
                     r"lvtn|hvtp|hvi|areaid|x|LU)\.\d+[a-z]?\b")


def rule_values() -> dict:
    """{value: name} of every number of the rule table."""
    return {round(v, 4): k for k, v in vars(R).items()
            if k.isupper() and isinstance(v, (int, float)) and v}


def flagged_values() -> dict:
    """{value (4 decimals): how it is made of rule values}: each value, twice or
    half of it, and the sum of two (the grid itself only as a value)."""
    base = {k: v for k, v in vars(R).items() if k.isupper() and isinstance(v, (int, float)) and v}
    out = {}
    for (k, v) in sorted(base.items()):
        out.setdefault(round(v, 4), k)
    arith = {k: v for k, v in base.items() if k != "GRID"}
    for k, v in sorted(arith.items()):
        out.setdefault(round(2 * v, 4), f"2 * {k}")
        out.setdefault(round(v / 2, 4), f"{k} / 2")
    for (ka, a), (kb, b) in itertools.combinations_with_replacement(sorted(arith.items()), 2):
        out.setdefault(round(a + b, 4), f"{ka} + {kb}")
    return out


def _comments(src: str) -> dict:
    out = {}
    for t in tokenize.generate_tokens(io.StringIO(src).readline):
        if t.type == tokenize.COMMENT:
            out[t.start[0]] = t.string
    return out


def _parents(tree):
    par = {}
    for n in ast.walk(tree):
        for c in ast.iter_child_nodes(n):
            par[c] = n
    return par


def _in_plan_row(node, par) -> bool:
    """W or L (3rd or 4th element) of a plan row: a tuple (name, MODEL, W, L, d, g, s, b)."""
    t = par.get(node)
    if not isinstance(t, ast.Tuple) or len(t.elts) != 8 or node not in t.elts[2:4]:
        return False
    m = t.elts[1]
    return isinstance(m, ast.Name) and m.id in PLAN_MODELS


def _named_choice(node, par, comments) -> bool:
    """The value (or part of the value) of a module-level UPPER_CASE constant
    whose comment says it is a layout choice or not a length."""
    n = node
    while n in par and not isinstance(n, ast.stmt):
        n = par[n]
    if not isinstance(n, (ast.Assign, ast.AnnAssign)) or not isinstance(par.get(n), ast.Module):
        return False
    targets = n.targets if isinstance(n, ast.Assign) else [n.target]
    names = [e for t in targets for e in (t.elts if isinstance(t, ast.Tuple) else [t])]
    if not names or not all(isinstance(e, ast.Name) and e.id.isupper() for e in names):
        return False
    text = " ".join(comments.get(i, "") for i in range(n.lineno, n.end_lineno + 1)).lower()
    return any(m in text for m in MARKERS)


def _time_kwarg(node, par) -> bool:
    k = par.get(node)
    return isinstance(k, ast.keyword) and (k.arg or "").endswith("_ns")


def stray_numbers(src: str, path: str, flagged: dict | None = None) -> list[str]:
    """Problems in one module's source text (path relative to the repo)."""
    flagged = flagged_values() if flagged is None else flagged
    layout = path.startswith(LAYOUT)
    tree = ast.parse(src)
    par = _parents(tree)
    com = _comments(src)
    out = []
    for n in ast.walk(tree):
        if not (isinstance(n, ast.Constant) and isinstance(n.value, float)):
            continue
        if _named_choice(n, par, com):
            continue
        m = RULE_ID.search(com.get(n.lineno, ""))
        if m:
            out.append(f"{path}:{n.lineno}: {n.value} beside kit rule {m.group(0)}: "
                       f"a rule defined outside ocsel/tech/rules.py")
        v = round(abs(n.value), 4)
        if not layout or v < R.GRID or v not in flagged:
            continue
        if _in_plan_row(n, par) or _time_kwarg(n, par):
            continue
        out.append(f"{path}:{n.lineno}: {n.value} = {flagged[v]}: a rule number outside "
                   f"ocsel/tech (use the rules constant, or name a layout choice)")
    return out


def package_sources():
    for dirpath, _, files in os.walk(PKG):
        for f in sorted(files):
            if not f.endswith(".py"):
                continue
            p = os.path.join(dirpath, f)
            rel = os.path.relpath(p, ROOT).replace(os.sep, "/")
            if rel.startswith("ocsel/tech/"):
                continue
            yield rel, open(p).read()


def test_no_stray_rule_numbers_in_the_package():
    flagged = flagged_values()
    probs = [p for rel, src in package_sources() for p in stray_numbers(src, rel, flagged)]
    assert probs == [], "\n".join(probs)


def test_the_scan_covers_the_layout_code():
    rels = [rel for rel, _ in package_sources()]
    for must in ("ocsel/cells/lsdl.py", "ocsel/cells/seq.py", "ocsel/cells/adders.py", "ocsel/stack.py",
                 "ocsel/draw.py", "ocsel/views/techlef.py"):
        assert must in rels
    assert not [r for r in rels if r.startswith("ocsel/tech/")]


def _src(rel):
    return open(os.path.join(ROOT, rel)).read()


def _edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# damaged copies of real modules: (module, old text, new text, expected message part)
DAMAGES = [
    # lvtn.3b typed in where the generator uses the rule table's LVT_SD
    ("ocsel/cells/lsdl.py", "= R.LVT_SD ", "= 0.415 ", "0.415 = LVT_SD"),
    # a derived spacing typed as its value: two pads + poly.2 = POLY_S + 2 PAD_OVH
    ("ocsel/cells/seq.py", "GG = gate_gap(2) ", "GG = 0.33 ", "0.33 = "),
    # half a rule value typed into the builder (POLY_S / 2)
    ("ocsel/stack.py", '("-", "g"): R.POLY_S / 2,', '("-", "g"): 0.105,', "0.105 = POLY_S / 2"),
    # the grid typed into the LEF writer
    ("ocsel/views/techlef.py", "grid = R.GRID", "grid = 0.005", "0.005 = GRID"),
    # a rule value marked as a layout choice, but inside a function: not a named constant
    ("ocsel/cells/lsdl.py", '    tw = b.plan.width(*(f"XEVAL_{ch}" for ch in tree))\n',
     "    tw = 0.84  # layout choice\n", "0.84 = "),
    # a device width outside a plan row (a width literal back in the generator)
    ("ocsel/cells/gates.py", "plan=PLANS[name])\n    b.to_rail(\"n\", 0); b.to_rail(\"p\", 0); b.to_rail(\"p\", 4)",
     "plan=PLANS[name], wn=0.42)\n    b.to_rail(\"n\", 0); b.to_rail(\"p\", 0); b.to_rail(\"p\", 4)", "0.42 = "),
    # a rule defined in a cell module (a value the table does not have, named by its kit rule)
    ("ocsel/cells/core.py", "INV2_SHIFT = 0.03 ", "HVTP_S = 0.385  # hvtp.2\nINV2_SHIFT = 0.03 ",
     "beside kit rule hvtp.2"),
    # ... also outside the layout code (the sign-off, say)
    ("ocsel/studies/lsdl_sizing.py", None, "\nLVT_S = 0.415  # lvtn.3b\n", "beside kit rule lvtn.3b"),
]


@pytest.mark.parametrize("rel,old,new,want", DAMAGES, ids=[f"{d[0]}:{d[3]}" for d in DAMAGES])
def test_damaged_copy_is_flagged(rel, old, new, want):
    src = _src(rel)
    assert stray_numbers(src, rel) == []                    # the clean module passes
    bad = src + new if old is None else _edit(src, old, new)      # None: appended
    probs = stray_numbers(bad, rel)
    assert probs and any(want in p for p in probs), probs


def test_named_layout_choice_and_plan_rows_pass():
    """What the check lets through, shown on the same modules: a named
    module-level layout choice, and W/L in a device plan row."""
    src = _src("ocsel/cells/core.py")
    assert "INV2_SHIFT = 0.03" in src and "layout choice" in src
    # the same value without its comment is flagged (0.03 = M1_ENC_MCON)
    bare = re.sub(r"(INV2_SHIFT = 0\.03)\s+#[^\n]*", r"\1", src)
    assert any("0.03 = M1_ENC_MCON" in p for p in stray_numbers(bare, "ocsel/cells/core.py"))
    # a plan row's W is a device width; the same number in a 7-element tuple is not a row
    row = '("XMN",  NFET,  0.74, L, "Y", "A", "VGND", "VNB"),'
    assert row in src
    assert stray_numbers(src, "ocsel/cells/core.py") == []
    odd = src.replace(row, '("XMN",  NFET,  0.42, L, "Y", "A", "VGND"),', 1)
    assert any("0.42 = " in p for p in stray_numbers(odd, "ocsel/cells/core.py"))


def test_flagged_values_are_made_of_the_table():
    f = flagged_values()
    assert f[0.415] == "LVT_SD" and f[0.21] == "POLY_S" and f[0.105] == "POLY_S / 2"
    assert round(R.POLY_S + R.TAP_ENC_LICON_1D, 4) in f          # 0.33
    assert 0.4999 not in f and 0.0 not in f
