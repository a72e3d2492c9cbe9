# LSDL latch layouts

Generator and family: `ocsel/cells/lsdl.py` (`lsdl(name, sites, tree, form, vt)`, the variants in its `FAMILY`, device sizes in `PLANS`); their clocked Liberty is `lib/ocsel_lsdl__<corner>.lib` ([lsdl_liberty.md](lsdl_liberty.md)). Schematics (the LVS reference): `cells/<cell>/<cell>.spice`; the circuit is described in [lsdl.md](lsdl.md).

| cell | sites | width x height | area |
|---|---|---|---|
| `ocsel__lsdlinvm_1` (one input, minder) | 11 | 5.28 x 3.33 um | 17.58 um2 |
| `ocsel__lsdlnand2m_1` (two-input series tree, minder) | 12 | 5.76 x 3.33 um | 19.18 um2 |
| `ocsel__lsdlinvk_1` (one input, keeper) | 12 | 5.76 x 3.33 um | 19.18 um2 |
| `ocsel__lsdlinvmsvt_1` (one input, minder, nfet_01v8 tree) | 11 | 5.28 x 3.33 um | 17.58 um2 |
| `ocsel__lsdlaoi21m_1` (complex output, NAND form, minders) | 18 | 8.64 x 3.33 um | 28.77 um2 |
| `ocsel__lsdlnand3m_1` (complex output, NOR form, minders) | 18 | 8.64 x 3.33 um | 28.77 um2 |
| `ocsel__lsdlnand3k_1` (complex output, NOR form, keepers) | 18 | 8.64 x 3.33 um | 28.77 um2 |

Every device of the schematics is drawn at its schematic W/L (single fingers, L 0.15); no schematic was changed.

The tree's threshold flavour is the generator's `vt` parameter: `lvt` (nfet_01v8_lvt under lvtn) or `svt` (nfet_01v8, no lvtn).
`ocsel__lsdlinvmsvt_1` is `ocsel__lsdlinvm_1` drawn with `vt='svt'`: the same column plan (the 0.415 tree-to-foot gap is kept,
so the pair has one footprint and one pin set, and can be swapped in place) without the lvtn shape. It is the leakage study's
pair (docs/lsdl.md, "Tree flavour"). Netgen tells the flavours apart: the svt layout against the lvt schematic fails LVS
(an nfet_01v8 where the schematic has nfet_01v8_lvt).

## Column plan (`ocsel__lsdlinvm_1`)

```
n:  Q_N [out_b] VGND [CLK] hn:1 [x]    x   [x]     dyn  [A]  -     [CLK] VGND [Q_N] hn   [dyn] out_b
p:  Q_N [out_b] VPWR [CLK] dyn  [VGND] mnd [VBIAS] VPWR [x]  out_b [CLK] fp   [Q_N] VPWR [dyn] out_b
    OUT_N/P      HDR/PRE       MIND_G    MIND_B        EVAL_A     FOOT/CUT   FB_N/P     PRED_N/P
```

