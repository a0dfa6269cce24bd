"""ecl_mux2's timing figures and its fig.kit_compare rows (cells/ecl_mux2/ecl_mux2_timing.py on etile/timing.py).

Unit tests (no ngspice) feed the multiplexer's function, its measures, the
comparison, the judges and the kit's Liberty look-up synthetic inputs:
each check just past its limit on each side, a single failing event among
passing ones, garbled and missing inputs, and every worst/least value on
unequal inputs in both orders. The comparison must catch, on synthetic
figure sets, a factor of 2 on each figure, a swapped edge (rise for
fall), a swapped leg (Y for YN) and min for max, each in both orders.
Flow tests (ngspice): one schematic point per corner (main run and
ecl_buf's input capacitance, shared by the tests of that corner), a
planted test bug (the select's legs exchanged in a copy of the
hand-written schematic) that the function check must catch, and, once
the multiplexer has a layout, the extracted points and their comparison
with the schematic's.
"""
from __future__ import annotations

import copy
import re

import pytest

from etile import REPO, EtileError, ReportError, flow, kit, sim, stage, stream, timing
from test_timing import (_bad, _leg, corner_groups, extracted_problems, factor_missed, gates_missed, garbled_judged,
                         kit_errors_missed, kit_res, kit_row, main_table, schematic_point, small_lib)

MX = timing.experiment("ecl_mux2")
LEVEL = timing.level_mv()
HOLD = MX.hold_level_mv()
RAMP = timing.ramp_ps()
CASES = REPO / "tests" / "cases" / "ecl_mux2"


# ------------------------------------------------------------------ the cell, its bench's contract, the function

def test_pins_and_sense_are_the_bench_contract():
    bench = sim.load_bench("ecl_mux2")
    assert (bench.INPUT, bench.INPUT_N, bench.INPUT2, bench.INPUT2_N) == ("D0", "D0N", "D1", "D1N")
    assert (bench.CLOCK, bench.CLOCK_N, bench.OUTPUT, bench.OUTPUT_N) == ("S", "SN", "Y", "YN")
    assert bench.CLOCK_DRIVER == timing.SHIFT and bench.DATA_DRIVER == bench.FANOUT_CELL == timing.DRIVER
    assert bench.BIAS == timing.BIAS
    # OUTPUT follows SELECT_HIGH's input while CLOCK is high, the other while low
    pin = {"INPUT": "d0", "INPUT2": "d1"}
    other = {"INPUT": "INPUT2", "INPUT2": "INPUT"}[bench.SELECT_HIGH]
    for s0 in (0, 1):
        for d0 in (0, 1):
            for d1 in (0, 1):
                init = {"d0": d0, "d1": d1, "s": s0}
                st = MX.mux_states([(100.0, "s", 1 - s0)], init) if d0 != d1 else []
                for x in st:
                    sel = pin[bench.SELECT_HIGH] if x["s"] else pin[other]
                    assert x["y"] == x[sel], (init, x)
    have = [p.upper() for p in timing.schematic_ports("ecl_mux2")]
    assert set(MX.PINS) <= set(have)
    with pytest.raises(EtileError, match="SN"):
        timing.check_ports(MX.CELL, [p for p in have if p != "SN"], MX.PINS)


def test_states_of_the_main_run_cover_every_group_and_the_unselected_moves():
    st = MX.mux_states()
    kinds = {(s["kind"], s["y"]) for s in st}
    for g in MX.EDGE_GROUPS:
        assert (g, 1) in kinds and (g, 0) in kinds, g
    unsel = [(s["what"], s["value"]) for s in st if s["kind"] == "unselected"]
    assert sorted(unsel) == [("d0", 0), ("d0", 1), ("d1", 0), ("d1", 1)]
    for s in st:
        if s["kind"] == "unselected":
            assert s["y"] == s["y_before"]
        else:
            assert s["y"] != s["y_before"]
        if s["kind"].startswith("s_y"):
            assert s["d0"] != s["d1"] and (s["kind"] == "s_y_follow") == (s["d1"] == 1)
    # the events are 100 ps apart and end before the run does
    ts = [e[0] for e in MX.MAIN_EVENTS]
    assert all(b - a == 100.0 for a, b in zip(ts, ts[1:])) and ts[-1] + 100.0 == MX.MAIN_TSTOP_PS
    assert MX.MAIN_POWER_WINDOW_PS == (ts[0], MX.MAIN_TSTOP_PS) and MX.MAIN_STATIC_WINDOW_PS[1] < ts[0]


@pytest.mark.parametrize("events, initial, match", [
    (((100.0, "s", 1),), {"d0": 1, "d1": 1, "s": 0}, "D0 = D1"),
    (((100.0, "d0", 0),), {"d0": 0, "d1": 1, "s": 0}, "the value it has"),
    (((100.0, "clk", 1),), {"d0": 0, "d1": 1, "s": 0}, "not"),
    (((100.0, "d0", 2),), {"d0": 0, "d1": 1, "s": 0}, "not"),
    (((100.0, "d0", 1),), {"d0": 0, "s": 0}, "initial"),
])
def test_states_refuse_bad_schedules(events, initial, match):
    with pytest.raises(EtileError, match=match):
        MX.mux_states(events, initial)


