"""The verdicts of ecl_buf's and bias_mirror's benches on synthetic results.

Each gate: a case just past its limit on each side fails, a case just inside
passes, a single item (one corner, state, leg or tail) past the limit fails
while the rest pass, the worst value is found whatever the order, and a
missing or garbled input is an error, never a pass. The numbers are made
here (no simulation); tests/test_cells.py runs the benches for real.
"""
from __future__ import annotations

import copy
import math
import shutil

import pytest

from etile import REPO, ReportError, EtileError, netlist, sim, spec

import tran_judge_cases

ECL = sim.load_bench("ecl_buf")
BM = sim.load_bench("bias_mirror")
EPS = 1e-6


# ------------------------------------------------------------------ bias_mirror

def _bm_result(i_ma=None):
    i_ma = i_ma or BM.STATED_TAIL_MA
    out = {}
    for c, i in i_ma.items():
        out[c] = {"states": list(BM.STATES)}
        for st in BM.STATES:
            out[c][st] = {"i_t1": i * 1e-3, "i_tn": i * 1e-3 if st == "max_tails" else 0.0,
                          "vce_qr": 0.9, "vce_t1": 1.2, "vce_tn": 1.2 if st == "max_tails" else 0.2}
    return out


def test_bias_mirror_tail_judge_each_side_and_single_item():
    assert BM.judge_tail(_bm_result()).ok
    tol = BM.TAIL_TOL_REL
    for c in BM.STATED_TAIL_MA:
        for st in BM.STATES:
            for key in BM.on_tails(st):
                for sign in (+1, -1):
                    for past, ok in ((tol + EPS, False), (tol - EPS, True)):
                        r = _bm_result()
                        r[c][st][key] = BM.STATED_TAIL_MA[c] * (1 + sign * past) * 1e-3
                        v = BM.judge_tail(r)
                        assert v.ok is ok, (c, st, key, sign, past, v)
                        if not ok:
                            assert v.where == f"{c}/{st}/{key}"


def test_bias_mirror_off_tail_is_not_judged_as_a_tail():
    r = _bm_result()
    r["typ"]["one_tail"]["i_tn"] = 0.0          # off, as it must be
    assert BM.judge_tail(r).ok


def test_bias_mirror_tail_worst_whatever_the_order():
    for first, second in ((0.03, 0.04), (0.04, 0.03)):
        r = _bm_result()
        r["typ"]["one_tail"]["i_t1"] = BM.STATED_TAIL_MA["typ"] * (1 + first) * 1e-3
        r["slow"]["max_tails"]["i_tn"] = BM.STATED_TAIL_MA["slow"] * (1 - second) * 1e-3
        v = BM.judge_tail(r)
        assert v.worst == pytest.approx(max(first, second))
        assert v.where == ("slow/max_tails/i_tn" if second > first else "typ/one_tail/i_t1")


def test_bias_mirror_tail_judge_garbled():
    r = _bm_result()
    del r["slow"]["max_tails"]
    with pytest.raises(ReportError):
        BM.judge_tail(r)
    r = _bm_result()
    del r["typ"]["one_tail"]["i_t1"]
    with pytest.raises(ReportError):
        BM.judge_tail(r)
    r = _bm_result()
    r["typ"]["one_tail"]["i_t1"] = math.nan
    with pytest.raises(ReportError):
        BM.judge_tail(r)
    with pytest.raises(ReportError):
        BM.judge_tail({"fast": _bm_result()["typ"]})
    with pytest.raises(ReportError):
        BM.judge_tail({})


def test_bias_mirror_vce_single_device_past_the_limit():
    lim = spec.limit("vce_dc_max_v")
    assert BM.judge_vce_on(_bm_result()).ok
    for c in ("typ", "slow"):
        for st in BM.STATES:
            keys = ("vce_qr", "vce_t1") + (("vce_tn",) if st == "max_tails" else ())
            for k in keys:
                r = _bm_result()
                r[c][st][k] = lim + EPS
                v = BM.judge_vce_on(r)
                assert not v.ok and v.where == f"{c}/{st}/{k}"
                r[c][st][k] = lim - EPS
                assert BM.judge_vce_on(r).ok
    r = _bm_result()
    del r["slow"]["max_tails"]["vce_tn"]
    with pytest.raises(ReportError):
        BM.judge_vce_on(r)


