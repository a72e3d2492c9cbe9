# LSDL latch margins (benches 1-7)

Commit cbadc6d (report written); benches ran at 0f8d4b7, 1b6f33c; sweep --full; netlists: **extracted**; operating bias `ocsel__lsdlinvm_1` VDD - 0.5 V, `ocsel__lsdlnand2m_1` VDD - 0.5 V, `ocsel__lsdlinvk_1` VDD - 0.7 V, `ocsel__lsdlinvmsvt_1` VDD - 0.5 V, `ocsel__lsdlaoi21m_1` VDD - 0.6 V, `ocsel__lsdlnand3m_1` VDD - 0.6 V, `ocsel__lsdlnand3k_1` VDD - 0.7 V.

Netlists:

- `ocsel__lsdlinvm_1`: extracted `build/ext/ocsel__lsdlinvm_1/ocsel__lsdlinvm_1.rc.spice`, dynamic node `a_251_502.t1`
- `ocsel__lsdlnand2m_1`: extracted `build/ext/ocsel__lsdlnand2m_1/ocsel__lsdlnand2m_1.rc.spice`, dynamic node `a_251_502.t0`
- `ocsel__lsdlinvk_1`: extracted `build/ext/ocsel__lsdlinvk_1/ocsel__lsdlinvk_1.rc.spice`, dynamic node `a_251_502.t0`
- `ocsel__lsdlinvmsvt_1`: extracted `build/ext/ocsel__lsdlinvmsvt_1/ocsel__lsdlinvmsvt_1.rc.spice`, dynamic node `a_251_502.t1`
- `ocsel__lsdlaoi21m_1`: extracted `build/ext/ocsel__lsdlaoi21m_1/ocsel__lsdlaoi21m_1.rc.spice`, dynamic nodes dyn1 `a_687_502.t0`, dyn2 `a_355_370.t0`
- `ocsel__lsdlnand3m_1`: extracted `build/ext/ocsel__lsdlnand3m_1/ocsel__lsdlnand3m_1.rc.spice`, dynamic nodes dyn1 `a_687_502.t0`, dyn2 `a_355_370.t0`
- `ocsel__lsdlnand3k_1`: extracted `build/ext/ocsel__lsdlnand3k_1/ocsel__lsdlnand3k_1.rc.spice`, dynamic nodes dyn1 `a_662_502.t0`, dyn2 `a_330_418.t0`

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
| function | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass, aoi21m_1 pass, nand3m_1 pass, nand3k_1 pass | 281 s |
| glitch | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass, aoi21m_1 pass, nand3m_1 pass, nand3k_1 pass | 0 s |
| hold | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass, aoi21m_1 pass, nand3m_1 pass, nand3k_1 pass | 280 s |
| window | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass, aoi21m_1 pass, nand3m_1 pass, nand3k_1 pass | 1401 s |
| mc | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass, aoi21m_1 pass, nand3m_1 pass, nand3k_1 pass | 1035 s |
| keeper | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass, aoi21m_1 pass, nand3m_1 pass, nand3k_1 pass | 872 s |
| pulse | pass | invm_1 pass, nand2m_1 pass, invk_1 pass, invmsvt_1 pass, aoi21m_1 pass, nand3m_1 pass, nand3k_1 pass | 959 s |

## 1. Function

Limit: Q_N within 10 % of VDD of !f at the end of every evaluate phase and of the following precharge, every ordered pair of input vectors, at the operating bias and with the feedback off (bias = VDD); clock 2 ns, 50 % duty, 40 ps edges, 5 fF on Q_N.

![function](lsdl/function.png)

