"""The one list of figures the library does not yet meet: unmet.toml.

    python -m ocsel.unmet              print the list ("unmet: none" when empty)
    python -m ocsel.unmet --check      exit 1 unless every row is well formed
    python -m ocsel.unmet --empty      exit 1 while the list holds a row (make release)

Each row ([[row]] in unmet.toml) names one figure:

    id     = "liberty/transition_at_max_load/ocsel__inv_1/Y"   unique, what tests report
    what   = "..."            what the figure is
    limit  = "<= 1.500 ns"    the limit it must meet
    value  = 1.627            the value measured (a number, in `unit`)
    unit   = "ns"
    where  = "ss_100C_1v60"   the corner or case of that value
    test   = "tests/test_58_limits.py::test_..."   the test that measures it
    closes = "issue 14: ..."  the issue or note that will close it

The test suite reads the list (tests/conftest.py `figures`): a figure whose
test finds it failing must have a row, with the value measured (within
VALUE_RTOL); a row whose figure now passes is an error (remove the row); and
a row whose test ran without reporting its id is an error (a stale row).
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "unmet.toml")
FIELDS = ("id", "what", "limit", "value", "unit", "where", "test", "closes")
VALUE_RTOL = 0.02       # a row's value must be the one measured within 2 %


class UnmetError(ValueError):
    pass


def load(path: str = PATH) -> dict:
    """{id: row}; raises UnmetError naming the file and the row that is wrong."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise UnmetError(f"{path}: the list of unmet figures is missing") from None
    except tomllib.TOMLDecodeError as e:
        raise UnmetError(f"{path}: not TOML: {e}") from None
    extra = set(data) - {"row"}
    if extra:
        raise UnmetError(f"{path}: unknown top-level keys {sorted(extra)} (only [[row]] tables)")
    rows = {}
    for i, r in enumerate(data.get("row", []), 1):
        where = f"{path}: row {i} ({r.get('id', 'no id')})"
        miss = [k for k in FIELDS if k not in r]
        if miss:
            raise UnmetError(f"{where}: missing {', '.join(miss)}")
        unknown = sorted(set(r) - set(FIELDS))
        if unknown:
            raise UnmetError(f"{where}: unknown fields {unknown}")
        for k in FIELDS:
            if k != "value" and not (isinstance(r[k], str) and r[k].strip()):
                raise UnmetError(f"{where}: {k} must be a non-empty string")
        if isinstance(r["value"], bool) or not isinstance(r["value"], (int, float)) \
                or not math.isfinite(r["value"]):
            raise UnmetError(f"{where}: value must be a finite number, not {r['value']!r}")
        if "::" not in r["test"] or not r["test"].startswith("tests/"):
            raise UnmetError(f"{where}: test must be a pytest node id tests/<file>.py::<test>")
        if not os.path.exists(os.path.join(os.path.dirname(os.path.abspath(path)),
                                           r["test"].split("::")[0])):
            raise UnmetError(f"{where}: test file {r['test'].split('::')[0]} does not exist")
        if r["id"] in rows:
            raise UnmetError(f"{where}: id listed twice")
        rows[r["id"]] = r
    return rows


def judge(rows: dict, fid: str, value: float, ok: bool, limit: str, unit: str = "") -> str | None:
    """The problem with one measured figure against the list, or None.
    ok: the figure meets its limit."""
    row = rows.get(fid)
    if row is None:
        return None if ok else (f"{fid}: {value:.6g} {unit} fails its limit {limit} and has no row "
                                f"in unmet.toml")
    if ok:
        return (f"{fid}: {value:.6g} {unit} now meets {limit}: remove its row from unmet.toml")
    if abs(value - row["value"]) > VALUE_RTOL * abs(row["value"]) + 1e-12:
        return (f"{fid}: measured {value:.6g} {unit}, unmet.toml says {row['value']} "
                f"(more than {VALUE_RTOL:.0%} apart): update the row")
    return None


def table(rows: dict) -> str:
    if not rows:
        return "unmet: none"
    L = [f"unmet: {len(rows)} figure(s) not yet met (unmet.toml)"]
    for r in rows.values():
        L.append(f"  {r['id']}: {r['value']} {r['unit']} at {r['where']}, limit {r['limit']}"
                 f"  [{r['test']}; {r['closes']}]")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--file", default=PATH)
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--check", action="store_true", help="only check the rows' form")
    g.add_argument("--empty", action="store_true", help="exit 1 while the list holds a row")
    a = ap.parse_args(argv)
    try:
        rows = load(a.file)
    except UnmetError as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    if a.check:
        print(f"unmet: {len(rows)} row(s), well formed")
        return 0
    print(table(rows))
    if a.empty and rows:
        print(f"unmet: {len(rows)} row(s) in {a.file}: no release while the list holds a row",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