def test_bias_mirror_load_is_ecl_buf_s_tail_and_a_garbled_schematic_is_named(tmp_path, monkeypatch):
    q, e = BM.tail_devices()
    sub = netlist.parse(flow_schematic("ecl_buf").read_text())["ecl_buf"]
    qt = next(d for d in sub.devices if d.name == "QT")
    assert q["params"]["nx"] == qt.params["nx"]
    re_ = next(d for d in sub.devices if d.name == "RE")
    assert (e["params"]["w"], e["params"]["l"]) == (re_.params["w"], re_.params["l"])
    # a copy of the cells whose ecl_buf schematic has no tail on VB
    root = tmp_path / "cells"
    for c in ("ecl_buf", "bias_mirror"):
        shutil.copytree(REPO / "cells" / c, root / c)
    sch = root / "ecl_buf" / "ecl_buf.spice"
    sch.write_text(sch.read_text().replace("QT TE VB ET SUB", "QT TE VEE ET SUB"))
    BM.tail_devices.cache_clear()
    monkeypatch.setenv("ETILE_CELLS", str(root))
    try:
        with pytest.raises(EtileError, match="tail"):
            BM.tail_devices()
        (root / "ecl_buf" / "ecl_buf.spice").unlink()
        BM.tail_devices.cache_clear()
        with pytest.raises(ReportError, match="ecl_buf.spice"):
            BM.tail_devices()
    finally:
        BM.tail_devices.cache_clear()


def flow_schematic(cell):
    from etile import flow
    return flow.schematic(cell)


def test_bias_mirror_tail_count_is_what_a_row_holds():
    """TAIL_COUNT: the tails that fit along the rest of a row beside one
    bias_mirror, one npn13G2 Nx = 1 (and the gap to the next device) each:
    floor((column - bias_mirror's width) / (npn width + gap))."""
    import re
    from etile import template
    from etile.cell import EDGE
    from etile.devices import Device, generate
    lef = (REPO / "cells" / "bias_mirror" / "bias_mirror.lef").read_text()
    w_bm = float(re.search(r"MACRO bias_mirror.*?SIZE ([0-9.]+) BY", lef, re.S).group(1))
    from etile.rundir import run_dir
    run = run_dir("ci-tailcount")
    d = Device.of("npn13G2", Nx=1, le="0.9u", we="0.07u")
    g = generate([d], run, owner="bias_mirror")[d.key]
    pitch = g.width + EDGE        # EDGE = the 0.60 device-to-device gap of the template
    assert BM.TAIL_COUNT == math.floor((template.column_width() - w_bm) / pitch)


# ------------------------------------------------------------------ ecl_buf, DC

def _ecl_dc():
    out = {}
    for c, (lo, hi) in ECL.STATED_LEVELS_V.items():
        out[c] = {"states": ["high", "low"]}
        for st in ("high", "low"):
            y, yn = (hi, lo) if st == "high" else (lo, hi)
            d = {"v_y": y, "v_yn": yn, "i_tail": BM.STATED_TAIL_MA[c] * 1e-3}
            d.update({f"vce_{q}": 1.0 for q in ECL.NPNS})
            out[c][st] = d
    return out


def test_ecl_levels_each_side_and_single_leg():
    assert ECL.judge_levels(_ecl_dc()).ok
    tol = ECL.LEVEL_TOL_MV * 1e-3
    for c in ("typ", "slow"):
        for st in ("high", "low"):
            for k in ("v_y", "v_yn"):
                for sign in (+1, -1):
                    for past, ok in ((tol + EPS, False), (tol - EPS, True)):
                        r = _ecl_dc()
                        r[c][st][k] += sign * past
                        v = ECL.judge_levels(r)
                        assert v.ok is ok, (c, st, k, sign, past)
                        if not ok:
                            assert v.where == f"{c}/{st}/{k}"


