"""ecl_dlatch's timing figures and its fig.kit_compare rows (etile/timing.py).

Unit tests (no ngspice) feed the measures, the setup/hold criterion, the
search, the comparison, the judges and the kit's Liberty look-up synthetic
inputs: each gate just past its limit on each side, garbled and missing
inputs, and every worst/least value on unequal inputs in both orders. The
comparison must catch, on synthetic figure sets, a factor of 2 on each
figure, a swapped edge (rise for fall), a swapped leg (Q for QN) and min for
max.
Flow tests (ngspice): one schematic point per corner (main run, setup/hold
search, ecl_buf's input capacitance; shared by the tests of that corner),
and, once the latch has a layout, the extracted points and their
comparison with the schematic's.
"""
from __future__ import annotations

import copy
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from etile import REPO, EtileError, ReportError, flow, kit, shared, sim, spec, stage, timing, unmet

LEVEL = timing.level_mv()
STEP = timing.SH_STEP_PS
RAMP = timing.ramp_ps()


# ------------------------------------------------------------------ conditions and sources

def test_conditions_come_from_the_specification_and_benches():
    sdc = spec.load()["sdc"]
    assert timing.fanout() == int(sdc["max_fanout"])
    assert timing.check_ps() == pytest.approx(1000.0 / float(sdc["serial_rate_gbps"]))
    assert timing.ramp_ps() == pytest.approx(round(float(sdc["input_transition_ps"]) / 0.8, 1))
    assert LEVEL == sim.load_bench("ecl_buf").STATED_SWING_DIFF_MV / 2
    # the bracket is a whole number of steps either side, on the 0.1 ps grid
    n = 2 * timing.SH_HALF_BRACKET_PS / STEP
    assert n == 2 ** timing.SH_STEPS and abs(STEP * 10 - round(STEP * 10)) < 1e-9
    assert timing.runs_per_point() == 3 + timing.SH_STEPS


def test_pwl_source_corners_and_refusals():
    text = timing.pwl([(100.0, 1), (200.0, 0)], 0, 2.0, 2.4, 12.5)
    assert text == "pwl(0.0p 2 100.0p 2 112.5p 2.4 200.0p 2.4 212.5p 2)"
    with pytest.raises(EtileError, match="already has"):
        timing.pwl([(100.0, 0)], 0, 2.0, 2.4, 12.5)
    with pytest.raises(EtileError, match="grid"):
        timing.pwl([(100.05, 1)], 0, 2.0, 2.4, 12.5)


def test_latch_states_of_the_main_run_cover_every_arc():
    st = timing.latch_states()
    kinds = [(s["kind"], s["q"]) for s in st]
    for want in (("d_q", 1), ("d_q", 0), ("clk_q", 1), ("clk_q", 0), ("hold", 0), ("hold", 1), ("close", 0),
                 ("close", 1)):
        assert want in kinds, want
    # D moves while opaque and Q stays
    for s in st:
        if s["kind"] == "hold":
            assert s["q"] == s["q_before"] and s["d"] != s["q"]


@pytest.mark.parametrize("events, initial, match", [
    (timing.MAIN_EVENTS, {"d": 0, "clk": 0}, "transparent"),
    (((100.0, "d", 0),), {"d": 0, "clk": 1}, "the value it has"),
    (((100.0, "q", 1),), {"d": 0, "clk": 1}, "not"),
])
def test_latch_states_refuse_bad_schedules(events, initial, match):
    with pytest.raises(EtileError, match=match):
        timing.latch_states(events, initial)


def test_netlists_missing_garbled_or_without_a_latch_pin_are_errors(tmp_path):
    text, ports = timing.subckt("ecl_dlatch", None, "t_latch")
    assert text.count(".subckt t_latch") == 1 and [p.upper() for p in ports][:6] == list(timing.LATCH_PINS[:6])
    with pytest.raises(ReportError, match="missing"):
        timing.subckt("ecl_dlatch", tmp_path / "none.spice", "t_latch")
    bad = tmp_path / "ecl_dlatch_pex.spice"
    bad.write_text("* no subcircuit here\nR1 a b 1k\n")
    with pytest.raises(EtileError):
        timing.subckt("ecl_dlatch", bad, "t_latch")
    with pytest.raises(EtileError, match="CLKN"):
        timing.check_latch_ports(["D", "DN", "CLK", "Q", "QN", "VCC", "VT", "VB", "VEE", "SUB"])


# ------------------------------------------------------------------ a synthetic main run

LO, HI = 2.04, 2.42         # L2 levels of the synthetic legs (V)
CLO, CHI = 1.21, 1.59       # L3
PATH_D, PATH_CLK = 4.0, 5.5


def _ramp(t, centre, width, a, b):
    if t <= centre - width / 2:
        return a
    if t >= centre + width / 2:
        return b
    return a + (b - a) * (t - centre + width / 2) / width


def _leg(ts, v0, steps, width):
    """A leg starting at v0, each (centre, new value) a linear ramp of width."""
    out = []
    for t in ts:
        v = v0
        for c, nv in steps:
            if t > c - width / 2:
                v = _ramp(t, c, width, v, nv)
        out.append(v)
    return out


