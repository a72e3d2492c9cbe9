# LSDL latch layouts

Generator and family: `ocsel/cells/lsdl.py` (`lsdl(name, sites, tree, form, vt)`, the variants in its `FAMILY`, device sizes in `PLANS`); their clocked Liberty is `lib/ocsel_lsdl__<corner>.lib` ([lsdl_liberty.md](lsdl_liberty.md)). Schematics (the LVS reference): `cells/<cell>/<cell>.spice`; the circuit is described in [lsdl.md](lsdl.md).

| cell | sites | width x height | area |
|---|---|---|---|
| `ocsel__lsdlinvm_1` (one input, minder) | 11 | 5.28 x 3.33 um | 17.58 um2 |
| `ocsel__lsdlnand2m_1` (two-input series tree, minder) | 12 | 5.76 x 3.33 um | 19.18 um2 |
| `ocsel__lsdlinvk_1` (one input, keeper) | 12 | 5.76 x 3.33 um | 19.18 um2 |
| `ocsel__lsdlinvmsvt_1` (one input, minder, nfet_01v8 tree) | 11 | 5.28 x 3.33 um | 17.58 um2 |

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

## Sign-off

Per-cell `python -m ocsel.signoff.run` reports Magic and KLayout DRC 0 / 0 (framed and array) and strict netgen LVS clean (including `sky130_fd_pr__nfet_01v8_lvt` for the tree). The `sim` step for kind `lsdl` (`check_lsdl` in `ocsel/signoff/function.py`) runs a clocked bench on the RC netlist at tt and ss, with VBIAS at the cell's operating bias (VPWR - 0.5 V minder, VPWR - 0.7 V keeper). Inputs change while the clock is low. Q_N is compared with the Verilog model after each rising clock, and again late in the next clock-low phase, where it must still hold. The mixed-abutment rows (`python -m ocsel.signoff.mixed`) with the LSDL cells included are clean in Magic and KLayout.

Tests: `tests/test_12_lsdl_cells.py` (VBIAS strip, VBIAS isolation, lvtn on the lvt tree only, no lvtn in the svt cell, li1 pins on tracks, each also run on a damaged copy that must fail; the flavour pair's width and pins equal).

Renders: `docs/lsdl_invm_1.png`, `docs/lsdl_nand2m_1.png`, `docs/lsdl_invk_1.png`, `docs/lsdl_invmsvt_1.png` (`python -m ocsel.render build/gds/CELL.gds PNG 900`).
