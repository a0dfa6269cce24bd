"""The verdicts and states of ecl_mux2's bench (cells/ecl_mux2/ecl_mux2_bench.py).

Each gate: a case just past its limit on each side fails, a case just inside
passes, a single item (one corner, state, leg or device) past the limit fails
while the rest pass, the worst value is found whatever the order, and a
missing or garbled input is an error, never a pass (the judges over the
state table: tests/state_judge_cases.py; the transient's:
tests/tran_judge_cases.py). The numbers of the judge tests are made here (no
simulation). The last tests run ngspice on the hand-written schematics at
typ: every state lands where it is sent, and a copy with S and SN exchanged
at the select pair is stopped by the state check.
"""
from __future__ import annotations

import math
import re

import pytest

from etile import REPO, EtileError, ReportError, netlist, sim, spec

import state_judge_cases
import tran_judge_cases

MX = sim.load_bench("ecl_mux2")
BUF = sim.load_bench("ecl_buf")
CORNERS = ("typ", "slow")
SCH = REPO / "cells" / "ecl_mux2" / "ecl_mux2.spice"


# ------------------------------------------------------------------ what the bench states

def test_states_every_combination_and_the_function():
    assert len(MX.STATES) == 8 and len(set(MX.STATES)) == 8
    assert sim.bench_states(MX) == MX.STATES
    seen = set()
    for st in MX.STATES:
        m = re.fullmatch(r"s([01])_d0_([01])_d1_([01])", st)
        assert m, st
        s, d0, d1 = (int(x) for x in m.groups())
        seen.add((s, d0, d1))
        # Y = D1 while S is high, D0 while S is low (the schematic's header)
        assert MX.STATE_Y[st] == (d1 if s else d0), st
        assert (MX.STATE_S[st], MX.STATE_D0[st], MX.STATE_D1[st]) == (s, d0, d1)
    assert len(seen) == 8
    assert MX.TRAN_SELECT == 0


def test_stated_figures_and_the_bit_stream_contract():
    # ecl_buf's stated figures, taken from its bench, not restated
    assert MX.STATED_LEVELS_V == BUF.STATED_LEVELS_V and MX.LEVEL_TOL_MV == BUF.LEVEL_TOL_MV
    assert (MX.STATED_SWING_MV, MX.STATED_SWING_DIFF_MV, MX.STREAM_SWING_MV) == \
        (BUF.STATED_SWING_MV, BUF.STATED_SWING_DIFF_MV, BUF.STREAM_SWING_MV)
    assert MX.LOAD_F == BUF.LOAD_F and MX.RATE_GBPS == float(spec.load()["sdc"]["serial_rate_gbps"])
    # the contract of issue 14 between the bench and etile/stream.py, etile/timing.py
    assert (MX.INPUT, MX.INPUT_N, MX.INPUT2, MX.INPUT2_N, MX.OUTPUT, MX.OUTPUT_N, MX.CLOCK, MX.CLOCK_N) == \
        ("D0", "D0N", "D1", "D1N", "Y", "YN", "S", "SN")
    assert (MX.SELECT_HIGH, MX.CLOCK_DRIVER, MX.DATA_DRIVER, MX.FANOUT_CELL, MX.BIAS) == \
        ("INPUT2", "ecl_shift", "ecl_buf", "ecl_buf", "bias_mirror")
    assert not hasattr(MX, "TRANSPARENT")
    assert MX.FAULTS == ("fault.mux_select_reversed",)
    assert len(MX.NPNS) == 15 and len(set(MX.NPNS)) == 15
    assert MX.PORTS == ["D0", "D0N", "D1", "D1N", "S", "SN", "Y", "YN", "VCC", "VT", "VB", "VEE", "SUB"]


def _top(text):
    """The deck's own lines, outside every .subckt."""
    top, inside = [], False
    for ln in text.splitlines():
        low = ln.lower()
        inside = (inside or low.startswith(".subckt")) and not low.startswith(".ends")
        if not inside and not low.startswith(".ends"):
            top.append(ln)
    return top


NETS = {k: k for k in ("d0", "d0n", "d1", "d1n", "s", "sn")}


