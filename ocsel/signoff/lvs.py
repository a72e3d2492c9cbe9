"""netgen LVS with a strict verdict.

python -m ocsel.signoff.lvs LAYOUT.spice SCHEMATIC.spice CELL OUTBASE

netgen exits 0 on a mismatch and prints "match uniquely" before property
errors, so the verdict reads both the report and the JSON: the last final
result must be a unique match, and every compared circuit must have equal
devices, nets and pins and no bad nets, bad elements or property errors.
Writes OUTBASE.out/.json/.log and OUTBASE.verdict; exit 0 only when clean.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys

from .. import spice

BAD_TEXT = ("Property errors were found", "Netlists do not match",
            "Top level cell failed pin matching", "pin mismatch")


def verdict(out: str, js: str) -> list[str]:
    probs = []
    try:
        txt = open(out).read()
        data = json.load(open(js))
    except (OSError, ValueError) as e:
        return [f"netgen report unreadable: {e}"]
    finals = re.findall(r"Final result:\s*\n?\s*(.*)", txt)
    if not finals or "Circuits match uniquely" not in finals[-1]:
        probs.append(f"final result: {finals[-1] if finals else 'none'}")
    probs += [f"report says: {b}" for b in BAD_TEXT if b in txt]
    compared = 0
    for ent in data:
        if "name" not in ent:
            continue
        compared += 1
        n = "/".join(ent["name"])
        d0, d1 = (sorted(map(tuple, x)) for x in ent.get("devices", [[], []]))
        if d0 != d1:
            probs.append(f"{n}: devices {d0} vs {d1}")
        if ent.get("nets") and ent["nets"][0] != ent["nets"][1]:
            probs.append(f"{n}: nets {ent['nets']}")
        for k in ("badnets", "badelements", "properties"):
            if ent.get(k):
                probs.append(f"{n}: {len(ent[k])} {k}")
        p = ent.get("pins")
        if p and set(p[0]) != set(p[1]):
            probs.append(f"{n}: pins {p}")
    if not compared:
        probs.append("no circuit was compared")
    return probs


def compare_empty(layout: str, schematic: str, cell: str) -> list[str]:
    """LVS of a cell without devices (tap, fill), which netgen does not
    check: both netlists must hold no devices and the same set of ports."""
    from ..spice import subckt_ports
    probs = []
    for f in (layout, schematic):
        body = open(f).read()
        if re.search(r"^\s*[XMRCDQ]\w*\s", body, re.M | re.I):
            probs.append(f"{f}: has devices, expected none")
    pl, ps = subckt_ports(layout, cell), subckt_ports(schematic, cell)
    if sorted(pl) != sorted(ps):
        probs.append(f"ports {sorted(pl)} (layout) vs {sorted(ps)} (schematic)")
    return probs


def run(layout: str, schematic: str, cell: str, outbase: str) -> list[str]:
    for f in (layout, schematic):
        if not os.path.exists(f):
            raise SystemExit(f"LVS input missing: {f}")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", open(schematic).read(), re.M | re.I):
        raise SystemExit(f"{schematic}: no .subckt {cell}")
    setup = spice.kit_file("libs.tech/netgen/{kit}_setup.tcl", "netgen setup")
    for ext in (".out", ".json"):
        if os.path.exists(outbase + ext):
            os.remove(outbase + ext)
    with open(outbase + ".log", "w") as log:
        subprocess.run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}",
                        setup, outbase + ".out", "-json"], stdout=log, stderr=subprocess.STDOUT,
                       check=False)
    probs = verdict(outbase + ".out", outbase + ".json")
    with open(outbase + ".verdict", "w") as f:
        f.write("LVS_CLEAN\n" if not probs else "LVS_FAIL\n" + "\n".join(probs) + "\n")
    return probs


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: python -m ocsel.signoff.lvs LAYOUT.spice SCHEMATIC.spice CELL OUTBASE")
    probs = run(*sys.argv[1:])
    print("LVS_CLEAN" if not probs else "LVS_FAIL\n  " + "\n  ".join(probs))
    sys.exit(1 if probs else 0)
