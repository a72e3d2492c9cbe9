"""Tolerance-aware structural compare of two Liberty files.

    python -m ocsel.char.compare A.lib B.lib [--rtol 0.02] [--atol 0] [--max 50]

Every group is matched by type, name and (for unnamed groups) its identifying
attributes (related_pin, timing_sense, timing_type, when); every attribute is
compared, numbers (and numeric lists/tables) within |a-b| <= atol + rtol*max(|a|,|b|),
everything else exactly.  Exit 0 if equal, 1 if they differ (each difference is
named: cell / pin / group / table / [i,j]), 2 on unreadable input.
"""
from __future__ import annotations

import argparse
import sys

from . import liberty

KEY_ATTRS = ("related_pin", "timing_sense", "timing_type", "when", "related_pg_pin")


def _key(g: liberty.Group):
    k = [g.type]
    if g.args:
        k.append(",".join(g.args))
    for a in KEY_ATTRS:
        v = g.attr(a)
        if v is not None:
            k.append(f"{a}={v}")
    return k


def _label(k):
    t, rest = k[0], k[1:]
    return f"{t}({', '.join(rest)})" if rest else t


def _floats(s):
    try:
        return [float(x) for x in s.replace(",", " ").split()]
    except ValueError:
        return None


class Diff:
    def __init__(self, rtol, atol):
        self.rtol, self.atol = rtol, atol
        self.out = []

    def close(self, a, b):
        return abs(a - b) <= self.atol + self.rtol * max(abs(a), abs(b))

    def add(self, path, msg):
        self.out.append(f"{' / '.join(path)}: {msg}")

    def value(self, path, a, b):
        """Compare two attribute values (strings)."""
        fa, fb = _floats(a), _floats(b)
        if fa is not None and fb is not None and fa and fb:
            if len(fa) != len(fb):
                self.add(path, f"{len(fa)} vs {len(fb)} numbers")
                return
            for i, (x, y) in enumerate(zip(fa, fb)):
                if not self.close(x, y):
                    where = f"[{i}]" if len(fa) > 1 else ""
                    self.add(path[:-1] + [path[-1] + where], _numdiff(x, y))
            return
        if a != b:
            self.add(path, f"{a!r} vs {b!r}")

    def table(self, path, ra, rb):
        """Complex attribute: list of strings (rows)."""
        if len(ra) != len(rb):
            self.add(path, f"{len(ra)} vs {len(rb)} rows")
            return
        rows = []
        for a, b in zip(ra, rb):
            fa, fb = _floats(a), _floats(b)
            if fa is None or fb is None:
                if a != b:
                    self.add(path, f"{a!r} vs {b!r}")
                return
            rows.append((fa, fb))
        for i, (fa, fb) in enumerate(rows):
            if len(fa) != len(fb):
                self.add(path, f"row {i}: {len(fa)} vs {len(fb)} values")
                continue
            for j, (x, y) in enumerate(zip(fa, fb)):
                if not self.close(x, y):
                    idx = f"[{i},{j}]" if len(rows) > 1 else f"[{j}]"
                    self.add(path[:-1] + [path[-1] + idx], _numdiff(x, y))

    def group(self, path, ga, gb):
        for kind, la, lb in (("attribute", ga.attrs, gb.attrs),
                             ("complex attribute", ga.complex, gb.complex)):
            da, db = _index(la), _index(lb)
            for k in sorted(set(da) | set(db)):
                if k not in db:
                    self.add(path + [k[0]], f"{kind} only in A")
                elif k not in da:
                    self.add(path + [k[0]], f"{kind} only in B")
                elif kind == "attribute":
                    self.value(path + [k[0]], da[k], db[k])
                else:
                    self.table(path + [k[0]], da[k], db[k])
        ca = _index([(tuple(_key(g)), g) for g in ga.groups])
        cb = _index([(tuple(_key(g)), g) for g in gb.groups])
        for k in sorted(set(ca) | set(cb)):
            lab = _label(list(k[0]))
            if k[1]:
                lab += f"#{k[1]}"
            if k not in cb:
                self.add(path + [lab], "group only in A")
            elif k not in ca:
                self.add(path + [lab], "group only in B")
            else:
                self.group(path + [lab], ca[k], cb[k])


def _index(pairs):
    """[(name, v)] -> {(name, n-th occurrence): v}"""
    out, seen = {}, {}
    for k, v in pairs:
        n = seen.get(k, 0)
        seen[k] = n + 1
        out[(k, n)] = v
    return out


def _numdiff(x, y):
    rel = abs(x - y) / max(abs(x), abs(y)) if max(abs(x), abs(y)) else 0.0
    return f"{x:.7g} vs {y:.7g} (diff {y - x:+.4g}, {100 * rel:.2f} %)"


def compare(a_path, b_path, rtol=0.0, atol=0.0):
    a, b = liberty.read(a_path), liberty.read(b_path)
    d = Diff(rtol, atol)
    d.group([_label(_key(a))], a, b)
    return d.out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ocsel.char.compare", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("a")
    ap.add_argument("b")
    ap.add_argument("--rtol", type=float, default=0.0)
    ap.add_argument("--atol", type=float, default=0.0)
    ap.add_argument("--max", type=int, default=50, help="differences to print")
    a = ap.parse_args(argv)
    try:
        diffs = compare(a.a, a.b, a.rtol, a.atol)
    except (OSError, liberty.ParseError) as e:
        print(f"compare: {e}", file=sys.stderr)
        return 2
    if not diffs:
        print(f"compare: {a.a} and {a.b} agree (rtol {a.rtol}, atol {a.atol})")
        return 0
    for line in diffs[:a.max]:
        print(f"DIFF {line}")
    if len(diffs) > a.max:
        print(f"... and {len(diffs) - a.max} more")
    print(f"compare: {len(diffs)} difference(s) beyond rtol {a.rtol}, atol {a.atol}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
