"""The flow's power-pin netlist as a SPICE schematic for netgen.

python -m ocsel.block.netlist PG.v TOP OUT.spice [CELL_DIR]

PG.v is OpenROAD's `write_verilog -include_pwr_gnd` of the final block: one
flat module of Ocsel cell instances with named connections.  Each instance
becomes an X line whose pins follow the .subckt line of the cell's hand
schematic cells/<cell>/<cell>.spice; those schematics are written first, so
the file holds everything netgen needs on the schematic side.  An instance pin
the netlist leaves open gets a net of its own; a constant (1'b0) or an
unknown cell stops the conversion.
"""
from __future__ import annotations

import os
import re
import sys

from ..spice import subckt_ports

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def _name(tok: str) -> str:
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    return tok.replace(" ", "")


def _bits(decl_range: str | None, name: str) -> list[str]:
    if not decl_range:
        return [name]
    hi, lo = (int(x) for x in decl_range.strip("[]").split(":"))
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


def parse(path: str, top: str):
    text = re.sub(r"//.*", "", open(path).read())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise SystemExit(f"{path}: no module {top}")
    order = [_name(p) for p in m.group(1).split(",") if p.strip()]
    body = m.group(2)
    widths = {}
    for d in re.finditer(r"\b(input|output|inout)\s+(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
        for n in d.group(3).split(","):
            widths[_name(n)] = d.group(2).replace(" ", "") if d.group(2) else None
    ports = [b for p in order for b in _bits(widths.get(p), p)]
    insts = []
    for im in re.finditer(r"(?<![\w\\$])(\w+)\s+(\\\S+|\w+)\s*\((\s*\..*?)\)\s*;", body, re.S):
        cell, inst, conns = im.group(1), _name(im.group(2)), im.group(3)
        pins = {}
        for c in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns):
            pins[c.group(1)] = _name(c.group(2)) if c.group(2).strip() else None
        insts.append((cell, inst, pins))
    return ports, insts


def to_spice(pg: str, top: str, out: str, cell_dir: str | None = None) -> dict:
    cell_dir = cell_dir or os.path.join(ROOT, "cells")
    ports, insts = parse(pg, top)
    if not insts:
        raise SystemExit(f"{pg}: module {top} has no instances")
    cells = sorted({c for c, _, _ in insts})
    order, texts = {}, []
    for c in cells:
        sp = os.path.join(cell_dir, c, f"{c}.spice")
        if not os.path.exists(sp):
            raise SystemExit(f"{top} uses {c} but its schematic {sp} is missing")
        order[c] = subckt_ports(sp, c)
        texts.append(open(sp).read().rstrip() + "\n")
    L = [f"* {top}: schematic from {os.path.basename(pg)} (python -m ocsel.block.netlist)"]
    L += texts
    L.append(f".subckt {top} {' '.join(ports)}")
    opens = 0
    for cell, inst, pins in insts:
        unknown = set(pins) - set(order[cell])
        if unknown:
            raise SystemExit(f"{inst} ({cell}): pins {sorted(unknown)} not in {cell}.spice")
        nets = []
        for p in order[cell]:
            n = pins.get(p)
            if n is None:
                opens += 1
                n = f"__open_{inst}_{p}"
            elif re.match(r"\d+'[bhd]", n):
                raise SystemExit(f"{inst} ({cell}): constant {n} on pin {p} (needs a tie cell)")
            nets.append(n)
        L.append(f"X{inst} {' '.join(nets)} {cell}")
    L.append(".ends")
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    return {"instances": len(insts), "cells": cells, "open_pins": opens}


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    r = to_spice(*sys.argv[1:])
    print(f"{r['instances']} instances of {len(r['cells'])} cells, {r['open_pins']} open pins")
