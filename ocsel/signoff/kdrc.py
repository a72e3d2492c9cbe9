"""Count violations in a KLayout DRC report (.lyrdb).

python -m ocsel.signoff.kdrc REPORT.lyrdb OUT.txt
Writes per-rule counts and "KLAYOUT_DRC_TOTAL n"; exits 1 if n > 0 or if
the report is missing or unreadable (a deck that did not run is not clean).
"""
from __future__ import annotations

import collections
import sys
import xml.etree.ElementTree as ET


def count(path: str) -> tuple[int, list[str]]:
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise SystemExit(f"KLayout DRC report {path} unreadable: {e}")
    if root.tag != "report-database":
        raise SystemExit(f"{path} is not a KLayout report database")
    cnt = collections.Counter()
    for it in root.iter("item"):
        cnt[(it.findtext("category") or "?").strip().strip("'")] += 1
    lines = [f"{v:5d}  {k}" for k, v in sorted(cnt.items())]
    n = sum(cnt.values())
    return n, lines + [f"KLAYOUT_DRC_TOTAL {n}"]


if __name__ == "__main__":
    n, lines = count(sys.argv[1])
    with open(sys.argv[2], "w") as f:
        f.write("\n".join(lines) + "\n")
    sys.exit(1 if n else 0)
