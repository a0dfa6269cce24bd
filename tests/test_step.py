"""The step check: a reported transient figure must belong to the circuit, not
to the solver's maximum time step (etile.sim.step_check, the sign-off step
sim.step, the study's step check).

Unit tests (no ngspice):
  - every transient deck of the project writes its tran line through
    etile.sim.tran_line, whose fourth argument is the maximum step the
    caller names (the benches' TMAX_PS, or the step check's); a bad step is
    an error;
  - step_check on real figure sets (tests/cases/<cell>/figures.extracted.json):
    the same figures at both steps agree; one figure of one corner moved
    just past the comparison's tolerance, up and down, by its relative term
    and by its floor, is the only one found; just inside, none; a least and
    greatest VCE exchanged in the refined run is found; a result that does
    not record the two steps, corners that differ, or a figure missing is an
    error (the check never compares a run with itself);
  - the sign-off's step over both netlists: a move not on the unmet list
    fails it, a listed one is shown and counted, a listed row whose figure
    does not move fails it;
  - the report's tables show a moved figure's refined value beside it, and
    say 'not run here' where no refined run was made;
  - tran_test refuses a waveform with fewer time points than its maximum
    step gives (a deck that ran at another step);
  - the study's step check: the same, on a whole synthetic study.

Flow tests (ngspice on the test run's Magic-extracted fpd_ef):
  - the shared case c-vce-step (fixture byte for byte): the case's input
    through the project's own bench, at the case's three steps, gives the
    case's least VCE of Q1 at each; the step check finds that figure moved,
    and the committed report, the README and the unmet list say so;
  - deliberate test bugs in a copy of etile/sim.py (tests/cases/step/):
    a tran line that drops the asked step, and refined runs made at the
    benches' step, each refused; the comment-only control runs the check.
"""
from __future__ import annotations

import copy
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from etile import REPO, EtileError, ReportError, flow, shared, sim, spec, study, unmet
from copies import check_fixture_is_shared_case, check_patches_marked, patched_etile

FIX = REPO / "tests" / "fixtures" / "c-vce-step"
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-vce-step"
PATCHES = REPO / "tests" / "cases" / "step"
BUGS = {"tran_line_drops_the_step.patch": "fewer than a maximum step of 0.05 ps gives",
        "refined_runs_at_the_bench_step.patch": "records maximum step 0.5 ps, not 0.05 ps"}
FINE = sim.refined_step_ps()


# ------------------------------------------------------------------ the tran line

def test_tran_line_names_the_maximum_step():
    assert sim.tran_line(3000.0) == f"tran {sim.TSTEP_PS:g}p 3000.0p 0 {sim.TMAX_PS:g}p\n"
    assert sim.tran_line(800.0, FINE).split()[4] == f"{FINE:g}p"
    assert FINE == sim.TMAX_PS / sim.STEP_REFINE and sim.STEP_REFINE > 1
    for bad in (0, -0.1, sim.TMAX_PS * 2, "0.05", math.nan):
        with pytest.raises(EtileError, match="maximum time step"):
            sim.tran_line(100.0, bad)
    with pytest.raises(EtileError, match="stop time"):
        sim.tran_line(0.0)


def test_every_transient_deck_takes_its_tran_line_from_tran_line():
    """No module writes a `tran ... 0 <max>` line of its own (the benches' step
    was once written as 5 x a constant whose comment called it the maximum
    step): the one such line in etile/ and cells/ is tran_line()'s. The DC
    bench's history (History: a fixed-step settling run with no maximum
    step) is the only other tran line."""
    own = []
    for f in sorted([*(REPO / "etile").glob("*.py"), *(REPO / "cells").glob("*/*.py")]):
        for line in f.read_text().splitlines():
            if re.search(r"""["']tran \{""", line) and "{h.step_ps" not in line:
                own.append((f.relative_to(REPO).as_posix(), line.strip()))
    assert own == [("etile/sim.py", 'return f"tran {TSTEP_PS:g}p {tstop_ps:.1f}p 0 {max_step_ps:g}p\\n"')], own


# ------------------------------------------------------------------ step_check on real figure sets

