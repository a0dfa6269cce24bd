"""ecl_mux2's bench: DC levels in every state of S, D0 and D1, swing, tail current, VCE and a transient.

Loaded by etile.sim.load_bench("ecl_mux2"); etile/sim.py holds what every
bench shares, and (its section on the series-gated cells) what this bench
shares with ecl_dlatch's: the library cells around the cell, the roles of
the series-gated circuit, and the judges and tables over the DC states
(etile.sim.StateTable).

Around the cell (support, in every deck): bias_mirror's hand-written
schematic drives the bias track VB; the select comes through the library's
own cells, an ecl_buf and then an ecl_shift (their hand-written schematics),
from ideal sources at ecl_buf's stated L2 levels (STATED_LEVELS_V of
cells/ecl_buf/ecl_buf_bench.py), so S/SN sit at L3, where a driver of the
library's lower level puts them (as ecl_dlatch's clock). The library cells
around the multiplexer draw from VCC and VT sources of their own (vcc_lib,
vt_lib), so that the rail currents and power of the decks are the cell's
alone.
DC: D0/D0N and D1/D1N are each driven by an ecl_buf (hand-written
schematic) from ideal sources at the stated L2 levels. The multiplexer is
combinational (one DC solution in every state): each state is set by the
sources' levels and `op`. States (STATES): every combination of S, D0 and
D1, eight; the state's Y is D1 where S is high and D0 where S is low
(STATE_Y). Every state's Y, and the arrival of its S, D0 and D1 at the pins,
is checked against the state (dc_state_check): a wrong sign is an error,
not a figure.
Transient: S held low (D0 selected) through the same ecl_buf and ecl_shift;
D0 with the pattern and D0N with its complement from an ideal differential
source, and D1 with the complement and D1N with the pattern from another
(tran_drive: the unselected pair toggles against the selected one), at the
stated L2 levels (10-90 % edges of the specification's
sdc.input_transition_ps) at the specification's sdc.serial_rate_gbps; each
output leg into LOAD_F to VEE (stated, as ecl_buf's).
Stated figures: ecl_buf's (imported from its bench): the library's levels
STATED_LEVELS_V with LEVEL_TOL_MV, the swing STATED_SWING_MV and
STATED_SWING_DIFF_MV, the load LOAD_F; bias_mirror's tail current
(STATED_TAIL_MA within TAIL_TOL_REL).
"""
from __future__ import annotations

from etile import netlist
from etile.netlist import Roles
from etile.sim import (StateTable, data_driver, differential_tran_judges, load_bench, lower_level_support,
                       pwl_pattern, quantity_lets, series_gated_roles, source_alters, stated_input_levels, buffer_figures)

CELL = "ecl_mux2"
# INPUT, INPUT_N, INPUT2, INPUT2_N, OUTPUT, OUTPUT_N, the stated swings, BIAS
# and the cells that drive the inputs: in the bit-stream section at the end.
LEG_NAMES = {"out": "Y", "leg_n": "YN", "diff": "Y - YN"}
NPNS = ("qt", "qs", "qsn", "qb", "qbn", "qa", "qan", "qca", "qcan",
        "q1p", "q2p", "d1p", "q1n", "q2n", "d1n")

_BUF = load_bench("ecl_buf")

# Stated figures: ecl_buf's, the library's (README, "Logic levels"): the
# stated levels with their tolerance, the load on each output leg in the
# transient, the rate; no pad. (STATED_SWING_MV, STATED_SWING_DIFF_MV: each
# leg's and Y - YN's, DC and over the transient, ecl_buf's; in the bit-stream
# section.)
STATED_LEVELS_V, LEVEL_TOL_MV, LOAD_F, RATE_GBPS = buffer_figures()
LOAD = LOAD_F
STATED_SWING_PAD_MV = None


def input_levels(r: dict, c) -> tuple[float, float]:
    """(low, high) of the ideal sources: the library's stated L2 levels at corner c (ecl_buf's)."""
    return stated_input_levels(CELL, STATED_LEVELS_V, c)