def test_the_copy_s_tails_on_two_mirrors_each_within_the_most_one_feeds(monkeypatch):
    most = int(sim.load_bench("bias_mirror").TAIL_COUNT)
    groups = MX.tail_groups()
    counts = {m: stream.count_tails(g, "bias_mirror") for m, g in groups.items()}
    assert all(n <= most for n in counts.values())
    # the whole copy would be more than one mirror feeds: that is why there are two
    total = sum(counts.values())
    assert total > most
    parts = MX.parts({})
    text = MX.main_deck(parts, sim.corner("typ"))
    assert len(re.findall(r"^XBIAS\S* ", text, re.M)) == len(MX.MIRRORS) == len(groups)
    cell_of = {v: k for k, v in parts.names.items()}
    on = {m: 0 for m in MX.MIRRORS}
    for ln in text.splitlines():
        x = ln.split()
        if ln.startswith("X") and x[-1] in cell_of and cell_of[x[-1]] != "bias_mirror":
            # the multiplexer's VB pin reaches vb_0 through VBD (its tail current's sense)
            vb = [m for m in MX.MIRRORS if f"vb{m}_0" in x or (m == "" and "vb_d" in x)]
            assert len(vb) == 1, ln
            on[vb[0]] += stream.tails(cell_of[x[-1]])
    assert on == counts
    # a larger fan-out would put more on the first mirror than it feeds: an error, not a run
    monkeypatch.setattr(timing, "fanout", lambda: most)
    with pytest.raises(EtileError, match="bias mirror"):
        MX.main_deck(MX.parts({}), sim.corner("typ"))


# ------------------------------------------------------------------ a synthetic main run

LO, HI = 2.04, 2.42          # L2 levels of the synthetic legs (V)
SLO, SHI = 1.21, 1.59        # L3 (S)
PATH = {"d0": 4.0, "d1": 4.3, "s": 5.5}      # source ramp middle to the pins (ps)
DELAYS = {("d0_y", 1): (4.4, 4.9), ("d0_y", -1): (5.7, 5.2), ("d1_y", 1): (4.1, 4.6), ("d1_y", -1): (5.3, 5.0),
          ("s_y_follow", 1): (5.0, 6.1), ("s_y_follow", -1): (7.6, 6.8),
          ("s_y_invert", 1): (5.4, 6.6), ("s_y_invert", -1): (8.2, 7.1)}


def synth(delays=DELAYS, dips: dict | None = None, stuck: float | None = None, step: float = 0.1,
          tstop: float = MX.MAIN_TSTOP_PS):
    """Waveforms of copy 0 as MX.measure_main reads them. delays[(kind,
    y_dir)] = (Y leg delay, YN leg delay) from the input's crossing; dips:
    {time: mV off Y - YN's magnitude (a triangle 4 ps wide)}; stuck: the
    ramp start of an event whose output does not move."""
    ts = [round(i * step, 6) for i in range(int(tstop / step) + 1)]
    steps: dict[str, list] = {x: [] for x in MX.INPUTS}
    y_steps, yn_steps = [], []
    for s in MX.mux_states():
        x = s["t"] + RAMP / 2 + PATH[s["what"]]
        steps[s["what"]].append((x, s["value"]))
        if s["kind"] != "unselected" and s["t"] != stuck:
            dy, dyn = delays[(s["kind"], 1 if s["y"] else -1)]
            y_steps.append((x + dy, HI if s["y"] else LO))
            yn_steps.append((x + dyn, LO if s["y"] else HI))
    w = {"time": [t * 1e-12 for t in ts]}
    for x in MX.INPUTS:
        lo, hi = (SLO, SHI) if x == "s" else (LO, HI)
        v0 = MX.MAIN_INITIAL[x]
        w[f"v({x}_0)"] = _leg(ts, hi if v0 else lo, [(c, hi if v else lo) for c, v in steps[x]], RAMP)
        w[f"v({x}n_0)"] = _leg(ts, lo if v0 else hi, [(c, lo if v else hi) for c, v in steps[x]], RAMP)
    y, yn = _leg(ts, LO, y_steps, 4.0), _leg(ts, HI, yn_steps, 4.0)
    for tc, mv in (dips or {}).items():
        i = ts.index(round(tc, 1))
        side = 1 if y[i] > yn[i] else -1
        y = [v - side * max(0.0, 1 - abs(t - tc) / 2) * mv / 1e3 for t, v in zip(ts, y)]
    w.update({"v(y_0)": y, "v(yn_0)": yn, "i(vccd)": [-4.2e-3] * len(ts), "i(vtd)": [2.27e-3] * len(ts),
              "i(veed)": [1.93e-3] * len(ts), "i(vbd)": [1e-5] * len(ts)})
    return ts, w


R = sim.rails(sim.corner("typ"))
SETTLED = (HI - LO) * 1e3