def test_the_library_cells_around_the_mux():
    c = sim.corner("typ")
    r = sim.rails(c)
    lo, hi = MX.input_levels(r, c)
    deck, states = MX.dc_drive(r, None, NETS, c)
    text = MX.support(c, r) + deck
    for cell in ("bias_mirror", "ecl_buf", "ecl_shift"):
        assert text.lower().count(f".subckt lib_{cell} ") == 1, cell
    top = _top(text)
    xs = {ln.split()[0]: ln.split() for ln in top if ln.startswith("X")}
    assert set(xs) == {"XBIAS", "XCKB", "XCKS", "XDRV0", "XDRV1"}
    assert xs["XCKB"][-1] == xs["XDRV0"][-1] == xs["XDRV1"][-1] == "lib_ecl_buf" and xs["XCKS"][-1] == "lib_ecl_shift"
    # the select through the shifter onto S/SN; each data pair from its own driving buffer
    assert xs["XCKS"][3:5] == ["s", "sn"] and xs["XCKB"][3:5] == xs["XCKS"][1:3]
    assert xs["XDRV0"][3:5] == ["d0", "d0n"] and xs["XDRV1"][3:5] == ["d1", "d1n"]
    for x in xs.values():                       # none of them on the cell's own rails
        assert "vcc" not in x and "vt" not in x and "vcc_lib" in x
    # the sources the support holds: S low (the transient's select)
    src = {ln.split()[0]: float(ln.split()[4]) for ln in top if ln.startswith("V") and " dc " in ln}
    assert (src["VCKA"], src["VCKAN"]) == (lo, hi)
    # every state sets every source to its bits, the complements at the other level
    assert list(states) == list(MX.STATES)
    for st, lines in states.items():
        dcs = {m.group(1): float(m.group(2)) for m in (re.match(r"alter (\w+) dc = (\S+)", x) for x in lines) if m}
        for a, bits in (("vcka", MX.STATE_S), ("vd0a", MX.STATE_D0), ("vd1a", MX.STATE_D1)):
            assert dcs[a] == (hi if bits[st] else lo) and dcs[a + "n"] == (lo if bits[st] else hi), (st, a)
        assert sum(x.startswith("alter @") for x in lines) == 6


def test_the_transient_toggles_the_unselected_pair_against_the_selected():
    c = sim.corner("typ")
    r = sim.rails(c)
    lo, hi = MX.input_levels(r, c)
    pattern = "0110100"
    text = MX.tran_drive(c, r, {"d1": "n1", "d1n": "n1n"}, pattern, MX.RATE_GBPS, 10.0, (lo, hi))
    lines = {ln.split()[0]: ln for ln in text.splitlines()}
    assert set(lines) == {"VD1", "VD1N"}
    d0, _ = sim.pwl_pattern(pattern, MX.RATE_GBPS, 10.0, lo, hi)        # what tran_test drives on D0
    d0n, _ = sim.pwl_pattern(pattern, MX.RATE_GBPS, 10.0, hi, lo)
    assert lines["VD1"].split()[1] == "n1" and lines["VD1"].endswith(d0n)
    assert lines["VD1N"].split()[1] == "n1n" and lines["VD1N"].endswith(d0)


# ------------------------------------------------------------------ the state check

def test_state_check_each_wrong_sign():
    good_all = state_judge_cases.dc(MX)
    for c in CORNERS:
        lo, hi = MX.STATED_LEVELS_V[c]
        for st in MX.STATES:
            good = dict(good_all[c][st])
            for key, bits in (("d0", MX.STATE_D0), ("d1", MX.STATE_D1), ("s", MX.STATE_S)):
                good[f"v_{key}"], good[f"v_{key}n"] = (hi, lo) if bits[st] else (lo, hi)
            corner = sim.corner(c)
            assert MX.dc_state_check(st, good, corner) == ""
            for what, p, n in (("Y", "v_y", "v_yn"), ("S", "v_s", "v_sn"), ("D0", "v_d0", "v_d0n"),
                               ("D1", "v_d1", "v_d1n")):
                flipped = dict(good, **{p: good[n], n: good[p]})
                got = MX.dc_state_check(st, flipped, corner)
                assert f"{what} - {what}N" in got and got.count(" - ") == 1, (st, what, got)
                level = dict(good, **{n: good[p]})             # equal legs: neither sign
                assert f"{what} - {what}N" in MX.dc_state_check(st, level, corner)
                gone = {k: v for k, v in good.items() if k != n}
                assert f"no {p} / {n}" in MX.dc_state_check(st, gone, corner)
                assert f"no {p}" in MX.dc_state_check(st, dict(good, **{p: math.nan}), corner)
    assert MX.dc_state_check("s2_d0_0_d1_0", good_all["typ"][MX.STATES[0]], sim.corner("typ"))