# The DC states: every (S, D0, D1); Y = D1 where S is high, D0 where S is low.
STATE_BITS = {f"s{s}_d0_{d0}_d1_{d1}": (s, d0, d1) for s in (1, 0) for d0 in (0, 1) for d1 in (0, 1)}
STATES = tuple(STATE_BITS)
STATE_S = {st: b[0] for st, b in STATE_BITS.items()}
STATE_D0 = {st: b[1] for st, b in STATE_BITS.items()}
STATE_D1 = {st: b[2] for st, b in STATE_BITS.items()}
STATE_Y = {st: (d1 if s else d0) for st, (s, d0, d1) in STATE_BITS.items()}
# The transient's select: held low, so Y follows D0 (INPUT), which carries the pattern.
TRAN_SELECT = 0

FAULTS = ("fault.mux_select_reversed",)
REPORT_NOTES = (
    "DC: D0/D0N and D1/D1N each driven through an ecl_buf (hand-written schematic) from ideal sources at "
    "ecl_buf's stated L2 levels; S/SN through an ecl_buf and an ecl_shift (hand-written schematics) from ideal "
    "sources at the same levels; VB from bias_mirror's hand-written schematic. States: every combination of S, "
    "D0 and D1 (Y = D1 where S is high, D0 where S is low), each set by the sources and an operating point; every "
    "state's Y, S, D0 and D1 are checked to be the ones asked for.",
    f"Transient: S held low (D0 selected) through the same ecl_buf and ecl_shift; D0 with the pattern and D1 "
    f"with its complement (the unselected pair toggling), each pair from an ideal differential source at the "
    f"stated levels, {RATE_GBPS:g} Gb/s, each leg into {LOAD_F * 1e15:g} fF (see README, \"Logic levels\").",
)


# ------------------------------------------------------------------- roles

def roles(sub: netlist.Subckt, pm: dict[str, str]) -> Roles:
    """Every device by its connections to the ports and to each other
    (etile.sim.series_gated_roles). QB/QBN: the npn with base D1 / D1N;
    QA/QAN: with base D0 / D0N; QS/QSN: with base S / SN. QT: the npn whose
    collector is QS's emitter. QCA/QCAN: the npn whose emitter is QB's /
    QBN's collector. Q1P/Q1N: the npn with emitter Y / YN; Q2P/Q2N: the npn
    with collector Y / YN and emitter VT; D1P/D1N: the diode-connected npn
    on Q1P's / Q1N's collector. RE: the resistor on QT's emitter; RLA/RLAN:
    on QCA's / QCAN's collector; R1P/R1N: on Q1P's / Q1N's collector;
    R2P/R2N: on Q2P's / Q2N's base. Nets: TE (QT's collector), T1 (QS's
    collector), T0 (QSN's), ON, OP. Where the wiring differs from the
    schematic's (a damaged copy: QSN's emitter, the D1 pair's emitters off
    T1, the D0 pair's off T0, a D0 device's collector off its D1 twin's, the
    tail's base, a cascode's base, a follower's base) the notes say so."""
    return series_gated_roles(sub, pm, (("qb", "d1"), ("qbn", "d1n")), (("qa", "d0"), ("qan", "d0n")),
                              (("qs", "s"), ("qsn", "sn")), ("t1", "t0"), ("y", "yn"))


SENSE = {
    "i_tail": ("qt", "c", "in"),
    "i_ef_p": ("q2p", "c", "in"),
    "i_ef_n": ("q2n", "c", "in"),
}

DC_QUANTITIES = ("i_tail", "i_ef_p", "i_ef_n", "v_y", "v_yn", "v_d0", "v_d0n", "v_d1", "v_d1n", "v_s", "v_sn",
                 "v_op", "v_on", "v_te", "v_t1", "v_t0", "v_vb") + tuple(f"vce_{q}" for q in NPNS)


def dc_lets(p) -> dict[str, str]:
    return quantity_lets(p, DC_QUANTITIES)