def test_measure_main_finds_each_planted_delay():
    ts, w = synth()
    m = MX.measure_main(ts, w, R, LEVEL)
    for g in MX.EDGE_GROUPS:
        up, dn = DELAYS[(g, 1)], DELAYS[(g, -1)]
        assert m[g]["y"]["rise_delay_ps"] == pytest.approx(up[0], abs=0.02)
        assert m[g]["y"]["fall_delay_ps"] == pytest.approx(dn[0], abs=0.02)
        assert m[g]["yn"]["fall_delay_ps"] == pytest.approx(up[1], abs=0.02)
        assert m[g]["yn"]["rise_delay_ps"] == pytest.approx(dn[1], abs=0.02)
        assert m[g]["diff"]["rise_delay_ps"] == pytest.approx(sum(up) / 2, abs=0.02)
        assert m[g]["diff"]["fall_delay_ps"] == pytest.approx(sum(dn) / 2, abs=0.02)
        assert m[g]["stage_delay_ps"] == pytest.approx((sum(up) + sum(dn)) / 4, abs=0.02)
        legs = [*up, *dn]
        assert m[g]["worst"]["leg_delay_ps_max"] == pytest.approx(max(legs), abs=0.02)
        assert m[g]["worst"]["leg_delay_ps_min"] == pytest.approx(min(legs), abs=0.02)
    f, i = m["s_y_follow"]["diff"], m["s_y_invert"]["diff"]
    assert m["s_y"]["rise_delay_ps"] == pytest.approx((f["rise_delay_ps"] + i["rise_delay_ps"]) / 2)
    assert m["s_y"]["fall_delay_ps"] == pytest.approx((f["fall_delay_ps"] + i["fall_delay_ps"]) / 2)
    legs = [v for g in MX.S_GROUPS for k in (1, -1) for v in DELAYS[(g, k)]]
    assert m["s_y"]["worst"]["leg_delay_ps_max"] == pytest.approx(max(legs), abs=0.02)
    assert m["s_y"]["worst"]["leg_delay_ps_min"] == pytest.approx(min(legs), abs=0.02)
    assert m["unselected_swing_min_mv"] == pytest.approx(SETTLED, abs=0.5)
    assert m["end_min_mv"] == pytest.approx(SETTLED, abs=0.5)
    p = timing.main_power(ts, w, R, MX.MAIN_POWER_WINDOW_PS, MX.MAIN_STATIC_WINDOW_PS)
    assert p["p_cell_mw"] == pytest.approx(3.3 * 4.2) and p["i_tail_ma"] == pytest.approx(1.92)


def _group(up, dn):
    """A path_figures group from Y-rising and Y-falling edges {'diff', 'y', 'yn'}."""
    return MX.path_figures({1: up, -1: dn})


def test_each_worst_and_least_in_both_orders():
    up = {"diff": 6.0, "y": 5.0, "yn": 7.0}
    dn = {"diff": 6.5, "y": 8.0, "yn": 4.0}
    for a, b in ((up, dn), (dn, up)):
        g = _group(a, b)
        assert g["worst"]["diff_delay_ps_max"] == max(a["diff"], b["diff"])
        assert g["worst"]["diff_delay_ps_min"] == min(a["diff"], b["diff"])
        assert g["worst"]["leg_delay_ps_max"] == 8.0 and g["worst"]["leg_delay_ps_min"] == 4.0
        assert g["y"]["rise_delay_ps"] == a["y"] and g["yn"]["rise_delay_ps"] == b["yn"]
        assert g["stage_delay_ps"] == pytest.approx(6.25)
    with pytest.raises(ReportError, match="Y-rising and a Y-falling"):
        MX.path_figures({1: up})
    # the S path over its two groups: each order of the groups, and the greatest / least in either
    g1 = _group({"diff": 6.0, "y": 5.0, "yn": 7.0}, {"diff": 6.4, "y": 6.2, "yn": 6.6})
    g2 = _group({"diff": 7.0, "y": 6.5, "yn": 9.5}, {"diff": 5.8, "y": 3.9, "yn": 7.7})
    for a, b in ((g1, g2), (g2, g1)):
        s = MX.s_path(a, b)
        assert s["worst"]["diff_delay_ps_max"] == 7.0 and s["worst"]["diff_delay_ps_min"] == 5.8
        assert s["worst"]["leg_delay_ps_max"] == 9.5 and s["worst"]["leg_delay_ps_min"] == 3.9
        assert s["rise_delay_ps"] == pytest.approx(6.5) and s["fall_delay_ps"] == pytest.approx(6.1)
        assert s["stage_delay_ps"] == pytest.approx(6.3)
    # the greatest of the kit comparison's paths, in every order
    paths = {"d0_y": {"delay_ps": 5.0}, "d1_y": {"delay_ps": 4.0}, "s_y": {"delay_ps": 6.0}}
    for k in paths:
        p = copy.deepcopy(paths)
        p[k]["delay_ps"] = 9.0
        assert MX.worst_path(p) == k


UNSEL = [s["t"] for s in MX.mux_states() if s["kind"] == "unselected"]


