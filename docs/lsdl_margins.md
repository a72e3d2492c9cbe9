# LSDL latch margins: benches 1-7 (definitions and limits)

`python -m ocsel.studies.lsdl_margins --netlist CELL=PATH ... [--node [CELL:]dyn=NAME] [--full|--ci] [--bench LIST] --out DIR`
runs the benches on any netlist of the LSDL latches (`ocsel.library.lsdl_cells`: the basic latches and the complex-output latches of docs/lsdl_complex.md)
(default: the hand schematics `cells/<cell>/<cell>.spice`), prints PASS/FAIL per cell and corner against the limits below,
and writes `DIR/<bench>.json` and `DIR/<bench>.png`. Exit status 0 = all pass, 3 = a bench failed, anything else = error.
`python -m ocsel.studies.lsdl_margins_report --in DIR --out reports/lsdl_latch.md` writes the report (commit, netlist kind, every figure per corner).
Code: `ocsel/studies/lsdl_margins.py` (benches, criteria, CLI), decks in `ocsel/lsdl/bench.py`, corners in `ocsel/lsdl/corners.py`.

| make target | what |
|---|---|
| `make lsdl-margins` | `--full` on the LSDL cells of the library -> `build/lsdl/` -> `reports/lsdl_latch.md` (the report is written even if a bench fails; the target then fails) |
| `make reports/lsdl_latch.md` | the same report target |
| `make lsdl-margins-ci` | `--ci` -> `build/lsdl-ci/` and `build/lsdl-ci/lsdl_latch.md` (not committed) |
| `LSDL_VIEW=extracted` | use `build/ext/<cell>/<cell>.rc.spice` instead of the schematics; `LSDL_NODES='--node <cell>:dyn=<name>'` |

None of them is in `all` or `test` yet.

## Netlists and the dynamic nodes

The cell is instantiated by its port names (any port order). Internal node names are used only where a bench needs a dynamic node.
A basic latch has one, `dyn`; a complex-output latch (docs/lsdl_complex.md) has one per tree, `dyn1` (the A-B tree) and `dyn2`
(the C tree); `ocsel.cells.lsdl.dyn_trees` gives each node's tree function (the node falls in an evaluate exactly when it is 1)
and the cell's `next_state` the latch function f (Q_N = !f). Name them with `--node dyn=NAME` (all cells) or
`--node CELL:dyn=NAME`, `--node CELL:dyn1=NAME --node CELL:dyn2=NAME`; the default is the node names when the netlist has devices on
them (the hand schematics), else unknown. `python -m ocsel.lsdl.nodes CELL=NETLIST` finds them in an extraction by connectivity
(the drains of the precharge p-FETs, each told apart by the tree input gating an n-FET on it) and prints the options.
The named nodes are appended to the subckt's port list, so any name (`a_112_47#`) works. A netlist whose nodes are unknown is
refused by the CLI; the Python benches (tests) still judge such a cell from Q_N alone: hold never crosses VDD/2, the window's hold edge
uses Q_N >= 0.9 VDD instead of dyn (weaker: on the schematic Q_N held everywhere in DC even with the feedback off), the precharge time
is not measured. Size overrides and tree-flavour switches (`bench.load`) work on the schematics only.
Netlists are labelled `schematic` (cells/), `extracted` (`.rc.` in the name or under `ext/`) or `variant` (anything else).

Every node is watched on its own. The hold vectors are every input vector that leaves at least one tree off; at each, every node
whose tree is off must hold (in the NOR form a vector with the A-B tree on and C off asks dyn2 alone to hold while dyn1 is
discharged and Q_N stays high; in the NAND form the same vector makes Q_N fall and still asks dyn2 to hold), and Q_N must stay at
!f. The precharge time is measured for each node that fell. The keeper bench injects into each node in turn (with its tree off
for the hold side) and reports the worse node per corner.

## Common conditions

Clock 2 ns (500 MHz), 50 % duty, 40 ps edges (0-100 %); inputs switch 0.2 ns into the precharge phase; 5 fF on Q_N;
`gmin` 1e-15 (bench.py). Operating bias: each cell's from its family module (`bench.op_bias`: minder VDD - 0.5 V, keeper VDD - 0.7 V; `--op-delta` sets one for all cells; docs/lsdl.md), used by function, glitch, hold,
Monte Carlo and pulse. Feedback off = VBIAS = VDD. Q_N "right" = within 10 % of VDD of the expected rail.

## Corners (ocsel/lsdl/corners.py, unchanged)

