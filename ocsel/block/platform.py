"""Generate the build-dependent files of the Ocsel ORFS platform.

python -m ocsel.block.platform BUILD_DIR [OUT_DIR]

Reads BUILD_DIR/lib/ocsel.lef (the cell list), BUILD_DIR/lib/ocsel__*.lib
(Liberty, one per corner), BUILD_DIR/lib/ocsel_tech.tlef and
BUILD_DIR/gds/<cell>.gds, copies the static platform files of flow/platform/
(config.mk, tapcell.tcl, platform.tcl, protect_cells.tcl) and writes beside them,
in OUT_DIR (default BUILD_DIR/platform, ORFS's PLATFORM_DIR):

  cells.mk        cell roles for flow/platform/config.mk: tap, fills, logic,
                  tie high/low, smallest buffer and inverter, clock buffers,
                  Liberty per corner, one GDS per cell
  cells.json      the same for Python (designs, sign-off, report)
  make_tracks.tcl routing tracks from ocsel.tech.row and the tech LEF
  pdn.tcl         met1 follow-pins = our rails (RAIL_W on every row edge,
                  pitch 2 x ROW_H), met4/met5 straps on site/row multiples
  setRC_<rc>.tcl  wire and via R/C of each RC corner (min, nom, max) derived
                  from the kit's Magic extraction rules (sky130A.tech, ngspice
                  style, variants (lrlc), (), (hrhc)) and our widths and pitches;
                  setRC.tcl = setRC_nom.tcl (ORFS sources it)
  ocsel.lyt       KLayout technology for the DEF->GDS merge: an explicit
                  lefdef layer map with the KLayout 0.30 keys (see
                  /work/shared/notes G1)

Roles come from the views, never from a name list: tap = LEF CLASS CORE
WELLTAP, fill = CORE SPACER, tie = Liberty cell without inputs whose output
function is 1 / 0, buffer = one input, function equal to it, inverter = its
negation; the smallest by LEF width wins.  A cell in the LEF without a GDS
stops the generator; a logic cell without Liberty is listed in cells.json
("no_liberty") and kept out of synthesis and resizing; a combinational output
without a timing arc from every input stops it (Yosys's ABC crashes on such a gate).
Each file is rewritten only when its text changes.
"""
from __future__ import annotations

import glob
import json
import os
import re
import sys

from .. import spice
from ..char import liberty
from ..tech import row
from ..tech.layers import LAYER
from ..views import techlef


def magic_tech() -> str:
    """The kit's Magic technology file, relative to $PDK_ROOT ($PDK: the kit's name)."""
    k = spice.kit()
    return f"{k}/libs.tech/magic/{k}.tech"


TT = "tt_025C_1v80"

# kit GDS numbers (SKY130 layer map, as in sky130A.tech / sky130A.lyp) of the
# layers above met2 that ocsel.tech.layers does not hold (no cell draws them)
UPPER = {"via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
         "via4": (71, 44), "met5": (72, 20)}
ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUTS = ["mcon", "via", "via2", "via3", "via4"]


def gds_of(name: str) -> tuple[int, int]:
    if name in UPPER:
        return UPPER[name]
    lay = LAYER[name]
    return lay.layer, lay.datatype


# ---------------------------------------------------------------- views


def read_lef(path: str) -> dict:
    """MACROs of a cell LEF: {name: {"class", "width", "height", "pins": {pin: (dir, use)}}}."""
    text = open(path).read()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        cls = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        pins = {}
        for p in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
            d = re.search(r"DIRECTION\s+(\w+)", p.group(2))
            u = re.search(r"USE\s+(\w+)", p.group(2))
            pins[p.group(1)] = (d.group(1) if d else "INOUT", u.group(1) if u else "SIGNAL")
        if not cls or not size:
            raise SystemExit(f"{path}: MACRO {name} has no CLASS or SIZE")
        out[name] = {"class": " ".join(cls.group(1).split()), "width": float(size.group(1)),
                     "height": float(size.group(2)), "pins": pins}
    if not out:
        raise SystemExit(f"{path}: no MACRO")
    return out


