"""Liberty characterization of Ocsel cells (stdlib + ngspice): combinational
cells, tie cells (no inputs, constant outputs) and positive-edge D flip-flops.

    python -m ocsel.char --cells ocsel__inv_1,ocsel__dfxtp_1 --netlist-dir build/ext \
        --corner-name tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95 --out 'build/lib/ocsel__{corner}.lib'
    python -m ocsel.char ... --netlist ocsel__dfxtp_1=cells/ocsel__dfxtp_1/ocsel__dfxtp_1.spice
    python -m ocsel.char.compare A.lib B.lib --rtol 0.02
    python -m ocsel.char.resim LIB CELL --netlist-dir build/ext --seed S \
        [--point I,J] [--cons I,J,V]

Cell specs come from the library (ocsel.library.CELLS, the families' variants) via ocsel.char.specs,
which also documents the `seq` field of the sequential cells.
Every job is one ngspice process (batch, or `ngspice -p` driven over a pipe
for bisection, ocsel.char.pipe) with num_threads=1; all jobs of all cells and
corners run in one pool, longest first.  Flip-flop conventions: ocsel/char/sequential.py.
Tie cells: no arcs, no pin capacitance; their DC output must be the constant
(every logic cell's DC output is checked against its function at each state).
Leakage is quantized to the op's current tolerance (abstol * VDD).

Conventions (copied from the kit's sky130_fd_sc_hd Liberty):
* slew index = 20-80 % time; the stimulus is a linear ramp whose 0-100 % time is slew/0.6;
* delay 50 % -> 50 %; transition = raw 20 -> 80 % time (slew_derate_from_library 1);
* internal energy per output edge = integral of VDD*I(VPWR) over the edge window
  minus 1/2*C_load*VDD^2, in pJ;
* pin capacitance = |charge from the input source over the edge window| / VDD,
  at slew index 2 and load index 0, rise and fall separately (capacitance = mean);
* leakage = VDD * (I(VPWR) + I(VPB)) from `op` at every input state, nW;
  cell_leakage_power = plain mean over the states (equal state probabilities);
* tables are the worst case (max, elementwise) over side-input states per
  (related pin, timing_sense); power tables likewise take the elementwise max;
* multi-output cells: the whole supply energy of an edge is charged to the
  output that switches in that arc (other outputs carry load index 0).
"""
