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

from etile import netlist
from etile.netlist import Roles
from etile.sim import (History, StateTable, data_driver, differential_tran_judges, load_bench, lower_level_support,
                       pwl_text, quantity_lets, ramp_ps, series_gated_roles, source_alters, stated_input_levels, buffer_figures)

CELL = "ecl_dlatch"
# INPUT, INPUT_N, OUTPUT, OUTPUT_N, the stated swings, BIAS and the cells
# that drive the inputs: in the bit-stream section at the end.
LEG_NAMES = {"out": "Q", "leg_n": "QN", "diff": "Q - QN"}
NPNS = ("qt", "qk", "qkn", "qd", "qdn", "qh", "qhn", "qca", "qcan",
        "q1p", "q2p", "d1p", "q1n", "q2n", "d1n")
DC_CURRENT = "i_tail"

_BUF = load_bench("ecl_buf")

# Stated figures: ecl_buf's, the library's (README, "Logic levels"): the
# stated levels with their tolerance, the load on each output leg in the
# transient, the rate; no pad. (STATED_SWING_MV, STATED_SWING_DIFF_MV: each
# leg's and Q - QN's, DC and over the transient, ecl_buf's; in the bit-stream
# section.)
STATED_LEVELS_V, LEVEL_TOL_MV, LOAD_F, RATE_GBPS = buffer_figures()
LOAD = LOAD_F
STATED_SWING_PAD_MV = None


def input_levels(r: dict, c) -> tuple[float, float]:
    """(low, high) of the ideal sources: the library's stated L2 levels at corner c (ecl_buf's)."""
    return stated_input_levels(CELL, STATED_LEVELS_V, c)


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
    return series_gated_roles(sub, pm, (("qd", "d"), ("qdn", "dn")), (("qh", "q"), ("qhn", "qn")),
                              (("qk", "clk"), ("qkn", "clkn")), ("td", "th"), ("q", "qn"))    # etile/sim.py


SENSE = {
    "i_tail": ("qt", "c", "in"),
    "i_ef_p": ("q2p", "c", "in"),
    "i_ef_n": ("q2n", "c", "in"),
}

DC_QUANTITIES = ("i_tail", "i_ef_p", "i_ef_n", "v_q", "v_qn", "v_d", "v_dn", "v_clk", "v_clkn", "v_op", "v_on",
                 "v_te", "v_td", "v_th", "v_vb") + tuple(f"vce_{q}" for q in NPNS)


def dc_lets(p) -> dict[str, str]:
    return quantity_lets(p, DC_QUANTITIES)


def dc_state_check(state: str, d: dict, c) -> str:
    """What is wrong with a DC state ('' if nothing): Q - QN must have the
    sign of the Q the state stores, and D - DN the sign of its D (a latch in
    the other solution, or a drive that did not arrive, is an error)."""
    return _T.check(state, d, (("Q", "v_q", "v_qn", STATE_Q), ("D", "v_d", "v_dn", STATE_D)))


# ------------------------------------------------------- the library around the cell

_pwl = pwl_text          # (the names tests/test_dlatch_bench.py uses)
_ramp_ps = ramp_ps


def support(c, r: dict) -> str:
    """bias_mirror (hand-written schematic) on the bias track vb, and the
    clock chain: ideal sources VCKA/VCKAN at the stated L2 levels (CLK high:
    transparent) into an ecl_buf and an ecl_shift (hand-written schematics)
    onto the deck's clk/clkn nets (the ports' own nets, etile.sim.top_nets).
    The clock sources hold their level (a constant PWL, which a hold state's
    history alters; the transient leaves it as it is). Every library cell
    here and in the DC drive draws from VCC and VT sources of its own
    (vcc_lib, vt_lib), so the cell's rail currents and power are its own."""
    return lower_level_support(CELL, c, r, input_levels(r, c), BIAS, CLOCK_DRIVER, ("clk", "clkn"))


def state_sources(state: str, lo: float, hi: float) -> dict[str, list[tuple[float, float]]]:
    """The PWL of each ideal source (VDA, VDAN: the data; VCKA, VCKAN: the
    clock) that sets `state`: constant for a transparent state; for a hold
    state transparent with D at the stored Q, opaque from T_OPAQUE_PS, D to
    the state's value from T_DATA_PS."""
    lvl = lambda bit: hi if bit else lo  # noqa: E731
    ramp = ramp_ps()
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
    deck = data_driver(CELL, DATA_DRIVER, "XDRV", ("VDA", "VDAN"), ("da", "dan"), (nets["d"], nets["dn"]), (lo, hi))
    states = {}
    for st in STATES:
        lines = source_alters(state_sources(st, lo, hi))
        states[st] = lines if st in TRANSPARENT_STATES else \
            History(tuple(lines), HOLD_TSTOP_PS, HOLD_STEP_PS, HOLD_QUIET_PS)
    return deck, states


# ------------------------------------------------------------------- verdicts

# The judges over the state table (etile.sim.StateTable: the output bit of
# each state is its STATE_Q; the stated figures are read from this module at
# each call).
_T = StateTable(globals(), "STATE_Q", ("q", "qn"))
dc_swings, judge_levels, judge_dc_swing, judge_tail, judge_vce_dc, dc_judges = _T.exported()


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
    return _T.table(dc, (
        ("D / DN (V)", ("v_d", "v_dn"), 1, ".3f"), ("CLK / CLKN (V)", ("v_clk", "v_clkn"), 1, ".3f"),
        ("Q / QN (V)", ("v_q", "v_qn"), 1, ".3f"), ("OP / ON (V)", ("v_op", "v_on"), 1, ".3f"),
        ("TE / TD / TH (V)", ("v_te", "v_td", "v_th"), 1, ".3f"), ("VB (V)", ("v_vb",), 1, ".3f"),
        ("tail (mA)", ("i_tail",), 1e3, ".4f"), ("I_EF Q / QN (mA)", ("i_ef_p", "i_ef_n"), 1e3, ".4f"),
        ("VCE QT / QK / QKN (V)", ("vce_qt", "vce_qk", "vce_qkn"), 1, ".3f"),
        ("VCE QD / QDN / QH / QHN (V)", ("vce_qd", "vce_qdn", "vce_qh", "vce_qhn"), 1, ".3f"),
        ("VCE QCA / QCAN (V)", ("vce_qca", "vce_qcan"), 1, ".3f"),
        ("VCE Q1 / Q2 / D1 on Q (V)", ("vce_q1p", "vce_q2p", "vce_d1p"), 1, ".3f"),
        ("VCE Q1 / Q2 / D1 on QN (V)", ("vce_q1n", "vce_q2n", "vce_d1n"), 1, ".3f")))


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
