"""python -m ocsel.char --cells A,B --netlist-dir build/ext --corner tt --temp 25 --vdd 1.8
       --out build/lib/ocsel__tt_025C_1v80.lib [--jobs N] [--gds-dir build/gds] [--work build/char]"""
from __future__ import annotations

import argparse
import os
import sys
import time

from .. import library
from .. import spice
from . import charz, geom, liberty


def build_lib(cells, netlist_dir, gds_dir, corner, temp, vdd, workdir, jobs, log):
    models = spice.flatten_models(corner, workdir)
    plans = []
    for c in cells:
        s = library.spec(c)
        if s.kind != "logic":
            raise SystemExit(f"{c}: kind {s.kind!r} has no timing to characterize")
        plans.append(charz.CellPlan(c, s, netlist_dir, models, corner, temp, vdd, workdir))
    areas = {c: geom.area(os.path.join(gds_dir, f"{c}.gds"), c) for c in cells}
    alljobs = []
    for pl in plans:
        alljobs += [((pl.cell, *k), j) for k, j in pl.jobs()]
    res = charz.run_jobs(alljobs, jobs, log)
    out_cells = []
    for pl in plans:
        mine = {k[1:]: v for k, v in res.items() if k[0] == pl.cell}
        out_cells.append(pl.assemble(mine, areas[pl.cell]))
    cname = charz.corner_name(corner, temp, vdd)
    return {"name": f"ocsel__{cname}", "corner": cname, "temp": temp, "vdd": vdd,
            "slew_index": list(charz.SLEW_INDEX), "n_load": charz.N_LOAD, "cells": out_cells}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ocsel.char", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="comma-separated cell names")
    ap.add_argument("--netlist-dir", default="build/ext",
                    help="cell X's netlist is DIR/X/X.rc.spice")
    ap.add_argument("--gds-dir", default="build/gds", help="cell X's layout is DIR/X.gds (area)")
    ap.add_argument("--corner-name", help="a Liberty corner of ocsel.spice.CORNERS (tt_025C_1v80, ...): "
                    "sets --corner, --temp and --vdd")
    ap.add_argument("--corner", default="tt", help="section of combined/sky130.lib.spice")
    ap.add_argument("--temp", type=float, default=25.0)
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--out", required=True)
    ap.add_argument("--work", default="build/char", help="scratch directory")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    if a.corner_name:
        if a.corner_name not in spice.CORNERS:
            raise SystemExit(f"unknown corner {a.corner_name!r}; known: {' '.join(spice.CORNERS)}")
        a.corner, a.temp, a.vdd = spice.CORNERS[a.corner_name]
    cells = [c for c in a.cells.split(",") if c]
    t0 = time.time()

    def log(msg):
        print(f"ocsel.char: {msg}", file=sys.stderr)

    lib = build_lib(cells, a.netlist_dir, a.gds_dir, a.corner, a.temp, a.vdd, a.work, a.jobs, log)
    want = os.path.splitext(os.path.basename(a.out))[0]
    if want != lib["name"]:
        log(f"note: output file name {want} differs from library name {lib['name']}")
    text = liberty.write(lib)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    tmp = f"{a.out}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, a.out)
    log(f"wrote {a.out} ({len(cells)} cells) in {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main()
