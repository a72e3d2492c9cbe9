# LSDL latch margins (benches 1-7)

Commit f3feef1 (report written); benches ran at 87ac826; sweep --full; netlists: **extracted**; operating bias `ocsel__lsdlinvm_1` VDD - 0.5 V, `ocsel__lsdlnand2m_1` VDD - 0.5 V, `ocsel__lsdlinvk_1` VDD - 0.7 V, `ocsel__lsdlinvmsvt_1` VDD - 0.5 V.

Netlists:

- `ocsel__lsdlinvm_1`: extracted `build/ext/ocsel__lsdlinvm_1/ocsel__lsdlinvm_1.rc.spice`, dynamic node `a_251_502.t1`
- `ocsel__lsdlnand2m_1`: extracted `build/ext/ocsel__lsdlnand2m_1/ocsel__lsdlnand2m_1.rc.spice`, dynamic node `a_251_502.t0`
- `ocsel__lsdlinvk_1`: extracted `build/ext/ocsel__lsdlinvk_1/ocsel__lsdlinvk_1.rc.spice`, dynamic node `a_251_502.t0`
- `ocsel__lsdlinvmsvt_1`: extracted `build/ext/ocsel__lsdlinvmsvt_1/ocsel__lsdlinvmsvt_1.rc.spice`, dynamic node `a_251_502.t1`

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
| function | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass | 15 s |
| glitch | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass | 0 s |
| hold | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass | 32 s |
| window | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass | 274 s |
| mc | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass | 913 s |
| keeper | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass | 48 s |
| pulse | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass | 142 s |

## 1. Function

Limit: Q_N within 10 % of VDD of !f at the end of every evaluate phase and of the following precharge, every ordered pair of input vectors, at the operating bias and with the feedback off (bias = VDD); clock 2 ns, 50 % duty, 40 ps edges, 5 fF on Q_N.

![function](lsdl/function.png)

Vectors: every ordered pair (ocsel__lsdlinvm_1: 0 0 1 1 0; ocsel__lsdlnand2m_1: 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00; ocsel__lsdlinvk_1: 0 0 1 1 0; ocsel__lsdlinvmsvt_1: 0 0 1 1 0).

| cell | corner | condition | CLK->Q_N fall (op) | CLK->Q_N rise (op) | precharge (op) | fall, feedback off | result |
|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 155 ps | 146 ps | 248 ps | 155 ps | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 213 ps | 208 ps | 357 ps | 213 ps | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 227 ps | 202 ps | 315 ps | 226 ps | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 114 ps | 111 ps | 188 ps | 114 ps | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 205 ps | 176 ps | 220 ps | 203 ps | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 128 ps | 115 ps | 169 ps | 128 ps | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 180 ps | 168 ps | 308 ps | 180 ps | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 141 ps | 131 ps | 254 ps | 141 ps | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 133 ps | 130 ps | 268 ps | 133 ps | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 173 ps | 148 ps | 293 ps | 173 ps | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 236 ps | 211 ps | 424 ps | 236 ps | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 258 ps | 205 ps | 371 ps | 258 ps | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 126 ps | 113 ps | 233 ps | 126 ps | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 234 ps | 178 ps | 256 ps | 231 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 144 ps | 117 ps | 218 ps | 143 ps | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 205 ps | 170 ps | 365 ps | 205 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 159 ps | 133 ps | 301 ps | 159 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 148 ps | 132 ps | 318 ps | 148 ps | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | 160 ps | 161 ps | 197 ps | 159 ps | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | 223 ps | 229 ps | 293 ps | 223 ps | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | 231 ps | 225 ps | 259 ps | 226 ps | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | 120 ps | 122 ps | 144 ps | 119 ps | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | 209 ps | 196 ps | 196 ps | 202 ps | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 131 ps | 127 ps | 145 ps | 129 ps | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 186 ps | 185 ps | 253 ps | 183 ps | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 144 ps | 144 ps | 206 ps | 143 ps | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 138 ps | 142 ps | 218 ps | 137 ps | pass |
| ocsel__lsdlinvmsvt_1 | typ | tt/25C/1.80V | 163 ps | 146 ps | 250 ps | 163 ps | pass |
| ocsel__lsdlinvmsvt_1 | slow | ss/-40C/1.62V | 223 ps | 208 ps | 361 ps | 223 ps | pass |
| ocsel__lsdlinvmsvt_1 | slow_hot | ss/125C/1.62V | 239 ps | 202 ps | 318 ps | 238 ps | pass |
| ocsel__lsdlinvmsvt_1 | fast | ff/-40C/1.98V | 118 ps | 111 ps | 189 ps | 118 ps | pass |
| ocsel__lsdlinvmsvt_1 | fight | fs/125C/1.62V | 220 ps | 176 ps | 222 ps | 217 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | 134 ps | 115 ps | 170 ps | 133 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | 189 ps | 168 ps | 310 ps | 189 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | 147 ps | 131 ps | 255 ps | 147 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | 138 ps | 130 ps | 270 ps | 137 ps | pass |

