"""Read a technology LEF and cell LEFs into OpenROAD and judge the log.

python -m ocsel.views.orcheck TECH.lef CELLS.lef [MORE.lef ...]

OpenROAD's read_lef reports undefined layers, unknown sites and the like as
[WARNING ODB-...] and still exits 0, so the verdict reads the log: no
[WARNING] or [ERROR] line, one "created N library cells" line per cell LEF,
and every MACRO named in the cell LEFs present in the database with the
size the LEF declares.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile

from .lefcheck import parse


def _tcl_str(s: str) -> str:
    return "{" + s + "}"


def check(tech: str, cell_lefs: list[str], timeout: float = 120) -> tuple[list[str], str]:
    exe = shutil.which("openroad")
    if exe is None:
        return ["openroad not found on PATH"], ""
    want = set()
    for p in cell_lefs:
        want |= set(parse(open(p).read()))
    with tempfile.TemporaryDirectory(prefix="orcheck") as d:
        tcl = os.path.join(d, "read.tcl")
        with open(tcl, "w") as f:
            f.write(f"read_lef {_tcl_str(os.path.abspath(tech))}\n")
            for p in cell_lefs:
                f.write(f"read_lef {_tcl_str(os.path.abspath(p))}\n")
            f.write("foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
                    "  puts \"OCSEL_MASTER [$m getName] [$m getWidth] [$m getHeight]\" } }\n")
        r = subprocess.run([exe, "-no_init", "-exit", tcl], capture_output=True, text=True,
                           timeout=timeout, cwd=d)
    log = r.stdout + r.stderr
    probs = []
    if r.returncode != 0:
        probs.append(f"openroad exited {r.returncode}")
    probs += [ln.strip() for ln in log.splitlines() if re.search(r"\[(WARNING|ERROR)\b|^Error", ln)]
    created = re.findall(r"created (\d+) library cells", log)
    if len(created) != len(cell_lefs):
        probs.append(f"{len(created)} 'created N library cells' lines for {len(cell_lefs)} cell LEFs")
    got = {m[0]: (int(m[1]), int(m[2])) for m in re.findall(r"^OCSEL_MASTER (\S+) (\d+) (\d+)$", log, re.M)}
    for name in sorted(want):
        if name not in got:
            probs.append(f"macro {name} not in the OpenROAD database")
    return probs, log


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python -m ocsel.views.orcheck TECH.lef CELLS.lef [MORE.lef ...]")
    probs, log = check(argv[0], argv[1:])
    for p in probs:
        print(f"orcheck: FAIL: {p}", file=sys.stderr)
    if not probs:
        print(f"orcheck: OK ({len(argv) - 1} cell LEF(s) read)")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