def _real(cell: str) -> dict:
    d = json.loads((REPO / "tests" / "cases" / cell / "figures.extracted.json").read_text())
    return {k.split(".", 1)[1]: dict(v) for k, v in d.items() if k.startswith("tran.")}


def _pair(cell: str = "fpd_ef"):
    coarse = _real(cell)
    fine = copy.deepcopy(coarse)
    for c in coarse:
        coarse[c]["max_step_ps"] = sim.TMAX_PS
        fine[c]["max_step_ps"] = FINE
    return coarse, fine


def _past(key: str, v: float, sign: int) -> tuple[float, str]:
    """v moved by sign just past (1.01 x) its allowance, max(rel x the larger
    value, floor) as sim.compare takes it; and which term set the allowance."""
    rel, floor = sim._tol(key)
    # moving up by d makes v + d the larger value: d > rel (v + d) needs d > rel v / (1 - rel)
    d_rel = rel * abs(v) / (1 - rel) if sign > 0 else rel * abs(v)
    term = "rel" if d_rel > floor else "floor"
    return v + sign * max(d_rel, floor) * 1.01, term


@pytest.mark.parametrize("cell", ["fpd_ef", "ecl_buf"])
def test_same_figures_at_both_steps_agree(cell):
    coarse, fine = _pair(cell)
    rows = sim.step_check(coarse, fine)
    assert rows and all(ok for *_, ok in rows)
    assert {k.split(".")[1] for k, *_ in rows} == {"typ", "slow"}
    assert sim.moved(rows) == {}


PLANTED = ["vce_q1_min", "vce_q2_max", "overshoot_mv", "rise_delay_ps", "fall_time_ps", "p_cell_mw", "swing_eye_mv"]


def test_planted_moves_cover_each_term_of_the_allowance_on_each_side():
    coarse, _ = _pair()
    terms = {(sign, _past(f, coarse[c][f], sign)[1]) for f in PLANTED for c in coarse for sign in (1, -1)}
    assert terms == {(1, "rel"), (1, "floor"), (-1, "rel"), (-1, "floor")}, terms


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("fig", PLANTED)
def test_one_figure_of_one_corner_just_past_its_tolerance_is_the_only_one_found(fig, sign, corner):
    coarse, fine = _pair()
    v = coarse[corner][fig]
    fine[corner][fig], _term = _past(fig, v, sign)
    got = sim.moved(sim.step_check(coarse, fine))
    assert got.pop(f"tran.{corner}.{fig}") == fine[corner][fig]
    # beside it only the rise/fall order of the same corner, where the move exchanged it
    assert all(k.startswith(f"tran.{corner}.rise_minus_fall_") for k in got), got
    # just inside the same allowance: nothing
    # (the rise/fall order is a term of its own: a move inside the tolerance can still exchange it)
    fine[corner][fig] = v + (fine[corner][fig] - v) / 1.01 * 0.98
    left = sim.moved(sim.step_check(coarse, fine))
    assert all(k.startswith(f"tran.{corner}.rise_minus_fall_") for k in left), left


def test_one_leg_figure_of_a_differential_cell_is_found_on_that_leg_only():
    coarse, fine = _pair("ecl_buf")
    v = coarse["slow"]["leg_n"]["overshoot_mv"]
    fine["slow"]["leg_n"]["overshoot_mv"] = _past("overshoot_mv", v, 1)[0]
    assert list(sim.moved(sim.step_check(coarse, fine))) == ["tran.slow.leg_n.overshoot_mv"]


def test_rise_and_fall_exchanged_at_the_refined_step_is_found():
    """Each delay alone moves inside its tolerance; their order is a term of its own."""
    coarse, fine = _pair()
    f = fine["slow"]
    f["rise_delay_ps"], f["fall_delay_ps"] = f["fall_delay_ps"], f["rise_delay_ps"]
    assert set(sim.moved(sim.step_check(coarse, fine))) == {"tran.slow.rise_minus_fall_delay_ps"}


@pytest.mark.parametrize("order", ["coarse", "fine"])
def test_least_and_greatest_vce_exchanged_are_found_in_either_run(order):
    """QT-like narrow ranges hide an exchange inside the tolerance; the order check finds it."""
    coarse, fine = _pair()
    r = coarse if order == "coarse" else fine
    r["typ"]["vce_q2_min"], r["typ"]["vce_q2_max"] = r["typ"]["vce_q2_max"], r["typ"]["vce_q2_min"]
    keys = set(sim.moved(sim.step_check(coarse, fine)))
    assert any(k.startswith("tran.typ.vce_q2_min_above_max") for k in keys), keys


