# LSDL complex-output latches beside a basic latch pair + static gate

Written by `python -m ocsel.studies.lsdl_complex` (`make lsdl-complex`) at commit 0f8d4b7; definitions in docs/lsdl_complex.md. Each section gives the commit and netlists it ran on.

## 1. Comparison

Run at commit 0f8d4b7 (1032 s, 2 ngspice processes). Netlists (extracted):

- `ocsel__inv_1`: extracted `build/ext/ocsel__inv_1/ocsel__inv_1.rc.spice`
- `ocsel__lsdlaoi21m_1`: extracted `build/ext/ocsel__lsdlaoi21m_1/ocsel__lsdlaoi21m_1.rc.spice`, dynamic nodes a_687_502.t0, a_355_370.t0
- `ocsel__lsdlinvm_1`: extracted `build/ext/ocsel__lsdlinvm_1/ocsel__lsdlinvm_1.rc.spice`, dynamic nodes a_251_502.t1
- `ocsel__lsdlnand2m_1`: extracted `build/ext/ocsel__lsdlnand2m_1/ocsel__lsdlnand2m_1.rc.spice`, dynamic nodes a_251_502.t0
- `ocsel__lsdlnand3k_1`: extracted `build/ext/ocsel__lsdlnand3k_1/ocsel__lsdlnand3k_1.rc.spice`, dynamic nodes a_662_502.t0, a_330_418.t0
- `ocsel__lsdlnand3m_1`: extracted `build/ext/ocsel__lsdlnand3m_1/ocsel__lsdlnand3m_1.rc.spice`, dynamic nodes a_687_502.t0, a_355_370.t0
- `ocsel__nand2_1`: extracted `build/ext/ocsel__nand2_1/ocsel__nand2_1.rc.spice`
- `ocsel__nor2_1`: extracted `build/ext/ocsel__nor2_1/ocsel__nor2_1.rc.spice`

Same bench for every design: bench.vectors of the complex cell (14 cycles, every vector, each tree evaluating alone and both together), 2 ns clock, 50 %, 40 ps edges, inputs 0.2 ns into the precharge, 5 fF on the final output only, each latch's VBIAS at its own operating bias (VDD - lsdlaoi21m_1 0.6, lsdlinvm_1 0.5, lsdlnand2m_1 0.5, lsdlnand3k_1 0.7, lsdlnand3m_1 0.6 V). The pair: lsdlnand2m_1 (A, B) and lsdlinvm_1 (C) clocked together, their Q_N into the gate; `+inv`: inv_1 after the gate (the complex cell's polarity). The library has no two-input keeper latch, so lsdlnand3k_1 (keepers) is compared with the same minder pair.

Delay: CLK 50 % rising -> final output 50 %, worst over the cycles with that output edge (in parentheses the vector pair previous>this, inputs ABC). Energy per cycle: (VPWR + clock pins + VBIAS) / cycles, clock share = VDD x charge into the CLK pins (in parentheses). Leakage: VPWR current, clock stopped low, DC operating point, mean / worst over the 8 input vectors. Window: VDD - bias, common [hold edge, speed edge] of lsdl_margins' window bench over the three corners (step 0.05 V; a pair: the intersection of its two latches' windows).

### ocsel__lsdlaoi21m_1

