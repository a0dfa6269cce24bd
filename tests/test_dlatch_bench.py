"""The verdicts and state setting of ecl_dlatch's bench (cells/ecl_dlatch/ecl_dlatch_bench.py).

Each gate: a case just past its limit on each side fails, a case just inside
passes, a single item (one corner, state, leg or device) past the limit fails
while the rest pass, the worst value is found whatever the order, and a
missing or garbled input is an error, never a pass. The numbers of the judge
tests are made here (no simulation). The last tests run ngspice on the
hand-written schematics at typ: a hold state set by a history that stores
the wrong Q is an error, and a state set by a history equals the same state
set by `op`.
"""
from __future__ import annotations

import copy
import math

import pytest

from etile import REPO, EtileError, ReportError, netlist, sim, spec

import tran_judge_cases

DL = sim.load_bench("ecl_dlatch")
BUF = sim.load_bench("ecl_buf")
BM = sim.load_bench("bias_mirror")
EPS = 1e-6
CORNERS = ("typ", "slow")
SCH = REPO / "cells" / "ecl_dlatch" / "ecl_dlatch.spice"


def _dc():
    """Every state of both corners at the stated levels, the stated tail current, every VCE 1 V."""
    out = {}
    for c in CORNERS:
        lo, hi = DL.STATED_LEVELS_V[c]
        out[c] = {"states": list(DL.STATES)}
        for st in DL.STATES:
            q, d = DL.STATE_Q[st], DL.STATE_D[st]
            v = {"v_q": hi if q else lo, "v_qn": lo if q else hi, "v_d": hi if d else lo, "v_dn": lo if d else hi,
                 "i_tail": BM.STATED_TAIL_MA[c] * 1e-3}
            v.update({f"vce_{n}": 1.0 for n in DL.NPNS})
            out[c][st] = v
    return out


# ------------------------------------------------------------------ what the bench states

def test_states_stated_figures_and_the_bit_stream_names():
    assert DL.STATES == ("track_d1", "track_d0", "hold_q1_d1", "hold_q1_d0", "hold_q0_d1", "hold_q0_d0")
    assert sim.bench_states(DL) == DL.STATES
    # ecl_buf's stated figures, taken from its bench, not restated
    assert DL.STATED_LEVELS_V == BUF.STATED_LEVELS_V and DL.LEVEL_TOL_MV == BUF.LEVEL_TOL_MV
    assert (DL.STATED_SWING_MV, DL.STATED_SWING_DIFF_MV, DL.STREAM_SWING_MV) == \
        (BUF.STATED_SWING_MV, BUF.STATED_SWING_DIFF_MV, BUF.STREAM_SWING_MV)
    assert DL.LOAD_F == BUF.LOAD_F and DL.RATE_GBPS == float(spec.load()["sdc"]["serial_rate_gbps"])
    assert (DL.INPUT, DL.INPUT_N, DL.OUTPUT, DL.OUTPUT_N, DL.CLOCK, DL.CLOCK_N) == ("D", "DN", "Q", "QN", "CLK", "CLKN")
    assert (DL.CLOCK_DRIVER, DL.DATA_DRIVER, DL.FANOUT_CELL, DL.TRANSPARENT, DL.BIAS) == \
        ("ecl_shift", "ecl_buf", "ecl_buf", "high", "bias_mirror")
    assert DL.FAULTS == () and "fault.mux_select_reversed" in DL.NO_FAULTS
    assert len(DL.NPNS) == 15 and len(set(DL.NPNS)) == 15


