# Damaged LSDL latch schematics for tests 85, 87 and 88: each is its cell's hand
# schematic cells/<cell>/<cell>.spice with the edits below, written into the
# test's own folder by tests/schematic_edits.py (which says what each edit
# means).  `note` becomes the netlist's first comment lines.

[gate_open]
cell = "ocsel__lsdlinvm_1"
note = ["DAMAGED on purpose (tests/test_85_lsdl_schematic.py): the minder bias gate is left",
        "floating (net nc_gate goes nowhere) instead of on VBIAS."]
edits = [{ net = "XMIND_B", pin = "g", to = "nc_gate" }]

[no_minder]
cell = "ocsel__lsdlinvm_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "minder removed (XMIND_B, XMIND_G): hold must fail at the leaky corner."]
edits = [{ drop = "XMIND_B" }, { drop = "XMIND_G" }]

[tree_off]
cell = "ocsel__lsdlinvm_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "tree gate on VGND instead of A: the latch never evaluates, function must fail."]
edits = [{ net = "XEVAL_A", pin = "g", to = "VGND" }]

[slow_tree]
cell = "ocsel__lsdlinvm_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "tree device drawn at L 1.0 (was 0.15): dyn falls late, the held-low Q_N glitches (function still right)."]
edits = [{ size = "XEVAL_A", l = 1.0 }]

[weak_precharge]
cell = "ocsel__lsdlinvm_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "precharge device drawn at W 0.42 / L 2.0 (was L 0.15): the minimum clock-low pulse must fail."]
edits = [{ size = "XPRE", l = 2.0 }]

[bridge]
cell = "ocsel__lsdlinvm_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "1 MOhm resistive bridge from dyn to VGND: the keeper-strength margin must fail."]
edits = [{ add = "Rbridge dyn VGND 1Meg" }]

[no_header]
cell = "ocsel__lsdlinvm_1"
note = ["DAMAGED on purpose (tests/test_88_lsdl_liberty.py): the clocked header device XHDR",
        "is removed, so out_b cannot be pulled low at the rising CLK and Q_N can never rise."]
edits = [{ drop = "XHDR" }]

[no_tree]
cell = "ocsel__lsdlinvm_1"
note = ["DAMAGED on purpose (tests/test_88_lsdl_liberty.py): the evaluation tree device XEVAL_A",
        "is removed, so dyn never discharges and Q_N can never fall."]
edits = [{ drop = "XEVAL_A" }]

# the keeper cell's long comment on why the switched device sits at VPWR,
# which the damaged keepers shorten to its first sentence
[weak_keeper]
cell = "ocsel__lsdlinvk_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "keeper drawn at W 0.42 / L 20 (was 0.84 / 0.15): hold must fail at the leaky corner",
        "(L 4 held at the keeper reference VPWR - 0.7 V; L 10 too)."]
[[weak_keeper.edits]]
comment = ["* on only while out_b is low, i.e. while dyn should be high.  The switched device sits at",
           "* VPWR so that its channel charge, when out_b falls at the clock edge, is drawn from VPWR",
           "* and kp, not from dyn (docs/lsdl.md: the dyn dip of the first keeper order)."]
to = ["* on only while out_b is low, i.e. while dyn should be high."]
[[weak_keeper.edits]]
size = "XKEEP_F"
w = 0.42
l = 20.0
[[weak_keeper.edits]]
size = "XKEEP_R"
w = 0.42
l = 20.0

[strong_keeper]
cell = "ocsel__lsdlinvk_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "keeper made of pfet_01v8_lvt W 5 / L 0.35 (was pfet_01v8 0.84 / 0.15): the speed side must fail",
        "at the fight corner at the operating bias."]
[[strong_keeper.edits]]
comment = ["* on only while out_b is low, i.e. while dyn should be high.  The switched device sits at",
           "* VPWR so that its channel charge, when out_b falls at the clock edge, is drawn from VPWR",
           "* and kp, not from dyn (docs/lsdl.md: the dyn dip of the first keeper order)."]
to = ["* on only while out_b is low, i.e. while dyn should be high."]
[[strong_keeper.edits]]
model = "XKEEP_F"
to = "sky130_fd_pr__pfet_01v8_lvt"
[[strong_keeper.edits]]
size = "XKEEP_F"
w = 5.0
l = 0.35
[[strong_keeper.edits]]
model = "XKEEP_R"
to = "sky130_fd_pr__pfet_01v8_lvt"
[[strong_keeper.edits]]
size = "XKEEP_R"
w = 5.0
l = 0.35

# not a fault as such: the keeper stack in its first order (test_88's slow
# recovery case), the two devices swapped along the VPWR-kp-dyn path
[keeper_at_dyn]
cell = "ocsel__lsdlinvk_1"
note = ["Damaged input (test_88): the keeper stack in its first order, the switched device",
        "XKEEP_F at dyn and the reference XKEEP_R at VPWR (ocsel__lsdlinvk_1 before ece9845).",
        "Its channel charge dips dyn at the clock edge; the node recovers over tens of ns."]
[[keeper_at_dyn.edits]]
comment = ["* Keeper: VPWR -> XKEEP_F (gate out_b) -> kp -> XKEEP_R (gate VBIAS, the reference) -> dyn:",
           "* on only while out_b is low, i.e. while dyn should be high.  The switched device sits at",
           "* VPWR so that its channel charge, when out_b falls at the clock edge, is drawn from VPWR",
           "* and kp, not from dyn (docs/lsdl.md: the dyn dip of the first keeper order)."]
to = ["* Keeper: VPWR -> XKEEP_R (gate VBIAS, the reference) -> XKEEP_F (gate out_b) -> dyn:",
      "* on only while out_b is low, i.e. while dyn should be high."]
[[keeper_at_dyn.edits]]
comment = ["* keeper (switched device on the VPWR side, reference device at dyn)"]
to = ["* keeper (reference device on the VPWR side)"]
[[keeper_at_dyn.edits]]
net = "XKEEP_R"
pin = "d"
to = "kp"
[[keeper_at_dyn.edits]]
net = "XKEEP_R"
pin = "s"
to = "VPWR"
[[keeper_at_dyn.edits]]
net = "XKEEP_F"
pin = "d"
to = "dyn"
[[keeper_at_dyn.edits]]
net = "XKEEP_F"
pin = "s"
to = "kp"
[[keeper_at_dyn.edits]]
move = "XKEEP_R"
before = "XKEEP_F"

[no_minder2]
cell = "ocsel__lsdlaoi21m_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "the second dynamic node's minder removed (XMIND_B2, XMIND_G2): the hold of dyn2 must fail",
        "at the leaky corner while dyn1's own check passes."]
edits = [{ drop = "XMIND_B2" }, { drop = "XMIND_G2" }]

[bridge2]
cell = "ocsel__lsdlnand3k_1"
note = ["DAMAGED on purpose (tests/test_87_lsdl_margins.py):",
        "1 MOhm resistive bridge from dyn2 to VGND: the keeper-strength margin of dyn2 must fail."]
edits = [{ add = "Rbridge dyn2 VGND 1Meg" }]