def test_ecl_levels_worst_whatever_the_order_and_garbled():
    for a, b in ((0.010, 0.020), (0.020, 0.010)):
        r = _ecl_dc()
        r["typ"]["high"]["v_y"] += a
        r["slow"]["low"]["v_yn"] -= b
        assert ECL.judge_levels(r).worst == pytest.approx(max(a, b) * 1e3)
    r = _ecl_dc()
    del r["typ"]["low"]["v_yn"]
    with pytest.raises(ReportError):
        ECL.judge_levels(r)
    with pytest.raises(ReportError):
        ECL.judge_levels({"fast": _ecl_dc()["typ"]})


def test_ecl_dc_swing_single_leg_and_the_difference():
    assert ECL.judge_dc_swing(_ecl_dc()).ok
    # Y's low level raised: Y's swing just below the stated swing, YN's untouched
    for c in ("typ", "slow"):
        lo, hi = ECL.STATED_LEVELS_V[c]
        for leg, st, key in (("y", "low", "v_y"), ("yn", "high", "v_yn")):
            r = _ecl_dc()
            r[c][st][key] = hi - ECL.STATED_SWING_MV * 1e-3 + EPS
            v = ECL.judge_dc_swing(r)
            assert not v.ok and v.where == f"{c}/{leg}", v
            r[c][st][key] = hi - ECL.STATED_SWING_MV * 1e-3 - EPS
            assert ECL.judge_dc_swing(r).ok
    # both legs at the stated single-ended swing exactly: the difference is twice it; one
    # leg's low level a little higher leaves the difference just short of the stated
    # differential swing while each leg still meets its own
    r = _ecl_dc()
    for c in ("typ", "slow"):
        lo, hi = ECL.STATED_LEVELS_V[c]
        r[c]["low"]["v_y"] = hi - ECL.STATED_SWING_MV * 1e-3 - 1e-3
        r[c]["high"]["v_yn"] = hi - ECL.STATED_SWING_MV * 1e-3 - 1e-3
    assert ECL.judge_dc_swing(r).ok
    saved = ECL.STATED_SWING_DIFF_MV
    try:
        s = ECL.dc_swings(r["typ"], "typ")
        ECL.STATED_SWING_DIFF_MV = s["diff"] + 1e-3
        v = ECL.judge_dc_swing(r)
        assert not v.ok and v.where.endswith("/diff")
    finally:
        ECL.STATED_SWING_DIFF_MV = saved


def test_ecl_dc_swing_inverted_leg_fails():
    """A YN that follows A (an inverted leg) has a negative swing and fails."""
    r = _ecl_dc()
    for c in r:
        r[c]["high"]["v_yn"], r[c]["low"]["v_yn"] = r[c]["low"]["v_yn"], r[c]["high"]["v_yn"]
    v = ECL.judge_dc_swing(r)
    assert not v.ok and v.worst < 0


def test_ecl_tail_each_side_single_state():
    assert ECL.judge_tail(_ecl_dc()).ok
    tol = BM.TAIL_TOL_REL
    for c in ("typ", "slow"):
        for st in ("high", "low"):
            for sign in (+1, -1):
                for past, ok in ((tol + EPS, False), (tol - EPS, True)):
                    r = _ecl_dc()
                    r[c][st]["i_tail"] = BM.STATED_TAIL_MA[c] * (1 + sign * past) * 1e-3
                    v = ECL.judge_tail(r)
                    assert v.ok is ok
                    if not ok:
                        assert v.where == f"{c}/{st}"
    r = _ecl_dc()
    del r["slow"]["low"]["i_tail"]
    with pytest.raises(ReportError):
        ECL.judge_tail(r)


def test_ecl_vce_single_device():
    lim = spec.limit("vce_dc_max_v")
    judge = ECL.dc_judges()["vce_dc"][0]
    assert judge(_ecl_dc()).ok
    for q in ECL.NPNS:
        r = _ecl_dc()
        r["slow"]["low"][f"vce_{q}"] = lim + EPS
        v = judge(r)
        assert not v.ok and v.where == f"slow/low/vce_{q}"
        r["slow"]["low"][f"vce_{q}"] = lim - EPS
        assert judge(r).ok


