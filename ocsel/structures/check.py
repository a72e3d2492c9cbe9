"""Fast checks of a test structure's generated netlist (no layout, no flow).

python -m ocsel.structures.check NAME [--work DIR]

compare   the generated structural Verilog against the hand schematic
          cells/NAME/NAME.spice: the same instances, each of the same cell, the
          same connectivity (every net as the set of instance pins and ports it
          joins; net names may differ), every cell's supply and well pins on the
          structure's rails
logic     the generated netlist in iverilog with our cells' Verilog models
          cells/<cell>/<cell>.v against the hand model cells/NAME/NAME.v, on one
          testbench: EN = 0 (OUT held), EN = 1 (OUT toggles), EN = 0 again.
          The cells' models have no delay, so a ring of them with EN = 1 has no
          next time step (the simulator loops at one instant): the models are run
          as they are with EN = 0 only, and with EN = 1 as unit-delay copies (each
          `assign` of a model given `#1`, the text otherwise the model's), where
          the half period must be exactly the loop's stage count (N + 1 units).
Exit 1 naming every difference.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile

from .. import library
from ..block import netlist
from ..spice import subckt_ports

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELL_DIR = os.path.join(ROOT, "cells")

# ---------------------------------------------------------------- connectivity


def read_spice(path: str, top: str, cell_dir: str = CELL_DIR):
    """(ports, [(cell, inst, {pin: net})]) of `.subckt top` in a hand schematic; the
    pins of each X line follow the .subckt line of the cell's own schematic."""
    ports = subckt_ports(path, top)
    lines, inside = [], False
    for ln in open(path).read().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
            continue
        lines.append(ln)
    insts = []
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == top
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not t[0].upper().startswith("X"):
            raise SystemExit(f"{path}: {top} holds a line that is no subcircuit instance: {ln.strip()}")
        toks = [x for x in t[1:] if "=" not in x]
        cell, nets = toks[-1], toks[:-1]
        sp = os.path.join(cell_dir, cell, f"{cell}.spice")
        pins = subckt_ports(sp, cell)
        if len(pins) != len(nets):
            raise SystemExit(f"{path}: {t[0]} has {len(nets)} nets, {cell} has {len(pins)} pins {pins}")
        insts.append((cell, t[0][1:], dict(zip(pins, nets))))
    return ports, insts


def groups(ports, insts, pins_of=None) -> set:
    """Every net as a frozenset of (instance, pin) and ('port', name); pins_of(cell)
    limits the pins taken into account (default: all)."""
    nets = {}
    for cell, inst, pins in insts:
        for pin, net in pins.items():
            if pins_of is not None and pin not in pins_of(cell):
                continue
            nets.setdefault(net, set()).add((inst, pin))
    for p in ports:
        nets.setdefault(p, set()).add(("port", p))
    return {frozenset(v) for v in nets.values()}


def _signal_pins(cell: str) -> set:
    c = library.spec(cell)
    return set(c.inputs) | set(c.outputs)


def _rail_of(cell: str, pin: str) -> str | None:
    """The structure rail a supply or well pin of cell must be on."""
    role = library.spec(cell).port(pin).role
    if role == "power" or (role == "well" and pin == "VPB"):
        return "VPWR"
    if role == "ground" or (role == "well" and pin == "VNB"):
        return "VGND"
    return None


def _show(g) -> str:
    return "{" + ", ".join(sorted(f"{a}.{b}" if a != "port" else f"port {b}" for a, b in g)) + "}"


