"""Sign off one cell from its GDS: the gate every cell passes.

python -m ocsel.signoff.run CELL --gds PATH [--tap-gds PATH] [--out DIR] [--ext-dir DIR]

Steps (independent ones run concurrently):
  1. arrays: the cell between taps (one row) and an abutment array (two
     rows, the second mirrored onto the shared rail, four copies, taps at
     the ends)
  2. Magic DRC, style drc(full), on both arrays: zero boxes
  3. the kit's KLayout deck (feol, beol, offgrid) on both arrays: zero items
  4. Magic extraction of the cell (devices only; +C; +RC)
  5. netgen LVS against cells/CELL/CELL.spice, strict verdict
  6. ngspice on the RC netlist against cells/CELL/CELL.v at tt and ss
     (cells without logic: the DC test)
  7. XOR against every kit hd/hs cell: no kit cell equal
Writes DIR/signoff.json; exits 1 naming every failed step.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import shutil
import subprocess
import sys
import time

from .. import library, spice
from . import array, kdrc, lvs

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FLOW = os.path.join(ROOT, "flow")


def need(tool: str) -> str:
    p = shutil.which(tool)
    if not p:
        raise SystemExit(f"required tool '{tool}' is not on PATH")
    return p


def magicrc() -> str:
    return spice.kit_file("libs.tech/magic/{kit}.magicrc", "Magic rc file")


def magic(script: str, cwd: str, env: dict, log: str) -> None:
    e = dict(os.environ, **env)
    with open(os.path.join(cwd, log), "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), script],
                       cwd=cwd, env=e, stdout=f, stderr=subprocess.STDOUT, check=False,
                       stdin=subprocess.DEVNULL)


def magic_drc(gds: str, top: str, out: str) -> int:
    gds, out = os.path.abspath(gds), os.path.abspath(out)
    d = os.path.dirname(out)
    if os.path.exists(out):
        os.remove(out)
    magic(os.path.join(FLOW, "magic_drc.tcl"), d, {"GDS": gds, "CELL": top, "OUT": out},
          os.path.basename(out) + ".log")
    if not os.path.exists(out):
        raise RuntimeError(f"Magic DRC wrote no report for {top} (see {out}.log)")
    last = open(out).read().strip().splitlines()[-1]
    return int(last.split()[1])


def klayout_drc(gds: str, top: str, out: str) -> int:
    gds, out = os.path.abspath(gds), os.path.abspath(out)
    deck = spice.kit_file("libs.tech/klayout/drc/{kit}_mr.drc", "KLayout DRC deck")
    rep = out[:-4] + ".lyrdb"
    if os.path.exists(rep):
        os.remove(rep)
    with open(out[:-4] + ".log", "w") as f:
        subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={rep}",
                        "-rd", f"top_cell={top}", "-rd", "feol=1", "-rd", "beol=1",
                        "-rd", "offgrid=1", "-rd", "seal=0", "-rd", "floating_met=0",
                        "-rd", "thr=1"], stdout=f, stderr=subprocess.STDOUT, check=False,
                       stdin=subprocess.DEVNULL)
    n, lines = kdrc.count(rep)
    open(out, "w").write("\n".join(lines) + "\n")
    return n


def extract(cell: str, gds: str, ref: str, extdir: str) -> dict:
    os.makedirs(extdir, exist_ok=True)
    outs = [os.path.join(extdir, f"{cell}.{k}.spice") for k in ("lvs", "c", "rc")]
    for o in outs:
        if os.path.exists(o):
            os.remove(o)
    magic(os.path.join(FLOW, "magic_ext.tcl"), extdir, {"GDS": gds, "CELL": cell, "REF": ref}, "ext.log")
    missing = [o for o in outs if not os.path.exists(o)]
    if missing:
        raise RuntimeError(f"extraction of {cell} produced no {missing} (see {extdir}/ext.log)")
    return dict(zip(("lvs", "c", "rc"), outs))


def signoff(cell: str, gds: str, tap_gds: str, out: str, extdir: str) -> dict:
    spec = library.spec(cell)
    if spec.kind.flow != "cell":
        raise SystemExit(f"{cell} is a {spec.kind.name}: it is signed off by the block flow "
                         "(ocsel.block.signoff), not cell by cell")
    for t in ("magic", "netgen", "klayout", "ngspice", "iverilog"):
        need(t)
    gds, tap_gds = os.path.abspath(gds), os.path.abspath(tap_gds)
    for f in (gds, tap_gds):
        if not os.path.exists(f):
            raise SystemExit(f"GDS not found: {f}")
    ref = os.path.join(ROOT, "cells", cell, f"{cell}.spice")
    vlog = os.path.join(ROOT, "cells", cell, f"{cell}.v")
    for f in (ref, vlog):
        if not os.path.exists(f):
            raise SystemExit(f"hand-written view missing: {f}")
    os.makedirs(out, exist_ok=True)
    res = {"cell": cell, "gds": gds}
    t0 = time.time()
    arrays = {}
    for kind, copies, rows in (("framed", 1, 1), ("array", 4, 2)):
        g = os.path.join(out, f"{kind}.gds")
        arrays[kind] = (g, array.build(gds, tap_gds, g, copies, rows))
    with cf.ThreadPoolExecutor(8) as ex:
        fut = {}
        for kind, (g, top) in arrays.items():
            fut[f"magic_drc_{kind}"] = ex.submit(magic_drc, g, top, os.path.join(out, f"magic_drc_{kind}.txt"))
            fut[f"klayout_drc_{kind}"] = ex.submit(klayout_drc, g, top, os.path.join(out, f"klayout_drc_{kind}.txt"))
        fut["xor"] = ex.submit(run_xor, gds, cell, os.path.join(out, "xor.txt"))
        nets = extract(cell, gds, ref, extdir)
        if spec.kind.lvs == "netgen":
            probs = lvs.run(nets["lvs"], ref, cell, os.path.join(out, "lvs"))
        else:  # netgen refuses a circuit without devices ("Not checked")
            probs = lvs.compare_empty(nets["lvs"], ref, cell)
        res["lvs"] = {"pass": not probs, "problems": probs}
        sim = subprocess.run([sys.executable, "-m", "ocsel.signoff.function", cell, nets["rc"], vlog,
                              os.path.join(out, "sim")], capture_output=True, text=True)
        try:
            res["sim"] = json.load(open(os.path.join(out, "sim", "sim.json")))
        except OSError:
            res["sim"] = {"error": {"pass": False, "fails": [sim.stdout[-500:] + sim.stderr[-1500:]]}}
        for k, f in fut.items():
            res[k] = f.result()
    res["seconds"] = round(time.time() - t0, 1)
    fails = []
    for k in ("magic_drc_framed", "magic_drc_array", "klayout_drc_framed", "klayout_drc_array"):
        if res[k] != 0:
            fails.append(f"{k}: {res[k]} errors")
    if not res["lvs"]["pass"]:
        fails.append("lvs: " + "; ".join(res["lvs"]["problems"]))
    for corner, r in res["sim"].items():
        if not r["pass"]:
            fails.append(f"sim {corner}: " + "; ".join(r["fails"]))
    if not res["xor"]["pass"]:
        fails.append("xor: " + res["xor"]["detail"])
    res["kind"] = spec.kind.name
    res["fails"] = fails
    res["pass"] = not fails
    with open(os.path.join(out, "signoff.json"), "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    return res


def run_xor(gds: str, cell: str, out: str) -> dict:
    p = subprocess.run([sys.executable, "-m", "ocsel.signoff.xor", gds, cell, out],
                       capture_output=True, text=True)
    detail = open(out).read().strip() if os.path.exists(out) else (p.stdout + p.stderr)[-800:]
    return {"pass": p.returncode == 0, "detail": detail.splitlines()[-1] if detail else "no output"}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--tap-gds", default=os.path.join(ROOT, "build/gds", library.TAP_CELL + ".gds"))
    ap.add_argument("--out")
    ap.add_argument("--ext-dir")
    a = ap.parse_args()
    out = os.path.abspath(a.out or os.path.join(ROOT, "build/signoff", a.cell))
    res = signoff(a.cell, a.gds, a.tap_gds, out, os.path.abspath(a.ext_dir or os.path.join(out, "ext")))
    print(f"{a.cell}: {'SIGNOFF PASS' if res['pass'] else 'SIGNOFF FAIL'} ({res['seconds']} s)")
    for f in res["fails"]:
        print("  " + f)
    raise SystemExit(0 if res["pass"] else 1)


if __name__ == "__main__":
    main()