Vectors: every ordered pair (ocsel__lsdlinvm_1: 0 0 1 1 0; ocsel__lsdlnand2m_1: 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00; ocsel__lsdlinvk_1: 0 0 1 1 0; ocsel__lsdlinvmsvt_1: 0 0 1 1 0; ocsel__lsdlaoi21m_1: 000 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 001 010 001 011 001 100 001 101 001 110 001 111 010 010 011 010 100 010 101 010 110 010 111 011 011 100 011 101 011 110 011 111 100 100 101 100 110 100 111 101 101 110 101 111 110 110 111 111 000; ocsel__lsdlnand3m_1: 000 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 001 010 001 011 001 100 001 101 001 110 001 111 010 010 011 010 100 010 101 010 110 010 111 011 011 100 011 101 011 110 011 111 100 100 101 100 110 100 111 101 101 110 101 111 110 110 111 111 000; ocsel__lsdlnand3k_1: 000 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 001 010 001 011 001 100 001 101 001 110 001 111 010 010 011 010 100 010 101 010 110 010 111 011 011 100 011 101 011 110 011 111 100 100 101 100 110 100 111 101 101 110 101 111 110 110 111 111 000).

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
| ocsel__lsdlaoi21m_1 | typ | tt/25C/1.80V | 185 ps | 179 ps | 323 ps | 185 ps | pass |
| ocsel__lsdlaoi21m_1 | slow | ss/-40C/1.62V | 255 ps | 257 ps | 475 ps | 255 ps | pass |
| ocsel__lsdlaoi21m_1 | slow_hot | ss/125C/1.62V | 279 ps | 261 ps | 393 ps | 276 ps | pass |
| ocsel__lsdlaoi21m_1 | fast | ff/-40C/1.98V | 134 ps | 130 ps | 257 ps | 134 ps | pass |
| ocsel__lsdlaoi21m_1 | fight | fs/125C/1.62V | 252 ps | 226 ps | 260 ps | 246 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 154 ps | 141 ps | 228 ps | 152 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 221 ps | 212 ps | 391 ps | 220 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 171 ps | 161 ps | 323 ps | 170 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 158 ps | 155 ps | 353 ps | 158 ps | pass |
| ocsel__lsdlnand3m_1 | typ | tt/25C/1.80V | 257 ps | 157 ps | 322 ps | 257 ps | pass |
| ocsel__lsdlnand3m_1 | slow | ss/-40C/1.62V | 379 ps | 228 ps | 473 ps | 379 ps | pass |
| ocsel__lsdlnand3m_1 | slow_hot | ss/125C/1.62V | 376 ps | 222 ps | 392 ps | 373 ps | pass |
| ocsel__lsdlnand3m_1 | fast | ff/-40C/1.98V | 187 ps | 118 ps | 256 ps | 187 ps | pass |
| ocsel__lsdlnand3m_1 | fight | fs/125C/1.62V | 335 ps | 192 ps | 257 ps | 326 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 204 ps | 122 ps | 227 ps | 202 ps | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 306 ps | 182 ps | 391 ps | 304 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 229 ps | 140 ps | 325 ps | 228 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 221 ps | 138 ps | 354 ps | 221 ps | pass |
| ocsel__lsdlnand3k_1 | typ | tt/25C/1.80V | 291 ps | 188 ps | 272 ps | 288 ps | pass |
| ocsel__lsdlnand3k_1 | slow | ss/-40C/1.62V | 436 ps | 268 ps | 406 ps | 435 ps | pass |
| ocsel__lsdlnand3k_1 | slow_hot | ss/125C/1.62V | 418 ps | 268 ps | 349 ps | 407 ps | pass |
| ocsel__lsdlnand3k_1 | fast | ff/-40C/1.98V | 215 ps | 139 ps | 223 ps | 214 ps | pass |
| ocsel__lsdlnand3k_1 | fight | fs/125C/1.62V | 371 ps | 232 ps | 266 ps | 353 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 229 ps | 146 ps | 223 ps | 222 ps | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 346 ps | 217 ps | 344 ps | 338 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 257 ps | 167 ps | 280 ps | 253 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 252 ps | 163 ps | 295 ps | 251 ps | pass |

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
| ocsel__lsdlaoi21m_1 | typ | tt/25C/1.80V | 0.96 | 0.97 | pass |
| ocsel__lsdlaoi21m_1 | slow | ss/-40C/1.62V | 1.06 | 1.06 | pass |
| ocsel__lsdlaoi21m_1 | slow_hot | ss/125C/1.62V | 1.06 | 1.08 | pass |
| ocsel__lsdlaoi21m_1 | fast | ff/-40C/1.98V | 0.88 | 0.88 | pass |
| ocsel__lsdlaoi21m_1 | fight | fs/125C/1.62V | 1.01 | 1.02 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 0.88 | 0.90 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 1.02 | 1.03 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 0.94 | 0.95 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 0.94 | 0.95 | pass |
| ocsel__lsdlnand3m_1 | typ | tt/25C/1.80V | 1.01 | 1.01 | pass |
| ocsel__lsdlnand3m_1 | slow | ss/-40C/1.62V | 1.11 | 1.11 | pass |
| ocsel__lsdlnand3m_1 | slow_hot | ss/125C/1.62V | 1.13 | 1.14 | pass |
| ocsel__lsdlnand3m_1 | fast | ff/-40C/1.98V | 0.92 | 0.92 | pass |
| ocsel__lsdlnand3m_1 | fight | fs/125C/1.62V | 1.11 | 1.08 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 2.74 | 2.69 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 1.08 | 1.08 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 1.36 | 1.36 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 0.99 | 0.99 | pass |
| ocsel__lsdlnand3k_1 | typ | tt/25C/1.80V | 0.99 | 1.01 | pass |
| ocsel__lsdlnand3k_1 | slow | ss/-40C/1.62V | 1.10 | 1.10 | pass |
| ocsel__lsdlnand3k_1 | slow_hot | ss/125C/1.62V | 1.15 | 1.12 | pass |
| ocsel__lsdlnand3k_1 | fast | ff/-40C/1.98V | 0.92 | 0.93 | pass |
| ocsel__lsdlnand3k_1 | fight | fs/125C/1.62V | 1.21 | 1.07 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 1.10 | 1.00 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 1.12 | 1.07 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 1.03 | 1.00 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 0.98 | 0.99 | pass |

## 3. Hold

Limit: evaluate phase of 1 ms at the operating bias with a tree off (every input vector that leaves a tree off): Q_N never crosses VDD/2 away from !f, Q_N within 10 % of VDD of !f at its end, every dynamic node whose tree is off >= 0.9 VDD from 10 ns into it to its end (each node watched on its own), and the next two cycles right (the same vector; all inputs 1: Q_N low); minder cells also: supply current with each dynamic node alone low (each node in turn) at bias 0 / bias VDD > 10 (typ, leaky, leaky_ff).

![hold](lsdl/hold.png)

