"""Post-extraction simulation of one cell against its Verilog model.

python -m ocsel.signoff.function CELL NETLIST VERILOG OUTDIR [--corners tt_025C_1v80,ss_100C_1v60]

Logic cells: Icarus Verilog evaluates the model on every input vector;
ngspice applies the same vectors (one session per corner) to the extracted
netlist with parasitics and a 5 fF load on each output, and samples each
output at the end of its vector.  Pass: every output within MARGIN x VDD
of the rail the model asks for.

LSDL latches: the clocked bench of the sequential cells with VBIAS held
at the cell's bias (VPWR - 0.5 V minder, - 0.7 V keeper: ocsel/cells/lsdl.py); Q_N checked after each rising clock and again while it
holds in the next clock-low phase.

Cells without logic (tap, fill): a DC test on the extracted netlist:
supply current below 1 nA with VPWR/VPB at VDD and VGND/VNB at 0, the
supplies and wells not shorted together, and for a tap both wells tied
(the nwell belongs to VPWR and the substrate to VGND in Magic's .ext).
"""
from __future__ import annotations

import argparse
import itertools
import json
import os
import re
import subprocess

from .. import library, spice

MARGIN = 0.10          # outputs must be within 10 % of VDD from the rail
T_VEC = 2.0e-9         # each vector is held this long
T_EDGE = 50e-12
C_LOAD = 5e-15
I_LEAK_MAX = 1e-9


def verilog_truth(cell: str, verilog: str, inputs, outputs, rundir: str) -> dict:
    """{input tuple: {out: 0/1}} from the Verilog model, by Icarus."""
    os.makedirs(rundir, exist_ok=True)
    n = len(inputs)
    tb = [f"`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {i};" for i in inputs] + [f"  wire {o};" for o in outputs]
    conns = ", ".join(f".{p}({p})" for p in list(inputs) + list(outputs))
    tb += [f"  {cell} dut ({conns});", "  integer k;", "  initial begin",
           f"    for (k = 0; k < {2 ** n}; k = k + 1) begin"]
    tb += [f"      {i} = k[{n - 1 - j}];" for j, i in enumerate(inputs)]
    fmt = " ".join(["%b"] * (n + len(outputs)))
    tb += ["      #1;", f'      $display("VEC {fmt}", {", ".join(list(inputs) + list(outputs))});',
           "    end", "    $finish;", "  end", "endmodule"]
    tbf = os.path.join(rundir, "tb.v")
    open(tbf, "w").write("\n".join(tb) + "\n")
    exe = os.path.join(rundir, "tb.vvp")
    p = subprocess.run(["iverilog", "-o", exe, tbf, verilog], capture_output=True, text=True)
    if p.returncode:
        raise SystemExit(f"iverilog failed on {verilog}:\n{p.stderr}")
    out = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True).stdout
    truth = {}
    for ln in out.splitlines():
        if ln.startswith("VEC "):
            bits = ln.split()[1:]
            if any(b not in "01" for b in bits):
                raise SystemExit(f"{cell}: Verilog model gives X/Z for vector {bits[:n]}")
            truth[tuple(int(b) for b in bits[:n])] = {o: int(b) for o, b in zip(outputs, bits[n:])}
    if len(truth) != 2 ** n:
        raise SystemExit(f"{cell}: Verilog model produced {len(truth)} of {2 ** n} vectors")
    return truth


def pwl(values, vdd):
    pts, t = [], 0.0
    prev = values[0]
    pts.append((0.0, prev * vdd))
    for v in values[1:]:
        t += T_VEC
        pts += [(t, prev * vdd), (t + T_EDGE, v * vdd)]
        prev = v
    return " ".join(f"{a:.4g} {b:.4g}" for a, b in pts)


