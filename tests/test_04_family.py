"""Families as objects (ocsel/family.py): typed ports, kinds, the library as
the list of the families' variants.  No build needed."""
from __future__ import annotations

import dataclasses

import pytest

from ocsel import family, library
from ocsel.family import BIAS, CLOCK, IN, OUT, Family, Port, cell

TIER = "tech"      # tests/tiers.py


def _gen(name, sites, **kw):
    raise AssertionError("not drawn here")


def test_every_variant_has_one_name_and_a_known_kind():
    kinds = {family.LOGIC, family.SEQ, family.LSDL, family.TAP, family.FILL}
    names = [c.name for f in library.FAMILIES for c in f]
    assert len(names) == len(set(names)) == len(library.ALL)
    for n, c in library.CELLS.items():
        assert c.kind in kinds and c.kind.flow == "cell" and c.sites >= 1, n
        assert c.pin_names >= {"VPWR", "VGND"} and ({"VPB", "VNB"} <= c.pin_names) == c.kind.wells, n
    for n, c in library.STRUCTURES.items():
        assert c.kind.flow == "block" and c.kind.lef_class is None, n
    assert library.TAP_CELL == "ocsel__tapvpwrvgnd_1" and not library.spec(library.TAP_CELL).kind.wells


def test_ports_carry_their_role_and_lef_use():
    s = library.spec("ocsel__lsdlnand2m_1")
    assert s.inputs == ("A", "B", "CLK", "VBIAS") and s.outputs == ("Q_N",)
    assert s.clock == "CLK" and s.data == ("A", "B") and s.bias_pins == ("VBIAS",)
    assert s.bias == {"VBIAS": -0.5} and library.spec("ocsel__lsdlinvk_1").bias == {"VBIAS": -0.7}
    assert [(p.name, p.use) for p in s.ports if not p.signal] == \
        [("VPWR", "POWER"), ("VGND", "GROUND"), ("VPB", "POWER"), ("VNB", "GROUND")]
    assert s.port("VBIAS").use == "ANALOG" and s.port("CLK").role == "clock"
    f = library.spec("ocsel__dfxtp_1")
    assert (f.clock, f.data, f.bias_pins) == ("CLK", ("D",), ())
    assert library.spec("ocsel__nand2_1").clock is None


@pytest.mark.parametrize("make, msg", [
    (lambda: Port("A", "input", "signal", "SIGNAL"), "role 'signal' is not one of"),
    (lambda: Port("A", "in", "data", "SIGNAL"), "direction 'in' is not one of"),
    (lambda: Family("f", family.LOGIC, [cell("x", 1, _gen, (IN("A"), IN("A"), OUT("Y")))]),
     "a port appears twice"),
    (lambda: Family("f", family.LOGIC, [cell("x", 1, _gen, (IN("VPWR"), OUT("Y")))]), "a port appears twice"),
    (lambda: Family("f", family.SEQ, [cell("x", 1, _gen, (IN("CK"), IN("D"), OUT("Q")),
                                           seq={"ff": ("IQ", "IQN"), "clocked_on": "CK", "next_state": "D"})]),
     "is not its one clock port"),
    (lambda: Family("f", family.LSDL, [cell("x", 1, _gen, (IN("A"), CLOCK(), OUT("Q_N")),
                                            seq={"clocked_on": "CLK", "bias": {"VBIAS": -0.5}})]),
     "is not its bias ports"),
    (lambda: Family("f", family.LSDL, [cell("x", 1, _gen, (IN("A"), CLOCK(), BIAS(), OUT("Q_N")),
                                            seq={"clocked_on": "CLK"})]),
     "is not its bias ports"),
])
def test_a_badly_declared_variant_is_refused(make, msg):
    with pytest.raises(ValueError, match=msg):
        make()


def test_a_kind_decides_and_refuses_by_name():
    inv = library.spec("ocsel__inv_1")
    assert inv.kind.char_plan(inv).__name__ == "CellPlan"
    assert library.spec("ocsel__lsdlinvm_1").kind.char_plan(inv).__name__ == "SeqPlan"
    tap = library.spec(library.TAP_CELL)
    with pytest.raises(SystemExit, match="kind 'tap' has no timing to characterize"):
        tap.kind.char_plan(tap)
    ring = next(iter(library.STRUCTURES.values()))
    with pytest.raises(SystemExit, match="the block flow builds its layout"):
        ring.component()
    odd = dataclasses.replace(inv, kind=dataclasses.replace(family.LOGIC, sim=None))
    with pytest.raises(SystemExit, match="has no sign-off bench"):
        odd.kind.signoff_sim(odd, "n", "v", "o", [])


def test_unknown_cell_is_named():
    with pytest.raises(SystemExit, match="unknown cell 'nokit_cell'"):
        library.spec("nokit_cell")


def test_characteriser_reads_clock_and_bias_from_the_port_table():
    """ocsel.char.specs.seq_info takes the flop's clock and the latch's bias from
    the port roles, and refuses a seq that names other pins."""
    from ocsel.char import specs
    flop, latch = library.spec("ocsel__dfxtp_1"), library.spec("ocsel__lsdlinvm_1")
    assert specs.seq_info(flop).clock == "CLK" and specs.seq_info(latch).bias == (("VBIAS", -0.5),)
    odd = dataclasses.replace(flop, seq={**flop.seq, "clocked_on": "D", "next_state": "CLK"})
    with pytest.raises(SystemExit, match="is not the clock port of its port table"):
        specs.seq_info(odd)
    odd = dataclasses.replace(latch, seq={k: v for k, v in latch.seq.items() if k != "bias"})
    with pytest.raises(SystemExit, match="differ from the bias ports of its port table"):
        specs.seq_info(odd)