## 2. Glitch

Limit: largest excursion of a Q_N that must stay put (held high or low through a cycle) < 10% of VDD, at the operating bias and with the feedback off.

![glitch](lsdl/glitch.png)

| cell | corner | condition | glitch op (% VDD) | glitch off (% VDD) | result |
|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 1.12 | 1.12 | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 1.15 | 1.14 | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 1.22 | 1.21 | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 1.07 | 1.07 | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 1.24 | 1.22 | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 1.16 | 1.13 | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 1.17 | 1.16 | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 1.14 | 1.12 | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 1.09 | 1.10 | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 1.12 | 1.12 | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 1.14 | 1.14 | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 1.22 | 1.21 | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 1.06 | 1.06 | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 1.23 | 1.22 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 1.47 | 1.44 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 1.16 | 1.16 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 1.14 | 1.13 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 1.09 | 1.09 | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | 1.13 | 1.10 | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | 1.12 | 1.12 | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | 1.19 | 1.18 | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | 1.07 | 1.05 | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | 1.22 | 1.20 | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 1.15 | 1.12 | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 1.15 | 1.14 | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 1.13 | 1.10 | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 1.09 | 1.08 | pass |
| ocsel__lsdlinvmsvt_1 | typ | tt/25C/1.80V | 1.12 | 1.12 | pass |
| ocsel__lsdlinvmsvt_1 | slow | ss/-40C/1.62V | 1.14 | 1.14 | pass |
| ocsel__lsdlinvmsvt_1 | slow_hot | ss/125C/1.62V | 1.22 | 1.23 | pass |
| ocsel__lsdlinvmsvt_1 | fast | ff/-40C/1.98V | 1.07 | 1.07 | pass |
| ocsel__lsdlinvmsvt_1 | fight | fs/125C/1.62V | 1.25 | 1.23 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | 1.17 | 1.13 | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | 1.16 | 1.17 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | 1.14 | 1.13 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | 1.09 | 1.10 | pass |

## 3. Hold

Limit: evaluate phase of 1 ms with the tree off at the operating bias: Q_N never crosses VDD/2, Q_N >= 0.9 VDD at its end, dyn >= 0.9 VDD from 10 ns into it to its end (when the dynamic node is known), and the next two cycles right (tree off: Q_N high; all inputs 1: Q_N low); minder cells also: supply current with dyn low at bias 0 / bias VDD > 10 (typ, leaky, leaky_ff).

![hold](lsdl/hold.png)

| cell | corner | condition | inputs | Q_N held | dyn back at 0.9 VDD after | dyn min from 10 ns (V) | dyn at end (V) | result |
|---|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 0 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 0 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 0 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 0 | >= 1 ms | - | 1.848 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 00 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 01 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 10 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 00 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 01 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 10 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 00 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 01 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 10 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 00 | >= 1 ms | - | 1.851 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 01 | >= 1 ms | - | 1.850 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 10 | >= 1 ms | - | 1.837 | 1.980 | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 0 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 0 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 0 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 0 | >= 1 ms | 2.04 ns | 1.969 | 1.980 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | 0 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | 0 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | 0 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | 0 | >= 1 ms | - | 1.849 | 1.980 | pass |

