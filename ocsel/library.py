"""The cell registry: every flow step iterates this table.

kind: "logic" (simulated against its Verilog model, characterised),
      "seq" (flip-flop: the same, with a `seq` description),
      "lsdl" (LSDL latch: clocked bench with VBIAS; `seq` for its own Liberty),
      "tap" / "fill" (no logic: a DC test instead).
function: Liberty function per output pin.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    build: str                   # "module:function(args)"
    inputs: tuple = ()
    outputs: tuple = ()
    function: dict = field(default_factory=dict)
    # sequential cells: the Liberty ff group, {"ff": (IQ, IQN), "clocked_on": pin,
    # "next_state": pin}; outputs' functions name IQ or IQN
    seq: dict | None = None
    # characterisation: the window (ns) an output is given to settle after an
    # input ramp, beyond the load-dependent tail; cells of several stages in
    # series need more than the default (ocsel.char.sim.SETTLE_NS), else every
    # arc is simulated again with a doubled window
    settle_ns: float | None = None
    # False: no Liberty view yet (signed off, LEF, kept out of synthesis by
    # the block platform); see the cell's note in docs/
    liberty: bool = True


# The LSDL latches' operating bias, one per form: VBIAS = VPWR - delta, the
# minder bias 0.5 V below VPWR, the keeper reference 0.7 V below (two nets in
# a block).  Every view and bench takes it from here through lsdl_bias(): the
# sign-off sim, the Liberty (the cells' seq "bias"), the margin benches
# (docs/lsdl.md, "Keeper order and the operating bias", says why these values).
LSDL_BIAS_DELTA = {"minder": 0.5, "keeper": 0.7}

# the LSDL latches' common `seq` fields (ocsel/char/specs.py explains them)
_LSDL_SEQ = {"ff": ("IQ", "IQN"), "clocked_on": "CLK", "domino": True}
_MINDER = {"VBIAS": -LSDL_BIAS_DELTA["minder"]}
_KEEPER = {"VBIAS": -LSDL_BIAS_DELTA["keeper"]}

CELLS = {c.name: c for c in [
    CellSpec("ocsel__tapvpwrvgnd_1", "tap", "core:tap()"),
    CellSpec("ocsel__fill_1", "fill", "core:fill(1)"),
    CellSpec("ocsel__fill_2", "fill", "core:fill(2)"),
    CellSpec("ocsel__fill_4", "fill", "core:fill(4)"),
    CellSpec("ocsel__fill_8", "fill", "core:fill(8)"),
    CellSpec("ocsel__inv_1", "logic", "core:inv(1)", ("A",), ("Y",), {"Y": "!A"}),
    CellSpec("ocsel__inv_2", "logic", "core:inv(2)", ("A",), ("Y",), {"Y": "!A"}),
    CellSpec("ocsel__inv_4", "logic", "gates:inv4()", ("A",), ("Y",), {"Y": "!A"}),
    CellSpec("ocsel__buf_1", "logic", "gates:buf(1)", ("A",), ("X",), {"X": "A"}),
    CellSpec("ocsel__buf_2", "logic", "gates:buf(2)", ("A",), ("X",), {"X": "A"}),
    CellSpec("ocsel__buf_4", "logic", "gates:buf(4)", ("A",), ("X",), {"X": "A"}),
    CellSpec("ocsel__clkbuf_2", "logic", "gates:clkbuf(2)", ("A",), ("X",), {"X": "A"}),
    CellSpec("ocsel__clkbuf_4", "logic", "gates:clkbuf(4)", ("A",), ("X",), {"X": "A"}),
    CellSpec("ocsel__tiehi_1", "logic", "gates:tie(hi)", (), ("HI",), {"HI": "1"}),
    CellSpec("ocsel__tielo_1", "logic", "gates:tie(lo)", (), ("LO",), {"LO": "0"}),
    CellSpec("ocsel__nand2_1", "logic", "gates:nand2(1)", ("A", "B"), ("Y",), {"Y": "!(A&B)"}),
    CellSpec("ocsel__nor2_1", "logic", "gates:nor2(1)", ("A", "B"), ("Y",), {"Y": "!(A|B)"}),
    CellSpec("ocsel__dfxtp_1", "seq", "seq:dff(1)", ("CLK", "D"), ("Q",), {"Q": "IQ"},
             seq={"ff": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"}),
    CellSpec("ocsel__fa_1", "logic", "adders:fa(1)", ("A", "B", "CIN"), ("COUT", "SUM"),
             {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}, settle_ns=1.2),
    CellSpec("ocsel__cmp42_1", "logic", "adders:cmp42(1)", ("X1", "X2", "X3", "X4", "CIN"),
             ("CARRY", "COUT", "SUM"),
             {"COUT": "(X1&X2)|(X1&X3)|(X2&X3)", "SUM": "X1^X2^X3^X4^CIN",
              "CARRY": "((X1^X2^X3)&X4)|((X1^X2^X3)&CIN)|(X4&CIN)"}, settle_ns=2.0,
             ),
    CellSpec("ocsel__ha_1", "logic", "halfadder:ha(1)", ("A", "B"), ("COUT", "SUM"), {"COUT": "A&B", "SUM": "A^B"}, settle_ns=0.8),
    # LSDL latches (docs/lsdl.md, docs/lsdl_layout.md): clocked dynamic front
    # end with a bias pin on met2.  Q_N = IQN: IQ is the latch node out_b = f,
    # the tree function (dyn = !f).  seq: VBIAS held at VPWR - lsdl_bias(cell) in every
    # characterisation run; domino (data change only while CLK is low, a rising
    # input is held to the falling CLK edge); recharge (minder form: the
    # minder recharges a discharged dynamic node while CLK is high once the
    # tree turns off, so a falling input is held to the falling edge too).
    # liberty=False: not in the main Liberty (Yosys' dfflibmap would map
    # flip-flops onto them); their own Liberty is lib/ocsel_lsdl__<corner>.lib
    # (make lsdl-lib, docs/lsdl_liberty.md).
    CellSpec("ocsel__lsdlinvm_1", "lsdl", "lsdl:lsdl(A, m)", ("A", "CLK", "VBIAS"), ("Q_N",),
             {"Q_N": "IQN"}, seq={**_LSDL_SEQ, "bias": _MINDER, "next_state": "A", "recharge": True},
             liberty=False),
    CellSpec("ocsel__lsdlnand2m_1", "lsdl", "lsdl:lsdl(AB, m)", ("A", "B", "CLK", "VBIAS"), ("Q_N",),
             {"Q_N": "IQN"}, seq={**_LSDL_SEQ, "bias": _MINDER, "next_state": "A&B", "recharge": True},
             liberty=False),
    CellSpec("ocsel__lsdlinvk_1", "lsdl", "lsdl:lsdl(A, k)", ("A", "CLK", "VBIAS"), ("Q_N",),
             {"Q_N": "IQN"}, seq={**_LSDL_SEQ, "bias": _KEEPER, "next_state": "A"}, liberty=False),
    # the one-input minder cell with an nfet_01v8 tree: the threshold-flavour
    # pair of ocsel__lsdlinvm_1 for the leakage study (docs/lsdl.md)
    CellSpec("ocsel__lsdlinvmsvt_1", "lsdl", "lsdl:lsdl(A, m, svt)", ("A", "CLK", "VBIAS"), ("Q_N",),
             {"Q_N": "IQN"}, seq={**_LSDL_SEQ, "bias": _MINDER, "next_state": "A", "recharge": True},
             liberty=False),
]}

TAP_CELL = "ocsel__tapvpwrvgnd_1"


def build_call(name: str):
    """(module, function, positional args) of a cell's generator call, from the
    registry's build string, e.g. "lsdl:lsdl(A, m, svt)" -> ("lsdl", "lsdl", ["A", "m", "svt"])."""
    mod, call = spec(name).build.split(":")
    fn, args = re.fullmatch(r"(\w+)\((.*)\)", call).groups()
    return mod, fn, [int(a) if a.strip().isdigit() else a.strip() for a in args.split(",") if a.strip()]