@pytest.mark.parametrize("damage", ["same_step", "coarse_at_fine", "no_step", "corner_lost", "figure_lost",
                                    "empty"])
def test_a_check_that_would_compare_a_run_with_itself_or_cannot_run_is_an_error(damage):
    coarse, fine = _pair()
    if damage == "same_step":
        fine["slow"]["max_step_ps"] = sim.TMAX_PS
    elif damage == "coarse_at_fine":
        coarse["typ"]["max_step_ps"] = FINE
    elif damage == "no_step":
        del fine["typ"]["max_step_ps"]
    elif damage == "corner_lost":
        del fine["slow"]
    elif damage == "figure_lost":
        del fine["slow"]["overshoot_mv"]
    else:
        coarse, fine = {}, {}
    with pytest.raises(ReportError):
        sim.step_check(coarse, fine)


# ------------------------------------------------------------------ the sign-off step

def _runs(moved_key: str | None = None):
    coarse, fine = _pair()
    if moved_key:
        fine["slow"][moved_key] = _past(moved_key, coarse["slow"][moved_key], 1)[0]
    return {"extracted": (coarse, fine), "schematic": _pair()}


def test_step_step_fails_an_unlisted_move_and_passes_a_listed_one():
    assert flow.step_step("fpd_ef", _runs(), set()).ok
    s = flow.step_step("fpd_ef", _runs("vce_q1_max"), set())
    assert not s.ok and "extracted.tran.slow.vce_q1_max" in s.detail and f"at {FINE:g} ps" in s.detail
    row = "miss.step.fpd_ef.extracted.tran.slow.vce_q1_max"
    s = flow.step_step("fpd_ef", _runs("vce_q1_max"), {row})
    assert s.ok and s.listed == 1 and f"listed miss {row}" in s.detail
    # the row of the other netlist, or another cell's, does not list it
    assert not flow.step_step("fpd_ef", _runs("vce_q1_max"), {row.replace("extracted", "schematic")}).ok
    assert not flow.step_step("fpd_ef", _runs("vce_q1_max"), {row.replace("fpd_ef", "rpd_ef")}).ok


def test_step_step_fails_a_listed_row_whose_figure_does_not_move():
    s = flow.step_step("fpd_ef", _runs(), {"miss.step.fpd_ef.extracted.tran.slow.vce_q1_min"})
    assert not s.ok and "remove the row" in s.detail
    s = flow.step_step("fpd_ef", _runs(), {"miss.step.fpd_ef.extracted.tran.slow.no_such_figure"})
    assert not s.ok


def test_the_project_lists_only_rows_the_check_can_name():
    rows = [i for i in unmet.ids() if i.startswith("miss.step.")]
    assert rows, "the step check's misses are listed"
    for i in rows:
        parts = i.split(".")
        if parts[2] == "study":
            cell, corner, load, fig = parts[3:]
            assert cell in study.CELLS and corner in ("typ", "slow") and load in study.LOADS, i
        else:
            cell, which, tran, corner, *fig = parts[2:]
            assert cell in flow.built_cells() and which in ("extracted", "schematic") and tran == "tran", i
            assert corner in ("typ", "slow"), i
        assert re.fullmatch(r"vce_\w+_(min|max)|\w+_(mv|ps|ma|mw)|v_(hi|lo)", i.split(".")[-1]), i


# ------------------------------------------------------------------ the report's tables

def _with_table_keys(tran: dict) -> dict:
    for f in tran.values():
        f.setdefault("noise_margin_mv", 200.0)
        f.setdefault("load", "pad")
    return tran


