# LSDL latches: clocked Liberty view

Cells: `ocsel__lsdlinvm_1` (minder), `ocsel__lsdlnand2m_1` (minder, two-input tree), `ocsel__lsdlinvk_1` (keeper); topology in `docs/lsdl.md`.
Characterized by the flip-flop characterizer `ocsel/char/seq.py`, generalised (the D flip-flop Liberty it writes is byte-identical to before).
Schematic stage: no layout yet, so development runs on the hand schematics. The areas are placeholders, so **no LSDL Liberty is committed**.

```
python -m ocsel.char --cells ocsel__lsdlinvm_1 --corner-name tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95 \
    --out 'build/lsdl_lib/ocsel__lsdlinvm_1.{corner}.lib' --jobs 3 \
    --netlist ocsel__lsdlinvm_1=cells/ocsel__lsdlinvm_1/ocsel__lsdlinvm_1.spice --area ocsel__lsdlinvm_1=1   # placeholder area
python -m ocsel.char.liberty merge build/lsdl_lib/ocsel_lsdl__tt_025C_1v80.lib ocsel_lsdl__tt_025C_1v80 build/lsdl_lib/*.tt_025C_1v80.lib
```
Once the layouts exist, drop `--netlist` (it reads `build/ext/<cell>/<cell>.rc.spice`) and `--area` (it reads the GDS).
`--quick` gives reduced tables (constraint index 0,1; slew index 2,3), marked as such in the file. It is for tests only.
Test: `tests/test_88_lsdl_liberty.py` (`OCSEL_TEST_LSDL_LIB=<lib>` tests a given file; otherwise it runs a `--quick` characterization, about 2 min).

## Spec

The cells are not in `ocsel/library.py` (`tests/test_85` keeps the registry free of them until they have a layout). They are in `ocsel/char/specs.py: EXTRA` with `liberty=False`, so `python -m ocsel.library --timed` is unchanged:

```
seq = {"ff": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "A&B",
       "bias": {"VBIAS": -0.5}, "domino": True};   function Q_N = "IQN"
```
IQ is the latch node out_b = f (the tree function), and Q_N = IQN.
`bias` holds VBIAS at VPWR - 0.5 V (DC) in every run at every corner. That is the minder working point, inside every measured window of `docs/lsdl.md`. The keeper form uses the same offset.

## What is measured (as for the flip-flop unless said)

- **CLK->Q_N** `rising_edge`, `non_unate`, 7x7 (CLK slew x load). Each data pin in turn switches while the other pins are held at their non-controlling value (1 for the AND tree). The table is the worst case over the pins. Data edges fall in the CLK low phase.
- **setup_rising**: rise and fall tables for every data pin, 3x3, found by bisection. A probe passes when Q_N gets the captured value within 110 % of the reference CLK->Q_N and holds it.
- **Hold (domino treatment).** During CLK high the dynamic node can only fall, so the two input directions are different:
  - **Falling input** (tree turning off, after a 1 was captured): `hold_rising`, `fall_constraint` only. Once the node has discharged, the input no longer matters.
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
  - A bias pin that draws less than 0.05 fF is an error (the bias gate is not connected). `tests/cases/lsdl/ocsel__lsdlinvm_1.gate_open.spice` shows this.
  - This small-signal capacitance is what a bias generator drives. The charge that switching internal nodes couple into VBIAS each cycle is not in the Liberty.
- **Energy windows**: evaluating 1 draws a steady minder current, e.g. about 0.9 uA at ss_100C. If the supply current is steady over the second half of a window (within 1 %), it is taken out of the window energy from the edge's 50 % point on; it is already in leakage_power. A current that is still changing stays in the energy and must settle as before. For example, the keeper cell with 1 ns windows still fails this check.

## Limits and findings

- **Corners: only tt is complete.** At ss and ff the two minder cells stop with clear errors (below), so no ss or ff Liberty is written for them. `ocsel__lsdlinvk_1` completes tt and ss; at ff_n40C it stops with "window H has not settled" (the slow recovery below).
- **Minder cells: a falling input is not harmless for long.** When the tree turns off during CLK high, the minder recharges the discharged node, and Q_N follows the falling input after a recharge time T_rec. Measured from the input edge to dyn at 50 %, CLK held high, VBIAS = VDD - 0.5 V:

  | cell | tt | ss_100C | ff_n40C |
  |---|---|---|---|
  | invm | 26 ns | 6 ns | 105 ns |
  | nand2m | 28 ns | 7 ns | 112 ns |

  The keeper form is never recharged (its keeper is off while out_b is high).
  - So the minder cells' `hold_rising` `fall_constraint` (the tt table) is valid only for CLK high phases shorter than T_rec. The honest model is a second, falling-input `hold_falling` check whose value is about -T_rec; that is **not implemented yet**.
  - At ss_100C, T_rec is shorter than the hold probes themselves (with the 2.5 ns ramps of the 1.5 ns slew point), so the `hold_rising` bisection finds no passing point. Characterization stops with "setup/hold of A not bracketed" rather than write a number.
- **ff_n40C, slowest clock slew (1.5 ns).** Q_N rises before CLK reaches 50 %, because the header turns on near the n-FET threshold. The characterizer's "Q moved before the clock edge" check (delay <= 0) stops the minder cells there. A negative 50 %-to-50 % delay is physical for such a ramp, but the check is left as it is for now.

- **Keeper form, slow recovery of the dynamic node.** When a 0 is captured after a held 1, out_b falls and couples the dynamic node down through the predriver gates: to about 1.25 V at tt for the keeper form (1.63 V for the minder form). With the reference at VDD - 0.5 V the keeper restores it over tens of ns, and meanwhile the predriver p-FET conducts (about 1.8 uA at first).
  - So `ocsel__lsdlinvk_1` gets 30 ns CLK->Q windows (`settle_ns`, tt and ss settle), and its energies include the recovery.
  - At ff_n40C the recovery takes longer than 100 ns: characterization stops with a "has not settled" error rather than write a wrong energy.
  - This is a design question (keeper reference or predriver sizing), not a characterization one. It is left to the designer.
- Q_N `fall_power` is negative at large loads. That is the library's convention (window energy minus 1/2 C V^2 for both edges), and `ocsel__dfxtp_1` shows the same.
- Arcs and constraints assume VBIAS at its working point. The view does not model the bias window; `docs/lsdl.md` has it.
- The Verilog models are plain posedge flops: they do not model the evaluate-while-high behaviour that hold_falling covers.
- Mismatch, extracted parasitics and real areas: later, with the layouts.
