"""Planted faults and layout damage on copies of fpd_ef: each must fail LVS.

Each patch in tests/cases/fpd_ef/ is a deliberate test bug (its first line
says so) applied by etile.flow.patched_copy to a copy of cells/fpd_ef/ in a
run folder; the product's source is never changed. The copy is built, then
both LVS tools compare it with the unchanged hand-written schematic. For the
specification's planted faults the DC and transient verdicts on the damaged
copy's extraction are reported beside the LVS verdicts (printed, and written
to the run folder as faults.md).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from etile import REPO, flow
from etile.rundir import run_dir, write_atomic

CASES = REPO / "tests" / "cases"
LAYOUT_DAMAGE = ("damage.only_contact_removed", "damage.inner_node_cut")
FAULTS = ("fault.d1_bypassed", "fault.r2_contact_removed")
PROVES = {"damage.inner_node_cut": "damage.asymmetric_inputs_swapped_or_inner_node_cut"}


def built_cells() -> list[str]:
    return sorted(p.name for p in (REPO / "cells").iterdir() if (p / f"{p.name}.py").is_file())


def test_every_design_has_every_layout_damage_patch():
    for cell in built_cells():
        for kind in LAYOUT_DAMAGE:
            assert (CASES / cell / f"{kind}.patch").is_file(), f"{cell}: no {kind} patch"


@pytest.mark.parametrize("patch", sorted(CASES.glob("*/*.patch")), ids=lambda p: f"{p.parent.name}-{p.stem}")
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    if patch.stem.startswith("control."):
        assert first.startswith("# TEST CONTROL, not a bug"), patch
    else:
        assert first.startswith("# DELIBERATE TEST BUG"), patch


def test_patch_that_does_not_apply_is_an_error(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text("# DELIBERATE TEST BUG: a patch whose context is not in the source\n"
                   "--- a/fpd_ef/fpd_ef.py\n+++ b/fpd_ef/fpd_ef.py\n@@ -1,1 +1,1 @@\n-no such line\n+other\n")
    with pytest.raises(flow.EtileError):
        flow.patched_copy("fpd_ef", bad, tmp_path)
    with pytest.raises(flow.EtileError):
        flow.patched_copy("fpd_ef", tmp_path / "missing.patch", tmp_path)


@pytest.mark.flow
@pytest.mark.proves("damage.only_contact_removed", "damage.asymmetric_inputs_swapped_or_inner_node_cut")
@pytest.mark.parametrize("kind", LAYOUT_DAMAGE)
def test_layout_damage_fails_lvs(kind):
    r = flow.damaged("fpd_ef", CASES / "fpd_ef" / f"{kind}.patch", run_dir(f"ci-fpd_ef-{kind}"))
    assert not r["klayout"].match, "\n".join(r["klayout"].details)
    assert not r["netgen"].match, "\n".join(r["netgen"].details)


@pytest.mark.flow
def test_control_copy_through_the_same_path_matches():
    r = flow.damaged("fpd_ef", CASES / "fpd_ef" / "control.comment_only.patch", run_dir("ci-fpd_ef-control"))
    assert r["klayout"].match, "\n".join(r["klayout"].details)
    assert r["netgen"].match, "\n".join(r["netgen"].details)


# R1 drawn just past and just inside netgen's 1 % (KLayout compares exactly)
WL = [("damage.device_l_past_netgen_tolerance", False, False),
      ("damage.device_l_inside_netgen_tolerance", False, True)]


@pytest.mark.flow
@pytest.mark.proves("damage.device_w_or_l_past_tolerance")
@pytest.mark.parametrize("kind, k_match, n_match", WL, ids=[w[0] for w in WL])
def test_layout_w_or_l_damage_each_tool_at_its_tolerance(kind, k_match, n_match):
    r = flow.damaged("fpd_ef", CASES / "fpd_ef" / f"{kind}.patch", run_dir(f"ci-fpd_ef-{kind}"))
    assert r["klayout"].match is k_match, "\n".join(r["klayout"].details)
    assert r["netgen"].match is n_match, "\n".join(r["netgen"].details)


@pytest.mark.flow
@pytest.mark.proves("fault.d1_bypassed", "fault.r2_contact_removed")
@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails_lvs_and_its_verdicts_are_reported(fault):
    run = run_dir(f"ci-fpd_ef-{fault}")
    r = flow.damaged("fpd_ef", CASES / "fpd_ef" / f"{fault}.patch", run, with_sim=True)
    rows = flow.fault_rows([r])
    write_atomic(run / "faults.md", "\n".join(rows) + "\n")
    print("\n".join(rows))
    assert not r["klayout"].match, "\n".join(r["klayout"].details)
    assert not r["netgen"].match, "\n".join(r["netgen"].details)
    assert set(r["verdicts"]) == {"i_ef_formula", "vce_dc", "swing_pad", "ringing", "delays"}