def test_tables_show_a_moved_figure_s_refined_value_beside_it():
    coarse, fine = _pair()
    _with_table_keys(coarse), _with_table_keys(fine)
    fine["slow"]["vce_q1_min"] = coarse["slow"]["vce_q1_min"] + 0.035
    fine["slow"]["overshoot_mv"] = coarse["slow"]["overshoot_mv"] * 0.5
    vce = "\n".join(sim.vce_table(coarse, fine))
    row = [r for r in vce.splitlines() if r.startswith("| slow | Q1 |")][0]
    assert f"{coarse['slow']['vce_q1_min']:.3f} ({fine['slow']['vce_q1_min']:.3f} at {FINE:g} ps)" in row
    assert f"{coarse['slow']['vce_q1_max']:.3f} |" in row and row.count(" at ") == 1
    # the row of the other corner, and every other device, show one value only
    assert all(" ps)" not in r for r in vce.splitlines() if not r.startswith("| slow | Q1 |"))
    tab = "\n".join(sim.tran_table(coarse, None, fine))
    assert f"{coarse['slow']['overshoot_mv']:.1f} ({fine['slow']['overshoot_mv']:.1f} at {FINE:g} ps)" in tab
    assert tab.count(" ps)") == 1
    # without a refined run, no value is marked
    assert " ps)" not in "\n".join(sim.vce_table(coarse)) + "\n".join(sim.tran_table(coarse))


def test_vce_table_says_both_places_when_the_steps_disagree_on_the_range():
    coarse, fine = _pair()
    lo, _ = sim.model_vce_range()
    coarse["typ"]["vce_q2_min"], fine["typ"]["vce_q2_min"] = lo - 0.02, lo + 0.02
    row = [r for r in sim.vce_table(coarse, fine) if r.startswith("| typ | Q2 |")][0]
    assert f"below its least at {sim.TMAX_PS:g} ps, inside at {FINE:g} ps" in row


def test_report_says_not_run_here_without_a_refined_run():
    assert flow.step_words(False).startswith("Step check: not run here")
    assert f"{FINE:g} ps" in flow.step_words(True) and "unmet list" in flow.step_words(True)


# ------------------------------------------------------------------ tran_test counts its points

def test_tran_test_refuses_a_waveform_with_fewer_points_than_its_step_gives(monkeypatch, tmp_path):
    bench = sim.load_bench("fpd_ef")
    seen = {}

    def fake(run, deck, name, timeout=900):
        seen["deck"] = deck
        cols = re.search(r"^wrdata tran.txt (.*)$", deck, re.M).group(1).split()
        tstop = float(re.search(r"^tran \S+ (\S+)p", deck, re.M).group(1))
        n = int(tstop / sim.TMAX_PS) + 1          # the benches' step: too few for the refined one
        with open(run / "tran.txt", "w") as f:
            f.write(" ".join(["time"] + cols) + "\n")
            for i in range(n):
                f.write(" ".join([f"{i * tstop / (n - 1) * 1e-12:.6e}"] + ["1.0"] * len(cols)) + "\n")
        return ""
    monkeypatch.setattr(sim, "_run_ngspice", fake)
    with pytest.raises(ReportError, match=f"fewer than a maximum step of {FINE:g} ps gives"):
        sim.tran_test(REPO / "cells" / "fpd_ef" / "fpd_ef.spice", "typ", bench, run_name="ci-step-count",
                      max_step_ps=FINE)
    assert f" 0 {FINE:g}p\n" in seen["deck"]


# ------------------------------------------------------------------ the study's step check

def _study_with_refined():
    from test_study_sweep import _study
    res = _study()
    assert res["refined_step_ps"] == FINE and set(res["refined"]) == set(study.CELLS)
    return res


def test_study_step_check_finds_one_point_s_move_and_reads_the_unmet_list():
    res = _study_with_refined()
    assert study.judge(res, set()) == []
    p = res["refined"]["fpd_ef"]["extracted"]["slow"]["100f"]
    p["overshoot_mv"] = _past("overshoot_mv", p["overshoot_mv"], -1)[0]
    probs = study.judge(res, set())
    assert len(probs) == 1 and "moved with the solver's step" in probs[0], probs
    assert f"fpd_ef.slow.100f.overshoot_mv: 25 at {sim.TMAX_PS:g} ps vs {p['overshoot_mv']:.4g} at {FINE:g} ps" \
        in probs[0], probs
    assert study.judge(res, {"miss.step.study.fpd_ef.slow.100f.overshoot_mv"}) == []
    row = [r for r in study.table(res) if r.startswith("| slow | 100f | fpd_ef |")][0]
    assert f"({p['overshoot_mv']:.1f} at {FINE:g} ps)" in row
    # a listed row whose figure does not move
    res = _study_with_refined()
    assert any("remove the row" in p for p in study.judge(res, {"miss.step.study.fpd_ef.slow.100f.overshoot_mv"}))


