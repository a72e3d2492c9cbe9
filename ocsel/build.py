"""Write one cell's GDS: python -m ocsel.build CELL OUT.gds"""
from __future__ import annotations

import importlib
import os
import re
import sys

from . import library


def component(name: str):
    s = library.spec(name)
    mod, call = s.build.split(":")
    fn, args = re.fullmatch(r"(\w+)\((.*)\)", call).groups()
    f = getattr(importlib.import_module(f"ocsel.cells.{mod}"), fn)
    return f(*[int(a) for a in args.split(",") if a.strip()])


def write(name: str, out: str) -> None:
    import ocsel.tech  # noqa: F401  (activates the PDK)
    c = component(name)
    if c.name != name:
        raise SystemExit(f"generator for {name} produced a cell named {c.name}")
    tmp = out[:-4] + ".tmp.gds"
    c.write_gds(tmp, with_metadata=False)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python -m ocsel.build CELL OUT.gds")
    write(sys.argv[1], sys.argv[2])