typ tt/25/1.80, slow ss/-40/1.62, slow_hot ss/125/1.62, fast ff/-40/1.98, fight fs/125/1.62, leaky_ff ff/125/1.98,
leaky sf/125/1.62, leaky_hv sf/125/1.98, leaky_warm sf/25/1.98. Why each (measured on the 45-point grid): corners.py.
"Leaky corners" = leaky_ff, leaky, leaky_hv, leaky_warm; "slow corners" (keeper bench) = slow, slow_hot, fight.

| bench | --full | --ci |
|---|---|---|
| function, glitch | all 9 | typ, slow_hot, fast, fight, leaky |
| hold | the 4 leaky corners, 1 ms evaluate | leaky_ff, leaky, leaky_warm (where the first keeper failed), 20 us evaluate |
| window | all 9, bias step 0.05 V | typ, fight, leaky, leaky_warm, step 0.2 V |
| mc | all 9, 100 samples | fight, leaky, 10 samples |
| keeper | hold side 4 leaky, speed side slow/slow_hot/fight, 8 points per decade | 4 leaky / fight, 4 per decade |
| pulse | all 9, 15 widths 40..500 ps | slow, fast, 8 widths |

## The benches and their limits

1. **function**: every ordered pair of input vectors (a de Bruijn sequence: 5 cycles for one input, 17 for two) in one ngspice
   process per cell and corner, at the operating bias and with the feedback off. Limit: Q_N right at the end of every evaluate
   phase and at the end of the following precharge (held). Figures: CLK->Q_N falling (3-transition) and rising, precharge
   time (CLK fall -> dyn at 0.9 VDD), the same delays with the feedback off.
