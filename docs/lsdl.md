# LSDL latches: circuit and sizing

The other notes: layouts [lsdl_layout.md](lsdl_layout.md), clocked Liberty [lsdl_liberty.md](lsdl_liberty.md), margin benches [lsdl_margins.md](lsdl_margins.md) (report: reports/lsdl_latch.md), complex-output latches beside a basic latch pair + static gate [lsdl_complex.md](lsdl_complex.md) (report: reports/lsdl_complex.md).

Schematics: `cells/ocsel__lsdlinvm_1`, `ocsel__lsdlnand2m_1`, `ocsel__lsdlinvk_1`, `ocsel__lsdlinvmsvt_1` (`.spice` + `.v`). The layouts (the lsdl family, `ocsel/cells/lsdl.py`) are described in [lsdl_layout.md](lsdl_layout.md); the numbers below are from the schematics.
Benches: `python -m ocsel.studies.lsdl_sizing` (about 2 min, 3 ngspice processes at most, run folder build/lsdl-size or `--work DIR`; `--grid` reprints the 45-point corner grid, `--candidates` the minder/keeper size comparison). Test: `tests/test_85_lsdl_schematic.py` (about 6 s).
All numbers below were measured with the combined kit models, schematic only (no parasitics), 5 fF on Q_N, 40 ps edges, 2 ns clock, `gmin=1e-15`.

## Topology and nodes

Ports: inputs (alphabetical) `A [B] CLK VBIAS`, then `VGND VNB VPB VPWR`, then `Q_N`.

| node | meaning |
|---|---|
| `dyn` | dynamic node: precharged high while CLK is low, pulled low by the tree when CLK is high and f = 1 |
| `nf` (`n1`) | foot node (between the tree devices) |
| `out_b` | latch node = f (= !dyn during evaluate) |
| `hn` | between predriver n and header; feedback n also pulls it |
| `fp` | between feedback p and the cut-feedback device |
| `mnd` / `kp` | middle of the minder / keeper stack |
| `Q_N` | output = !f sampled at the rising CLK, held while CLK is low |

The output is the complement of the tree function (dyn = !f, out_b = f, Q_N = !f). So the 1-input cell is an inverting latch and "and2" is really a NAND2 latch.

| device | type | connection | role |
|---|---|---|---|
| XPRE | pfet | VPWR-dyn, gate CLK | precharge |
| XEVAL_A (_B) | nfet_01v8_lvt (flavour parameter of the bench) | dyn-…-nf, gates A (B) | evaluation tree |
| XFOOT | nfet | nf-VGND, gate CLK | foot: no evaluate during precharge |
| XMIND_B, XMIND_G | pfet | VPWR-XMIND_B(gate VBIAS)-mnd-XMIND_G(gate VGND)-dyn | minder: constant trickle set by VPWR-VBIAS |
| XKEEP_F, XKEEP_R | pfet | VPWR-XKEEP_F(gate out_b)-kp-XKEEP_R(gate VBIAS)-dyn | keeper form (order: below) |
| XPRED_P | pfet | VPWR-out_b, gate dyn | predriver p |
| XPRED_N, XHDR | nfet | out_b-XPRED_N(gate dyn)-hn-XHDR(gate CLK)-VGND | predriver n; header at the rail side, so dyn rising in precharge cannot pull out_b |
| XFB_N | nfet | hn-VGND, gate Q_N | feedback n (parallel to the header): holds out_b low while CLK is low |
| XFB_P, XCUT | pfet | VPWR-XFB_P(gate Q_N)-fp-XCUT(gate CLK)-out_b | feedback p, cut while CLK is high so it never fights XPRED_N |
| XOUT_N, XOUT_P | n/pfet | out_b -> Q_N | output driver (inv_1 sizes) |

The minder's bias device sits at VPWR so that its Vgs is exactly VPWR-VBIAS; that is why the window is best stated as VDD - bias.
In the keeper the order is the other way round (switched device at VPWR, reference device at dyn; see "Keeper order and the operating bias").

## Corner table (`ocsel/lsdl/corners.py`)

| role | section / T / VDD | why (measured on the 45-point grid, first sizing, minder removed) |
|---|---|---|
| typ | tt / 25 / 1.80 | reporting |
| slow | ss / -40 / 1.62 | longest evaluate delay of the grid (160 ps) |
| slow_hot | ss / 125 / 1.62 | 156 ps, largest glitch; after the final sizing it is the slower of the two (136 vs 121 ps) |
| fast | ff / -40 / 1.98 | shortest delay (77 ps): early mode, pulse widths |
| fight | fs / 125 / 1.62 | strongest p against weakest tree (pfet/lvt on-current 176/355 uA/um): binds the speed edge |
| leaky_ff | ff / 125 / 1.98 | the conventional corner of the 1 us requirement; held 1 ms without a minder (precharge off-current 206 nA/um keeps dyn up) |
| leaky | sf / 125 / 1.62 | shortest hold without a minder (1.75 us first sizing, 4.6 us final) |
| leaky_hv | sf / 125 / 1.98 | largest tree leakage |
| leaky_warm | sf / 25 / 1.98 | room-temperature failure of long holds (155 us first sizing, 279 us final) |