def synth_main(leg_delays: dict, dips: dict | None = None, tstop=timing.MAIN_TSTOP_PS, step=0.1,
               q_wrong_at: float | None = None):
    """Waveforms of copy 0 as measure_main reads them. leg_delays[(kind,
    q_dir)] = (Q leg delay, QN leg delay) from the input's crossing;
    dips: {time: mV taken off Q - QN's magnitude (a triangle 4 ps wide)}."""
    ts = [round(i * step, 6) for i in range(int(tstop / step) + 1)]
    st = timing.latch_states()
    d_steps, c_steps, q_steps, qn_steps = [], [], [], []
    for s in st:
        x = s["t"] + RAMP / 2 + (PATH_D if s["what"] == "d" else PATH_CLK)
        if s["what"] == "d":
            d_steps.append((x, s["value"]))
        else:
            c_steps.append((x, s["value"]))
        if s["kind"] in ("d_q", "clk_q"):
            qd = 1 if s["q"] else -1
            dq, dqn = leg_delays[(s["kind"], qd)]
            q_steps.append((x + dq, HI if s["q"] else LO))
            qn_steps.append((x + dqn, LO if s["q"] else HI))
    d = _leg(ts, LO, [(c, HI if v else LO) for c, v in d_steps], RAMP)
    dn = _leg(ts, HI, [(c, LO if v else HI) for c, v in d_steps], RAMP)
    ck = _leg(ts, CHI, [(c, CHI if v else CLO) for c, v in c_steps], RAMP)
    ckn = _leg(ts, CLO, [(c, CLO if v else CHI) for c, v in c_steps], RAMP)
    q = _leg(ts, LO, q_steps, 4.0)
    qn = _leg(ts, HI, qn_steps, 4.0)
    for tc, mv in (dips or {}).items():
        side = 1 if q[ts.index(round(tc, 1))] > qn[ts.index(round(tc, 1))] else -1
        q = [v - side * max(0.0, 1 - abs(t - tc) / 2) * mv / 1e3 for t, v in zip(ts, q)]
    if q_wrong_at is not None:
        q = [(LO if v > (LO + HI) / 2 else HI) if abs(t - q_wrong_at) < 5 else v for t, v in zip(ts, q)]
    w = {"time": [t * 1e-12 for t in ts], "v(d_0)": d, "v(dn_0)": dn, "v(clk_0)": ck, "v(clkn_0)": ckn,
         "v(q_0)": q, "v(qn_0)": qn, "i(vccd)": [-4.2e-3] * len(ts), "i(vtd)": [2.27e-3] * len(ts),
         "i(veed)": [1.93e-3] * len(ts), "i(vbd)": [1e-5] * len(ts)}
    return ts, w


DELAYS = {("d_q", 1): (4.4, 4.9), ("d_q", -1): (5.7, 5.2), ("clk_q", 1): (5.0, 6.1), ("clk_q", -1): (7.6, 6.8)}


def test_measure_main_finds_each_planted_delay():
    ts, w = synth_main(DELAYS)
    m = timing.measure_main(ts, w, sim.rails(sim.corner("typ")), LEVEL)
    for g in ("clk_q", "d_q"):
        up, dn = DELAYS[(g, 1)], DELAYS[(g, -1)]
        assert m[g]["q"]["rise_delay_ps"] == pytest.approx(up[0], abs=0.02)
        assert m[g]["q"]["fall_delay_ps"] == pytest.approx(dn[0], abs=0.02)
        assert m[g]["qn"]["fall_delay_ps"] == pytest.approx(up[1], abs=0.02)
        assert m[g]["qn"]["rise_delay_ps"] == pytest.approx(dn[1], abs=0.02)
        # the legs' ramps overlap: Q - QN crosses zero midway between their centres
        assert m[g]["diff"]["rise_delay_ps"] == pytest.approx(sum(up) / 2, abs=0.02)
        assert m[g]["diff"]["fall_delay_ps"] == pytest.approx(sum(dn) / 2, abs=0.02)
        legs = [*up, *dn]
        assert m[g]["worst"]["leg_delay_ps_max"] == pytest.approx(max(legs), abs=0.02)
        assert m[g]["worst"]["leg_delay_ps_min"] == pytest.approx(min(legs), abs=0.02)
    assert m["path_d_ps"] == pytest.approx(PATH_D, abs=0.02)
    assert m["path_clk_fall_ps"] == pytest.approx(PATH_CLK, abs=0.02)
    assert m["hold_min_mv"] == pytest.approx((HI - LO) * 1e3, abs=0.5)
    p = timing.main_power(ts, w, sim.rails(sim.corner("typ")))
    assert p["p_cell_mw"] == pytest.approx(3.3 * 4.2) and p["i_vt_sunk_ma"] == pytest.approx(2.27)
    assert p["i_tail_ma"] == pytest.approx(1.92)


@pytest.mark.parametrize("kind", ["hold", "close"])
def test_measure_main_reports_the_dip_of_a_held_value(kind):
    t_dip = next(s["t"] for s in timing.latch_states() if s["kind"] == kind) + 40
    ts, w = synth_main(DELAYS, dips={t_dip: 90.0})
    m = timing.measure_main(ts, w, sim.rails(sim.corner("typ")), LEVEL)
    assert m[f"{kind}_min_mv"] == pytest.approx((HI - LO) * 1e3 - 90.0, abs=0.5)
    other = "close" if kind == "hold" else "hold"
    assert m[f"{other}_min_mv"] == pytest.approx((HI - LO) * 1e3, abs=0.5)


def test_group_worst_and_least_each_order():
    up = {"diff": 6.0, "q": 5.0, "qn": 7.0}
    dn = {"diff": 6.5, "q": 8.0, "qn": 4.0}
    for a, b in ((up, dn), (dn, up)):
        g = timing.group_figures({1: a, -1: b})
        assert g["worst"]["diff_delay_ps_max"] == max(a["diff"], b["diff"])
        assert g["worst"]["diff_delay_ps_min"] == min(a["diff"], b["diff"])
        assert g["worst"]["leg_delay_ps_max"] == 8.0 and g["worst"]["leg_delay_ps_min"] == 4.0
        assert g["q"]["rise_delay_ps"] == a["q"] and g["qn"]["rise_delay_ps"] == b["qn"]
    with pytest.raises(ReportError, match="Q-rising and a Q-falling"):
        timing.group_figures({1: up})


def test_measure_main_refuses_a_wrong_value_a_missing_edge_and_a_short_wave():
    r = sim.rails(sim.corner("typ"))
    # Q inverted around the end of the second event's window (200 ps): the function's value not there
    ts, w = synth_main(DELAYS, q_wrong_at=300.0)
    with pytest.raises(ReportError, match="latch's function"):
        timing.measure_main(ts, w, r, LEVEL)
    # an output that never moves: no crossing after the first D edge
    ts, w = synth_main(DELAYS)
    w2 = dict(w, **{"v(q_0)": [LO] * len(ts), "v(qn_0)": [HI] * len(ts)})
    with pytest.raises(ReportError):
        timing.measure_main(ts, w2, r, LEVEL)
    # the waveform ends early
    n = len(ts) // 2
    with pytest.raises(ReportError, match="ends at"):
        timing.measure_main(ts[:n], {k: v[:n] for k, v in w.items()}, r, LEVEL)


def test_truncated_waveform_file_is_an_error(tmp_path):
    cols = timing.copy_cols(0)
    f = tmp_path / "wave.txt"
    f.write_text("time " + " ".join(cols) + "\n" + "0 " + " ".join("1" for _ in cols) + "\n1e-12 1 2\n")
    with pytest.raises(ReportError):
        sim.read_wrdata(f, cols)


