"""ecl_dlatch's bench: DC levels in every logic state, swing, tail current, VCE and the transparent transient.

Loaded by etile.sim.load_bench("ecl_dlatch"); etile/sim.py holds what every
bench shares.

Around the cell (support, in every deck): bias_mirror's hand-written
schematic drives the bias track VB; the clock comes through the library's
own cells, an ecl_buf and then an ecl_shift (their hand-written schematics),
from ideal sources at ecl_buf's stated L2 levels (STATED_LEVELS_V of
cells/ecl_buf/ecl_buf_bench.py), so CLK/CLKN sit at L3, where a clock
driver of the library puts them. The library cells around the latch draw
from VCC and VT sources of their own (vcc_lib, vt_lib), so that the rail
currents and power of the decks are the latch's alone.
DC: D/DN are driven by an ecl_buf (hand-written schematic) from ideal
sources at the stated L2 levels. States (STATES): transparent (CLK high)
with D high and with D low; holding (CLK low) with Q stored high or low and
D at either value. A holding latch has two DC solutions; each hold state is
set by its history (etile.sim.History): a transient that starts
transparent with D at the value to be stored, turns the clock to opaque,
then takes D to the state's value, and runs on until every quantity has
settled (the npn13G2's self-heating included); the quantities are read at
its last time point. Every state's Q is checked against the one asked for
(dc_state_check): a state that lands in the other solution is an error,
not a figure.
Transient: the clock held high (transparent) through the same ecl_buf and
ecl_shift; D with the pattern and DN with its complement from an ideal
differential source at the stated L2 levels (10-90 % edges of the
specification's sdc.input_transition_ps) at the specification's
sdc.serial_rate_gbps; each output leg into LOAD_F to VEE (stated, as
ecl_buf's).
Stated figures: ecl_buf's (imported from its bench): the library's levels
STATED_LEVELS_V with LEVEL_TOL_MV, the swing STATED_SWING_MV and
STATED_SWING_DIFF_MV, the load LOAD_F; bias_mirror's tail current
(STATED_TAIL_MA within TAIL_TOL_REL).
"""
from __future__ import annotations

import math

from etile import ReportError, netlist, spec
from etile.netlist import Roles, one, same
from etile.sim import (History, Verdict, differential_tran_judges, fpd_follower_roles, instance_line, judge_vce,
                       library_subckt, load_bench)

CELL = "ecl_dlatch"
# INPUT, INPUT_N, OUTPUT, OUTPUT_N, the stated swings, BIAS and the cells
# that drive the inputs: in the bit-stream section at the end.
LEG_NAMES = {"out": "Q", "leg_n": "QN", "diff": "Q - QN"}
NPNS = ("qt", "qk", "qkn", "qd", "qdn", "qh", "qhn", "qca", "qcan",
        "q1p", "q2p", "d1p", "q1n", "q2n", "d1n")
DC_CURRENT = "i_tail"

_BUF = load_bench("ecl_buf")

# Stated figures: ecl_buf's, the library's (README, "Logic levels").
# (STATED_SWING_MV, STATED_SWING_DIFF_MV: each leg's and Q - QN's, DC and over
# the transient, ecl_buf's; in the bit-stream section.)
STATED_LEVELS_V = _BUF.STATED_LEVELS_V      # (low, high) at each corner, L2
LEVEL_TOL_MV = _BUF.LEVEL_TOL_MV            # each leg's DC level within this of the stated level
STATED_SWING_PAD_MV = None                  # ecl_dlatch does not drive a pad
LOAD_F = _BUF.LOAD_F                        # each output leg to VEE in the transient (stated, ecl_buf's)
LOAD = LOAD_F
RATE_GBPS = float(spec.load()["sdc"]["serial_rate_gbps"])

# The DC states: (Q stored, D) of each, and whether the latch is transparent.
STATES = ("track_d1", "track_d0", "hold_q1_d1", "hold_q1_d0", "hold_q0_d1", "hold_q0_d0")
STATE_Q = {"track_d1": 1, "track_d0": 0, "hold_q1_d1": 1, "hold_q1_d0": 1, "hold_q0_d1": 0, "hold_q0_d0": 0}
STATE_D = {"track_d1": 1, "track_d0": 0, "hold_q1_d1": 1, "hold_q1_d0": 0, "hold_q0_d1": 1, "hold_q0_d0": 0}
TRANSPARENT_STATES = ("track_d1", "track_d0")

