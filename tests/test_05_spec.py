"""The flow spec (flow/spec.toml) against the values the flow uses.

ocsel.flowspec compares the spec with the SDC files, the block STA corner table
(ocsel/block/corners.tcl: RC corner and derates) and what the block sign-off
applied (build/block/<d>/signoff/signoff.json), the generated setRC_<rc>.tcl
of build/platform and the same numbers recomputed from the kit's extraction
data, the Liberty headers and limits of lib/, and the corner tables in code
(Makefile, ocsel/spice.py, ocsel/lsdl/corners.py).  It runs here on the
repository, then on copies of its inputs with one value changed, on the flow's
side or on the spec's, each of which must fail naming the file and the value.
"""
from __future__ import annotations

import glob
import json
import os
import shutil

import pytest

from ocsel import flowspec, library, spice

from conftest import BUILD, ROOT, run

TIER = "tech"      # tests/tiers.py

PLATFORM = os.path.join(BUILD, "platform")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
# the flow's inputs the check reads, relative to the repository
INPUTS = ["flow/spec.toml", "Makefile", "ocsel/spice.py", "ocsel/lsdl/corners.py", flowspec.STA_CORNERS,
          *glob.glob("lib/ocsel*__*.lib", root_dir=ROOT),
          *glob.glob("flow/designs/*/config.mk", root_dir=ROOT),
          *glob.glob("flow/designs/*/constraint.sdc", root_dir=ROOT)]

# block sign-off results (what block STA applied per corner)
SIGNOFF = [f"build/block/{d}/signoff/signoff.json"
           for d in [*flowspec.load(os.path.join(ROOT, "flow", "spec.toml"))["sdc"], *library.STRUCTURES]]
# the test structures' SDC files, written from their family modules into the build
STRUCTURE_SDC = [f"build/structures/{n}/constraint.sdc" for n in library.STRUCTURES]


def need_platform():
    """The generated setRC files and the block sign-off are build products (make block):
    missing is a failure, never a skip."""
    miss = [os.path.join(PLATFORM, f) for f in ("setRC.tcl", "setRC_min.tcl", "setRC_nom.tcl", "setRC_max.tcl")]
    miss = [f for f in miss + [os.path.join(ROOT, f) for f in SIGNOFF + STRUCTURE_SDC] if not os.path.exists(f)]
    if miss:
        pytest.fail(f"missing {', '.join(miss)}: run the tests through `make test`")
    if not os.path.isdir(os.path.join(PDK_ROOT, spice.kit())):
        pytest.fail(f"PDK_ROOT={PDK_ROOT} holds no {spice.kit()}: the RC corners are recomputed from the kit")


def check(capsys, root, *extra):
    rc = flowspec.main(["--root", str(root), "--pdk-root", PDK_ROOT, *extra])
    return rc, capsys.readouterr().out


def test_flow_matches_spec(capsys):
    need_platform()
    rc, out = check(capsys, ROOT)
    assert rc == 0, out
    assert "0 differ" in out


@pytest.fixture
def copy(tmp_path):
    need_platform()
    for f in INPUTS:
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, f), tmp_path / f)
    (tmp_path / "build" / "platform").mkdir(parents=True)
    for f in glob.glob(os.path.join(PLATFORM, "setRC*.tcl")):
        shutil.copy(f, tmp_path / "build" / "platform")
    for f in SIGNOFF + STRUCTURE_SDC:
        (tmp_path / f).parent.mkdir(parents=True)
        shutil.copy(os.path.join(ROOT, f), tmp_path / f)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {path}"
    path.write_text(text.replace(old, new))


def test_undamaged_copy_passes(copy, capsys):
    rc, out = check(capsys, copy)
    assert rc == 0, out


STA = flowspec.STA_CORNERS
COUNTER = "flow/designs/counter/constraint.sdc"
INVCHAIN = "flow/designs/invchain/constraint.sdc"
RING = "build/structures/ring_inv10/constraint.sdc"      # written from ocsel/structures/ring.py
BLOCKS = ("counter", "invchain", *library.STRUCTURES)
RINGS = [n for n, c in library.STRUCTURES.items() if c.family == "ring"]
KIT = f"{PDK_ROOT}/{spice.kit()}/libs.tech/magic/{spice.kit()}.tech"
SPEC = "flow/spec.toml"
SS, FF, TT = "ss_100C_1v60", "ff_n40C_1v95", "tt_025C_1v80"