# ------------------------------------------------------------------ the DC judges

def test_levels_each_side_single_state_and_leg_worst_and_garbled():
    state_judge_cases.levels(MX)


def test_dc_swing_each_side_single_state_pairing_and_garbled():
    state_judge_cases.swing(MX)


def test_tail_each_side_single_state_worst_and_garbled():
    state_judge_cases.tail(MX)


def test_vce_single_device_single_state_worst_and_garbled():
    state_judge_cases.vce(MX)


def test_dc_table_rows_and_a_missing_figure():
    state_judge_cases.table(MX)


def test_dc_judges_are_the_four():
    assert set(MX.dc_judges()) == {"levels", "swing_dc", "tail_current", "vce_dc"}


# ------------------------------------------------------------------ transient

def _tran():
    return tran_judge_cases.tran(MX, CORNERS)


JUDGES = {k: fn for k, (fn, _) in sim.tran_judges(MX).items()}


@pytest.mark.parametrize("leg, name", [("out", "Y"), ("leg_n", "YN"), ("diff", "Y-YN")])
def test_tran_judges_single_leg_each_side(leg, name):
    assert set(JUDGES) == {"swing", "ringing", "delays"} and all(fn(_tran()).ok for fn in JUDGES.values())
    tran_judge_cases.check_single_leg(JUDGES, MX, leg, name, CORNERS)


def test_tran_worst_leg_whatever_the_order_and_a_missing_leg():
    judges = JUDGES
    cases = (("delays", ("typ", "out", "rise_delay_ps"), ("slow", "leg_n", "fall_delay_ps"), (6.0, 7.0), max),
             ("swing", ("typ", "out", "swing_eye_mv"), ("slow", "leg_n", "swing_eye_mv"), (340.0, 330.0), min),
             ("ringing", ("typ", "diff", "margin_left_mv"), ("slow", "out", "margin_left_mv"), (100.0, 90.0), min))
    names = {"out": "Y/", "leg_n": "YN/", "diff": "Y-YN/"}
    for judge, (c1, l1, k1), (c2, l2, k2), pair, pick in cases:
        for a, b in (pair, pair[::-1]):
            t = _tran()
            tran_judge_cases.set_fig(t, c1, l1, k1, a)
            tran_judge_cases.set_fig(t, c2, l2, k2, b)
            v = judges[judge](t)
            want = pick(a, b)
            assert v.worst == pytest.approx(want / MX.STATED_SWING_MV if judge == "swing" else want)
            assert v.where.startswith(names[l1] if want == a else names[l2]), (judge, a, b, v.where)
    # a corner without a leg, a leg without a figure, no corner: errors
    for garble, which in ((lambda t: t["slow"].pop("diff"), judges),
                          (lambda t: t["typ"]["leg_n"].pop("swing_eye_mv"), ("swing",)),
                          (lambda t: t.clear(), judges)):
        for name in which:
            t = _tran()
            garble(t)
            with pytest.raises(ReportError):
                judges[name](t)


# ------------------------------------------------------------------ roles

def _roles(text):
    sub = netlist.parse(text)["ecl_mux2"]
    return MX.roles(sub, netlist.port_map(sub, MX.PORTS))


def test_roles_found_by_connection():
    text = SCH.read_text()
    r = _roles(text)
    want = {k: k.upper() for k in MX.NPNS + ("re", "rla", "rlan", "r1p", "r2p", "r1n", "r2n")}
    assert r.devices == dict(want, d1p="QD1P", d1n="QD1N")      # the schematic's names, found by connection
    assert not r.notes
    assert {k: r.nets[k] for k in ("te", "t1", "t0", "on", "op")} == \
        {"te": "TE", "t1": "T1", "t0": "T0", "on": "ON", "op": "OP"}
    assert set(MX.NPNS) <= set(r.devices)
    t2 = text                                     # renamed devices are found by their connections
    for a, b in (("QSN ", "Q17 "), ("QA ", "Q3 "), ("R2N ", "R9 ")):
        t2 = t2.replace(f"\n{a}", f"\n{b}")
    r2 = _roles(t2)
    assert (r2.devices["qsn"], r2.devices["qa"], r2.devices["r2n"]) == ("Q17", "Q3", "R9")