# ------------------------------------------------------------------ the setup/hold criterion

def _dq(ts, pieces):
    """Q - QN (mV): piecewise linear through (time, mV) points, flat outside."""
    out = []
    for t in ts:
        if t <= pieces[0][0]:
            out.append(pieces[0][1])
            continue
        for (a, va), (b, vb) in zip(pieces, pieces[1:]):
            if a <= t <= b:
                out.append(va + (vb - va) * (t - a) / (b - a))
                break
        else:
            out.append(pieces[-1][1])
    return out


TS = [i * 0.1 for i in range(1801)]
CHECK = timing.check_ps()
TX = 70.0


def test_classify_captures_keeps_and_fails():
    # captured: from -360 through zero at 75 ps, 300 mV at 80, on to 370
    got = timing.classify(TS, _dq(TS, [(0, -360), (70, -360), (80, LEVEL), (90, 370)]), 1, LEVEL, TX, CHECK)
    assert got["outcome"] == "new"
    got = timing.classify(TS, _dq(TS, [(0, -360), (70, -360), (80, LEVEL), (90, 370)]), 0, LEVEL, TX, CHECK)
    assert got["outcome"] == "old"          # the same wave is the old value of a falling D edge
    got = timing.classify(TS, _dq(TS, [(0, -360), (180, -360)]), 1, LEVEL, TX, CHECK)
    assert got["outcome"] == "old"


@pytest.mark.parametrize("late, outcome", [(-0.2, "new"), (0.2, "fail")])
def test_classify_decision_just_each_side_of_the_check_time(late, outcome):
    # below half the level for the last time at TX + CHECK + late, the level 1 ps later at most
    t_dec = TX + CHECK + late
    w = _dq(TS, [(0, -360), (60, -360), (t_dec - 5, LEVEL / 2 - 20), (t_dec, LEVEL / 2), (t_dec + 0.05, LEVEL),
                 (t_dec + 5, 360)])
    got = timing.classify(TS, w, 1, LEVEL, TX, CHECK)
    assert got["outcome"] == outcome
    assert got["decided_ps"] == pytest.approx(CHECK + late, abs=0.15)


@pytest.mark.parametrize("late, outcome", [(-0.2, "new"), (0.2, "fail")])
def test_classify_level_reached_just_each_side_of_the_check_time(late, outcome):
    t_lvl = TX + CHECK + late
    w = _dq(TS, [(0, -360), (70, -360), (72, LEVEL / 2 + 1), (t_lvl, LEVEL), (t_lvl + 5, 360)])
    assert timing.classify(TS, w, 1, LEVEL, TX, CHECK)["outcome"] == outcome


@pytest.mark.parametrize("end, outcome", [(LEVEL + 1, "new"), (LEVEL - 1, "fail")])
def test_classify_end_value_just_each_side_of_the_level(end, outcome):
    w = _dq(TS, [(0, -360), (70, -360), (80, LEVEL + 60), (150, LEVEL + 60), (170, end)])
    assert timing.classify(TS, w, 1, LEVEL, TX, CHECK)["outcome"] == outcome


@pytest.mark.parametrize("dip, outcome", [(LEVEL / 2 + 1, "new"), (LEVEL / 2 - 1, "fail")])
def test_classify_a_later_dip_just_each_side_of_half_the_level(dip, outcome):
    w = _dq(TS, [(0, -360), (70, -360), (80, 360), (120, 360), (125, dip), (130, 360)])
    got = timing.classify(TS, w, 1, LEVEL, TX, CHECK)
    assert got["outcome"] == outcome
    assert got["margin_mv"] == pytest.approx(dip, abs=0.5)


def test_classify_refuses_a_check_time_outside_the_run_and_bad_columns():
    with pytest.raises(ReportError, match="outside"):
        timing.classify(TS, [0.0] * len(TS), 1, LEVEL, 170.0, CHECK)
    with pytest.raises(ReportError, match="unequal"):
        timing.classify(TS, [0.0] * 10, 1, LEVEL, TX, CHECK)


# ------------------------------------------------------------------ the search

def _runner(s0: dict, h0: dict, offset: float = 1.5, calls: list | None = None, flip: float | None = None):
    """Trials by rule: per edge, 'new' for delta <= s0, 'old' for delta >= h0,
    'fail' between; setup at the pins = offset - delta. flip: a delta whose
    outcome is the wrong one (not monotonic)."""
    def run(trials):
        if calls is not None:
            calls.append(list(trials))
        out = []
        for e, d in trials:
            o = "new" if d <= s0[e] else ("old" if d >= h0[e] else "fail")
            if flip is not None and abs(d - flip) < 1e-9:
                o = "old" if o == "new" else "new"
            out.append({"edge": e, "delta_ps": d, "setup_ps": offset - d, "outcome": o, "margin_mv": 300.0})
        return out
    return run


@pytest.mark.parametrize("s0, h0", [({"rise": -0.37, "fall": 0.91}, {"rise": 0.44, "fall": 2.03}),
                                    ({"rise": 0.91, "fall": -0.37}, {"rise": 2.03, "fall": 0.44}),
                                    ({"rise": 0.05, "fall": 0.05}, {"rise": 0.05, "fall": 0.05})])
def test_search_finds_each_boundary_to_a_step_in_a_bounded_count(s0, h0):
    calls: list = []
    centre = 1.5
    res = timing.search(centre, _runner(s0, h0, calls=calls))
    assert len(calls) == res["decks"] <= 1 + timing.SH_STEPS
    for e in timing.SH_EDGES:
        r = res[e]
        # setup: a capturing delta within a step below the boundary; hold: a keeping delta within a step above
        assert s0[e] - STEP - 1e-9 <= r["setup_delta_ps"] <= s0[e] + 1e-9
        assert h0[e] - 1e-9 <= r["hold_delta_ps"] <= h0[e] + STEP + 1e-9
        assert r["setup_ps"] == pytest.approx(1.5 - r["setup_delta_ps"])
        assert r["hold_ps"] == pytest.approx(r["hold_delta_ps"] - 1.5)
        assert r["setup_fail_ps"] < r["setup_ps"] and r["hold_fail_ps"] < r["hold_ps"]
    f = timing.sh_figures(res)
    for g, key in (("setup", "setup_ps"), ("hold", "hold_ps")):
        vals = [res["rise"][key], res["fall"][key]]
        assert f[g]["worst_time_ps"] == max(vals) and f[g]["least_time_ps"] == min(vals)


