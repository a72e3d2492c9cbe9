# LSDL latches: clocked Liberty view

Cells: `ocsel__lsdlinvm_1` (minder), `ocsel__lsdlnand2m_1` (minder, two-input tree), `ocsel__lsdlinvk_1` (keeper), `ocsel__lsdlinvmsvt_1` (minder, nfet_01v8 tree); topology in `docs/lsdl.md`, layouts in `docs/lsdl_layout.md`.
Characterized by the flip-flop characterizer `ocsel/char/sequential.py`, generalised (the D flip-flop decks are unchanged).

**Their own Liberty**: `lib/ocsel_lsdl__<corner>.lib` (library `ocsel_lsdl__<corner>`), from the extracted netlists `build/ext/<cell>/<cell>.rc.spice` and the areas of `build/gds`:

```
make lsdl-lib        # signs the LSDL cells off, characterizes all corners (LSDL_JOBS ngspice, default 3), copies to lib/
# by hand:
python -m ocsel.char --cells $(python -m ocsel.library --lsdl | tr ' ' ,) --netlist-dir build/ext \
    --lib-prefix ocsel_lsdl --jobs 3 --keep-going --corner-name tt_025C_1v80 --out 'build/lib/ocsel_lsdl__{corner}.lib'
```
The target is outside `all` and `test`: `make test` re-simulates the committed files instead (`make libcheck`). The cells are **not** in the main Liberty (`liberty=False` in `ocsel/library.py`, so `python -m ocsel.library --timed` is unchanged): Yosys' `dfflibmap` would map flip-flops onto them.
`--keep-going`: a cell whose characterization fails is left out of that corner's file, which names it and the error in a comment at the top (`INCOMPLETE: ...`); the run exits with status 1.
`--quick` gives reduced tables (constraint index 0,1; slew index 2,3), marked as such in the file. It is for tests only.
Test: `tests/test_56_lsdl_liberty.py` (the committed tt file; `OCSEL_TEST_LSDL_LIB=<lib>` tests another, `OCSEL_TEST_LSDL_QUICK=1` a `--quick` characterization of the schematics).

## Spec

In the lsdl family, `ocsel/cells/lsdl.py` (kind `LSDL`, `liberty=False`):