def compare(verilog: str, top: str, schematic: str, cell_dir: str = CELL_DIR) -> list[str]:
    """Differences between the generated netlist and the hand schematic (empty: none)."""
    vports, vinsts = netlist.parse(verilog, top)
    sports, sinsts = read_spice(schematic, top, cell_dir)
    probs = []
    rails = ["VPWR", "VGND"]
    if sorted(sports) != sorted(vports + rails):
        probs.append(f"ports: schematic {sports}, netlist {vports} + {rails}")
    v = {i: c for c, i, _ in vinsts}
    s = {i: c for c, i, _ in sinsts}
    for i in sorted(set(v) - set(s)):
        probs.append(f"instance {i} ({v[i]}) is not in the schematic")
    for i in sorted(set(s) - set(v)):
        probs.append(f"instance {i} ({s[i]}) of the schematic is not in the netlist")
    for i in sorted(set(v) & set(s)):
        if v[i] != s[i]:
            probs.append(f"instance {i}: {v[i]} in the netlist, {s[i]} in the schematic")
    for c, i, pins in vinsts:
        want = _signal_pins(c)
        if set(pins) != want:
            probs.append(f"netlist instance {i} ({c}) connects {sorted(pins)}, the cell's signal pins are {sorted(want)}")
    for c, i, pins in sinsts:
        for pin, net in pins.items():
            rail = _rail_of(c, pin)
            if rail and net != rail:
                probs.append(f"schematic instance {i} ({c}): {pin} on {net}, not on {rail}")
    gv = groups(vports, vinsts, _signal_pins)
    gs = groups(sports, sinsts, _signal_pins)
    gs = {g for g in gs if not g <= {("port", r) for r in rails}}
    for g in sorted(gv - gs, key=_show):
        probs.append(f"net {_show(g)} of the netlist is not a net of the schematic")
    for g in sorted(gs - gv, key=_show):
        probs.append(f"net {_show(g)} of the schematic is not a net of the netlist")
    return probs


# ---------------------------------------------------------------- logic

EN_RISE_NS, EN_FALL_NS, STOP_NS = 200, 800, 1000
SETTLE_NS = 50


def testbench(top: str, hold_only: bool) -> str:
    """EN = 0 from 0; unless hold_only, EN = 1 at EN_RISE_NS and 0 at EN_FALL_NS.
    Prints every OUT change as `OUT <time ps> <value>`."""
    stop = EN_RISE_NS if hold_only else STOP_NS
    sched = "" if hold_only else f"    #{EN_RISE_NS} EN = 1'b1;\n    #{EN_FALL_NS - EN_RISE_NS} EN = 1'b0;\n"
    return (f"`timescale 1ns / 1ps\nmodule tb;\n  reg EN;\n  wire OUT;\n  {top} dut (.EN(EN), .OUT(OUT));\n"
            "  always @(OUT) $display(\"OUT %0d %b\", $realtime * 1000, OUT);\n"
            f"  initial begin\n    EN = 1'b0;\n{sched}  end\n"
            f"  initial begin #{stop}; $display(\"END %0d\", $realtime * 1000); $finish; end\nendmodule\n")


def unit_delay(model: str) -> str:
    """A cell model with `#1` on every continuous assignment (unit delay per cell)."""
    out, n = re.subn(r"\bassign\s+(?!#)", "assign #1 ", model)
    if not n:
        raise SystemExit("a cell model without a continuous assignment cannot be given a unit delay")
    return out