@pytest.mark.parametrize("s0, h0, match", [
    ({"rise": -20.0, "fall": 0.0}, {"rise": 0.5, "fall": 0.5}, "setup beyond the bracket"),
    ({"rise": 0.0, "fall": 0.0}, {"rise": 0.5, "fall": 20.0}, "hold beyond the bracket"),
])
def test_search_refuses_a_boundary_outside_the_bracket(s0, h0, match):
    with pytest.raises(ReportError, match=match):
        timing.search(1.5, _runner(s0, h0))


def test_search_refuses_outcomes_not_monotonic():
    # the centre (1.5) fails; the next setup point (-4.9) answers 'old' where it should capture
    with pytest.raises(ReportError, match="not monotonic"):
        timing.search(1.5, _runner({"rise": 0.0, "fall": 0.0}, {"rise": 3.0, "fall": 3.0}, flip=-4.9))


def test_search_refuses_results_that_do_not_answer_the_trials():
    def short(trials):
        return _runner({"rise": 0.0, "fall": 0.0}, {"rise": 0.5, "fall": 0.5})(trials)[:-1]

    def wrong(trials):
        out = _runner({"rise": 0.0, "fall": 0.0}, {"rise": 0.5, "fall": 0.5})(trials)
        out[0]["edge"] = "fall" if out[0]["edge"] == "rise" else "rise"
        return out

    for bad in (short, wrong):
        with pytest.raises(ReportError, match="trial result"):
            timing.search(1.5, bad)


# ------------------------------------------------------------------ the comparison

def _figs(scale=1.0):
    def grp(up_d, dn_d, q, qn):
        g = timing.group_figures({1: {"diff": up_d, "q": q[0], "qn": qn[1]}, -1: {"diff": dn_d, "q": q[1], "qn": qn[0]}})
        return g
    out = {}
    for c, k in (("typ", 1.0), ("slow", 1.4)):
        out[c] = {"clk_q": grp(6.6 * k, 7.9 * k, (5.0 * k, 8.6 * k), (4.2 * k, 9.5 * k)),
                  "d_q": grp(5.7 * k, 4.6 * k, (4.4 * k, 6.7 * k), (3.5 * k, 7.8 * k)),
                  "setup": {"rise_time_ps": 1.3 * k, "fall_time_ps": 2.2 * k},
                  "hold": {"rise_time_ps": -0.9 * k, "fall_time_ps": 0.7 * k},
                  "power": {"p_cell_mw": 13.9 / k, "i_vcc_ma": 4.2 / k, "i_vt_sunk_ma": 2.27, "i_tail_ma": 1.93 / k,
                            "p_static_mw": 13.7 / k}}
        for g in ("setup", "hold"):
            d = out[c][g]
            d["worst_time_ps"] = max(d["rise_time_ps"], d["fall_time_ps"])
            d["least_time_ps"] = min(d["rise_time_ps"], d["fall_time_ps"])
    return out


def _bad(rows):
    return [r[0] for r in rows if not r[3]]


def set_key(figs: dict, key: str, value) -> None:
    """figs at the flattened key 'a.b.c' set to value."""
    node = figs
    parts = key.split(".")
    for p in parts[:-1]:
        node = node[p]
    node[parts[-1]] = value


def factor_missed(compare, figs: dict, factors=(2.0, 0.5), floor: float = 0.0) -> list:
    """(key, factor) of each figure that, times factor in one set, compare
    does not catch in either order of the sets; figures within floor of zero
    left out (a factor on them stays inside the delay floor)."""
    missed = []
    for key, v in sim.flatten(figs).items():
        if abs(v) <= floor:
            continue
        for f in factors:
            b = copy.deepcopy(figs)
            set_key(b, key, v * f)
            if not (_bad(compare(figs, b)) and _bad(compare(b, figs))):
                missed.append((key, f))
    return missed


def test_compare_passes_equal_and_close_figures():
    a = _figs()
    assert _bad(timing.compare(a, copy.deepcopy(a))) == []
    b = copy.deepcopy(a)
    b["typ"]["clk_q"]["q"]["rise_delay_ps"] *= 1.1          # 10 %: inside the delay tolerance
    b["typ"]["power"]["p_cell_mw"] *= 1.02                  # 2 %: inside the power tolerance
    assert _bad(timing.compare(a, b)) == []


def test_compare_catches_a_factor_of_two_on_every_figure():
    assert factor_missed(timing.compare, _figs()) == []


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("group, part", [("clk_q", "diff"), ("clk_q", "q"), ("clk_q", "qn"), ("d_q", "diff"),
                                         ("d_q", "q"), ("d_q", "qn"), ("setup", None), ("hold", None)])
def test_compare_catches_a_swapped_edge(corner, group, part):
    a = _figs()
    b = copy.deepcopy(a)
    node = b[corner][group] if part is None else b[corner][group][part]
    r, f = ("rise_time_ps", "fall_time_ps") if part is None else ("rise_delay_ps", "fall_delay_ps")
    node[r], node[f] = node[f], node[r]
    assert _bad(timing.compare(b, a)), (corner, group, part)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("group", ["clk_q", "d_q"])
def test_compare_catches_a_swapped_leg(corner, group):
    a = _figs()
    b = copy.deepcopy(a)
    b[corner][group]["q"], b[corner][group]["qn"] = b[corner][group]["qn"], b[corner][group]["q"]
    rows = timing.compare(b, a)
    assert _bad(rows), (corner, group)
    assert any("q_minus_qn" in k for k in _bad(rows)), _bad(rows)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("group, hi, lo", [("clk_q", "diff_delay_ps_max", "diff_delay_ps_min"),
                                           ("clk_q", "leg_delay_ps_max", "leg_delay_ps_min"),
                                           ("d_q", "diff_delay_ps_max", "diff_delay_ps_min"),
                                           ("d_q", "leg_delay_ps_max", "leg_delay_ps_min"),
                                           ("setup", "worst_time_ps", "least_time_ps"),
                                           ("hold", "worst_time_ps", "least_time_ps")])
