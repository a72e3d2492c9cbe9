# LSDL complex-output latches: circuit and study

The seed's "Complex output gate LSDL circuits": two dynamic nodes, each with its own footed tree, and a NAND or NOR of the
two built into the latch's predriver, so that a gate's worth of logic overlaps the latching.

| cell | form | trees | Q_N | feedback | bias (VBIAS) | sites | area |
|---|---|---|---|---|---|---|---|
| `ocsel__lsdlaoi21m_1` | NAND: out_b = NAND(dyn1, dyn2) | dyn1: A-B (series), dyn2: C | !((A&B)\|C) | minders | VDD - 0.6 V | 18 | 28.77 um2 |
| `ocsel__lsdlnand3m_1` | NOR: out_b = NOR(dyn1, dyn2) | the same | !(A&B&C) | minders | VDD - 0.6 V | 18 | 28.77 um2 |
| `ocsel__lsdlnand3k_1` | NOR | the same | !(A&B&C) | keepers | VDD - 0.7 V | 18 | 28.77 um2 |

Schematics (the LVS reference, every device named by role): `cells/<cell>/<cell>.spice`; device tables, generator
(`lsdl2`) and family entries: `ocsel/cells/lsdl.py`; layout: [lsdl_layout.md](lsdl_layout.md).

- **Front ends** (suffix 1: the A-B tree on dyn1, suffix 2: the C tree on dyn2): precharge XPREk (pfet 0.42, gate CLK),
  tree XEVAL_A, XEVAL_B (nfet_01v8_lvt 0.84, in series) or XEVAL_C (nfet_01v8_lvt 0.64), foot XFOOTk (nfet 0.84, gate CLK);
  per node its own minder XMIND_Bk (gate VBIAS, at VPWR) + XMIND_Gk (gate VGND, at dynk), 1.08 each, both fed by the one
  VBIAS met2 strip; or its own keeper XKEEP_Fk (gate out_b, at VPWR) + XKEEP_Rk (gate VBIAS, at dynk), 0.84 each.
- **NAND predriver**: XPRED_P1 (dyn1) and XPRED_P2 (dyn2) in parallel from VPWR to out_b (1.08 each); XPRED_N1 (dyn1) over
  XPRED_N2 (dyn2) over the header XHDR (CLK) in series (0.64, 0.64, 0.84): the n stack is one device taller than the basic
  latch's, and it only works in the two-transition case (both nodes stay high, out_b falls, Q_N rises).
- **NOR predriver**: XPRED_P1 over XPRED_P2 in series (1.08 each), in the three-transition path (both nodes fall, out_b
  rises, Q_N falls); XPRED_N1 and XPRED_N2 in parallel over XHDR (0.64 each).
- **Latch and driver** as the basic latch: XFB_N (Q_N) beside the header, XFB_P (Q_N) through the cut-feedback XCUT (CLK)
  to out_b, driver XOUT_N/P (0.74 / 1.08).
- **Sizes and bias by simulation** (section 2 below): glitch below 10 % of VDD at every corner of the table was the paper's
  sizing constraint and holds with these sizes; what bound the sizing was the hold of the node that does not evaluate: out_b
  falling at the clock edge couples both nodes down, and the margin benches count a node still below 0.9 VDD 10 ns after
  the edge as lost. The NAND form's predriver n went from 0.84 to 0.64 and the minder bias from VDD - 0.5 V to VDD - 0.6 V.
- **Keeper form only in the NOR form**: section 3.

Views and checks: sign-off (Magic and KLayout DRC framed, in arrays and in the mixed rows, strict LVS, post-extraction
simulation at tt and ss) in [reports/signoff.md](../reports/signoff.md); the margin benches 1-7 on the extracted
netlists with both nodes watched in [reports/lsdl_latch.md](../reports/lsdl_latch.md) (docs/lsdl_margins.md: hold
vectors, per-node response and keeper injection); LEF as every cell. **No Liberty yet**: docs/lsdl_liberty.md says why, and
unmet.toml holds the three rows.

