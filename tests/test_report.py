"""A committed report is a function of its sources; the build writes no committed LEF;
the verdict rows say what made them."""
from __future__ import annotations

import os
import re
import subprocess
import sys

import pytest

from etile import REPO, sim
from etile.flow import Step, report, source_commit


@pytest.mark.flow
@pytest.mark.xdist_group("report-rpd_ef")
def test_build_again_gives_the_committed_report_and_leaves_the_lef(tmp_path):
    """`python -m etile build --views DIR rpd_ef` makes the report again from the
    same sources: it must equal the committed one to the byte (the committed
    one was made by `make rpd_ef`, an earlier build), and the committed LEF is
    not written."""
    cell = "rpd_ef"
    lef = REPO / "cells" / cell / f"{cell}.lef"
    before = lef.read_bytes(), lef.stat().st_mtime_ns
    r = subprocess.run([sys.executable, "-m", "etile", "build", "--views", str(tmp_path), cell], cwd=REPO,
                       capture_output=True, text=True, timeout=1800, env=dict(os.environ))
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    new = (tmp_path / f"{cell}.report.md").read_text()
    committed = (REPO / "cells" / cell / f"{cell}.report.md").read_text()
    assert new == committed, "the report differs from the committed one: run `make rpd_ef` and commit it"
    assert (lef.read_bytes(), lef.stat().st_mtime_ns) == before
    assert "| lef.equal | pass |" in new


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
