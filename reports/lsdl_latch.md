# LSDL latch margins (benches 1-7)

Commit 4ef47ed (report written); benches ran at 10c4b16; sweep --full; netlists: **schematic**; operating bias VDD - 0.4 V.

> **Draft on the hand schematics (no parasitics), not on extracted layouts.** Rerun on build/ext/<cell>/<cell>.rc.spice when the layouts exist (docs/lsdl_margins.md).

Netlists:

- `ocsel__lsdlinvm_1`: schematic `cells/ocsel__lsdlinvm_1/ocsel__lsdlinvm_1.spice`, dynamic node `dyn`
- `ocsel__lsdlnand2m_1`: schematic `cells/ocsel__lsdlnand2m_1/ocsel__lsdlnand2m_1.spice`, dynamic node `dyn`
- `ocsel__lsdlinvk_1`: schematic `cells/ocsel__lsdlinvk_1/ocsel__lsdlinvk_1.spice`, dynamic node `dyn`

Regenerate: `make lsdl-margins` (full sweep, then this report) or `make lsdl-margins-ci`. Definitions, limits and why: docs/lsdl_margins.md. Corners (ocsel/lsdl/corners.py):

| role | condition | why |
|---|---|---|
| typ | tt/25C/1.80V | typical, for reporting |
| slow | ss/-40C/1.62V | longest evaluate delay of the 45-point grid |
| slow_hot | ss/125C/1.62V | slow and hot; largest glitch of the grid |
| fast | ff/-40C/1.98V | shortest delay: early mode, minimum pulse widths |
| fight | fs/125C/1.62V | strongest p-FET against the weakest tree: speed edge of the bias window |
| leaky_ff | ff/125C/1.98V | conventional fast-leaky corner (1 us hold requirement); precharge leak holds dyn |
| leaky | sf/125C/1.62V | shortest no-minder hold of the grid (fast leaky nfet, slow pfet, low trip margin) |
| leaky_hv | sf/125C/1.98V | largest tree leakage |
| leaky_warm | sf/25C/1.98V | room-temperature leak: fails holds beyond ~150 us |

## Summary

| bench | result | per cell | wall |
|---|---|---|---|
| function | pass | invm_1 pass, nand2m_1 pass, invk_1 pass | 25 s |
| glitch | pass | invm_1 pass, nand2m_1 pass, invk_1 pass | 0 s |
| hold | **FAIL** | invm_1 **FAIL**, nand2m_1 **FAIL**, invk_1 **FAIL** | 40 s |
| window | pass | invm_1 pass, nand2m_1 pass, invk_1 pass | 415 s |
| mc | pass | invm_1 pass, nand2m_1 pass, invk_1 pass | 1472 s |
| keeper | pass | invm_1 pass, nand2m_1 pass, invk_1 pass | 80 s |
| pulse | pass | invm_1 pass, nand2m_1 pass, invk_1 pass | 259 s |

## 1. Function

Limit: Q_N within 10 % of VDD of !f at the end of every evaluate phase and of the following precharge, every ordered pair of input vectors, at the operating bias and with the feedback off (bias = VDD); clock 2 ns, 50 % duty, 40 ps edges, 5 fF on Q_N.

![function](lsdl/function.png)

Vectors: every ordered pair (ocsel__lsdlinvm_1: 0 0 1 1 0; ocsel__lsdlnand2m_1: 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00; ocsel__lsdlinvk_1: 0 0 1 1 0).

| cell | corner | condition | CLK->Q_N fall (op) | CLK->Q_N rise (op) | precharge (op) | fall, feedback off | result |
|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 91.8 ps | 82.8 ps | 150 ps | 91.8 ps | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 121 ps | 118 ps | 229 ps | 121 ps | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 137 ps | 116 ps | 215 ps | 136 ps | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 67.4 ps | 63.8 ps | 115 ps | 67.4 ps | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 125 ps | 101 ps | 137 ps | 125 ps | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 78.3 ps | 66.6 ps | 111 ps | 78.1 ps | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 109 ps | 97.3 ps | 212 ps | 109 ps | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 85.6 ps | 75.2 ps | 159 ps | 85.6 ps | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 78.3 ps | 73.8 ps | 165 ps | 78.3 ps | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 103 ps | 82.8 ps | 188 ps | 103 ps | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 134 ps | 118 ps | 275 ps | 134 ps | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 156 ps | 116 ps | 255 ps | 156 ps | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 74.3 ps | 63.8 ps | 139 ps | 74.3 ps | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 143 ps | 101 ps | 162 ps | 143 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 88.5 ps | 66.6 ps | 134 ps | 88.3 ps | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 124 ps | 97.4 ps | 255 ps | 124 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 97.1 ps | 75.2 ps | 208 ps | 97.1 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 87.4 ps | 73.8 ps | 220 ps | 87.4 ps | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | 97.1 ps | 92.8 ps | 106 ps | 97.1 ps | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | 131 ps | 132 ps | 161 ps | 131 ps | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | 143 ps | 133 ps | 140 ps | 143 ps | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | 72 ps | 69.7 ps | 81.6 ps | 72 ps | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | 130 ps | 119 ps | 99.3 ps | 130 ps | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 82 ps | 74.7 ps | 80 ps | 82 ps | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 115 ps | 109 ps | 140 ps | 115 ps | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 89.7 ps | 83.4 ps | 111 ps | 89.7 ps | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 83.1 ps | 80.7 ps | 117 ps | 83.1 ps | pass |

