"""reports/lsdl_latch.md from the JSON of the margin benches.

  python -m ocsel.studies.lsdl_margins_report [--in build/lsdl] [--out reports/lsdl_latch.md]

Every figure per cell and corner, the limit of each bench, which netlists
(schematic or extracted) were simulated, the sweep (--full / --ci) and the
commit; the plots are copied next to the report (reports/lsdl/<bench>.png).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import shutil

from ..stamp import commit
from .lsdl_margins import BENCHES

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def _f(x):
    if x == "inf":
        return math.inf
    if x == "-inf":
        return -math.inf
    return x


def load(d):
    out = {}
    for b in BENCHES:
        p = os.path.join(d, f"{b}.json")
        if os.path.exists(p):
            with open(p) as f:
                out[b] = json.load(f, object_hook=lambda o: {k: _f(v) for k, v in o.items()})
    return out


def t(x, unit="s"):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    if x == math.inf:
        return "inf"
    if unit == "s":
        for u, f in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
            if abs(x) >= f:
                return f"{x / f:.3g} {u}"
        return f"{x:.3g} s"
    if unit == "A":
        if x == 0:
            return "0"
        for u, f in (("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
            if abs(x) >= f:
                return f"{x / f:.3g} {u}"
        return f"{x:.3g} A"
    return f"{x:.3g}"


def ok(x):
    return "pass" if x else "**FAIL**"


def cond(j, r):
    c = j["corners"][r]
    return f"{c['section']}/{c['temp']}C/{c['vdd']:.2f}V"


def table(head, rows):
    s = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    s += ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]
    return "\n".join(s) + "\n"


def edge(x):
    if x == math.inf:
        return "VDD (bias 0 ok)"
    if x == -math.inf:
        return "none"
    return f"{x:.2f}"


def _procs(data):
    """The ngspice process limit the benches ran with (recorded since 54e6724; 3 before)."""
    return max(j.get("procs", 3) for j in data.values())


def _op(od):
    """The operating bias of the JSON: one number (older runs, --op-delta) or per cell."""
    if isinstance(od, dict):
        return ", ".join(f"`{c}` VDD - {d} V" for c, d in od.items())
    return f"VDD - {od} V"


def render(data, img_rel):
    any_j = next(iter(data.values()))
    kinds = sorted({n["kind"] for j in data.values() for n in j["netlists"].values()})
    commits = sorted({j["commit"] for j in data.values()})
    modes = sorted({j["mode"] for j in data.values()})
    L = [f"# LSDL latch margins (benches 1-7)\n",
         f"Commit {commit()} (report written); benches ran at {', '.join(commits)}; "
         f"sweep --{'/'.join(modes)}; netlists: **{', '.join(kinds)}**; operating bias {_op(any_j['op_delta'])}.\n"]
    if "extracted" not in kinds:
        L.append("> **Draft on the hand schematics (no parasitics), not on extracted layouts.** "
                 "Rerun on build/ext/<cell>/<cell>.rc.spice when the layouts exist (docs/lsdl_margins.md).\n")
    L.append("Netlists:\n")
    for c, n in any_j["netlists"].items():
        d = n["dyn"]
        L.append(f"- `{c}`: {n['kind']} `{n['path']}`, "
                 + ("dynamic nodes " + ", ".join(f"{k} `{v}`" for k, v in d.items()) if isinstance(d, dict)
                    else "dynamic node " + (f"`{d}`" if d else "unknown (judged from Q_N)")))
    L.append("\nRegenerate: `make lsdl-margins` (full sweep, then this report) or `make lsdl-margins-ci`. "
             "Definitions, limits and why: docs/lsdl_margins.md. Corners (ocsel/lsdl/corners.py):\n")
    L.append(table(["role", "condition", "why"],
                   [[r, cond(any_j, r), c["why"]] for r, c in any_j["corners"].items()]))
    L.append("## Summary\n")
    rows = []
    for b, j in data.items():
        rows.append([b, ok(j["pass"]), ", ".join(f"{c.replace('ocsel__lsdl', '')} {ok(cd['pass'])}"
                                                 for c, cd in j["cells"].items()), f"{j['wall_s']:.0f} s"])
    L.append(table(["bench", "result", "per cell", "wall"], rows))

    def sect(b, title):
        if b not in data:
            return None
        j = data[b]
        L.append(f"## {title}\n\nLimit: {j['limit']}.\n")
        L.append(f"![{b}]({img_rel}/{b}.png)\n")
        return j

    j = sect("function", "1. Function")
    if j:
        rows = []
        for c, cd in j["cells"].items():
            for r, x in cd["corners"].items():
                rows.append([c, r, cond(j, r), t(x["dfall"]), t(x["drise"]), t(x["precharge"]),
                             t(x["dfall_off"]), ok(x["pass"]) + ("" if x["pass"] else f" {(x['fail_op'] + x['fail_off'])[:2]}")])
        L.append("Vectors: every ordered pair (" + "; ".join(f"{c}: {' '.join(cd['vectors'])}" for c, cd in j["cells"].items()) + ").\n")
        L.append(table(["cell", "corner", "condition", "CLK->Q_N fall (op)", "CLK->Q_N rise (op)",
                        "precharge (op)", "fall, feedback off", "result"], rows))
    j = sect("glitch", "2. Glitch")
    if j:
        L.append(table(["cell", "corner", "condition", "glitch op (% VDD)", "glitch off (% VDD)", "result"],
                       [[c, r, cond(j, r), f"{100 * x['glitch_op']:.2f}", f"{100 * x['glitch_off']:.2f}", ok(x["pass"])]
                        for c, cd in j["cells"].items() for r, x in cd["corners"].items()]))
    j = sect("hold", "3. Hold")
    if j:
        rows = []
        for c, cd in j["cells"].items():
            for r, per in cd["corners"].items():
                for v, x in per.items():
                    # one row per watched node (a basic latch: its one node, dyn)
                    nodes = x.get("nodes") or {"dyn": dict(dynrec=x["dynrec"], dynmin=x["dynmin"],
                                                           dynend=x["dynend"])}
                    for k, (lab, y) in enumerate(nodes.items()):
                        first = k == 0
                        rows.append([c, r, cond(j, r), v, lab,
                                     ((">= " if x["held_full"] else "") + t(x["hold"])) if first else "",
                                     t(y["dynrec"]) if y.get("dynrec") and y["dynrec"] < j["tlong"] else "-",
                                     "-" if y["dynmin"] is None else f"{y['dynmin']:.3f}",
                                     "-" if y["dynend"] is None else f"{y['dynend']:.3f}",
                                     (ok(x["pass"]) + ("" if x["pass"] else " " + "; ".join(x["fails"])))
                                     if first else ""])
        L.append(table(["cell", "corner", "condition", "inputs", "node", "Q_N held", "node back at 0.9 VDD after",
                        "node min from 10 ns (V)", "node at end (V)", "result"], rows))
        rows = []
        for c, cd in j["cells"].items():
            per_node = cd.get("response_nodes") or ({"dyn": cd["response"]} if cd.get("response") else {})
            for lab, per in per_node.items():
                rows += [[c, lab, r, t(x["i_b0"], "A"), t(x["i_bvdd"], "A"), f"{x['ratio']:.3g}", ok(x["pass"])]
                         for r, x in per.items()]
        if rows:
            L.append("Minder response (CLK high, that node's tree on and every other tree off, so that node alone is low):\n")
            L.append(table(["cell", "node", "corner", "I(bias 0)", "I(bias VDD)", "ratio", "result"], rows))
        L.append("Longest hold measured (Q_N kept its state; shortest over corners and vectors; `>=` = held for "
                 "the whole run): " + ", ".join(f"{c} {'>= ' if cd.get('longest_hold_full') else ''}"
                                                f"{t(cd['longest_hold'])}" for c, cd in j["cells"].items())
                 + ". \"dyn back at 0.9 VDD after\": when dyn, pulled down at the clock edge by out_b, "
                 "rose through 0.9 VDD again (- = never below it).\n")
    j = sect("window", "4. Minder/keeper bias window")
    if j:
        rows = []
        for c, cd in j["cells"].items():
            for r, x in cd["corners"].items():
                blo = "-" if x["bias_lo"] is None else f"{x['bias_lo']:.2f}"
                bhi = "-" if x["bias_hi"] is None else f"{x['bias_hi']:.2f}"
                rows.append([c, r, cond(j, r), edge(x["hold_edge"]), edge(x["speed_edge"]), edge(x["func_edge"]),
                             f"{blo} .. {bhi}", t(x["dfall_off"]), ok(x["pass"])])
        L.append(table(["cell", "corner", "condition", "hold edge (VDD-bias >=)", "speed edge (VDD-bias <=)",
                        "functional to", "bias window (V)", "fall, feedback off", "op inside"], rows))
        for c, cd in j["cells"].items():
            if cd["common"]:
                hi = edge(cd["common_hi"])
                sug = f"; a bias inside every corner's window: VDD - {cd['suggested']:.2f} V" if cd["suggested"] is not None else ""
                L.append(f"- `{c}`: common window VDD - bias {cd['common_lo']:.2f} .. {hi} V{sug}.")
            else:
                L.append(f"- `{c}`: **no common window**: gap {cd['gap']:.2f} V "
                         f"(largest hold edge {cd['common_lo']:.2f} V > smallest speed edge {edge(cd['common_hi'])} V).")
        if len(j["cells"]) > 1:     # one VBIAS for every cell
            lo = max(cd["common_lo"] for cd in j["cells"].values())
            hi = min(cd["common_hi"] for cd in j["cells"].values())
            if lo <= hi:
                mid = f"; middle VDD - {(lo + hi) / 2:.2f} V" if math.isfinite(hi) else ""
                L.append(f"- all cells: common window VDD - bias {lo:.2f} .. {edge(hi)} V{mid}.")
            else:
                L.append(f"- all cells: **no common window**, gap {lo - hi:.2f} V.")
        L.append("")
    j = sect("mc", "5. Mismatch Monte Carlo at the operating bias")
    if j:
        rows = [[c, r, cond(j, r), x["section"], x["samples"], x["seed"], f"{x['both_pass']}/{x['samples']}",
                 x["hold_pass"], x["speed_pass"], "-" if x["slowdown_max"] is None else f"{x['slowdown_max']:.3f}",
                 ok(x["pass"])]
                for c, cd in j["cells"].items() for r, x in cd["corners"].items()]
        L.append(table(["cell", "corner", "condition", "models", "samples", "seed", "yield", "hold ok",
                        "speed ok", "worst fall op/off", "result"], rows))
    j = sect("keeper", "6. Keeper strength (current injected into each dynamic node)")
    if j:
        rows = []
        for c, cd in j["cells"].items():
            per_node = cd.get("nodes") or {"dyn": cd["corners"]}
            for lab, nd in per_node.items():
                for r, x in nd.items():
                    rows.append([c, lab, r, cond(j, r), t(x.get("i_hold_min"), "A") if "i_hold_min" in x else "",
                                 t(x.get("i_eval_max"), "A") if "i_eval_max" in x else ""])
        L.append(table(["cell", "node", "corner", "condition", "I_hold_min", "I_eval_max"], rows))
        for c, cd in j["cells"].items():
            m = cd["margin"]
            L.append(f"- `{c}`: I_hold_min {t(cd['i_hold_min'], 'A')} (worst leaky), I_eval_max "
                     f"{t(cd['i_eval_max'], 'A')} (worst slow): margin {'-' if m is None else t(m, '')} -> {ok(cd['pass'])}")
        L.append("")
    j = sect("pulse", "7. Minimum clock pulse widths")
    if j:
        rows = []
        for c, cd in j["cells"].items():
            for r, x in cd["corners"].items():
                def w(m):
                    v = x[f"min_{m}"]
                    return "none passes" if v is None else ("<= " if x["at_floor"][m] else "") + t(v)
                rows.append([c, r, cond(j, r), w("high"), w("low"), ok(x["pass"])])
        L.append(table(["cell", "corner", "condition", "min clock-high", "min clock-low", "result"], rows))
        L.append("`<=`: the shortest pulse tested passed (40 ps at VDD/2 is a triangle with 40 ps edges).\n")
    L.append("## Runtimes\n")
    L.append(", ".join(f"{b} {j['wall_s']:.0f} s" for b, j in data.items())
             + f"; total {sum(j['wall_s'] for j in data.values()):.0f} s (at most {_procs(data)} ngspice processes).\n")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ocsel.studies.lsdl_margins_report")
    ap.add_argument("--in", dest="src", default=os.path.join("build", "lsdl"))
    ap.add_argument("--out", default=os.path.join("reports", "lsdl_latch.md"))
    a = ap.parse_args(argv)
    data = load(a.src)
    if not data:
        raise SystemExit(f"no bench JSON in {a.src}: run python -m ocsel.studies.lsdl_margins first")
    img = os.path.join(os.path.dirname(a.out) or ".", "lsdl")
    os.makedirs(img, exist_ok=True)
    for b in data:
        png = os.path.join(a.src, f"{b}.png")
        if os.path.exists(png):
            shutil.copyfile(png, os.path.join(img, f"{b}.png"))
    text = render(data, "lsdl")
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, a.out)
    print(f"wrote {a.out} ({len(data)} benches)")


if __name__ == "__main__":
    main()