def _block(corner, key, old, new):
    """spec.toml: one key of one block corner table."""
    head = f'[block.corners.{corner}]\nrc = '
    rc = {TT: '"nom"', SS: '"max"', FF: '"min"'}[corner]
    if key == "rc":
        return head + old, head + new
    return f"{head}{rc}\n{key} = {old}", f"{head}{rc}\n{key} = {new}"


# id -> (file, [(old text, new text), ...], the lines the check must print, how many it prints)
DAMAGES = {
    # ---- the flow's side
    "sta_derate_0.01_off": (STA, [(f"{SS} {{rc max derate_early 0.95 derate_late 1.05}}",
                                   f"{SS} {{rc max derate_early 0.95 derate_late 1.06}}")],
                            [f"{STA}: {SS} derate_late = 1.06, spec block.corners.{SS}.derate_late = 1.05"], 1),
    "sdc_clock_1ps_off": (COUNTER, [("-period 5.0 ", "-period 5.001 ")],
                          [f"{COUNTER}: create_clock -period (clock clk) = 5.001, spec sdc.counter.period = 5"], 1),
    "sta_rc_ss_ff_swapped": (STA, [(f"{SS} {{rc max", f"{SS} {{rc min"), (f"{FF} {{rc min", f"{FF} {{rc max")],
                             [f"{STA}: {SS} rc = min, spec block.corners.{SS}.rc = max",
                              f"{STA}: {FF} rc = max, spec block.corners.{FF}.rc = min"], 2),
    "setrc_met2_c": ("build/platform/setRC_max.tcl",
                     [("-layer met2 -resistance 1.0357e-03 -capacitance 2.6285e-04",
                       "-layer met2 -resistance 1.0357e-03 -capacitance 2.6185e-04")],
                     ["build/platform/setRC_max.tcl: set_layer_rc met2 C (pF/um) = 0.00026185, "
                      "spec rc.max.layer.met2.c = 0.00026285"], 1),
    "setrc_min_max_swapped": ("build/platform/setRC_min.tcl", "swap setRC_max.tcl",
                              ["build/platform/setRC_min.tcl: set_layer_rc met2 C (pF/um) = 0.00026285, "
                               "spec rc.min.layer.met2.c = 0.00022387",
                               "build/platform/setRC_max.tcl: set_layer_rc met2 C (pF/um) = 0.00022387, "
                               "spec rc.max.layer.met2.c = 0.00026285"], 2 * (2 * 6 + 5)),
    "signoff_applied_rc": ("build/block/counter/signoff/signoff.json", f"json {SS} rc nom",
                           [f"build/block/counter/signoff/signoff.json: sta {SS} rc = nom, "
                            f"spec block.corners.{SS}.rc = max"], 1),
    "signoff_applied_derate": ("build/block/invchain/signoff/signoff.json", f"json {FF} derate_early 0.96",
                               [f"build/block/invchain/signoff/signoff.json: sta {FF} derate_early = 0.96, "
                                f"spec block.corners.{FF}.derate_early = 0.95"], 1),
    "liberty_supply": (f"lib/ocsel__{SS}.lib", [("nom_voltage : 1.6000000000;", "nom_voltage : 1.6500000000;")],
                       [f"lib/ocsel__{SS}.lib: nom_voltage = 1.65, spec liberty.corners.{SS}.supply = 1.6"], 1),
    "liberty_max_capacitance": (f"lib/ocsel__{TT}.lib", "ocsel__inv_2 Y 0.35",
                                [f"lib/ocsel__{TT}.lib: ocsel__inv_2/Y max_capacitance = 0.35, "
                                 "spec limits.max_capacitance.2 = 0.36"], 1),
    "lsdl_liberty_max_transition": (f"lib/ocsel_lsdl__{FF}.lib", [("default_max_transition : 1.5000000000;",
                                                                   "default_max_transition : 1.4000000000;")],
                                    [f"lib/ocsel_lsdl__{FF}.lib: default_max_transition = 1.4, "
                                     "spec limits.max_transition = 1.5"], 1),
    "spice_corner_temperature": ("ocsel/spice.py", [('"ff_n40C_1v95": ("ff", -40, 1.95)',
                                                     '"ff_n40C_1v95": ("ff", -45, 1.95)')],
                                 [f"ocsel/spice.py: CORNERS['{FF}'] temperature = -45, "
                                  f"spec liberty.corners.{FF}.temperature = -40"], 1),
    "makefile_corners": ("Makefile", [(f"CORNERS := {TT} {SS} {FF}", f"CORNERS := {TT} {SS}")],
                         [f"Makefile: CORNERS = [{SS}, {TT}], spec liberty.corners = [{FF}, {SS}, {TT}]"], 1),
    "lsdl_bench_supply": ("ocsel/lsdl/corners.py", [('Corner("slow", "ss", -40, 1.62,', 'Corner("slow", "ss", -40, 1.60,')],
                          ["ocsel/lsdl/corners.py: slow supply = 1.6, spec lsdl_bench.slow.supply = 1.62"], 1),
    "structure_sdc_1ps_off": (RING, [("-period 2.0", "-period 2.001")],
                              [f"{RING}: create_clock -period (clock vclk) = 2.001, spec structure_sdc.ring.period = 2"], 1),
    "structure_sdc_1ps_under": (RING, [("-period 2.0", "-period 1.999")],
                                [f"{RING}: create_clock -period (clock vclk) = 1.999, spec structure_sdc.ring.period = 2"], 1),
    "sdc_max_fanout": (INVCHAIN, [("set_max_fanout 16", "set_max_fanout 20")],
                       [f"{INVCHAIN}: set_max_fanout = 20, spec sdc.invchain.max_fanout = 16"], 1),
    # ---- the spec's side
    "spec_derate_0.01_off": (SPEC, [_block(TT, "derate_early", "0.95", "0.94")],
                             [f"{STA}: {TT} derate_early = 0.95, spec block.corners.{TT}.derate_early = 0.94",
                              *(f"build/block/{d}/signoff/signoff.json: sta {TT} derate_early = 0.95, "
                                f"spec block.corners.{TT}.derate_early = 0.94" for d in BLOCKS)], 1 + len(BLOCKS)),
    "spec_clock_1ps_off": (SPEC, [('"flow/designs/invchain/constraint.sdc"\nclock = "vclk"\nclock_port = ""\nperiod = 2.0',
                                   '"flow/designs/invchain/constraint.sdc"\nclock = "vclk"\nclock_port = ""\nperiod = 1.999')],
                           [f"{INVCHAIN}: create_clock -period (clock vclk) = 2, spec sdc.invchain.period = 1.999"], 1),
    "spec_rc_ss_ff_swapped": (SPEC, [_block(SS, "rc", '"max"', '"min"'), _block(FF, "rc", '"min"', '"max"')],
                              [f"{STA}: {SS} rc = max, spec block.corners.{SS}.rc = min",
                               f"{STA}: {FF} rc = min, spec block.corners.{FF}.rc = max",
                               *(f"build/block/{d}/signoff/signoff.json: sta {c} rc = {h}, spec block.corners.{c}.rc = {w}"
                                 for d in BLOCKS for c, h, w in ((SS, "max", "min"), (FF, "min", "max")))],
                              2 + 2 * len(BLOCKS)),
    "spec_structure_family_period_under": (SPEC, [('[structure_sdc.ring]\nclock = "vclk"\nclock_port = ""\nperiod = 2.0',
                                                   '[structure_sdc.ring]\nclock = "vclk"\nclock_port = ""\nperiod = 1.999')],
                                           [f"build/structures/{n}/constraint.sdc: create_clock -period (clock vclk) = 2, "
                                            "spec structure_sdc.ring.period = 1.999" for n in RINGS], len(RINGS)),
    "spec_structure_family_period": (SPEC, [('[structure_sdc.ring]\nclock = "vclk"\nclock_port = ""\nperiod = 2.0',
                                             '[structure_sdc.ring]\nclock = "vclk"\nclock_port = ""\nperiod = 2.001')],
                                     [f"build/structures/{n}/constraint.sdc: create_clock -period (clock vclk) = 2, "
                                      "spec structure_sdc.ring.period = 2.001" for n in RINGS], len(RINGS)),
    "spec_rc_number": (SPEC, [("layer.met1 = { r = 7.5000e-04, c = 2.6408e-04 }",
                               "layer.met1 = { r = 7.5000e-04, c = 2.6508e-04 }")],
                       ["build/platform/setRC_min.tcl: set_layer_rc met1 C (pF/um) = 0.00026408, "
                        "spec rc.min.layer.met1.c = 0.00026508",
                        f"{KIT}: recomputed ngspice(lrlc) met1 C (pF/um) = 0.00026408, "
                        "spec rc.min.layer.met1.c = 0.00026508"], 2),
    "spec_rc_variant": (SPEC, [('variant = "(lrlc)"', 'variant = "(hrhc)"')],
                        ["ocsel/block/platform.py: RC_CORNERS['min'] = (lrlc), spec rc.min.variant = (hrhc)",
                         f"{KIT}: recomputed ngspice(hrhc) met2 C (pF/um) = 0.00026285, "
                         "spec rc.min.layer.met2.c = 0.00022387"], 1 + 2 * 6 + 5),
    "spec_lsdl_role_dropped": (SPEC, [('[lsdl_bench.leaky_warm]\nsection = "sf"\ntemperature = 25\nsupply = 1.98\n', "")],
                               ["ocsel/lsdl/corners.py: CORNERS roles = [fast, fight, leaky, leaky_ff, leaky_hv, "
                                "leaky_warm, slow, slow_hot, typ], spec lsdl_bench = [fast, fight, leaky, leaky_ff, "
                                "leaky_hv, slow, slow_hot, typ]"], 1),
    "spec_max_capacitance": (SPEC, [("4 = 0.72", "4 = 0.70")],
                             [f"lib/ocsel__{c}.lib: ocsel__{pin} max_capacitance = 0.72, "
                              "spec limits.max_capacitance.4 = 0.7"
                              for c in (TT, SS, FF) for pin in ("inv_4/Y", "buf_4/X", "clkbuf_4/X")], 9),
}


