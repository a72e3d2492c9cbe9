"""The block designs and whether the library can build them: the hand-kept designs
of flow/designs/ and the library's test structures (library.STRUCTURES), whose
design folders ocsel.structures.design generates into BUILD/structures/<name>/.

python -m ocsel.block.designs list                 every design (flow/designs, then the structures)
python -m ocsel.block.designs ready [BUILD_DIR]    every design, when the build can make all of them;
                                                   otherwise exit 1 naming each design that cannot
                                                   be built and what it lacks (nothing is dropped)
python -m ocsel.block.designs prepare NAME [BUILD_DIR]
                                                   exit 1 naming every missing cell or role;
                                                   otherwise write the design's generated sources

A design's config.mk declares (make syntax, one line each):
  OCSEL_REQUIRED_CELLS = cells its sources instantiate or Yosys must map onto
  OCSEL_USE_EVERY_CELL = 1    sign-off demands every logic cell of the library in the block
  OCSEL_SAMPLER = <path>      write ocsel.block.sampler's module there (one of every cell)
A design synthesised by Yosys (VERILOG_FILES, no SYNTH_NETLIST_FILES) also needs a tie-high
and a tie-low cell (ORFS always runs hilomap) and, with clocked cells, a buffer for CTS.
"""
from __future__ import annotations

import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DESIGNS = os.path.join(ROOT, "flow", "designs")


def names() -> list[str]:
    """The hand-kept designs of flow/designs/."""
    return sorted(d for d in os.listdir(DESIGNS) if os.path.exists(os.path.join(DESIGNS, d, "config.mk")))


def structures() -> list[str]:
    """The library's test structures (block flow), in library order."""
    from .. import library
    clash = sorted(set(library.STRUCTURES) & set(names()))
    if clash:
        raise SystemExit(f"test structures {clash} have the names of designs in flow/designs/")
    return list(library.STRUCTURES)


def all_names() -> list[str]:
    """Every design the block flow builds: flow/designs/, then the test structures."""
    return names() + structures()


def is_structure(name: str) -> bool:
    return not os.path.exists(os.path.join(DESIGNS, name, "config.mk")) and name in structures()


def config_path(name: str, build: str | None = None) -> str:
    """The design's config.mk: flow/designs/NAME/config.mk, or for a test structure
    BUILD/structures/NAME/config.mk, written (when its text changes) from the library."""
    build = os.path.abspath(build or os.path.join(ROOT, "build"))
    path = os.path.join(DESIGNS, name, "config.mk")
    if os.path.exists(path):
        return path
    if name in structures():
        from ..structures import design
        return design.write(name, build)
    raise SystemExit(f"no design '{name}' (flow/designs/{name}/config.mk, nor a test structure); "
                     f"designs: {' '.join(all_names())}")


def design_dir(name: str, build: str | None = None) -> str:
    return os.path.dirname(config_path(name, build))


def config(name: str, build: str | None = None) -> dict:
    """Simple `export VAR = value` lines of the design's config.mk (config_path);
    $(OCSEL_DESIGN_DIR) and $(OCSEL_BUILD) are expanded, anything else is kept as written."""
    build = os.path.abspath(build or os.path.join(ROOT, "build"))
    path = config_path(name, build)
    text = open(path).read().replace("\\\n", " ")
    cfg = {}
    for m in re.finditer(r"^\s*(?:export\s+)?([A-Z_][A-Z0-9_]*)\s*[:?]?=\s*(.*?)\s*$", text, re.M):
        v = m.group(2).split("#")[0].strip()
        v = v.replace("$(OCSEL_DESIGN_DIR)", os.path.dirname(path)).replace("$(OCSEL_BUILD)", build)
        cfg[m.group(1)] = v
    cfg.setdefault("DESIGN_NAME", name)
    return cfg


def platform_cells(build: str) -> dict:
    p = os.path.join(build, "platform", "cells.json")
    if not os.path.exists(p):
        raise SystemExit(f"{p} missing: run `python -m ocsel.block.platform {build}` first")
    return json.load(open(p))


def missing(name: str, build: str) -> list[str]:
    cfg, cells = config(name, build), platform_cells(build)
    have = set(cells["liberty"]) | {cells["tap"], *cells["fills"]}
    out = []
    for c in cfg.get("OCSEL_REQUIRED_CELLS", "").split():
        if c not in cells["cells"]:
            out.append(c)
        elif c not in have:
            out.append(f"{c} (in the LEF, no Liberty)")
    synthesised = not cfg.get("SYNTH_NETLIST_FILES")
    if synthesised:
        if not cells["tiehi"]:
            out.append("a tie-high cell (Liberty: no input, output function 1)")
        if not cells["tielo"]:
            out.append("a tie-low cell (Liberty: no input, output function 0)")
        if not cells["buf"]:
            out.append("a buffer cell (for the clock tree and the resizer)")
    return out


def prepare(name: str, build: str) -> dict:
    miss = missing(name, build)
    if miss:
        raise SystemExit(f"design {name} cannot be built yet: the library in {build}/lib lacks "
                         + ", ".join(miss))
    cfg = config(name, build)
    if cfg.get("OCSEL_SAMPLER"):
        from . import sampler
        sampler.write(platform_cells(build), cfg["OCSEL_SAMPLER"])
    return cfg


def main(argv):
    if not argv or argv[0] not in ("list", "ready", "prepare"):
        raise SystemExit(__doc__)
    if argv[0] == "list":
        print(" ".join(all_names()))
        return 0
    if argv[0] == "ready":
        build = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(ROOT, "build"))
        all_ = all_names()
        bad = {n: m for n in all_ if (m := missing(n, build))}
        for n, miss in bad.items():
            print(f"block {n} cannot be built: the library lacks {', '.join(miss)}", file=sys.stderr)
        if not all_:
            print(f"no block design in {DESIGNS}", file=sys.stderr)
        if bad or not all_:
            return 1
        print(" ".join(all_))
        return 0
    if len(argv) < 2:
        raise SystemExit("usage: python -m ocsel.block.designs prepare NAME [BUILD_DIR]")
    build = os.path.abspath(argv[2] if len(argv) > 2 else os.path.join(ROOT, "build"))
    prepare(argv[1], build)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
