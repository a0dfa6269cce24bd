"""rpd_ef's bench: what is particular to this cell's DC and transient tests.

Loaded by etile.sim.load_bench("rpd_ef"); etile/sim.py holds what every
bench shares. The input and the loads are fpd_ef's (cells/fpd_ef/fpd_ef_bench.py),
so that the two followers are compared on the same stimulus.

Stated figures: the swing at the pad (STATED_SWING_PAD_MV, as fpd_ef's), and
the DC current through the pull-down resistor at typ with X high, which
equals fpd_ef's I_EF at typ with X high within CURRENT_MATCH_REL (the
design's stated figure: the two followers are compared at equal DC current).
"""
from __future__ import annotations

import math
from functools import lru_cache

from etile import ReportError, cells_root, netlist
from etile.netlist import Roles, one, same
from etile.sim import STATES, Verdict, judge_vce

CELL = "rpd_ef"
INPUT, OUTPUT = "X", "OUT"
DC_CURRENT = "i_pd"     # the DC current the cell is sized by (the study sets the cells equal on it)
NPNS = ("q1",)
STATED_SWING_PAD_MV = 300.0    # the swing this cell promises at the pad (single-ended)
CURRENT_MATCH_REL = 0.05       # stated: I_RPD at typ/high equals fpd_ef's I_EF there within this
REFERENCE = "fpd_ef"           # the cell whose typ/high current rpd_ef's is sized to

FAULTS = ()
NO_FAULTS = ("No planted fault of the specification targets rpd_ef: fault.d1_bypassed needs D1 and "
             "fault.r2_contact_removed needs R2, and rpd_ef has neither (Q1 and its pull-down "
             "resistor only); fault.mux_select_reversed and fault.bias_track_on_vee target cells "
             "not built yet.")
REPORT_NOTES = (f"The current at typ with X high is judged against {REFERENCE}'s I_EF at typ with X high, "
                f"simulated on {REFERENCE}'s hand-written schematic in the same run.",)


def input_levels(r: dict) -> tuple[float, float]:
    """fpd_ef's input levels (the same CML stage drives both followers)."""
    return _reference_bench().input_levels(r)


@lru_cache(maxsize=1)
def _reference_bench():
    from etile.sim import load_bench
    return load_bench(REFERENCE)


def roles(sub: netlist.Subckt, pm: dict[str, str]) -> Roles:
    """Q1: the npn whose base is port X. RPD: the kit resistor with an end on VT.
    Each must be exactly one; where Q1's collector is not on VCC, or RPD's
    other end not on OUT (a damaged copy), the notes say so."""
    npns = [d for d in sub.devices if d.kind == "npn"]
    ress = [d for d in sub.devices if d.kind == "res"]
    q1 = one([d for d in npns if same(d.nodes[1], pm["x"])], "npn with base X (Q1)", sub)
    rpd = one([d for d in ress if any(same(n, pm["vt"]) for n in d.nodes[:2])], "resistor on VT (RPD)", sub)
    notes = []
    if len(npns) != 1:
        notes.append(f"{len(npns)} npn13G2 devices, expected Q1 alone")
    if not same(q1.nodes[0], pm["vcc"]):
        notes.append(f"Q1 collector on {q1.nodes[0]}, not VCC")
    if not same(q1.nodes[2], pm["out"]):
        notes.append(f"Q1 emitter on {q1.nodes[2]}, not OUT")
    if not any(same(n, pm["out"]) for n in rpd.nodes[:2]):
        notes.append(f"RPD {rpd.nodes[:2]} does not end on OUT")
    return Roles({"q1": q1.name, "rpd": rpd.name}, {}, pm, notes)


# Sense sources: Q1's collector current, and the current from OUT into RPD.
SENSE = {
    "i_c_q1": ("q1", "c", "in"),
    "i_pd": ("rpd", "off:vt", "in"),
}

DC_QUANTITIES = ("i_pd", "i_c_q1", "v_rpd", "vbe1", "vce_q1", "v_out", "i_x", "rpd")


def dc_lets(p) -> dict[str, str]:
    return {
        "i_pd": p.cur("i_pd"),
        "i_c_q1": p.cur("i_c_q1"),
        "v_rpd": p.vd("rpd_a", "rpd_b"),
        "vbe1": p.vd("q1_b", "q1_e"),
        "vce_q1": p.vd("q1_c", "q1_e"),
        "v_out": p.v("out"),
        "i_x": "-i(vx)",
    }


def dc_figures(d: dict, c) -> dict:
    if not d["i_pd"] > 0:
        raise ReportError(f"pull-down current not positive: I_RPD={d['i_pd']}")
    return {"rpd": d["v_rpd"] / d["i_pd"]}


# ------------------------------------------------------------------- verdicts

@lru_cache(maxsize=1)
def reference_current() -> float:
    """fpd_ef's I_EF at typ with X high, from its bench on its hand-written schematic."""
    from etile.sim import dc_test
    ref = _reference_bench()
    res = dc_test(cells_root() / REFERENCE / f"{REFERENCE}.spice", "typ", ref, run_name=f"{CELL}-ref-{REFERENCE}")
    return res["high"]["i_ef"]


def judge_current(results_by_corner: dict[str, dict], reference_a: float | None = None) -> Verdict:
    """The DC current through RPD at typ with X high against the reference
    cell's I_EF there: |I_RPD / I_EF - 1| <= CURRENT_MATCH_REL."""
    if "typ" not in results_by_corner or "high" not in results_by_corner["typ"]:
        raise ReportError("the current match needs corner typ with X high")
    i = results_by_corner["typ"]["high"].get("i_pd")
    ref = reference_current() if reference_a is None else reference_a
    if i is None or not math.isfinite(i) or not (ref > 0):
        raise ReportError(f"current match: I_RPD {i}, reference {ref}")
    err = i / ref - 1
    return Verdict(abs(err) <= CURRENT_MATCH_REL, abs(err), "typ/high", CURRENT_MATCH_REL,
                   f"I_RPD {i * 1e3:.4f} mA against {REFERENCE}'s I_EF {ref * 1e3:.4f} mA ({err:+.2%})")


def dc_judges() -> dict:
    return {
        "current_match": (judge_current, f"stated: equal to {REFERENCE}'s I_EF at typ/high, relative"),
        "vce_dc": (lambda dc: judge_vce(dc, ("vce_q1",)), "limits.vce_dc_max_v"),
    }


def dc_table(dc: dict) -> list[str]:
    L = ["| corner | X | I_RPD (mA) | RPD in circuit, V/I (ohm) | VBE Q1 (V) | VCE Q1 (V) | OUT (V) |",
         "|---|---|---|---|---|---|---|"]
    for c, res in dc.items():
        for st in STATES:
            d = res[st]
            L.append(f"| {c} | {st} | {d['i_pd'] * 1e3:.4f} | {d['rpd']:.1f} | {d['vbe1']:.3f} | "
                     f"{d['vce_q1']:.3f} | {d['v_out']:.3f} |")
    return L