| design | cells | area um2 | corner | out rise ps | out fall ps | E/cycle fJ (clock) | leak mean / worst | glitch % VDD | function |
|---|---|---|---|---|---|---|---|---|---|
| complex (Q_N) | lsdlaoi21m_1 | 28.77 | typ tt_25C_1.80V | 177.9 (111>000) | 185.2 (010>110) | 68.8 (24.0) | 399 pA / 584 pA | 0.96 | ok |
| complex (Q_N) | lsdlaoi21m_1 | 28.77 | slow ss_-40C_1.62V | 255.1 (001>100) | 254.5 (010>110) | 51.7 (18.4) | 393 fA / 565 fA | 1.06 | ok |
| complex (Q_N) | lsdlaoi21m_1 | 28.77 | slow_hot ss_125C_1.62V | 259.5 (001>100) | 278.4 (010>110) | 59.2 (19.0) | 7.76 nA / 11.4 nA | 1.06 | ok |
| pair+nand | lsdlnand2m_1+lsdlinvm_1+nand2_1 | 41.56 | typ tt_25C_1.80V | 240.2 (010>110) | 213.5 (111>000) | 90.4 (30.8) | 797 pA / 1.15 nA | 2.53 | ok |
| pair+nand | lsdlnand2m_1+lsdlinvm_1+nand2_1 | 41.56 | slow ss_-40C_1.62V | 342.8 (010>110) | 299.9 (111>000) | 69.4 (23.9) | 739 fA / 1.07 pA | 2.48 | ok |
| pair+nand | lsdlnand2m_1+lsdlinvm_1+nand2_1 | 41.56 | slow_hot ss_125C_1.62V | 342.1 (010>110) | 311.2 (111>000) | 75.6 (24.5) | 15.6 nA / 22.6 nA | 2.35 | ok |
| pair+nand+inv | lsdlnand2m_1+lsdlinvm_1+nand2_1+inv_1 | 44.76 | typ tt_25C_1.80V | 262.0 (111>000) | 273.0 (010>110) | 94.2 (30.8) | 976 pA / 1.15 nA | 0.07 | ok |
| pair+nand+inv | lsdlnand2m_1+lsdlinvm_1+nand2_1+inv_1 | 44.76 | slow ss_-40C_1.62V | 380.3 (111>000) | 385.3 (010>110) | 72.4 (23.9) | 903 fA / 1.08 pA | 0.06 | ok |
| pair+nand+inv | lsdlnand2m_1+lsdlinvm_1+nand2_1+inv_1 | 44.76 | slow_hot ss_125C_1.62V | 371.5 (111>000) | 394.7 (010>110) | 78.8 (24.5) | 19 nA / 22.6 nA | 0.07 | ok |

| design | common window VDD-bias (V) | per corner | operating VDD-bias | inside |
|---|---|---|---|---|
| complex | 0.11 .. 1.00 | typ 0.00..1.25; slow 0.11..1.30; slow_hot 0.00..1.00 | lsdlaoi21m_1 0.6 | yes |
| pair_nand | 0.11 .. 1.00 | typ 0.00..1.30; slow 0.11..1.30; slow_hot 0.00..1.00 | lsdlnand2m_1 0.5, lsdlinvm_1 0.5 | yes |
| pair_nand_inv | 0.11 .. 1.00 | typ 0.00..1.30; slow 0.11..1.30; slow_hot 0.00..1.00 | lsdlnand2m_1 0.5, lsdlinvm_1 0.5 | yes |


### ocsel__lsdlnand3m_1

