"""Bench of a routed test structure: extraction with parasitic capacitance, then
the structure's own bench (its kind's sim) at the family's corners.

python -m ocsel.structures.measure NAME [--build DIR]

Needs the routed, signed-off block (make block: BUILD/block/NAME/signoff/signoff.json,
passing).  Works in BUILD/structures/NAME/bench/ (removed first: one folder per
run): ext/NAME.c.spice from the routed GDS (Magic, ocsel/block/magic_ext.tcl MODE pex:
devices, capacitance to substrate and coupling, no resistance), then
kind.signoff_sim(cell, netlist, cells/NAME/NAME.v, folder, BENCH_CORNERS of the
family module).  Writes bench.json there (with the run times); exit 1 naming
every failure.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import time

from .. import library
from ..block import flow
from ..signoff import run as cellrun
from . import design

ROOT = design.ROOT
HERE = os.path.join(ROOT, "ocsel", "block")


def extract(gds: str, top: str, outdir: str) -> str:
    ext = os.path.join(outdir, "ext")
    os.makedirs(ext, exist_ok=True)
    out = os.path.join(ext, f"{top}.c.spice")
    cellrun.magic(os.path.join(HERE, "magic_ext.tcl"), ext, {"GDS": gds, "TOP": top, "OUT": out, "MODE": "pex"},
                  "ext.log")
    if not os.path.exists(out):
        raise SystemExit(f"Magic extraction of {gds} wrote no netlist (see {ext}/ext.log)")
    return out


def run(name: str, build: str) -> dict:
    if name not in library.STRUCTURES:
        raise SystemExit(f"not a test structure: {name}; structures: {' '.join(library.STRUCTURES)}")
    for t in ("magic", "ngspice"):
        cellrun.need(t)
    c = library.STRUCTURES[name]
    mod = c.module
    gds = os.path.join(flow.results_dir(build, name), "6_final.gds")
    so = os.path.join(build, "block", name, "signoff", "signoff.json")
    if not (os.path.exists(gds) and os.path.exists(so)):
        raise SystemExit(f"{name} was not routed and signed off ({gds}, {so}): run `make block-{name}`")
    if not json.load(open(so))["pass"]:
        raise SystemExit(f"{name} failed block sign-off ({so}): no bench on it")
    out = os.path.join(build, "structures", name, "bench")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    os.environ["OCSEL_BUILD"] = build
    t0 = time.time()
    net = extract(gds, name, out)
    t1 = time.time()
    r = c.kind.signoff_sim(c, net, os.path.join(ROOT, "cells", name, f"{name}.v"), out,
                           list(mod.BENCH_CORNERS))
    t2 = time.time()
    r["gds"] = gds
    r["netlist"] = os.path.relpath(net, build)
    r["seconds"] = {"extract": round(t1 - t0, 1), "ngspice": round(t2 - t1, 1), "total": round(t2 - t0, 1)}
    with open(os.path.join(out, "bench.json"), "w") as f:
        json.dump(r, f, indent=1, sort_keys=True)
    return r


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("name")
    ap.add_argument("--build", default=os.path.join(ROOT, "build"))
    a = ap.parse_args()
    r = run(a.name, os.path.abspath(a.build))
    for c, x in r["corners"].items():
        print(f"{a.name} {c}: " + (f"{x['freq_ghz']:.4f} GHz ({x['ratio']:.3f} x the Liberty estimate "
                                   f"{x['estimate']['freq_ghz']:.4f} GHz)" if x["oscillates"] else x["error"]))
    for k, x in r["controls"].items():
        print(f"{a.name} control {k}: {'as expected' if x['pass'] else 'NOT as expected'}: "
              + (x.get("error") or f"{x['freq_ghz']:.4f} GHz"))
    print(f"{a.name}: bench {'PASS' if r['pass'] else 'FAIL'} ({r['seconds']['total']} s)")
    for f in r["fails"]:
        print("  " + f)
    sys.exit(0 if r["pass"] else 1)


if __name__ == "__main__":
    main()