| cell | corner | condition | inputs | node | Q_N held | node back at 0.9 VDD after | node min from 10 ns (V) | node at end (V) | result |
|---|---|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 0 | dyn | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 0 | dyn | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 0 | dyn | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 0 | dyn | >= 1 ms | - | 1.848 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 00 | dyn | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 01 | dyn | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 10 | dyn | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 00 | dyn | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 01 | dyn | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | 10 | dyn | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 00 | dyn | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 01 | dyn | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | 10 | dyn | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 00 | dyn | >= 1 ms | - | 1.851 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 01 | dyn | >= 1 ms | - | 1.850 | 1.980 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | 10 | dyn | >= 1 ms | - | 1.837 | 1.980 | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | 0 | dyn | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | 0 | dyn | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | 0 | dyn | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | 0 | dyn | >= 1 ms | 2.04 ns | 1.969 | 1.980 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | 0 | dyn | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | 0 | dyn | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | 0 | dyn | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | 0 | dyn | >= 1 ms | - | 1.849 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 000 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 010 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 100 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 101 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 110 | dyn2 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 000 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 000 | dyn2 |  | - | 1.620 | 1.620 |  |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 001 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 010 | dyn1 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 010 | dyn2 |  | - | 1.620 | 1.620 |  |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 011 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 100 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 100 | dyn2 |  | - | 1.620 | 1.620 |  |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 101 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 110 | dyn2 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 000 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 010 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 100 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 101 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 110 | dyn2 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.895 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 000 | dyn2 |  | - | 1.908 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.891 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 010 | dyn2 |  | - | 1.904 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.883 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 100 | dyn2 |  | - | 1.908 | 1.980 |  |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 101 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 110 | dyn2 | >= 1 ms | - | 1.927 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 000 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 010 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 100 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 101 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 110 | dyn2 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 000 | dyn1 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 000 | dyn2 |  | - | 1.620 | 1.620 |  |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 001 | dyn1 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 010 | dyn1 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 010 | dyn2 |  | - | 1.620 | 1.620 |  |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 011 | dyn1 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 100 | dyn1 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 100 | dyn2 |  | - | 1.620 | 1.620 |  |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 101 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 110 | dyn2 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 000 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 010 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 100 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 101 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 110 | dyn2 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.911 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 000 | dyn2 |  | - | 1.895 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.899 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.911 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 010 | dyn2 |  | - | 1.895 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.898 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.899 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 100 | dyn2 |  | - | 1.895 | 1.980 |  |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 101 | dyn1 | >= 1 ms | - | 1.887 | 1.980 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 110 | dyn2 | >= 1 ms | - | 1.896 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 000 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 010 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 100 | dyn2 |  | - | 1.980 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 101 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 110 | dyn2 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 000 | dyn1 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 000 | dyn2 |  | - | 1.619 | 1.620 |  |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 001 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 010 | dyn1 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 010 | dyn2 |  | - | 1.619 | 1.620 |  |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 011 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 100 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 100 | dyn2 |  | - | 1.619 | 1.620 |  |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 101 | dyn1 | >= 1 ms | - | 1.619 | 1.620 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 110 | dyn2 | >= 1 ms | - | 1.620 | 1.620 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 000 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 010 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 100 | dyn2 |  | - | 1.979 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 101 | dyn1 | >= 1 ms | - | 1.980 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 110 | dyn2 | >= 1 ms | - | 1.979 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 000 | dyn1 | >= 1 ms | - | 1.973 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 000 | dyn2 |  | 498 ps | 1.966 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 001 | dyn1 | >= 1 ms | - | 1.939 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 010 | dyn1 | >= 1 ms | - | 1.969 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 010 | dyn2 |  | 494 ps | 1.961 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 011 | dyn1 | >= 1 ms | - | 1.938 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 100 | dyn1 | >= 1 ms | - | 1.967 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 100 | dyn2 |  | 506 ps | 1.966 | 1.980 |  |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 101 | dyn1 | >= 1 ms | 516 ps | 1.927 | 1.980 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 110 | dyn2 | >= 1 ms | 984 ps | 1.964 | 1.980 | pass |

