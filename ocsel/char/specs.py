"""Cell specs for characterization: the library's variants (ocsel.library.CELLS,
ocsel/family.py).

Sequential cells (kinds whose characterisation plan is ocsel.char.sequential.SeqPlan:
the flip-flop and the LSDL latches) carry `seq`, the state element the Liberty
`ff` group is written from:

    seq = {"ff": ("IQ", "IQN"),      # state variable names (Liberty ff group)
           "clocked_on": "CLK",      # an input pin; the flop captures on its rising edge
           "next_state": "D"}        # an input pin: the value captured

and every output's function must be one of the two state variables.

Optional fields (the LSDL latches, docs/lsdl_liberty.md):

    "next_state": "A&B"              # may be a function of several data pins
    "bias": {"VBIAS": -0.5}          # analog pins held at VPWR + this (V) in every run
    "domino": True                   # footed domino front end: the state can only
                                     # go to next_state = 1 during CLK high, so an input
                                     # rising after the edge upsets it (hold_falling)

    "recharge": True                 # domino with a minder: a discharged dynamic node is
                                     # recharged while CLK is high once the tree turns off,
                                     # so a falling input is held to the falling CLK edge
                                     # too (hold_falling fall_constraint)

The LSDL latches (ocsel/cells/lsdl.py) carry the same `seq`; they are
characterized like the flip-flop (ocsel.char.sequential.SeqPlan) into their own
Liberty (Kind.liberty).  The clock, data and bias pins are checked against the
cell's port table.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .. import library
from .boolfn import Expr

def sequential(spec) -> bool:
    """Characterised by ocsel.char.sequential.SeqPlan (a state element)."""
    return spec.kind.char == "ocsel.char.sequential:SeqPlan"


def get(name: str):
    s = library.spec(name)
    if sequential(s) and not s.seq:
        raise SystemExit(f"{name}: sequential cell without a `seq` description in its family module")
    return s


@dataclass(frozen=True)
class SeqInfo:
    clock: str
    data: str                    # the first data pin
    state: tuple                 # (IQ, IQN)
    polarity: dict               # output -> +1 (follows IQ) / -1 (follows IQN)
    datas: tuple = ()            # every data pin (inputs of next_state)
    next_state: str = ""         # Liberty next_state
    bias: tuple = ()             # ((pin, V relative to VPWR), ...): DC in every run
    domino: bool = False
    recharge: bool = False       # domino + minder: hold_falling of a falling input too

    def f(self, vec: dict) -> int:
        """next_state at a data vector {pin: 0/1}."""
        return Expr(self.next_state)(vec)

    def side(self, pin) -> dict:
        """Values of the other data pins at which next_state follows pin (for a
        domino tree: the non-controlling values); of several such vectors the
        one with the fewest pins at 1, the first in order of that count (in a
        complex-output latch, pin C of (A&B)|C: A = B = 0, not A = 1, B = 0,
        which leaves the A-B tree half on: its inner node then charges through
        the on device below threshold for tens of ns, a supply current no
        CLK->Q window sees settle; docs/lsdl_liberty.md)."""
        others = [p for p in self.datas if p != pin]
        cands = []
        for bits in itertools.product((1, 0), repeat=len(others)):
            s = dict(zip(others, bits))
            if self.f({**s, pin: 0}) != self.f({**s, pin: 1}):
                cands.append(s)
        if not cands:
            raise SystemExit(f"next_state {self.next_state!r} does not depend on {pin}")
        return min(cands, key=lambda s: sum(s.values()))

    def vector(self, iq) -> dict:
        """A data vector at which next_state is iq (the first, all-ones first)."""
        for bits in itertools.product((1, 0), repeat=len(self.datas)):
            v = dict(zip(self.datas, bits))
            if self.f(v) == iq:
                return v
        raise SystemExit(f"next_state {self.next_state!r} is never {iq}")

    def bias_v(self, vdd) -> dict:
        return {p: vdd + dv for p, dv in self.bias}


def seq_info(spec) -> SeqInfo:
    s = getattr(spec, "seq", None)
    if not s:
        raise SystemExit(f"{spec.name}: kind 'seq' needs a `seq` field in its spec, e.g. "
                         "seq={'ff': ('IQ', 'IQN'), 'clocked_on': 'CLK', 'next_state': 'D'} "
                         "(see ocsel/char/specs.py)")
    try:
        state, clk, d = tuple(s["ff"]), s["clocked_on"], s["next_state"]
    except KeyError as e:
        raise SystemExit(f"{spec.name}: seq field lacks {e}") from None
    unknown = set(s) - {"ff", "clocked_on", "next_state", "bias", "domino",
                         "recharge"}
    if unknown:
        raise SystemExit(f"{spec.name}: unknown seq field(s) {sorted(unknown)}")
    if len(state) != 2:
        raise SystemExit(f"{spec.name}: seq ff needs two state names (IQ, IQN), got {state}")
    ins = tuple(spec.inputs)
    if clk not in ins:
        raise SystemExit(f"{spec.name}: clocked_on {clk!r} is not an input pin "
                         "(only a plain rising-edge clock pin is supported)")
    bias = dict(s.get("bias") or {})
    if clk != spec.clock:
        raise SystemExit(f"{spec.name}: clocked_on {clk!r} is not the clock port of its port table "
                         f"({spec.clock!r})")
    if set(bias) != set(spec.bias_pins):
        raise SystemExit(f"{spec.name}: seq bias pins {sorted(bias)} differ from the bias ports of "
                         f"its port table {sorted(spec.bias_pins)}")
    for p, dv in bias.items():
        if p not in ins or p == clk:
            raise SystemExit(f"{spec.name}: bias pin {p!r} must be an input pin other than "
                             "the clock")
        if not isinstance(dv, (int, float)) or dv > 0:
            raise SystemExit(f"{spec.name}: bias {p} = VPWR + {dv!r} V: want a number <= 0")
    try:
        expr = Expr(d)
    except ValueError as e:
        raise SystemExit(f"{spec.name}: next_state {d!r}: {e}") from None
    datas = tuple(p for p in ins if p in expr.pins)
    if set(expr.pins) - set(datas) or clk in expr.pins or set(bias) & set(expr.pins):
        raise SystemExit(f"{spec.name}: next_state {d!r} must be a function of input pins "
                         "other than the clock and the bias pins")
    extra = [p for p in ins if p not in (clk, *datas, *bias)]
    if extra:
        raise SystemExit(f"{spec.name}: inputs {extra} besides clock, data and bias are not "
                         "supported (no set/reset/enable yet)")
    if len(spec.outputs) != 1:
        raise SystemExit(f"{spec.name}: sequential cells with {len(spec.outputs)} outputs are not "
                         "supported yet (one output, e.g. Q)")
    pol = {}
    for o in spec.outputs:
        f = spec.function.get(o)
        if f == state[0]:
            pol[o] = 1
        elif f == state[1]:
            pol[o] = -1
        else:
            raise SystemExit(f"{spec.name}: output {o} function {f!r} is neither {state[0]} "
                             f"nor {state[1]}")
    info = SeqInfo(clk, datas[0], state, pol, datas, d, tuple(bias.items()),
                   bool(s.get("domino")), bool(s.get("recharge")))
    if info.recharge and not info.domino:
        raise SystemExit(f"{spec.name}: seq recharge needs domino")
    if info.domino:
        # an n-FET tree: next_state rises with every data pin (positive unate)
        for p in datas:
            for bits in itertools.product((0, 1), repeat=len(datas) - 1):
                sv = dict(zip([x for x in datas if x != p], bits))
                if info.f({**sv, p: 0}) > info.f({**sv, p: 1}):
                    raise SystemExit(f"{spec.name}: domino next_state {d!r} must be positive "
                                     f"unate in {p} (an n-FET evaluation tree)")
    return info