`sf` is the fast nfet / slow pfet (tt/25/1.8 per um: nfet 477 uA, pfet 183; sf 515 / 159; fs 439 / 207). Without a minder only `sf` lost the state within 1 ms; every tt, ss, ff, fs point held.
Mismatch: `<section>_mm` (`corners.mm()`), setseed + reset per sample; the yield at the operating bias is bench 5 of reports/lsdl_latch.md.

## Sizing (all L = 0.15, single fingers: n <= 0.925, p <= 1.085)

Final: XPRE 0.42, XEVAL 0.64 lvt (AND2: 0.84 + 0.84), XFOOT 0.84, XPRED_P 1.08, XPRED_N 0.64, XHDR 0.64, XFB_N/XFB_P/XCUT 0.42, XOUT 0.74/1.08, minder 1.08 + 1.08, keeper 0.84 + 0.84.

Measured one at a time from the first sizing (everything 0.42 except tree/foot 0.84 and output 0.74/1.08), minder removed, tt/25/1.8 dfall/drise (ss/-40/1.62):
- base: 108.2/97.9 ps (160.4/143.5). The 3-transition delay (CLK -> Q_N falling) is dominated by **XPRED_P**: 0.64 gives 90.5 ps, 1.0 gives 80.1 ps (107.5 ss). So it is 1.08.
- Tree+foot 0.42 gives 117.1 ps, 0.64 gives 111.2, 0.92 gives 107.5: little gain above 0.64. The 1-input tree is 0.64 and the foot 0.84; the combination with foot 0.84 and tree 0.64 measured 81.3/87.7 ps.
- XPRED_N+XHDR 0.64: drise 97.9 -> 86.2 ps at +5 ps dfall; at 0.92, dfall gets 12 ps worse. So 0.64.
- XPRE 0.64 only shortens precharge (80 -> 58 ps) and adds clock load and leak. It stays at 0.42; the final precharge is 229 ps at `slow` (feedback off), far inside a 1 ns low phase.
- Feedback/cut at 0.64: slower (drise +6 ps) and a larger glitch. They stay at 0.42.
- Tree flavour svt vs lvt (first sizing): 109.6 vs 108.2 ps (tt). At the final sizing the lvt tree is 3-9 % faster (next section).
- Glitch on a held low Q_N (header at the rail side, predriver n 0.64): at most 0.65 % of VDD (1-input), 2.4 % (AND2, fight, bias 0). The 10 % limit is far away.

Minder size (`--candidates`): the window in VDD - bias (hold edge: DC dyn >= 0.9 VDD with the clock stopped; speed edge: dfall within 10 % of its minder-off value):

| minder | hold edge (worst, leaky_warm) | speed edge (worst, fight) |
|---|---|---|
| 0.42 + 0.42 | 0.25 V | none (bias 0 still within 10 %) |
| 0.84 + 0.84 | 0.18 V | 1.30 V |
| **1.08 + 1.08** | 0.17 V | 1.00 V (binds also at typ 1.70, slow 1.50, slow_hot 1.10) |

The minimum minder gives a window with no speed edge (the same as the findings). 1.08 + 1.08 gives a window bounded on both sides that can be measured at every slow or typical corner.
Keeper: 0.42 L0.15 gave no speed edge, and L0.30 was weaker (hold edge 0.39 V). 0.84 + 0.84 gives 0.18 V .. 1.40 V.

## Final results (`python -m ocsel.studies.lsdl_sizing`)

| cell | typ dfall/drise | slow_hot | fight | fast | worst glitch |
|---|---|---|---|---|---|
| lsdlinvm_1 (bias VDD-0.4) | 91.8/82.8 ps | 136.7/115.8 | 125.4/101.2 | 67.4/63.8 | 0.65 % |
| lsdlnand2m_1 | 102.9/82.8 | 156.1/115.8 | 143.0/101.2 | 74.3/63.8 | 2.4 % (bias 0) |
| lsdlinvk_1 (first keeper order) | 97.1/92.8 | 142.7/133.2 | 130.1/118.9 | 72.0/69.7 | 0.47 % |