# A hold state's history (etile.sim.History): transparent with D at the
# stored value from time 0, the clock ramped to opaque from T_OPAQUE_PS, D
# ramped to the state's value from T_DATA_PS (each ramp's 10-90 % time the
# specification's sdc.input_transition_ps), then on to HOLD_TSTOP_PS, 1 us:
# two hundred times the npn13G2's thermal time constant at Nx = 1 (about
# 5 ns: rth times cth of the kit model), and time for the slowest node, the
# emitters of the upper pair whose clock device is off (TD while holding,
# at about a nanoampere): a 100 ns run (then with the trapezoidal rule)
# left TD moving by 47 uV over its last 10 ns (schematic, typ,
# 2026-12-18). Each quantity must move by less than etile.sim's SETTLE_REL
# and SETTLE_ABS over the last HOLD_QUIET_PS.
T_OPAQUE_PS = 100.0
T_DATA_PS = 300.0
HOLD_TSTOP_PS = 1000000.0
HOLD_STEP_PS = 1000.0
HOLD_QUIET_PS = 200000.0

FAULTS = ()
NO_FAULTS = ("No planted fault of the specification targets ecl_dlatch: fault.mux_select_reversed is planted "
             "in ecl_mux2, fault.bias_track_on_vee in ecl_buf, the two FPD faults in fpd_ef.")
REPORT_NOTES = (
    "DC: D/DN driven through an ecl_buf (hand-written schematic) from ideal sources at ecl_buf's stated L2 "
    "levels; CLK/CLKN through an ecl_buf and an ecl_shift (hand-written schematics) from ideal sources at the "
    "same levels; VB from bias_mirror's hand-written schematic. The hold states are set by their history (a "
    f"transient of {HOLD_TSTOP_PS / 1000:g} ns: transparent with D at the stored value, the clock to opaque at "
    f"{T_OPAQUE_PS:g} ps, D to its value at {T_DATA_PS:g} ps; read at its last point, settled over the last "
    f"{HOLD_QUIET_PS / 1000:g} ns), and every state's Q is checked to be the one asked for.",
    f"Transient: the clock held high (transparent) through the same ecl_buf and ecl_shift; D and DN from an "
    f"ideal differential source at the stated levels, {RATE_GBPS:g} Gb/s, each leg into {LOAD_F * 1e15:g} fF "
    "(see README, \"Logic levels\").",
)


def input_levels(r: dict, c) -> tuple[float, float]:
    """(low, high) of the ideal sources: the library's stated L2 levels at corner c (ecl_buf's)."""
    if c.name not in STATED_LEVELS_V:
        raise ReportError(f"{CELL}: no stated logic levels for corner {c.name}")
    return STATED_LEVELS_V[c.name]


# ------------------------------------------------------------------- roles