@pytest.mark.parametrize("t_ev", UNSEL)
@pytest.mark.parametrize("margin, ok", [(1.0, True), (-1.0, False)])
def test_unselected_dip_just_each_side_of_the_hold_level_in_each_window(t_ev, margin, ok):
    # a dip in one unselected window only, to the hold level +- 1 mV, 30 ps after the unselected edge
    dip = SETTLED - (HOLD + margin)
    ts, w = synth(dips={t_ev + 30.0: dip})
    if ok:
        m = MX.measure_main(ts, w, R, LEVEL)
        assert m["unselected_swing_min_mv"] == pytest.approx(HOLD + margin, abs=0.5)
        m["power"] = timing.main_power(ts, w, R, MX.MAIN_POWER_WINDOW_PS, MX.MAIN_STATIC_WINDOW_PS)
        assert MX.judge_figures("x", {"main": m}) == []
    else:
        with pytest.raises(ReportError, match=rf"event at {t_ev:g} ps .*unselected"):
            MX.measure_main(ts, w, R, LEVEL)


def test_a_dip_outside_the_unselected_windows_is_not_the_unselected_figure():
    t_edge = next(s["t"] for s in MX.mux_states() if s["kind"] == "d1_y")
    ts, w = synth(dips={t_edge + 60.0: 100.0})
    assert MX.measure_main(ts, w, R, LEVEL)["unselected_swing_min_mv"] == pytest.approx(SETTLED, abs=0.5)


EDGE_EVENTS = [s["t"] for s in MX.mux_states() if s["kind"] != "unselected"]


@pytest.mark.parametrize("t_ev", EDGE_EVENTS)
def test_a_single_output_edge_missing_among_passing_ones_is_named(t_ev):
    ts, w = synth(stuck=t_ev)
    with pytest.raises(ReportError, match=rf"event at {t_ev:g} ps .*multiplexer's function"):
        MX.measure_main(ts, w, R, LEVEL)


@pytest.mark.parametrize("margin, ok", [(1.0, True), (-1.0, False)])
def test_the_end_of_a_window_just_each_side_of_the_level(margin, ok):
    # the value at the end of the first event's window (the second event's ramp start) at level +- 1 mV
    t_end = MX.MAIN_EVENTS[1][0]
    ts, w = synth(dips={t_end: SETTLED - (LEVEL + margin)})
    if ok:
        assert MX.measure_main(ts, w, R, LEVEL)["end_min_mv"] == pytest.approx(LEVEL + margin, abs=0.5)
    else:
        with pytest.raises(ReportError, match=rf"event at {MX.MAIN_EVENTS[0][0]:g} ps .*multiplexer's function"):
            MX.measure_main(ts, w, R, LEVEL)


def test_garbled_or_missing_waveforms_are_errors(tmp_path):
    ts, w = synth()
    # a leg that does not move while the difference does: no 50 % crossing of its own
    w2 = dict(w, **{"v(yn_0)": [(LO + HI) / 2 - 0.2] * len(ts)})
    with pytest.raises(ReportError):
        MX.measure_main(ts, w2, R, LEVEL)
    # a column missing
    w3 = {k: v for k, v in w.items() if k != "v(s_0)"}
    with pytest.raises(ReportError, match=r"v\(s_0\)"):
        MX.measure_main(ts, w3, R, LEVEL)
    # the unselected input does not move in its window (a condition of the test)
    for t_ev in UNSEL:
        w4 = dict(w)
        x = next(e[1] for e in MX.MAIN_EVENTS if e[0] == t_ev)
        for col in (f"v({x}_0)", f"v({x}n_0)"):
            v0 = w[col][ts.index(t_ev)]
            w4[col] = [v0 if t_ev <= t <= t_ev + 100.0 else v for t, v in zip(ts, w[col])]
        with pytest.raises(ReportError, match=rf"event at {t_ev:g} ps .*{x.upper()} - {x.upper()}N"):
            MX.measure_main(ts, w4, R, LEVEL)
    # the waveform ends early
    n = len(ts) // 2
    with pytest.raises(ReportError, match="ends at"):
        MX.measure_main(ts[:n], {k: v[:n] for k, v in w.items()}, R, LEVEL)
    # a truncated waveform file
    f = tmp_path / "wave.txt"
    f.write_text("time " + " ".join(MX.COLS) + "\n" + "0 " + " ".join("1" for _ in MX.COLS) + "\n1e-12 1 2\n")
    with pytest.raises(ReportError):
        sim.read_wrdata(f, MX.COLS)


# ------------------------------------------------------------------ the comparison

def _figs():
    def grp(up_d, dn_d, y, yn):
        return MX.path_figures({1: {"diff": up_d, "y": y[0], "yn": yn[1]}, -1: {"diff": dn_d, "y": y[1], "yn": yn[0]}})
    out = {}
    for c, k in (("typ", 1.0), ("slow", 1.4)):
        g = {"d0_y": grp(5.4 * k, 4.6 * k, (4.4 * k, 6.7 * k), (3.5 * k, 7.8 * k)),
             "d1_y": grp(4.9 * k, 5.8 * k, (4.1 * k, 6.3 * k), (3.3 * k, 7.4 * k)),
             "s_y_follow": grp(6.6 * k, 7.9 * k, (5.0 * k, 8.6 * k), (4.2 * k, 9.5 * k)),
             "s_y_invert": grp(6.1 * k, 8.4 * k, (4.8 * k, 9.1 * k), (4.0 * k, 10.2 * k))}
        g["s_y"] = MX.s_path(g["s_y_follow"], g["s_y_invert"])
        g["power"] = {"p_cell_mw": 13.9 / k, "i_vcc_ma": 4.2 / k, "i_vt_sunk_ma": 2.27, "i_tail_ma": 1.93 / k,
                      "p_static_mw": 13.7 / k}
        g["unselected_swing_min_mv"] = 333.0 / k
        out[c] = g
    return out