def logic_bench(cell, netlist, inputs, outputs, truth, corner):
    section, temp, vdd = spice.CORNERS[corner]
    vecs = list(itertools.product([0, 1], repeat=len(inputs)))
    # visit every vector, then revisit in reverse so each output is seen
    # after both a rising and a falling input history
    order = vecs + vecs[::-1][1:]
    ports = spice.subckt_ports(netlist, cell)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    nodes.update({p: p.lower() for p in list(inputs) + list(outputs)})
    missing = [p for p in ports if p not in nodes]
    if missing or any(p not in ports for p in list(inputs) + list(outputs)):
        raise SystemExit(f"{netlist}: ports {ports} do not match the cell's pins")
    lines = [f"* {cell} functional bench at {corner}",
             f'.include "{spice.models(section)}"', f'.include "{os.path.abspath(netlist)}"',
             f".temp {temp}", f"Vpwr vpwr 0 {vdd}",
             f"Xdut {' '.join(nodes[p] for p in ports)} {cell}"]
    for j, i in enumerate(inputs):
        lines.append(f"V{i} {i.lower()} 0 PWL({pwl([v[j] for v in order], vdd)})")
    for o in outputs:
        lines.append(f"C{o} {o.lower()} 0 {C_LOAD}")
    tstop = T_VEC * len(order)
    lines += [".control", f"tran 5p {tstop:.4g}"]
    for k in range(len(order)):
        t = (k + 1) * T_VEC - 20e-12
        for o in outputs:
            lines.append(f"meas tran m_{o}_{k} FIND v({o.lower()}) AT={t:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", order, vdd


def check_logic(cell, netlist, verilog, outdir, corners):
    s = library.spec(cell)
    truth = verilog_truth(cell, verilog, s.inputs, s.outputs, os.path.join(outdir, "verilog"))
    res = {}
    for corner in corners:
        deck, order, vdd = logic_bench(cell, netlist, s.inputs, s.outputs, truth, corner)
        out = spice.run(deck, os.path.join(outdir, corner), "func")
        vals = {m.group(1): float(m.group(2)) for m in
                re.finditer(r"^(m_\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
        fails, worst = [], vdd
        for k, vec in enumerate(order):
            for o in s.outputs:
                key = f"m_{o.lower()}_{k}"
                if key not in vals:
                    raise RuntimeError(f"{cell} {corner}: measurement {key} missing")
                v, want = vals[key], truth[vec][o]
                margin = (vdd - v) if want else v      # distance from the wanted rail
                worst = min(worst, MARGIN * vdd - margin)
                if margin > MARGIN * vdd:
                    fails.append(f"{o}={v:.3f} V for {dict(zip(s.inputs, vec))}, model says {want}")
        res[corner] = {"vectors": len(order), "pass": not fails, "fails": fails[:8],
                       "worst_slack_V": round(worst, 4)}
    return res


T_CLK = 4.0e-9         # clock period of the sequential bench
SEQ_PATTERN = [0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0]


def seq_stimulus(data_inputs):
    """Per cycle, one value per data input: every input walks SEQ_PATTERN,
    shifted so that inputs differ from each other."""
    return [tuple(SEQ_PATTERN[(k + 3 * j) % len(SEQ_PATTERN)] for j in range(len(data_inputs)))
            for k in range(len(SEQ_PATTERN))]


def verilog_seq(cell, verilog, clock, data, outputs, cycles, rundir):
    """Outputs of the Verilog model sampled at the end of each cycle
    (None where the model gives X).  Timing as in seq_bench."""
    os.makedirs(rundir, exist_ok=True)
    T = T_CLK * 1e9
    tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {clock};"]
    tb += [f"  reg {d};" for d in data] + [f"  wire {o};" for o in outputs]
    conns = ", ".join(f".{p}({p})" for p in [clock, *data, *outputs])
    tb += [f"  {cell} dut ({conns});", "  initial begin", f"    {clock} = 0;"]
    for k, vec in enumerate(cycles):
        tb.append(f"    #{0.1 * T if k == 0 else 0.6 * T:g};")
        tb += [f"    {d} = {v};" for d, v in zip(data, vec)]
        tb += [f"    #{0.4 * T:g}; {clock} = 1;", f"    #{0.45 * T:g};"]
        tb.append(f'    $display("SEQ {k} ' + " ".join(["%b"] * len(outputs)) + f'", {", ".join(outputs)});')
        tb.append(f"    #{0.05 * T:g}; {clock} = 0;")
    tb += ["    $finish;", "  end", "endmodule"]
    tbf = os.path.join(rundir, "tb_seq.v")
    open(tbf, "w").write("\n".join(tb) + "\n")
    exe = os.path.join(rundir, "tb_seq.vvp")
    p = subprocess.run(["iverilog", "-o", exe, tbf, verilog], capture_output=True, text=True)
    if p.returncode:
        raise SystemExit(f"iverilog failed on {verilog}:\n{p.stderr}")
    out = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True).stdout
    res = {}
    for ln in out.splitlines():
        if ln.startswith("SEQ "):
            f = ln.split()
            res[int(f[1])] = {o: (int(b) if b in "01" else None) for o, b in zip(outputs, f[2:])}
    if len(res) != len(cycles):
        raise SystemExit(f"{cell}: Verilog model produced {len(res)} of {len(cycles)} cycles")
    return res


def seq_bench(cell, netlist, clock, data, outputs, cycles, corner, bias=None, hold=False):
    """Cycle k: data set at k*T + 0.1T, clock rises at k*T + 0.5T, outputs
    sampled at k*T + 0.95T, clock falls at (k+1)*T.  bias: {pin: volts
    below VPWR} held constant (LSDL VBIAS); hold: also sample each output at
    k*T + 0.45T (clock low, inputs already changed) as m_<out>_h<k>."""
    section, temp, vdd = spice.CORNERS[corner]
    bias = bias or {}
    ports = spice.subckt_ports(netlist, cell)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    nodes.update({p: p.lower() for p in [clock, *data, *outputs, *bias]})
    if set(ports) != set(nodes):
        raise SystemExit(f"{netlist}: ports {ports} do not match the cell's pins")
    T, e = T_CLK, T_EDGE
    clk = [(0.0, 0.0)]
    for k in range(len(cycles)):
        t = k * T
        clk += [(t + 0.5 * T, 0.0), (t + 0.5 * T + e, vdd), (t + T, vdd), (t + T + e, 0.0)]
    lines = [f"* {cell} clocked bench at {corner}",
             f'.include "{spice.models(section)}"', f'.include "{os.path.abspath(netlist)}"',
             f".temp {temp}", f"Vpwr vpwr 0 {vdd}",
             f"Xdut {' '.join(nodes[p] for p in ports)} {cell}",
             f"V{clock} {clock.lower()} 0 PWL(" + " ".join(f"{a:.4g} {b:.4g}" for a, b in clk) + ")"]
    for b, dv in bias.items():
        lines.append(f"V{b} {b.lower()} 0 {vdd - dv:.4g}")
    for j, d in enumerate(data):
        pts, prev = [(0.0, cycles[0][j] * vdd)], cycles[0][j]
        for k, vec in enumerate(cycles[1:], 1):
            t = k * T + 0.1 * T
            pts += [(t, prev * vdd), (t + e, vec[j] * vdd)]
            prev = vec[j]
        lines.append(f"V{d} {d.lower()} 0 PWL(" + " ".join(f"{a:.4g} {b:.4g}" for a, b in pts) + ")")
    for o in outputs:
        lines.append(f"C{o} {o.lower()} 0 {C_LOAD}")
    lines += [".control", f"tran 5p {len(cycles) * T:.4g}"]
    for k in range(len(cycles)):
        for o in outputs:
            lines.append(f"meas tran m_{o.lower()}_{k} FIND v({o.lower()}) AT={k * T + 0.95 * T:.6g}")
            if hold and k:
                lines.append(f"meas tran m_{o.lower()}_h{k} FIND v({o.lower()}) AT={k * T + 0.45 * T:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def check_seq(cell, netlist, verilog, outdir, corners, hold=False, tag="seq"):
    """Clocked bench against the Verilog model: Q after each rising clock
    (k*T + 0.95T); with `hold`, again late in the following clock-low phase
    (k*T + 0.45T, inputs already changed), where it must still hold.  The pins
    come from the cell's port table: its clock, its data inputs, and its bias
    pins held at DC at the cell's bias (volts below VPWR)."""
    s = library.spec(cell)
    clock, data = s.clock, list(s.data)
    if clock is None:
        raise SystemExit(f"{cell}: the clocked bench needs a clock port in the port table")
    bias = {p: -dv for p, dv in s.bias.items()}
    cycles = seq_stimulus(data)
    want = verilog_seq(cell, verilog, clock, data, s.outputs, cycles, os.path.join(outdir, "verilog"))
    res = {}
    for corner in corners:
        deck, vdd = seq_bench(cell, netlist, clock, data, s.outputs, cycles, corner,
                              bias=bias, hold=hold)
        out = spice.run(deck, os.path.join(outdir, corner), tag)
        vals = {m.group(1): float(m.group(2)) for m in
                re.finditer(r"^(m_\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
        fails, worst, checked = [], vdd, 0
        for k in range(len(cycles)):
            for o in s.outputs:
                samples = [(f"m_{o.lower()}_{k}", want[k][o], "")]
                if hold:
                    samples[0] = (samples[0][0], samples[0][1], " after the edge")
                    samples.append((f"m_{o.lower()}_h{k}", want[k - 1][o] if k else None, " held"))
                for key, w, what in samples:
                    if w is None:
                        continue
                    v = vals.get(key)
                    if v is None:
                        raise RuntimeError(f"{cell} {corner}: measurement {key} of {o} in cycle {k} missing")
                    checked += 1
                    margin = (vdd - v) if w else v
                    worst = min(worst, MARGIN * vdd - margin)
                    if margin > MARGIN * vdd:
                        fails.append(f"cycle {k}{what}: {o}={v:.3f} V, model says {w}")
        need = 2 * (len(cycles) - 1) if hold else len(cycles) - 1
        if checked < need:
            fails.append(f"only {checked} samples were defined by the model")
        res[corner] = {"vectors": checked, "pass": not fails, "fails": fails[:8],
                       "worst_slack_V": round(worst, 4)}
        if bias:
            res[corner].update({f"{p.lower()}_below_vpwr_V": v for p, v in bias.items()})
    return res


def check_lsdl(cell, netlist, verilog, outdir, corners):
    """LSDL latch: check_seq (its bias pin held at the cell's bias) with the
    output checked again late in the next clock-low phase."""
    return check_seq(cell, netlist, verilog, outdir, corners, hold=True, tag="lsdl")


def ext_nodes(extfile: str) -> tuple[set, str | None]:
    nodes, sub = set(), None
    for ln in open(extfile):
        m = re.match(r'(node|substrate)\s+"([^"]+)"', ln)
        if m:
            nodes.add(m.group(2))
            if m.group(1) == "substrate":
                sub = m.group(2)
    return nodes, sub


def check_dc(cell, netlist, verilog, outdir, corners=None):
    """Cells without logic: a DC test (the Verilog model and corners are not used)."""
    s = library.spec(cell)
    ports = spice.subckt_ports(netlist, cell)
    probs = []
    if re.search(r"^X", open(netlist).read(), re.M):
        probs.append("cell without logic contains devices")
    extfile = os.path.join(os.path.dirname(netlist), f"{cell}.ext")
    nodes, sub = ext_nodes(extfile)
    if not s.kind.wells:   # a tap: the wells belong to the rails
        if sub != "VGND":
            probs.append(f"substrate belongs to {sub!r}, not VGND: p-tap not tied")
        if nodes != {"VPWR", "VGND"}:
            probs.append(f"nodes {sorted(nodes)}: the nwell is not tied to VPWR")
        want = {"VPWR", "VGND"}
    else:
        want = {"VPWR", "VGND", "VPB", "VNB"}
        if not want <= nodes:
            probs.append(f"nodes {sorted(nodes)}: supplies or wells merged")
    if set(ports) != want:
        probs.append(f"ports {ports}, expected {sorted(want)}")
    vdd = spice.CORNERS["tt_025C_1v80"][2]
    volt = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    deck = [f"* {cell} DC supply test", f'.include "{os.path.abspath(netlist)}"']
    for p in ports:
        deck.append(f"V{p} n_{p.lower()} 0 {volt.get(p, 0.0)}")
    deck += [f"Xdut {' '.join('n_' + p.lower() for p in ports)} {cell}", ".control", "op"]
    deck += [f"print i(V{p})" for p in ports] + [".endc", ".end"]
    out = spice.run("\n".join(deck) + "\n", os.path.join(outdir, "dc"), "dc")
    cur = [abs(float(m.group(1))) for m in re.finditer(r"^i\(v\w+\)\s*=\s*([-+0-9.eE]+)", out, re.M)]
    if len(cur) != len(ports):
        probs.append("supply currents not reported")
    elif max(cur) > I_LEAK_MAX:
        probs.append(f"supply current {max(cur):.3g} A > {I_LEAK_MAX} A")
    return {"dc": {"pass": not probs, "fails": probs,
                   "max_supply_current_A": max(cur) if cur else None}}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell"); ap.add_argument("netlist"); ap.add_argument("verilog"); ap.add_argument("outdir")
    ap.add_argument("--corners", default="tt_025C_1v80,ss_100C_1v60")
    a = ap.parse_args()
    s = library.spec(a.cell)
    res = s.kind.signoff_sim(s, a.netlist, a.verilog, a.outdir, a.corners.split(","))
    ok = all(r["pass"] for r in res.values())
    with open(os.path.join(a.outdir, "sim.json"), "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    print(json.dumps(res, sort_keys=True))
    raise SystemExit(0 if ok else 1)


if __name__ == "__main__":
    main()