2. **glitch**: from the same runs, the largest excursion of a Q_N that must stay put through a cycle.
   Limit: < 10 % of VDD (the paper's figure) at every corner, at the operating bias and with the feedback off.
3. **hold**: a cycle with every input 1 (Q_N low), its precharge, then an evaluate phase of 1 ms (`--ci`: 20 us; both far above
   the issue's 1 us, because a latch without a minder held 4.6 us at sf/125 and 279 us at sf/25: a 1 us bench would pass it)
   with the tree off (one input: A=0; two inputs: 00, 10, 01), at the operating bias, at the leaky corners; then a cycle with the
   tree off and one with every input 1. Starting from Q_N low is the worst start: out_b falls at the evaluate and couples dyn down.
   Limit: Q_N never crosses VDD/2 during the long evaluate and is >= 0.9 VDD at its end; dyn >= 0.9 VDD from 10 ns after the
   clock edge to the end (the first 10 ns are the coupling/charge-sharing dip that the glitch bench covers; a dip that has not
   recovered by 10 ns counts as lost); the next two cycles right. Minder cells also: the minder-response check (CLK high, tree on,
   dyn low; supply current at bias 0 over bias VDD > 10 at typ, leaky, leaky_ff), because an open minder gate still passes the
   timed hold (docs/lsdl.md); this is the check planted fault 8a relies on. "Longest hold" = how long Q_N kept its state,
   shortest over corners and vectors, or the run length (reported `>=`) if it always held; the time dyn needs to come back
   above 0.9 VDD after the edge is reported beside it.
4. **window**: per corner, VBIAS swept as VDD - bias = 0 .. VDD.
   - hold side (leakage): DC operating point (infinite hold time) of the stopped latch (CLK high, every hold vector, each node whose tree is off; dyn and
     Q_N initialised high): dyn >= 0.9 VDD. Hold edge = smallest VDD - bias that holds (resolution 0.01 V).
   - speed side: the clocked run over the vectors of `bench.vectors` at each bias; every vector right and CLK->Q_N falling
     <= 1.10 x its value with the feedback off at the same corner. Speed edge = largest VDD - bias up to which (from 0) every
     point passes; resolution = the bias step. "VDD (bias 0 ok)" = no speed edge.
   - Why 10 % of the feedback-off delay and not "within the clock-high phase": at a 2 ns clock the latch still evaluates
     correctly long after the feedback has made it much slower (the schematic is functional at bias 0 at every corner), so the
     functional edge would say nothing about the cost of the feedback; 10 % is a timing budget that binds at the slow and fight
     corners and can be measured on silicon (docs/lsdl.md used the same criterion for sizing). The functional edge is reported too.
     Its weakness: the reference is the same netlist with the feedback off, so a feedback that ignores its bias looks free here;
     the minder-response check (hold) covers that for minder cells.
   - Limit: the operating bias inside every corner's window. Reported: window per corner (as VDD - bias and as absolute bias),
     the common window over the corners run (max hold edge .. min speed edge), its middle as a bias inside every window, or the
     gap if none.
5. **mc**: per cell and corner one ngspice process with the `<section>_mm` models: `setseed <seed>` once, then per sample
   `reset` (a fresh per-instance mismatch draw), and on that draw the clocked run over a short sequence (both transitions, a
   held low Q_N, the one-device-off vectors) with the feedback off and at the operating bias, then the static hold (clock forced
   high through a series DC source, every hold vector, `op`). A sample passes if the static dyn (Q_N if unknown) >= 0.9 VDD
   and every vector is right and CLK->Q_N falling <= 1.10 x the same sample's feedback-off value. Limit: every sample passes
   (100 samples with no failure bound the failure rate to about 3 % at 95 % confidence; this is a short run, not a yield
   estimate at ppm level). Seeds: `--seed` (default 20240501) + 1000 x cell index + corner index, recorded in the JSON;
   the same seed reproduces the same samples (tested).
6. **keeper**: the cell's own feedback off (bias VDD) and an ideal current source from VPWR into dyn. I_hold_min = the smallest
   current from which on (log grid, 8 points per decade) the stopped latch (DC, every vector with that node's tree off) keeps that node >= 0.9 VDD,
   worst = largest over the leaky corners. I_eval_max = the largest current up to which every vector is right and CLK->Q_N
   falling <= 1.10 x its value at zero current, worst = smallest over the slow corners. Limit: margin = I_eval_max / I_hold_min
   >= 10 (a decade: the feedback current at a fixed bias spreads by about 10x between corners, docs/lsdl.md minder currents).
   A constant current is harder on evaluation than a keeper, which turns off once out_b rises; it is the device-independent
   measure of what the dynamic node tolerates, for any feedback. Needs the dynamic node.
7. **pulse**: cycles of 0.5 ns + w + 1 ns: the pulse under test starts 0.5 ns into the cycle and has width w at VDD/2 (flat
   top w - 40 ps, so w >= 40 ps); the other phase after it is 1 ns (half the 2 ns clock) whatever w is.
   Clock-high: inputs change 0.45 ns before the rising edge, Q_N sampled at the end of the following 1 ns low phase.
   Clock-low: inputs change at the falling edge (VDD/2), Q_N sampled at the end of the following 1 ns high phase.
   (The first form had 1.5 ns cycles, so a longer pulse left less of the other phase: a 0.5 ns clock-low pulse left 0.47 ns
   of evaluate, less than ocsel__lsdlnand3k_1's extracted CLK->Q_N at ss/-40C/1.62V, and its clock-low check failed at every
   width from 0.5 ns up for want of evaluate time, not of precharge time.)
   Min width = the shortest tested width from which on every longer tested width gives Q_N right in every cycle
   (`<=` if the shortest tested width passed). Limit: both <= 0.5 ns (half the 1 ns phase of the 2 ns clock).

## Shown to fail (tests/test_87_lsdl_margins.py, inputs declared as edits of the hand schematics in tests/cases/lsdl/damages.toml)

| check | damaged input | result |
|---|---|---|
| function | tree gate on VGND (`tree_off`) | Q_N wrong |
| glitch | tree device at L 1.0 (`slow_tree`): function still right | glitch far above 10 % |
| hold | minder removed (`no_minder`), also judged from Q_N only; keeper at W 0.42 / L 20 (`weak_keeper`) | Q_N flips (no minder), dyn falls below 0.9 VDD after 5.3 us (weak keeper) at leaky |
| hold (response) | minder gate floating (`gate_open`) | ratio about 1 |
| window | `no_minder` (hold edge: never), lvt keeper W 5 (`strong_keeper`) | operating bias outside the window |
| mc | `no_minder` (no sample holds), `strong_keeper` (no sample fast enough) | yield 0 |
| keeper | 1 MOhm bridge dyn-VGND (`bridge`) | margin < 10 |
| pulse | only 40/50 ps widths tested; precharge at L 2 (`weak_precharge`) | no passing width / min clock-low > 0.5 ns |

The CLI is also tested on `tests/cases/lsdl/ocsel__lsdlinvm_1.extracted_style.spice` (Magic-like port order, generated node names, dyn split by a
wire resistor, parasitic C, closing `.end`) with `--node dyn=a_112_47#`.

## Hooks for the planted faults (issue bench 8)

Run the CLI on the extracted netlist of a damaged layout copy: `--netlist <cell>=<damaged>.rc.spice --node <cell>:dyn=<name>
--bench hold` (minder gate contact removed: the response check, and the hold at leaky, must fail; exit status 3) and
`--bench function,glitch,pulse` for the cut-feedback contact (with LVS).