def roles(sub: netlist.Subckt, pm: dict[str, str]) -> Roles:
    """Every device by its connections to the ports and to each other.

    QD/QDN: the npn with base D / DN; QK/QKN: with base CLK / CLKN; QH/QHN:
    with base Q / QN (the hold pair, cross-coupled from the outputs). QT: the
    npn whose collector is QK's emitter. QCA/QCAN: the npn whose emitter is
    QD's / QDN's collector. Q1P/Q1N: the npn with emitter Q / QN; Q2P/Q2N:
    the npn with collector Q / QN and emitter VT; D1P/D1N: the
    diode-connected npn on Q1P's / Q1N's collector. RE: the resistor on QT's
    emitter; RLA/RLAN: on QCA's / QCAN's collector; R1P/R1N: on Q1P's /
    Q1N's collector; R2P/R2N: on Q2P's / Q2N's base. Where the wiring
    differs from the schematic's (a damaged copy) the notes say so."""
    npns = [d for d in sub.devices if d.kind == "npn"]
    ress = [d for d in sub.devices if d.kind == "res"]
    r = {}
    for k, port in (("qd", "d"), ("qdn", "dn"), ("qk", "clk"), ("qkn", "clkn"), ("qh", "q"), ("qhn", "qn")):
        r[k] = one([d for d in npns if same(d.nodes[1], pm[port])], f"npn with base {port.upper()} ({k.upper()})",
                   sub)
    r["qt"] = one([d for d in npns if same(d.nodes[0], r["qk"].nodes[2])],
                  "npn whose collector is QK's emitter (QT)", sub)
    r["qca"] = one([d for d in npns if same(d.nodes[2], r["qd"].nodes[0])], "npn on QD's collector (QCA)", sub)
    r["qcan"] = one([d for d in npns if same(d.nodes[2], r["qdn"].nodes[0])], "npn on QDN's collector (QCAN)", sub)
    fpd_follower_roles(r, npns, ress, pm, sub, (("p", "q"), ("n", "qn")))    # etile/sim.py
    r["re"] = one([d for d in ress if any(same(n, r["qt"].nodes[2]) for n in d.nodes[:2])],
                  "resistor on QT's emitter (RE)", sub)
    r["rla"] = one([d for d in ress if any(same(n, r["qca"].nodes[0]) for n in d.nodes[:2])],
                   "resistor on QCA's collector (RLA)", sub)
    r["rlan"] = one([d for d in ress if any(same(n, r["qcan"].nodes[0]) for n in d.nodes[:2])],
                    "resistor on QCAN's collector (RLAN)", sub)
    notes = []
    on, op = r["qca"].nodes[0], r["qcan"].nodes[0]
    te, td, th = r["qt"].nodes[0], r["qk"].nodes[0], r["qkn"].nodes[0]
    if not same(r["q1p"].nodes[1], op):
        notes.append(f"Q1P's base on {r['q1p'].nodes[1]}, not OP={op}")
    if not same(r["q1n"].nodes[1], on):
        notes.append(f"Q1N's base on {r['q1n'].nodes[1]}, not ON={on}")
    if not same(r["qkn"].nodes[2], te):
        notes.append(f"QKN's emitter on {r['qkn'].nodes[2]}, not QT's collector {te}")
    for k in ("qd", "qdn"):
        if not same(r[k].nodes[2], td):
            notes.append(f"{k.upper()}'s emitter on {r[k].nodes[2]}, not QK's collector {td}")
    for k in ("qh", "qhn"):
        if not same(r[k].nodes[2], th):
            notes.append(f"{k.upper()}'s emitter on {r[k].nodes[2]}, not QKN's collector {th}")
    for k, twin in (("qh", "qd"), ("qhn", "qdn")):
        if not same(r[k].nodes[0], r[twin].nodes[0]):
            notes.append(f"{k.upper()}'s collector on {r[k].nodes[0]}, not {twin.upper()}'s {r[twin].nodes[0]}")
    if not same(r["qt"].nodes[1], pm["vb"]):
        notes.append(f"QT's base on {r['qt'].nodes[1]}, not VB")
    for k in ("qca", "qcan"):
        if not same(r[k].nodes[1], pm["vcc"]):
            notes.append(f"{k.upper()}'s base on {r[k].nodes[1]}, not VCC")
    return Roles({k: d.name for k, d in r.items()},
                 {"te": te, "td": td, "th": th, "on": on, "op": op}, pm, notes)


SENSE = {
    "i_tail": ("qt", "c", "in"),
    "i_ef_p": ("q2p", "c", "in"),
    "i_ef_n": ("q2n", "c", "in"),
}

DC_QUANTITIES = ("i_tail", "i_ef_p", "i_ef_n", "v_q", "v_qn", "v_d", "v_dn", "v_clk", "v_clkn", "v_op", "v_on",
                 "v_te", "v_td", "v_th", "v_vb") + tuple(f"vce_{q}" for q in NPNS)


def dc_lets(p) -> dict[str, str]:
    out = {
        "i_tail": p.cur("i_tail"),
        "i_ef_p": p.cur("i_ef_p"),
        "i_ef_n": p.cur("i_ef_n"),
        "v_q": p.v("q"), "v_qn": p.v("qn"), "v_d": p.v("d"), "v_dn": p.v("dn"),
        "v_clk": p.v("clk"), "v_clkn": p.v("clkn"), "v_op": p.v("op"), "v_on": p.v("on"),
        "v_te": p.v("te"), "v_td": p.v("td"), "v_th": p.v("th"), "v_vb": p.v("vb"),
    }
    out.update({f"vce_{q}": p.vd(f"{q}_c", f"{q}_e") for q in NPNS})
    return out


