"""Cell specs for characterization: the registry, ocsel.library.CELLS.

Sequential cells (kind "seq") carry `seq`, the state element the Liberty
`ff` group is written from:

    seq = {"ff": ("IQ", "IQN"),      # state variable names (Liberty ff group)
           "clocked_on": "CLK",      # an input pin; the flop captures on its rising edge
           "next_state": "D"}        # an input pin: the value captured

and every output's function must be one of the two state variables.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import library


def get(name: str):
    s = library.spec(name)
    if s.kind == "seq" and not s.seq:
        raise SystemExit(f"{name}: sequential cell without a `seq` description in ocsel.library")
    return s


@dataclass(frozen=True)
class SeqInfo:
    clock: str
    data: str
    state: tuple                 # (IQ, IQN)
    polarity: dict               # output -> +1 (follows IQ) / -1 (follows IQN)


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
    if len(state) != 2:
        raise SystemExit(f"{spec.name}: seq ff needs two state names (IQ, IQN), got {state}")
    ins = tuple(spec.inputs)
    if clk not in ins:
        raise SystemExit(f"{spec.name}: clocked_on {clk!r} is not an input pin "
                         "(only a plain rising-edge clock pin is supported)")
    if d not in ins or d == clk:
        raise SystemExit(f"{spec.name}: next_state {d!r} must be an input pin other than the "
                         "clock (expressions are not supported yet)")
    extra = [p for p in ins if p not in (clk, d)]
    if extra:
        raise SystemExit(f"{spec.name}: inputs {extra} besides clock and data are not supported "
                         "(no set/reset/enable yet)")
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
    return SeqInfo(clk, d, state, pol)