def test_the_hold_states_are_set_by_their_history():
    c = sim.corner("typ")
    r = sim.rails(c)
    lo, hi = DL.input_levels(r, c)
    for st in DL.STATES:
        src = DL.state_sources(st, lo, hi)
        q, d = DL.STATE_Q[st], DL.STATE_D[st]
        lvl = {1: hi, 0: lo}
        # the complements are the complements, at every corner of each PWL
        for a, b in (("vda", "vdan"), ("vcka", "vckan")):
            assert [t for t, _ in src[a]] == [t for t, _ in src[b]]
            assert all(abs(x + y - lo - hi) < 1e-12 for (_, x), (_, y) in zip(src[a], src[b]))
        if st in DL.TRANSPARENT_STATES:
            assert {v for _, v in src["vcka"]} == {hi} and {v for _, v in src["vda"]} == {lvl[d]}
            continue
        # transparent with D at the stored Q from time 0; the clock opaque before D moves
        assert src["vda"][0][1] == lvl[q] and src["vda"][-1][1] == lvl[d]
        assert src["vcka"][0][1] == hi and src["vcka"][-1][1] == lo
        assert src["vcka"][-1][0] < src["vda"][1][0]
    deck, states = DL.dc_drive(r, None, {"d": "d", "dn": "dn"}, c)
    for st in DL.STATES:
        h = states[st]
        assert isinstance(h, sim.History) is (st not in DL.TRANSPARENT_STATES)
        lines = h.lines if isinstance(h, sim.History) else h
        assert any(x.startswith("alter @vcka[pwl]") for x in lines)


def test_the_library_cells_around_the_latch():
    c = sim.corner("typ")
    r = sim.rails(c)
    text = DL.support(c, r) + DL.dc_drive(r, None, {"d": "d", "dn": "dn"}, c)[0]
    for cell in ("bias_mirror", "ecl_buf", "ecl_shift"):
        assert text.lower().count(f".subckt lib_{cell} ") == 1, cell
    top, inside = [], False                    # the deck's own lines, outside every .subckt
    for ln in text.splitlines():
        low = ln.lower()
        inside = (inside or low.startswith(".subckt")) and not low.startswith(".ends")
        if not inside and not low.startswith(".ends"):
            top.append(ln)
    xs = {ln.split()[0]: ln.split() for ln in top if ln.startswith("X")}
    assert set(xs) == {"XBIAS", "XCKB", "XCKS", "XDRV"}
    assert xs["XCKB"][-1] == xs["XDRV"][-1] == "lib_ecl_buf" and xs["XCKS"][-1] == "lib_ecl_shift"
    # the clock through the shifter onto the latch's clock nets, D from the driving buffer
    assert "clk" in xs["XCKS"] and "clkn" in xs["XCKS"] and "d" in xs["XDRV"] and "dn" in xs["XDRV"]
    # none of them on the cell's own rails
    for x in xs.values():
        assert "vcc" not in x and "vt" not in x and "vcc_lib" in x


# ------------------------------------------------------------------ the state check

def test_state_check_names_a_latch_in_the_other_solution():
    for c in CORNERS:
        for st in DL.STATES:
            good = _dc()[c][st]
            assert DL.dc_state_check(st, good, sim.corner(c)) == ""
            flipped = dict(good, v_q=good["v_qn"], v_qn=good["v_q"])
            assert "Q - QN" in DL.dc_state_check(st, flipped, sim.corner(c))
            level = dict(good, v_qn=good["v_q"])
            assert "Q - QN" in DL.dc_state_check(st, level, sim.corner(c))
            d_wrong = dict(good, v_d=good["v_dn"], v_dn=good["v_d"])
            assert "D - DN" in DL.dc_state_check(st, d_wrong, sim.corner(c))
            gone = {k: v for k, v in good.items() if k != "v_qn"}
            assert "no v_q / v_qn" in DL.dc_state_check(st, gone, sim.corner(c))
            assert "no v_q" in DL.dc_state_check(st, dict(good, v_q=math.nan), sim.corner(c))
    assert DL.dc_state_check("hold", _dc()["typ"]["track_d1"], sim.corner("typ"))


# ------------------------------------------------------------------ levels