def dc_state_check(state: str, d: dict, c) -> str:
    """What is wrong with a DC state ('' if nothing): Q - QN must have the
    sign of the Q the state stores, and D - DN the sign of its D (a latch in
    the other solution, or a drive that did not arrive, is an error)."""
    if state not in STATE_Q:
        return f"no such state of {CELL} (states {', '.join(STATES)})"
    out = []
    for what, key_p, key_n, want in (("Q", "v_q", "v_qn", STATE_Q[state]), ("D", "v_d", "v_dn", STATE_D[state])):
        a, b = d.get(key_p), d.get(key_n)
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (a, b)):
            out.append(f"no {key_p} / {key_n}")
            continue
        diff = a - b
        if diff == 0 or (diff > 0) != bool(want):
            out.append(f"{what} - {what}N = {diff * 1e3:+.1f} mV, but the state has {what} "
                       f"{'high' if want else 'low'}")
    return "; ".join(out)


# ------------------------------------------------------- the library around the cell

def _subckt(cell: str) -> tuple[str, str, list[str]]:
    """(text, subcircuit name, ports) of a library cell's hand-written schematic as lib_<cell>."""
    name = f"lib_{cell}"
    text, ports = library_subckt(cell, name)
    return text, name, ports


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.1f}p {v:.6g}" for t, v in points)


def _ramp_ps() -> float:
    """A ramp whose 10-90 % time is the specification's sdc.input_transition_ps."""
    return round(float(spec.load()["sdc"]["input_transition_ps"]) / 0.8, 1)


def support(c, r: dict) -> str:
    """bias_mirror (hand-written schematic) on the bias track vb, and the
    clock chain: ideal sources VCKA/VCKAN at the stated L2 levels (CLK high:
    transparent) into an ecl_buf and an ecl_shift (hand-written schematics)
    onto the deck's clk/clkn nets (the ports' own nets, etile.sim.top_nets).
    The clock sources hold their level (a constant PWL, which a hold state's
    history alters; the transient leaves it as it is). Every library cell
    here and in the DC drive draws from VCC and VT sources of its own
    (vcc_lib, vt_lib), so the cell's rail currents and power are its own."""
    lo, hi = input_levels(r, c)
    deck = (f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\nVTLIB vt_lib 0 dc {r['vt']:.6g}\n"
            f"VCKA cka 0 dc {hi:.6g} pwl({_pwl([(0.0, hi), (1.0, hi)])})\n"
            f"VCKAN ckan 0 dc {lo:.6g} pwl({_pwl([(0.0, lo), (1.0, lo)])})\n")
    lib = {"vcc": "vcc_lib", "vt": "vt_lib", "vb": "vb", "vee": "0", "sub": "0"}
    for cell, inst, nets in ((BIAS, "XBIAS", {}),
                             ("ecl_buf", "XCKB", {"a": "cka", "an": "ckan", "y": "ckb", "yn": "ckbn"}),
                             (CLOCK_DRIVER, "XCKS", {"a": "ckb", "an": "ckbn", "y": "clk", "yn": "clkn"})):
        text, name, ports = _subckt(cell)
        deck += text + instance_line(inst, name, ports, {**lib, **nets}, f"{CELL}'s bench")
    return deck


def state_sources(state: str, lo: float, hi: float) -> dict[str, list[tuple[float, float]]]:
    """The PWL of each ideal source (VDA, VDAN: the data; VCKA, VCKAN: the
    clock) that sets `state`: constant for a transparent state; for a hold
    state transparent with D at the stored Q, opaque from T_OPAQUE_PS, D to
    the state's value from T_DATA_PS."""
    lvl = lambda bit: hi if bit else lo  # noqa: E731
    ramp = _ramp_ps()
    q, d = STATE_Q[state], STATE_D[state]
    if state in TRANSPARENT_STATES:
        data = [(0.0, lvl(d)), (1.0, lvl(d))]
        clk = [(0.0, hi), (1.0, hi)]
    else:
        data = [(0.0, lvl(q)), (T_DATA_PS, lvl(q)), (T_DATA_PS + ramp, lvl(d))]
        clk = [(0.0, hi), (T_OPAQUE_PS, hi), (T_OPAQUE_PS + ramp, lo)]
    inv = lambda pts: [(t, lo + hi - v) for t, v in pts]  # noqa: E731
    return {"vda": data, "vdan": inv(data), "vcka": clk, "vckan": inv(clk)}


