"""Check a cell LEF against the cell's GDS.

python -m ocsel.views.lefcheck CELL GDS LEF

Exit 1 with one line per problem when
  * the LEF has no MACRO CELL (or more than one MACRO), or ORIGIN is not 0 0;
  * SIZE differs from the 81/4 boundary;
  * a pin is missing from the LEF or the LEF has a pin the GDS has not
    (GDS pins: pin-purpose shapes carrying a net text);
  * a PORT RECT of pin P on layer L is not covered by the GDS pin-purpose
    shapes of L labelled P, or a GDS pin shape is not covered by the LEF port;
  * an OBS RECT is not on drawn li1/met1/met2, or drawn li1/met1/met2 is
    covered neither by a pin port nor by OBS.
The GDS side is read here independently of the writer (ocsel.views.gds).
"""
from __future__ import annotations

import os
import re
import sys

import klayout.db as kdb

from ..tech import LAYER, PIN

OBS_LAYERS = ("li1", "met1", "met2")


class LefError(Exception):
    pass


def parse(text: str) -> dict:
    """Minimal LEF MACRO reader: {name: {size, origin, pins{net: {layer: [box]}}, obs{layer: [box]}}}."""
    text = re.sub(r"#[^\n]*", "", text)
    toks = text.split()
    macros = {}
    i = 0

    def stmt(j):
        """tokens up to ';' starting at j -> (list, next index)"""
        k = j
        while k < len(toks) and toks[k] != ";":
            k += 1
        if k == len(toks):
            raise LefError(f"unterminated statement at '{' '.join(toks[j:j + 6])}'")
        return toks[j:k], k + 1

    def dbu(s):
        try:
            return round(float(s) * 1000)
        except ValueError:
            raise LefError(f"not a number: {s!r}")

    def geometry(j, end_word, owner):
        """LAYER/RECT list until `end_word`; returns ({layer:[Box]}, next)."""
        out, layer = {}, None
        while j < len(toks) and toks[j] != end_word:
            st, j = stmt(j)
            if st[0] == "LAYER":
                layer = st[1]
                out.setdefault(layer, [])
            elif st[0] == "RECT":
                if layer is None or len(st) != 5:
                    raise LefError(f"{owner}: bad RECT {' '.join(st)}")
                x0, y0, x1, y1 = map(dbu, st[1:])
                out[layer].append(kdb.Box(x0, y0, x1, y1))
            else:
                raise LefError(f"{owner}: unsupported geometry statement {' '.join(st)}")
        if j >= len(toks):
            raise LefError(f"{owner}: missing END")
        return out, j + 1

    while i < len(toks):
        if toks[i] != "MACRO":
            i += 1
            continue
        name = toks[i + 1]
        i += 2
        m = macros.setdefault(name, {"pins": {}, "obs": {}, "size": None, "origin": None, "n": 0})
        m["n"] += 1
        while i < len(toks) and not (toks[i] == "END" and toks[i + 1] == name):
            if toks[i] == "PIN":
                net = toks[i + 1]
                i += 2
                if net in m["pins"]:
                    raise LefError(f"{name}: PIN {net} twice")
                m["pins"][net] = {}
                while not (toks[i] == "END" and toks[i + 1] == net):
                    if toks[i] == "PORT":
                        g, i = geometry(i + 1, "END", f"{name}/{net}")
                        for k, v in g.items():
                            m["pins"][net].setdefault(k, []).extend(v)
                    else:
                        _, i = stmt(i)
                i += 2
            elif toks[i] == "OBS":
                g, i = geometry(i + 1, "END", f"{name}/OBS")
                for k, v in g.items():
                    m["obs"].setdefault(k, []).extend(v)
            else:
                st, i = stmt(i)
                if st[0] == "SIZE":
                    if len(st) != 4 or st[2] != "BY":
                        raise LefError(f"{name}: bad SIZE {' '.join(st)}")
                    m["size"] = (dbu(st[1]), dbu(st[3]))
                elif st[0] == "ORIGIN":
                    m["origin"] = (dbu(st[1]), dbu(st[2]))
        if i >= len(toks):
            raise LefError(f"MACRO {name}: missing END {name}")
        i += 2
    return macros