def read_lib_cells(path: str) -> dict:
    """{cell: {"inputs": [...], "outputs": {pin: function}, "clocks": [...], "seq": bool}}."""
    lib = liberty.read(path)
    cells = {}
    for c in lib.sub("cell"):
        ins, outs, clks, arcs = [], {}, [], {}
        for p in c.sub("pin"):
            d = (p.attr("direction") or "").strip('"')
            if d == "input":
                ins.append(p.args[0])
                if (p.attr("clock") or "").strip('"') == "true":
                    clks.append(p.args[0])
            elif d == "output":
                outs[p.args[0]] = (p.attr("function") or "").strip('"')
                arcs[p.args[0]] = sorted({(t.attr("related_pin") or "").strip('"') for t in p.sub("timing")})
        seq = bool(c.sub("ff") or c.sub("latch") or c.sub("statetable"))
        cells[c.args[0]] = {"inputs": ins, "outputs": outs, "clocks": clks, "seq": seq, "arcs": arcs}
    return cells


def corners(libdir: str) -> dict:
    """{corner: path} of every ocsel__<corner>.lib, tt first."""
    found = {}
    for p in sorted(glob.glob(os.path.join(libdir, "ocsel__*.lib"))):
        found[os.path.basename(p)[len("ocsel__"):-len(".lib")]] = os.path.abspath(p)
    if TT not in found:
        raise SystemExit(f"no Liberty for the {TT} corner in {libdir} (run `make views`)")
    return {TT: found.pop(TT), **found}


def _norm(f: str) -> str:
    return f.replace(" ", "").replace("(", "").replace(")", "")


def roles(build: str, liberty: str | None = None) -> dict:
    """liberty: the folder of the corner Liberty files (default BUILD/lib)."""
    libdir, gdsdir = os.path.join(build, "lib"), os.path.join(build, "gds")
    lef_path = os.path.join(libdir, "ocsel.lef")
    tlef_path = os.path.join(libdir, "ocsel_tech.tlef")
    for p in (lef_path, tlef_path):
        if not os.path.exists(p):
            raise SystemExit(f"{p} missing (run `make views`)")
    macros = read_lef(lef_path)
    libs = corners(liberty or libdir)
    lib = read_lib_cells(libs[TT])
    gds = {}
    for name in macros:
        g = os.path.join(gdsdir, f"{name}.gds")
        if not os.path.exists(g):
            raise SystemExit(f"{name} is in {lef_path} but {g} is missing")
        gds[name] = os.path.abspath(g)
    tap = sorted(n for n, m in macros.items() if m["class"] == "CORE WELLTAP")
    fills = sorted((n for n, m in macros.items() if m["class"] == "CORE SPACER"),
                   key=lambda n: macros[n]["width"])
    logic = [n for n, m in macros.items() if m["class"] == "CORE"]
    if len(tap) != 1:
        raise SystemExit(f"{lef_path}: expected one CORE WELLTAP macro, found {tap}")
    if not fills:
        raise SystemExit(f"{lef_path}: no CORE SPACER (fill) macro")
    no_lib = [n for n in logic if n not in lib]
    for n in logic:
        c = lib.get(n)
        if not c or c["seq"]:
            continue
        for out, rel in c["arcs"].items():   # ABC dies (status B) on a gate with an input it cannot time
            # inputs the output's function reads (the compressor's COUT reads X1..X3 only)
            used = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", c["outputs"][out]))
            lacking = [i for i in c["inputs"] if i in used and i not in rel]
            if lacking:
                raise SystemExit(f"{libs[TT]}: {n} output {out} has no timing arc from {', '.join(lacking)}")

    def smallest(pred):
        c = [n for n in logic if n in lib and pred(lib[n])]
        return min(c, key=lambda n: (macros[n]["width"], n)) if c else None

    def one_in_one_out(c, neg):
        if len(c["inputs"]) != 1 or len(c["outputs"]) != 1 or c["seq"]:
            return False
        a = c["inputs"][0]
        f = _norm(next(iter(c["outputs"].values())))
        return f in ((f"!{a}", f"{a}'") if neg else (a,))

    def tie(val):
        def p(c):
            return (not c["inputs"] and len(c["outputs"]) == 1 and not c["seq"]
                    and _norm(next(iter(c["outputs"].values()))) == val)
        return p

    def port(cell):
        if not cell:
            return []
        c = lib[cell]
        return [cell, *c["inputs"], *c["outputs"]]

    buf = smallest(lambda c: one_in_one_out(c, False))
    inv = smallest(lambda c: one_in_one_out(c, True))
    tiehi, tielo = smallest(tie("1")), smallest(tie("0"))
    bufs = [n for n in logic if n in lib and one_in_one_out(lib[n], False)]
    clkbufs = [n for n in bufs if re.match(r"ocsel__clkbuf_", n)]
    return {
        "lef": os.path.abspath(lef_path), "tech_lef": os.path.abspath(tlef_path),
        "corners": libs, "cells": list(macros), "tap": tap[0], "fills": fills,
        "logic": logic, "no_liberty": no_lib, "gds": gds,
        "tiehi": port(tiehi), "tielo": port(tielo), "buf": port(buf), "inv": port(inv),
        "buffers": bufs, "clkbufs": clkbufs,
        "liberty": {n: lib[n] for n in logic if n in lib},
        "width": {n: m["width"] for n, m in macros.items()},
    }


