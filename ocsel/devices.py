"""Device plans: the devices of a generated cell, one table per cell.

Each family module (ocsel/cells/<family>.py) holds `PLANS`, one `Plan` per
cell that has devices: a table of the cell's transistors as its hand
schematic cells/<cell>/<cell>.spice names them,

    name     model     W     L  d      g      s       b
    XFOOT    NFET      0.84  L  "nf"   "CLK"  "VGND"  "VNB"

The generator draws the table: each gate column of the cell's column plan
names its device (token g:NET:XDEV, ocsel/stack.py), the builder takes the
width from the row and checks the row against the columns (the gate net, the
strip, the source/drain nets beside the gate, every row drawn once).  A
finger is a device: a cell drawn with fingers or parallel devices has one row
per finger, as its schematic has one X line per finger (inv_2: XMN0, XMN1).

`python -m ocsel.devices [CELL ...]` compares every table with the hand
schematic (read with `read_spice`; `compare` names each difference) and exits
1 naming each; make runs it before any flow step (build/plans.ok, a
prerequisite of the GDS), and tests/test_03_plans.py shows it failing on edits.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .tech import rules as R

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MODELS = (NFET, NFET_LVT, PFET)
L = R.FET_L_MIN          # every drawn gate (the builders draw no other length)
BODY = {"n": "VNB", "p": "VPB"}


@dataclass(frozen=True)
class Dev:
    """One transistor: name as in the schematic, model, W and L (um), terminals.
    mult/nf: only a schematic line can carry them (a plan row is one device)."""
    name: str
    model: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    mult: int = 1
    nf: int = 1

    @property
    def polarity(self) -> str:
        """'n' or 'p' (the strip the device is drawn on)."""
        m = self.model.replace("sky130_fd_pr__", "")
        if m.startswith("nfet"):
            return "n"
        if m.startswith("pfet"):
            return "p"
        raise ValueError(f"{self.name}: {self.model} is not a FET model")

    @property
    def sd(self) -> tuple:
        """Source and drain, in either order."""
        return tuple(sorted((self.d, self.s)))


class Plan:
    """The device table of one cell: rows in schematic order, looked up by name."""

    def __init__(self, cell: str, rows):
        self.cell = cell
        self.rows = tuple(r if isinstance(r, Dev) else Dev(*r) for r in rows)
        self._by = {}
        for r in self.rows:
            if r.name in self._by:
                raise ValueError(f"{cell}: device {r.name} appears twice in the plan")
            if r.model not in MODELS:
                raise ValueError(f"{cell}: {r.name}: model {r.model} is not one of {MODELS}")
            if r.b != BODY[r.polarity]:
                raise ValueError(f"{cell}: {r.name}: body {r.b}, a {r.polarity}fet sits on {BODY[r.polarity]}")
            self._by[r.name] = r

    def __iter__(self):
        return iter(self.rows)

    def __len__(self):
        return len(self.rows)

    def __contains__(self, name):
        return name in self._by

    def __getitem__(self, name) -> Dev:
        try:
            return self._by[name]
        except KeyError:
            raise KeyError(f"{self.cell}: no device {name} in the plan") from None

    def width(self, *names) -> float:
        """The one W of the named devices (an error if they differ)."""
        ws = {self[n].w for n in names}
        if len(ws) != 1:
            raise ValueError(f"{self.cell}: devices {names} differ in width {sorted(ws)}")
        return ws.pop()

    def select(self, polarity: str | None = None, g: str | None = None) -> list[Dev]:
        """Rows of one polarity and/or one gate net, in table order."""
        return [r for r in self.rows if (polarity is None or r.polarity == polarity)
                and (g is None or r.g == g)]


def plan(cell: str, *rows) -> Plan:
    """A cell's table: rows (name, model, W, L, d, g, s, b)."""
    return Plan(cell, rows)


def plans(*ps: Plan) -> dict:
    """{cell: Plan} of a family module."""
    out = {}
    for p in ps:
        if p.cell in out:
            raise ValueError(f"two plans for {p.cell}")
        out[p.cell] = p
    return out


# ---- the hand schematic ------------------------------------------------------
@dataclass
class Schematic:
    cell: str
    ports: tuple
    devices: list          # Dev, in file order
    others: list           # other element lines inside the subckt (name, line)


_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _value(v: str, what: str) -> float:
    """A SPICE number in um (the hand schematics write w=0.64 l=0.15)."""
    if not _NUM.match(v):
        raise ValueError(f"{what}: {v!r} is not a plain number")
    return float(v)