def test_compare_catches_min_for_max(corner, group, hi, lo):
    a = _figs()
    for which in ("extracted", "schematic"):
        b = copy.deepcopy(a)
        node = b[corner][group]["worst"] if group in ("clk_q", "d_q") else b[corner][group]
        node[hi], node[lo] = node[lo], node[hi]
        rows = timing.compare(b, a) if which == "extracted" else timing.compare(a, b)
        assert _bad(rows), (corner, group, which)


def test_compare_catches_a_least_above_the_worst_inside_the_tolerance():
    a = _figs()
    for g in ("setup", "hold"):
        a["typ"][g].update(rise_time_ps=1.30, fall_time_ps=1.32, worst_time_ps=1.32, least_time_ps=1.30)
    for g in ("setup", "hold"):
        b = copy.deepcopy(a)
        b["typ"][g]["least_time_ps"] = 1.37          # above the worst by 0.05 ps, moved by 0.07: inside the tolerance
        bad = _bad(timing.compare(b, a))
        assert bad == [f"typ.{g}.least_above_worst_a"], bad
        bad = _bad(timing.compare(a, b))
        assert bad == [f"typ.{g}.least_above_worst_b"], bad


def test_compare_verdict_listed_misses_and_stale_rows():
    a = _figs()
    b = copy.deepcopy(a)
    b["typ"]["clk_q"]["q"]["rise_delay_ps"] *= 1.3
    rows = timing.compare(b, a)
    bad = _bad(rows)
    assert bad == ["typ.clk_q.q.rise_delay_ps"]
    probs, misses = timing.compare_verdict(rows, listed=set())
    assert len(probs) == 1 and not misses
    listed = {timing.MISS_PREFIX + "typ.clk_q.q.rise_delay_ps"}
    probs, misses = timing.compare_verdict(rows, listed=listed)
    assert probs == [] and len(misses) == 1
    # the row stays after the figure agrees again, or names no figure: the row must go
    probs, _ = timing.compare_verdict(timing.compare(a, a), listed=listed)
    assert probs and "remove the row" in probs[0]
    probs, _ = timing.compare_verdict(rows, listed=listed | {timing.MISS_PREFIX + "typ.nothing"})
    assert len(probs) == 1 and "typ.nothing" in probs[0]


# ------------------------------------------------------------------ the judges

def _point(tail=None, corner="typ"):
    f = _figs()[corner]
    bm = sim.load_bench("bias_mirror")
    main = {g: copy.deepcopy(f[g]) for g in ("clk_q", "d_q", "setup", "hold", "power")}
    main["power"]["i_tail_ma"] = bm.STATED_TAIL_MA[corner] if tail is None else tail
    main.update(hold_min_mv=330.0, close_min_mv=205.0)
    return {"main": main, "cin": {"c_in_ff": 8.0}, "runs": ["r"] * 10, "setup_hold": {}}


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_judge_tail_just_each_side_of_the_tolerance(corner):
    bm = sim.load_bench("bias_mirror")
    stated, tol = bm.STATED_TAIL_MA[corner], bm.TAIL_TOL_REL
    for sign in (1, -1):
        assert timing.judge_tail("x", stated * (1 + sign * tol * 0.999), corner) == []
        assert timing.judge_tail("x", stated * (1 + sign * tol * 1.001), corner) != []


def garbled_judged(exp, point: dict, cases) -> list:
    """The cases ((path into the point's main figures, bad value or None to
    delete), ...) that exp.judge_figures lets pass (it must pass none); and
    a point without figures."""
    passed = [] if exp.judge_figures("x", {}) else ["no figures"]
    for path, bad in cases:
        p = copy.deepcopy(point)
        node = p["main"]
        for k in path[:-1]:
            node = node[k]
        if bad is None:
            del node[path[-1]]
        else:
            node[path[-1]] = bad
        if not exp.judge_figures("x", p):
            passed.append(path)
    return passed


def test_judge_figures_refuses_missing_garbled_and_non_positive():
    assert timing.judge_figures("x", _point()) == []
    assert garbled_judged(timing, _point(), (
        (("clk_q", "q", "rise_delay_ps"), None), (("d_q", "diff", "fall_delay_ps"), float("nan")),
        (("clk_q", "worst", "leg_delay_ps_max"), -1.0), (("setup", "rise_time_ps"), "1.2"),
        (("power", "p_cell_mw"), 0.0), (("hold_min_mv",), float("inf")))) == []


def result_of(cell: str, points: dict, kit_ok: bool = True) -> dict:
    """A schematic-only study result of points {corner: point} with its kit rows (or their errors)."""
    res = {"cell": cell, "corners": ["typ", "slow"], "netlists": {"schematic": {}},
           "results": {"schematic": points}, "errors": []}
    res["kit_compare"] = {c: ({"ours": {}, "kit": {}} if kit_ok else {"error": "no kit"}) for c in res["corners"]}
    return res


def gates_missed(exp, point) -> list[str]:
    """judge()'s gates (exp's result of point(tail=..., corner=...) points)
    that a whole good result fails or a failing variant passes: a tail
    current off its stated value, a point missing, a kit row not made."""
    def res(points=None, kit_ok=True):
        return result_of(exp.CELL, points or {"typ": point(), "slow": point(corner="slow")}, kit_ok)
    out = [] if timing.judge(res(), set(), exp) == [] else ["good result fails"]
    for name, r, word in (("tail", res({"typ": point(tail=1.0), "slow": point(corner="slow")}), "tail"),
                          ("missing point", res({"typ": point()}), "no result"),
                          ("kit row", res(kit_ok=False), "kit_compare")):
        if not any(word in p for p in timing.judge(r, set(), exp)):
            out.append(name)
    return out


def _res(points=None, kit_ok=True):
    return result_of(timing.CELL, points or {"typ": _point(), "slow": _point(corner="slow")}, kit_ok)


def test_judge_a_whole_result_and_each_gate():
    assert gates_missed(timing, _point) == []
    r = _res()
    r["errors"] = ["schematic slow: boom"]
    assert "schematic slow: boom" in timing.judge(r, listed=set())


def test_judge_fails_a_comparison_that_differs():
    r = _res()
    r["netlists"] = {"extracted": {}, "schematic": {}}
    r["results"]["extracted"] = copy.deepcopy(r["results"]["schematic"])
    r["results"]["extracted"]["typ"]["main"]["clk_q"]["q"]["rise_delay_ps"] *= 2
    r["compare"] = [list(x) for x in timing.compare(timing.figures(r, "extracted"), timing.figures(r, "schematic"))]
    assert any("clk_q.q.rise_delay_ps" in p for p in timing.judge(r, listed=set()))