Minder response (CLK high, that node's tree on and every other tree off, so that node alone is low):

| cell | node | corner | I(bias 0) | I(bias VDD) | ratio | result |
|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | dyn | typ | 82.8 uA | 540 pA | 1.53e+05 | pass |
| ocsel__lsdlinvm_1 | dyn | leaky | 62.2 uA | 10.8 nA | 5.75e+03 | pass |
| ocsel__lsdlinvm_1 | dyn | leaky_ff | 126 uA | 336 nA | 374 | pass |
| ocsel__lsdlnand2m_1 | dyn | typ | 82.1 uA | 540 pA | 1.52e+05 | pass |
| ocsel__lsdlnand2m_1 | dyn | leaky | 61.6 uA | 10.8 nA | 5.69e+03 | pass |
| ocsel__lsdlnand2m_1 | dyn | leaky_ff | 124 uA | 336 nA | 370 | pass |
| ocsel__lsdlinvmsvt_1 | dyn | typ | 82.5 uA | 540 pA | 1.53e+05 | pass |
| ocsel__lsdlinvmsvt_1 | dyn | leaky | 62 uA | 10.8 nA | 5.73e+03 | pass |
| ocsel__lsdlinvmsvt_1 | dyn | leaky_ff | 125 uA | 336 nA | 372 | pass |
| ocsel__lsdlaoi21m_1 | dyn1 | typ | 78.2 uA | 631 pA | 1.24e+05 | pass |
| ocsel__lsdlaoi21m_1 | dyn1 | leaky | 59 uA | 11.5 nA | 5.12e+03 | pass |
| ocsel__lsdlaoi21m_1 | dyn1 | leaky_ff | 119 uA | 338 nA | 351 | pass |
| ocsel__lsdlaoi21m_1 | dyn2 | typ | 83.3 uA | 634 pA | 1.31e+05 | pass |
| ocsel__lsdlaoi21m_1 | dyn2 | leaky | 62.5 uA | 11.1 nA | 5.63e+03 | pass |
| ocsel__lsdlaoi21m_1 | dyn2 | leaky_ff | 127 uA | 337 nA | 376 | pass |
| ocsel__lsdlnand3m_1 | dyn1 | typ | 78.2 uA | 3.59 uA | 21.8 | pass |
| ocsel__lsdlnand3m_1 | dyn1 | leaky | 59 uA | 293 nA | 201 | pass |
| ocsel__lsdlnand3m_1 | dyn1 | leaky_ff | 118 uA | 350 nA | 338 | pass |
| ocsel__lsdlnand3m_1 | dyn2 | typ | 83.3 uA | 1.26 uA | 65.9 | pass |
| ocsel__lsdlnand3m_1 | dyn2 | leaky | 62.5 uA | 9.7 nA | 6.45e+03 | pass |
| ocsel__lsdlnand3m_1 | dyn2 | leaky_ff | 127 uA | 222 nA | 571 | pass |

Longest hold measured (Q_N kept its state; shortest over corners and vectors; `>=` = held for the whole run): ocsel__lsdlinvm_1 >= 1 ms, ocsel__lsdlnand2m_1 >= 1 ms, ocsel__lsdlinvk_1 >= 1 ms, ocsel__lsdlinvmsvt_1 >= 1 ms, ocsel__lsdlaoi21m_1 >= 1 ms, ocsel__lsdlnand3m_1 >= 1 ms, ocsel__lsdlnand3k_1 >= 1 ms. "dyn back at 0.9 VDD after": when dyn, pulled down at the clock edge by out_b, rose through 0.9 VDD again (- = never below it).

## 4. Minder/keeper bias window

Limit: the operating bias (lsdlinvm_1 VDD - 0.5 V, lsdlnand2m_1 VDD - 0.5 V, lsdlinvk_1 VDD - 0.7 V, lsdlinvmsvt_1 VDD - 0.5 V, lsdlaoi21m_1 VDD - 0.6 V, lsdlnand3m_1 VDD - 0.6 V, lsdlnand3k_1 VDD - 0.7 V) inside the window of every corner run; window = [hold edge, speed edge] in VDD - bias: hold edge = smallest VDD - bias at which the stopped latch (CLK high, tree off, every tree-off vector, DC = infinite time) keeps dyn >= 0.9 VDD (Q_N if the dynamic node is not known); speed edge = largest VDD - bias up to which every vector is right and CLK->Q_N falling <= 1.10 x its value with the feedback off (bias = VDD); resolution 0.05 V.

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
| ocsel__lsdlaoi21m_1 | typ | tt/25C/1.80V | 0.00 | 1.25 | VDD (bias 0 ok) | 0.55 .. 1.80 | 185 ps | pass |
| ocsel__lsdlaoi21m_1 | slow | ss/-40C/1.62V | 0.11 | 1.30 | VDD (bias 0 ok) | 0.32 .. 1.51 | 255 ps | pass |
| ocsel__lsdlaoi21m_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.00 | VDD (bias 0 ok) | 0.62 .. 1.62 | 276 ps | pass |
| ocsel__lsdlaoi21m_1 | fast | ff/-40C/1.98V | 0.06 | 1.60 | VDD (bias 0 ok) | 0.38 .. 1.92 | 134 ps | pass |
| ocsel__lsdlaoi21m_1 | fight | fs/125C/1.62V | 0.00 | 0.85 | VDD (bias 0 ok) | 0.77 .. 1.62 | 246 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.20 | VDD (bias 0 ok) | 0.78 .. 1.98 | 152 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 0.04 | 1.10 | VDD (bias 0 ok) | 0.52 .. 1.58 | 220 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 0.06 | 1.30 | VDD (bias 0 ok) | 0.68 .. 1.92 | 170 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 0.18 | 1.50 | VDD (bias 0 ok) | 0.48 .. 1.80 | 158 ps | pass |
| ocsel__lsdlnand3m_1 | typ | tt/25C/1.80V | 0.00 | 1.20 | VDD (bias 0 ok) | 0.60 .. 1.80 | 257 ps | pass |
| ocsel__lsdlnand3m_1 | slow | ss/-40C/1.62V | 0.11 | 1.20 | VDD (bias 0 ok) | 0.42 .. 1.51 | 380 ps | pass |
| ocsel__lsdlnand3m_1 | slow_hot | ss/125C/1.62V | 0.00 | 0.95 | VDD (bias 0 ok) | 0.67 .. 1.62 | 373 ps | pass |
| ocsel__lsdlnand3m_1 | fast | ff/-40C/1.98V | 0.06 | 1.45 | VDD (bias 0 ok) | 0.53 .. 1.92 | 188 ps | pass |
| ocsel__lsdlnand3m_1 | fight | fs/125C/1.62V | 0.00 | 0.85 | VDD (bias 0 ok) | 0.77 .. 1.62 | 326 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.15 | VDD (bias 0 ok) | 0.83 .. 1.98 | 201 ps | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 0.04 | 1.05 | VDD (bias 0 ok) | 0.57 .. 1.58 | 305 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 0.06 | 1.20 | VDD (bias 0 ok) | 0.78 .. 1.92 | 229 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 0.18 | 1.40 | VDD (bias 0 ok) | 0.58 .. 1.80 | 222 ps | pass |
| ocsel__lsdlnand3k_1 | typ | tt/25C/1.80V | 0.00 | 1.30 | VDD (bias 0 ok) | 0.50 .. 1.80 | 288 ps | pass |
| ocsel__lsdlnand3k_1 | slow | ss/-40C/1.62V | 0.10 | 1.40 | VDD (bias 0 ok) | 0.22 .. 1.52 | 436 ps | pass |
| ocsel__lsdlnand3k_1 | slow_hot | ss/125C/1.62V | 0.00 | 1.05 | VDD (bias 0 ok) | 0.57 .. 1.62 | 407 ps | pass |
| ocsel__lsdlnand3k_1 | fast | ff/-40C/1.98V | 0.06 | 1.60 | VDD (bias 0 ok) | 0.38 .. 1.92 | 214 ps | pass |
| ocsel__lsdlnand3k_1 | fight | fs/125C/1.62V | 0.00 | 0.90 | VDD (bias 0 ok) | 0.72 .. 1.62 | 352 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 0.00 | 1.25 | VDD (bias 0 ok) | 0.73 .. 1.98 | 222 ps | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 0.06 | 1.15 | VDD (bias 0 ok) | 0.47 .. 1.56 | 339 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 0.07 | 1.35 | VDD (bias 0 ok) | 0.63 .. 1.91 | 253 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 0.18 | 1.55 | VDD (bias 0 ok) | 0.43 .. 1.80 | 251 ps | pass |

- `ocsel__lsdlinvm_1`: common window VDD - bias 0.17 .. 1.00 V; a bias inside every corner's window: VDD - 0.58 V.
- `ocsel__lsdlnand2m_1`: common window VDD - bias 0.18 .. 0.90 V; a bias inside every corner's window: VDD - 0.54 V.
- `ocsel__lsdlinvk_1`: common window VDD - bias 0.18 .. 1.05 V; a bias inside every corner's window: VDD - 0.61 V.
- `ocsel__lsdlinvmsvt_1`: common window VDD - bias 0.06 .. 0.90 V; a bias inside every corner's window: VDD - 0.48 V.
- `ocsel__lsdlaoi21m_1`: common window VDD - bias 0.18 .. 0.85 V; a bias inside every corner's window: VDD - 0.52 V.
- `ocsel__lsdlnand3m_1`: common window VDD - bias 0.18 .. 0.85 V; a bias inside every corner's window: VDD - 0.52 V.
- `ocsel__lsdlnand3k_1`: common window VDD - bias 0.18 .. 0.90 V; a bias inside every corner's window: VDD - 0.54 V.
- all cells: common window VDD - bias 0.18 .. 0.85 V; middle VDD - 0.52 V.

## 5. Mismatch Monte Carlo at the operating bias

Limit: every sample passes both window sides at the operating bias: hold = static dyn (Q_N) >= 0.9 VDD with CLK high for every vector that leaves a tree off (each node whose tree is off); speed = every vector right and CLK->Q_N falling <= 1.10 x the same sample's feedback-off value; per-instance mismatch (<section>_mm), fresh draw per sample.

![mc](lsdl/mc.png)

| cell | corner | condition | models | samples | seed | yield | hold ok | speed ok | worst fall op/off | result |
|---|---|---|---|---|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | tt_mm | 20 | 20240501 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | ss_mm | 20 | 20240502 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | ss_mm | 20 | 20240503 | 20/20 | 20 | 20 | 1.003 | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | ff_mm | 20 | 20240504 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | fs_mm | 20 | 20240505 | 20/20 | 20 | 20 | 1.011 | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | ff_mm | 20 | 20240506 | 20/20 | 20 | 20 | 1.005 | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | sf_mm | 20 | 20240507 | 20/20 | 20 | 20 | 1.002 | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | sf_mm | 20 | 20240508 | 20/20 | 20 | 20 | 1.001 | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | sf_mm | 20 | 20240509 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | tt_mm | 20 | 20241501 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | ss_mm | 20 | 20241502 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | ss_mm | 20 | 20241503 | 20/20 | 20 | 20 | 1.003 | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | ff_mm | 20 | 20241504 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | fs_mm | 20 | 20241505 | 20/20 | 20 | 20 | 1.015 | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | ff_mm | 20 | 20241506 | 20/20 | 20 | 20 | 1.007 | pass |
| ocsel__lsdlnand2m_1 | leaky | sf/125C/1.62V | sf_mm | 20 | 20241507 | 20/20 | 20 | 20 | 1.002 | pass |
| ocsel__lsdlnand2m_1 | leaky_hv | sf/125C/1.98V | sf_mm | 20 | 20241508 | 20/20 | 20 | 20 | 1.002 | pass |
| ocsel__lsdlnand2m_1 | leaky_warm | sf/25C/1.98V | sf_mm | 20 | 20241509 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlinvk_1 | typ | tt/25C/1.80V | tt_mm | 20 | 20242501 | 20/20 | 20 | 20 | 1.010 | pass |
| ocsel__lsdlinvk_1 | slow | ss/-40C/1.62V | ss_mm | 20 | 20242502 | 20/20 | 20 | 20 | 1.002 | pass |
| ocsel__lsdlinvk_1 | slow_hot | ss/125C/1.62V | ss_mm | 20 | 20242503 | 20/20 | 20 | 20 | 1.023 | pass |
| ocsel__lsdlinvk_1 | fast | ff/-40C/1.98V | ff_mm | 20 | 20242504 | 20/20 | 20 | 20 | 1.006 | pass |
| ocsel__lsdlinvk_1 | fight | fs/125C/1.62V | fs_mm | 20 | 20242505 | 20/20 | 20 | 20 | 1.042 | pass |
| ocsel__lsdlinvk_1 | leaky_ff | ff/125C/1.98V | ff_mm | 20 | 20242506 | 20/20 | 20 | 20 | 1.023 | pass |
| ocsel__lsdlinvk_1 | leaky | sf/125C/1.62V | sf_mm | 20 | 20242507 | 20/20 | 20 | 20 | 1.019 | pass |
| ocsel__lsdlinvk_1 | leaky_hv | sf/125C/1.98V | sf_mm | 20 | 20242508 | 20/20 | 20 | 20 | 1.015 | pass |
| ocsel__lsdlinvk_1 | leaky_warm | sf/25C/1.98V | sf_mm | 20 | 20242509 | 20/20 | 20 | 20 | 1.005 | pass |
| ocsel__lsdlinvmsvt_1 | typ | tt/25C/1.80V | tt_mm | 20 | 20243501 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlinvmsvt_1 | slow | ss/-40C/1.62V | ss_mm | 20 | 20243502 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlinvmsvt_1 | slow_hot | ss/125C/1.62V | ss_mm | 20 | 20243503 | 20/20 | 20 | 20 | 1.004 | pass |
| ocsel__lsdlinvmsvt_1 | fast | ff/-40C/1.98V | ff_mm | 20 | 20243504 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlinvmsvt_1 | fight | fs/125C/1.62V | fs_mm | 20 | 20243505 | 20/20 | 20 | 20 | 1.015 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | ff_mm | 20 | 20243506 | 20/20 | 20 | 20 | 1.006 | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | sf_mm | 20 | 20243507 | 20/20 | 20 | 20 | 1.002 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | sf_mm | 20 | 20243508 | 20/20 | 20 | 20 | 1.002 | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | sf_mm | 20 | 20243509 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlaoi21m_1 | typ | tt/25C/1.80V | tt_mm | 20 | 20244501 | 20/20 | 20 | 20 | 1.001 | pass |
| ocsel__lsdlaoi21m_1 | slow | ss/-40C/1.62V | ss_mm | 20 | 20244502 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlaoi21m_1 | slow_hot | ss/125C/1.62V | ss_mm | 20 | 20244503 | 20/20 | 20 | 20 | 1.011 | pass |
| ocsel__lsdlaoi21m_1 | fast | ff/-40C/1.98V | ff_mm | 20 | 20244504 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlaoi21m_1 | fight | fs/125C/1.62V | fs_mm | 20 | 20244505 | 20/20 | 20 | 20 | 1.028 | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | ff_mm | 20 | 20244506 | 20/20 | 20 | 20 | 1.015 | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | sf_mm | 20 | 20244507 | 20/20 | 20 | 20 | 1.006 | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | sf_mm | 20 | 20244508 | 20/20 | 20 | 20 | 1.005 | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | sf_mm | 20 | 20244509 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlnand3m_1 | typ | tt/25C/1.80V | tt_mm | 20 | 20245501 | 20/20 | 20 | 20 | 1.001 | pass |
| ocsel__lsdlnand3m_1 | slow | ss/-40C/1.62V | ss_mm | 20 | 20245502 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlnand3m_1 | slow_hot | ss/125C/1.62V | ss_mm | 20 | 20245503 | 20/20 | 20 | 20 | 1.011 | pass |
| ocsel__lsdlnand3m_1 | fast | ff/-40C/1.98V | ff_mm | 20 | 20245504 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlnand3m_1 | fight | fs/125C/1.62V | fs_mm | 20 | 20245505 | 20/20 | 20 | 20 | 1.033 | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | ff_mm | 20 | 20245506 | 20/20 | 20 | 20 | 1.015 | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | sf_mm | 20 | 20245507 | 20/20 | 20 | 20 | 1.007 | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | sf_mm | 20 | 20245508 | 20/20 | 20 | 20 | 1.005 | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | sf_mm | 20 | 20245509 | 20/20 | 20 | 20 | 1.000 | pass |
| ocsel__lsdlnand3k_1 | typ | tt/25C/1.80V | tt_mm | 20 | 20246501 | 20/20 | 20 | 20 | 1.013 | pass |
| ocsel__lsdlnand3k_1 | slow | ss/-40C/1.62V | ss_mm | 20 | 20246502 | 20/20 | 20 | 20 | 1.002 | pass |
| ocsel__lsdlnand3k_1 | slow_hot | ss/125C/1.62V | ss_mm | 20 | 20246503 | 20/20 | 20 | 20 | 1.032 | pass |
| ocsel__lsdlnand3k_1 | fast | ff/-40C/1.98V | ff_mm | 20 | 20246504 | 20/20 | 20 | 20 | 1.010 | pass |
| ocsel__lsdlnand3k_1 | fight | fs/125C/1.62V | fs_mm | 20 | 20246505 | 20/20 | 20 | 20 | 1.054 | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | ff_mm | 20 | 20246506 | 20/20 | 20 | 20 | 1.032 | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | sf_mm | 20 | 20246507 | 20/20 | 20 | 20 | 1.026 | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | sf_mm | 20 | 20246508 | 20/20 | 20 | 20 | 1.018 | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | sf_mm | 20 | 20246509 | 20/20 | 20 | 20 | 1.006 | pass |

## 6. Keeper strength (current injected into each dynamic node)

Limit: I_eval_max / I_hold_min >= 10, with the cell's own feedback off (bias = VDD) and an ideal current source from VPWR into one dynamic node (each in turn): I_hold_min = smallest current with which the stopped latch (CLK high, every vector with that node's tree off, DC) keeps it >= 0.9 VDD, worst (largest) over the leaky corners and the nodes; I_eval_max = largest current up to which every vector is right and CLK->Q_N falling <= 1.10 x its value at 0, worst (smallest) over the slow corners and the nodes; 8 points per decade.

