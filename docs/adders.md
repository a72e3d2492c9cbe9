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
with the largest mean delay there (`ocsel/char/charz.py`, `SCREEN_MAX`). Single-side arcs (every one-stage gate)
are simulated in full directly. `ocsel.char.resim` screens the same way before it checks a point. Multi-stage cells
carry a longer settling window in the registry (`settle_ns`: 1.2 ns for the full adder, 0.8 ns for the half adder,
2.0 ns for the compressor) so that their arcs are not all simulated twice by the settling retry.

**The compressor has no Liberty view yet** (`liberty=False` in `ocsel/library.py`): it is signed off (DRC, LVS,
post-layout simulation on all 32 vectors, XOR), has its LEF and is measured in reports/adders.md, but its 21 timing
groups of 7x7 points on a 56-device RC netlist took more than 20 minutes per corner on 8 cores, which the CI budget
does not hold. What costs: the maximum time step is bound by the input ramp (slew/0.6/16, 1 ps at the fastest slew)
over the whole window, and by the load (0.9 ps at the lightest) even for the 4-9 ns windows a two-adder path needs;
and at ss the 2 ns settle window was still retried. Until the step is bounded only around the edges (and that is
shown to keep the table accuracy), the block platform keeps the compressor out of synthesis and OpenSTA cannot time
a path through it.