def test_the_figure_set_is_what_figures_takes_from_a_point():
    res = {"results": {"schematic": {c: _point(corner=c) for c in ("typ", "slow")}}}
    assert set(MX.figures(res, "schematic")["typ"]) == set(MX.FIGURE_KEYS)
    assert _bad(MX.compare(_figs(), copy.deepcopy(_figs()))) == []


def test_compare_passes_close_figures():
    a = _figs()
    b = copy.deepcopy(a)
    b["typ"]["d0_y"]["y"]["rise_delay_ps"] *= 1.1          # 10 %: inside the delay tolerance
    b["typ"]["power"]["p_cell_mw"] *= 1.02                  # 2 %: inside the power tolerance
    b["slow"]["unselected_swing_min_mv"] *= 1.05            # 5 %: inside the swing tolerance
    assert _bad(MX.compare(a, b)) == [] and _bad(MX.compare(b, a)) == []


def test_compare_catches_a_factor_of_two_on_every_figure_in_both_orders():
    assert factor_missed(MX.compare, _figs()) == []


SWAP_PARTS = [(g, p) for g in MX.EDGE_GROUPS for p in ("diff", "y", "yn")] + [("s_y", None)]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("group, part", SWAP_PARTS)
def test_compare_catches_a_swapped_edge_in_both_orders(corner, group, part):
    a = _figs()
    b = copy.deepcopy(a)
    node = b[corner][group] if part is None else b[corner][group][part]
    node["rise_delay_ps"], node["fall_delay_ps"] = node["fall_delay_ps"], node["rise_delay_ps"]
    assert _bad(MX.compare(b, a)) and _bad(MX.compare(a, b)), (corner, group, part)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("group", MX.EDGE_GROUPS)
def test_compare_catches_a_swapped_leg_in_both_orders(corner, group):
    a = _figs()
    b = copy.deepcopy(a)
    b[corner][group]["y"], b[corner][group]["yn"] = b[corner][group]["yn"], b[corner][group]["y"]
    for rows in (MX.compare(b, a), MX.compare(a, b)):
        assert any("y_minus_yn" in k for k in _bad(rows)), _bad(rows)


MINMAX = [(g, hi, lo) for g in MX.EDGE_GROUPS + ("s_y",)
          for hi, lo in (("diff_delay_ps_max", "diff_delay_ps_min"), ("leg_delay_ps_max", "leg_delay_ps_min"))]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("group, hi, lo", MINMAX)
def test_compare_catches_min_for_max_in_either_set(corner, group, hi, lo):
    a = _figs()
    b = copy.deepcopy(a)
    node = b[corner][group]["worst"]
    node[hi], node[lo] = node[lo], node[hi]
    for rows, which in ((MX.compare(b, a), "a"), (MX.compare(a, b), "b")):
        bad = _bad(rows)
        assert f"{corner}.{group}.worst.{hi[:-4]}_min_above_max_{which}" in bad, bad


def test_compare_verdict_uses_the_mux_s_listed_misses():
    a = _figs()
    b = copy.deepcopy(a)
    b["typ"]["s_y_invert"]["y"]["fall_delay_ps"] *= 1.3
    rows = MX.compare(b, a)
    key = "typ.s_y_invert.y.fall_delay_ps"
    assert key in _bad(rows)
    probs, misses = timing.compare_verdict([r for r in rows if r[0] == key], set(), MX.MISS_PREFIX)
    assert len(probs) == 1 and not misses
    probs, misses = timing.compare_verdict([r for r in rows if r[0] == key], {MX.MISS_PREFIX + key}, MX.MISS_PREFIX)
    assert probs == [] and len(misses) == 1
    # the latch's row does not excuse the multiplexer's figure
    probs, _ = timing.compare_verdict([r for r in rows if r[0] == key], {timing.MISS_PREFIX + key}, MX.MISS_PREFIX)
    assert len(probs) == 1
    # a stale row must go
    probs, _ = timing.compare_verdict(MX.compare(a, a), {MX.MISS_PREFIX + key}, MX.MISS_PREFIX)
    assert probs and "remove the row" in probs[0]


# ------------------------------------------------------------------ the judges

def _point(tail=None, corner="typ"):
    main = copy.deepcopy(_figs()[corner])
    bm = sim.load_bench("bias_mirror")
    main["power"]["i_tail_ma"] = bm.STATED_TAIL_MA[corner] if tail is None else tail
    main["end_min_mv"] = 330.0
    return {"main": main, "cin": {"c_in_ff": 8.0}, "runs": ["r"] * MX.RUNS_PER_POINT}


