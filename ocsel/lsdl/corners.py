"""The one corner table every LSDL bench uses.

Each entry is (role, model section of combined/sky130.lib.spice, temperature C,
supply V).  For mismatch Monte Carlo use `mm(section)` (the `<section>_mm`
sections, setseed + reset per sample, toolchain.md).

Why these nine and not the 45-point grid (5 sections x -40/25/125 C x
1.62/1.8/1.98 V): the grid was simulated on ocsel__lsdlinvm_1 (first sizing,
minder removed; `python -m ocsel.studies.lsdl_sizing --grid` reruns it on the current
sizing, whose absolute numbers differ but whose extremes are the same points
except that ss/125/1.62 became slower than ss/-40/1.62), and every LSDL
figure of merit had its extreme at one of these points:

* Which device a section makes fast.  On/off current of 1/0.15 um devices at
  |Vgs| = |Vds| = VDD: `sf` is the FAST nfet with the SLOW pfet (sf/25/1.8:
  nfet 515 uA, pfet 159 uA; fs/25/1.8: 439 / 207 uA; tt 477 / 183 uA), whatever
  a header says.  So `sf` is the corner where the tree leaks most relative to the
  off precharge p-FET that holds dyn up, and `fs` is where the p-FET minder /
  keeper / precharge is strongest against the slowest tree.

* slow: ss/-40/1.62 has the longest evaluate delay of the grid (CLK->Q_N
  falling 160 ps; ss/125/1.62 156 ps, tt/25/1.8 108 ps).  The supply dominates
  and the temperature hardly matters at 1.62 V (the p-FETs are close to
  temperature inversion), so ss/125/1.62 is kept as the hot slow point: it is
  also the largest glitch of the grid (0.51 % of VDD).

* fast: ff/-40/1.98 has the shortest delay (77 ps): early-mode / pulse-latch
  races and minimum pulse widths.

* leaky: without a minder the dynamic node loses its state only in `sf`:
  clock stopped, tree off, Q_N flipped after 1.75 us at sf/125/1.62, 2.5 us at
  sf/125/1.98, 155-212 us at sf/25 (all V), and held for the whole 1 ms at
  every tt, ss, ff and fs point, ff/125/1.98 included (its precharge p-FET off
  current, 206 nA/um, is the largest of the grid and keeps dyn up).
  sf/125/1.62 is the shortest hold (lowest trip margin), sf/125/1.98 the largest
  tree leakage, sf/25/1.98 the long-hold (>100 us) failure at room temperature.
  ff/125/1.98 stays because it is the conventional "fast-leaky" corner the issue
  asks the 1 us hold at; the numbers above show it is not the binding one.

* fight: fs/125/1.62 has the largest p-to-n strength ratio (pfet 176 uA against
  lvt nfet 355 uA, ratio 0.50; fs/-40/1.62: 0.33), so a full-strength minder or
  keeper slows evaluation most there: the speed edge of the bias window.

* typ: tt/25/1.8 for reporting.
"""
from __future__ import annotations

from collections import namedtuple

Corner = namedtuple("Corner", "role section temp vdd why")

CORNERS = (
    Corner("typ", "tt", 25, 1.80, "typical, for reporting"),
    Corner("slow", "ss", -40, 1.62, "longest evaluate delay of the 45-point grid"),
    Corner("slow_hot", "ss", 125, 1.62, "slow and hot; largest glitch of the grid"),
    Corner("fast", "ff", -40, 1.98, "shortest delay: early mode, minimum pulse widths"),
    Corner("fight", "fs", 125, 1.62, "strongest p-FET against the weakest tree: speed edge of the bias window"),
    Corner("leaky_ff", "ff", 125, 1.98, "conventional fast-leaky corner (1 us hold requirement); precharge leak holds dyn"),
    Corner("leaky", "sf", 125, 1.62, "shortest no-minder hold of the grid (fast leaky nfet, slow pfet, low trip margin)"),
    Corner("leaky_hv", "sf", 125, 1.98, "largest tree leakage"),
    Corner("leaky_warm", "sf", 25, 1.98, "room-temperature leak: fails holds beyond ~150 us"),
)

BY_ROLE = {c.role: c for c in CORNERS}
SPEED = ("typ", "slow", "slow_hot", "fast", "fight")
LEAKY = ("leaky_ff", "leaky", "leaky_hv", "leaky_warm")


def mm(section: str) -> str:
    """Mismatch Monte Carlo section of a process section."""
    return f"{section}_mm"


def tag(c: Corner) -> str:
    return f"{c.section}_{c.temp}C_{c.vdd:.2f}V"