def test_levels_each_side_single_state_and_leg():
    assert DL.judge_levels(_dc()).ok
    tol = DL.LEVEL_TOL_MV * 1e-3
    for c in CORNERS:
        for st in DL.STATES:
            for k in ("v_q", "v_qn"):
                for sign in (+1, -1):
                    for past, ok in ((tol + EPS, False), (tol - EPS, True)):
                        r = _dc()
                        r[c][st][k] += sign * past
                        v = DL.judge_levels(r)
                        assert v.ok is ok, (c, st, k, sign, past)
                        if not ok:
                            assert v.where == f"{c}/{st}/{k}"


def test_levels_worst_whatever_the_order_and_garbled():
    for a, b in ((0.010, 0.020), (0.020, 0.010)):
        r = _dc()
        r["typ"]["hold_q1_d0"]["v_q"] += a
        r["slow"]["hold_q0_d1"]["v_qn"] -= b
        v = DL.judge_levels(r)
        assert v.worst == pytest.approx(max(a, b) * 1e3)
        assert v.where == ("slow/hold_q0_d1/v_qn" if b > a else "typ/hold_q1_d0/v_q")
    r = _dc()
    del r["typ"]["hold_q0_d0"]["v_qn"]
    with pytest.raises(ReportError):
        DL.judge_levels(r)
    r = _dc()
    del r["slow"]["hold_q1_d1"]
    with pytest.raises(ReportError):
        DL.judge_levels(r)
    r = _dc()
    r["typ"]["track_d0"]["v_q"] = math.nan
    with pytest.raises(ReportError):
        DL.judge_levels(r)
    r = _dc()
    r["typ"]["track_d0"]["v_q"] = "2.03"
    with pytest.raises(ReportError):
        DL.judge_levels(r)
    with pytest.raises(ReportError):
        DL.judge_levels({"fast": _dc()["typ"]})
    with pytest.raises(ReportError):
        DL.judge_levels({})


# ------------------------------------------------------------------ DC swing

def test_dc_swing_single_state_each_side():
    assert DL.judge_dc_swing(_dc()).ok
    s = DL.STATED_SWING_MV * 1e-3
    for c in CORNERS:
        lo, hi = DL.STATED_LEVELS_V[c]
        for st in DL.STATES:
            q = DL.STATE_Q[st]
            # one state's high leg brought down (or its low leg up) to just short of the stated swing
            for key, leg in (("v_q", "q"), ("v_qn", "qn")):
                high = (key == "v_q") == bool(q)
                for past, ok in ((EPS, False), (-EPS, True)):
                    r = _dc()
                    r[c][st][key] = (lo + s - past) if high else (hi - s + past)
                    v = DL.judge_dc_swing(r)
                    assert v.ok is ok, (c, st, key, past, v)
                    if not ok:
                        assert v.where == f"{c}/{leg}" and st in v.detail


def test_dc_swing_the_difference_and_an_inverted_leg():
    r = _dc()
    saved = DL.STATED_SWING_DIFF_MV
    try:
        d = DL.dc_swings(r["slow"], "slow")["diff"][0]
        DL.STATED_SWING_DIFF_MV = d + 1e-3
        v = DL.judge_dc_swing(r)
        assert not v.ok and v.where == "slow/diff"
        DL.STATED_SWING_DIFF_MV = d - 1e-3
        assert DL.judge_dc_swing(r).ok
    finally:
        DL.STATED_SWING_DIFF_MV = saved
    # QN following D (the leg inverted) in every state: a negative swing, a failure
    r = _dc()
    for c in r:
        for st in DL.STATES:
            r[c][st]["v_qn"] = r[c][st]["v_q"]
    v = DL.judge_dc_swing(r)
    assert not v.ok and v.worst <= 0


