"""fig.fpd_vs_rpd (etile/study.py) and proof.ir2_ir1_sweep (etile/sweep.py).

Unit tests feed the measures, derivations and judges synthetic results; the
flow tests run the study (both cells, extracted and schematic, typ and slow,
the pad and every lumped load) and the sweep (fpd_ef with R2 set per point,
extracted and schematic) and judge them.
"""
from __future__ import annotations

import copy
import math
from pathlib import Path

import pytest

from etile import ReportError, flow, shared, sim, study, sweep, unmet

# ------------------------------------------------------------------ study, units


def test_slope_is_ps_per_pf_and_needs_two_finite_points():
    xs = [20, 50, 100, 250, 500]
    assert study.slope_ps_per_pf(xs, [1 + 0.02 * x for x in xs]) == pytest.approx(20.0)
    assert study.slope_ps_per_pf(list(reversed(xs)), [1 + 0.1 * x for x in reversed(xs)]) == pytest.approx(100.0)
    for bad in (([20], [1.0]), (xs, [1, 2, 3, 4, math.inf]), (xs, [1, 2, 3])):
        with pytest.raises(ReportError):
            study.slope_ps_per_pf(*bad)


def test_crossover_each_case():
    xs = [20, 50, 100, 250, 500]
    rpd = [1.0, 2.0, 6.0, 21.0, 47.0]
    # fpd slower at 20 and 50, faster from 100 on: between 50 and 100
    kind, at = study.crossover_ff(xs, [1.5, 2.5, 2.0, 5.0, 10.0], rpd)
    assert kind == "at" and 50 < at < 100
    assert at == pytest.approx(50 + 50 * 0.5 / (0.5 + 4.0))
    assert study.crossover_ff(xs, [0.5, 1.0, 2.0, 5.0, 10.0], rpd) == ("below", 20)
    assert study.crossover_ff(xs, [2.0, 3.0, 7.0, 22.0, 48.0], rpd)[0] == "none"
    # wins, then loses again at the greatest load: no load from which it keeps winning
    assert study.crossover_ff(xs, [0.5, 1.0, 2.0, 5.0, 50.0], rpd)[0] == "none"
    # the cells exchanged: the sign of the question changes the answer
    assert study.crossover_ff(xs, rpd, [0.5, 1.0, 2.0, 5.0, 10.0])[0] == "none"
    with pytest.raises(ReportError):
        study.crossover_ff(xs, [math.nan] * 5, rpd)


def _point(fall=3.0, rise=3.0, scale=1.0):
    f = {k: 1.0 for k in sim.TRAN_FIGURES}
    f.update(rise_delay_ps=rise, fall_delay_ps=fall, rise_time_ps=8.0, fall_time_ps=6.0,
             swing_eye_mv=390.0, swing_settled_mv=395.0, overshoot_mv=25.0, undershoot_mv=50.0,
             ringing_mv=10.0, margin_left_mv=190.0, v_hi=2.4, v_lo=2.0,
             i_vcc_mean_ma=2.2, i_vt_mean_ma=-2.2, i_vt_sunk_ma=2.2, p_cell_mw=7.26)
    return {k: v * scale if k.endswith("_ps") else v for k, v in f.items()}


def _study():
    res = {"cells": list(study.CELLS), "corners": ["typ", "slow"], "loads": list(study.LOADS),
           "results": {}, "dc": {}}
    for cell_, k in zip(study.CELLS, (0.02, 0.1)):
        for which in ("extracted", "schematic"):
            for c in res["corners"]:
                for load in study.LOADS:
                    x = 200.0 if load == "pad" else study.load_value(load) * 1e15
                    res["results"].setdefault(cell_, {}).setdefault(which, {}).setdefault(c, {})[load] = \
                        _point(fall=1 + k * x, rise=1 + 0.02 * x)
    res["derived"] = study.derived(res)
    # the step check's runs of the extracted points: the same figures
    res["max_step_ps"], res["refined_step_ps"] = sim.TMAX_PS, sim.refined_step_ps()
    res["refined"] = {c: {"extracted": copy.deepcopy(res["results"][c]["extracted"])} for c in res["cells"]}
    return res


def test_study_judge_passes_a_whole_result_and_derives_slopes():
    res = _study()
    assert study.judge(res, set()) == []
    s = res["derived"]["slope"]
    assert s["fpd_ef"]["extracted"]["typ"]["fall_ps_per_pf"] == pytest.approx(20.0)
    assert s["rpd_ef"]["extracted"]["slow"]["fall_ps_per_pf"] == pytest.approx(100.0)
    assert res["derived"]["crossover"]["extracted"]["typ"]["fall"] == ("below", 20.0)
    rows = study.table(res)
    assert any("| typ | 500f | rpd_ef | 11.00 / 51.00 |" in r for r in rows)