def test_judge_figures_refuses_missing_garbled_and_non_positive():
    assert MX.judge_figures("x", _point()) == []
    assert garbled_judged(MX, _point(), (
        (("d0_y", "y", "rise_delay_ps"), None), (("d1_y", "diff", "fall_delay_ps"), float("nan")),
        (("s_y_follow", "worst", "leg_delay_ps_max"), -1.0), (("s_y", "stage_delay_ps"), "6.2"),
        (("s_y_invert", "stage_delay_ps"), 0.0), (("s_y", "worst", "diff_delay_ps_min"), None),
        (("power", "p_cell_mw"), 0.0), (("unselected_swing_min_mv",), float("inf")))) == []


@pytest.mark.parametrize("margin, ok", [(0.5, True), (-0.5, False), (0.0, False)])
def test_judge_the_unselected_figure_just_each_side_of_the_hold_level(margin, ok):
    p = _point()
    p["main"]["unselected_swing_min_mv"] = HOLD + margin
    assert (MX.judge_figures("x", p) == []) is ok


def test_judge_a_whole_result_and_each_gate():
    assert gates_missed(MX, _point) == []
    r = {"cell": MX.CELL, "corners": ["typ", "slow"], "errors": [], "netlists": {"schematic": {}},
         "results": {"schematic": {"typ": _point(), "slow": _point(corner="slow")}},
         "kit_compare": {"typ": {"ours": {}, "kit": {}}, "slow": {"ours": {}, "kit": {}}}}
    r["netlists"] = {"extracted": {}, "schematic": {}}
    r["results"]["extracted"] = copy.deepcopy(r["results"]["schematic"])
    r["results"]["extracted"]["slow"]["main"]["s_y"]["worst"]["leg_delay_ps_max"] *= 2
    r["compare"] = [list(x) for x in MX.compare(MX.figures(r, "extracted"), MX.figures(r, "schematic"))]
    probs = timing.judge(r, set(), MX)
    assert any("slow.s_y.worst.leg_delay_ps_max" in p for p in probs), probs
    assert timing.judge(r, {MX.MISS_PREFIX + "slow.s_y.worst.leg_delay_ps_max"}, MX) == []


# ------------------------------------------------------------------ the kit

MUX_LIB = small_lib("tiny_mux", """  cell (tiny_mx) {
    area : 20;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      timing () {
        related_pin : "A0";
        cell_rise (T2x3) { values ("0.10, 0.12, 0.14", "0.20, 0.22, 0.24"); }
        cell_fall (T2x3) { values ("0.11, 0.13, 0.15", "0.21, 0.23, 0.25"); }
      }
      timing () {
        related_pin : "A1";
        cell_rise (T2x3) { values ("0.30, 0.32, 0.34", "0.40, 0.42, 0.44"); }
        cell_fall (T2x3) { values ("0.31, 0.33, 0.35", "0.41, 0.43, 0.45"); }
      }
      timing () {
        related_pin : "S";
        when : "(!A0 * A1)";
        cell_rise (T2x3) { values ("9, 9, 9", "9, 9, 9"); }
        cell_fall (T2x3) { values ("9, 9, 9", "9, 9, 9"); }
      }
      timing () {
        related_pin : "S";
        cell_rise (T2x3) { values ("0.50, 0.52, 0.54", "0.60, 0.62, 0.64"); }
        cell_fall (T2x3) { values ("0.51, 0.53, 0.55", "0.61, 0.63, 0.65"); }
      }
      internal_power () {
        related_pin : "S";
        when : "(A0 * !A1)";
        rise_power (P2x3) { values ("9, 9, 9", "9, 9, 9"); }
        fall_power (P2x3) { values ("9, 9, 9", "9, 9, 9"); }
      }
      internal_power () {
        related_pin : "S";
        rise_power (P2x3) { values ("0.010, 0.010, 0.010", "0.014, 0.014, 0.014"); }
        fall_power (P2x3) { values ("0.006, 0.006, 0.006", "0.010, 0.010, 0.010"); }
      }
    }
    pin (A0) { direction : "input"; }
    pin (A1) { direction : "input"; }
    pin (S) {
      direction : "input";
      internal_power () {
        when : "(A0 * A1)";
        rise_power (P1) { values ("9, 9"); }
        fall_power (P1) { values ("9, 9"); }
      }
      internal_power () {
        rise_power (P1) { values ("0.004, 0.006"); }
        fall_power (P1) { values ("0.002, 0.004"); }
      }
    }
  }
""")


def _kit_mux(lib, slew, load, ghz=1.0):
    """The multiplexer's kit figures as kit_compare reads them, for a cell named tiny_mx."""
    paths = {k: timing.kit_delay(lib, "tiny_mx", arc, slew, load) for k, arc in MX.KIT_ARCS.items()}
    pw = timing.kit_power(lib, "tiny_mx", MX.KIT_POWER_ARC, slew, load, ghz, "x", 2, (("s", "S", 2),))
    return paths, pw