def dc_state_check(state: str, d: dict, c) -> str:
    """What is wrong with a DC state ('' if nothing): Y - YN must have the
    sign of the state's Y, and S - SN, D0 - D0N, D1 - D1N the signs of its S,
    D0, D1 (a drive that did not arrive, or an output of the other sense, is
    an error)."""
    return _T.check(state, d, (("Y", "v_y", "v_yn", STATE_Y), ("S", "v_s", "v_sn", STATE_S),
                               ("D0", "v_d0", "v_d0n", STATE_D0), ("D1", "v_d1", "v_d1n", STATE_D1)))


# ------------------------------------------------------- the library around the cell

def support(c, r: dict) -> str:
    """bias_mirror (hand-written schematic) on the bias track vb, and the
    select's chain, as ecl_dlatch's clock chain (etile.sim.lower_level_support):
    ideal sources VCKA/VCKAN at the stated L2 levels into an ecl_buf and an
    ecl_shift (hand-written schematics) onto the deck's s/sn nets. VCKA
    holds S low (TRAN_SELECT), which the transient keeps; each DC state sets
    its own level. Every library cell here and in the DC drive draws from
    VCC and VT sources of its own (vcc_lib, vt_lib)."""
    return lower_level_support(CELL, c, r, input_levels(r, c), BIAS, CLOCK_DRIVER, ("s", "sn"),
                               first_high=bool(TRAN_SELECT))


def state_sources(state: str, lo: float, hi: float) -> dict[str, list[tuple[float, float]]]:
    """The level of each ideal source that sets `state` (VCKA/VCKAN: the
    select's chain; VD0A/VD0AN, VD1A/VD1AN: the data drivers' inputs), each
    held (a constant PWL); the complements at the other level."""
    out = {}
    for a, bits in (("vcka", STATE_S), ("vd0a", STATE_D0), ("vd1a", STATE_D1)):
        v = hi if bits[state] else lo
        out[a], out[a + "n"] = [(0.0, v), (1.0, v)], [(0.0, lo + hi - v), (1.0, lo + hi - v)]
    return out


def dc_drive(r: dict, conv, nets, c) -> tuple[str, dict]:
    """An ecl_buf (hand-written schematic, defined in support) drives each
    data pair, D0/D0N (XDRV0) and D1/D1N (XDRV1), from ideal sources at the
    stated levels; each state sets every source's level (state_sources) and
    is read at an operating point."""
    lo, hi = input_levels(r, c)
    deck = "".join(data_driver(CELL, DATA_DRIVER, f"XDRV{i}", (f"VD{i}A", f"VD{i}AN"), (f"d{i}a", f"d{i}an"),
                               (nets[f"d{i}"], nets[f"d{i}n"]), (lo, hi)) for i in (0, 1))
    return deck, {st: source_alters(state_sources(st, lo, hi)) for st in STATES}


def tran_drive(c, r: dict, nets: dict, pattern: str, rate_gbps: float, edge_ps: float,
               levels_v: tuple[float, float]) -> str:
    """The transient's unselected pair (etile.sim.tran_test drives INPUT,
    the selected D0, with the pattern): D1 with the pattern's complement and
    D1N with the pattern, from ideal sources at levels_v (low, high), the
    same edges as D0's."""
    lo, hi = levels_v
    comp, _ = pwl_pattern(pattern, rate_gbps, edge_ps, hi, lo)
    same, _ = pwl_pattern(pattern, rate_gbps, edge_ps, lo, hi)
    return f"VD1 {nets['d1']} 0 dc {hi:.6g} {comp}\nVD1N {nets['d1n']} 0 dc {lo:.6g} {same}\n"


# ------------------------------------------------------------------- verdicts

# The judges over the state table (etile.sim.StateTable: the output bit of
# each state is its STATE_Y; the stated figures are read from this module at
# each call).
_T = StateTable(globals(), "STATE_Y", ("y", "yn"))
dc_swings, judge_levels, judge_dc_swing, judge_tail, judge_vce_dc, dc_judges = _T.exported()


