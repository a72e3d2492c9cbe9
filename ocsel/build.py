"""Write one cell's GDS: python -m ocsel.build CELL OUT.gds"""
from __future__ import annotations

import os
import sys

from . import library


def write(name: str, out: str) -> bool:
    """Write the cell's GDS; replace `out` only if its bytes change (so that
    make re-signs only the cells whose layout really changed)."""
    c = library.spec(name).component()
    tmp = out[:-4] + f".{os.getpid()}.tmp.gds"
    c.write_gds(tmp, with_metadata=False)
    if os.path.exists(out) and open(out, "rb").read() == open(tmp, "rb").read():
        os.remove(tmp)
        return False
    os.replace(tmp, out)
    return True


def main(argv):
    if len(argv) == 2 and argv[0] == "--all":
        os.makedirs(argv[1], exist_ok=True)
        for n in library.CELLS:
            if write(n, os.path.join(argv[1], f"{n}.gds")):
                print(f"wrote {n}")
        return
    if len(argv) != 2 or argv[0].startswith("-"):
        raise SystemExit("usage: python -m ocsel.build CELL OUT.gds | --all DIR")
    library.spec(argv[0])
    write(argv[0], argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
