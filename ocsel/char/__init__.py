"""Liberty characterization of Ocsel combinational cells (stdlib + ngspice).

    python -m ocsel.char --cells ocsel__inv_1,ocsel__inv_2 --netlist-dir build/ext \
        --corner tt --temp 25 --vdd 1.8 --out build/lib/ocsel__tt_025C_1v80.lib
    python -m ocsel.char.compare A.lib B.lib --rtol 0.02
    python -m ocsel.char.resim LIB CELL --netlist-dir build/ext --seed S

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