Minder response (CLK high, tree on, dyn low):

| cell | corner | I(bias 0) | I(bias VDD) | ratio | result |
|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | 82.8 uA | 540 pA | 1.53e+05 | pass |
| ocsel__lsdlinvm_1 | leaky | 62.2 uA | 10.8 nA | 5.75e+03 | pass |
| ocsel__lsdlinvm_1 | leaky_ff | 126 uA | 336 nA | 374 | pass |
| ocsel__lsdlnand2m_1 | typ | 82.1 uA | 540 pA | 1.52e+05 | pass |
| ocsel__lsdlnand2m_1 | leaky | 61.6 uA | 10.8 nA | 5.69e+03 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | 124 uA | 336 nA | 370 | pass |
| ocsel__lsdlinvmsvt_1 | typ | 82.5 uA | 540 pA | 1.53e+05 | pass |
| ocsel__lsdlinvmsvt_1 | leaky | 62 uA | 10.8 nA | 5.73e+03 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | 125 uA | 336 nA | 372 | pass |

Longest hold measured (Q_N kept its state; shortest over corners and vectors; `>=` = held for the whole run): ocsel__lsdlinvm_1 >= 1 ms, ocsel__lsdlnand2m_1 >= 1 ms, ocsel__lsdlinvk_1 >= 1 ms, ocsel__lsdlinvmsvt_1 >= 1 ms. "dyn back at 0.9 VDD after": when dyn, pulled down at the clock edge by out_b, rose through 0.9 VDD again (- = never below it).

## 4. Minder/keeper bias window

Limit: the operating bias (lsdlinvm_1 VDD - 0.5 V, lsdlnand2m_1 VDD - 0.5 V, lsdlinvk_1 VDD - 0.7 V, lsdlinvmsvt_1 VDD - 0.5 V) inside the window of every corner run; window = [hold edge, speed edge] in VDD - bias: hold edge = smallest VDD - bias at which the stopped latch (CLK high, tree off, every tree-off vector, DC = infinite time) keeps dyn >= 0.9 VDD (Q_N if the dynamic node is not known); speed edge = largest VDD - bias up to which every vector is right and CLK->Q_N falling <= 1.10 x its value with the feedback off (bias = VDD); resolution 0.05 V.

![window](lsdl/window.png)