# ------------------------------------------------------------------ the kit

# the units and templates of the small libraries of the kit reader's tests
# (a two-by-three delay and power table, a one-index power table)
LIB_HEAD = """  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  lu_table_template (T2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.005, 0.009");
  }
  power_lut_template (P2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.005, 0.009");
  }
  power_lut_template (P1) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03");
  }
"""


def small_lib(name: str, cell: str) -> str:
    """A small Liberty library `name` of LIB_HEAD and one cell group's text."""
    return f"/* a small library for the reader's tests */\nlibrary ({name}) {{\n{LIB_HEAD}{cell}}}\n"


LATCH_LIB = small_lib("tiny_latch", """  cell (tiny_dl) {
    area : 30;
    cell_leakage_power : 100;
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "D";
        cell_rise (T2x3) { values ("9, 9, 9", "9, 9, 9"); }
        cell_fall (T2x3) { values ("9, 9, 9", "9, 9, 9"); }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (T2x3) { values ("0.10, 0.12, 0.14", "0.20, 0.22, 0.24"); }
        cell_fall (T2x3) { values ("0.11, 0.13, 0.15", "0.21, 0.23, 0.25"); }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (P2x3) { values ("0.010, 0.010, 0.010", "0.014, 0.014, 0.014"); }
        fall_power (P2x3) { values ("0.006, 0.006, 0.006", "0.010, 0.010, 0.010"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (P2x3) { values ("9, 9, 9", "9, 9, 9"); }
        fall_power (P2x3) { values ("9, 9, 9", "9, 9, 9"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        when : "!GATE";
        rise_power (P1) { values ("9, 9"); }
        fall_power (P1) { values ("9, 9"); }
      }
      internal_power () {
        rise_power (P1) { values ("0.001, 0.003"); }
        fall_power (P1) { values ("0.003, 0.005"); }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      internal_power () {
        rise_power (P1) { values ("0.004, 0.006"); }
        fall_power (P1) { values ("0.002, 0.004"); }
      }
    }
  }
""")


def test_kit_latch_figures_on_a_small_library():
    lib = stage.parse_liberty(LATCH_LIB, "tiny_latch.lib")
    # 20 ps and 5 fF: the middle of index_1, a point of index_2
    f = timing.kit_latch_figures(lib, "tiny_dl", 20.0, 5.0, 1.0)
    assert f["rise_delay_ps"] == pytest.approx(170.0) and f["fall_delay_ps"] == pytest.approx(180.0)
    assert f["delay_ps"] == pytest.approx(175.0)
    # pJ (pF V^2) -> fJ: Q 12 / 8, GATE 5 / 3, D 2 / 4
    assert f["e_q_rise_fj"] == pytest.approx(12.0) and f["e_q_fall_fj"] == pytest.approx(8.0)
    assert f["e_clk_rise_fj"] == pytest.approx(5.0) and f["e_clk_fall_fj"] == pytest.approx(3.0)
    assert f["e_d_rise_fj"] == pytest.approx(2.0) and f["e_d_fall_fj"] == pytest.approx(4.0)
    assert f["e_period_fj"] == pytest.approx(10.0 + 8.0 + 3.0)
    assert f["p_internal_mw"] == pytest.approx(21e-15 * 1e9 * 1e3)
    assert f["p_load_mw"] == pytest.approx(5e-15 * 1.44 * 1e9 / 2 * 1e3)
    assert f["leakage_mw"] == pytest.approx(100e-12 * 1e3)
    assert f["power_mw"] == pytest.approx(f["p_internal_mw"] + f["p_load_mw"] + f["leakage_mw"])
    assert f["pdp_fj"] == pytest.approx(f["power_mw"] * f["delay_ps"])
    r = timing.kit_ranges(lib, "tiny_dl")
    assert r["slew_ps"] == pytest.approx((10.0, 30.0)) and r["load_ff"] == pytest.approx((1.0, 9.0))


@pytest.mark.parametrize("slew, load", [(9.9, 5.0), (30.1, 5.0), (20.0, 0.9), (20.0, 9.1)])
def test_kit_latch_look_up_refuses_a_point_outside_the_tables(slew, load):
    lib = stage.parse_liberty(LATCH_LIB, "tiny_latch.lib")
    with pytest.raises(ReportError, match="outside"):
        timing.kit_latch_figures(lib, "tiny_dl", slew, load, 1.0)


@pytest.mark.parametrize("damage, match", [
    (('      internal_power () {\n        rise_power (P1) { values ("0.004, 0.006"); }',
      '      internal_power () {\n        when : "D";\n        rise_power (P1) { values ("0.004, 0.006"); }'),
     "without 'when'"),
    (('        related_pin : "GATE";\n        timing_type', '        related_pin : "D";\n        timing_type'),
     "timing groups"),
    (('cell (tiny_dl)', 'cell (other_dl)'), "no cell"),
    (('    cell_leakage_power : 100;\n', ''), "cell_leakage_power"),
    (('fall_power (P1) { values ("0.003, 0.005"); }', 'fall_power (P1) { values ("0.003"); }'), "values"),
    (('pin (GATE)', 'pin (CLK)'), "GATE"),
])
def test_kit_latch_look_up_refuses_a_garbled_library(damage, match):
    text = LATCH_LIB.replace(*damage)
    assert text != LATCH_LIB
    lib = stage.parse_liberty(text, "tiny_latch.lib")
    with pytest.raises(ReportError, match=match):
        timing.kit_latch_figures(lib, "tiny_dl", 20.0, 5.0, 1.0)