![keeper](lsdl/keeper.png)

| cell | node | corner | condition | I_hold_min | I_eval_max |
|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | dyn | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlinvm_1 | dyn | leaky | sf/125C/1.62V | 316 pA |  |
| ocsel__lsdlinvm_1 | dyn | leaky_hv | sf/125C/1.98V | 562 pA |  |
| ocsel__lsdlinvm_1 | dyn | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlinvm_1 | dyn | slow | ss/-40C/1.62V |  | 10 uA |
| ocsel__lsdlinvm_1 | dyn | slow_hot | ss/125C/1.62V |  | 10 uA |
| ocsel__lsdlinvm_1 | dyn | fight | fs/125C/1.62V |  | 10 uA |
| ocsel__lsdlnand2m_1 | dyn | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlnand2m_1 | dyn | leaky | sf/125C/1.62V | 422 pA |  |
| ocsel__lsdlnand2m_1 | dyn | leaky_hv | sf/125C/1.98V | 750 pA |  |
| ocsel__lsdlnand2m_1 | dyn | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlnand2m_1 | dyn | slow | ss/-40C/1.62V |  | 10 uA |
| ocsel__lsdlnand2m_1 | dyn | slow_hot | ss/125C/1.62V |  | 7.5 uA |
| ocsel__lsdlnand2m_1 | dyn | fight | fs/125C/1.62V |  | 10 uA |
| ocsel__lsdlinvk_1 | dyn | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlinvk_1 | dyn | leaky | sf/125C/1.62V | 422 pA |  |
| ocsel__lsdlinvk_1 | dyn | leaky_hv | sf/125C/1.98V | 562 pA |  |
| ocsel__lsdlinvk_1 | dyn | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlinvk_1 | dyn | slow | ss/-40C/1.62V |  | 13.3 uA |
| ocsel__lsdlinvk_1 | dyn | slow_hot | ss/125C/1.62V |  | 13.3 uA |
| ocsel__lsdlinvk_1 | dyn | fight | fs/125C/1.62V |  | 13.3 uA |
| ocsel__lsdlinvmsvt_1 | dyn | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlinvmsvt_1 | dyn | leaky | sf/125C/1.62V | 0 |  |
| ocsel__lsdlinvmsvt_1 | dyn | leaky_hv | sf/125C/1.98V | 0 |  |
| ocsel__lsdlinvmsvt_1 | dyn | leaky_warm | sf/25C/1.98V | 1 pA |  |
| ocsel__lsdlinvmsvt_1 | dyn | slow | ss/-40C/1.62V |  | 10 uA |
| ocsel__lsdlinvmsvt_1 | dyn | slow_hot | ss/125C/1.62V |  | 7.5 uA |
| ocsel__lsdlinvmsvt_1 | dyn | fight | fs/125C/1.62V |  | 10 uA |
| ocsel__lsdlaoi21m_1 | dyn1 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlaoi21m_1 | dyn1 | leaky | sf/125C/1.62V | 422 pA |  |
| ocsel__lsdlaoi21m_1 | dyn1 | leaky_hv | sf/125C/1.98V | 750 pA |  |
| ocsel__lsdlaoi21m_1 | dyn1 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlaoi21m_1 | dyn1 | slow | ss/-40C/1.62V |  | 10 uA |
| ocsel__lsdlaoi21m_1 | dyn1 | slow_hot | ss/125C/1.62V |  | 7.5 uA |
| ocsel__lsdlaoi21m_1 | dyn1 | fight | fs/125C/1.62V |  | 10 uA |
| ocsel__lsdlaoi21m_1 | dyn2 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlaoi21m_1 | dyn2 | leaky | sf/125C/1.62V | 316 pA |  |
| ocsel__lsdlaoi21m_1 | dyn2 | leaky_hv | sf/125C/1.98V | 562 pA |  |
| ocsel__lsdlaoi21m_1 | dyn2 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlaoi21m_1 | dyn2 | slow | ss/-40C/1.62V |  | 13.3 uA |
| ocsel__lsdlaoi21m_1 | dyn2 | slow_hot | ss/125C/1.62V |  | 17.8 uA |
| ocsel__lsdlaoi21m_1 | dyn2 | fight | fs/125C/1.62V |  | 17.8 uA |
| ocsel__lsdlnand3m_1 | dyn1 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlnand3m_1 | dyn1 | leaky | sf/125C/1.62V | 422 pA |  |
| ocsel__lsdlnand3m_1 | dyn1 | leaky_hv | sf/125C/1.98V | 750 pA |  |
| ocsel__lsdlnand3m_1 | dyn1 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlnand3m_1 | dyn1 | slow | ss/-40C/1.62V |  | 13.3 uA |
| ocsel__lsdlnand3m_1 | dyn1 | slow_hot | ss/125C/1.62V |  | 10 uA |
| ocsel__lsdlnand3m_1 | dyn1 | fight | fs/125C/1.62V |  | 13.3 uA |
| ocsel__lsdlnand3m_1 | dyn2 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlnand3m_1 | dyn2 | leaky | sf/125C/1.62V | 316 pA |  |
| ocsel__lsdlnand3m_1 | dyn2 | leaky_hv | sf/125C/1.98V | 562 pA |  |
| ocsel__lsdlnand3m_1 | dyn2 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlnand3m_1 | dyn2 | slow | ss/-40C/1.62V |  | 23.7 uA |
| ocsel__lsdlnand3m_1 | dyn2 | slow_hot | ss/125C/1.62V |  | 23.7 uA |
| ocsel__lsdlnand3m_1 | dyn2 | fight | fs/125C/1.62V |  | 23.7 uA |
| ocsel__lsdlnand3k_1 | dyn1 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlnand3k_1 | dyn1 | leaky | sf/125C/1.62V | 562 pA |  |
| ocsel__lsdlnand3k_1 | dyn1 | leaky_hv | sf/125C/1.98V | 750 pA |  |
| ocsel__lsdlnand3k_1 | dyn1 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlnand3k_1 | dyn1 | slow | ss/-40C/1.62V |  | 17.8 uA |
| ocsel__lsdlnand3k_1 | dyn1 | slow_hot | ss/125C/1.62V |  | 13.3 uA |
| ocsel__lsdlnand3k_1 | dyn1 | fight | fs/125C/1.62V |  | 17.8 uA |
| ocsel__lsdlnand3k_1 | dyn2 | leaky_ff | ff/125C/1.98V | 0 |  |
| ocsel__lsdlnand3k_1 | dyn2 | leaky | sf/125C/1.62V | 422 pA |  |
| ocsel__lsdlnand3k_1 | dyn2 | leaky_hv | sf/125C/1.98V | 562 pA |  |
| ocsel__lsdlnand3k_1 | dyn2 | leaky_warm | sf/25C/1.98V | 17.8 pA |  |
| ocsel__lsdlnand3k_1 | dyn2 | slow | ss/-40C/1.62V |  | 23.7 uA |
| ocsel__lsdlnand3k_1 | dyn2 | slow_hot | ss/125C/1.62V |  | 23.7 uA |
| ocsel__lsdlnand3k_1 | dyn2 | fight | fs/125C/1.62V |  | 31.6 uA |

