"""python -m ocsel.char --cells A,B --netlist-dir build/ext --corner-name tt_025C_1v80
       --out build/lib/ocsel__tt_025C_1v80.lib [--jobs N] [--gds-dir build/gds] [--work build/char]
       [--netlist CELL=PATH ...] [--area CELL=UM2 ...]

Sequential cells only, reduced tables for development and tests (constraint
index 0 and 1, slew index 2 and 3; the Liberty says so in a comment):
    --quick

The LSDL latches' own Liberty (make lsdl-lib):
    --cells ocsel__lsdlinvm_1,... --lib-prefix ocsel_lsdl --out 'build/lib/ocsel_lsdl__{corner}.lib'

Several corners in one run (one pool of ngspice processes for all of them):
    --corner-name tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95 --out 'build/lib/ocsel__{corner}.lib'
"""
from __future__ import annotations

import argparse
import os
import sys
import time

from .. import spice
from . import combinational, geom, liberty, sequential, specs


def make_plan(cell, netlist_dir, models, corner, temp, vdd, workdir, netlist=None, cmax=None):
    s = specs.get(cell)
    return s.kind.char_plan(s)(cell, s, netlist_dir, models, corner, temp, vdd, workdir,
                               cmax=cmax, netlist=netlist)


def _cost(job):
    """Longest first (LPT): the job's own estimate of its time steps."""
    est = getattr(job, "est", None)
    return -(est() if est else 0.0)


QUICK = {"cons_index": (0, 1), "slew_index": (2, 3)}   # --quick (sequential.SeqPlan.jobs)


def build_libs(cells, netlist_dir, gds_dir, corners, workdir, jobs, log,
               netlists=None, areas=None, quick=False, prefix="ocsel", keep_going=False):
    """corners: [(section, temp, vdd)]; returns [lib dict] in the same order.
    quick: reduced tables (QUICK), sequential cells only.  prefix: library
    name prefix (<prefix>__<corner>).  keep_going: a cell with a failed job is
    left out of that corner's library, which names it (lib["missing"])."""
    netlists, areas = netlists or {}, dict(areas or {})
    if quick:
        other = [c for c in cells if not specs.sequential(specs.get(c))]
        if other:
            raise SystemExit(f"--quick is for sequential cells only, not {other}")
    for c in cells:
        if c not in areas:
            areas[c] = geom.area(os.path.join(gds_dir, f"{c}.gds"), c)
    plans, alljobs = {}, []
    for ci, (corner, temp, vdd) in enumerate(corners):
        models = spice.flatten_models(corner, workdir)
        for c in cells:
            pl = make_plan(c, netlist_dir, models, corner, temp, vdd, workdir,
                           netlist=netlists.get(c))
            plans[(ci, c)] = pl
            alljobs += [((ci, c, *k), j) for k, j in (pl.jobs(**QUICK) if quick
                                                        else pl.jobs())]
    alljobs.sort(key=lambda kj: _cost(kj[1]))          # stable: longest first
    failed = {} if keep_going else None
    res = combinational.run_jobs(alljobs, jobs, log, failed=failed)
    more = []                      # full tables of screened arcs (combinational.SCREEN_MAX)
    bad = {}                       # (ci, cell) -> first error
    for k, e in (failed or {}).items():
        bad.setdefault((k[0], k[1]), e)
    for (ci, c), pl in plans.items():
        if (ci, c) in bad:
            continue
        if hasattr(pl, "followup"):
            more += [((ci, c, *k), j) for k, j in pl.followup(
                {k[2:]: v for k, v in res.items() if k[0] == ci and k[1] == c})]
    if more:
        more.sort(key=lambda kj: _cost(kj[1]))
        res.update(combinational.run_jobs(more, jobs, log, failed=failed))
        for k, e in (failed or {}).items():
            bad.setdefault((k[0], k[1]), e)
    libs = []
    for ci, (corner, temp, vdd) in enumerate(corners):
        out_cells, missing = [], []
        for c in cells:
            if (ci, c) in bad:
                e = bad[(ci, c)]
                missing.append((c, f"{type(e).__name__}: {e}"))
                continue
            mine = {k[2:]: v for k, v in res.items() if k[0] == ci and k[1] == c}
            out_cells.append(plans[(ci, c)].assemble(mine, areas[c]))
        cname = combinational.corner_name(corner, temp, vdd)
        slews = list(combinational.SLEW_INDEX)
        if quick:
            slews = [slews[i] for i in QUICK["slew_index"]]
        notes = ["REDUCED TABLES (--quick): development and tests only"] if quick else []
        # analog bias pins: the DC level every run held them at (resim checks it)
        notes += [sequential.bias_note(c, p, dv) for c in cells
                  for p, dv in sorted(getattr(getattr(plans[(ci, c)], "info", None), "bias", None) or ())]
        if missing:
            notes.append("INCOMPLETE: characterization failed for "
                         + " ".join(c for c, _e in missing) + "; these cells are missing: "
                         + "; ".join(f"{c}: {e}".replace("*/", "* /") for c, e in missing))
        libs.append({"name": f"{prefix}__{cname}", "corner": cname, "temp": temp, "vdd": vdd,
                     "slew_index": slews, "n_load": combinational.N_LOAD,
                     "cells": out_cells, "missing": [c for c, _e in missing],
                     **({"note": "\n   ".join(notes)} if notes else {})})
    return libs