def test_dc_swing_worst_whatever_the_order_and_the_pairing():
    """The least swing pairs the lowest high with the highest low, whichever states hold them."""
    for a, b in ((0.050, 0.060), (0.060, 0.050)):
        r = _dc()
        lo, hi = DL.STATED_LEVELS_V["typ"]
        r["typ"]["hold_q1_d0"]["v_q"] = hi - a        # the lowest high of Q
        r["typ"]["track_d1"]["v_q"] = hi - b
        r["typ"]["hold_q0_d1"]["v_q"] = lo + 0.010     # the highest low of Q
        s = DL.dc_swings(r["typ"], "typ")["q"]
        want = (hi - max(a, b)) - (lo + 0.010)
        assert s[0] == pytest.approx(want * 1e3)
        assert s[1] == ("hold_q1_d0" if a > b else "track_d1") + " - hold_q0_d1"
    for a, b in ((0.31, 0.32), (0.32, 0.31)):
        r = _dc()
        for c, x in (("typ", a), ("slow", b)):
            lo, _ = DL.STATED_LEVELS_V[c]
            r[c]["hold_q1_d1"]["v_q"] = lo + x
        v = DL.judge_dc_swing(r)
        assert v.worst == pytest.approx(min(a, b) * 1e3 / DL.STATED_SWING_MV)
        assert v.where == ("typ/q" if a < b else "slow/q")


def test_dc_swing_garbled():
    r = _dc()
    del r["slow"]["hold_q0_d0"]["v_q"]
    with pytest.raises(ReportError):
        DL.judge_dc_swing(r)
    r = _dc()
    del r["typ"]["track_d1"]
    with pytest.raises(ReportError):
        DL.judge_dc_swing(r)
    with pytest.raises(ReportError):
        DL.judge_dc_swing({})


# ------------------------------------------------------------------ tail current

def test_tail_each_side_single_state():
    assert DL.judge_tail(_dc()).ok
    tol = BM.TAIL_TOL_REL
    for c in CORNERS:
        for st in DL.STATES:
            for sign in (+1, -1):
                for past, ok in ((tol + EPS, False), (tol - EPS, True)):
                    r = _dc()
                    r[c][st]["i_tail"] = BM.STATED_TAIL_MA[c] * (1 + sign * past) * 1e-3
                    v = DL.judge_tail(r)
                    assert v.ok is ok, (c, st, sign, past)
                    if not ok:
                        assert v.where == f"{c}/{st}"


def test_tail_worst_whatever_the_order_and_garbled():
    for a, b in ((0.02, 0.03), (0.03, 0.02)):
        r = _dc()
        r["typ"]["hold_q0_d1"]["i_tail"] = BM.STATED_TAIL_MA["typ"] * (1 + a) * 1e-3
        r["slow"]["track_d0"]["i_tail"] = BM.STATED_TAIL_MA["slow"] * (1 - b) * 1e-3
        v = DL.judge_tail(r)
        assert v.worst == pytest.approx(max(a, b))
        assert v.where == ("slow/track_d0" if b > a else "typ/hold_q0_d1")
    r = _dc()
    del r["slow"]["hold_q1_d0"]["i_tail"]
    with pytest.raises(ReportError):
        DL.judge_tail(r)
    r = _dc()
    r["typ"]["hold_q1_d0"]["i_tail"] = math.inf
    with pytest.raises(ReportError):
        DL.judge_tail(r)
    with pytest.raises(ReportError):
        DL.judge_tail({"fast": _dc()["typ"]})
    with pytest.raises(ReportError):
        DL.judge_tail({})


# ------------------------------------------------------------------ VCE

def test_vce_single_device_single_state_each_side():
    lim = spec.limit("vce_dc_max_v")
    judge = DL.dc_judges()["vce_dc"][0]
    assert judge(_dc()).ok
    for c in CORNERS:
        for st in DL.STATES:
            for q in DL.NPNS:
                r = _dc()
                r[c][st][f"vce_{q}"] = lim + EPS
                v = judge(r)
                assert not v.ok and v.where == f"{c}/{st}/vce_{q}"
                r[c][st][f"vce_{q}"] = lim - EPS
                assert judge(r).ok
    r = _dc()
    r["slow"]["hold_q0_d0"]["vce_qt"] = -0.01            # a device reversed
    assert not judge(r).ok