Planted faults (damaged copies of the layout, extracted and simulated; `tests/cases/damages.json`):

| fault | what fails | test |
|---|---|---|
| aoi21m_1: the VBIAS gate contact of dyn2's minder (XMIND_B2) removed | LVS; the hold bench's minder response of dyn2 (ratio 1: the floating gate no longer follows VBIAS), and only that: every check of dyn1 passes, so a bench that watched dyn1 alone would pass the copy | test_25 (LVS), test_87 `test_planted_fault_second_minder_gate_contact_fails_that_node_alone` |
| nand3m_1: the cut-feedback device's only contact (its out_b drain, a column it shares with XPRED_P2's drain) removed | LVS and the post-extraction simulation (out_b never rises) | test_25 |

Found while planting them: with XMIND_G2's gate contact (its VGND gate) removed instead, the floating gate stays low in
the simulation and the minder still works, so no bench fails; LVS does.

## The study

```sh
make lsdl-complex                                     # extracted netlists of every cell involved (a study: not in all/test)
python -m ocsel.studies.lsdl_complex [--compare] [--size] [--keepers] [--netlist CELL=PATH ...] [--node CELL:dyn1=NAME ...]
       [--roles typ,slow,slow_hot] [--step 0.05] [--hold-mode full|ci] [--out build/lsdl-complex] [--report PATH|none]
```

With none of `--compare/--size/--keepers` all three run; each writes `<out>/<part>.json` (commit, netlists and their kind,
run time) and the report is written from the parts present (`--report-only`). Netlists: `build/ext/<cell>/<cell>.rc.spice`
by default for every cell; `--netlist` overrides one (a schematic `cells/<cell>/<cell>.spice` is labelled `schematic`,
`.rc.` or `ext/` `extracted`, anything else `variant`, as in lsdl_margins). Dynamic nodes: `--node`, else by name (`dyn1`,
`dyn2`, `dyn`) where the netlist has them, else `ocsel.lsdl.nodes.dyn_nodes` (extractions). `LSDL_VIEW=schematic make
lsdl-complex` runs the hand schematics. Test: `tests/test_88_lsdl_complex.py` (about 30 s, schematics).

## 1. Comparison (`--compare`)

Each complex cell beside what the basic library computes the same function with (the paper's 130 nm design: a basic
latch followed by a static NAND; its 90 nm design: the complex-output latch, "because it was faster"):

| complex cell | pair + gate (out = f, the polarity of out_b) | + inv_1 (out = !f, the polarity of Q_N) |
|---|---|---|
| aoi21m_1 | lsdlnand2m_1 (A, B) + lsdlinvm_1 (C) -> nand2_1: NAND(!(A&B), !C) = (A&B)\|C | pair + nand2_1 + inv_1 |
| nand3m_1, nand3k_1 | the same latch pair -> nor2_1: NOR(!(A&B), !C) = A&B&C | pair + nor2_1 + inv_1 |

The library has no two-input keeper latch: the keeper cell is compared with the same minder pair.

Same bench for every design: `bench.cycle_sources` with `bench.vectors` of the complex cell (14 cycles: every vector, each
tree alone and both together), 2 ns clock, 50 %, 40 ps edges, inputs 0.2 ns into the precharge; `bench.CLOAD` (5 fF) on the
final output only (the pair's latches drive only the gate's inputs); every latch's VBIAS from its own source at its own
operating bias (`bench.op_bias`: VDD - 0.5 V for the basic minder latches). Corners typ (tt/25C/1.8V), slow (ss/-40C/1.62V),
slow_hot (ss/125C/1.62V) of `ocsel/lsdl/corners.py`.

