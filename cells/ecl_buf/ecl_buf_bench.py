"""ecl_buf's bench: DC levels, swing, tail current and the transient at the serial rate.

Loaded by etile.sim.load_bench("ecl_buf"); etile/sim.py holds what every
bench shares.

Around the cell (support, in every deck): bias_mirror's hand-written
schematic drives the bias track VB, as in a row.
DC: the cell is driven by the library's own cell: an ecl_buf (its
hand-written schematic) between ideal sources at the stated levels and the
cell's inputs A/AN, so the cell sees the levels a logic cell of the library
delivers. States: A high (AN low) and A low (AN high).
Transient: an ideal differential source at the stated levels (A with the
pattern, AN with its complement, 10-90 % edges of the specification's
sdc.input_transition_ps) at the specification's sdc.serial_rate_gbps; each
output leg loaded by LOAD_F to VEE (stated).
Stated figures (README, "Logic levels"): the library's levels
STATED_LEVELS_V per corner, the single-ended and differential swing
STATED_SWING_MV and STATED_SWING_DIFF_MV, and the tail current of
bias_mirror's bench (STATED_TAIL_MA, within its TAIL_TOL_REL).
"""
from __future__ import annotations

from etile import ReportError, netlist, spec
from etile.netlist import Roles, one, same
from etile.sim import (STATES, Verdict, dc_value, differential_tran_judges, fpd_follower_roles, instance_line,
                       judge_two_state_dc_swing, judge_two_state_levels, judge_vce, library_subckt, load_bench,
                       two_state_dc_swings)

CELL = "ecl_buf"
INPUT, INPUT_N = "A", "AN"
OUTPUT, OUTPUT_N = "Y", "YN"
LEG_NAMES = {"out": "Y", "leg_n": "YN", "diff": "Y - YN"}
NPNS = ("qt", "qa", "qan", "qca", "qcan", "q1p", "q2p", "d1p", "q1n", "q2n", "d1n")
DC_CURRENT = "i_tail"
BIAS = "bias_mirror"            # the cell whose schematic drives VB in every deck

# Stated figures.
# The library's logic levels (follower level): (low, high) in V at each
# corner, what an ecl_buf output delivers when driven by an ecl_buf
# (rounded from its schematic's DC run, README "Logic levels").
STATED_LEVELS_V = {"typ": (2.03, 2.42), "slow": (1.96, 2.30)}
LEVEL_TOL_MV = 30.0             # each leg's DC high and low within this of the stated level
STATED_SWING_MV = 300.0         # single-ended, each leg, DC and over the transient (eye and settled)
STATED_SWING_DIFF_MV = 600.0    # differential Y - YN
STATED_SWING_PAD_MV = None      # ecl_buf does not drive a pad
LOAD_F = 20e-15                 # each output leg to VEE in the transient (stated)
LOAD = LOAD_F
RATE_GBPS = float(spec.load()["sdc"]["serial_rate_gbps"])

FAULTS = ("fault.bias_track_on_vee",)
REPORT_NOTES = ("DC: driven through an ecl_buf (hand-written schematic) from ideal sources at the stated "
                "levels; VB from bias_mirror's hand-written schematic. Transient: an ideal differential "
                f"source at the stated levels, {RATE_GBPS:g} Gb/s, each leg into {LOAD_F * 1e15:g} fF "
                "(see README, \"Logic levels\").",)


def input_levels(r: dict, c) -> tuple[float, float]:
    """(low, high) of the ideal sources: the library's stated levels at corner c."""
    if c.name not in STATED_LEVELS_V:
        raise ReportError(f"{CELL}: no stated logic levels for corner {c.name}")
    return STATED_LEVELS_V[c.name]


# ------------------------------------------------------------------- roles