| design | cells | area um2 | corner | out rise ps | out fall ps | E/cycle fJ (clock) | leak mean / worst | glitch % VDD | function |
|---|---|---|---|---|---|---|---|---|---|
| complex (Q_N) | lsdlnand3m_1 | 28.77 | typ tt_25C_1.80V | 147.6 (111>110) | 257.3 (011>111) | 60.3 (22.7) | 47.4 pA / 288 pA | 1.00 | ok |
| complex (Q_N) | lsdlnand3m_1 | 28.77 | slow ss_-40C_1.62V | 214.6 (111>110) | 379.6 (011>111) | 45.4 (17.5) | 293 fA / 296 fA | 1.11 | ok |
| complex (Q_N) | lsdlnand3m_1 | 28.77 | slow_hot ss_125C_1.62V | 207.5 (111>110) | 376.8 (011>111) | 52.2 (18.1) | 1.59 nA / 5.59 nA | 1.12 | ok |
| pair+nor | lsdlnand2m_1+lsdlinvm_1+nor2_1 | 43.16 | typ tt_25C_1.80V | 293.4 (011>111) | 193.7 (111>110) | 88.4 (30.8) | 667 pA / 864 pA | 1.54 | ok |
| pair+nor | lsdlnand2m_1+lsdlinvm_1+nor2_1 | 43.16 | slow ss_-40C_1.62V | 439.2 (011>111) | 275.0 (111>110) | 67.8 (23.9) | 677 fA / 805 fA | 1.16 | ok |
| pair+nor | lsdlnand2m_1+lsdlinvm_1+nor2_1 | 43.16 | slow_hot ss_125C_1.62V | 410.2 (011>111) | 278.1 (111>110) | 74.0 (24.5) | 13.7 nA / 16.8 nA | 1.69 | ok |
| pair+nor+inv | lsdlnand2m_1+lsdlinvm_1+nor2_1+inv_1 | 46.35 | typ tt_25C_1.80V | 241.3 (111>110) | 324.9 (011>111) | 90.9 (30.8) | 703 pA / 865 pA | 0.11 | ok |
| pair+nor+inv | lsdlnand2m_1+lsdlinvm_1+nor2_1+inv_1 | 46.35 | slow ss_-40C_1.62V | 353.4 (111>110) | 482.4 (011>111) | 69.7 (23.9) | 714 fA / 810 fA | 0.15 | ok |
| pair+nor+inv | lsdlnand2m_1+lsdlinvm_1+nor2_1+inv_1 | 46.35 | slow_hot ss_125C_1.62V | 337.7 (111>110) | 467.9 (011>111) | 76.1 (24.5) | 14.4 nA / 16.9 nA | 0.09 | ok |

| design | common window VDD-bias (V) | per corner | operating VDD-bias | inside |
|---|---|---|---|---|
| complex | 0.11 .. 0.95 | typ 0.00..1.20; slow 0.11..1.20; slow_hot 0.00..0.95 | lsdlnand3m_1 0.6 | yes |
| pair_nor | 0.11 .. 1.00 | typ 0.00..1.30; slow 0.11..1.30; slow_hot 0.00..1.00 | lsdlnand2m_1 0.5, lsdlinvm_1 0.5 | yes |
| pair_nor_inv | 0.11 .. 1.00 | typ 0.00..1.30; slow 0.11..1.30; slow_hot 0.00..1.00 | lsdlnand2m_1 0.5, lsdlinvm_1 0.5 | yes |


### ocsel__lsdlnand3k_1

| design | cells | area um2 | corner | out rise ps | out fall ps | E/cycle fJ (clock) | leak mean / worst | glitch % VDD | function |
|---|---|---|---|---|---|---|---|---|---|
| complex (Q_N) | lsdlnand3k_1 | 28.77 | typ tt_25C_1.80V | 176.2 (111>110) | 291.5 (011>111) | 60.0 (22.8) | 47.4 pA / 288 pA | 0.99 | ok |
| complex (Q_N) | lsdlnand3k_1 | 28.77 | slow ss_-40C_1.62V | 254.7 (111>110) | 436.7 (011>111) | 43.8 (17.6) | 292 fA / 294 fA | 1.09 | ok |
| complex (Q_N) | lsdlnand3k_1 | 28.77 | slow_hot ss_125C_1.62V | 249.7 (111>110) | 419.1 (011>111) | 51.0 (18.1) | 1.59 nA / 5.59 nA | 1.14 | ok |
| pair+nor | lsdlnand2m_1+lsdlinvm_1+nor2_1 | 43.16 | typ tt_25C_1.80V | 293.4 (011>111) | 193.7 (111>110) | 88.4 (30.8) | 667 pA / 864 pA | 1.54 | ok |
| pair+nor | lsdlnand2m_1+lsdlinvm_1+nor2_1 | 43.16 | slow ss_-40C_1.62V | 439.2 (011>111) | 275.0 (111>110) | 67.8 (23.9) | 677 fA / 805 fA | 1.16 | ok |
| pair+nor | lsdlnand2m_1+lsdlinvm_1+nor2_1 | 43.16 | slow_hot ss_125C_1.62V | 410.2 (011>111) | 278.1 (111>110) | 74.0 (24.5) | 13.7 nA / 16.8 nA | 1.69 | ok |
| pair+nor+inv | lsdlnand2m_1+lsdlinvm_1+nor2_1+inv_1 | 46.35 | typ tt_25C_1.80V | 241.3 (111>110) | 324.9 (011>111) | 90.9 (30.8) | 703 pA / 865 pA | 0.11 | ok |
| pair+nor+inv | lsdlnand2m_1+lsdlinvm_1+nor2_1+inv_1 | 46.35 | slow ss_-40C_1.62V | 353.4 (111>110) | 482.4 (011>111) | 69.7 (23.9) | 714 fA / 810 fA | 0.15 | ok |
| pair+nor+inv | lsdlnand2m_1+lsdlinvm_1+nor2_1+inv_1 | 46.35 | slow_hot ss_125C_1.62V | 337.7 (111>110) | 467.9 (011>111) | 76.1 (24.5) | 14.4 nA / 16.9 nA | 0.09 | ok |