def read_spice(text: str, cell: str, where: str = "") -> Schematic:
    """The .subckt `cell` of a netlist: its ports, its X lines as devices
    (X<name> d g s b <model> w= l= [mult=|m=] [nf=]), and any other element."""
    lines, cur = [], None
    for ln in text.splitlines():
        if ln.startswith("+") and cur is not None:
            lines[-1] += " " + ln[1:]
            continue
        lines.append(ln)
        cur = ln
    where = where or cell
    inside, ports, devs, others = False, None, [], []
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt" and len(t) > 1 and t[1] == cell:
            inside, ports = True, tuple(t[2:])
            continue
        if not inside:
            continue
        if k == ".ends":
            return Schematic(cell, ports, devs, others)
        if k.startswith("x"):
            pos = [x for x in t[1:] if "=" not in x]
            kv = dict(x.split("=", 1) for x in t[1:] if "=" in x)
            if len(pos) != 5:
                raise ValueError(f"{where}: {t[0]}: want d g s b model, got {pos}")
            bad = set(kv) - {"w", "l", "mult", "m", "nf"}
            if bad:
                raise ValueError(f"{where}: {t[0]}: unknown parameters {sorted(bad)}")
            for p in ("w", "l"):
                if p not in kv:
                    raise ValueError(f"{where}: {t[0]}: no {p}=")
            mult = kv.get("mult", kv.get("m", "1"))
            devs.append(Dev(t[0], pos[4], _value(kv["w"], f"{where} {t[0]} w"),
                            _value(kv["l"], f"{where} {t[0]} l"), *pos[:4],
                            mult=int(_value(mult, f"{where} {t[0]} mult")),
                            nf=int(_value(kv.get("nf", "1"), f"{where} {t[0]} nf"))))
        else:
            others.append((t[0], ln.strip()))
    raise ValueError(f"{where}: no '.subckt {cell}' ... '.ends'")


def compare(p: Plan | None, sch: Schematic) -> list[str]:
    """Every difference between a cell's plan and its hand schematic, named:
    devices missing on either side, model, W, L, gate, body, source/drain (as a
    pair: the swap is no difference), mult/nf, and other elements."""
    cell = sch.cell
    rows = {r.name: r for r in p} if p is not None else {}
    out = []
    seen = set()
    for d in sch.devices:
        if d.name in seen:
            out.append(f"{cell}: {d.name} appears twice in the schematic")
        seen.add(d.name)
        r = rows.get(d.name)
        if r is None:
            out.append(f"{cell}: {d.name} ({d.model.replace('sky130_fd_pr__', '')} W {d.w:g}) "
                       f"is in the schematic, not in the plan")
            continue
        if d.model != r.model:
            out.append(f"{cell}: {d.name}: model {r.model} in the plan, {d.model} in the schematic")
        for what, a, b in (("W", r.w, d.w), ("L", r.l, d.l)):
            if abs(a - b) > 1e-9:
                out.append(f"{cell}: {d.name}: {what} {a:g} in the plan, {b:g} in the schematic")
        if d.g != r.g:
            out.append(f"{cell}: {d.name}: gate on {r.g} in the plan, on {d.g} in the schematic")
        if d.b != r.b:
            out.append(f"{cell}: {d.name}: body on {r.b} in the plan, on {d.b} in the schematic")
        if d.sd != r.sd:
            out.append(f"{cell}: {d.name}: source/drain {r.d}, {r.s} in the plan, "
                       f"{d.d}, {d.s} in the schematic")
        if d.mult != 1 or d.nf != 1:
            out.append(f"{cell}: {d.name}: mult {d.mult} nf {d.nf} in the schematic; the plan draws "
                       f"one device per row (a finger is a row of its own)")
    for name, r in rows.items():
        if name not in seen:
            out.append(f"{cell}: {name} ({r.model.replace('sky130_fd_pr__', '')} W {r.w:g}) "
                       f"is in the plan, not in the schematic")
    for name, ln in sch.others:
        out.append(f"{cell}: element {name} in the schematic is not a device of the plan: {ln}")
    return out


def plan_of(cell: str) -> Plan | None:
    """The plan of a library cell: PLANS of its family module (None: no devices)."""
    from . import library
    return getattr(library.spec(cell).module, "PLANS", {}).get(cell)


def check(cells, root: str) -> list[str]:
    """Every difference between each cell's plan and cells/<cell>/<cell>.spice."""
    out = []
    for cell in cells:
        path = f"{root}/cells/{cell}/{cell}.spice"
        try:
            text = open(path).read()
        except OSError as e:
            out.append(f"{cell}: hand schematic missing: {e}")
            continue
        out += compare(plan_of(cell), read_spice(text, cell, path))
    return out


def main(argv) -> int:
    import os
    from . import library
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    cells = argv or list(library.CELLS)
    probs = check(cells, root)
    for p in probs:
        print(p)
    print(f"device plans: {len(cells)} cells against their hand schematics, "
          f"{len(probs)} difference(s)")
    return 1 if probs else 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