@pytest.mark.parametrize("old, new, word", [
    ("QS T1 S TE", "QS T0 S TE", "QB's emitter"),            # a select device's collector moved
    ("QSN T0 SN TE", "QSN T1 SN TE", "QA's emitter"),
    ("QSN T0 SN TE", "QSN T0 SN ET", "QSN's emitter"),
    ("QAN CAN D0N T0", "QAN CAN D0N T1", "QAN's emitter"),
    ("QBN CAN D1N T1", "QBN CAN D1N T0", "QBN's emitter"),
    ("QA CA D0 T0", "QA CAN D0 T0", "QA's collector"),
    ("QAN CAN D0N T0", "QAN CA D0N T0", "QAN's collector"),
    ("QT TE VB ET", "QT TE VEE ET", "QT's base"),
    ("QCAN OP VCC CAN", "QCAN OP VT CAN", "QCAN's base"),
    ("Q1P YCP OP Y", "Q1P YCP ON Y", "Q1P's base"),
])
def test_roles_note_a_damaged_netlist(old, new, word):
    text = SCH.read_text()
    assert old in text
    notes = _roles(text.replace(old, new)).notes
    assert any(word in n for n in notes), (word, notes)


def test_roles_note_the_select_reversed():
    """S and SN exchanged at the select pair (fault.mux_select_reversed's
    nature): QS is then the device on T0, and the D1 pair's emitters are
    noted off its collector, the D0 pair's off QSN's."""
    text = SCH.read_text()
    bad = text.replace("QS T1 S TE", "QS T1 SN TE").replace("QSN T0 SN TE", "QSN T0 S TE")
    r = _roles(bad)
    assert (r.devices["qs"], r.devices["qsn"]) == ("QSN", "QS") and (r.nets["t1"], r.nets["t0"]) == ("T0", "T1")
    for word in ("QB's emitter", "QBN's emitter", "QA's emitter", "QAN's emitter"):
        assert any(word in n for n in r.notes), (word, r.notes)


@pytest.mark.parametrize("old, new, word", [
    ("QT TE VB ET", "QT TX VB ET", "QT"),                     # no tail under the select pair
    ("QA CA D0 T0", "QA CA D1 T0", "QB"),                     # two devices on D1, none on D0
    ("QS T1 S TE", "QS T1 SN TE", "QS"),                      # both select devices on SN
    ("RLAN VCC OP", "RLAN VCC OX", "RLAN"),
])
def test_roles_without_a_device_are_an_error_naming_it(old, new, word):
    text = SCH.read_text()
    assert old in text
    with pytest.raises(EtileError, match=word):
        _roles(text.replace(old, new))


# ------------------------------------------------------------------ ngspice: the states as set

def test_every_state_lands_where_it_is_sent():
    res = sim.dc_test(SCH, "typ", MX, run_name="ci-mux2-states")
    for st in MX.STATES:
        assert (res[st]["v_y"] > res[st]["v_yn"]) is bool(MX.STATE_Y[st]), st
        assert (res[st]["v_s"] > res[st]["v_sn"]) is bool(MX.STATE_S[st]), st


def test_a_copy_with_the_select_reversed_is_stopped_by_the_state_check(tmp_path):
    """S and SN exchanged at the select pair (the nature of
    fault.mux_select_reversed, here on a copy of the schematic): Y follows D0
    while S is high; dc_test must stop on the first state where that shows,
    naming it, not report its figures."""
    text = SCH.read_text()
    bad = text.replace("QS T1 S TE", "QS T1 SN TE").replace("QSN T0 SN TE", "QSN T0 S TE")
    assert bad != text
    f = tmp_path / "ecl_mux2.spice"
    f.write_text(bad)
    with pytest.raises(ReportError, match=r"DC state s1_d0_0_d1_1: Y - YN"):
        sim.dc_test(f, "typ", MX, run_name="ci-mux2-select-reversed")