# ------------------------------------------------------------------ ecl_buf, transient

def _ecl_tran():
    return tran_judge_cases.tran(ECL)      # figures and checks shared with tests/test_dlatch_bench.py


@pytest.mark.parametrize("leg, name", [("out", "Y"), ("leg_n", "YN"), ("diff", "Y-YN")])
def test_ecl_tran_judges_single_leg(leg, name):
    judges = {k: fn for k, (fn, _) in ECL.tran_judges().items()}
    assert all(fn(_ecl_tran()).ok for fn in judges.values())
    tran_judge_cases.check_single_leg(judges, ECL, leg, name)


def test_ecl_tran_worst_leg_whatever_the_order():
    judges = {k: fn for k, (fn, _) in ECL.tran_judges().items()}
    for a, b in ((6.0, 7.0), (7.0, 6.0)):
        t = _ecl_tran()
        t["typ"]["rise_delay_ps"] = a
        t["slow"]["leg_n"]["fall_delay_ps"] = b
        v = judges["delays"](t)
        assert v.worst == max(a, b)
        assert v.where.startswith("YN/" if b > a else "Y/")
    for a, b in ((340.0, 330.0), (330.0, 340.0)):
        t = _ecl_tran()
        t["typ"]["swing_eye_mv"] = a
        t["slow"]["leg_n"]["swing_eye_mv"] = b
        v = judges["swing"](t)
        assert v.worst == pytest.approx(min(a, b) / ECL.STATED_SWING_MV)


def test_ecl_tran_missing_leg_is_an_error():
    judges = {k: fn for k, (fn, _) in ECL.tran_judges().items()}
    t = _ecl_tran()
    del t["slow"]["diff"]
    for fn in judges.values():
        with pytest.raises(ReportError):
            fn(t)


# ------------------------------------------------------------------ ecl_buf, roles

def test_ecl_roles_found_by_connection_and_a_missing_device_named():
    sch = flow_schematic("ecl_buf")
    sub = netlist.parse(sch.read_text())["ecl_buf"]
    pm = netlist.port_map(sub, ECL.PORTS)
    r = ECL.roles(sub, pm)
    assert r.devices == {"qt": "QT", "qa": "QA", "qan": "QAN", "qca": "QCA", "qcan": "QCAN", "q1p": "Q1P",
                         "q2p": "Q2P", "d1p": "QD1P", "r1p": "R1P", "r2p": "R2P", "q1n": "Q1N", "q2n": "Q2N",
                         "d1n": "QD1N", "r1n": "R1N", "r2n": "R2N", "re": "RE", "rla": "RLA", "rlan": "RLAN"}
    assert not r.notes
    # renamed devices are found by their connections
    text = sch.read_text()
    for a, b in (("QA ", "Q17 "), ("QCAN ", "Q3 "), ("R2N ", "R9 ")):
        text = text.replace(f"\n{a}", f"\n{b}")
    sub2 = netlist.parse(text)["ecl_buf"]
    r2 = ECL.roles(sub2, netlist.port_map(sub2, ECL.PORTS))
    assert (r2.devices["qa"], r2.devices["qcan"], r2.devices["r2n"]) == ("Q17", "Q3", "R9")
    # the cascode's base taken off VCC, or the tail's off VB, is noted; a pair with no tail is an error
    sub3 = netlist.parse(sch.read_text().replace("QCA ON VCC CA", "QCA ON VT CA"))["ecl_buf"]
    assert any("QCA" in n for n in ECL.roles(sub3, netlist.port_map(sub3, ECL.PORTS)).notes)
    sub4 = netlist.parse(sch.read_text().replace("QT TE VB ET", "QT TE VEE ET"))["ecl_buf"]
    assert any("QT's base" in n for n in ECL.roles(sub4, netlist.port_map(sub4, ECL.PORTS)).notes)
    sub5 = netlist.parse(sch.read_text().replace("QT TE VB ET", "QT TX VB ET"))["ecl_buf"]
    with pytest.raises(EtileError, match="QT"):
        ECL.roles(sub5, netlist.port_map(sub5, ECL.PORTS))