def build_lib(cells, netlist_dir, gds_dir, corner, temp, vdd, workdir, jobs, log, **kw):
    return build_libs(cells, netlist_dir, gds_dir, [(corner, temp, vdd)], workdir, jobs, log,
                      **kw)[0]


def _pairs(items, what, conv=str):
    out = {}
    for it in items or []:
        for x in it.split(","):
            if not x:
                continue
            if "=" not in x:
                raise SystemExit(f"--{what} wants CELL=VALUE, got {x!r}")
            k, v = x.split("=", 1)
            try:
                out[k] = conv(v)
            except ValueError:
                raise SystemExit(f"--{what} {x!r}: bad value") from None
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ocsel.char", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="comma-separated cell names")
    ap.add_argument("--netlist-dir", default="build/ext",
                    help="cell X's netlist is DIR/X/X.rc.spice")
    ap.add_argument("--netlist", action="append", metavar="CELL=PATH",
                    help="use PATH as CELL's netlist instead (e.g. the hand schematic while "
                         "there is no extracted layout); repeatable or comma-separated")
    ap.add_argument("--gds-dir", default="build/gds", help="cell X's layout is DIR/X.gds (area)")
    ap.add_argument("--area", action="append", metavar="CELL=UM2",
                    help="CELL's area instead of reading its GDS (for cells without layout)")
    ap.add_argument("--corner-name", help="Liberty corner(s) of ocsel.spice.CORNERS "
                    "(tt_025C_1v80, ...; comma-separated): sets --corner, --temp and --vdd")
    ap.add_argument("--corner", default="tt", help="section of combined/sky130.lib.spice")
    ap.add_argument("--temp", type=float, default=25.0)
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--out", required=True,
                    help="output file; with several corners it must contain {corner}")
    ap.add_argument("--work", default="build/char", help="scratch directory")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--lib-prefix", default="ocsel",
                    help="library name <prefix>__<corner> (the LSDL Liberty: ocsel_lsdl)")
    ap.add_argument("--keep-going", action="store_true",
                    help="a cell whose characterization fails is left out of the library "
                         "(named in it and on stderr; exit status 1)")
    ap.add_argument("--quick", action="store_true",
                    help="sequential cells only: reduced tables (development and tests)")
    a = ap.parse_args(argv)
    if a.corner_name:
        corners = []
        for n in a.corner_name.split(","):
            if n not in spice.CORNERS:
                raise SystemExit(f"unknown corner {n!r}; known: {' '.join(spice.CORNERS)}")
            corners.append(spice.CORNERS[n])
    else:
        corners = [(a.corner, a.temp, a.vdd)]
    if len(corners) > 1 and "{corner}" not in a.out:
        raise SystemExit("--out must contain {corner} when several corners are given")
    cells = [c for c in a.cells.split(",") if c]
    netlists = _pairs(a.netlist, "netlist")
    areas = _pairs(a.area, "area", float)
    for k in list(netlists) + list(areas):
        if k not in cells:
            raise SystemExit(f"--netlist/--area names {k}, which is not in --cells")
    t0 = time.time()

    def log(msg):
        print(f"ocsel.char: {msg}", file=sys.stderr)

    libs = build_libs(cells, a.netlist_dir, a.gds_dir, corners, a.work, a.jobs, log,
                      netlists=netlists, areas=areas, quick=a.quick,
                      prefix=a.lib_prefix, keep_going=a.keep_going)
    for lib in libs:
        out = a.out.replace("{corner}", lib["corner"])
        want = os.path.splitext(os.path.basename(out))[0]
        if want != lib["name"]:
            log(f"note: output file name {want} differs from library name {lib['name']}")
        text = liberty.write(lib)
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        tmp = f"{out}.{os.getpid()}.tmp"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, out)
        log(f"wrote {out} ({len(lib['cells'])} cells"
            + (f"; MISSING {' '.join(lib['missing'])}" if lib["missing"] else "") + ")")
    log(f"{len(libs)} corner(s) in {time.time() - t0:.1f} s")
    if any(lib["missing"] for lib in libs):
        raise SystemExit(1)


if __name__ == "__main__":
    main()