def test_kit_mux_figures_on_a_small_library():
    lib = stage.parse_liberty(MUX_LIB, "tiny_mux.lib")
    # 20 ps and 5 fF: the middle of index_1, a point of index_2
    paths, pw = _kit_mux(lib, 20.0, 5.0)
    assert (paths["d0_y"]["rise_delay_ps"], paths["d0_y"]["fall_delay_ps"]) == pytest.approx((170.0, 180.0))
    assert paths["d1_y"]["delay_ps"] == pytest.approx(375.0)
    # S->X: the group without 'when', not the state-dependent one
    assert paths["s_y"]["delay_ps"] == pytest.approx(575.0)
    # X's S-arc 12 / 8 fJ, S's own 5 / 3 fJ, each rise and fall once a period
    assert pw["e_x_rise_fj"] == pytest.approx(12.0) and pw["e_x_fall_fj"] == pytest.approx(8.0)
    assert pw["e_s_rise_fj"] == pytest.approx(5.0) and pw["e_s_fall_fj"] == pytest.approx(3.0)
    assert pw["e_period_fj"] == pytest.approx(20.0 + 8.0)
    assert pw["p_internal_mw"] == pytest.approx(28e-15 * 1e9 * 1e3)
    assert pw["p_load_mw"] == pytest.approx(5e-15 * 1.44 * 1e9 * 1e3)       # one full charge a period
    assert pw["power_mw"] == pytest.approx(pw["p_internal_mw"] + pw["p_load_mw"] + 100e-12 * 1e3)


@pytest.mark.parametrize("slew, load", [(9.9, 5.0), (30.1, 5.0), (20.0, 0.9), (20.0, 9.1)])
def test_kit_mux_look_up_refuses_a_point_outside_the_tables(slew, load):
    lib = stage.parse_liberty(MUX_LIB, "tiny_mux.lib")
    with pytest.raises(ReportError, match="outside"):
        _kit_mux(lib, slew, load)


@pytest.mark.parametrize("damage, match", [
    (('        related_pin : "S";\n        cell_rise', '        related_pin : "S";\n        when : "A0";\n        cell_rise'),
     "timing groups without 'when'"),
    (('      internal_power () {\n        related_pin : "S";\n        rise_power',
      '      internal_power () {\n        related_pin : "A0";\n        rise_power'), "internal_power groups"),
    (('      internal_power () {\n        rise_power (P1)', '      internal_power () {\n        when : "A1";\n'
      '        rise_power (P1)'), "without 'when'"),
    (('related_pin : "A1";', 'related_pin : "A0";'), "timing groups"),
    (('    cell_leakage_power : 100;\n', ''), "cell_leakage_power"),
    (('pin (S) {', 'pin (SEL) {'), "pin S"),
    (('cell (tiny_mx)', 'cell (other_mx)'), "no cell"),
])
def test_kit_mux_look_up_refuses_a_garbled_library(damage, match):
    text = MUX_LIB.replace(*damage)
    assert text != MUX_LIB
    lib = stage.parse_liberty(text, "tiny_mux.lib")
    with pytest.raises(ReportError, match=match):
        _kit_mux(lib, 20.0, 5.0)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_the_kit_mux_read_at_a_table_point_of_the_kit_s_liberty(corner):
    lib = stage.read_liberty(kit.kit_root() / timing.KIT_LIBERTY[corner])
    u = stage.liberty_units(lib)
    for k, arc in MX.KIT_ARCS.items():
        t = stage._one_table(lib, timing.kit_arc(lib, MX.KIT_CELL, arc)["timing"], "cell_fall", "x")
        x, y = t.index_1[0], t.index_2[2]
        d = timing.kit_delay(lib, MX.KIT_CELL, arc, x * u["time_s"] * 1e12, y * u["cap_f"] * 1e15)
        assert d["fall_delay_ps"] == pytest.approx(t.values[0][2] * u["time_s"] * 1e12), k


def test_kit_compare_row_at_the_latch_s_load_and_transition():
    kc = MX.kit_compare(kit_res(_point()), "schematic", "typ", size=(70.08, 20.16, "LEF"))
    assert not kc.get("error"), kc.get("error")
    assert kc["load_ff"] == pytest.approx(timing.fanout() * 8.0) and kc["kit"]["load_ff"] == kc["load_ff"]
    assert kc["kit_slew_ps"] == max(kc["slew_ps"], kc["kit_table_ranges"]["slew_ps"][0])
    f = _figs()["typ"]
    o = kc["ours"]
    assert o["paths"]["d0_y"]["delay_ps"] == pytest.approx(f["d0_y"]["stage_delay_ps"])
    assert o["paths"]["s_y"]["delay_ps"] == pytest.approx(f["s_y"]["stage_delay_ps"])
    assert o["worst_path"] == "s_y" and o["pdp_fj"] == pytest.approx(o["power_mw"] * o["delay_ps"])
    assert set(kc["kit"]["paths"]) == set(MX.KIT_ARCS) == set(kc["kit_one_input"]["paths"])
    k = kc["kit"]
    assert k["delay_ps"] == max(p["delay_ps"] for p in k["paths"].values())
    md = MX.kit_table(kc)
    assert re.search(rf"\| {MX.KIT_CELL} \(Liberty\) \| [0-9.]+ \|", md) and "not looked up" not in md