def dc_drive(r: dict, conv, nets, c) -> tuple[str, dict]:
    """An ecl_buf (hand-written schematic, defined in support) drives D/DN
    from ideal sources at the stated levels; each state sets the data and
    clock sources (state_sources): by `op` where transparent, by its history
    (etile.sim.History) where holding. DATA_DRIVER is ecl_buf, whose
    subcircuit support() defines once for the clock's ecl_buf and this one."""
    lo, hi = input_levels(r, c)
    if DATA_DRIVER != "ecl_buf":
        raise ReportError(f"{CELL}'s bench: DATA_DRIVER {DATA_DRIVER} is not the ecl_buf support() defines")
    _text, name, ports = _subckt(DATA_DRIVER)
    deck = (f"VDA da 0 dc {hi:.6g} pwl({_pwl([(0.0, hi), (1.0, hi)])})\n"
            f"VDAN dan 0 dc {lo:.6g} pwl({_pwl([(0.0, lo), (1.0, lo)])})\n"
            + instance_line("XDRV", name, ports, {"a": "da", "an": "dan", "y": nets["d"], "yn": nets["dn"],
                                                  "vcc": "vcc_lib", "vt": "vt_lib", "vb": "vb", "vee": "0",
                                                  "sub": "0"}, f"{CELL}'s bench"))
    states = {}
    for st in STATES:
        lines = []
        for src, pts in state_sources(st, lo, hi).items():
            lines += [f"alter {src} dc = {pts[0][1]:.6g}", f"alter @{src}[pwl] = [ {_pwl(pts)} ]"]
        states[st] = lines if st in TRANSPARENT_STATES else \
            History(tuple(lines), HOLD_TSTOP_PS, HOLD_STEP_PS, HOLD_QUIET_PS)
    return deck, states


# ------------------------------------------------------------------- verdicts

def _get(res: dict, cname: str, state: str, key: str) -> float:
    if not isinstance(res, dict) or state not in res:
        raise ReportError(f"corner {cname} has no {state} state")
    v = res[state].get(key) if isinstance(res[state], dict) else None
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        raise ReportError(f"corner {cname} {state}: no {key}")
    return float(v)


def _corners(results_by_corner: dict) -> dict:
    if not isinstance(results_by_corner, dict) or not results_by_corner:
        raise ReportError("no corners to judge")
    return results_by_corner


def dc_swings(res: dict, cname: str) -> dict[str, tuple[float, str]]:
    """The least DC swing (mV) at one corner, over every pair of states: each
    leg its lowest high level less its highest low level (Q high in the
    states that store Q high, QN high in those that store it low), and the
    differential the least (Q - QN) of the Q-high states less the greatest
    of the Q-low states. {leg: (mV, 'high state - low state')}."""
    g = lambda st, k: _get(res, cname, st, k)  # noqa: E731
    ones = [s for s in STATES if STATE_Q[s]]
    zeros = [s for s in STATES if not STATE_Q[s]]
    out = {}
    for leg, fn, hi_states, lo_states in (
            ("q", lambda s: g(s, "v_q"), ones, zeros),
            ("qn", lambda s: g(s, "v_qn"), zeros, ones),
            ("diff", lambda s: g(s, "v_q") - g(s, "v_qn"), ones, zeros)):
        sh = min(hi_states, key=fn)
        sl = max(lo_states, key=fn)
        out[leg] = ((fn(sh) - fn(sl)) * 1e3, f"{sh} - {sl}")
    return out