@pytest.mark.parametrize("damage", ["no_refined", "refined_miss", "same_step", "figure_lost", "refined_figure_lost"])
def test_study_step_check_that_cannot_run_fails(damage):
    res = _study_with_refined()
    if damage == "no_refined":
        del res["refined"]["rpd_ef"]["extracted"]["typ"]["pad"]
    elif damage == "refined_miss":
        res["refined"]["rpd_ef"]["extracted"]["typ"]["pad"] = {"miss": "ngspice stopped"}
    elif damage == "same_step":
        res["refined_step_ps"] = sim.TMAX_PS
    elif damage == "figure_lost":
        del res["results"]["rpd_ef"]["extracted"]["typ"]["pad"]["undershoot_mv"]
    else:
        del res["refined"]["rpd_ef"]["extracted"]["typ"]["pad"]["undershoot_mv"]
    probs = study.judge(res, set())
    assert probs, damage
    if damage.endswith("figure_lost"):
        assert any("moved with the solver's step" in p and "rpd_ef.typ.pad.undershoot_mv: " in p and "nan" in p
                   for p in probs), probs


# ------------------------------------------------------------------ the shared case c-vce-step

def test_fixture_is_the_shared_case_byte_for_byte():
    check_fixture_is_shared_case(FIX, SHARED_CASE)


def _case() -> dict:
    """The case's input and its three runs, read from its README."""
    text = (FIX / "README.md").read_text()
    m = re.search(r"X: ([\d.]+) V until ([\d.]+) ps, a linear ramp to ([\d.]+) V from ([\d.]+) to ([\d.]+) ps", text)
    end = re.search(r"the run ends at ([\d.]+) ps", text)
    win = re.search(r"the least of V\(Q1 collector\) - V\(OUT\) from ([\d.]+) to ([\d.]+) ps", text)
    rows = re.findall(r"^\| ([\d.]+)[^|]* \| ([\d.]+) \| ([\d.]+) \|$", text, re.M)
    assert m and end and win and len(rows) == 3, "the case's README is not as read here"
    return {"x": tuple(map(float, m.groups())), "end": float(end.group(1)),
            "window": tuple(map(float, win.groups())),
            "runs": [(float(h), float(v), float(t)) for h, v, t in rows]}


def test_case_reads_as_its_readme_states():
    c = _case()
    assert c["x"] == (2.755, 600.0, 3.135, 600.0, 612.5) and c["end"] == 800.0
    assert [h for h, _, _ in c["runs"]] == [0.5, 0.05, 0.02]
    assert c["runs"][0][0] == sim.TMAX_PS and c["runs"][1][0] == FINE


def _case_pattern(c: dict) -> str:
    """The bench's pattern that makes the case's X: low from the lead to the
    edge, high to the case's end, at the bench's rate; then two low bits
    after the case's end, since the bench's measure needs a falling edge
    too (the run to the case's end is the case's; the least VCE is the
    rising edge's, which the first test checks against the case's values)."""
    ui = 1000.0 / sim.RATE_GBPS
    lows, highs = (c["x"][1] - sim.LEAD_PS) / ui, (c["end"] - c["x"][1]) / ui
    assert lows == int(lows) and highs == int(highs)
    return "0" * int(lows) + "1" * int(highs) + "00"