| cell | corner | condition | hold edge (VDD-bias >=) | speed edge (VDD-bias <=) | functional to | bias window (V) | fall, feedback off | op inside |
|---|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 0.00 | 1.40 | VDD (bias 0 ok) | 0.40 .. 1.80 | 155 ps | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 0.07 | 1.35 | VDD (bias 0 ok) | 0.27 .. 1.55 | 213 ps | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.05 | VDD (bias 0 ok) | 0.57 .. 1.62 | 226 ps | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 0.04 | VDD (bias 0 ok) | VDD (bias 0 ok) | 0.00 .. 1.94 | 114 ps | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 0.00 | 1.00 | VDD (bias 0 ok) | 0.62 .. 1.62 | 203 ps | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.45 | VDD (bias 0 ok) | 0.53 .. 1.98 | 128 ps | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 0.03 | 1.25 | VDD (bias 0 ok) | 0.37 .. 1.59 | 180 ps | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 0.05 | 1.50 | VDD (bias 0 ok) | 0.48 .. 1.93 | 141 ps | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 0.17 | 1.75 | VDD (bias 0 ok) | 0.23 .. 1.81 | 133 ps | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 0.00 | 1.30 | VDD (bias 0 ok) | 0.50 .. 1.80 | 173 ps | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 0.11 | 1.30 | VDD (bias 0 ok) | 0.32 .. 1.51 | 236 ps | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.00 | VDD (bias 0 ok) | 0.62 .. 1.62 | 258 ps | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 0.06 | 1.65 | VDD (bias 0 ok) | 0.33 .. 1.92 | 126 ps | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 0.00 | 0.90 | VDD (bias 0 ok) | 0.72 .. 1.62 | 231 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.25 | VDD (bias 0 ok) | 0.73 .. 1.98 | 143 ps | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 0.04 | 1.10 | VDD (bias 0 ok) | 0.52 .. 1.58 | 205 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 0.06 | 1.30 | VDD (bias 0 ok) | 0.68 .. 1.92 | 159 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 0.18 | 1.55 | VDD (bias 0 ok) | 0.43 .. 1.80 | 148 ps | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | 0.00 | 1.50 | VDD (bias 0 ok) | 0.30 .. 1.80 | 159 ps | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | 0.07 | 1.50 | VDD (bias 0 ok) | 0.12 .. 1.55 | 223 ps | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.15 | VDD (bias 0 ok) | 0.47 .. 1.62 | 226 ps | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | 0.04 | 1.85 | VDD (bias 0 ok) | 0.13 .. 1.94 | 119 ps | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | 0.00 | 1.05 | VDD (bias 0 ok) | 0.57 .. 1.62 | 202 ps | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.45 | VDD (bias 0 ok) | 0.53 .. 1.98 | 129 ps | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 0.05 | 1.30 | VDD (bias 0 ok) | 0.32 .. 1.57 | 183 ps | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 0.06 | 1.55 | VDD (bias 0 ok) | 0.43 .. 1.92 | 143 ps | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 0.18 | 1.75 | VDD (bias 0 ok) | 0.23 .. 1.80 | 137 ps | pass |
| ocsel__lsdlinvmsvt_1 | typ | tt/25C/1.80V | 0.00 | 1.30 | VDD (bias 0 ok) | 0.50 .. 1.80 | 163 ps | pass |
| ocsel__lsdlinvmsvt_1 | slow | ss/-40C/1.62V | 0.06 | 1.30 | VDD (bias 0 ok) | 0.32 .. 1.56 | 223 ps | pass |
| ocsel__lsdlinvmsvt_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.00 | VDD (bias 0 ok) | 0.62 .. 1.62 | 238 ps | pass |
| ocsel__lsdlinvmsvt_1 | fast | ff/-40C/1.98V | 0.00 | 1.70 | VDD (bias 0 ok) | 0.28 .. 1.98 | 118 ps | pass |
| ocsel__lsdlinvmsvt_1 | fight | fs/125C/1.62V | 0.00 | 0.90 | VDD (bias 0 ok) | 0.72 .. 1.62 | 217 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.30 | VDD (bias 0 ok) | 0.68 .. 1.98 | 133 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | 0.00 | 1.15 | VDD (bias 0 ok) | 0.47 .. 1.62 | 189 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | 0.00 | 1.35 | VDD (bias 0 ok) | 0.63 .. 1.98 | 147 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | 0.06 | 1.60 | VDD (bias 0 ok) | 0.38 .. 1.92 | 137 ps | pass |

- `ocsel__lsdlinvm_1`: common window VDD - bias 0.17 .. 1.00 V; a bias inside every corner's window: VDD - 0.58 V.
- `ocsel__lsdlnand2m_1`: common window VDD - bias 0.18 .. 0.90 V; a bias inside every corner's window: VDD - 0.54 V.
- `ocsel__lsdlinvk_1`: common window VDD - bias 0.18 .. 1.05 V; a bias inside every corner's window: VDD - 0.61 V.
- `ocsel__lsdlinvmsvt_1`: common window VDD - bias 0.06 .. 0.90 V; a bias inside every corner's window: VDD - 0.48 V.
- all cells: common window VDD - bias 0.18 .. 0.90 V; middle VDD - 0.54 V.

## 5. Mismatch Monte Carlo at the operating bias