def test_ecl_levels_are_stated_per_corner_and_an_unknown_corner_is_an_error():
    for c in ("typ", "slow"):
        lo, hi = sim.levels(ECL, sim.rails(sim.corner(c)), sim.corner(c))
        assert (lo, hi) == ECL.STATED_LEVELS_V[c]
        assert (hi - lo) * 1e3 >= ECL.STATED_SWING_MV
    fake = sim.Corner("fast", "hbt_bcs", "res_bcs", "mos_ff", "dio_ff", 0.0, 1.05)
    with pytest.raises(ReportError, match="fast"):
        ECL.input_levels(sim.rails(fake), fake)


# ------------------------------------------------------------------ the shared bench plumbing

def test_default_dc_drive_sets_the_complement_leg_opposite():
    class Conv:
        port_of = {"a": "a", "an": "an", "y": "y", "yn": "yn"}
    c = sim.corner("typ")
    r = sim.rails(c)
    deck, states = sim.default_dc_drive(ECL, r, Conv(), {"a": "a", "an": "an"}, c)
    lo, hi = ECL.STATED_LEVELS_V["typ"]
    assert f"VA a 0 dc {hi:.6g}" in deck and f"VAN an 0 dc {lo:.6g}" in deck
    assert states["high"] == [f"alter va dc = {hi:.6g}", f"alter van dc = {lo:.6g}"]
    assert states["low"] == [f"alter va dc = {lo:.6g}", f"alter van dc = {hi:.6g}"]


def test_a_bench_without_transient_must_say_why_and_one_without_input_needs_its_drive(tmp_path):
    import types
    b = types.SimpleNamespace(CELL="x", TRAN=False)
    with pytest.raises(EtileError, match="NO_TRAN"):
        sim.has_tran(b)
    b.NO_TRAN = "a reason"
    assert not sim.has_tran(b)
    assert sim.tran_judges(b) == {}
    with pytest.raises(EtileError, match="no transient"):
        sim.tran_test(REPO / "cells" / "bias_mirror" / "bias_mirror.spice", "typ", BM)
    # a copy of bias_mirror's bench without its own DC drive: it has no INPUT, so it is refused
    root = tmp_path / "cells"
    for c in ("ecl_buf", "bias_mirror"):
        shutil.copytree(REPO / "cells" / c, root / c)
    p = root / "bias_mirror" / "bias_mirror_bench.py"
    p.write_text(p.read_text().replace("def dc_drive(", "def not_the_dc_drive("))
    with pytest.raises(EtileError, match="INPUT"):
        sim.load_bench("bias_mirror", root)


def test_bench_states_doubled_is_an_error():
    import types
    with pytest.raises(EtileError):
        sim.bench_states(types.SimpleNamespace(CELL="x", STATES=("a", "a")))
    assert sim.bench_states(BM) == ("one_tail", "max_tails")


def test_differential_tran_table_has_a_row_per_leg():
    f = _ecl_tran()
    for c in f:
        for g in (f[c], f[c]["leg_n"], f[c]["diff"]):
            g.update(rise_time_ps=5.0, fall_time_ps=5.0, overshoot_mv=1.0, undershoot_mv=1.0)
        f[c].update(load="2e-14", i_vcc_mean_ma=4.0, i_vt_mean_ma=-2.0, i_vt_sunk_ma=2.0, p_cell_mw=13.2)
    rows = sim.tran_table(f, ECL.LEG_NAMES)
    assert sum(1 for r in rows if r.startswith("| typ | 2e-14 |")) == 3
    assert any("| Y - YN |" in r for r in rows)
    assert sum(1 for r in rows if r.startswith("| slow | 4.000 / 2.000 | 13.200 |")) == 1
    assert f"| corner | {sim.POWER_HEAD} |" in rows
    # a figure the power columns need, missing, is an error, not a blank
    del f["slow"]["p_cell_mw"]
    with pytest.raises(ReportError, match="p_cell_mw"):
        sim.tran_table(f, ECL.LEG_NAMES)