@pytest.mark.parametrize("damage", ["missing", "nan", "miss", "factor2", "no_point"])
def test_study_judge_fails_a_garbled_or_changed_point(damage):
    """The point is damaged alike in its run and in the step check's run, so
    that the step check sees no move and the gate under test must find it."""
    res = _study()
    for part in ("results", "refined"):
        pts = res[part]["rpd_ef"]["extracted"]["slow"]
        p = pts["100f"]
        if damage == "missing":
            del p["fall_delay_ps"]
        elif damage == "nan":
            p["overshoot_mv"] = math.nan
        elif damage == "miss":
            pts["100f"] = {"miss": "ngspice stopped"}
        elif damage == "factor2":
            p["p_cell_mw"] *= 2
        else:
            del pts["100f"]
    if damage != "no_point":
        res["derived"] = study.derived(res) if damage not in ("missing",) else res["derived"]
    probs = study.judge(res, set())
    assert probs and any("rpd_ef" in p for p in probs), probs
    # (a NaN is no figure at either step: the step check says so too)
    assert damage == "nan" or not any("solver's step" in p for p in probs), probs


def test_study_edge_over_a_bit_is_a_figure_only_when_both_netlists_agree():
    res = _study()
    for which in ("extracted", "schematic"):
        res["results"]["rpd_ef"][which]["slow"]["500f"]["fall_time_ps"] = math.inf
    res["refined"]["rpd_ef"]["extracted"]["slow"]["500f"]["fall_time_ps"] = math.inf
    res["derived"] = study.derived(res)
    assert study.judge(res, set()) == []
    assert any("over a bit" in r for r in study.table(res))
    res["results"]["rpd_ef"]["schematic"]["slow"]["500f"]["fall_time_ps"] = 70.0
    assert study.judge(res, set())


def test_study_plot_writes_png(tmp_path):
    files = study.plot(_study(), tmp_path)
    assert [f.name for f in files] == ["fpd_vs_rpd_extracted_typ.png", "fpd_vs_rpd_extracted_slow.png"]
    for f in files:
        assert f.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and f.stat().st_size > 10000


# ------------------------------------------------------------------ sweep, units

FPD = sim.load_bench("fpd_ef")


def _sweep():
    pts = sweep.points(FPD)
    res = {"cell": "fpd_ef", "role": "r2", "param": "l", "corners": ["typ", "slow"],
           "points": [{"label": lab, "factor": f} for lab, f, _ in pts], "results": {}}
    for which in ("extracted", "schematic"):
        for lab, f, _ in pts:
            for c in res["corners"]:
                dc = {k: 1e-3 for k in sweep.DC_KEYS}
                dc.update(ir2_ir1=0.1 / f, vce_q1=0.5, vce_q2=1.1, i_ef_rel_err=1e-4)
                tr = {k: 5.0 for k in sweep.TRAN_KEYS}
                res["results"].setdefault(which, {}).setdefault(lab, {})[c] = {"dc": dc, "tran": tr}
    return res


def _signoff(res):
    d = res["results"]["extracted"][sweep.label(1.0)]
    out = {}
    for c in res["corners"]:
        out[f"dc.{c}.high"] = dict(d[c]["dc"])
        out[f"tran.{c}"] = dict(d[c]["tran"])
    return {"extracted": out}


def test_sweep_points_hold_the_design_and_set_only_r2():
    pts = sweep.points(FPD)
    assert [f for _, f, _ in pts].count(1.0) == 1 and len(pts) >= 8
    for lab, f, ov in pts:
        assert set(ov) == {"r2"} and set(ov["r2"]) == {"l"}
        assert float(ov["r2"]["l"][:-1]) == pytest.approx(15.2 * f)


def test_sweep_judge_passes_a_whole_result():
    res = _sweep()
    assert sweep.judge(res, _signoff(res)) == []


@pytest.mark.parametrize("damage", ["garbled_point", "nan", "miss", "span_low", "span_high", "design_off",
                                    "ext_vs_sch"])