- Five poly lines are shared by the two strips (same gate net): the output driver, the two clock pairs (header/precharge, foot/cut) and the feedback and predriver pairs.
- The bias pair (minder or keeper) has no n partner: the n strip breaks under it. The minder's VGND gate takes its contact low in that n gap and runs straight into the VGND li1 rail. The VBIAS contact rises on li1 to an mcon and a via onto the met2 bias strip (y 1.665, 0.14 wide, edge to edge, the `VBIAS` pin; LEF `USE ANALOG`).
- The lvt tree has no p partner: the p strip breaks over it. lvtn covers only the tree gates, with 0.18 of enclosure (lvtn.4b). The last tree gate keeps 0.415 from the foot (Magic's lvtn.3b in the S/D direction).
- `hn` appears twice on the n strip (header drain, feedback/predriver node) and is joined on met1 track 1. Other runs: Q_N on 0.925, dyn on 1.25, CLK on 2.035 (track 5), out_b on 2.775 (track 7), and VBIAS locally at 1.665 under the strip.
- NAND: `[A] - [B]` (both 0.84, lvt) in place of `[A]`. Their contacts sit above the template row (y 1.52, licon.14 from the 0.84 diffusion), 0.33 apart. B's pin holds the track to its right. A's pin rises over the p-strip break and turns right above B's pad to the track between the gates.
- Keeper: `dyn [VBIAS] kp [out_b] VPWR` (0.84 each) in place of the minder pair: the reference device beside dyn, the switched device at the VPWR contact (docs/lsdl.md says why). The VBIAS pad is in the template row beside the dyn contact and its li1 stub rises to the met2 strip; the out_b pad is raised like the minder's VBIAS pad and its li1 stub rises beside the VPWR contact to the out_b run. The two gates are 0.33 apart.
- A diffusion island may change height. At a contact, the taller device's diffusion stops 0.25 past its gate (poly.7) and the contact holds licons only in the shorter height. In a series node (tree 0.64 to foot 0.84), the step sits 0.25 in front of the taller gate.

## What binds the width

The width is the column sequence: 8 gate columns (9 in the NAND), two of them over an n break and one (two) over a p break. A gate contact keeps 0.18 from a contact column only where an li1 stub passes beside its pad, or where that column's li1 is stretched past the pad. That happens at the output driver, the feedback gate, the predriver's join side, the tree and VBIAS beside the dyn contact, and the header beside the dyn contact. Everywhere else the gap is 0.08, the least at which two poly pads across a contact keep poly.2. Within the minder cell, the 0.415 tree-to-foot gap (lvtn.3b) is the largest single gap.

- invm: the columns need 5.22 um, so 11 sites (5.28).
- nand2m: the columns need 5.70 um, so 12 sites.
- invk: the columns need 5.345 um, 0.065 over 11 sites. Both keeper gates need a pad (0.33 apart instead of 0.27) and each a stub beside a contact column (0.18). Reaching 11 sites would take a different place for the keeper gate contact; it is not tried yet.

## Complex-output latches (`lsdl2`)

`lsdl2(name, sites, out, form)` draws the three complex-output latches: two domino front ends (the A-B tree on dyn1,
the C tree on dyn2), a minder (`form='m'`) or keeper (`'k'`) pair on each dynamic node, and the NAND (`out='nand'`,
p in parallel, n in series over the header) or NOR (`'nor'`, p in series, n in parallel) of dyn1 and dyn2 in the
latch's predriver. One column plan serves all three (`_plan2`); only the two predriver slots and the bias pairs' gates
differ. It shares the basic generator's pieces (raised and low gate contacts, VBIAS tap and strip, lvtn, the Q_N pin).

```
    (b2/g2, b1/g1: XMIND_B/XMIND_G (minder) or XKEEP_F/XKEEP_R (keeper); P26, P28 below)
n:  Q_N [out_b] VGND [x]  x  [x]  dyn2 [C] -    [CLK] VGND [CLK] -    [B] - [A] dyn1 [x]  x  [x]  hn   [Q_N] VGND [CLK] hn    [dyn2] P26 [dyn1] P28
p:  Q_N [out_b] VPWR [b2] m2 [g2] dyn2 [x] dyn2 [CLK] VPWR [CLK] dyn1 [x] x [x] dyn1 [g1] m1 [b1] VPWR [Q_N] fp   [CLK] out_b [dyn2] P26 [dyn1] P28
    OUT_N/P          bias pair 2       EVAL_C FOOT2/PRE2 FOOT1/PRE1 EVAL_B,A   bias pair 1        FB_N/P     HDR/CUT      PRED_*2      PRED_*1

NAND (aoi21m): P26 = n pn (series) / p VPWR,   P28 = n out_b / p out_b (joined at the right edge)
NOR (nand3m/k): P26 = n out_b / p pp (series),  P28 = n hn / p VPWR
```

- 14 gate columns and no diffusion-break column. The output driver sits at the left edge (Q_N is a dead end on both
  strips), the NOR predriver's out_b p end at the right edge. Seven poly lines are shared by both strips: the driver,
  both feet under both precharge devices (one VGND/VPWR column between them), the header under the cut-feedback
  device, the feedback pair and both predriver pairs. The three tree gates are n only (p break over them). The four
  bias-pair gates are p only (n break under them).
- Each tree's dyn n contact sits under the p contact of its bias pair's dyn end, joined on li1. The precharge devices'
  dyn2 contact joins it on li1 over the C tree's p break. The precharge devices' dyn1 contact is stretched down to the
  dyn1 run.
- One VBIAS met2 strip (y 1.665, edge to edge, the pin) with one via per bias pair. Minders: each VBIAS pad in the
  template row beside its pair's VPWR contact, with an li1 stub up to the via. Each VGND gate is contacted low in its
  n gap and runs on li1 into the VGND rail, as in the basic latch. Keepers: both VBIAS (reference) gates are contacted
  low in the n gaps, with an li1 stub up to the via. Pair 1's contact sits as far left as licon.14 lets it, so that its
  stub keeps li.3 from the XKEEP_F1 pad. XKEEP_F2's out_b gate has no contact of its own: a poly bar in the template
  row joins it to the driver's out_b gate, across the rail contact column. XKEEP_F1's pad rises on li1 to the out_b run.
- met1: hn 0.555, Q_N 0.925, dyn2 1.25, CLK 2.035, dyn1 2.405, out_b 2.775. The dyn runs overlap between the
  predriver columns, so they use two heights. The NOR form's out_b n contact (between the predriver gates) is stretched
  on li1 up through the p series node to the out_b run.
- Gate contacts are in the template row, or raised for licon.14 above a 0.84 n device: the A-B tree at 1.515, the
  NAND form's header and predriver pads, each kept under their 1.08 p neighbour by licon.9. The header/cut pad cannot
  sit at 2.035 like the feet's pads: the 1.08 XPRED_P2 diffusion steps out under it, 0.25 before its gate.
- lvtn: two shapes, over C and over B-A, each 0.18 past its gates. Each tree keeps 0.415 from its foot (lvtn.3b). The
  A-B tree's far side is its dyn1 contact and the n break.
- Pins on li1 tracks: Q_N on the left join, C on its pad (the track to its right), B on its pad (the track at or left
  of it), A risen above B's pad and turned left to the next track, CLK on an li1 bar joining the two foot pads.

### What binds the width

The 14 gate columns with 12 contact columns. The NAND form needs 8.51 um, the NOR minder form 8.61 um and the keeper
form 8.53 um, so all three take 18 sites (8.64 um). 17 sites (8.16 um) would need 0.35 to 0.45 um less, about one
gate column with its contact. The largest gaps are the two tree-to-foot gaps (0.415, lvtn.3b). Then come the CG gaps
(0.18) where an li1 stub or a stretched contact passes a gate pad: the driver, both dyn joins beside C and A, the dyn1
stretch beside the first foot, the bias stubs beside the rail contacts, the feedback stub, and the predriver stubs on
both sides (and, in the NOR form, both sides of the stretched out_b contact). The NOR minder cell is the widest for
that reason.

The keeper form would take 19 sites with the basic latch's keeper wiring (a pad on each keeper gate, 0.33 apart, with
CG beside both dyn joins). The low VBIAS contacts and the poly bar for XKEEP_F2 bring it to 18.