# ---------------------------------------------------------------- files


def cells_mk(r: dict) -> str:
    def v(name, val):
        return f"export {name} := {' '.join(val) if isinstance(val, list) else val}"
    L = ["# generated by python -m ocsel.block.platform: do not edit",
         v("OCSEL_SITE", row.SITE_NAME), v("OCSEL_CELLS", r["cells"]), v("OCSEL_LOGIC", r["logic"]),
         v("OCSEL_NO_LIBERTY", r["no_liberty"]), v("OCSEL_TAP", r["tap"]),
         v("OCSEL_FILLS", r["fills"]), v("OCSEL_TECH_LEF", r["tech_lef"]),
         v("OCSEL_LEF", r["lef"]), v("OCSEL_LIB_TT", r["corners"][TT]),
         v("OCSEL_CORNERS", list(r["corners"])), v("OCSEL_GDS", [r["gds"][c] for c in r["cells"]]),
         v("OCSEL_TIEHI", r["tiehi"][:1] + r["tiehi"][2:]),
         v("OCSEL_TIELO", r["tielo"][:1] + r["tielo"][2:]),
         v("OCSEL_BUF", r["buf"]), v("OCSEL_INV", r["inv"]),
         v("OCSEL_BUFFERS", r["buffers"]), v("OCSEL_CLKBUFS", r["clkbufs"])]
    return "\n".join(L) + "\n"


def _tracks() -> dict:
    """{layer: ((x_off, x_pitch), (y_off, y_pitch))}: the preferred direction from the
    tech LEF (ocsel.tech.row below met3), the other from the layer below (li1: met1),
    so that every via down to it sits on both layers' tracks."""
    pref = {name: (d, t) for name, d, t, *_ in techlef.ROUTING}
    out = {}
    for i, name in enumerate(ROUTING):
        d, t = pref[name]
        other = pref[ROUTING[i - 1] if i else ROUTING[1]][1]
        if name == "met5":          # 1.6 um wide: its own pitch both ways
            other = t
        out[name] = (t, other) if d == "VERTICAL" else (other, t)
    return out


