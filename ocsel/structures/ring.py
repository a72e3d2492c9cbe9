"""Ring oscillators (test structures): a NAND enable and N inverting stages of
our inverters in a loop."""
from __future__ import annotations

from ..family import IN, OUT, STRUCTURE, Family, cell


def ring(name: str, sites: int, stages: int) -> str:
    """Structural Verilog of the ring: NAND2(EN, last) then `stages` inverters."""
    if stages < 2 or stages % 2:
        raise ValueError(f"{name}: stages must be an even number >= 2 (the NAND closes the loop), "
                         f"got {stages!r}")
    raise NotImplementedError("ring netlist: to be written")


FAMILY = Family("ring", STRUCTURE, [
    cell("ring_inv10", 0, ring, (IN("EN"), OUT("OUT")), params={"stages": 10}),
])