def judge_levels(results_by_corner: dict[str, dict], stated: dict | None = None) -> Verdict:
    """Q's and QN's DC level in every state, at every corner, within
    LEVEL_TOL_MV of the stated library level (high where the state has that
    leg high): the largest |level - stated| (mV)."""
    stated = stated or STATED_LEVELS_V
    worst, where = -1.0, ""
    for cname, res in _corners(results_by_corner).items():
        if cname not in stated:
            raise ReportError(f"no stated levels for corner {cname}")
        lo, hi = stated[cname]
        for state in STATES:
            q = STATE_Q[state]
            for key, want in (("v_q", hi if q else lo), ("v_qn", lo if q else hi)):
                d = abs(_get(res, cname, state, key) - want) * 1e3
                if d > worst:
                    worst, where = d, f"{cname}/{state}/{key}"
    return Verdict(worst <= LEVEL_TOL_MV, worst, where, LEVEL_TOL_MV)


def judge_dc_swing(results_by_corner: dict[str, dict]) -> Verdict:
    """The least DC swing at any corner (dc_swings), each leg against
    STATED_SWING_MV and the differential against STATED_SWING_DIFF_MV;
    judged as the least ratio swing / stated (must be at least 1)."""
    worst, where, detail = math.inf, "", ""
    for cname, res in _corners(results_by_corner).items():
        for k, (v, states) in dc_swings(res, cname).items():
            stated = STATED_SWING_DIFF_MV if k == "diff" else STATED_SWING_MV
            if v / stated < worst:
                worst, where = v / stated, f"{cname}/{k}"
                detail = f"{v:.1f} mV ({states}) against the stated {stated:g} mV"
    return Verdict(worst >= 1.0 and STATED_SWING_MV >= float(spec.limit("swing_pad_single_ended_min_mv")),
                   worst, where, 1.0, detail)


def judge_tail(results_by_corner: dict[str, dict]) -> Verdict:
    """The tail current in every state against bias_mirror's stated value (its tolerance)."""
    bm = load_bench(BIAS)
    worst, where, detail = -1.0, "", ""
    for cname, res in _corners(results_by_corner).items():
        if cname not in bm.STATED_TAIL_MA:
            raise ReportError(f"bias_mirror states no tail current for corner {cname}")
        for state in STATES:
            i = _get(res, cname, state, "i_tail")
            err = i * 1e3 / bm.STATED_TAIL_MA[cname] - 1
            if abs(err) > worst:
                worst, where = abs(err), f"{cname}/{state}"
                detail = f"{i * 1e3:.4f} mA against bias_mirror's stated {bm.STATED_TAIL_MA[cname]:g} mA ({err:+.2%})"
    return Verdict(worst <= bm.TAIL_TOL_REL, worst, where, bm.TAIL_TOL_REL, detail)


def judge_vce_dc(results_by_corner: dict[str, dict]) -> Verdict:
    """The VCE of every npn13G2 (NPNS) in every state of STATES at every
    corner within limits.vce_dc_max_v (etile.sim.judge_vce); a state missing
    from a corner's results, or from its list of states, is an error."""
    for cname, res in _corners(results_by_corner).items():
        listed = res.get("states") if isinstance(res, dict) else None
        for state in STATES:
            if not isinstance(listed, (list, tuple)) or state not in listed:
                raise ReportError(f"corner {cname}: state {state} not among its states {listed}")
            _get(res, cname, state, "vce_qt")
    return judge_vce(results_by_corner, tuple(f"vce_{q}" for q in NPNS))


def dc_judges() -> dict:
    return {
        "levels": (judge_levels, f"stated library levels, each leg within {LEVEL_TOL_MV:g} mV, every state"),
        "swing_dc": (judge_dc_swing, "swing / stated swing, each leg and differential, over every pair of states"),
        "tail_current": (judge_tail, "bias_mirror's stated tail current, relative, every state"),
        "vce_dc": (judge_vce_dc, "limits.vce_dc_max_v, every npn13G2 in every state"),
    }


def tran_judges() -> dict:
    """Both legs and the difference (the latch transparent): swing (eye and
    settled) at least the stated swing, every edge within one bit, the
    ringing leaving margin (etile.sim.differential_tran_judges)."""
    return differential_tran_judges({"out": "Q", "leg_n": "QN", "diff": "Q-QN"},
                                    STATED_SWING_MV, STATED_SWING_DIFF_MV, RATE_GBPS)