def make_tracks() -> str:
    L = ["# generated by python -m ocsel.block.platform from ocsel.tech.row and the tech LEF"]
    for name, ((xo, xp), (yo, yp)) in _tracks().items():
        L.append(f"make_tracks {name} -x_offset {xo} -x_pitch {xp} -y_offset {yo} -y_pitch {yp}")
    return "\n".join(L) + "\n"


# power straps, both 1.6 um wide (met5.1 is the wider minimum) and offset by half
# a pitch: met4 every 24 sites (11.52 um), met5 every 4 rows (13.32 um), so that
# a block of 30 um already gets two of each
M4_STRAP = (1.6, 24 * row.SITE_W)
M5_STRAP = (1.6, 4 * row.ROW_H)


def pdn() -> str:
    r = lambda x: f"{round(x, 4):g}"
    w4, p4 = M4_STRAP
    w5, p5 = M5_STRAP
    return f"""# generated by python -m ocsel.block.platform from ocsel.tech.row
# power pins of every cell: VPWR/VPB -> VDD, VGND/VNB -> VSS
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{^VPWR$}} -power
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{^VPB$}}
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{^VGND$}} -ground
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{^VNB$}}
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{met5}}
# follow-pins = the cells' met1 rails: {r(row.RAIL_W)} um wide on every row edge
add_pdn_stripe -grid {{grid}} -layer {{met1}} -width {{{r(row.RAIL_W)}}} -pitch {{{r(2 * row.ROW_H)}}} -offset {{0}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{met4}} -width {{{r(w4)}}} -pitch {{{r(p4)}}} -offset {{{r(p4 / 2)}}}
add_pdn_stripe -grid {{grid}} -layer {{met5}} -width {{{r(w5)}}} -pitch {{{r(p5)}}} -offset {{{r(p5 / 2)}}}
add_pdn_connect -grid {{grid}} -layers {{met1 met4}}
add_pdn_connect -grid {{grid}} -layers {{met4 met5}}
"""


# RC corners of the block sign-off: the Magic extraction variants of the kit's
# ngspice style (sky130A.tech: "style ngspice variants (),(orig),(si),(hrhc),
# (lrhc),(hrlc),(lrlc)"): nominal, low R + low C, high R + high C
RC_CORNERS = {"nom": "", "min": "lrlc", "max": "hrhc"}
# the block timing corners: Liberty corner -> RC corner and derates (read by
# block_db.tcl and sta.tcl; sta_corner_table reads it for Python)
STA_CORNERS_TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "corners.tcl")


def sta_corner_table(path: str = STA_CORNERS_TCL) -> dict:
    """{corner: {key: value}} of `set ocsel_sta_corners {...}` in corners.tcl, in its order."""
    text = "\n".join(ln.split("#", 1)[0] for ln in open(path).read().splitlines())
    m = re.search(r"set\s+ocsel_sta_corners\s+\{", text)
    if not m:
        raise ValueError("no `set ocsel_sta_corners {...}`")
    i, depth = m.end(), 1
    j = i
    while depth:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        j += 1
    out = {}
    for name, body in re.findall(r"(\S+)\s*\{([^{}]*)\}", text[i:j - 1]):
        w = body.split()
        out[name] = dict(zip(w[0::2], w[1::2]))
    return out
PLANES = {"li1": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3",
          "met4": "allm4", "met5": "allm5"}
CUT_TYPES = {"mcon": "mcon", "via": "m2c", "via2": "m3c", "via3": "via3", "via4": "via4"}