| design | common window VDD-bias (V) | per corner | operating VDD-bias | inside |
|---|---|---|---|---|
| complex | 0.10 .. 1.05 | typ 0.00..1.30; slow 0.10..1.40; slow_hot 0.00..1.05 | lsdlnand3k_1 0.7 | yes |
| pair_nor | 0.11 .. 1.00 | typ 0.00..1.30; slow 0.11..1.30; slow_hot 0.00..1.00 | lsdlnand2m_1 0.5, lsdlinvm_1 0.5 | yes |
| pair_nor_inv | 0.11 .. 1.00 | typ 0.00..1.30; slow 0.11..1.30; slow_hot 0.00..1.00 | lsdlnand2m_1 0.5, lsdlinvm_1 0.5 | yes |


Speed claim (the complex cell against the basic latch + static gate; worst of the two output edges):

- lsdlaoi21m_1 typ: 185.2 ps against pair_nand 240.2 ps (-23 %), pair_nand_inv 273.0 ps (-32 %)
- lsdlaoi21m_1 slow: 255.1 ps against pair_nand 342.8 ps (-26 %), pair_nand_inv 385.3 ps (-34 %)
- lsdlaoi21m_1 slow_hot: 278.4 ps against pair_nand 342.1 ps (-19 %), pair_nand_inv 394.7 ps (-29 %)
- lsdlnand3m_1 typ: 257.3 ps against pair_nor 293.4 ps (-12 %), pair_nor_inv 324.9 ps (-21 %)
- lsdlnand3m_1 slow: 379.6 ps against pair_nor 439.2 ps (-14 %), pair_nor_inv 482.4 ps (-21 %)
- lsdlnand3m_1 slow_hot: 376.8 ps against pair_nor 410.2 ps (-8 %), pair_nor_inv 467.9 ps (-19 %)
- lsdlnand3k_1 typ: 291.5 ps against pair_nor 293.4 ps (-1 %), pair_nor_inv 324.9 ps (-10 %)
- lsdlnand3k_1 slow: 436.7 ps against pair_nor 439.2 ps (-1 %), pair_nor_inv 482.4 ps (-9 %)
- lsdlnand3k_1 slow_hot: 419.1 ps against pair_nor 410.2 ps (+2 %), pair_nor_inv 467.9 ps (-10 %)

## 2. Sizing record