These are the schematic numbers of the sizing run (bias VDD - 0.4 V, the keeper in its first order); the extracted figures
at the operating biases are in reports/lsdl_latch.md.

Common bias window (VDD - bias): mind_1 0.17 .. 1.00 V, and2m 0.08 .. 0.90 V, keep_1 0.18 .. 1.40 V. Per-corner edges are in the bench output.
Operating point of this sizing run: VDD - 0.4 V (the library's operating biases are now VDD - 0.5 V for the minder and VDD - 0.7 V for the keeper reference, below). Minder current with dyn low at VDD-0.17 / -0.4 / -1.0: typ 0.002 / 0.037 / 19.3 uA; leaky 0.035 / 0.33 / 25.0 uA; leaky_ff 0.81 / 4.5 / 50.8 uA; fight 0.37 / 2.75 / 43.8 uA.

Static hold (clock stopped high, tree off, 1 ms):
- Without a minder: 4.58 us (leaky), 4.90 us (leaky_hv), 279 us (leaky_warm), held at leaky_ff.
- Minder at bias VDD (off): still fails at leaky_warm (844 us), because the wide off minder leaks up.
- VDD-0.1 and lower: held everywhere.
- AND2, one-device-off vector A=1 B=0: same pattern (4.58 us without a minder). With A=0 B=0: 29 us.

Minder response (dyn low, I at bias 0 / I at bias VDD): typ 88 uA / 0.48 nA (ratio 1.8e5), leaky 6.1e3, leaky_ff 396. The damaged case (gate open) gives a ratio of 1.0.
The hold bench alone does not catch an open minder gate at VDD-referenced biases. The response check does, so the test uses both.

## Tree flavour: the leakage study (`python -m ocsel.studies.lsdl_sizing --flavour`, about 1 min)

The tree's flavour is a parameter of every bench deck (`flavour=` of `ocsel.lsdl.bench.load`: `lvt` = nfet_01v8_lvt,
`svt` = nfet_01v8 on every XEVAL_*). Schematics, final sizes, operating biases (minder VDD - 0.5 V, keeper VDD - 0.7 V).
Off current of a 1/0.15 um device (Vgs = 0, Vds = VDD), nfet_01v8 / nfet_01v8_lvt:

| corner | nfet_01v8 | nfet_01v8_lvt | lvt / svt |
|---|---|---|---|
| leaky_ff ff/125/1.98 | 203 pA | 1.92 nA | 9.5 |
| leaky sf/125/1.62 | 116 pA | 1.06 nA | 9.1 |
| leaky_hv sf/125/1.98 | 149 pA | 1.48 nA | 9.9 |
| leaky_warm sf/25/1.98 | 1.23 pA | 24.1 pA | 19.5 |

Static hold with the minder/keeper removed (clock stopped high, tree off, 1 ms) and the window's hold edge (smallest
VDD - bias with static dyn >= 0.9 VDD, minder/keeper in place), lvt / svt:

| cell | corner | hold, no feedback | hold edge |
|---|---|---|---|
| lsdlinvm_1 | leaky | 4.58 us / held | 0.03 / 0.00 V |
| lsdlinvm_1 | leaky_hv | 4.90 us / held | 0.05 / 0.00 V |
| lsdlinvm_1 | leaky_warm | 279 us / held | 0.17 / 0.06 V |
| lsdlnand2m_1 | leaky | 29.3 us / held | 0.00 / 0.00 V |
| lsdlnand2m_1 | leaky_hv | 37.1 us / held | 0.00 / 0.00 V |
| lsdlnand2m_1 | leaky_warm | held / held | 0.08 / 0.00 V |
| lsdlinvk_1 | leaky | 4.58 us / held | 0.05 / 0.00 V |
| lsdlinvk_1 | leaky_hv | 4.90 us / held | 0.06 / 0.00 V |
| lsdlinvk_1 | leaky_warm | 279 us / held | 0.18 / 0.07 V |

(leaky_ff holds 1 ms in both flavours without feedback: its precharge p-FET leaks more than the tree.)
CLK->Q_N falling at the operating bias, lvt / svt: invm typ 91.8 / 96.3 ps, slow_hot 136.8 / 144.4, fight 125.8 / 135.0;
nand2m typ 102.9 / 109.3, slow_hot 156.3 / 167.9, fight 143.7 / 156.4; invk typ 93.0 / 96.1, fight 124.6 / 131.5.