- `ocsel__lsdlinvm_1`: I_hold_min 562 pA (worst leaky), I_eval_max 10 uA (worst slow): margin 1.78e+04 -> pass
- `ocsel__lsdlnand2m_1`: I_hold_min 750 pA (worst leaky), I_eval_max 7.5 uA (worst slow): margin 1e+04 -> pass
- `ocsel__lsdlinvk_1`: I_hold_min 562 pA (worst leaky), I_eval_max 13.3 uA (worst slow): margin 2.37e+04 -> pass
- `ocsel__lsdlinvmsvt_1`: I_hold_min 1 pA (worst leaky), I_eval_max 7.5 uA (worst slow): margin 7.5e+06 -> pass
- `ocsel__lsdlaoi21m_1`: I_hold_min 750 pA (worst leaky), I_eval_max 7.5 uA (worst slow): margin 1e+04 -> pass
- `ocsel__lsdlnand3m_1`: I_hold_min 750 pA (worst leaky), I_eval_max 10 uA (worst slow): margin 1.33e+04 -> pass
- `ocsel__lsdlnand3k_1`: I_hold_min 750 pA (worst leaky), I_eval_max 13.3 uA (worst slow): margin 1.78e+04 -> pass

## 7. Minimum clock pulse widths

Limit: shortest clock-high and clock-low pulse (width at VDD/2, 40 ps edges) from which on every longer tested pulse gives the right Q_N in every cycle <= 0.5 ns; widths tested 40, 50, 60, 70, 80, 90, 100, 120, 140, 170, 200, 250, 300, 400, 500 ps.