Run at commit 0f8d4b7 (253 s), hand schematics with size overrides (bench.load sizes=). Long-evaluate hold deck (bench.long_eval_deck, 200 ns evaluate after an all-1 cycle), leaky_warm sf_25C_1.98V: per node the recovery time to 0.9 VDD after the clock edge (no dip: it stayed above; lsdl_margins' hold bench counts a node still below 0.9 VDD 10 ns after the edge as lost) and its minimum from 10 ns on.

| cell | variant | ABC | VDD - bias 0.5 V: dyn1 / dyn2 recovery (min) | VDD - bias 0.6 V: dyn1 / dyn2 recovery (min) | VDD - bias 0.7 V: dyn1 / dyn2 recovery (min) |
|---|---|---|---|---|---|
| lsdlaoi21m_1 | drawn | 000 | 17.5 ns / no dip (min 1.77 V) | 3.2 ns / no dip (min 1.82 V) | 628 ps / no dip (min 1.96 V) |
| lsdlaoi21m_1 | drawn | 100 | 22.9 ns / no dip (min 1.77 V) | 4.12 ns / no dip (min 1.81 V) | 731 ps / no dip (min 1.95 V) |
| lsdlaoi21m_1 | XPRED_N 0.84 | 000 | 63.7 ns / 36.5 ns (min 1.71 V) | 14.4 ns / 8.83 ns (min 1.76 V) | 3.19 ns / 2.03 ns (min 1.92 V) |
| lsdlaoi21m_1 | XPRED_N 0.84 | 100 | 67.2 ns / 36.4 ns (min 1.71 V) | 15.3 ns / 8.81 ns (min 1.76 V) | 3.37 ns / 2.03 ns (min 1.92 V) |
| lsdlaoi21m_1 | XPRED_P 0.84 | 000 | 17.6 ns / no dip (min 1.77 V) | 3.31 ns / no dip (min 1.82 V) | 672 ps / no dip (min 1.96 V) |
| lsdlaoi21m_1 | XPRED_P 0.84 | 100 | 23.4 ns / no dip (min 1.77 V) | 4.36 ns / no dip (min 1.81 V) | 782 ps / no dip (min 1.96 V) |
| lsdlnand3m_1 | drawn | 000 | no dip / 22.8 ns (min 1.76 V) | no dip / 4.95 ns (min 1.81 V) | no dip / 953 ps (min 1.95 V) |
| lsdlnand3m_1 | drawn | 100 | 6.44 ns / 22.7 ns (min 1.76 V) | no dip / 4.95 ns (min 1.81 V) | no dip / 953 ps (min 1.95 V) |
| lsdlnand3m_1 | XPRED_N 0.84 | 000 | 53.7 ns / 65.4 ns (min 1.70 V) | 11.7 ns / 15.6 ns (min 1.75 V) | 2.51 ns / 3.58 ns (min 1.91 V) |
| lsdlnand3m_1 | XPRED_N 0.84 | 100 | 57.4 ns / 65.4 ns (min 1.70 V) | 12.7 ns / 15.6 ns (min 1.75 V) | 2.69 ns / 3.58 ns (min 1.91 V) |
| lsdlnand3m_1 | XPRED_P 0.84 | 000 | 6.36 ns / 22.2 ns (min 1.76 V) | no dip / 4.87 ns (min 1.81 V) | no dip / 981 ps (min 1.95 V) |
| lsdlnand3m_1 | XPRED_P 0.84 | 100 | 12.9 ns / 22.1 ns (min 1.76 V) | 214 ps / 4.86 ns (min 1.81 V) | no dip / 980 ps (min 1.95 V) |

Glitch of the drawn sizes (lsdl_margins function/glitch, every ordered vector pair; op / feedback off, % of VDD; limit 10 %):

| corner | lsdlaoi21m_1 | lsdlnand3m_1 | lsdlnand3k_1 |
|---|---|---|---|
| typ | 0.46 / 0.45 | 1.06 / 1.05 | 0.61 / 0.61 |
| slow | 0.33 / 0.33 | 0.57 / 0.57 | 0.59 / 0.60 |
| slow_hot | 0.48 / 0.48 | 1.64 / 1.62 | 0.61 / 0.61 |
| fast | 0.57 / 0.57 | 1.53 / 1.52 | 0.53 / 0.52 |
| fight | 0.51 / 0.52 | 3.61 / 3.53 | 0.88 / 0.79 |
| leaky_ff | 1.13 / 1.11 | 6.93 / 6.67 | 1.57 / 1.43 |
| leaky | 0.55 / 0.55 | 2.28 / 2.23 | 0.63 / 0.63 |
| leaky_hv | 0.72 / 0.71 | 4.34 / 4.23 | 0.61 / 0.59 |
| leaky_warm | 0.53 / 0.53 | 1.35 / 1.34 | 0.57 / 0.56 |


## 3. Keeper forms

Run at commit 0f8d4b7 (363 s). lsdl_margins' hold bench (bench_hold via Ctx, --full: 1 ms evaluate with the vector's trees off, after an all-1 cycle; corners leaky_ff, leaky, leaky_hv, leaky_warm), keeper reference VDD - 0.7 V. The NAND-form variant is lsdlaoi21m_1's schematic with its four XMIND_* rows replaced by lsdlnand3k_1's four XKEEP_* rows (built in the run folder); its minder-response check is not applied (it is for minders). Watched: the nodes whose tree is off; held = >= 0.9 VDD from 10 ns after the edge to the end; Q_N: its expected level.