def run_iverilog(files: list[str], top: str, work: str, hold_only: bool, name: str) -> list[tuple[int, str]]:
    """[(time ps, value)] of OUT; the END line must be reached."""
    os.makedirs(work, exist_ok=True)
    tb = os.path.join(work, f"{name}_tb.v")
    open(tb, "w").write(testbench(top, hold_only))
    exe = os.path.join(work, f"{name}.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", exe, tb, *files], capture_output=True, text=True)
    if p.returncode:
        raise SystemExit(f"iverilog failed on {files}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, cwd=work)
    open(os.path.join(work, f"{name}.log"), "w").write(p.stdout + p.stderr)
    if p.returncode or "END" not in p.stdout:
        raise SystemExit(f"vvp {exe} failed (rc {p.returncode}):\n{p.stdout[-800:]}{p.stderr[-800:]}")
    return [(int(t), v) for t, v in re.findall(r"^OUT (\d+) (\S+)$", p.stdout, re.M)]


def windows(ev: list[tuple[int, str]], hold_only: bool) -> dict:
    """OUT in each window after SETTLE_NS: the value at its start and the changes in it."""
    def value_at(t):
        v = "x"
        for te, ve in ev:
            if te <= t:
                v = ve
        return v
    ws = {"hold": (SETTLE_NS, EN_RISE_NS)}
    if not hold_only:
        ws |= {"run": (EN_RISE_NS + SETTLE_NS, EN_FALL_NS), "hold_again": (EN_FALL_NS + SETTLE_NS, STOP_NS)}
    out = {}
    for k, (a, b) in ws.items():
        a, b = a * 1000, b * 1000
        out[k] = {"start": value_at(a), "changes": [(t, v) for t, v in ev if a < t < b]}
    return out


def judge(ev, hold_only: bool, half_period_ps: int | None = None) -> list[str]:
    """OUT held at 1 with EN = 0; with EN = 1 alternating 0/1 (no x), at least 4 changes,
    and, when half_period_ps is given, every change exactly that far from the last one."""
    w = windows(ev, hold_only)
    probs = []
    for k in ("hold", "hold_again"):
        if k not in w:
            continue
        if w[k]["start"] != "1" or w[k]["changes"]:
            probs.append(f"EN = 0 ({k}): OUT {w[k]['start']} with {len(w[k]['changes'])} changes, "
                         "expected held at 1")
    if "run" in w:
        ch = w["run"]["changes"]
        vals = [v for _, v in ch]
        if len(ch) < 4:
            probs.append(f"EN = 1: OUT changed {len(ch)} times, expected it to toggle")
        if any(v not in ("0", "1") for v in vals) or any(a == b for a, b in zip(vals, vals[1:])):
            probs.append(f"EN = 1: OUT does not alternate 0/1: {vals[:8]}")
        if half_period_ps is not None:
            gaps = sorted({b[0] - a[0] for a, b in zip(ch, ch[1:])})
            if gaps != [half_period_ps]:
                probs.append(f"EN = 1: half periods {gaps} ps, expected exactly {half_period_ps} ps "
                             "(one unit per stage of the loop)")
    return probs


def first_after_enable(ev) -> str | None:
    """OUT's first new value after EN rises."""
    later = [v for t, v in ev if t > EN_RISE_NS * 1000]
    return later[0] if later else None


def logic(name: str, work: str, verilog: str | None = None, stages: int | None = None) -> dict:
    """Run the model and the generated netlist (or `verilog`, a netlist of module
    `name`, whose loop has `stages` inverters: default the variant's); return
    {'problems': [...], ...}."""
    from . import design
    c = library.STRUCTURES[name]
    os.makedirs(work, exist_ok=True)
    if verilog is None:
        verilog = os.path.join(work, f"{name}.v")
        open(verilog, "w").write(design.netlist_text(c))
    _, insts = netlist.parse(verilog, name)
    cells = sorted({ce for ce, _, _ in insts})
    models = [os.path.join(CELL_DIR, ce, f"{ce}.v") for ce in cells]
    udir = os.path.join(work, "unit_delay")
    os.makedirs(udir, exist_ok=True)
    umodels = []
    for m in models:
        u = os.path.join(udir, os.path.basename(m))
        open(u, "w").write(unit_delay(open(m).read()))
        umodels.append(u)
    model = os.path.join(CELL_DIR, name, f"{name}.v")
    stages = stages or dict(c.params)["stages"]
    ev_model = run_iverilog([model], name, work, False, "model")
    ev_hold = run_iverilog([verilog, *models], name, work, True, "netlist_zero_delay")
    ev_unit = run_iverilog([verilog, *umodels], name, work, False, "netlist_unit_delay")
    probs = [f"model: {p}" for p in judge(ev_model, False)]
    probs += [f"netlist (cell models): {p}" for p in judge(ev_hold, True)]
    probs += [f"netlist (unit-delay cell models): {p}" for p in judge(ev_unit, False, (stages + 1) * 1000)]
    fm, fu = first_after_enable(ev_model), first_after_enable(ev_unit)
    if fm != fu:
        probs.append(f"after EN rises OUT goes first to {fu} in the netlist, to {fm} in the model")
    return {"problems": probs, "events": {"model": len(ev_model), "zero_delay": len(ev_hold),
                                          "unit_delay": len(ev_unit)}}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("name")
    ap.add_argument("--work")
    a = ap.parse_args()
    from . import design
    c = library.STRUCTURES.get(a.name) or sys.exit(f"not a test structure: {a.name}")
    work = a.work or tempfile.mkdtemp(prefix=f"{a.name}_")
    v = os.path.join(work, f"{a.name}.v")
    os.makedirs(work, exist_ok=True)
    open(v, "w").write(design.netlist_text(c))
    probs = compare(v, a.name, os.path.join(CELL_DIR, a.name, f"{a.name}.spice"))
    probs += logic(a.name, work, v)["problems"]
    for p in probs:
        print(p)
    print(f"{a.name}: {'OK' if not probs else f'{len(probs)} problems'} (work {work})")
    sys.exit(1 if probs else 0)


if __name__ == "__main__":
    main()