def dc_table(dc: dict) -> list[str]:
    """The report's DC tables: one row per corner and state (levels, tail
    current, follower currents, the VCE of all fifteen npn13G2), the tail's
    VCE and current against the stated tail current, and the least swings."""
    bm = load_bench(BIAS)
    for c, res in _corners(dc).items():           # every figure there, or one error naming it
        if c not in bm.STATED_TAIL_MA:
            raise ReportError(f"bias_mirror states no tail current for corner {c}")
        for st in STATES:
            for k in DC_QUANTITIES:
                _get(res, c, st, k)
    L = ["| corner | state | D / DN (V) | CLK / CLKN (V) | Q / QN (V) | OP / ON (V) | TE / TD / TH (V) | VB (V) | "
         "tail (mA) | I_EF Q / QN (mA) | VCE QT / QK / QKN (V) | VCE QD / QDN / QH / QHN (V) | VCE QCA / QCAN (V) | "
         "VCE Q1 / Q2 / D1 on Q (V) | VCE Q1 / Q2 / D1 on QN (V) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, res in dc.items():
        for st in STATES:
            d = res[st]
            v = lambda *ks: " / ".join(f"{d['vce_' + k]:.3f}" for k in ks)  # noqa: E731
            L.append(f"| {c} | {st} | {d['v_d']:.3f} / {d['v_dn']:.3f} | {d['v_clk']:.3f} / {d['v_clkn']:.3f} | "
                     f"{d['v_q']:.3f} / {d['v_qn']:.3f} | {d['v_op']:.3f} / {d['v_on']:.3f} | "
                     f"{d['v_te']:.3f} / {d['v_td']:.3f} / {d['v_th']:.3f} | {d['v_vb']:.3f} | "
                     f"{d['i_tail'] * 1e3:.4f} | {d['i_ef_p'] * 1e3:.4f} / {d['i_ef_n'] * 1e3:.4f} | "
                     f"{v('qt', 'qk', 'qkn')} | {v('qd', 'qdn', 'qh', 'qhn')} | {v('qca', 'qcan')} | "
                     f"{v('q1p', 'q2p', 'd1p')} | {v('q1n', 'q2n', 'd1n')} |")
    L += ["", "| corner | state | tail VCE (V) | tail current (mA) | bias_mirror's stated (mA) | difference |",
          "|---|---|---|---|---|---|"]
    for c, res in dc.items():
        for st in STATES:
            d = res[st]
            stated = bm.STATED_TAIL_MA[c]
            L.append(f"| {c} | {st} | {d['vce_qt']:.3f} | {d['i_tail'] * 1e3:.4f} | {stated:g} | "
                     f"{d['i_tail'] * 1e3 / stated - 1:+.2%} |")
    L += ["", "| corner | least DC swing Q / QN (mV) | differential (mV) | stated single-ended / differential (mV) |",
          "|---|---|---|---|"]
    for c, res in dc.items():
        s = dc_swings(res, c)
        L.append(f"| {c} | {s['q'][0]:.1f} / {s['qn'][0]:.1f} | {s['diff'][0]:.1f} | "
                 f"{STATED_SWING_MV:g} / {STATED_SWING_DIFF_MV:g} |")
    return L


# --- bit stream (etile/stream.py)
# What a bit stream through the latch reads from this bench: the data pins
# driven with the bits and their complement at ecl_buf's STATED_LEVELS_V
# (through DATA_DRIVER), the clock pins (CLOCK, CLOCK_N) driven through an
# ecl_buf and CLOCK_DRIVER, the latch transparent while CLOCK is high
# (TRANSPARENT), VB from BIAS; OUTPUT - OUTPUT_N sampled; each load of the
# fan-out (FANOUT_CELL) takes OUTPUT on its first input and OUTPUT_N on its
# complement.
INPUT, INPUT_N = "D", "DN"
OUTPUT, OUTPUT_N = "Q", "QN"
STATED_SWING_MV = _BUF.STATED_SWING_MV
STATED_SWING_DIFF_MV = _BUF.STATED_SWING_DIFF_MV
STREAM_SWING_MV = _BUF.STREAM_SWING_MV   # |Q - QN| at each bit's centre at least this (ecl_buf's)
CLOCK, CLOCK_N = "CLK", "CLKN"
CLOCK_DRIVER = "ecl_shift"
DATA_DRIVER = "ecl_buf"
FANOUT_CELL = "ecl_buf"
TRANSPARENT = "high"
BIAS = "bias_mirror"
