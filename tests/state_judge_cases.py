"""Synthetic DC results and the checks of the judges over a table of DC states
(etile.sim.StateTable), for a bench that has one (tests/test_mux2_bench.py;
the figures are made here, no simulation).

Each check: one state (leg, device) just past the limit on each side fails
while every other passes, and is named; just inside passes; the worst value
is found whatever the order of unequal inputs (min and max changed places
fail); a missing, non-finite or non-numeric figure, a missing state and no
corner are ReportError.
"""
from __future__ import annotations

import math

import pytest

from etile import ReportError, sim, spec

CORNERS = ("typ", "slow")
EPS = 1e-6


def _legs(bench):
    return tuple(f"v_{leg}" for leg in bench._T.legs)


def dc(bench, corners=CORNERS) -> dict:
    """Every state of every corner at the stated levels (each output leg by the
    state's bit), the stated tail current, every VCE 1 V and every other DC
    quantity 1.0."""
    bm = sim.load_bench(bench.BIAS)
    p, n = _legs(bench)
    out = {}
    for c in corners:
        lo, hi = bench.STATED_LEVELS_V[c]
        out[c] = {"states": list(bench.STATES)}
        for st in bench.STATES:
            b = bench._T.bit(st)
            v = {k: 1.0 for k in bench.DC_QUANTITIES}
            v.update({p: hi if b else lo, n: lo if b else hi, "i_tail": bm.STATED_TAIL_MA[c] * 1e-3})
            out[c][st] = v
    return out


def _garbled(bench, judge, key: str, per_corner: bool = True):
    """judge on results with key removed, NaN, a string, a state removed, no
    corner and (where the judge has a stated figure per corner, per_corner)
    a corner with none: each a ReportError."""
    states = bench.STATES
    for how in ("del", "nan", "str", "inf"):
        r = dc(bench)
        d = r["slow"][states[-1]]
        if how == "del":
            del d[key]
        else:
            d[key] = {"nan": math.nan, "str": "2.03", "inf": math.inf}[how]
        with pytest.raises(ReportError):
            judge(r)
    r = dc(bench)
    del r["typ"][states[0]]
    with pytest.raises(ReportError):
        judge(r)
    if per_corner:
        with pytest.raises(ReportError):
            judge({"fast": dc(bench)["typ"]})
    with pytest.raises(ReportError):
        judge({})


def levels(bench):
    """judge_levels: each leg of each state at each corner, up and down, just past and inside LEVEL_TOL_MV."""
    assert bench.judge_levels(dc(bench)).ok
    tol = bench.LEVEL_TOL_MV * 1e-3
    for c in CORNERS:
        for st in bench.STATES:
            for k in _legs(bench):
                for sign in (+1, -1):
                    for past, ok in ((tol + EPS, False), (tol - EPS, True)):
                        r = dc(bench)
                        r[c][st][k] += sign * past
                        v = bench.judge_levels(r)
                        assert v.ok is ok, (c, st, k, sign, past)
                        if not ok:
                            assert v.where == f"{c}/{st}/{k}"
    p, n = _legs(bench)
    s1, s2 = bench.STATES[1], bench.STATES[-2]
    for a, b in ((0.010, 0.020), (0.020, 0.010)):
        r = dc(bench)
        r["typ"][s1][p] += a
        r["slow"][s2][n] -= b
        v = bench.judge_levels(r)
        assert v.worst == pytest.approx(max(a, b) * 1e3)
        assert v.where == (f"slow/{s2}/{n}" if b > a else f"typ/{s1}/{p}")
    _garbled(bench, bench.judge_levels, n)


def swing(bench):
    """judge_dc_swing: one state's high leg lowered (or low leg raised) to just
    short of the stated swing fails, naming the corner, the leg and the state;
    just over passes; the differential alone; an inverted leg; the least swing
    pairs the lowest high with the highest low whichever states hold them."""
    assert bench.judge_dc_swing(dc(bench)).ok
    s = bench.STATED_SWING_MV * 1e-3
    p, n = _legs(bench)
    for c in CORNERS:
        lo, hi = bench.STATED_LEVELS_V[c]
        for st in bench.STATES:
            b = bench._T.bit(st)
            for key, leg in ((p, p[2:]), (n, n[2:])):
                high = (key == p) == bool(b)
                for past, ok in ((EPS, False), (-EPS, True)):
                    r = dc(bench)
                    r[c][st][key] = (lo + s - past) if high else (hi - s + past)
                    v = bench.judge_dc_swing(r)
                    assert v.ok is ok, (c, st, key, past, v)
                    if not ok:
                        assert v.where == f"{c}/{leg}" and st in v.detail
    d = bench.dc_swings(dc(bench)["slow"], "slow")["diff"][0]       # the differential alone, each side
    saved = bench.STATED_SWING_DIFF_MV
    try:
        for stated, ok in ((d + 1e-3, False), (d - 1e-3, True)):
            bench.STATED_SWING_DIFF_MV = stated
            v = bench.judge_dc_swing(dc(bench))
            assert v.ok is ok and (ok or v.where == "slow/diff"), (stated, v)
    finally:
        bench.STATED_SWING_DIFF_MV = saved
    r = dc(bench)                              # the complement following the output: a negative swing
    for c in r:
        for st in bench.STATES:
            r[c][st][n] = r[c][st][p]
    v = bench.judge_dc_swing(r)
    assert not v.ok and v.worst <= 0
    ones = [st for st in bench.STATES if bench._T.bit(st)]
    zeros = [st for st in bench.STATES if not bench._T.bit(st)]
    for a, b in ((0.050, 0.060), (0.060, 0.050)):
        r = dc(bench)
        lo, hi = bench.STATED_LEVELS_V["typ"]
        r["typ"][ones[-1]][p] = hi - a           # the lowest high of the output leg ...
        r["typ"][ones[0]][p] = hi - b
        r["typ"][zeros[1]][p] = lo + 0.010       # ... and its highest low
        got = bench.dc_swings(r["typ"], "typ")[p[2:]]
        assert got[0] == pytest.approx(((hi - max(a, b)) - (lo + 0.010)) * 1e3)
        assert got[1] == (ones[-1] if a > b else ones[0]) + f" - {zeros[1]}"
    for a, b in ((0.31, 0.32), (0.32, 0.31)):
        r = dc(bench)
        for c, x in (("typ", a), ("slow", b)):
            r[c][ones[0]][p] = bench.STATED_LEVELS_V[c][0] + x
        v = bench.judge_dc_swing(r)
        assert v.worst == pytest.approx(min(a, b) * 1e3 / bench.STATED_SWING_MV)
        assert v.where == (f"typ/{p[2:]}" if a < b else f"slow/{p[2:]}")
    _garbled(bench, bench.judge_dc_swing, p, per_corner=False)