def test_vce_worst_whatever_the_order_and_garbled():
    judge = DL.dc_judges()["vce_dc"][0]
    for a, b in ((1.30, 1.40), (1.40, 1.30)):
        r = _dc()
        r["typ"]["hold_q1_d1"]["vce_qhn"] = a
        r["slow"]["track_d0"]["vce_qdn"] = b
        v = judge(r)
        assert v.worst == max(a, b)
        assert v.where == ("slow/track_d0/vce_qdn" if b > a else "typ/hold_q1_d1/vce_qhn")
    r = _dc()
    del r["typ"]["hold_q0_d1"]["vce_qk"]
    with pytest.raises(ReportError):
        judge(r)
    # a state missing from the results, or from their list of states, is an error, not a pass
    r = _dc()
    r["slow"]["states"].remove("hold_q1_d0")
    with pytest.raises(ReportError, match="hold_q1_d0"):
        judge(r)
    r = _dc()
    del r["slow"]["states"]
    with pytest.raises(ReportError):
        judge(r)
    r = _dc()
    del r["typ"]["hold_q0_d0"]
    with pytest.raises(ReportError):
        judge(r)
    with pytest.raises(ReportError):
        judge({})


# ------------------------------------------------------------------ the report's tables

def test_dc_table_rows_and_a_missing_figure():
    r = _dc()
    for c in r:
        for st in DL.STATES:
            r[c][st].update({k: 1.0 for k in DL.DC_QUANTITIES if k not in r[c][st]})
            r[c][st]["i_ef_p"] = r[c][st]["i_ef_n"] = 1e-3
    rows = DL.dc_table(r)
    for c in CORNERS:
        for st in DL.STATES:
            assert sum(1 for x in rows if x.startswith(f"| {c} | {st} |")) == 2, (c, st)   # levels and tail rows
    assert any("VCE QD / QDN / QH / QHN" in x for x in rows)
    del r["slow"]["hold_q1_d1"]["vce_qca"]
    with pytest.raises(ReportError, match="vce_qca"):
        DL.dc_table(r)


# ------------------------------------------------------------------ transient

def _tran():
    return tran_judge_cases.tran(DL, CORNERS)      # figures and checks shared with tests/test_benches.py


@pytest.mark.parametrize("leg, name", [("out", "Q"), ("leg_n", "QN"), ("diff", "Q-QN")])
def test_tran_judges_single_leg_each_side(leg, name):
    judges = {k: fn for k, (fn, _) in sim.tran_judges(DL).items()}
    assert set(judges) == {"swing", "ringing", "delays"}
    assert all(fn(_tran()).ok for fn in judges.values())
    tran_judge_cases.check_single_leg(judges, DL, leg, name, CORNERS)


def test_tran_worst_leg_whatever_the_order_and_a_missing_leg():
    judges = {k: fn for k, (fn, _) in sim.tran_judges(DL).items()}
    for a, b in ((6.0, 7.0), (7.0, 6.0)):
        t = _tran()
        t["typ"]["rise_delay_ps"] = a
        t["slow"]["leg_n"]["fall_delay_ps"] = b
        v = judges["delays"](t)
        assert v.worst == max(a, b)
        assert v.where.startswith("QN/" if b > a else "Q/")
    for a, b in ((340.0, 330.0), (330.0, 340.0)):
        t = _tran()
        t["typ"]["swing_eye_mv"] = a
        t["slow"]["leg_n"]["swing_eye_mv"] = b
        v = judges["swing"](t)
        assert v.worst == pytest.approx(min(a, b) / DL.STATED_SWING_MV)
        assert v.where.startswith("Q/" if a < b else "QN/")
    for a, b in ((100.0, 90.0), (90.0, 100.0)):
        t = _tran()
        t["typ"]["diff"]["margin_left_mv"] = a
        t["slow"]["margin_left_mv"] = b
        v = judges["ringing"](t)
        assert v.worst == min(a, b)
        assert v.where.startswith("Q-QN/" if a < b else "Q/")
    t = _tran()
    del t["slow"]["diff"]
    for fn in judges.values():
        with pytest.raises(ReportError):
            fn(t)
    t = _tran()
    del t["typ"]["leg_n"]["swing_eye_mv"]
    with pytest.raises(ReportError):
        judges["swing"](t)
    for fn in judges.values():
        with pytest.raises(ReportError):
            fn({})