![pulse](lsdl/pulse.png)

| cell | corner | condition | min clock-high | min clock-low | result |
|---|---|---|---|---|---|
| ocsel__lsdlinvm_1 | typ | tt/25C/1.80V | 80 ps | 120 ps | pass |
| ocsel__lsdlinvm_1 | slow | ss/-40C/1.62V | 120 ps | 200 ps | pass |
| ocsel__lsdlinvm_1 | slow_hot | ss/125C/1.62V | 120 ps | 170 ps | pass |
| ocsel__lsdlinvm_1 | fast | ff/-40C/1.98V | 60 ps | 90 ps | pass |
| ocsel__lsdlinvm_1 | fight | fs/125C/1.62V | 120 ps | 70 ps | pass |
| ocsel__lsdlinvm_1 | leaky_ff | ff/125C/1.98V | 70 ps | 50 ps | pass |
| ocsel__lsdlinvm_1 | leaky | sf/125C/1.62V | 90 ps | 140 ps | pass |
| ocsel__lsdlinvm_1 | leaky_hv | sf/125C/1.98V | 70 ps | 100 ps | pass |
| ocsel__lsdlinvm_1 | leaky_warm | sf/25C/1.98V | 70 ps | 120 ps | pass |
| ocsel__lsdlnand2m_1 | typ | tt/25C/1.80V | 90 ps | 170 ps | pass |
| ocsel__lsdlnand2m_1 | slow | ss/-40C/1.62V | 120 ps | 300 ps | pass |
| ocsel__lsdlnand2m_1 | slow_hot | ss/125C/1.62V | 140 ps | 200 ps | pass |
| ocsel__lsdlnand2m_1 | fast | ff/-40C/1.98V | 70 ps | 120 ps | pass |
| ocsel__lsdlnand2m_1 | fight | fs/125C/1.62V | 140 ps | 100 ps | pass |
| ocsel__lsdlnand2m_1 | leaky_ff | ff/125C/1.98V | 80 ps | 60 ps | pass |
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
| ocsel__lsdlinvmsvt_1 | fight | fs/125C/1.62V | 140 ps | 70 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_ff | ff/125C/1.98V | 80 ps | 50 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky | sf/125C/1.62V | 100 ps | 140 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_hv | sf/125C/1.98V | 80 ps | 120 ps | pass |
| ocsel__lsdlinvmsvt_1 | leaky_warm | sf/25C/1.98V | 70 ps | 120 ps | pass |
| ocsel__lsdlaoi21m_1 | typ | tt/25C/1.80V | 120 ps | 170 ps | pass |
| ocsel__lsdlaoi21m_1 | slow | ss/-40C/1.62V | 140 ps | 300 ps | pass |
| ocsel__lsdlaoi21m_1 | slow_hot | ss/125C/1.62V | 170 ps | 200 ps | pass |
| ocsel__lsdlaoi21m_1 | fast | ff/-40C/1.98V | 70 ps | 120 ps | pass |
| ocsel__lsdlaoi21m_1 | fight | fs/125C/1.62V | 170 ps | 70 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_ff | ff/125C/1.98V | 90 ps | 50 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky | sf/125C/1.62V | 120 ps | 170 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_hv | sf/125C/1.98V | 90 ps | 140 ps | pass |
| ocsel__lsdlaoi21m_1 | leaky_warm | sf/25C/1.98V | 80 ps | 170 ps | pass |
| ocsel__lsdlnand3m_1 | typ | tt/25C/1.80V | 170 ps | 140 ps | pass |
| ocsel__lsdlnand3m_1 | slow | ss/-40C/1.62V | 250 ps | 250 ps | pass |
| ocsel__lsdlnand3m_1 | slow_hot | ss/125C/1.62V | 250 ps | 170 ps | pass |
| ocsel__lsdlnand3m_1 | fast | ff/-40C/1.98V | 120 ps | 120 ps | pass |
| ocsel__lsdlnand3m_1 | fight | fs/125C/1.62V | 250 ps | 70 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_ff | ff/125C/1.98V | 140 ps | 50 ps | pass |
| ocsel__lsdlnand3m_1 | leaky | sf/125C/1.62V | 200 ps | 140 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_hv | sf/125C/1.98V | 140 ps | 120 ps | pass |
| ocsel__lsdlnand3m_1 | leaky_warm | sf/25C/1.98V | 120 ps | 170 ps | pass |
| ocsel__lsdlnand3k_1 | typ | tt/25C/1.80V | 200 ps | 140 ps | pass |
| ocsel__lsdlnand3k_1 | slow | ss/-40C/1.62V | 300 ps | 250 ps | pass |
| ocsel__lsdlnand3k_1 | slow_hot | ss/125C/1.62V | 300 ps | 170 ps | pass |
| ocsel__lsdlnand3k_1 | fast | ff/-40C/1.98V | 140 ps | 100 ps | pass |
| ocsel__lsdlnand3k_1 | fight | fs/125C/1.62V | 250 ps | 120 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_ff | ff/125C/1.98V | 170 ps | 90 ps | pass |
| ocsel__lsdlnand3k_1 | leaky | sf/125C/1.62V | 250 ps | 170 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_hv | sf/125C/1.98V | 170 ps | 120 ps | pass |
| ocsel__lsdlnand3k_1 | leaky_warm | sf/25C/1.98V | 170 ps | 140 ps | pass |

`<=`: the shortest pulse tested passed (40 ps at VDD/2 is a triangle with 40 ps edges).

## Runtimes

function 281 s, glitch 0 s, hold 280 s, window 1401 s, mc 1035 s, keeper 872 s, pulse 959 s; total 4829 s (at most 5 ngspice processes).