Limit: every sample passes both window sides at the operating bias: hold = static dyn (Q_N) >= 0.9 VDD with CLK high for every tree-off vector; speed = every vector right and CLK->Q_N falling <= 1.10 x the same sample's feedback-off value; per-instance mismatch (<section>_mm), fresh draw per sample.

![mc](lsdl/mc.png)

| cell | corner | condition | models | samples | seed | yield | hold ok | speed ok | worst fall op/off | result |
|---|---|---|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | tt_mm | 100 | 20240501 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | ss_mm | 100 | 20240502 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | ss_mm | 100 | 20240503 | 100/100 | 100 | 100 | 1.003 | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | ff_mm | 100 | 20240504 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | fs_mm | 100 | 20240505 | 100/100 | 100 | 100 | 1.011 | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | ff_mm | 100 | 20240506 | 100/100 | 100 | 100 | 1.006 | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | sf_mm | 100 | 20240507 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | sf_mm | 100 | 20240508 | 100/100 | 100 | 100 | 1.001 | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | sf_mm | 100 | 20240509 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | tt_mm | 100 | 20241501 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | ss_mm | 100 | 20241502 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | ss_mm | 100 | 20241503 | 100/100 | 100 | 100 | 1.004 | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | ff_mm | 100 | 20241504 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | fs_mm | 100 | 20241505 | 100/100 | 100 | 100 | 1.015 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | ff_mm | 100 | 20241506 | 100/100 | 100 | 100 | 1.007 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | sf_mm | 100 | 20241507 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | sf_mm | 100 | 20241508 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | sf_mm | 100 | 20241509 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | tt_mm | 100 | 20242501 | 100/100 | 100 | 100 | 1.010 | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | ss_mm | 100 | 20242502 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | ss_mm | 100 | 20242503 | 100/100 | 100 | 100 | 1.026 | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | ff_mm | 100 | 20242504 | 100/100 | 100 | 100 | 1.006 | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | fs_mm | 100 | 20242505 | 100/100 | 100 | 100 | 1.042 | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | ff_mm | 100 | 20242506 | 100/100 | 100 | 100 | 1.024 | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | sf_mm | 100 | 20242507 | 100/100 | 100 | 100 | 1.019 | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | sf_mm | 100 | 20242508 | 100/100 | 100 | 100 | 1.015 | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | sf_mm | 100 | 20242509 | 100/100 | 100 | 100 | 1.005 | pass |
| ocsel__lsdlinvmsvt_1 | typ | tt/25C/1.80V | tt_mm | 100 | 20243501 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvmsvt_1 | slow | ss/-40C/1.62V | ss_mm | 100 | 20243502 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvmsvt_1 | slow_hot | ss/125C/1.62V | ss_mm | 100 | 20243503 | 100/100 | 100 | 100 | 1.004 | pass |
| ocsel__lsdlinvmsvt_1 | fast | ff/-40C/1.98V | ff_mm | 100 | 20243504 | 100/100 | 100 | 100 | 1.000 | pass |
| ocsel__lsdlinvmsvt_1 | fight | fs/125C/1.62V | fs_mm | 100 | 20243505 | 100/100 | 100 | 100 | 1.015 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | ff_mm | 100 | 20243506 | 100/100 | 100 | 100 | 1.007 | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | sf_mm | 100 | 20243507 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | sf_mm | 100 | 20243508 | 100/100 | 100 | 100 | 1.002 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | sf_mm | 100 | 20243509 | 100/100 | 100 | 100 | 1.000 | pass |

## 6. Keeper strength (current injected into dyn)

Limit: I_eval_max / I_hold_min >= 10, with the cell's own feedback off (bias = VDD) and an ideal current source from VPWR into dyn: I_hold_min = smallest current with which the stopped latch (CLK high, every tree-off vector, DC) keeps dyn >= 0.9 VDD, worst (largest) over the leaky corners; I_eval_max = largest current up to which every vector is right and CLK->Q_N falling <= 1.10 x its value at 0, worst (smallest) over the slow corners; 8 points per decade.