def lsdl_params(cell: str) -> dict:
    """An LSDL cell's generator parameters from the registry: tree (the series
    inputs, e.g. "AB"), form ("minder" or "keeper") and vt ("lvt" or "svt")."""
    mod, fn, args = build_call(cell)
    if (mod, fn) != ("lsdl", "lsdl"):
        raise KeyError(f"{cell!r} is not an LSDL cell of the registry")
    tree, form, vt = (list(args) + ["lvt"])[:3]
    return dict(tree=tree, form={"m": "minder", "k": "keeper"}[form], vt=vt)


def lsdl_bias(cell: str) -> float:
    """An LSDL cell's operating bias as VPWR - VBIAS (V), from its registry spec."""
    s = CELLS.get(cell)
    if s is None or s.kind != "lsdl":
        raise KeyError(f"{cell!r} is not an LSDL cell of the registry")
    return -s.seq["bias"]["VBIAS"]


def spec(name: str) -> CellSpec:
    try:
        return CELLS[name]
    except KeyError:
        raise SystemExit(f"unknown cell '{name}'; known cells: {' '.join(CELLS)}") from None


def logic_cells():
    return [n for n, s in CELLS.items() if s.kind == "logic"]


def lsdl_cells():
    """The LSDL latches: characterised into their own Liberty (make lsdl-lib)."""
    return [n for n, s in CELLS.items() if s.kind == "lsdl"]


def timed_cells():
    """Cells with a Liberty view: combinational and sequential."""
    return [n for n, s in CELLS.items() if s.kind in ("logic", "seq") and s.liberty]


if __name__ == "__main__":
    import sys
    if sys.argv[1:] == ["--timed"]:
        print(" ".join(timed_cells()))
        raise SystemExit(0)
    if sys.argv[1:] == ["--lsdl"]:
        print(" ".join(lsdl_cells()))
        raise SystemExit(0)
    kinds = sys.argv[1:] or ["logic", "seq", "lsdl", "tap", "fill"]
    print(" ".join(n for n, s in CELLS.items() if s.kind in kinds))