def test_linear_each_side_and_at_the_points():
    assert timing.linear([1.0, 2.0, 4.0], [10.0, 20.0, 0.0], 3.0, "t") == pytest.approx(10.0)
    assert timing.linear([1.0, 2.0, 4.0], [10.0, 20.0, 0.0], 4.0, "t") == pytest.approx(0.0)
    assert timing.linear([1.0, 2.0, 4.0], [10.0, 20.0, 0.0], 1.0, "t") == pytest.approx(10.0)
    for x in (0.999, 4.001, float("nan")):
        with pytest.raises(ReportError, match="outside"):
            timing.linear([1.0, 2.0, 4.0], [10.0, 20.0, 0.0], x, "t")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_the_kit_latch_read_at_a_table_point_of_the_kit_s_liberty(corner):
    path = kit.kit_root() / timing.KIT_LIBERTY[corner]
    lib = stage.read_liberty(path)
    t = stage._one_table(lib, timing.kit_arc(lib, timing.KIT_CELL)["timing"], "cell_rise", "x")
    u = stage.liberty_units(lib)
    x, y = t.index_1[0], t.index_2[1]          # the least transition, the second load: a table point
    f = timing.kit_latch_figures(lib, timing.KIT_CELL, x * u["time_s"] * 1e12, y * u["cap_f"] * 1e15, 1.0)
    assert f["rise_delay_ps"] == pytest.approx(t.values[0][1] * u["time_s"] * 1e12)


def test_the_slow_liberty_is_the_1p2v_family_s_slow_file_at_the_slow_corner_s_temperature():
    lib = stage.read_liberty(kit.kit_root() / timing.KIT_LIBERTY["slow"])
    typ = stage.read_liberty(kit.kit_root() / timing.KIT_LIBERTY["typ"])
    assert float(lib.attrs["nom_temperature"]) == sim.corner("slow").temp_c
    assert float(lib.attrs["nom_voltage"]) < float(typ.attrs["nom_voltage"])


def kit_res(point: dict, c_in: float = 8.0, corner: str = "typ") -> dict:
    """A result holding point (one ecl_buf input of c_in fF) as the schematic's at corner, for kit_compare."""
    p = copy.deepcopy(point)
    p["cin"] = {"c_in_ff": c_in}
    return {"results": {"schematic": {corner: p}}}


def _kit_res(c_in=8.0, corner="typ"):
    return kit_res(_point(corner=corner), c_in, corner)


def kit_errors_missed(exp, res, tmp_path) -> list[str]:
    """exp.kit_compare's errors that do not come: a load outside the kit's
    tables (a listed error, 'not looked up' in the table), a Liberty or
    LEF file missing (an error)."""
    out = []
    big = copy.deepcopy(res)
    for f in big["results"]["schematic"].values():
        f["cin"]["c_in_ff"] = 100.0
    kc = exp.kit_compare(big, "schematic", "typ", size=(1.0, 1.0, "LEF"))
    if "outside" not in kc.get("error", "") or "not looked up" not in exp.kit_table(kc):
        out.append("load outside the tables")
    for what, kw in (("Liberty", {"lib_path": tmp_path / "none.lib"}), ("LEF", {"kit_lef": tmp_path / "none.lef"})):
        try:
            exp.kit_compare(res, "schematic", "typ", size=(1.0, 1.0, "x"), **kw)
            out.append(f"{what} missing")
        except ReportError as e:
            if "missing" not in str(e):
                out.append(f"{what} missing: {e}")
    return out


def test_kit_compare_reads_the_kit_at_its_least_transition_where_the_sdc_s_is_below(monkeypatch):
    size = (70.08, 20.16, "LEF")
    kc = timing.kit_compare(_kit_res(), "schematic", "typ", size=size)
    least = kc["kit_table_ranges"]["slew_ps"][0]
    sdc = float(spec.load()["sdc"]["input_transition_ps"])
    assert kc["slew_ps"] == sdc and kc["kit_slew_ps"] == max(sdc, least)
    assert ("slew_note" in kc) is (sdc < least)
    assert kc["load_ff"] == pytest.approx(timing.fanout() * 8.0)
    assert kc["kit"]["load_ff"] == pytest.approx(timing.fanout() * 8.0)
    assert kc["kit_one_input"]["load_ff"] == pytest.approx(8.0)
    assert kc["ours"]["delay_ps"] == pytest.approx((6.6 + 7.9) / 2)
    assert kc["ours"]["area_um2"] == pytest.approx(70.08 * 20.16)
    # the other order: a transition above the tables' least is read as it is
    real = timing._sdc
    monkeypatch.setattr(timing, "_sdc", lambda k: least + 5.0 if k == "input_transition_ps" else real(k))
    kc = timing.kit_compare(_kit_res(), "schematic", "typ", size=size)
    assert kc["kit_slew_ps"] == least + 5.0 and "slew_note" not in kc


def test_kit_compare_with_a_load_outside_the_tables_or_a_file_missing_is_an_error(tmp_path):
    assert kit_errors_missed(timing, _kit_res(), tmp_path) == []


def test_cell_size_from_the_lef_and_a_garbled_lef(tmp_path):
    lef = REPO / "cells" / "ecl_dlatch" / "ecl_dlatch.lef"
    if lef.is_file():
        w, h, where = timing.cell_size()
        assert (w, h) == stage.macro_size(lef, "ecl_dlatch") and "LEF" in where
    bad = tmp_path / "ecl_dlatch.lef"
    bad.write_text("MACRO ecl_dlatch\n  SIZE 70.08 BY ;\nEND ecl_dlatch\n")
    with pytest.raises(ReportError, match="SIZE"):
        timing.cell_size(lef=bad)


# ------------------------------------------------------------------ the command line

@pytest.mark.parametrize("argv, match", [
    (["ecl_buf"], "ecl_dlatch"),
    (["ecl_dlatch", "--netlists", "layout"], "netlists"),
    (["ecl_dlatch", "--netlists", ""], "netlists"),
    (["ecl_dlatch", "--corners", "fast"], "corners"),
    (["ecl_mux2", "--netlists", "layout"], "netlists"),
    (["ecl_mux2", "--corners", "fast"], "corners"),
])
def test_cli_bad_input_is_one_line_and_exit_2(argv, match, tmp_path):
    p = subprocess.run([sys.executable, "-m", "etile.timing", *argv], cwd=REPO, capture_output=True, text=True,
                       timeout=120, env=dict(kit.env(), ETILE_BUILD=str(tmp_path / "build")))
    assert p.returncode == 2, p.stdout + p.stderr
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and re.search(match, lines[0]), p.stderr
    assert not (tmp_path / "build").exists() or not any((tmp_path / "build").iterdir())


# ------------------------------------------------------------------ flow: one schematic point per corner

def corner_groups(prefix: str) -> list:
    """typ and slow, each corner's tests in an xdist group of their own: the two corners run side by side."""
    return [pytest.param(c, marks=pytest.mark.xdist_group(f"{prefix}-{c}")) for c in ("typ", "slow")]