**aoi21 + keepers (variant)** (`build/lsdl-complex/work/variant/ocsel__lsdlaoi21m_1.keeper.spice`, variant):

| ABC | watched | Q_N | leaky_ff | leaky | leaky_hv | leaky_warm |
|---|---|---|---|---|---|---|
| 000 | dyn1, dyn2 | high | held | held | held | held |
| 001 | dyn1 | low | held | held | held | dyn1 lost after 87 us (min 1.27 V) |
| 010 | dyn1, dyn2 | high | held | held | held | held |
| 011 | dyn1 | low | held | dyn1 lost after 1.04 us (min 1.16 V) | dyn1 lost after 824 ns (min 1.33 V) | dyn1 lost after 25.8 us (min 0.23 V) |
| 100 | dyn1, dyn2 | high | held | held | held | held |
| 101 | dyn1 | low | held | dyn1 lost after 1.19 us (min 1.16 V) | dyn1 lost after 975 ns (min 1.33 V) | dyn1 lost after 29.5 us (min 0.43 V) |
| 110 | dyn2 | low | held | dyn2 lost after 60.2 ns (min 1.22 V) | dyn2 below 0.9 VDD from the edge on (min 1.44 V) | dyn2 below 0.9 VDD from the edge on (min 0.23 V) |

Q_N stayed right in every row.

**nand3k_1 (schematic)** (`cells/ocsel__lsdlnand3k_1/ocsel__lsdlnand3k_1.spice`, schematic):

| ABC | watched | Q_N | leaky_ff | leaky | leaky_hv | leaky_warm |
|---|---|---|---|---|---|---|
| 000 | dyn1, dyn2 | high | held | held | held | held |
| 001 | dyn1 | high | held | held | held | held |
| 010 | dyn1, dyn2 | high | held | held | held | held |
| 011 | dyn1 | high | held | held | held | held |
| 100 | dyn1, dyn2 | high | held | held | held | held |
| 101 | dyn1 | high | held | held | held | held |
| 110 | dyn2 | high | held | held | held | held |

Q_N stayed right in every row.

**nand3k_1 (extracted)** (`build/ext/ocsel__lsdlnand3k_1/ocsel__lsdlnand3k_1.rc.spice`, extracted):

| ABC | watched | Q_N | leaky_ff | leaky | leaky_hv | leaky_warm |
|---|---|---|---|---|---|---|
| 000 | dyn1, dyn2 | high | held | held | held | held |
| 001 | dyn1 | high | held | held | held | held |
| 010 | dyn1, dyn2 | high | held | held | held | held |
| 011 | dyn1 | high | held | held | held | held |
| 100 | dyn1, dyn2 | high | held | held | held | held |
| 101 | dyn1 | high | held | held | held | held |
| 110 | dyn2 | high | held | held | held | held |

Q_N stayed right in every row.


