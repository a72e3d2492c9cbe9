# Static adders: design notes

The measured comparison with the kit's adders is in [reports/adders.md](../reports/adders.md) (`make reports/adders.md`).

## ocsel__fa_1: 28-transistor mirror full adder, 16 sites (7.68 x 3.33 = 25.57 um2)

Circuit (`cells/ocsel__fa_1/ocsel__fa_1.spice`): carry stage `COb = !(A.B + CIN.(A+B))`, sum stage
`SB = !(COb.(A+B+CIN) + A.B.CIN)`, each a mirror (n and p networks of the same topology), then an inverter each.
CIN sits next to the output node in both stacks, so the late carry switches the last device of each stack.

Layout (`ocsel/cells/adders.py`): because the two networks of a mirror adder have one topology, one Euler gate order
serves both strips, and every poly line carries the n and p FET of the same input:

    SUM [SB] GND [A] - [B] COb [CIN] n1 [A] GND [B] n1 | break |
    GND [A] m1 [COb] SB [CIN] - [B] - [A] GND [B] m1 [CIN] GND [COb] COUT

What keeps it at 16 sites (the hs fa_1 is 18 sites, 28.77 um2):
- contact columns hold one licon at the rail end (`c:NET:1`), so their li1 stays out of the gap between the strips;
  only the two drain joins (COb, SB) cross the gap, and only their neighbouring gates keep a wider gap (`cg_at` in the
  column builder);
- gate contacts in two staggered rows (y 1.44, the template row, and y 1.98 with its own npc region 0.54 taller than
  the band), neighbouring gates alternating, so that poly pads keep poly.2 at the minimum gate pitch;
- horizontal runs on the seven met1 lanes, nets with disjoint x ranges sharing a lane; the outputs at the two cell
  ends join their n and p drains with a vertical met1 line beside the edge (0.07 keep-out).

Sizes (L 0.15, chosen by ngspice on the schematic with an estimate of the wiring load): carry stage and SUM inverter
n 0.74 / p 0.63; sum stage and COUT inverter n 0.50 / p 0.63. Widening the carry n-stack from 0.42 to 0.74 bought
about a quarter of the CIN->COUT rise. The p devices stop at 0.63 um because the second contact row needs the p
diffusion to start above 2.30 um and the builder gives one width per diffusion island. A drive-2 adder would need
stepped diffusion for the output inverters; not drawn.

## ocsel__ha_1: half adder, 10 sites (4.80 x 3.33 = 15.98 um2, the hs ha_1 width)

`n2 = NAND2(A,B)`, `COUT = INV(n2)`, `n1 = NOR2(A,B)`, `SUM = NOR2(n1, COUT)`: 14 devices. SUM reuses the AND the
cell already makes, so A and B see no third stack; the price is that SUM is three stages deep when A and B rise
together. The 16-device AOI21 form needed a diffusion break and did not fit 10 sites with its wiring; the 14-device
form did not fit 9 (the single contact row cannot hold all pads and the four li1 risers at li.3). Sizes: NAND2/NOR2
island n 0.52 / p 0.84; output inverter and SUM NOR2 n 0.64 / p 1.0.

## ocsel__cmp42_1: 4:2 compressor, 32 sites (15.36 x 3.33 = 51.15 um2)

Two of the adders above in one cell: FA1 (mirrored) takes X1, X2, X3 and gives the inner node s1 and COUT; FA2 takes
s1, X4 and CIN and gives SUM and CARRY. s1 enters FA2 at its fast input (the CIN position of the mirror adder) on a
met1 lane. COUT depends on X1..X3 only, never on CIN: the damage test that swaps the CIN and X1 labels is caught by
LVS and by simulation. The schematic is flat (56 devices, prefixes XFA1_ / XFA2_), written from the adder's circuit.

## Characterisation

An adder's SUM is switched by each input under several side-input states (two per pin and sense in the full adder,
eight in the compressor). Arcs with more than one sensitising side state get their Liberty tables from one side:
every side is first simulated at the middle input slew over all loads, and the full table is built from the side
with the largest mean delay there (`ocsel/char/combinational.py`, `SCREEN_MAX`). Single-side arcs (every one-stage gate)
are simulated in full directly. `ocsel.char.resim` screens the same way before it checks a point. Multi-stage cells
carry a longer settling window in their family module (`settle_ns`: 1.2 ns for the full adder, 0.8 ns for the half adder,
2.0 ns for the compressor) so that their arcs are not all simulated twice by the settling retry.

**Transient cost.** Every arc job runs two passes (`ocsel/char/arcs.py`, `ArcJob`). Pass 1 runs the whole settling
window of both input edges at a coarse step (4x the fine bound, at least 20 ps): it checks that every edge settled,
finds where the output edge lies, and keeps the supply and input currents. Pass 2 reruns each edge from the DC state
before it at the fine step (1/16 of the faster of the input ramp and the output's own 20-80 % time from pass 1), only
until two output transitions past the later crossing and past the last moment the coarse supply current exceeds 1 % of
its peak (the compressor's second adder keeps switching after COUT has moved); the charge after that comes from pass 1.
Before, one pass held the fine step over 4-9 ns windows, and the compressor's 21 timing groups took more than 20 minutes
per corner on 8 cores. `python -m ocsel.char.refine` compares the two passes with a one-pass reference (the same
edges from DC over the whole window at a quarter of the old bound `tmax_ns`): on inv_1, nand2_1, buf_4 and ha_1 at
slews 0, 3 and 6 and on every fa_1 arc group at slew 3 (39 jobs, all loads), delays agree within 0.13 %, transitions
within 0.37 %, energies within 0.03 % of the job's largest and the input capacitance (the mean Liberty gives) within
0.33 %, for 584 s of ngspice against the reference's 3624 s. The old one-pass bound itself left buf_4's 45 ps output
edge 1.7 % long against that reference. The compressor was compared at slew 3 (its 21 groups) with a reference at the
old bound only: delays within 0.06 %, transitions 0.21 %, energies 0.1 %, capacitance 0.18 %, at half the time.
`tests/test_62_refine.py` runs it on inv_1 and buf_4 and shows that a pass 2 at the coarse step fails it.
Starting each edge from DC rather than from the end of the previous edge's window matters where a node floats: the
mirror adder's stack nodes drift on leakage for microseconds, and fa_1's SUM falls 2 % later from DC.

**Cost of the whole Liberty** (16 cells, 3 corners, `make views`, this machine's 8 cores shared with three other
ngspice jobs): 8703 s. The first pass (every table but the screened arcs', plus their screening points) ran 1005
ngspice processes in 944 s; the full tables of the screened arcs (fa_1 and cmp42_1) ran 630 processes in 7755 s, 62018 s of ngspice, most of
it the compressor. About 69500 s of ngspice in all, some 9.7 hours on two cores (inflated by the shared machine), so CI does not regenerate the Liberty: `make test` re-simulates random table
points of the committed `lib/` on its own extraction (`make libcheck`, README).
