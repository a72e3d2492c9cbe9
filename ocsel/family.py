"""Cell families as objects: variants, typed ports and behaviour.

A family module (ocsel/cells/<family>.py, ocsel/structures/<family>.py)
declares, in one place,

  * its variants: `Cell(name, sites, generator, params, ports, ...)`, one per
    library cell (parameters -> name, width in sites, generator);
  * each variant's ports: a typed table (`Port`: name, direction, role, LEF USE);
  * its behaviour: a `Kind` (which sign-off bench, LEF class, characterisation
    plan, Liberty file, margin benches, cell or block flow), the family's
    default, which a variant may override (the core family holds a tap, fillers
    and inverters).

and ends with `FAMILY = Family(name, cells)`.  ocsel/library.py lists the
families; every flow step iterates library.CELLS and asks the variant (and its
kind) what to do, never a name or a kind string.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, field

# ---- ports ---------------------------------------------------------------------
ROLES = ("data", "clock", "bias", "power", "ground", "well")
DIRECTIONS = ("input", "output", "inout")


@dataclass(frozen=True)
class Port:
    """One pin of a cell.  role: data, clock, bias (an analog level held at a
    DC value: the LSDL minder/keeper bias), power, ground, well (VPB/VNB).
    use: the LEF USE (SIGNAL, ANALOG, POWER, GROUND)."""
    name: str
    direction: str
    role: str
    use: str

    def __post_init__(self):
        if self.role not in ROLES:
            raise ValueError(f"port {self.name}: role {self.role!r} is not one of {ROLES}")
        if self.direction not in DIRECTIONS:
            raise ValueError(f"port {self.name}: direction {self.direction!r} is not one of {DIRECTIONS}")

    @property
    def signal(self) -> bool:
        """A logic or bias pin (not a supply or well)."""
        return self.role in ("data", "clock", "bias")


def IN(name: str) -> Port:
    return Port(name, "input", "data", "SIGNAL")


def OUT(name: str) -> Port:
    return Port(name, "output", "data", "SIGNAL")


def CLOCK(name: str = "CLK") -> Port:
    # LEF USE SIGNAL, as the library has always written it
    return Port(name, "input", "clock", "SIGNAL")


def BIAS(name: str = "VBIAS") -> Port:
    return Port(name, "input", "bias", "ANALOG")


VPWR = Port("VPWR", "inout", "power", "POWER")
VGND = Port("VGND", "inout", "ground", "GROUND")
VPB = Port("VPB", "inout", "well", "POWER")
VNB = Port("VNB", "inout", "well", "GROUND")
RAILS = (VPWR, VGND)
WELLS = (VPB, VNB)


# ---- behaviour -----------------------------------------------------------------
def resolve(path: str):
    """'package.module:attr' -> the object (imported on first use, so that a
    family module does not import the sign-off or characterisation code)."""
    mod, attr = path.split(":")
    return getattr(importlib.import_module(mod), attr)


@dataclass(frozen=True)
class Kind:
    """What the flow does with a cell of this kind.

    name       recorded in sign-off results (signoff.json "kind")
    flow       "cell": per-cell sign-off, LEF, Liberty; "block": the block flow
    lef_class  LEF MACRO CLASS (None: no LEF view)
    wells      the cell carries VPB/VNB pins (a tap ties the wells to the rails)
    lvs        "netgen" (devices) or "ports" (no devices: ports and nodes compared)
    sim        sign-off bench after extraction, 'module:function'
               (called as f(cell, netlist, verilog, outdir, corners))
    char       characterisation plan class, 'module:Class' (None: no timing)
    liberty    Liberty file prefix (lib/<liberty>__<corner>.lib), None: none
    margins    the LSDL margin benches apply (ocsel.studies.lsdl_margins)
    """
    name: str
    flow: str = "cell"
    lef_class: str | None = "CORE"
    wells: bool = True
    lvs: str = "netgen"
    sim: str | None = None
    char: str | None = None
    liberty: str | None = None
    margins: bool = False

    def signoff_sim(self, cell: "Cell", netlist: str, verilog: str, outdir: str, corners) -> dict:
        if not self.sim:
            raise SystemExit(f"{cell.name}: kind {self.name} has no sign-off bench")
        return resolve(self.sim)(cell.name, netlist, verilog, outdir, corners)

    def char_plan(self, cell: "Cell"):
        """The characterisation plan class of this kind (combinational.CellPlan, sequential.SeqPlan)."""
        if not self.char:
            raise SystemExit(f"{cell.name}: kind {self.name!r} has no timing to characterize")
        return resolve(self.char)


LOGIC = Kind("logic", sim="ocsel.signoff.function:check_logic", char="ocsel.char.combinational:CellPlan",
             liberty="ocsel")
SEQ = Kind("seq", sim="ocsel.signoff.function:check_seq", char="ocsel.char.sequential:SeqPlan", liberty="ocsel")
LSDL = Kind("lsdl", sim="ocsel.signoff.function:check_lsdl", char="ocsel.char.sequential:SeqPlan",
            liberty="ocsel_lsdl", margins=True)
TAP = Kind("tap", lef_class="CORE WELLTAP", wells=False, lvs="ports", sim="ocsel.signoff.function:check_dc")
FILL = Kind("fill", lef_class="CORE SPACER", lvs="ports", sim="ocsel.signoff.function:check_dc")
STRUCTURE = Kind("structure", flow="block", lef_class=None, wells=False)


# ---- variants ------------------------------------------------------------------
@dataclass(frozen=True)
class Cell:
    """One variant of a family: a library cell (or a test structure).

    generator(name, sites, **params) draws it (a gdsfactory Component whose name
    is `name`).  ports: the typed port table; its signal pins in table order are
    the cell's inputs and outputs everywhere (LEF, benches, Liberty).
    function: Liberty function per output.  seq: the state element of a
    sequential cell (ocsel/char/specs.py).  settle_ns: characterisation window
    for cells of several stages (ocsel.char.arcs.SETTLE_NS).  liberty=False: no
    view in its kind's Liberty (Kind.liberty: the main one, or the LSDL
    latches' own).  bias: DC level of each bias pin, V relative to
    VPWR (the LSDL minder/keeper operating bias)."""
    name: str
    sites: int
    generator: object
    params: tuple = ()
    ports: tuple = ()
    function: dict = field(default_factory=dict)
    seq: dict | None = None
    settle_ns: float | None = None
    liberty: bool = True
    kind: Kind | None = None
    family: str = ""

    # ---- the port table ----
    @property
    def inputs(self) -> tuple:
        return tuple(p.name for p in self.ports if p.signal and p.direction == "input")

    @property
    def outputs(self) -> tuple:
        return tuple(p.name for p in self.ports if p.signal and p.direction == "output")

    def role(self, role: str) -> tuple:
        return tuple(p.name for p in self.ports if p.role == role)

    @property
    def clock(self) -> str | None:
        c = self.role("clock")
        return c[0] if c else None

    @property
    def data(self) -> tuple:
        """Data inputs (not clock, not bias)."""
        return tuple(p.name for p in self.ports if p.role == "data" and p.direction == "input")

    @property
    def bias_pins(self) -> tuple:
        return self.role("bias")

    def port(self, name: str) -> Port:
        for p in self.ports:
            if p.name == name:
                return p
        raise KeyError(f"{self.name} has no port {name!r}")

    @property
    def pin_names(self) -> set:
        """Every pin the layout must carry (signals, rails, and wells unless a tap)."""
        return {p.name for p in self.ports}

    @property
    def bias(self) -> dict:
        """{bias pin: V relative to VPWR} (from seq['bias'])."""
        return dict((self.seq or {}).get("bias") or {})

    @property
    def param(self) -> dict:
        return dict(self.params)

    @property
    def module(self):
        """The family module that declares this variant (the module of its
        generator): its PLANS, and for a structure its sdc, DESIGN, BENCH_CORNERS."""
        return importlib.import_module(self.generator.__module__)

    def component(self):
        """The cell's layout (the cell flow); a structure's comes from the block flow."""
        if self.kind.flow != "cell":
            raise SystemExit(f"{self.name} is a {self.kind.name}: the block flow builds its layout")
        import ocsel.tech  # noqa: F401  (activates the PDK)
        c = self.generator(self.name, self.sites, **self.param)
        if c.name != self.name:
            raise SystemExit(f"generator for {self.name} produced a cell named {c.name}")
        return c


def cell(name: str, sites: int, generator, ports=(), *, kind: Kind | None = None, **kw) -> Cell:
    """A variant: params={...} are the generator's keyword arguments beside name
    and sites; kind: only where it is not the family's; the rail and well ports
    are added by the family."""
    params = tuple(sorted((kw.pop("params", None) or {}).items()))
    return Cell(name, sites, generator, params, tuple(ports), kind=kind, **kw)


class Family:
    """A family: its variants, with the family's default kind filled in and
    the supply ports appended (VPWR, VGND, and VPB, VNB unless the kind has no
    well pins)."""

    def __init__(self, name: str, kind: Kind, cells: list[Cell]):
        self.name, self.kind = name, kind
        out = []
        for c in cells:
            k = c.kind or kind
            ports = c.ports + RAILS + (WELLS if k.wells else ())
            names = [p.name for p in ports]
            if len(set(names)) != len(names):
                raise ValueError(f"{c.name}: a port appears twice in {names}")
            _check_seq(c)
            out.append(Cell(c.name, c.sites, c.generator, c.params, ports, c.function, c.seq,
                            c.settle_ns, c.liberty, k, name))
        self.cells = out

    def __iter__(self):
        return iter(self.cells)

    def __repr__(self):
        return f"Family({self.name}: {', '.join(c.name for c in self.cells)})"


def _check_seq(c: Cell) -> None:
    """A sequential variant's state element names its pins by their roles."""
    if not c.seq:
        return
    clocks = [p.name for p in c.ports if p.role == "clock"]
    if [c.seq.get("clocked_on")] != clocks:
        raise ValueError(f"{c.name}: seq clocked_on {c.seq.get('clocked_on')!r} is not its one clock port "
                         f"{clocks}")
    bias = sorted(p.name for p in c.ports if p.role == "bias")
    if sorted(c.seq.get("bias") or {}) != bias:
        raise ValueError(f"{c.name}: seq bias {sorted(c.seq.get('bias') or {})} is not its bias ports {bias}")