def _damage(copy, file, how):
    path = copy / file
    if isinstance(how, str) and how == "swap setRC_max.tcl":
        other = copy / "build" / "platform" / "setRC_max.tcl"
        a, b = path.read_text(), other.read_text()
        path.write_text(b)
        other.write_text(a)
    elif isinstance(how, str) and how.startswith("json "):       # "json <corner> <key> <value>": what sign-off STA applied
        _, corner, key, value = how.split()
        r = json.loads(path.read_text())
        r["sta"][corner][key] = value if key == "rc" else float(value)
        path.write_text(json.dumps(r))
    elif isinstance(how, str):          # "<cell> <pin> <value>": that pin's max_capacitance
        cell, pin, value = how.split()
        text = path.read_text()
        i = text.index(f'cell ("{cell}")')
        i = text.index(f'pin ("{pin}")', i)
        j = text.index("max_capacitance : ", i)
        k = text.index(";", j)
        path.write_text(text[:j] + f"max_capacitance : {value}" + text[k:])
    else:
        for old, new in how:
            edit(path, old, new)


@pytest.mark.parametrize("name", DAMAGES)
def test_damaged_copy_fails(copy, capsys, name):
    file, how, want, n = DAMAGES[name]
    _damage(copy, file, how)
    rc, out = check(capsys, copy)
    assert rc == 1, out
    lines = out.splitlines()
    for w in want:
        assert w in lines, f"expected\n  {w}\namong\n" + "\n".join(lines)
    # and nothing else: one line per damaged value, then the count
    assert len(lines) - 1 == n and lines[-1].endswith(f", {n} differ"), out


def test_command_line_exit_status(copy):
    """`python -m ocsel.flowspec` exits 1 naming the value, 0 on the undamaged copy."""
    r = run("ocsel.flowspec", "--root", str(copy), "--pdk-root", PDK_ROOT)
    assert r.returncode == 0, r.stdout + r.stderr
    edit(copy / COUNTER, "-period 5.0 ", "-period 5.001 ")
    r = run("ocsel.flowspec", "--root", str(copy), "--pdk-root", PDK_ROOT)
    assert r.returncode == 1 and \
        f"{COUNTER}: create_clock -period (clock clk) = 5.001, spec sdc.counter.period = 5\n" in r.stdout, r.stdout