def test_sweep_judge_fails(damage):
    res = _sweep()
    so = _signoff(res)
    p = res["results"]["extracted"]["l_x0.7"]["slow"]
    if damage == "garbled_point":
        del p["tran"]["fall_time_ps"]
    elif damage == "nan":
        p["dc"]["i_ef_formula"] = math.nan
    elif damage == "miss":
        res["results"]["extracted"]["l_x0.7"]["slow"] = {"miss": "Timestep too small"}
    elif damage == "span_low":
        for w in res["results"].values():
            for pt in w.values():
                pt["typ"]["dc"]["ir2_ir1"] = max(pt["typ"]["dc"]["ir2_ir1"], 0.031)
    elif damage == "span_high":
        for w in res["results"].values():
            for pt in w.values():
                pt["typ"]["dc"]["ir2_ir1"] = min(pt["typ"]["dc"]["ir2_ir1"], 0.49)
    elif damage == "design_off":
        so["extracted"]["tran.typ"]["fall_delay_ps"] *= 2
    else:
        res["results"]["schematic"]["l_x0.3"]["typ"]["tran"]["rise_delay_ps"] *= 2
    assert sweep.judge(res, so)


def test_sweep_miss_listed_on_the_unmet_list_stays_in_and_does_not_fail():
    res = _sweep()
    for w in res["results"].values():
        w["l_x0.7"]["slow"] = {"miss": "Timestep too small"}
    assert sweep.judge(res, _signoff(res), {"miss.sweep.l_x0.7"}) == []
    assert any("did not simulate" in r for r in sweep.table(res))
    assert sweep.judge(res, _signoff(res), set())


def test_sweep_span_is_judged_on_the_least_and_greatest_whatever_the_order():
    res = _sweep()
    res["points"].reverse()
    assert sweep.judge(res, _signoff(res)) == []


# ------------------------------------------------------------------ flow


@pytest.fixture(scope="module")
def study_result():
    nets = {}
    for c in study.CELLS:
        b = shared.built(c)
        nets[c] = {"extracted": Path(b["ext_spice"]), "schematic": flow.schematic(c)}
    return study.run(nets, tag="ci-study")


@pytest.mark.flow
@pytest.mark.xdist_group("study")
@pytest.mark.proves("fig.fpd_vs_rpd")
def test_study_every_point_every_figure_extracted_agrees_with_schematic(study_result):
    probs = study.judge(study_result)
    assert probs == [], "\n".join(probs)
    for c in study.CELLS:
        assert study_result["dc"][c]["extracted"] > 0
    # equal DC current at typ, X high, on the extracted netlists
    a, b = (study_result["dc"][c]["extracted"] for c in study.CELLS)
    assert abs(b / a - 1) <= sim.load_bench("rpd_ef").CURRENT_MATCH_REL
    rows = study.table(study_result)
    assert len([r for r in rows if r.startswith("| typ | ") or r.startswith("| slow | ")]) >= 2 * 6 * 2


@pytest.mark.flow
@pytest.mark.xdist_group("study")
def test_study_garbled_point_output_fails(study_result, tmp_path):
    bad = copy.deepcopy(study_result)
    bad["results"]["fpd_ef"]["extracted"]["typ"]["pad"].pop("undershoot_mv")
    assert study.judge(bad)


@pytest.fixture(scope="module")
def sweep_result():
    b = shared.built("fpd_ef")
    nets = {"extracted": Path(b["ext_spice"]), "schematic": flow.schematic("fpd_ef")}
    res = sweep.run(nets, FPD, tag="ci-sweep")
    # the sign-off's own figures of fpd_ef (this test run's, etile.shared)
    signoff = {k: sim.figures(shared.signed("fpd_ef")["figures"][k], FPD) for k in nets}
    return res, signoff, nets


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")   # reads fpd_ef's shared sign-off (test_cells)
@pytest.mark.proves("proof.ir2_ir1_sweep")
def test_sweep_every_point_design_point_and_span(sweep_result):
    res, signoff, _ = sweep_result
    probs = sweep.judge(res, signoff, unmet.ids())
    assert probs == [], "\n".join(probs)
    assert len(res["points"]) >= 8


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")   # reads fpd_ef's shared sign-off (test_cells)
def test_sweep_point_with_a_garbled_waveform_fails(sweep_result, monkeypatch):
    """One point re-run with its waveform file cut in half before it is read:
    the point is a miss, and the judge fails the sweep."""
    res, signoff, nets = sweep_result
    real = sim.read_wrdata

    def truncated(path, names):
        text = Path(path).read_text()
        Path(path).write_text(text[: len(text) // 2].rsplit("\n", 1)[0][:-3] + "\n")
        return real(path, names)

    monkeypatch.setattr(sim, "read_wrdata", truncated)
    lab, f, ov = next(p for p in sweep.points(FPD) if p[1] == 0.7)
    r = sweep.run_point(nets["extracted"], FPD, "typ", ov, "ci-sweep-garbled")
    assert "miss" in r
    bad = copy.deepcopy(res)
    bad["results"]["extracted"][lab]["typ"] = r
    assert sweep.judge(bad, signoff, set())