## 2. Glitch

Limit: largest excursion of a Q_N that must stay put (held high or low through a cycle) < 10% of VDD, at the operating bias and with the feedback off.

![glitch](lsdl/glitch.png)

| cell | corner | condition | glitch op (% VDD) | glitch off (% VDD) | result |
|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 0.53 | 0.53 | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 0.37 | 0.37 | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 0.54 | 0.54 | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 0.65 | 0.65 | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 0.62 | 0.61 | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 1.30 | 1.29 | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 0.64 | 0.63 | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 0.84 | 0.84 | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 0.61 | 0.61 | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 1.07 | 1.07 | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 0.65 | 0.65 | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 1.27 | 1.26 | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 1.32 | 1.31 | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 1.72 | 1.70 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 3.65 | 3.59 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 1.61 | 1.59 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 2.55 | 2.52 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 1.27 | 1.27 | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | 0.31 | 0.31 | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | 0.30 | 0.30 | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | 0.46 | 0.47 | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | 0.30 | 0.30 | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | 0.45 | 0.46 | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 0.49 | 0.52 | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 0.40 | 0.40 | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 0.36 | 0.36 | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 0.29 | 0.29 | pass |

## 3. Hold

Limit: evaluate phase of 1 ms with the tree off at the operating bias: Q_N never crosses VDD/2, Q_N >= 0.9 VDD at its end, dyn >= 0.9 VDD from 10 ns into it to its end (when the dynamic node is known), and the next two cycles right (tree off: Q_N high; all inputs 1: Q_N low); minder cells also: supply current with dyn low at bias 0 / bias VDD > 10 (typ, leaky, leaky_ff).

![hold](lsdl/hold.png)

| cell | corner | condition | inputs | Q_N held | dyn back at 0.9 VDD after | dyn min from 10 ns (V) | dyn at end (V) | result |
|---|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 0 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 0 | >= 1 ms | - | 1.618 | 1.620 | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 0 | >= 1 ms | 429 ps | 1.978 | 1.979 | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 0 | >= 1 ms | 71.3 ns | 1.764 | 1.979 | **FAIL** dyn below 0.9 VDD from the clock edge until 71.3 ns (recovered) |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 00 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 01 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 10 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 00 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 01 | >= 1 ms | - | 1.618 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 10 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 00 | >= 1 ms | 487 ps | 1.975 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 01 | >= 1 ms | 254 ps | 1.961 | 1.979 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 10 | >= 1 ms | 492 ps | 1.974 | 1.979 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 00 | >= 1 ms | 115 ns | 1.758 | 1.980 | **FAIL** dyn below 0.9 VDD from the clock edge until 115 ns (recovered) |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 01 | >= 1 ms | 61.8 ns | 1.766 | 1.979 | **FAIL** dyn below 0.9 VDD from the clock edge until 61.8 ns (recovered) |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 10 | >= 1 ms | 136 ns | 1.752 | 1.979 | **FAIL** dyn below 0.9 VDD from the clock edge until 136 ns (recovered) |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 0 | >= 1 ms | 2.17 ns | 1.972 | 1.980 | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 0 | >= 1 ms | 15.3 ns | 1.535 | 1.619 | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 0 | >= 1 ms | 19 ns | 1.724 | 1.979 | **FAIL** dyn below 0.9 VDD from the clock edge until 19 ns (recovered) |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 0 | >= 1 ms | 1.01 us | 1.337 | 1.979 | **FAIL** dyn below 0.9 VDD from the clock edge until 1.01 us (recovered) |

Minder response (CLK high, tree on, dyn low):

| cell | corner | I(bias 0) | I(bias VDD) | ratio | result |
|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | 88.4 uA | 482 pA | 1.83e+05 | pass |
| ocsel__lsdlinvm_1 | leaky | 65.7 uA | 10.7 nA | 6.13e+03 | pass |
| ocsel__lsdlinvm_1 | leaky_ff | 135 uA | 337 nA | 401 | pass |
| ocsel__lsdlnand2m_1 | typ | 87.6 uA | 482 pA | 1.82e+05 | pass |
| ocsel__lsdlnand2m_1 | leaky | 65.1 uA | 10.7 nA | 6.06e+03 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | 134 uA | 337 nA | 396 | pass |

