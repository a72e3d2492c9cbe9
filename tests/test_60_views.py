"""Tier 6: the committed views equal the ones this build regenerated.

LEF files are deterministic and compared byte for byte.  The Liberty is
compared number by number at 2 % relative (ocsel.char.compare), because
ngspice's floating point may differ in the last digits between machines;
a halved delay (test_50) is far outside that.
"""
import filecmp
import os

import pytest

from conftest import BUILD, ROOT, run


@pytest.mark.parametrize("name", ["ocsel.lef", "ocsel_tech.tlef"])
def test_committed_lef_equals_regenerated(name):
    built = os.path.join(BUILD, "lib", name)
    assert os.path.exists(built), "views not built: run through `make test`"
    assert filecmp.cmp(built, os.path.join(ROOT, "lib", name), shallow=False), \
        f"lib/{name} differs from the regenerated {built}: run `make lib` and commit"


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_committed_liberty_equals_regenerated(corner):
    """Only after a full characterisation (`make lib` or `make views`): the
    test graph checks the committed Liberty by re-simulation instead (libcheck)."""
    built = os.path.join(BUILD, "lib", f"ocsel__{corner}.lib")
    if not os.path.exists(os.path.join(BUILD, "lib", ".libs.stamp")):
        pytest.skip("no full characterisation in this build (make views); "
                    "the committed Liberty was re-simulated by `make libcheck`")
    assert os.path.exists(built), "Liberty not built: run `make views`"
    r = run("ocsel.char.compare", os.path.join(ROOT, "lib", f"ocsel__{corner}.lib"), built, "--rtol", "0.02")
    assert r.returncode == 0, r.stdout + r.stderr


def test_lef_compare_sees_a_changed_file(tmp_path):
    bad = tmp_path / "ocsel.lef"
    bad.write_text(open(os.path.join(ROOT, "lib", "ocsel.lef")).read().replace("SIZE 0.960", "SIZE 0.965", 1))
    assert not filecmp.cmp(bad, os.path.join(BUILD, "lib", "ocsel.lef"), shallow=False)