def magic_style(pdk_root: str, variant: str = "", style: str = "ngspice") -> list[list[str]]:
    """The statements (token lists, comments dropped) of one extraction style of the
    kit's Magic technology file that apply to `variant` ("" = the default variant
    "()"): Magic applies a line to the variants named by the last `variants`
    line before it ("*" = all)."""
    path = os.path.join(pdk_root, magic_tech())
    if not os.path.exists(path):
        raise SystemExit(f"Magic technology file not found: {path} (is PDK_ROOT set?)")
    text = open(path).read()
    m = re.search(r"^extract\s*$(.*?)^end\s*$", text, re.S | re.M)
    if not m:
        raise SystemExit(f"{path}: no extract section")
    want, cur, active, declared, out = f"({variant})", None, None, None, []
    for ln in m.group(1).splitlines():
        t = ln.split("#")[0].split()
        if not t:
            continue
        if t[0] == "style":
            cur, active = t[1], None
            if cur == style:
                declared = t[3].split(",") if len(t) > 3 and t[2] == "variants" else ["()"]
            continue
        if cur != style:
            continue
        if t[0] == "variants":
            active = t[1].split(",")
            continue
        if active is None or "*" in active or want in active:
            out.append(t)
    if declared is None:
        raise SystemExit(f"{path}: no extraction style {style}")
    if want not in declared:
        raise SystemExit(f"{path}: style {style} has no variant {want} (variants {','.join(declared)})")
    return out


def magic_rc(pdk_root: str, variant: str = "") -> dict:
    """Sheet resistance (ohm/sq), area cap (aF/um2), perimeter (fringe) cap
    (aF/um), sidewall coupling coefficient (aF) and offset (um) per metal, and
    contact resistance (ohm) of one variant of the kit's ngspice extraction style."""
    lines = magic_style(pdk_root, variant)

    def find(kw, key, n):
        for t in lines:
            if t[0] == kw and len(t) > n and re.fullmatch(rf"\(?{key}\)?(?:/\w+)?", t[1]):
                return t
        raise SystemExit(f"{os.path.join(pdk_root, magic_tech())}: no '{kw}' for {key} "
                         f"in style ngspice({variant})")
    out = {}
    for name, key in PLANES.items():
        side = find("defaultsidewall", key, 3)
        out[name] = {"rsheet": float(find("resist", key, 2)[2]) / 1000.0,
                     "area": float(find("defaultareacap", key, 3)[3]),
                     "perim": float(find("defaultperimeter", key, 3)[3]),
                     "side": float(side[3]), "side_offset": float(side[4]) if len(side) > 4 else 0.0}
    for name, key in CUT_TYPES.items():
        out[name] = {"r": float(find("contact", key, 2)[2]) / 1000.0}
    return out


def wire_rc(pdk_root: str, rc_corner: str | None = None, variant: str | None = None) -> dict:
    """{layer: (R kohm/um, C pF/um), cut: R kohm} of one RC corner (or one extraction
    variant).  A minimum-width wire on its own track with a neighbour on each
    adjacent track, in Magic's own model: R = rsheet / w; C = areacap x w +
    2 perimeter (fringe to substrate) + 2 x sidewall / (separation + offset)
    (Magic's coupling per unit length to an edge `separation` away,
    separation = pitch - w)."""
    rc = magic_rc(pdk_root, RC_CORNERS[rc_corner] if variant is None else variant)
    geo = {name: (w, pitch) for name, _, (_, pitch), w, *_ in techlef.ROUTING}
    out = {}
    for name in ROUTING:
        e, (w, pitch) = rc[name], geo[name]
        c = e["area"] * w + 2 * e["perim"] + 2 * e["side"] / (pitch - w + e["side_offset"])
        out[name] = (e["rsheet"] / w / 1000.0, c * 1e-6)
    for name in CUTS:
        out[name] = rc[name]["r"] / 1000.0
    return out


def set_rc(pdk_root: str, rc_corner: str = "nom") -> str:
    """OpenROAD units: kohm/um and pF/um (the Liberty units), kohm per cut."""
    rc = wire_rc(pdk_root, rc_corner)
    var = RC_CORNERS[rc_corner]
    L = [f"# generated by python -m ocsel.block.platform: RC corner {rc_corner}, R/C of a minimum-width",
         f"# wire (neighbours on both adjacent tracks) from $PDK_ROOT/{magic_tech()},",
         f"# extraction style ngspice({var}), and the tech LEF widths and pitches",
         "# units kohm/um, pF/um, kohm"]
    for name in ROUTING:
        r, c = rc[name]
        L.append(f"set_layer_rc -layer {name} -resistance {r:.4e} -capacitance {c:.4e}")
    for name in CUTS:
        L.append(f"set_layer_rc -via {name} -resistance {rc[name]:.4e}")
    L += ["set_wire_rc -signal -layer met2", "set_wire_rc -clock -layer met3"]
    return "\n".join(L) + "\n"