Longest hold measured (Q_N kept its state; shortest over corners and vectors; `>=` = held for the whole run): ocsel__lsdlinvm_1 >= 1 ms, ocsel__lsdlnand2m_1 >= 1 ms, ocsel__lsdlinvk_1 >= 1 ms. "dyn back at 0.9 VDD after": when dyn, pulled down at the clock edge by out_b, rose through 0.9 VDD again (- = never below it).

## 4. Minder/keeper bias window

Limit: the operating bias (VDD - 0.4 V) inside the window of every corner run; window = [hold edge, speed edge] in VDD - bias: hold edge = smallest VDD - bias at which the stopped latch (CLK high, tree off, every tree-off vector, DC = infinite time) keeps dyn >= 0.9 VDD (Q_N if the dynamic node is not known); speed edge = largest VDD - bias up to which every vector is right and CLK->Q_N falling <= 1.10 x its value with the feedback off (bias = VDD); resolution 0.05 V.

![window](lsdl/window.png)

| cell | corner | condition | hold edge (VDD-bias >=) | speed edge (VDD-bias <=) | functional to | bias window (V) | fall, feedback off | op inside |
|---|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 0.00 | 1.70 | VDD (bias 0 ok) | 0.10 .. 1.80 | 91.8 ps | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 0.00 | 1.55 | VDD (bias 0 ok) | 0.07 .. 1.62 | 121 ps | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.15 | VDD (bias 0 ok) | 0.47 .. 1.62 | 136 ps | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 0.02 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.96 | 67.4 ps | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 0.00 | 1.05 | VDD (bias 0 ok) | 0.57 .. 1.62 | 125 ps | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.70 | VDD (bias 0 ok) | 0.28 .. 1.98 | 78.1 ps | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 0.03 | 1.45 | VDD (bias 0 ok) | 0.17 .. 1.59 | 109 ps | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 0.05 | 1.85 | VDD (bias 0 ok) | 0.13 .. 1.93 | 85.6 ps | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 0.17 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.81 | 78.3 ps | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 0.00 | 1.45 | VDD (bias 0 ok) | 0.35 .. 1.80 | 103 ps | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 0.00 | 1.40 | VDD (bias 0 ok) | 0.22 .. 1.62 | 134 ps | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.05 | VDD (bias 0 ok) | 0.57 .. 1.62 | 156 ps | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 0.06 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.92 | 74.3 ps | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 0.00 | 0.95 | VDD (bias 0 ok) | 0.67 .. 1.62 | 143 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.40 | VDD (bias 0 ok) | 0.58 .. 1.98 | 88.3 ps | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 0.04 | 1.25 | VDD (bias 0 ok) | 0.37 .. 1.58 | 124 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 0.06 | 1.45 | VDD (bias 0 ok) | 0.53 .. 1.92 | 97.1 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 0.18 | 1.90 | VDD (bias 0 ok) | 0.08 .. 1.80 | 87.4 ps | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | 0.00 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.80 | 97.1 ps | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | 0.00 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.62 | 131 ps | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.60 | VDD (bias 0 ok) | 0.02 .. 1.62 | 143 ps | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | 0.02 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.96 | 72 ps | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | 0.00 | 1.45 | VDD (bias 0 ok) | 0.17 .. 1.62 | 130 ps | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 0.00 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.98 | 82 ps | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 0.05 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.57 | 115 ps | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 0.06 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.92 | 89.7 ps | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 0.18 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.80 | 83.1 ps | pass |

- `ocsel__lsdlinvm_1`: common window VDD - bias 0.17 .. 1.05 V; a bias inside every corner's window: VDD - 0.61 V.
- `ocsel__lsdlnand2m_1`: common window VDD - bias 0.18 .. 0.95 V; a bias inside every corner's window: VDD - 0.56 V.
- `ocsel__lsdlinvk_1`: common window VDD - bias 0.18 .. 1.45 V; a bias inside every corner's window: VDD - 0.81 V.
- all cells: common window VDD - bias 0.18 .. 0.95 V; middle VDD - 0.56 V.

## 5. Mismatch Monte Carlo at the operating bias

Limit: every sample passes both window sides at the operating bias: hold = static dyn (Q_N) >= 0.9 VDD with CLK high for every tree-off vector; speed = every vector right and CLK->Q_N falling <= 1.10 x the same sample's feedback-off value; per-instance mismatch (<section>_mm), fresh draw per sample.