![keeper](lsdl/keeper.png)

| cell | corner | condition | I_hold_min | I_eval_max |
|---|---|---|---|---|
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 316 pA |  |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 562 pA |  |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V |  | 10 uA |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V |  | 10 uA |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V |  | 10 uA |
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
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V |  | 13.3 uA |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V |  | 13.3 uA |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | 0 |  |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | 0 |  |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | 1 pA |  |
| ocsel__lsdlinvmsvt_1 | slow | ss/-40C/1.62V |  | 10 uA |
| ocsel__lsdlinvmsvt_1 | slow_hot | ss/125C/1.62V |  | 7.5 uA |
| ocsel__lsdlinvmsvt_1 | fight | fs/125C/1.62V |  | 10 uA |

- `ocsel__lsdlinvm_1`: I_hold_min 562 pA (worst leaky), I_eval_max 10 uA (worst slow): margin 1.78e+04 -> pass
- `ocsel__lsdlnand2m_1`: I_hold_min 750 pA (worst leaky), I_eval_max 7.5 uA (worst slow): margin 1e+04 -> pass
- `ocsel__lsdlinvk_1`: I_hold_min 562 pA (worst leaky), I_eval_max 13.3 uA (worst slow): margin 2.37e+04 -> pass
- `ocsel__lsdlinvmsvt_1`: I_hold_min 1 pA (worst leaky), I_eval_max 7.5 uA (worst slow): margin 7.5e+06 -> pass

## 7. Minimum clock pulse widths

Limit: shortest clock-high and clock-low pulse (width at VDD/2, 40 ps edges) from which on every longer tested pulse gives the right Q_N in every cycle <= 0.5 ns; widths tested 40, 50, 60, 70, 80, 90, 100, 120, 140, 170, 200, 250, 300, 400, 500 ps.

![pulse](lsdl/pulse.png)

| cell | corner | condition | min clock-high | min clock-low | result |
|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 80 ps | 120 ps | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 120 ps | 200 ps | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 120 ps | 170 ps | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 60 ps | 90 ps | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 120 ps | 80 ps | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 70 ps | 50 ps | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 90 ps | 140 ps | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 70 ps | 120 ps | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 70 ps | 120 ps | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 90 ps | 170 ps | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 120 ps | 300 ps | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 140 ps | 250 ps | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 70 ps | 120 ps | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 140 ps | 120 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 80 ps | 70 ps | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 120 ps | 200 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 90 ps | 140 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 70 ps | 170 ps | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | 90 ps | 120 ps | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | 120 ps | 200 ps | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | 140 ps | 170 ps | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | 70 ps | 90 ps | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | 140 ps | 120 ps | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 80 ps | 80 ps | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 100 ps | 140 ps | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 80 ps | 120 ps | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 70 ps | 120 ps | pass |
| ocsel__lsdlinvmsvt_1 | typ | tt/25C/1.80V | 90 ps | 120 ps | pass |
| ocsel__lsdlinvmsvt_1 | slow | ss/-40C/1.62V | 120 ps | 200 ps | pass |
| ocsel__lsdlinvmsvt_1 | slow_hot | ss/125C/1.62V | 140 ps | 170 ps | pass |
| ocsel__lsdlinvmsvt_1 | fast | ff/-40C/1.98V | 60 ps | 90 ps | pass |
| ocsel__lsdlinvmsvt_1 | fight | fs/125C/1.62V | 140 ps | 80 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | 80 ps | 50 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | 100 ps | 140 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | 80 ps | 120 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | 70 ps | 120 ps | pass |

`<=`: the shortest pulse tested passed (40 ps at VDD/2 is a triangle with 40 ps edges).

## Runtimes

function 15 s, glitch 0 s, hold 32 s, window 274 s, mc 913 s, keeper 48 s, pulse 142 s; total 1424 s (at most 6 ngspice processes).