| figure | definition |
|---|---|
| area | sum of the cells' widths in sites x 0.48 um x 3.33 um |
| CLK->out rise / fall | CLK at 50 % rising -> final output at 50 %, per output edge the worst over the cycles with that edge (the vector pair is reported) |
| function | final output within 10 % of VDD of the expected level at the end of every evaluate and of the following precharge |
| glitch | largest excursion of a final output that must stay put through a cycle, fraction of VDD (the static gate's hazard when its two inputs cross) |
| energy per cycle | over cycles 1..13: VPWR energy (VDD x charge) + clock pins + every VBIAS source (its DC level x its charge), divided by the cycles. Clock pins = VDD x the charge the clock source pushes into the CLK pins (positive part of its current): what a CMOS clock driver on VPWR would draw. The ideal source's own integral of v x i is kept in the JSON (`e_clk_raw`); it is smaller because an ideal source takes the charge back on the falling edge. The data inputs' energy is not counted (the same inputs drive both designs). |
| leakage | VPWR current with the clock stopped low (precharge, the idle state), per input vector: each of the 8 vectors on its own copy of the design with its own VPWR source in one deck, every latch's state set by `.nodeset` to what evaluating that vector leaves (Q_N = !tree), DC operating point (infinite settling time); the copies' outputs are checked against the expected level. Mean and worst over the 8 vectors. |
| bias window | lsdl_margins' window bench (`window_rows` and `edges` through its `Ctx`) per latch at the three corners, step 0.05 V: [hold edge, speed edge] in VDD - bias; common window = max hold edge .. min speed edge over the corners; a pair's = the intersection of its two latches' windows. |

## 2. Sizing record (`--size`)

The sweep that chose the complex cells' predriver n width (0.64, the NAND form's first sizing had 0.84) and the minder
bias (VDD - 0.6 V instead of the basic latches' 0.5 V): hand schematics with `bench.load(sizes=)` overrides, the
long-evaluate hold deck (`bench.long_eval_deck`, 200 ns, after an all-1 cycle) at leaky_warm (sf/25C/1.98V), vectors
ABC = 000 and 100, variants {as drawn, XPRED_N1/N2 0.84, XPRED_P1/P2 0.84} x VDD - bias {0.5, 0.6, 0.7}, on aoi21m_1 and
nand3m_1: each node's recovery time to 0.9 VDD after the clock edge (`dynrec`; "no dip" if it never went below,
"never" if it did not come back) and its minimum from 10 ns on. lsdl_margins' hold bench counts a node still below
0.9 VDD 10 ns after the edge as lost. Plus the glitch of the drawn sizes (lsdl_margins function/glitch, every ordered
vector pair, every corner of the table) of all three complex cells (the keeper cell has the same predriver).

## 3. Keeper forms (`--keepers`)

The paper: in the NOR form keeper and minder behave alike; in the NAND form the keepers turn off for both nodes once one
evaluates. The NAND-form keeper variant is built in the run folder (aoi21m_1's schematic with its four XMIND_* rows
replaced by nand3k_1's four XKEEP_* rows, same ports) and run through lsdl_margins' hold bench (`bench_hold` via `Ctx`,
`--hold-mode full`: 1 ms at the four leaky corners; `ci`: 20 us at three) at VDD - 0.7 V, beside nand3k_1 (schematic, and
its given netlist when that is an extraction). Per vector: which watched node held, and whether Q_N stayed right. The
variant's minder-response check is not applied (it is for minders).

Why: each keeper's switched device is gated by out_b. In the NOR form out_b rises only when both trees evaluate, so when
one node falls alone out_b stays low and the other node's keeper stays on. In the NAND form out_b rises as soon as either
node falls, which turns off the keeper of the node that must hold: that node is left to its precharge device's off
current against its tree's leakage, which at sf/125 C loses it (the report's table). Q_N stays right all the same: a
node lost while the other node is low does not change the NAND (out_b is already high); what fails is the hold bench's
node criterion, and a keeper that is off in every vector where one node must hold does nothing there. So the keeper form
is built in the NOR form only (`ocsel__lsdlnand3k_1`), and the NAND form has minders, which do not depend on out_b.