def gds_pins(gds: str, cell: str):
    """GDS truth: (boundary Box, {net: {layer: Region}}, {layer: drawn Region}, problems)."""
    if not os.path.isfile(gds):
        raise LefError(f"GDS not found: {gds}")
    ly = kdb.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        raise LefError(f"{gds}: no cell {cell}")
    scale = ly.dbu / 0.001
    if abs(scale - round(scale)) > 1e-9:
        raise LefError(f"{gds}: database unit {ly.dbu} is not a multiple of 1 nm")
    tr = kdb.ICplxTrans(round(scale))

    def region(ld):
        li = ly.find_layer(kdb.LayerInfo(*ld))
        if li is None:
            return kdb.Region()
        return kdb.Region(c.begin_shapes_rec(li)).transformed(tr).merged()

    def texts(ld):
        li = ly.find_layer(kdb.LayerInfo(*ld))
        out = []
        if li is None:
            return out
        it = c.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans()).transformed(tr)
                out.append((t.string, kdb.Point(t.x, t.y)))
            it.next()
        return out

    bnd = region(tuple(LAYER.areaid_standardc))
    probs = []
    if bnd.count() != 1 or not bnd[0].is_box():
        probs.append(f"GDS boundary 81/4 is not one rectangle ({bnd.count()} polygons)")
    pins, drawn = {}, {}
    for lname, (pin_ld, lab_ld) in PIN.items():
        pr = region(tuple(pin_ld))
        for net, p in texts(tuple(lab_ld)):
            mine = kdb.Region([poly for poly in pr.each() if poly.inside(p)])
            if mine.is_empty():
                probs.append(f"GDS text {net} on {lname} label layer is on no pin shape")
                continue
            pins.setdefault(net, {}).setdefault(lname, kdb.Region())
            pins[net][lname] = (pins[net][lname] + mine).merged()
    for lname in OBS_LAYERS:
        drawn[lname] = region(tuple(getattr(LAYER, lname)))
    return (bnd.bbox() if not bnd.is_empty() else None), pins, drawn, probs


def fmt(b: kdb.Box) -> str:
    return " ".join(f"{v / 1000:.3f}" for v in (b.left, b.bottom, b.right, b.top))


def check(cell: str, gds: str, lef: str) -> list[str]:
    try:
        text = open(lef).read()
    except OSError as e:
        return [f"cannot read LEF {lef}: {e}"]
    try:
        try:
            macros = parse(text)
        except IndexError:
            raise LefError(f"LEF {lef} ends inside a statement")
        bnd, pins, drawn, probs = gds_pins(gds, cell)
    except LefError as e:
        return [str(e)]
    if cell not in macros:
        return probs + [f"LEF {lef} has no MACRO {cell} (has {' '.join(sorted(macros)) or 'none'})"]
    if len(macros) != 1 or macros[cell]["n"] != 1:
        probs.append(f"LEF {lef} must hold exactly one MACRO, has {sum(m['n'] for m in macros.values())}")
    m = macros[cell]
    if m["origin"] != (0, 0):
        probs.append(f"ORIGIN {m['origin']} is not 0 0")
    if bnd is not None:
        if bnd.left != 0 or bnd.bottom != 0:
            probs.append(f"GDS boundary {fmt(bnd)} does not start at the origin")
        want = (bnd.width(), bnd.height())
        if m["size"] != want:
            got = "none" if m["size"] is None else f"{m['size'][0] / 1000:.3f} BY {m['size'][1] / 1000:.3f}"
            probs.append(f"SIZE {got} differs from the GDS boundary "
                         f"{want[0] / 1000:.3f} BY {want[1] / 1000:.3f}")
    for net in sorted(set(pins) - set(m["pins"])):
        probs.append(f"pin {net} is in the GDS but missing from the LEF")
    for net in sorted(set(m["pins"]) - set(pins)):
        probs.append(f"pin {net} is in the LEF but has no labelled pin shape in the GDS")
    covered = {l: kdb.Region() for l in OBS_LAYERS}
    for net in sorted(set(m["pins"]) & set(pins)):
        lefp = m["pins"][net]
        for lname in sorted(set(lefp) | set(pins[net])):
            if lname not in PIN:
                probs.append(f"pin {net}: LEF layer {lname} is not a pin layer")
                continue
            got = kdb.Region(lefp.get(lname, [])).merged()
            truth = pins[net].get(lname, kdb.Region())
            for b in lefp.get(lname, []):
                out = kdb.Region(b) - truth
                if not out.is_empty():
                    probs.append(f"pin {net}: LEF RECT {lname} {fmt(b)} is not covered by the GDS "
                                 f"{lname} pin shape of {net} (uncovered {fmt(out.bbox())})")
            miss = truth - got
            if not miss.is_empty():
                probs.append(f"pin {net}: GDS {lname} pin shape {fmt(miss.bbox())} is not in the LEF port")
            if lname in covered:
                covered[lname] += got
    for lname, bs in sorted(m["obs"].items()):
        if lname not in drawn:
            probs.append(f"OBS on layer {lname}: only {' '.join(OBS_LAYERS)} are expected")
            continue
        for b in bs:
            out = kdb.Region(b) - drawn[lname]
            if not out.is_empty():
                probs.append(f"OBS RECT {lname} {fmt(b)} is not on drawn {lname}")
        covered[lname] += kdb.Region(bs)
    for lname in OBS_LAYERS:
        bare = drawn[lname] - covered[lname]
        if not bare.is_empty():
            probs.append(f"drawn {lname} {fmt(bare.bbox())} is in neither a pin port nor OBS")
    return probs


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m ocsel.views.lefcheck CELL GDS LEF")
    probs = check(*argv)
    if probs:
        for p in probs:
            print(f"lefcheck {argv[0]}: FAIL: {p}", file=sys.stderr)
        return 1
    print(f"lefcheck {argv[0]}: OK")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