def roles(sub: netlist.Subckt, pm: dict[str, str]) -> Roles:
    """Every device by its connections to the ports and to each other.

    QA/QAN: the npn with base A / AN. QT: the npn whose collector is QA's
    emitter (its base is VB; a copy where it is not is noted). QCA/QCAN:
    the npn whose emitter is QA's / QAN's collector. Q1P/Q1N: the npn with
    emitter Y / YN; Q2P/Q2N: the npn with collector Y / YN and emitter VT;
    D1P/D1N: the diode-connected npn on Q1P's / Q1N's collector. RE: the
    resistor on QT's emitter; RLA/RLAN: on QCA's / QCAN's collector and VCC;
    R1P/R1N: on Q1P's / Q1N's collector and VCC; R2P/R2N: on Q2P's / Q2N's
    base and VT. Where the wiring differs (a damaged copy) the notes say so."""
    npns = [d for d in sub.devices if d.kind == "npn"]
    ress = [d for d in sub.devices if d.kind == "res"]
    r = {}
    r["qa"] = one([d for d in npns if same(d.nodes[1], pm["a"])], "npn with base A (QA)", sub)
    r["qan"] = one([d for d in npns if same(d.nodes[1], pm["an"])], "npn with base AN (QAN)", sub)
    r["qt"] = one([d for d in npns if same(d.nodes[0], r["qa"].nodes[2])],
                  "npn whose collector is QA's emitter (QT)", sub)
    r["qca"] = one([d for d in npns if same(d.nodes[2], r["qa"].nodes[0])], "npn on QA's collector (QCA)", sub)
    r["qcan"] = one([d for d in npns if same(d.nodes[2], r["qan"].nodes[0])], "npn on QAN's collector (QCAN)", sub)
    fpd_follower_roles(r, npns, ress, pm, sub, (("p", "y"), ("n", "yn")))    # etile/sim.py
    r["re"] = one([d for d in ress if any(same(n, r["qt"].nodes[2]) for n in d.nodes[:2])],
                  "resistor on QT's emitter (RE)", sub)
    r["rla"] = one([d for d in ress if any(same(n, r["qca"].nodes[0]) for n in d.nodes[:2])],
                   "resistor on QCA's collector (RLA)", sub)
    r["rlan"] = one([d for d in ress if any(same(n, r["qcan"].nodes[0]) for n in d.nodes[:2])],
                    "resistor on QCAN's collector (RLAN)", sub)
    notes = []
    on, op = r["qca"].nodes[0], r["qcan"].nodes[0]
    if not same(r["q1p"].nodes[1], op):
        notes.append(f"Q1P's base on {r['q1p'].nodes[1]}, not OP={op}")
    if not same(r["q1n"].nodes[1], on):
        notes.append(f"Q1N's base on {r['q1n'].nodes[1]}, not ON={on}")
    if not (same(r["qa"].nodes[2], r["qt"].nodes[0]) and same(r["qan"].nodes[2], r["qt"].nodes[0])):
        notes.append(f"pair emitters {r['qa'].nodes[2]}, {r['qan'].nodes[2]} not both on QT's collector")
    if not same(r["qt"].nodes[1], pm["vb"]):
        notes.append(f"QT's base on {r['qt'].nodes[1]}, not VB")
    for k in ("qca", "qcan"):
        if not same(r[k].nodes[1], pm["vcc"]):
            notes.append(f"{k.upper()}'s base on {r[k].nodes[1]}, not VCC")
    return Roles({k: d.name for k, d in r.items()},
                 {"te": r["qt"].nodes[0], "on": on, "op": op}, pm, notes)


SENSE = {
    "i_tail": ("qt", "c", "in"),
    "i_ef_p": ("q2p", "c", "in"),
    "i_ef_n": ("q2n", "c", "in"),
}

DC_QUANTITIES = ("i_tail", "i_ef_p", "i_ef_n", "v_y", "v_yn", "v_a", "v_an", "v_op", "v_on", "v_te", "v_vb") \
    + tuple(f"vce_{q}" for q in NPNS)