def test_kit_compare_a_load_outside_the_tables_a_file_or_the_size_missing_is_an_error(tmp_path, monkeypatch):
    assert kit_errors_missed(MX, kit_res(_point()), tmp_path) == []
    # no LEF and no layout source: no area, and so no row
    monkeypatch.setenv("ETILE_CELLS", str(tmp_path))
    with pytest.raises(EtileError):
        MX.kit_compare(kit_res(_point()), "schematic", "typ")


# ------------------------------------------------------------------ the experiment and the command line

def test_the_experiment_is_loaded_once_and_checked(tmp_path, monkeypatch):
    assert timing.experiment("ecl_mux2") is MX
    assert timing.experiment("ecl_dlatch") is timing
    src = (REPO / "cells" / "ecl_mux2" / "ecl_mux2_timing.py").read_text()
    for name, text, match in (("ecl_mux2", src.replace('\ndef figures(', '\ndef figures_gone('), "figures"),
                              ("ecl_mux2", src.replace('CELL = "ecl_mux2"', 'CELL = "ecl_buf"'), "ecl_buf"),
                              ("ecl_mux2", src + "\nraise_here(\n", "ecl_mux2_timing.py")):
        root = tmp_path / f"c{len(list(tmp_path.iterdir()))}"
        (root / name).mkdir(parents=True)
        (root / name / f"{name}_timing.py").write_text(text)
        monkeypatch.setenv("ETILE_CELLS", str(root))
        with pytest.raises(EtileError, match=match):
            timing.experiment(name)
    monkeypatch.setenv("ETILE_CELLS", str(tmp_path / "nothing"))
    with pytest.raises(EtileError, match="ecl_dlatch"):
        timing.experiment("ecl_mux2")


# (etile.timing's command line with ecl_mux2: tests/test_timing.py, test_cli_bad_input_is_one_line_and_exit_2)


# ------------------------------------------------------------------ flow: one schematic point per corner

CORNER_GROUPS = corner_groups("timing-mux")


def _schematic(corner):
    return schematic_point(MX, corner)


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNER_GROUPS)
def test_schematic_point_every_figure_and_gate(corner):
    f = _schematic(corner)
    assert MX.judge_figures(f"schematic {corner}", f) == []
    assert timing.judge_tail(f"schematic {corner}", f["main"]["power"]["i_tail_ma"], corner) == []
    assert len(f["runs"]) == MX.RUNS_PER_POINT
    m = f["main"]
    for g in MX.EDGE_GROUPS + ("s_y",):
        w = m[g]["worst"]
        assert w["diff_delay_ps_min"] <= w["diff_delay_ps_max"] and w["leg_delay_ps_min"] <= w["leg_delay_ps_max"]
    # the select is the slower path (the toolchain notes, section 8: data 4.0, select 5.7-6.2 ps at typ)
    assert m["s_y"]["stage_delay_ps"] > max(m["d0_y"]["stage_delay_ps"], m["d1_y"]["stage_delay_ps"])
    assert HOLD < m["unselected_swing_min_mv"] <= m["end_min_mv"]


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNER_GROUPS)
def test_schematic_point_factor_of_two_caught_on_every_real_figure(corner):
    assert factor_missed(MX.compare, {corner: {k: _schematic(corner)["main"][k] for k in MX.FIGURE_KEYS}}) == []


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNER_GROUPS)
def test_schematic_point_kit_row(corner):
    _, md = kit_row(MX, corner)
    assert re.search(rf"\| {MX.KIT_CELL} \(Liberty\) \| [0-9.]+ \|", md)


@pytest.mark.flow
@pytest.mark.xdist_group("timing-mux-slow")
def test_main_writes_its_table_from_the_points(monkeypatch, tmp_path):
    rc, md = main_table(MX, monkeypatch, tmp_path)
    assert rc == (0 if "Gates: every gate holds." in md else 1)
    assert "| schematic | typ | D0-to-Y (S low) |" in md and "| schematic | slow | S-to-Y (both; means) |" in md


@pytest.mark.flow
@pytest.mark.xdist_group("timing-mux-typ")
def test_planted_select_legs_exchanged_in_the_schematic_fail_the_function(tmp_path):
    patch = CASES / "timing.select_legs_exchanged.patch"
    assert patch.read_text().startswith("# DELIBERATE TEST BUG")
    root = flow.patched_copy("ecl_mux2", patch, tmp_path)
    with pytest.raises(ReportError, match="multiplexer's function"):
        MX.one({"ecl_mux2": root / "ecl_mux2" / "ecl_mux2.spice"}, "typ", "ci-timing-mux2-planted")


# ------------------------------------------------------------------ flow: extracted, once the multiplexer has a layout

@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNER_GROUPS)
def test_extracted_agrees_with_schematic_or_is_a_listed_miss(corner):
    probs = extracted_problems(MX, corner)
    assert not probs, "\n".join(probs)
