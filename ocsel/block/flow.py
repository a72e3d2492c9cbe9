"""Run OpenROAD-flow-scripts on one block design, from scratch, in one make call.

python -m ocsel.block.flow DESIGN [--build DIR] [--cores N]

1. ocsel.block.designs prepare: stop naming every cell the library lacks;
   write generated sources (the sampler)
2. `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<config.mk> finish`, the design's
   config.mk being flow/designs/DESIGN/config.mk or, for a test structure of the
   library, BUILD/structures/DESIGN/config.mk (generated, ocsel.structures.design),
   in BUILD/block/DESIGN, work tree BUILD/block/DESIGN/orfs (removed first:
   with SYNTH_NETLIST_FILES every stage target reruns from synthesis anyway,
   notes G3), log BUILD/block/DESIGN/flow.log
3. BUILD/block/DESIGN/flow.json: wall and tool time of every ORFS step, wall time
   of every stage
Exit 1 with the failing step's last lines when the flow fails.
"""
from __future__ import annotations

import argparse
import glob
import json
import os
import re
import shutil
import subprocess
import time

from . import designs

ROOT = designs.ROOT
STAGES = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5": "route", "6": "finish"}


def results_dir(build: str, design: str) -> str:
    cfg = designs.config(design, build)
    nick = cfg.get("DESIGN_NICKNAME", design)
    return os.path.join(build, "block", design, "orfs", "results", "ocsel", nick, "base")


def logs_dir(build: str, design: str) -> str:
    return results_dir(build, design).replace(os.sep + "results" + os.sep, os.sep + "logs" + os.sep)


def _seconds(s: str) -> float:
    parts = [float(x) for x in s.split(":")]
    t = 0.0
    for p in parts:
        t = t * 60 + p
    return t


def step_times(logdir: str, t0: float) -> dict:
    """{step: (wall s, tool s)}.  tool: the 'Elapsed time' lines of the step's log (the
    OpenROAD/Yosys/KLayout process alone); wall: from the end of the previous step's
    log to the end of this one (includes ORFS's make overhead, about 1.5 s a step)."""
    logs = sorted(glob.glob(os.path.join(logdir, "*.log")), key=os.path.getmtime)
    out, prev = {}, t0
    for p in logs:
        m = re.findall(r"Elapsed time: ([\d:.]+)", open(p, errors="replace").read())
        end = os.path.getmtime(p)
        out[os.path.basename(p)[:-4]] = (round(end - prev, 1), round(sum(_seconds(x) for x in m), 1))
        prev = end
    return out


def make_env(**kw) -> dict:
    """The environment for a make started from inside another make: without the
    calling make's flags (its -j and jobserver), with kw set."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(kw)
    return env


def run(design: str, build: str, cores: int | None) -> dict:
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.exists(os.path.join(flow_home, "Makefile")):
        raise SystemExit(f"FLOW_HOME={flow_home!r} holds no OpenROAD-flow-scripts Makefile")
    for tool in ("openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise SystemExit(f"required tool '{tool}' is not on PATH")
    designs.prepare(design, build)
    work = os.path.join(build, "block", design)
    os.makedirs(work, exist_ok=True)
    shutil.rmtree(os.path.join(work, "orfs"), ignore_errors=True)
    for f in ("flow.json",):
        if os.path.exists(os.path.join(work, f)):
            os.remove(os.path.join(work, f))
    env = make_env(OCSEL_BUILD=build, FLOW_HOME=flow_home)
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"),
           f"DESIGN_CONFIG={designs.config_path(design, build)}",
           f"OCSEL_BUILD={build}", f"WORK_HOME={os.path.join(work, 'orfs')}"]
    if cores:
        cmd.append(f"NUM_CORES={cores}")
    cmd.append("finish")
    t0 = time.time()
    with open(os.path.join(work, "flow.log"), "w") as log:
        log.write(" ".join(cmd) + "\n")
        log.flush()
        p = subprocess.run(cmd, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    wall = round(time.time() - t0, 1)
    res = results_dir(build, design)
    if p.returncode != 0 or not os.path.exists(os.path.join(res, "6_final.gds")):
        tail = open(os.path.join(work, "flow.log"), errors="replace").read().splitlines()[-25:]
        raise SystemExit(f"block {design}: the flow failed after {wall} s (log {work}/flow.log):\n  "
                         + "\n  ".join(tail))
    steps = step_times(logs_dir(build, design), t0)
    stages = {}
    for s, (t, _) in steps.items():
        st = STAGES.get(s[:1], "other")
        stages[st] = round(stages.get(st, 0.0) + t, 1)
    threads = re.findall(r"Using (\d+) thread", "".join(
        open(f, errors="replace").read() for f in glob.glob(os.path.join(logs_dir(build, design), "*.log"))))
    out = {"design": design, "cores": int(max(threads, key=int)) if threads else None, "wall_s": wall, "stages": stages,
           "steps": steps, "results": res, "cpus": len(os.sched_getaffinity(0))}
    with open(os.path.join(work, "flow.json"), "w") as f:
        json.dump(out, f, indent=1)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("design")
    ap.add_argument("--build", default=os.path.join(ROOT, "build"))
    ap.add_argument("--cores", type=int)
    a = ap.parse_args()
    r = run(a.design, os.path.abspath(a.build), a.cores)
    print(f"block {a.design}: routed in {r['wall_s']} s  "
          + "  ".join(f"{k} {v}" for k, v in r["stages"].items()))


if __name__ == "__main__":
    main()