def tail(bench):
    """judge_tail: each state at each corner, high and low, just past and inside the bias cell's tolerance."""
    bm = sim.load_bench(bench.BIAS)
    assert bench.judge_tail(dc(bench)).ok
    tol = bm.TAIL_TOL_REL
    for c in CORNERS:
        for st in bench.STATES:
            for sign in (+1, -1):
                for past, ok in ((tol + EPS, False), (tol - EPS, True)):
                    r = dc(bench)
                    r[c][st]["i_tail"] = bm.STATED_TAIL_MA[c] * (1 + sign * past) * 1e-3
                    v = bench.judge_tail(r)
                    assert v.ok is ok, (c, st, sign, past)
                    if not ok:
                        assert v.where == f"{c}/{st}"
    s1, s2 = bench.STATES[2], bench.STATES[-1]
    for a, b in ((0.02, 0.03), (0.03, 0.02)):
        r = dc(bench)
        r["typ"][s1]["i_tail"] = bm.STATED_TAIL_MA["typ"] * (1 + a) * 1e-3
        r["slow"][s2]["i_tail"] = bm.STATED_TAIL_MA["slow"] * (1 - b) * 1e-3
        v = bench.judge_tail(r)
        assert v.worst == pytest.approx(max(a, b))
        assert v.where == (f"slow/{s2}" if b > a else f"typ/{s1}")
    _garbled(bench, bench.judge_tail, "i_tail")


def vce(bench):
    """The VCE judge: each device in each state at each corner just over and
    just under limits.vce_dc_max_v; a reversed device; the worst whatever
    the order; a state missing from the results or from their list."""
    lim = spec.limit("vce_dc_max_v")
    judge = bench.dc_judges()["vce_dc"][0]
    assert judge(dc(bench)).ok
    for c in CORNERS:
        for st in bench.STATES:
            for q in bench.NPNS:
                r = dc(bench)
                r[c][st][f"vce_{q}"] = lim + EPS
                v = judge(r)
                assert not v.ok and v.where == f"{c}/{st}/vce_{q}"
                r[c][st][f"vce_{q}"] = lim - EPS
                assert judge(r).ok
    r = dc(bench)
    r["slow"][bench.STATES[-1]]["vce_qt"] = -0.01
    assert not judge(r).ok
    q1, q2 = bench.NPNS[3], bench.NPNS[6]
    s1, s2 = bench.STATES[0], bench.STATES[5]
    for a, b in ((1.30, 1.40), (1.40, 1.30)):
        r = dc(bench)
        r["typ"][s1][f"vce_{q1}"] = a
        r["slow"][s2][f"vce_{q2}"] = b
        v = judge(r)
        assert v.worst == max(a, b)
        assert v.where == (f"slow/{s2}/vce_{q2}" if b > a else f"typ/{s1}/vce_{q1}")
    r = dc(bench)
    r["slow"]["states"].remove(bench.STATES[3])
    with pytest.raises(ReportError, match=bench.STATES[3]):
        judge(r)
    r = dc(bench)
    del r["slow"]["states"]
    with pytest.raises(ReportError):
        judge(r)
    _garbled(bench, judge, f"vce_{bench.NPNS[1]}", per_corner=False)


def table(bench):
    """dc_table: a levels row and a tail row for every corner and state, a
    swing row per corner; a missing figure is an error naming it."""
    r = dc(bench)
    rows = bench.dc_table(r)
    for c in CORNERS:
        for st in bench.STATES:
            assert sum(1 for x in rows if x.startswith(f"| {c} | {st} |")) == 2, (c, st)
        assert sum(1 for x in rows if x.startswith(f"| {c} | ")) == 2 * len(bench.STATES) + 1
    heads = rows[0].count("|") - 1
    assert all(x.count("|") - 1 == heads for x in rows[2:2 + len(CORNERS) * len(bench.STATES)])
    head = [h.strip() for h in rows[0].strip("|").split("|")]
    row = [x.strip() for x in rows[2].strip("|").split("|")]
    vces = [v for h, x in zip(head, row) if h.startswith("VCE") for v in x.split(" / ")]
    assert vces == ["1.000"] * len(bench.NPNS)     # every npn13G2's VCE, once
    del r["slow"][bench.STATES[2]][f"vce_{bench.NPNS[-1]}"]
    with pytest.raises(ReportError, match=f"vce_{bench.NPNS[-1]}"):
        bench.dc_table(r)
