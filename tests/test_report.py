"""A committed report is a function of its sources; the build writes no committed LEF;
the verdict rows say what made them."""
from __future__ import annotations

import re

import pytest

from etile import REPO, shared, sim
from etile.flow import Step, built_cells, cell_report, report, source_commit, write_cell_report


CELLS = built_cells()


@pytest.mark.flow
@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.xdist_group(c)) for c in CELLS])
def test_the_committed_report_is_the_build_s_report(cell, tmp_path):
    """The report `make <cell>` writes (etile.flow.cell_report and
    write_cell_report, the code main() runs), made again from this test run's
    sign-off and planted-fault runs of the same sources (etile.shared), must
    equal the committed one to the byte; a passing run writes it into the
    views folder, and the committed LEF is not written."""
    lef = REPO / "cells" / cell / f"{cell}.lef"
    before = lef.read_bytes(), lef.stat().st_mtime_ns
    res = shared.signed(cell)
    faults = [shared.fault(cell, f) for f in sim.load_bench(cell).FAULTS]
    text, steps = cell_report(res, faults, f"make {cell}")
    dest, line = write_cell_report(cell, text, steps, tmp_path / "run", views=tmp_path / "views")
    assert dest == tmp_path / "views" / f"{cell}.report.md" and line.startswith(f"PASS {cell}:"), line
    committed = (REPO / "cells" / cell / f"{cell}.report.md").read_text()
    assert dest.read_text() == committed, f"the report differs from the committed one: run `make {cell}` and commit it"
    assert (lef.read_bytes(), lef.stat().st_mtime_ns) == before
    assert "| lef.equal | pass |" in text


def test_a_failing_build_leaves_the_committed_report(tmp_path, monkeypatch):
    """A run with one failed step writes its report into its run folder and
    names it in its last line; the committed report (here a copy of the cells
    folder, ETILE_CELLS) is not touched. A passing run writes the committed one."""
    import shutil
    root = tmp_path / "cells"
    shutil.copytree(REPO / "cells" / "rpd_ef", root / "rpd_ef")
    monkeypatch.setenv("ETILE_CELLS", str(root))
    committed = root / "rpd_ef" / "rpd_ef.report.md"
    before = committed.read_bytes(), committed.stat().st_mtime_ns
    run = tmp_path / "run"
    steps = [Step("drc.cell", True, "0 errors {}"), Step("lvs.netgen", False, "mismatch"), Step("lef.equal", True)]
    dest, line = write_cell_report("rpd_ef", "# the failing run's report\n", steps, run)
    assert dest == run / "rpd_ef.report.md" and dest.read_text() == "# the failing run's report\n"
    assert line.startswith("FAIL rpd_ef: 1 of 3 steps failed (lvs.netgen)") and str(dest) in line, line
    assert (committed.read_bytes(), committed.stat().st_mtime_ns) == before
    # a step that passes only for a listed miss still passes
    steps[1] = Step("lvs.netgen", True, "match", listed=1)
    dest, line = write_cell_report("rpd_ef", "# the passing run's report\n", steps, run)
    assert dest == committed and committed.read_text() == "# the passing run's report\n"
    assert line.startswith("PASS rpd_ef: 3 steps passed") and str(committed) in line, line