![mc](lsdl/mc.png)

| cell | corner | condition | models | samples | seed | yield | hold ok | speed ok | worst fall op/off | result |
|---|---|---|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | tt_mm | 100 | 20240501 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | ss_mm | 100 | 20240502 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | ss_mm | 100 | 20240503 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | ff_mm | 100 | 20240504 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | fs_mm | 100 | 20240505 | 100/100 | 100 | 100 | 1.004 | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | ff_mm | 100 | 20240506 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | sf_mm | 100 | 20240507 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | sf_mm | 100 | 20240508 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | sf_mm | 100 | 20240509 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | tt_mm | 100 | 20241501 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | ss_mm | 100 | 20241502 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | ss_mm | 100 | 20241503 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | ff_mm | 100 | 20241504 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | fs_mm | 100 | 20241505 | 100/100 | 100 | 100 | 1.005 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | ff_mm | 100 | 20241506 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | sf_mm | 100 | 20241507 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | sf_mm | 100 | 20241508 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | sf_mm | 100 | 20241509 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | tt_mm | 100 | 20242501 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | ss_mm | 100 | 20242502 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | ss_mm | 100 | 20242503 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | ff_mm | 100 | 20242504 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | fs_mm | 100 | 20242505 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | ff_mm | 100 | 20242506 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | sf_mm | 100 | 20242507 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | sf_mm | 100 | 20242508 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | sf_mm | 100 | 20242509 | 100/100 | 100 | 100 | 1.000 | pass |

## 6. Keeper strength (current injected into dyn)

Limit: I_eval_max / I_hold_min >= 10, with the cell's own feedback off (bias = VDD) and an ideal current source from VPWR into dyn: I_hold_min = smallest current with which the stopped latch (CLK high, every tree-off vector, DC) keeps dyn >= 0.9 VDD, worst (largest) over the leaky corners; I_eval_max = largest current up to which every vector is right and CLK->Q_N falling <= 1.10 x its value at 0, worst (smallest) over the slow corners; 8 points per decade.

![keeper](lsdl/keeper.png)

| cell | corner | condition | I_hold_min | I_eval_max |
|---|---|---|---|---|
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 316 pA |  |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 562 pA |  |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V |  | 13.3 uA |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V |  | 10 uA |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V |  | 13.3 uA |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 422 pA |  |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 750 pA |  |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V |  | 10 uA |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V |  | 7.5 uA |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V |  | 10 uA |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 422 pA |  |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 562 pA |  |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V |  | 13.3 uA |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V |  | 10 uA |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V |  | 13.3 uA |

- `ocsel__lsdlinvm_1`: I_hold_min 562 pA (worst leaky), I_eval_max 10 uA (worst slow): margin 1.78e+04 -> pass
- `ocsel__lsdlnand2m_1`: I_hold_min 750 pA (worst leaky), I_eval_max 7.5 uA (worst slow): margin 1e+04 -> pass
- `ocsel__lsdlinvk_1`: I_hold_min 562 pA (worst leaky), I_eval_max 10 uA (worst slow): margin 1.78e+04 -> pass

## 7. Minimum clock pulse widths

Limit: shortest clock-high and clock-low pulse (width at VDD/2, 40 ps edges) from which on every longer tested pulse gives the right Q_N in every cycle <= 0.5 ns; widths tested 40, 50, 60, 70, 80, 90, 100, 120, 140, 170, 200, 250, 300, 400, 500 ps.

![pulse](lsdl/pulse.png)

| cell | corner | condition | min clock-high | min clock-low | result |
|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 50 ps | 80 ps | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 60 ps | 140 ps | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 70 ps | 120 ps | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 50 ps | 70 ps | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 70 ps | 60 ps | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | <= 40 ps | 50 ps | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 60 ps | 100 ps | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 50 ps | 80 ps | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 50 ps | 90 ps | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 60 ps | 120 ps | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 70 ps | 170 ps | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 90 ps | 140 ps | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 50 ps | 80 ps | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 90 ps | 90 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 50 ps | 60 ps | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 70 ps | 140 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 60 ps | 100 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 50 ps | 120 ps | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | 60 ps | 80 ps | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | 70 ps | 140 ps | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | 90 ps | 100 ps | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | 50 ps | 60 ps | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | 90 ps | 70 ps | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 50 ps | 50 ps | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 60 ps | 100 ps | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 50 ps | 80 ps | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 50 ps | 90 ps | pass |

`<=`: the shortest pulse tested passed (40 ps at VDD/2 is a triangle with 40 ps edges).

## Runtimes

function 25 s, glitch 0 s, hold 40 s, window 415 s, mc 1472 s, keeper 80 s, pulse 259 s; total 2291 s (at most 3 ngspice processes).
