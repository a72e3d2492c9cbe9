# Damaged netlists for the characterizer test (tests/test_55_seq.py): each is its
# cell's hand schematic cells/<cell>/<cell>.spice with the edits below, written
# into the test's own folder by tests/schematic_edits.py (which says what each
# edit means).  `note` becomes the netlist's first comment lines.

[inverted_q]
cell = "ocsel__dfxtp_1"
note = ["DAMAGED on purpose (tests/test_55_seq.py): the flop with its output inverter bypassed,",
        "so Q = !D (the slave node s1 is the pin).  Characterization must refuse it."]
edits = [{ drop = "XQ_N" }, { drop = "XQ_P" },
         { net = "XSTG_N", pin = "d", to = "Q" }, { net = "XSTG_P", pin = "d", to = "Q" },
         { net = "XSINV_N", pin = "g", to = "Q" }, { net = "XSINV_P", pin = "g", to = "Q" },
         { net = "XSFB_N2", pin = "d", to = "Q" }, { net = "XSFB_P2", pin = "d", to = "Q" }]

[gives_0]
cell = "ocsel__tiehi_1"
note = ["DAMAGED on purpose (tests/test_55_seq.py): a tiehi whose HI is pulled to 0 (a tielo",
        "wired under the tiehi name).  Characterization must refuse it."]
edits = [{ net = "XMN", pin = "d", to = "HI" }, { net = "XMP", pin = "d", to = "x" }]