# ------------------------------------------------------------------ roles

def test_roles_found_by_connection_and_miswiring_noted():
    text = SCH.read_text()
    sub = netlist.parse(text)["ecl_dlatch"]
    pm = netlist.port_map(sub, DL.PORTS)
    r = DL.roles(sub, pm)
    assert r.devices == {"qd": "QD", "qdn": "QDN", "qk": "QK", "qkn": "QKN", "qh": "QH", "qhn": "QHN", "qt": "QT",
                         "qca": "QCA", "qcan": "QCAN", "q1p": "Q1P", "q2p": "Q2P", "d1p": "QD1P", "r1p": "R1P",
                         "r2p": "R2P", "q1n": "Q1N", "q2n": "Q2N", "d1n": "QD1N", "r1n": "R1N", "r2n": "R2N",
                         "re": "RE", "rla": "RLA", "rlan": "RLAN"}
    assert not r.notes
    assert {k: r.nets[k] for k in ("te", "td", "th", "on", "op")} == \
        {"te": "TE", "td": "TD", "th": "TH", "on": "ON", "op": "OP"}
    # renamed devices are found by their connections
    t2 = text
    for a, b in (("QH ", "Q17 "), ("QKN ", "Q3 "), ("R2N ", "R9 ")):
        t2 = t2.replace(f"\n{a}", f"\n{b}")
    s2 = netlist.parse(t2)["ecl_dlatch"]
    r2 = DL.roles(s2, netlist.port_map(s2, DL.PORTS))
    assert (r2.devices["qh"], r2.devices["qkn"], r2.devices["r2n"]) == ("Q17", "Q3", "R9")
    # miswiring of the hold pair, the clock pair, the tail or a cascode is noted
    for old, new, word in (("QH CA Q TH", "QH CAN Q TH", "QH's collector"),
                           ("QHN CAN QN TH", "QHN CAN QN TD", "QHN's emitter"),
                           ("QKN TH CLKN TE", "QKN TH CLKN ET", "QKN's emitter"),
                           ("QT TE VB ET", "QT TE VEE ET", "QT's base"),
                           ("QCAN OP VCC CAN", "QCAN OP VT CAN", "QCAN's base")):
        assert old in text
        s3 = netlist.parse(text.replace(old, new))["ecl_dlatch"]
        assert any(word in n for n in DL.roles(s3, netlist.port_map(s3, DL.PORTS)).notes), word
    # no tail under the clock pair, or no hold pair on Q: an error naming the device
    s4 = netlist.parse(text.replace("QT TE VB ET", "QT TX VB ET"))["ecl_dlatch"]
    with pytest.raises(EtileError, match="QT"):
        DL.roles(s4, netlist.port_map(s4, DL.PORTS))
    s5 = netlist.parse(text.replace("QH CA Q TH", "QH CA QN TH"))["ecl_dlatch"]
    with pytest.raises(EtileError, match="QH"):
        DL.roles(s5, netlist.port_map(s5, DL.PORTS))


# ------------------------------------------------------------------ History (etile.sim)