def dc_lets(p) -> dict[str, str]:
    out = {
        "i_tail": p.cur("i_tail"),
        "i_ef_p": p.cur("i_ef_p"),
        "i_ef_n": p.cur("i_ef_n"),
        "v_y": p.v("y"), "v_yn": p.v("yn"), "v_a": p.v("a"), "v_an": p.v("an"),
        "v_op": p.v("op"), "v_on": p.v("on"), "v_te": p.v("te"), "v_vb": p.v("vb"),
    }
    out.update({f"vce_{q}": p.vd(f"{q}_c", f"{q}_e") for q in NPNS})
    return out


# ------------------------------------------------------- the library around the cell

def _call(cell: str, as_name: str, inst: str, nets: dict[str, str]) -> str:
    """A library cell's hand-written schematic as as_name, and one instance of it."""
    text, ports = library_subckt(cell, as_name)
    return text + instance_line(inst, as_name, ports, nets, f"{CELL}'s bench")


def support(c, r: dict) -> str:
    """bias_mirror (hand-written schematic) on the bias track vb, fed from a
    VCC source of its own (vcc_lib), so that the cell's rail currents and
    power are the cell's alone."""
    return (f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\n"
            + _call(BIAS, "lib_bias_mirror", "XBIAS", {"vb": "vb", "vcc": "vcc_lib", "vt": "vt", "vee": "0", "sub": "0"}))


def dc_drive(r: dict, conv, nets, c) -> tuple[str, dict]:
    """An ecl_buf (hand-written schematic) drives A/AN from ideal sources at the stated levels."""
    lo, hi = input_levels(r, c)
    deck = (f"VDA da 0 dc {hi:.6g}\nVDAN dan 0 dc {lo:.6g}\n"
            + _call(CELL, "lib_ecl_buf", "XDRV", {"a": "da", "an": "dan", "y": nets["a"], "yn": nets["an"],
                                                   "vcc": "vcc_lib", "vt": "vt", "vb": "vb", "vee": "0", "sub": "0"}))
    return deck, {"high": [f"alter vda dc = {hi:.6g}", f"alter vdan dc = {lo:.6g}"],
                  "low": [f"alter vda dc = {lo:.6g}", f"alter vdan dc = {hi:.6g}"]}


# ------------------------------------------------------------------- verdicts

def dc_swings(res: dict, cname: str) -> dict[str, float]:
    """DC swings (mV) at one corner: each leg high minus low across the two
    input states, and the differential (Y - YN) high state minus low state
    (etile.sim.two_state_dc_swings)."""
    return two_state_dc_swings(res, cname)


def judge_levels(results_by_corner: dict[str, dict], stated: dict | None = None) -> Verdict:
    """Each leg's DC high and low level, at every corner, within LEVEL_TOL_MV
    of the stated library level: the largest |level - stated| (mV)
    (etile.sim.judge_two_state_levels)."""
    return judge_two_state_levels(results_by_corner, stated or STATED_LEVELS_V, LEVEL_TOL_MV, "levels")


def judge_dc_swing(results_by_corner: dict[str, dict]) -> Verdict:
    """The smallest DC swing at any corner, each leg against STATED_SWING_MV
    and the differential against STATED_SWING_DIFF_MV; judged as the least
    ratio swing / stated (must be at least 1; etile.sim.judge_two_state_dc_swing)."""
    return judge_two_state_dc_swing(results_by_corner, STATED_SWING_MV, STATED_SWING_DIFF_MV)


def judge_tail(results_by_corner: dict[str, dict]) -> Verdict:
    """The tail current in both states against bias_mirror's stated value (its tolerance)."""
    bm = load_bench(BIAS)
    worst, where, detail = -1.0, "", ""
    for cname, res in results_by_corner.items():
        if cname not in bm.STATED_TAIL_MA:
            raise ReportError(f"bias_mirror states no tail current for corner {cname}")
        for state in STATES:
            i = dc_value(res, cname, state, "i_tail")
            err = i * 1e3 / bm.STATED_TAIL_MA[cname] - 1
            if abs(err) > worst:
                worst, where = abs(err), f"{cname}/{state}"
                detail = f"{i * 1e3:.4f} mA against bias_mirror's stated {bm.STATED_TAIL_MA[cname]:g} mA ({err:+.2%})"
    if worst < 0:
        raise ReportError("no corners to judge")
    return Verdict(worst <= bm.TAIL_TOL_REL, worst, where, bm.TAIL_TOL_REL, detail)