Not tried: splitting a p bias gate and an n tree gate into one column. Their two gate contacts do not fit one above the
other between a 1.08 p device and a 0.64 or 0.84 n device (licon.14/licon.9 and poly.2).

Every device of the three schematics is drawn at its schematic W/L. No schematic or plan was changed.

## Sign-off

Per-cell `python -m ocsel.signoff.run` reports Magic and KLayout DRC 0 / 0 (framed and array) and strict netgen LVS clean (including `sky130_fd_pr__nfet_01v8_lvt` for the tree). The `sim` step for kind `lsdl` (`check_lsdl` in `ocsel/signoff/function.py`) runs a clocked bench on the RC netlist at tt and ss, with VBIAS at the cell's operating bias (VPWR - 0.5 V minder, VPWR - 0.7 V keeper). Inputs change while the clock is low. Q_N is compared with the Verilog model after each rising clock, and again late in the next clock-low phase, where it must still hold. The mixed-abutment rows (`python -m ocsel.signoff.mixed`) with the LSDL cells included are clean in Magic and KLayout.

The three complex-output latches sign off the same way: Magic and KLayout DRC 0 / 0 (framed and array), strict LVS clean, and `sim` passing at tt and ss (23 vectors each). The mixed-abutment rows with all 28 cells are clean.

Tests: `tests/test_12_lsdl_cells.py` (VBIAS strip, VBIAS isolation (one gate per bias pair; for the complex cells, a missing via must fail), lvtn on the lvt tree only, no lvtn in the svt cell, li1 pins on tracks, each also run on a damaged copy that must fail; the flavour pair's width and pins equal).

Renders: `docs/lsdl_invm_1.png`, `docs/lsdl_nand2m_1.png`, `docs/lsdl_invk_1.png`, `docs/lsdl_invmsvt_1.png`, `docs/lsdl_aoi21m_1.png`, `docs/lsdl_nand3m_1.png`, `docs/lsdl_nand3k_1.png` (`python -m ocsel.render build/gds/CELL.gds PNG 900`).
