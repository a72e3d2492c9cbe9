"""A test structure's block-flow design folder, generated from the library.

python -m ocsel.structures.design NAME [BUILD_DIR]     write it, print its config.mk

For a variant of library.STRUCTURES, BUILD/structures/NAME/ holds
  NAME.v           the family generator's structural netlist (generator(name, sites, **params))
  constraint.sdc   the family module's sdc(cell)
  config.mk        the ORFS design config: flow/designs/common.mk, the netlist fed in
                   without synthesis (SYNTH_NETLIST_FILES) with every instance protected
                   (PROTECT_INSTANCES = *), the cells it instantiates
                   (OCSEL_REQUIRED_CELLS), the family module's DESIGN settings
There is no hand-kept copy: ocsel.block.designs writes the folder whenever it
reads the design, each file only when its text changes.  The family module of a
variant is the module of its generator.
"""
from __future__ import annotations

import os
import sys

from .. import library

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
COMMON_MK = os.path.join(ROOT, "flow", "designs", "common.mk")



def folder(name: str, build: str) -> str:
    return os.path.join(os.path.abspath(build), "structures", name)


def netlist_text(c) -> str:
    return c.generator(c.name, c.sites, **c.param)


def cells_of(verilog: str, top: str) -> list[str]:
    from ..block import netlist
    import tempfile
    with tempfile.NamedTemporaryFile("w", suffix=".v", delete=False) as f:
        f.write(verilog)
    try:
        _, insts = netlist.parse(f.name, top)
    finally:
        os.remove(f.name)
    return sorted({cell for cell, _, _ in insts})


def _write(path: str, text: str):
    if os.path.exists(path) and open(path).read() == text:
        return
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def write(name: str, build: str) -> str:
    """Write BUILD/structures/NAME/{NAME.v, constraint.sdc, config.mk}; return config.mk's path."""
    if name not in library.STRUCTURES:
        raise SystemExit(f"'{name}' is not a test structure of the library; structures: "
                         f"{' '.join(library.STRUCTURES) or '(none)'}")
    c = library.STRUCTURES[name]
    mod = c.module
    d = folder(name, build)
    os.makedirs(d, exist_ok=True)
    v = netlist_text(c)
    cells = cells_of(v, name)
    settings = dict(getattr(mod, "DESIGN", {}))
    L = [f"# {name}: test structure of family {c.family} ({mod.__name__}), params "
         + (", ".join(f"{k}={v!r}" for k, v in c.params) or "none") + ".",
         "# Generated from the library by ocsel.structures.design: do not edit, not committed.",
         "OCSEL_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
         f"OCSEL_BUILD ?= {os.path.abspath(build)}",
         f"include {COMMON_MK}",
         "",
         f"export DESIGN_NAME     = {name}",
         f"export DESIGN_NICKNAME = {name}",
         f"export OCSEL_STRUCTURE = {name}",
         f"export OCSEL_REQUIRED_CELLS = {' '.join(cells)}",
         "# the generated netlist enters the flow as it is (no Yosys) and leaves it as it is",
         f"export SYNTH_NETLIST_FILES = $(OCSEL_DESIGN_DIR)/{name}.v",
         "export SDC_FILE            = $(OCSEL_DESIGN_DIR)/constraint.sdc",
         "export PROTECT_INSTANCES   = *"]
    L += [f"export {k} = {v}" for k, v in settings.items()]
    _write(os.path.join(d, f"{name}.v"), v)
    _write(os.path.join(d, "constraint.sdc"), mod.sdc(c))
    _write(os.path.join(d, "config.mk"), "\n".join(L) + "\n")
    return os.path.join(d, "config.mk")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    p = write(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build"))
    print(open(p).read(), end="")