```
seq = {"ff": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "A&B",
       "bias": {"VBIAS": -0.5}, "domino": True, "recharge": True};   function Q_N = "IQN"
```
IQ is the latch node out_b = f (the tree function), and Q_N = IQN.
`bias` holds VBIAS at the cell's operating bias (DC) in every run at every corner: VPWR - 0.5 V for the minder cells, VPWR - 0.7 V for the keeper cell (`BIAS_DELTA` in `ocsel/cells/lsdl.py`; docs/lsdl.md says why). Each file says so in its header, one line per cell (`BIAS: ocsel__lsdlinvk_1 VBIAS held at VPWR -0.700 V (DC) in every run`); `ocsel.char.resim` refuses a file whose line differs from the registry.
`recharge` (the two minder cells, not the keeper cell): a discharged dynamic node is recharged by the minder while CLK is high once the tree turns off (below).
The keeper cell has the default CLK->Q windows (its first form needed 30 ns ones, below).
**The complex-output latches (ocsel__lsdlaoi21m_1, ocsel__lsdlnand3m_1, ocsel__lsdlnand3k_1; docs/lsdl_complex.md) are not in these files yet** (`liberty=False` in `ocsel/cells/lsdl.py`, `ocsel.library.lsdl_lib_cells`; three rows of unmet.toml, judged by `tests/test_56_lsdl_liberty.py::test_every_lsdl_latch_characterised`). Their CLK->Q runs do not settle in the basic latch's windows: after a clock edge that evaluates one node, the supply current still changes for about 20 ns (the CLK->Q deck of `python -m ocsel.char --cells ocsel__lsdlnand3m_1 --corner-name tt_025C_1v80`, slew index 0, pin A, window K, rerun with the current printed: 0.34 uA 0.2 ns after the edge, 0.53 uA at 2 ns, 0.546 uA at 6 ns, 0.556 uA from 15 ns on), the static minder current approached slowly while the node that did not evaluate settles; the window's static-current test (1 %) and tail test (1 % of the window's energy + 1e-4 pJ) both need windows of about 20 ns, where the basic latch's are 1 ns (at most 4 ns after two doublings). What was changed for them: each data pin switches with the other data pins at a value where next_state follows it, and where several exist (pin C of (A&B)|C) the one with the fewest pins at 1 (`SeqInfo.side`; every other cell has one such value per pin, so its runs are unchanged). The first order took A = 1, B = 0 for pin C, which leaves the A-B tree half on: its inner node charges from dyn1 through XEVAL_A below threshold, another slow supply current.

## What is measured (as for the flip-flop unless said)

- **CLK->Q_N** `rising_edge`, `non_unate`, 7x7 (CLK slew x load). Each data pin in turn switches while the other pins are held at their non-controlling value (1 for the AND tree). The table is the worst case over the pins. Data edges fall in the CLK low phase.
  - **Negative delays are allowed for these cells.** With a slow CLK ramp (2.5 ns at the 1.5 ns slew point) the foot turns on near the n-FET threshold, well before CLK reaches 50 %, so Q_N may cross 50 % before CLK does. Liberty allows negative delays. What a domino cell must still satisfy: Q_N is at its old value (within 10 % of VDD) where the CLK ramp begins, it crosses 50 % only after that (the crossing is searched from there), and it ends on the right side of 50 % and settled. A wrong capture still stops the run: at ff_n40C and the slowest CLK slew, the damaged netlists `no_tree` and `no_header` (`tests/cases/lsdl/damages.toml`) fail with "never crossed / wrong side of 50 % ... does not capture next_state", and a Q_N away from its old value at the ramp start gives "Q moved before the clock edge" (`tests/test_56_lsdl_liberty.py`, `test_domino_negative_delay_rule`). The flip-flop keeps its check (delay <= 0 is an error).
  - **Window length.** When a window has not settled, the job is rerun with its windows doubled (the Q windows and, for these cells, the windows of edges that do not switch Q), up to two times; `DOMINO_SETTLE_MAX_NS` = 120 ns bounds the Q windows. A cell that still has not settled stops with an error naming the cell and the corner, and `--keep-going` leaves that cell out of that corner's file.
- **setup_rising**: rise and fall tables for every data pin, 3x3, found by bisection. A probe passes when Q_N gets the captured value within 110 % of the reference CLK->Q_N and holds it.
- **Hold (domino treatment).** During CLK high the dynamic node can only fall, so the two input directions are different:
  - **Falling input** (tree turning off, after a 1 was captured): `hold_rising`, `fall_constraint`. Once the node has discharged, the input no longer matters to the evaluation.
  - **Falling input, minder cells (`recharge`)**: also **`hold_falling`, `fall_constraint`**. With the tree off during CLK high, the minder recharges the discharged node, and Q_N follows the falling input after a recharge time. So a falling input is bounded by the falling CLK edge too: the input falls h after CLK falls (50 % points), and the probe passes when Q_N is captured and then never moves more than 10 % of VDD until the end of the probe (CLK low again). The result is a large negative number (the input may fall up to about the recharge time before CLK falls); that is the physics of the minder, not a numerical artefact. For the flip-flop-like STA it means: the CLK high phase after a falling input must end within |hold_falling|.
    - The search doubles the bracket (and with it the CLK high phase of the probes) until the input falling that long before CLK falls upsets Q_N, up to 300 ns (`HF_BRACKET_MAX_NS`). If Q_N never moves, the run stops ("is the minder missing?": the damaged netlist without `XMIND_B` in `tests/test_56_lsdl_liberty.py` shows it).
    - These probes are long (up to ~300 ns), so their max time step has a 25 ps floor (`HF_TMAX_FLOOR_NS`, the floor the 0.5 / 1.5 ns slew probes have anyway). Against 5 ps it moved invm tt (slew 0.01/0.01) from -39.474 to -39.526 ns (52 ps, 0.13 %), at 1/5 of the time.
    - The `hold_rising` probes of a falling input in these cells include the falling CLK edge and the same 10 % glitch test (what counts is what Q_N holds once CLK is low): with CLK held high through the probe, the recharge itself made the probe fail at ss_100C (the earlier "not bracketed" error).
    - The keeper cell has no `hold_falling` `fall_constraint`: its keeper is off while out_b is high, so nothing recharges the node (its dynamic hold time is that of `docs/lsdl.md`).
  - **Rising input** (tree turning on, after a 0 was captured): it would still discharge the node at any time while CLK is high. So the check is **`hold_falling`**, `rise_constraint` only, measured against the falling CLK edge. The input rises h after CLK falls (50 % points). It passes when Q_N is captured as above and then never moves more than 10 % of VDD (the held-output glitch limit of `docs/lsdl.md`) until the end of the probe, with CLK low again.
  - The number is relative to the falling edge, so it does not depend on the clock high width. In the probes the high phase lasts at least 1 ns beyond the ramp.
  - Negative values mean the input may rise that much before CLK falls.
  - There is no `hold_rising` `rise_constraint`: a rising input is not constrained to the rising edge.
  - For STA this means the data of an LSDL latch must be launched so that rising inputs arrive after the falling edge, e.g. from the falling edge (`set_input_delay -clock_fall`, as in `tests/cases/lsdl/lsdl_top.sdc`). Data launched at the same rising edge violates the hold_falling check, and that violation is real.
- **min_pulse_width** of CLK, over CLK slew (3 points):
  - High: the shortest high pulse after which Q_N is right (evaluate + latch). Both data values are probed, and the data change in the low phase.
  - Low: the shortest precharge between a captured 1 and a capture of 0 (the only case where the low phase has work to do). The data fall while CLK is high, which the tree ignores. A capture of 1 after 0 would need the data to rise inside the low pulse.
  - As for the flop, the search starts at the CLK ramp time. At slews 0.5 and 1.5 ns the table holds that ramp (the cell is faster than the ramp).
- **Leakage**: every (CLK, data, Q_N) state that is a DC state. With CLK high, Q_N follows the tree (a discharged node with the tree off is pulled up by the minder). The CLK-high evaluate-1 state includes the minder current through the tree: 252 nW at tt for invm.
- **Pin capacitances** of CLK and data pins, as for the flop. The CLK value is the worst case over the data pins' runs.
- **VBIAS** (`BiasCapJob`): `direction input`, no timing, no clock attribute.
  - Capacitance = |charge of the bias source| / 0.1 V, over a 0.1 V step up and back (ramp of slew index 2, 1 ns window). It is measured in three states (CLK high after evaluating 0, CLK low holding, CLK high after evaluating 1); rise and fall are the worst state.
  - Each window must settle (less than 1 % of the charge in its last 10 %).
  - A bias pin that draws less than 0.05 fF is an error (the bias gate is not connected). The damaged netlist `gate_open` (`tests/cases/lsdl/damages.toml`) shows this.
  - This small-signal capacitance is what a bias generator drives. The charge that switching internal nodes couple into VBIAS each cycle is not in the Liberty.
- **Energy windows**: evaluating 1 draws a steady minder current, e.g. about 0.9 uA at ss_100C. If the supply current is steady over the second half of a window (within 1 %), it is taken out of the window energy from the edge's 50 % point on; it is already in leakage_power. A current that is still changing stays in the energy and must settle as before. For example, the keeper cell in its first form (below) with 1 ns windows failed this check (`tests/test_56_lsdl_liberty.py`, `test_slow_recovery_is_not_settled`, on `keeper_at_dyn` of `tests/cases/lsdl/damages.toml` at VPWR - 0.4 V); the cell as drawn now passes it.

## Limits and findings

- **Corners** (extracted netlists, `lib/ocsel_lsdl__<corner>.lib`, all four cells at every corner, each at its
  cells' bias, named in the file's BIAS header lines): `make lsdl-lib LSDL_JOBS=6` wrote the three files in 987 s
  (579 ngspice processes, 5901 s of job time, on 8 cores shared with the full margin sweep; log of the run that made
  the committed files). The longest jobs are the NAND's hold_falling bisections (up to 103 s each).

  | cell | CLK->Q_N fall / rise, first table point, tt / ss_100C / ff_n40C (ps) | min pulse CLK high / low, first point, tt / ss / ff (ps) |
  |---|---|---|
  | invm | 133/110, 198/163, 99/82 | 84/167, 125/240, 61/119 |
  | nand2m | 151/112, 229/166, 110/84 | 89/174, 142/252, 63/124 |
  | invk | 137/123, 201/184, 104/92 | 97/133, 145/192, 70/98 |
  | invmsvt | 140/110, 211/163, 103/82 | 84/169, 128/243, 61/121 |

  The svt tree costs its cell 5-7 % of CLK->Q_N falling against the lvt pair (invm) and nothing in the rise, which the
  tree does not drive. The first keeper order never settled at ff_n40C (below); the keeper as drawn now characterises
  at every corner with the default windows.
- **Minder cells: hold_falling of a falling input** (extracted, `fall_constraint`, ns; table point [1][1] = 0.5 ns CLK and data slew, and the range over the 3x3 table):

  | cell, pin | tt | ss_100C | ff_n40C |
  |---|---|---|---|
  | invm A | -36.8 (-40.0 .. -36.6) | -9.8 (-10.6 .. -9.8) | -131.6 (-141.5 .. -121.3) |
  | nand2m A | -38.9 (-43.4 .. -38.6) | -10.4 (-11.5 .. -10.4) | -138.5 (-152.8 .. -128.7) |
  | nand2m B | -51.3 (-55.5 .. -51.0) | -13.6 (-14.6 .. -13.5) | -182.5 (-195.5 .. -178.7) |
  | invmsvt A | -37.4 (-40.7 .. -37.1) | -10.0 (-10.8 .. -9.9) | -133.8 (-144.5 .. -123.5) |

  So at ss_100C the CLK high phase may last only about 10 ns after a falling input before the minder has recharged the node and Q_N has followed it. These are physics, not artefacts: the earlier schematic bench measured the recharge time (input edge to dyn at 50 %, CLK held high) as invm 26 / 6 / 105 ns and nand2m 28 / 7 / 112 ns at tt / ss / ff. B, the tree device next to the foot, gives longer times than A.
- **Negative CLK->Q_N at ff_n40C**: on the schematic, invm at the 1.5 ns CLK slew gives CLK->Q_N rise -0.0096 ns (now accepted). The extracted netlists are slower (+0.101 ns for the same point), so the committed ff tables have no negative delay.
- **Keeper form, first order (VPWR-XKEEP_R[VBIAS]-kp-XKEEP_F[out_b]-dyn, before ece9845): droop and slow recovery of the dynamic node.** This is why the keeper stack was turned round and its reference set to VDD - 0.7 V (docs/lsdl.md, "Keeper order and the operating bias"); the figures below are of the first order (bench `build/droop2/run.py`, not committed; hold 1, then capture 0 with CLK held high; VBIAS = VDD - 0.5 V; Q_N 2 fF; dyn minimum, and time from the CLK edge until dyn is back at 99 % of VDD):

  | netlist | corner | keeper cell: dyn min / t99 | minder cell (invm): dyn min / t99 |
  |---|---|---|---|
  | schematic | tt | 1.249 V / 79 ns | 1.625 V / 37 ns |
  | extracted | tt | 1.426 V / 95 ns | 1.686 V / 37 ns |
  | extracted | ss_100C | 1.317 V (of 1.60) / 12 ns | 1.518 V / 4.5 ns |
  | extracted | ff_n40C | 1.49 V (of 1.95); 1.70 V at 400 ns | 1.812 V; 1.899 V at 400 ns |
  | schematic | ff_n40C | 1.341 V; 1.713 V at 400 ns | |

  **Cause**, schematic variants of the keeper cell at tt (same bench):
  1. **out_b falling couples into dyn through the predriver** (XPRED_P and XPRED_N have gate dyn and drain out_b; XPRED_N is on, so its channel follows out_b and hn down). With the keeper device XKEEP_F removed, dyn still drops to **1.392 V** (and stays there, nothing restores it). Both forms have this.
  2. **The keeper's own switching device**: XKEEP_F (gate out_b, between kp and dyn) turns on while out_b falls, and its channel charge and gate overlap come out of dyn and kp: **1.392 -> 1.249 V**. kp falls with dyn (kp minimum = dyn minimum, 1.249 V), so XKEEP_R has to recharge both. With XKEEP_F's gate held at 0 instead (always on, no gate swing, kp tied to dyn all the time), dyn drops only to 1.598 V.
  3. **Why the minder droops less**: its XMIND_G (gate VGND) is always on, so the minder's middle node and channel are part of dyn's capacitance and the minder current flows from the first moment: 1.625 V.
  4. **Why the recovery is slow**: it is set by XKEEP_R alone, a 0.84 um p-FET with |Vgs| = 0.5 V (near or below threshold; at -40 C further below). With VBIAS = VDD - 0.7 V the same netlist recovers in 4.5 ns (t99) instead of 79 ns. At ff_n40C kp had not even recovered from the previous capture of 1 (1.39 V in the extracted netlist when the next capture starts). While dyn is low the predriver p-FET conducts against the predriver n and the header (-2.4 uA supply current at ff_n40C, schematic), which is what the window-energy settling check sees.
  - **Possible device changes (not made; for the designer)**, measured on schematic variants: XKEEP_F 0.42 um: 1.316 V, t99 58 ns at tt (at ff_n40C still 1.77 V at 400 ns); XKEEP_R 1.08 um: t99 75 ns; XKEEP_R w=1.68 (as one device; the layout would need two fingers): t99 64 ns, ff_n40C 1.753 V at 400 ns. None of these makes ff_n40C settle within 100 ns; the reference voltage does (VBIAS = VDD - 0.7 V at ff_n40C: t99 28 ns after the edge). So within single-finger sizes no size change alone fixed ff_n40C. What was done: the switched device moved to VPWR (removes cause 2) and the keeper reference became VDD - 0.7 V (faster recovery from cause 1); the keeper cell then characterises at ff_n40C (alone, with its old 30 ns windows, at VDD - 0.6 and - 0.7 V: 166 s and 164 s) and with the default windows (the committed files).
  - **Characterization of the first order**: it had 30 ns CLK->Q windows (`settle_ns`); a window that had not settled was rerun with 60 and then 120 ns (`DOMINO_SETTLE_MAX_NS`).
- Q_N `fall_power` is negative at large loads. That is the library's convention (window energy minus 1/2 C V^2 for both edges), and `ocsel__dfxtp_1` shows the same.
- Arcs and constraints assume VBIAS at its working point. The view does not model the bias window; `docs/lsdl.md` has it.
- The Verilog models are plain posedge flops: they do not model the evaluate-while-high behaviour that hold_falling covers.
- The committed files use the extracted netlists and the GDS areas. Mismatch: not yet.
