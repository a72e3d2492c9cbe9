# Block timing corners, read by block_db.tcl (the RC corners to write a SPEF for)
# and sta.tcl (one run per Liberty corner).  For each Liberty corner of the
# block sign-off: the RC corner whose parasitics it is timed with
# (build/platform/setRC_<rc>.tcl, block_<rc>.spef) and the flat on-chip-variation
# derates of every cell and net delay, data and clock paths alike
# (set_timing_derate -early / -late).  flow/spec.toml states the same values;
# tests/test_05_spec.py compares the two.
set ocsel_sta_corners {
    tt_025C_1v80 {rc nom derate_early 0.95 derate_late 1.05}
    ss_100C_1v60 {rc max derate_early 0.95 derate_late 1.05}
    ff_n40C_1v95 {rc min derate_early 0.95 derate_late 1.05}
}