def tran_judges() -> dict:
    """Both legs and the difference (S low, D0 selected): swing (eye and
    settled) at least the stated swing, every edge within one bit, the
    ringing leaving margin (etile.sim.differential_tran_judges)."""
    return differential_tran_judges({"out": "Y", "leg_n": "YN", "diff": "Y-YN"},
                                    STATED_SWING_MV, STATED_SWING_DIFF_MV, RATE_GBPS)


def dc_table(dc: dict) -> list[str]:
    """The report's DC tables (the README's DC VCE table is the first): one
    row per corner and state (levels, tail current, follower currents, the
    VCE of all fifteen npn13G2), the tail's VCE and current against the
    stated tail current, and the least swings."""
    return _T.table(dc, (
        ("D0 / D0N (V)", ("v_d0", "v_d0n"), 1, ".3f"), ("D1 / D1N (V)", ("v_d1", "v_d1n"), 1, ".3f"),
        ("S / SN (V)", ("v_s", "v_sn"), 1, ".3f"), ("Y / YN (V)", ("v_y", "v_yn"), 1, ".3f"),
        ("OP / ON (V)", ("v_op", "v_on"), 1, ".3f"), ("TE / T1 / T0 (V)", ("v_te", "v_t1", "v_t0"), 1, ".3f"),
        ("VB (V)", ("v_vb",), 1, ".3f"), ("tail (mA)", ("i_tail",), 1e3, ".4f"),
        ("I_EF Y / YN (mA)", ("i_ef_p", "i_ef_n"), 1e3, ".4f"),
        ("VCE QT / QS / QSN (V)", ("vce_qt", "vce_qs", "vce_qsn"), 1, ".3f"),
        ("VCE QB / QBN / QA / QAN (V)", ("vce_qb", "vce_qbn", "vce_qa", "vce_qan"), 1, ".3f"),
        ("VCE QCA / QCAN (V)", ("vce_qca", "vce_qcan"), 1, ".3f"),
        ("VCE Q1 / Q2 / D1 on Y (V)", ("vce_q1p", "vce_q2p", "vce_d1p"), 1, ".3f"),
        ("VCE Q1 / Q2 / D1 on YN (V)", ("vce_q1n", "vce_q2n", "vce_d1n"), 1, ".3f")))


# --- bit stream (etile/stream.py)
# What a bit stream through the multiplexer reads from this bench: the data
# pins of each input (INPUT/INPUT_N: data input 0; INPUT2/INPUT2_N: data
# input 1) driven with the bits and their complement at ecl_buf's
# STATED_LEVELS_V (through DATA_DRIVER), the select pins (CLOCK, CLOCK_N,
# at L3) driven through an ecl_buf and CLOCK_DRIVER; OUTPUT follows INPUT2
# while CLOCK is above CLOCK_N and INPUT while it is below (SELECT_HIGH);
# VB from BIAS; OUTPUT - OUTPUT_N sampled; each load of the fan-out
# (FANOUT_CELL) takes OUTPUT on its first input and OUTPUT_N on its
# complement. A multiplexer is not a latch: no TRANSPARENT.
INPUT, INPUT_N = "D0", "D0N"
INPUT2, INPUT2_N = "D1", "D1N"
OUTPUT, OUTPUT_N = "Y", "YN"
STATED_SWING_MV = _BUF.STATED_SWING_MV
STATED_SWING_DIFF_MV = _BUF.STATED_SWING_DIFF_MV
STREAM_SWING_MV = _BUF.STREAM_SWING_MV   # |Y - YN| at each bit's centre at least this (ecl_buf's)
CLOCK, CLOCK_N = "S", "SN"               # the select pins (L3)
SELECT_HIGH = "INPUT2"                   # OUTPUT follows INPUT2 while CLOCK is above CLOCK_N, INPUT while below
CLOCK_DRIVER = "ecl_shift"
DATA_DRIVER = "ecl_buf"
FANOUT_CELL = "ecl_buf"
BIAS = "bias_mirror"