def layer_map() -> list[str]:
    """LEF/DEF layer names (+ purpose suffix) -> kit GDS layer/datatype."""
    from ..tech.layers import PIN
    m = []
    for name in ROUTING:
        l, d = gds_of(name)
        m.append(f"{name}.drawing : {l}/{d}")
        if name in PIN:
            (pl, pd), (ll, ld) = (PIN[name][0].layer, PIN[name][0].datatype), \
                (PIN[name][1].layer, PIN[name][1].datatype)
        else:   # kit: pin = drawing layer/16, label = /5
            (pl, pd), (ll, ld) = (l, 16), (l, 5)
        m.append(f"{name}.pin : {pl}/{pd}")
        m.append(f"{name}.label : {ll}/{ld}")
    for name in CUTS:
        l, d = gds_of(name)
        m.append(f"{name}.drawing : {l}/{d}")
    m.append(f"prBoundary.boundary : {LAYER.prbndry.layer}/{LAYER.prbndry.datatype}")
    return m


def lyt() -> str:
    lm = ";".join(f"'{x}'" for x in layer_map())
    return f"""<?xml version="1.0" encoding="utf-8"?>
<!-- generated by python -m ocsel.block.platform: DEF/LEF -> GDS layer map of the Ocsel platform -->
<technology>
 <name>ocsel</name>
 <description>Ocsel cells on SKY130 (DEF to GDS merge)</description>
 <dbu>0.001</dbu>
 <base-path/>
 <add-other-layers>true</add-other-layers>
 <reader-options>
  <gds2>
   <box-mode>1</box-mode>
   <allow-big-records>true</allow-big-records>
   <allow-multi-xy-records>true</allow-multi-xy-records>
  </gds2>
  <common>
   <create-other-layers>true</create-other-layers>
   <layer-map>layer_map()</layer-map>
   <enable-properties>true</enable-properties>
   <enable-text-objects>true</enable-text-objects>
  </common>
  <lefdef>
   <read-all-layers>false</read-all-layers>
   <layer-map>layer_map({lm})</layer-map>
   <dbu>0.001</dbu>
   <produce-net-names>true</produce-net-names>
   <net-property-name>#1</net-property-name>
   <produce-inst-names>true</produce-inst-names>
   <inst-property-name>#1</inst-property-name>
   <produce-pin-names>false</produce-pin-names>
   <pin-property-name>#1</pin-property-name>
   <produce-cell-outlines>true</produce-cell-outlines>
   <cell-outline-layer>prBoundary.boundary</cell-outline-layer>
   <produce-placement-blockages>false</produce-placement-blockages>
   <placement-blockage-layer>PLACEMENT_BLK</placement-blockage-layer>
   <produce-regions>false</produce-regions>
   <region-layer>REGIONS</region-layer>
   <produce-via-geometry>true</produce-via-geometry>
   <special-via_geometry-suffix-string>.drawing</special-via_geometry-suffix-string>
   <special-via_geometry-datatype-string>44</special-via_geometry-datatype-string>
   <produce-pins>true</produce-pins>
   <special-pins-suffix-string>.pin</special-pins-suffix-string>
   <special-pins-datatype-string>16</special-pins-datatype-string>
   <produce-lef-pins>true</produce-lef-pins>
   <special-lef_pins-suffix-string>.pin</special-lef_pins-suffix-string>
   <special-lef_pins-datatype-string>16</special-lef_pins-datatype-string>
   <produce-fills>false</produce-fills>
   <produce-obstructions>false</produce-obstructions>
   <produce-blockages>false</produce-blockages>
   <produce-labels>true</produce-labels>
   <labels-suffix>.label</labels-suffix>
   <labels-datatype>5</labels-datatype>
   <produce-lef-labels>true</produce-lef-labels>
   <lef-labels-suffix>.label</lef-labels-suffix>
   <lef-labels-datatype>5</lef-labels-datatype>
   <produce-routing>true</produce-routing>
   <special-routing-suffix-string>.drawing</special-routing-suffix-string>
   <special-routing-datatype-string>20</special-routing-datatype-string>
   <produce-special-routing>true</produce-special-routing>
   <routing-suffix-string>.drawing</routing-suffix-string>
   <routing-datatype-string>20</routing-datatype-string>
   <via-cellname-prefix>VIA_</via-cellname-prefix>
   <read-lef-with-def>true</read-lef-with-def>
   <macro-resolution-mode>default</macro-resolution-mode>
   <separate-groups>false</separate-groups>
   <map-file/>
   <lef-files>merged.lef</lef-files>
  </lefdef>
 </reader-options>
 <writer-options>
  <gds2>
   <write-timestamps>false</write-timestamps>
   <write-cell-properties>false</write-cell-properties>
   <write-file-properties>false</write-file-properties>
   <no-zero-length-paths>false</no-zero-length-paths>
   <multi-xy-records>false</multi-xy-records>
   <resolve-skew-arrays>false</resolve-skew-arrays>
   <max-vertex-count>8000</max-vertex-count>
   <max-cellname-length>32000</max-cellname-length>
   <libname>LIB</libname>
  </gds2>
 </writer-options>
</technology>
"""


