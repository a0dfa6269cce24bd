"""Planted faults and layout damage on copies of every built cell: each must fail.

Each patch in tests/cases/<cell>/ is a deliberate test bug (its first line
says so) applied by etile.flow.patched_copy to a copy of cells/<cell>/ in a
run folder; the product's source is never changed. The copy is built, then
both LVS tools compare it with the unchanged hand-written schematic. For the
specification's planted faults that a cell's bench names (FAULTS), the DC
and transient verdicts on the damaged copy's extraction are reported beside
the LVS verdicts (printed, and written to the run folder as faults.md). The
spacing damage cuts one Metal1 gap of each cell's GDS below rule M1.b and
runs the sign-off's DRC step on that copy (every other layer the cells draw
is planted an error of its own in tests/test_drc_layers.py).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from etile import REPO, drc, flow, rundir, shared, sim
from etile.rundir import run_dir, write_atomic

CASES = REPO / "tests" / "cases"
CELLS = flow.built_cells()
LAYOUT_DAMAGE = ("damage.only_contact_removed", "damage.inner_node_cut")
# a cell with a differential input also swaps the two legs of its input pair,
# and a cell with a differential clock the two legs of its clock pair
SWAP = "damage.asymmetric_inputs_swapped"
SWAP_CLOCK = "damage.asymmetric_inputs_swapped_clock"
LAYOUT_CASES = [(c, k) for c in CELLS for k in LAYOUT_DAMAGE + tuple(s for s in (SWAP, SWAP_CLOCK)
                                                                     if (CASES / c / f"{s}.patch").is_file())]
# a device drawn just past and just inside netgen's 1 % (KLayout compares exactly)
WL = [("damage.device_l_past_netgen_tolerance", False, False),
      ("damage.device_l_inside_netgen_tolerance", False, True)]
FAULTS = [(c, f) for c in CELLS for f in sim.load_bench(c).FAULTS]


@pytest.mark.parametrize("name", CELLS)
def test_every_design_has_every_layout_damage_patch(name):
    for kind in LAYOUT_DAMAGE + tuple(w[0] for w in WL) + ("control.comment_only",):
        assert (CASES / name / f"{kind}.patch").is_file(), f"{name}: no {kind} patch"
    if getattr(sim.load_bench(name), "INPUT_N", None):
        assert (CASES / name / f"{SWAP}.patch").is_file(), f"{name}: differential input, no {SWAP} patch"
    if getattr(sim.load_bench(name), "CLOCK_N", None):
        assert (CASES / name / f"{SWAP_CLOCK}.patch").is_file(), f"{name}: differential clock, no {SWAP_CLOCK} patch"
    for f in sim.load_bench(name).FAULTS:
        assert (CASES / name / f"{f}.patch").is_file(), f"{name}: no {f} patch"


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
@pytest.mark.parametrize("name, kind", LAYOUT_CASES, ids=[f"{c}-{k}" for c, k in LAYOUT_CASES])
def test_layout_damage_fails_lvs(name, kind):
    r = flow.damaged(name, CASES / name / f"{kind}.patch", run_dir(f"ci-{name}-{kind}"))
    assert not r["klayout"].match, "\n".join(r["klayout"].details)
    assert not r["netgen"].match, "\n".join(r["netgen"].details)


@pytest.mark.flow
@pytest.mark.parametrize("name", CELLS)
def test_control_copy_through_the_same_path_matches(name):
    r = flow.damaged(name, CASES / name / "control.comment_only.patch", run_dir(f"ci-{name}-control"))
    assert r["klayout"].match, "\n".join(r["klayout"].details)
    assert r["netgen"].match, "\n".join(r["netgen"].details)


@pytest.mark.flow
@pytest.mark.proves("damage.device_w_or_l_past_tolerance")
@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("kind, k_match, n_match", WL, ids=[w[0] for w in WL])
def test_layout_w_or_l_damage_each_tool_at_its_tolerance(name, kind, k_match, n_match):
    r = flow.damaged(name, CASES / name / f"{kind}.patch", run_dir(f"ci-{name}-{kind}"))
    assert r["klayout"].match is k_match, "\n".join(r["klayout"].details)
    assert r["netgen"].match is n_match, "\n".join(r["netgen"].details)


@pytest.mark.flow
@pytest.mark.proves("fault.d1_bypassed", "fault.r2_contact_removed", "fault.bias_track_on_vee",
                    "fault.mux_select_reversed")
@pytest.mark.parametrize("name, fault", [pytest.param(c, f, marks=pytest.mark.xdist_group(c)) for c, f in FAULTS],
                         ids=[f"{c}-{f}" for c, f in FAULTS])
def test_planted_fault_fails_lvs_and_its_verdicts_are_reported(name, fault):
    """The fault's run is shared (etile.shared.fault: once per test run; the
    report test renders the same run into the cell's report)."""
    r = shared.fault(name, fault)
    rows = flow.fault_rows([r])
    write_atomic(run_dir(f"ci-{name}-{fault}") / "faults.md", "\n".join(rows) + "\n")
    print("\n".join(rows))
    assert not r["klayout"].match, "\n".join(r["klayout"].details)
    assert not r["netgen"].match, "\n".join(r["netgen"].details)
    bench = sim.load_bench(name)
    assert set(r["verdicts"]) == set(bench.dc_judges()) | set(sim.tran_judges(bench))
    # a cell with a bit stream: the copy's extracted stream against the cell's
    # model is run and reported, and the fault fails it
    if flow.streamed(name):
        assert r["stream"].startswith("FAIL"), r["stream"]
    else:
        assert "stream" not in r


def test_the_specification_faults_are_each_targeted_or_on_the_unmet_list():
    from etile import spec, unmet
    targeted = {f for _, f in FAULTS}
    for f in (x["id"] for x in spec.load()["planted_faults"]):
        assert (f in targeted) != (f in unmet.ids()), f"{f}: targeted by a cell's bench and unmet, or neither"


@pytest.mark.flow
@pytest.mark.proves("damage.spacing_below_rule")
@pytest.mark.parametrize("name", CELLS)
def test_spacing_damage_is_caught_by_drc(name):
    run = rundir.run_dir(f"ci-{name}-spacing")
    b = shared.built(name)
    before = Path(b["gds"]).read_bytes()
    d = drc.damage_spacing(b["gds"], b["top"], run / f"{name}_damaged_spacing.gds")
    assert Path(b["gds"]).read_bytes() == before
    assert d["gap_before_um"] >= d["rule_um"] > d["gap_after_um"]
    r, s = flow.drc_step("drc.cell", d["gds"], b["top"], run / "damaged_spacing")
    assert r.count >= 1 and not s.ok, s.detail
    assert "M1.b" in r.by_rule