def test_history_refuses_bad_times_and_the_settling_check_each_side():
    h = sim.History(("alter v1 dc = 1",), 1000.0, 1.0, 100.0)
    assert h.quiet_points() == 100
    for bad in ((0.0, 1.0, 10.0), (1000.0, 0.05, 10.0), (1000.0, 3.0, 10.0), (1000.0, 1.0, 1000.0),
                (1000.0, 1.0, math.nan), (1000.0, True, 10.0)):
        with pytest.raises(EtileError):
            sim.History((), *bad)
    v = 2.0
    tol = sim.SETTLE_REL * v + sim.SETTLE_ABS
    sim.settled("s", "v_q", v, v - tol * 0.99, 100.0)
    sim.settled("s", "v_q", v - tol * 0.99, v, 100.0)
    for last, before in ((v, v - tol * 1.01), (v - tol * 1.01, v)):
        with pytest.raises(ReportError, match="not settled"):
            sim.settled("s", "v_q", last, before, 100.0)


# ------------------------------------------------------------------ ngspice: the states as set

def _bench_copy():
    return sim.load_bench("ecl_dlatch")          # a fresh module: patching it leaves DL alone


def test_a_history_that_stores_the_wrong_q_is_an_error(monkeypatch):
    """A copy of the bench whose hold_q1 histories start with D low stores Q
    low; dc_test must stop on it, naming the state, not report its figures."""
    b = _bench_copy()
    real = b.state_sources

    def wrong(state, lo, hi):
        src = real(state, lo, hi)
        if state.startswith("hold_q1"):
            for k, first in (("vda", lo), ("vdan", hi)):      # D low (DN high) until the clock has closed
                src[k] = [(t, first) for t, _ in src[k][:-1]] + src[k][-1:]
        return src
    monkeypatch.setattr(b, "state_sources", wrong)
    with pytest.raises(ReportError, match=r"DC state hold_q1_d1: Q - QN"):
        sim.dc_test(SCH, "typ", b, run_name="ci-dlatch-wrong-q")


def test_a_state_set_by_its_history_equals_the_same_state_set_by_op(monkeypatch):
    """track_d1 and track_d0 set both ways in one run: by `op`, and (as extra
    states) by a History that starts from the other D and moves D at
    T_DATA_PS with the clock held high, the hold states' timing: every
    quantity of the second agrees with the first within the settling
    check's tolerance, ten times over."""
    b = _bench_copy()
    real_drive = b.dc_drive
    states = b.STATES + ("track_d1_h", "track_d0_h")

    def drive(r, conv, nets, c):
        deck, ctl = real_drive(r, conv, nets, c)
        lo, hi = b.input_levels(r, c)
        ramp = b._ramp_ps()
        for st, (a, z) in (("track_d1", (lo, hi)), ("track_d0", (hi, lo))):
            lines = []
            for src, (x, y) in (("vda", (a, z)), ("vdan", (z, a)), ("vcka", (hi, hi)), ("vckan", (lo, lo))):
                pts = [(0.0, x), (b.T_DATA_PS, x), (b.T_DATA_PS + ramp, y)]
                lines += [f"alter {src} dc = {x:.6g}", f"alter @{src}[pwl] = [ {b._pwl(pts)} ]"]
            ctl[st + "_h"] = sim.History(tuple(lines), b.HOLD_TSTOP_PS, b.HOLD_STEP_PS, b.HOLD_QUIET_PS)
        return deck, ctl
    monkeypatch.setattr(b, "dc_drive", drive)
    monkeypatch.setattr(b, "STATES", states)
    monkeypatch.setattr(b, "STATE_Q", dict(b.STATE_Q, track_d1_h=1, track_d0_h=0))
    monkeypatch.setattr(b, "STATE_D", dict(b.STATE_D, track_d1_h=1, track_d0_h=0))
    res = sim.dc_test(SCH, "typ", b, run_name="ci-dlatch-history-op")
    for st in ("track_d1", "track_d0"):
        for k in b.DC_QUANTITIES:
            a, h = res[st][k], res[st + "_h"][k]
            assert abs(a - h) <= 10 * (sim.SETTLE_REL * max(abs(a), abs(h)) + sim.SETTLE_ABS), (st, k, a, h)
    # and the hold states landed where they were sent
    for st in b.STATES:
        want = b.STATE_Q[st]
        assert (res[st]["v_q"] > res[st]["v_qn"]) is bool(want), st