def write_if_changed(path: str, text: str) -> bool:
    if os.path.exists(path) and open(path).read() == text:
        return False
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)
    return True


ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STATIC = os.path.join(ROOT, "flow", "platform")


def generate(build: str, out: str, pdk_root: str, liberty: str | None = None) -> dict:
    os.makedirs(out, exist_ok=True)
    r = roles(build, liberty)
    files = {name: open(os.path.join(STATIC, name)).read() for name in sorted(os.listdir(STATIC))
             if os.path.isfile(os.path.join(STATIC, name))}
    files |= {"cells.mk": cells_mk(r), "cells.json": json.dumps(r, indent=1) + "\n",
             "make_tracks.tcl": make_tracks(), "pdn.tcl": pdn(),
             "setRC.tcl": set_rc(pdk_root, "nom"), "ocsel.lyt": lyt()}
    files |= {f"setRC_{c}.tcl": set_rc(pdk_root, c) for c in RC_CORNERS}
    for name, text in files.items():
        write_if_changed(os.path.join(out, name), text)
    return r


def main(argv):
    liberty = None
    if "--liberty" in argv:
        i = argv.index("--liberty")
        if i + 1 >= len(argv):
            raise SystemExit("--liberty wants a folder")
        liberty = os.path.abspath(argv[i + 1])
        argv = argv[:i] + argv[i + 2:]
    if not 1 <= len(argv) <= 2:
        raise SystemExit("usage: python -m ocsel.block.platform BUILD_DIR [OUT_DIR] [--liberty DIR]")
    build = os.path.abspath(argv[0])
    out = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(build, "platform"))
    pdk = spice.pdk_root()
    r = generate(build, out, pdk, liberty)
    print(f"platform: {len(r['cells'])} cells ({len(r['logic'])} logic, tap {r['tap']}, "
          f"fills {' '.join(r['fills'])}), corners {' '.join(r['corners'])} -> {out}")
    for k in ("tiehi", "tielo", "buf", "inv"):
        print(f"  {k:6s} {' '.join(r[k]) or '(none in the library)'}")
    if r["no_liberty"]:
        print(f"  no Liberty (kept out of synthesis): {' '.join(r['no_liberty'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