def test_summary_line_counts_the_cells_and_steps_of_this_build(tmp_path, monkeypatch):
    """`python -m etile summary CELLS` (the line `make all` ends with): cells
    and steps from each cell's run folder; a cell not built, a garbled file or
    a failed step is an error."""
    import json
    from etile import EtileError, flow, rundir
    monkeypatch.setattr(rundir, "BUILD", tmp_path)
    for c, steps in (("fpd_ef", [["drc.cell", "pass"], ["sim.compare", "pass but for 1 listed miss"]]),
                     ("rpd_ef", [["drc.cell", "pass"]])):
        (tmp_path / f"main-{c}").mkdir()
        (tmp_path / f"main-{c}" / "signoff.json").write_text(json.dumps({"cell": c, "steps": steps}))
    line = flow.summary(["fpd_ef", "rpd_ef"])
    assert line == "BUILT 2 cells (fpd_ef, rpd_ef): 3 steps passed, 1 of them but for listed misses", line
    with pytest.raises(EtileError, match="ecl_buf"):
        flow.summary(["fpd_ef", "ecl_buf"])
    (tmp_path / "main-rpd_ef" / "signoff.json").write_text('{"cell": "rpd_ef", "steps": [["drc.cell", "FAIL"]]}')
    with pytest.raises(EtileError, match="rpd_ef did not pass"):
        flow.summary(["fpd_ef", "rpd_ef"])
    (tmp_path / "main-rpd_ef" / "signoff.json").write_text('{"cell": "rpd_ef", "steps": [["drc.cell"')
    with pytest.raises(EtileError, match="garbled"):
        flow.summary(["fpd_ef", "rpd_ef"])


def test_report_names_its_sources_not_a_clock(monkeypatch):
    res = {"name": "fpd_ef", "run": str(REPO / "build" / "x"), "steps": [Step("drc.cell", True, "0 errors {}")],
           "figures": {}}
    head = report(res, "make fpd_ef").splitlines()[2]
    assert source_commit("fpd_ef") in head and "sources of commit" in head
    assert not re.search(r"\d\d:\d\d|UTC|20\d\d-\d\d-\d\d", head), head


def test_ringing_row_shows_the_margin_and_the_ringing_that_make_it():
    f = {"margin_left_mv": 176.9, "noise_margin_mv": 189.8, "ringing_mv": 12.9}
    for figs in ({"typ": dict(f, margin_left_mv=186.9, ringing_mv=2.9), "slow": f},
                 {"slow": f, "typ": dict(f, margin_left_mv=186.9, ringing_mv=2.9)}):
        v = sim.judge_ringing(figs)
        assert v.where == "slow"
        assert "noise margin 189.8 mV" in v.detail and "ringing 12.9 mV = 176.9 mV left" in v.detail


@pytest.mark.flow
def test_make_cell_on_a_failing_change_leaves_the_committed_report(tmp_path):
    """`python -m etile build rpd_ef` (what `make rpd_ef` runs) on a copy of the
    cells folder whose committed LEF is changed (its SIZE width), so step
    lef.equal fails: exit 1, the last line names the report in the run
    folder, and the copy's committed report is the same file as before."""
    import os
    import shutil
    import subprocess
    import sys
    root = tmp_path / "cells"
    shutil.copytree(REPO / "cells", root)
    lef = root / "rpd_ef" / "rpd_ef.lef"
    text = lef.read_text()
    assert re.search(r"SIZE [0-9.]+ BY", text)
    lef.write_text(re.sub(r"SIZE [0-9.]+ BY", "SIZE 99.99 BY", text))
    committed = root / "rpd_ef" / "rpd_ef.report.md"
    before = committed.read_bytes(), committed.stat().st_mtime_ns
    env = dict(os.environ, ETILE_CELLS=str(root), ETILE_BUILD=str(tmp_path / "build"), PDK="ihp-sg13g2")
    env.pop("PYTEST_XDIST_WORKER", None)        # as `make` runs it: run folders without a worker's suffix
    r = subprocess.run([sys.executable, "-m", "etile", "build", "rpd_ef"], cwd=REPO, env=env,
                       capture_output=True, text=True, timeout=1800, stdin=subprocess.DEVNULL)
    assert r.returncode == 1, r.stdout[-2000:] + r.stderr[-2000:]
    last = r.stdout.strip().splitlines()[-1]
    run_report = tmp_path / "build" / "main-rpd_ef" / "rpd_ef.report.md"
    assert last.startswith("FAIL rpd_ef: 1 of ") and "(lef.equal)" in last and str(run_report) in last, last
    assert "| lef.equal | FAIL |" in run_report.read_text()
    assert (committed.read_bytes(), committed.stat().st_mtime_ns) == before