So the flavour is where the leakage is decided: with an svt tree the latch holds 1 ms at every leaky corner even with
no minder or keeper, with the lvt tree it loses the state in under 5 us at sf/125 C without one. It costs the svt tree
3-9 % of the evaluate delay (most at `fight`). The cells are built with the lvt tree: the minder/keeper covers its
leakage with room (hold edge at most 0.18 V against operating points of 0.5 and 0.7 V; bench 3 holds 1 ms on the
extracted cells), and the faster tree is what LSDL is for. Where the flavour matters, both are built: the one-input
minder cell also exists with an svt tree, `ocsel__lsdlinvmsvt_1` (same footprint and pins; docs/lsdl_layout.md), so that
the pair, side by side on a shuttle, measures the tree leakage the minder covers. Its extracted margins are in
reports/lsdl_latch.md beside its lvt pair. On the extracted pair (full sweep at 534d52f): common window VDD - bias
0.17 .. 1.00 V (lvt) against 0.06 .. 0.90 V (svt); keeper-strength margin I_eval_max / I_hold_min 1.8e4 (lvt, I_hold_min
562 pA at sf/125/1.98) against 7.5e6 (svt, 1 pA at sf/25/1.98 and none needed at 125 C); CLK->Q_N falling at tt 155 against
163 ps.

## Keeper order and the operating bias

The operating bias is one number per form, in the lsdl family module (`BIAS_DELTA` and each cell's `seq` bias in
`ocsel/cells/lsdl.py`), and every view and bench takes it from there (the sign-off sim, the Liberty, the margin benches,
`ocsel.studies.lsdl_sizing`): **minder bias VBIAS = VPWR - 0.5 V**, **keeper reference VBIAS = VPWR - 0.7 V**. Both are inside every
measured window of their cells; in a block the two forms' VBIAS pins go to two nets.

Why the keeper cell changed. The first keeper, VPWR-XKEEP_R[VBIAS]-kp-XKEEP_F[out_b]-dyn, failed the hold bench's dyn
criterion at leaky_warm (sf/25C/1.98V): when out_b falls at the clock edge it couples dyn down through the predriver (both
forms) and XKEEP_F's channel charge comes out of dyn (keeper only); the subthreshold reference device then needs hundreds
of ns to restore dyn (docs/lsdl_liberty.md has the cause split). With the switched device at VPWR
(VPWR-XKEEP_F[out_b]-kp-XKEEP_R[VBIAS]-dyn) XKEEP_F draws that charge from VPWR and kp, and XKEEP_R, whose gate sits at DC,
separates kp from dyn. What is left is the predriver coupling, which a stronger reference restores faster.
Measured with `python -m ocsel.studies.lsdl_margins --full --bench hold --op-delta D` (1 ms evaluate, the four leaky corners),
worst corner leaky_warm; the dyn minimum is from 10 ns after the edge (the limit is 0.9 VDD = 1.782 V):

| keeper netlist | D = 0.4 | 0.5 | 0.6 | 0.7 |
|---|---|---|---|---|
| schematic, first order (`keeper_at_dyn` in `tests/cases/lsdl/damages.toml`) | FAIL, dyn back after 1.01 us | | FAIL, 57.3 ns | |
| schematic, switched device at VPWR | FAIL, 398 ns | FAIL, 92.1 ns | FAIL, 22.9 ns | pass, 1.978 V |
| extracted, first order (reports/lsdl_latch.md at 8e97313) | FAIL, 846 ns | | | |
| extracted, switched device at VPWR | FAIL, 145 ns | FAIL, 33 ns | pass, 1.817 V | **pass, 1.969 V** |

Why two numbers and not one. A single bias of VDD - 0.6 V (tried first: it passes every hold bench on the extracted cells)
makes the minder recharge a discharged node within a few ns at ss_100C once the tree turns off while CLK is high; the
Liberty's setup/hold probe of a captured 1 in a minder cell (`ocsel/char/sequential.py`, whose CLK high phase grows with the
bracket) then never brackets ("setup/hold of A not bracketed within +-10.50 ns", invm, ss_100C, slowest slews), and the
hold_falling limit of a falling input (docs/lsdl_liberty.md: -9.8 ns at ss_100C and VDD - 0.5 V) would shrink to a few ns.
The minder's strength is a hold-time trade; the keeper's reference is not (the keeper is off while out_b is high, so it
never recharges a discharged node). So the minder stays at VDD - 0.5 V (inside its window 0.17/0.18 .. 1.00/0.90 V, near
the middle), and the keeper reference is VDD - 0.7 V: the hold margin of the table above, inside the new keeper's window
(reports/lsdl_latch.md). With the new order the keeper cell's CLK->Q windows settle at ff_n40C too (the first order never
did, docs/lsdl_liberty.md), so its Liberty is complete and it no longer needs long characterisation windows (`settle_ns`
removed).