@pytest.fixture(scope="module")
def case_runs():
    c = _case()
    ext = Path(shared.built("fpd_ef")["ext_spice"])
    bench = sim.load_bench("fpd_ef")
    pattern = _case_pattern(c)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(3) as ex:
        runs = list(ex.map(lambda h: sim.tran_test(ext, "slow", bench, run_name=f"ci-vce-step-{h:g}",
                                                   pattern=pattern, max_step_ps=h),
                           [h for h, _, _ in c["runs"]]))
    return c, runs


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")
def test_case_input_through_the_bench_gives_the_case_s_figures(case_runs):
    c, runs = case_runs
    bench = sim.load_bench("fpd_ef")
    lo, hi = sim.levels(bench, sim.rails(sim.corner("slow")), sim.corner("slow"))
    assert (round(lo, 6), round(hi, 6)) == (c["x"][0], c["x"][2])
    for (h, vce, _t), r in zip(c["runs"], runs):
        assert r["max_step_ps"] == h and r["corner"] == "slow" and r["load"] == sim.PAD
        assert r["vce_q1_min"] == pytest.approx(vce, abs=0.002), (h, r["vce_q1_min"], vce)


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")
def test_case_the_step_check_finds_q1_s_least_vce_moved(case_runs):
    c, runs = case_runs
    rows = sim.step_check({"slow": runs[0]}, {"slow": runs[1]})
    assert "tran.slow.vce_q1_min" in sim.moved(rows)
    # the third run (0.02 ps) moves it further still: the figure has not settled
    a, b, d = (r["vce_q1_min"] for r in runs)
    assert a < b < d
    rel, floor = sim._tol("vce_q1_min")
    assert abs(d - b) > 0 and abs(d - a) > max(rel * d, floor)


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")
def test_the_sign_off_s_step_check_lists_it_and_the_report_and_readme_say_so():
    s = [x for x in shared.signed("fpd_ef")["steps"] if x.name == "sim.step"]
    assert len(s) == 1 and s[0].ok and s[0].listed == 2, s
    assert "listed miss miss.step.fpd_ef.extracted.tran.slow.vce_q1_min" in s[0].detail
    report = (REPO / "cells" / "fpd_ef" / "fpd_ef.report.md").read_text()
    assert re.search(r"^\| slow \| Q1 \| 0\.\d{3} \(0\.\d{3} at 0\.05 ps\) \|", report, re.M)
    readme = (REPO / "README.md").read_text()
    sec = readme[readme.index("## Transient VCE (fig.vce_transient)"):]
    sec = sec[:sec.index("\n## ", 5)]
    assert re.search(r"\| fpd_ef \| slow \| Q1 \| 0\.\d{3} \(0\.\d{3} at 0\.05 ps\) \|", sec)
    assert "c-vce-step" in sec


# ------------------------------------------------------------------ deliberate bugs in a copy

def test_the_bug_patches_are_marked():
    check_patches_marked(PATCHES, BUGS)


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")
@pytest.mark.parametrize("patch", [*BUGS, "control.comment_only.patch"])
def test_a_step_check_bug_in_a_copy_is_refused(tmp_path, patch):
    """The copy's refined runs and step check on the test run's extracted
    fpd_ef at slow, in a process of its own."""
    root = patched_etile(PATCHES / patch, tmp_path / "copy", "sim.py")
    ext = shared.built("fpd_ef")["ext_spice"]
    prog = (
        "import sys, json\n"
        "from pathlib import Path\n"
        "from etile import sim\n"
        f"assert Path(sim.__file__).resolve().parent == Path({str(root / 'etile')!r}).resolve()\n"
        "b = sim.load_bench('fpd_ef')\n"
        f"coarse = {{'slow': sim.tran_test({str(ext)!r}, 'slow', b, run_name='ci-step-bug-coarse')}}\n"
        "try:\n"
        f"    fine = sim.refined_runs({str(ext)!r}, b, corners=('slow',), tag='ci-step-bug')\n"
        "    print(json.dumps(sorted(sim.moved(sim.step_check(coarse, fine)))))\n"
        "except Exception as e:\n"
        "    print('REFUSED', e)\n")
    env = dict(os.environ, PYTHONPATH=str(root), ETILE_CELLS=str(REPO / "cells"), ETILE_SPEC=str(spec.spec_path()),
               ETILE_BUILD=str(tmp_path / "build"))
    r = subprocess.run([sys.executable, "-c", prog], cwd=root, env=env, capture_output=True, text=True,
                       timeout=900)
    assert r.returncode == 0, r.stderr[-2000:]
    out = r.stdout.strip().splitlines()[-1]
    if patch in BUGS:
        assert out.startswith("REFUSED") and BUGS[patch] in out, out
    else:
        assert json.loads(out) == ["tran.slow.vce_q1_min"], out