def dc_judges() -> dict:
    return {
        "levels": (judge_levels, f"stated library levels, each leg within {LEVEL_TOL_MV:g} mV"),
        "swing_dc": (judge_dc_swing, "swing / stated swing, each leg and differential"),
        "tail_current": (judge_tail, "bias_mirror's stated tail current, relative"),
        "vce_dc": (lambda dc: judge_vce(dc, tuple(f"vce_{q}" for q in NPNS)), "limits.vce_dc_max_v"),
    }


def tran_judges() -> dict:
    """Both legs and the difference: swing (eye and settled) at least the stated
    swing, every edge within one bit, the ringing leaving margin
    (etile.sim.differential_tran_judges)."""
    return differential_tran_judges({"out": "Y", "leg_n": "YN", "diff": "Y-YN"},
                                    STATED_SWING_MV, STATED_SWING_DIFF_MV, RATE_GBPS)


def dc_table(dc: dict) -> list[str]:
    L = ["| corner | A | A / AN in (V) | Y / YN (V) | OP / ON (V) | TE / VB (V) | tail (mA) | "
         "I_EF Y / YN (mA) | VCE QT / QA / QAN / QCA / QCAN (V) | VCE Q1 / Q2 / D1 on Y (V) | VCE Q1 / Q2 / D1 on YN (V) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, res in dc.items():
        for st in STATES:
            d = res[st]
            v = lambda *ks: " / ".join(f"{d['vce_' + k]:.3f}" for k in ks)  # noqa: E731
            L.append(f"| {c} | {st} | {d['v_a']:.3f} / {d['v_an']:.3f} | {d['v_y']:.3f} / {d['v_yn']:.3f} | "
                     f"{d['v_op']:.3f} / {d['v_on']:.3f} | {d['v_te']:.3f} / {d['v_vb']:.3f} | "
                     f"{d['i_tail'] * 1e3:.4f} | {d['i_ef_p'] * 1e3:.4f} / {d['i_ef_n'] * 1e3:.4f} | "
                     f"{v('qt', 'qa', 'qan', 'qca', 'qcan')} | {v('q1p', 'q2p', 'd1p')} | {v('q1n', 'q2n', 'd1n')} |")
    L += ["", "| corner | DC swing Y / YN (mV) | differential (mV) | stated single-ended / differential (mV) |",
          "|---|---|---|---|"]
    for c, res in dc.items():
        s = dc_swings(res, c)
        L.append(f"| {c} | {s['y']:.1f} / {s['yn']:.1f} | {s['diff']:.1f} | {STATED_SWING_MV:g} / {STATED_SWING_DIFF_MV:g} |")
    return L


# --- bit stream (etile/stream.py)
# The extracted bit stream against the Verilog model cells/ecl_buf/ecl_buf.v
# (python -m etile.stream ecl_buf; README, "ecl_buf's model, bit stream and
# stage delay"). A combinational cell (no CLOCK): it is its own driver and its
# own load. The stream drives INPUT with the bits and INPUT_N with their
# complement at STATED_LEVELS_V, samples OUTPUT - OUTPUT_N and each leg at the
# centre of each output bit, feeds VB from BIAS and takes the model's pins by
# the same names; each load of the fan-out takes OUTPUT on INPUT and OUTPUT_N
# on INPUT_N. What it judges at every sample are the cell's own stated
# figures: each leg's swing, 2 (v - mid) on its side with mid the middle of
# STATED_LEVELS_V, at least STATED_SWING_MV, and |Y - YN| at least:
STREAM_SWING_MV = STATED_SWING_DIFF_MV / 2   # half the stated differential swing (peak to peak)
