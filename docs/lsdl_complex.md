# LSDL complex-output latches: the study

The cells: `ocsel__lsdlaoi21m_1` (NAND form: dyn1 = !(A&B), dyn2 = !C, out_b = NAND(dyn1, dyn2),
Q_N = !((A&B)|C), minders), `ocsel__lsdlnand3m_1` (NOR form, Q_N = !(A&B&C), minders), `ocsel__lsdlnand3k_1`
(NOR form, keepers); schematics in `cells/<cell>/`, family entries in `ocsel/cells/lsdl.py` (operating bias VDD - 0.6 V
for the minder cells, VDD - 0.7 V keeper). Report: [reports/lsdl_complex.md](../reports/lsdl_complex.md).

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