CORNER_GROUPS = corner_groups("timing")
EXPERIMENTS = {c: timing.experiment(c) for c in ("ecl_dlatch", "ecl_mux2")}

# each experiment's real one(), taken before any test patches it: a test that
# patches one() to read these shared points must not have the shared point's
# own computation call the patched function (it would wait on its own lock, a
# deadlock whenever the point was not computed before in that worker)
ONES = {c: e.one for c, e in EXPERIMENTS.items()}


def schematic_point(exp, corner: str) -> dict:
    """exp's schematic point at corner, once a test run (etile.shared)."""
    return shared.once(f"timing-{exp.CELL}-schematic-{corner}",
                       lambda run: ONES[exp.CELL]({}, corner, f"ci-timing-{exp.CELL}-schematic"))


def extracted_point(exp, corner: str) -> dict:
    """exp's extracted point at corner (the shared builds' extracted netlists), once a test run."""
    def make(run):
        nets = {c: Path(shared.built(c)["ext_spice"]) for c in exp.LIB_CELLS}
        return ONES[exp.CELL](nets, corner, f"ci-timing-{exp.CELL}-extracted")
    return shared.once(f"timing-{exp.CELL}-extracted-{corner}", make)


def extracted_problems(exp, corner: str) -> list[str]:
    """The extracted point's gates and its comparison with the schematic's at
    corner: problems left after the unmet list's rows of that corner."""
    if exp.CELL not in flow.built_cells():
        return [f"{exp.CELL} has no layout source: the extracted timing cannot run"]
    e, s = extracted_point(exp, corner), schematic_point(exp, corner)
    probs = exp.judge_figures(f"extracted {corner}", e)
    probs += timing.judge_tail(f"extracted {corner}", e["main"]["power"]["i_tail_ma"], corner)
    res = {"results": {"extracted": {corner: e}, "schematic": {corner: s}}}
    rows = exp.compare(exp.figures(res, "extracted"), exp.figures(res, "schematic"))
    if not any("delay" in r[0] for r in rows):
        probs.append("the comparison has no delay")
    listed = {i for i in unmet.ids()
              if not i.startswith(exp.MISS_PREFIX) or i[len(exp.MISS_PREFIX):].startswith(f"{corner}.")}
    return probs + timing.compare_verdict([r for r in rows if r[0].startswith(f"{corner}.")], listed,
                                          exp.MISS_PREFIX)[0]


def kit_row(exp, corner: str) -> tuple[dict, str]:
    """exp's kit row at corner on its schematic point, checked made and positive; (the row, its table)."""
    kc = exp.kit_compare({"results": {"schematic": {corner: schematic_point(exp, corner)}}}, "schematic", corner)
    assert not kc.get("error"), kc.get("error")
    for side in ("ours", "kit"):
        for k in ("area_um2", "delay_ps", "power_mw", "pdp_fj"):
            assert math.isfinite(kc[side][k]) and kc[side][k] > 0, (side, k)
    return kc, exp.kit_table(kc)


def main_table(exp, monkeypatch, tmp_path) -> tuple[int, str]:
    """etile.timing.main on exp's shared schematic points: (exit status, the written table)."""
    monkeypatch.setattr(exp, "one", lambda nets, corner, tag: schematic_point(exp, corner))
    out = tmp_path / "out"
    rc = timing.main([exp.CELL, "--netlists", "schematic", "--out", str(out), "--jobs", "1"])
    md = (out / "timing.md").read_text()
    assert md.startswith(f"Made by `python -m etile.timing {exp.CELL} --netlists schematic")
    assert re.search(r"commit [0-9a-f]{7,}", md.splitlines()[0])
    assert (out / "timing.json").is_file()
    return rc, md


def _schematic(corner):
    return schematic_point(timing, corner)


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNER_GROUPS)
def test_schematic_point_every_figure_and_gate(corner):
    f = _schematic(corner)
    assert timing.judge_figures(f"schematic {corner}", f) == []
    assert timing.judge_tail(f"schematic {corner}", f["main"]["power"]["i_tail_ma"], corner) == []
    assert len(f["runs"]) <= timing.runs_per_point()
    m = f["main"]
    for g in ("clk_q", "d_q"):
        w = m[g]["worst"]
        assert w["diff_delay_ps_min"] <= w["diff_delay_ps_max"] and w["leg_delay_ps_min"] <= w["leg_delay_ps_max"]
    # setup + hold: the window in which the latch fails is not negative
    sh = f["setup_hold"]
    for e in timing.SH_EDGES:
        assert sh[e]["setup_ps"] + sh[e]["hold_ps"] >= -1e-9, (e, sh[e])
        outs = [(tr["delta_ps"], tr["outcome"]) for tr in sh[e]["trials"]]
        assert outs[0][1] == "new" and outs[-1][1] == "old"
        order = {"new": 0, "fail": 1, "old": 2}
        assert [order[o] for _, o in outs] == sorted(order[o] for _, o in outs), outs


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNER_GROUPS)
def test_schematic_point_factor_of_two_caught_on_every_real_figure(corner):
    f = {corner: {g: _schematic(corner)["main"][g] for g in ("clk_q", "d_q", "setup", "hold", "power")}}
    # a time within the delay floor of zero: doubling stays inside the floor
    assert factor_missed(timing.compare, f, (2.0,), sim.TOLERANCES["delay"][1]) == []


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNER_GROUPS)
def test_schematic_point_kit_row(corner):
    _, md = kit_row(timing, corner)
    assert re.search(rf"\| {timing.KIT_CELL} \(Liberty, GATE->Q\) \| [0-9.]+ \|", md)


@pytest.mark.flow
@pytest.mark.xdist_group("timing-slow")
def test_main_writes_its_table_from_the_points(monkeypatch, tmp_path):
    rc, md = main_table(timing, monkeypatch, tmp_path)
    assert rc == 0
    assert "| schematic | typ | clock-to-Q (CLK rising) |" in md and "| schematic | slow | D-to-Q (transparent) |" in md


# ------------------------------------------------------------------ flow: extracted, once the latch has a layout

@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNER_GROUPS)
def test_extracted_agrees_with_schematic_or_is_a_listed_miss(corner):
    probs = extracted_problems(timing, corner)
    assert not probs, "\n".join(probs)
