"""ecl_shift's bench: the L3 levels, swing, sink current and the transient at the serial rate.

Loaded by etile.sim.load_bench("ecl_shift"); etile/sim.py holds what every
bench shares.

Around the cell (support, in every deck): bias_mirror's hand-written
schematic drives the bias track VB, as in a row, from a VCC source of its
own.
DC: the cell is driven by the library's own cell: an ecl_buf (its
hand-written schematic, on VCC and VT sources of its own) between ideal
sources at ecl_buf's stated L2 levels and the cell's inputs A/AN, so the
cell sees the levels, and the drive, of a logic output of the library. The
sinks' current flows from the driver's followers through the diodes: the
driver's follower VCE and its VCC current are measured, with the cell on
its outputs and, beside it from the same ideal sources, for a second
ecl_buf with nothing on its outputs. States: A high (AN low) and A low (AN
high).
Transient: an ideal differential source at ecl_buf's stated L2 levels (A
with the pattern, AN with its complement, 10-90 % edges of the
specification's sdc.input_transition_ps) at the specification's
sdc.serial_rate_gbps (the pattern holds 1 and 0 in turn, the serialiser's
half-rate clock); each output leg loaded by LOAD_F to VEE (stated: one
clocked input, the cell's stated fan-out).
Stated figures (README, "Logic levels"): the L3 levels STATED_LEVELS_V per
corner, each leg within LEVEL_TOL_MV; the single-ended and differential
swing, ecl_buf's (STATED_SWING_MV, STATED_SWING_DIFF_MV); the sink current
STATED_SINK_MA per corner, within SINK_TOL_REL.
Power (the specification's definitions.power): no device of the cell is on
its VCC, so the cell draws nothing from VCC; what the shift costs is the
sinks' current, drawn from the driving cell through the inputs, which the
DC table reports (each sink, and the driver's VCC current with and without
the cell).
"""
from __future__ import annotations

import math

from etile import ReportError, netlist, spec
from etile.netlist import Roles, one, same
from etile.sim import (STATES, Verdict, dc_value, differential_tran_judges, instance_line,
                       judge_two_state_dc_swing, judge_two_state_levels, judge_vce, library_subckt, load_bench,
                       two_state_dc_swings)

CELL = "ecl_shift"
INPUT, INPUT_N = "A", "AN"
OUTPUT, OUTPUT_N = "Y", "YN"
LEG_NAMES = {"out": "Y", "leg_n": "YN", "diff": "Y - YN"}
NPNS = ("qs", "qsn", "qi", "qin")
DC_CURRENT = "i_sink"
BIAS = "bias_mirror"            # the cell whose schematic drives VB in every deck
DRIVER = "ecl_buf"              # the library cell that drives the inputs in the DC test

# Stated figures.
# The lower logic level L3: (low, high) in V at each corner, what the cell
# delivers when driven by an ecl_buf (rounded from its schematic's DC run,
# `python -m etile.sim ecl_shift`, 2026-12-18: 1.175 / 1.554 V at typ,
# 1.171 / 1.516 V at slow; README, "The lower level L3").
STATED_LEVELS_V = {"typ": (1.18, 1.55), "slow": (1.17, 1.52)}
LEVEL_TOL_MV = 30.0             # each leg's DC high and low within this of the stated level, as ecl_buf
_LIB = load_bench(DRIVER)
STATED_SWING_MV = _LIB.STATED_SWING_MV            # single-ended, each leg: the library's (ecl_buf's)
STATED_SWING_DIFF_MV = _LIB.STATED_SWING_DIFF_MV  # differential Y - YN
STATED_SWING_PAD_MV = None      # ecl_shift does not drive a pad
# The sink current of each leg (mA) at each corner, within SINK_TOL_REL in
# both states (rounded from the schematic's DC run above: 0.6663 / 0.6706 mA
# at typ, 0.5958 / 0.5990 mA at slow).
STATED_SINK_MA = {"typ": 0.67, "slow": 0.60}
SINK_TOL_REL = 0.05
# Each output leg to VEE in the transient (stated): one clock input of
# ecl_dlatch and its wiring, the cell's stated fan-out (README, "The lower
# level L3"). One CLK input of ecl_dlatch's hand-written schematic took
# 7.08 fF at typ and 8.71 fF at slow (ngspice 45, 2026-12-18, a scratch deck
# with the charge method of etile/stage.py's input_capacitance: CLK/CLKN
# ramped between this cell's L3 levels, D/DN held at ecl_buf's L2 levels, VB
# from bias_mirror; the same with D high and D low); rounded up to 10 fF.
LOAD_F = 10e-15
LOAD = LOAD_F
RATE_GBPS = float(spec.load()["sdc"]["serial_rate_gbps"])

FAULTS = ()
NO_FAULTS = ("No planted fault of the specification targets ecl_shift: fault.bias_track_on_vee is planted "
             "in ecl_buf (the tail it names is ecl_buf's; the sinks here sit on the same track); "
             "fault.d1_bypassed and fault.r2_contact_removed need an FPD follower and "
             "fault.mux_select_reversed a mux.")
REPORT_NOTES = ("DC: driven through an ecl_buf (hand-written schematic, on VCC and VT sources of its own) from "
                "ideal sources at ecl_buf's stated L2 levels; VB from bias_mirror's hand-written schematic. "
                f"Transient: an ideal differential source at ecl_buf's stated L2 levels, {RATE_GBPS:g} Gb/s, "
                f"each leg into {LOAD_F * 1e15:g} fF (see README, \"Logic levels\").",
                "Power (the specification's definitions.power): no device of ecl_shift is on its VCC, so the "
                "cell draws nothing from VCC: the transient's I from VCC and VT, each below 1e-5 mA, are the "
                "solver's shunt (rshunt 1e12 ohm) and, on the extracted netlist, the charge its wiring "
                "capacitance to the rails takes over the pattern, and P cell rounds to 0; the shift's cost is the two sinks' current, drawn from the "
                "driving cell through A and AN: the DC table gives each sink and the driver's VCC current "
                "with the cell on its outputs and without it.")


def input_levels(r: dict, c) -> tuple[float, float]:
    """(low, high) of the ideal sources: the library's stated L2 levels (ecl_buf's) at corner c."""
    if c.name not in _LIB.STATED_LEVELS_V:
        raise ReportError(f"{CELL}: no stated L2 logic levels for corner {c.name}")
    return _LIB.STATED_LEVELS_V[c.name]


# ------------------------------------------------------------------- roles

def roles(sub: netlist.Subckt, pm: dict[str, str]) -> Roles:
    """Every device by its connections to the ports and to each other.

    QS/QSN: the npn with emitter Y / YN whose base is not VB (the diode).
    QI/QIN: the npn with collector Y / YN and base VB (the sink; where no npn
    has its base on VB, the npn with collector Y / YN other than the diode,
    noted). RS/RSN: the resistor on QI's / QIN's emitter. Where the wiring
    differs (a damaged copy) the notes say so."""
    npns = [d for d in sub.devices if d.kind == "npn"]
    ress = [d for d in sub.devices if d.kind == "res"]
    r, notes = {}, []
    for leg, inp, out in (("", "a", "y"), ("n", "an", "yn")):
        qs = r[f"qs{leg}"] = one([d for d in npns if same(d.nodes[2], pm[out]) and not same(d.nodes[1], pm["vb"])],
                                 f"npn with emitter {out.upper()} (QS{leg.upper()})", sub)
        qi = r[f"qi{leg}"] = one([d for d in npns if d is not qs and same(d.nodes[0], pm[out])],
                                 f"npn with collector {out.upper()} (QI{leg.upper()})", sub)
        r[f"rs{leg}"] = one([d for d in ress if any(same(n, qi.nodes[2]) for n in d.nodes[:2])],
                            f"resistor on QI{leg.upper()}'s emitter (RS{leg.upper()})", sub)
        if not (same(qs.nodes[0], pm[inp]) and same(qs.nodes[1], pm[inp])):
            notes.append(f"QS{leg.upper()}'s collector and base on {qs.nodes[0]}, {qs.nodes[1]}, not {inp.upper()}")
        if not same(qi.nodes[1], pm["vb"]):
            notes.append(f"QI{leg.upper()}'s base on {qi.nodes[1]}, not VB")
        if not any(same(n, pm["vee"]) or same(n, pm.get("sub", "")) for n in r[f"rs{leg}"].nodes[:2]):
            notes.append(f"RS{leg.upper()} {r[f'rs{leg}'].nodes[:2]} does not end on VEE")
    return Roles({k: d.name for k, d in r.items()}, {"es": r["qi"].nodes[2], "esn": r["qin"].nodes[2]}, pm, notes)


SENSE = {
    "i_sink": ("qi", "c", "in"),
    "i_sink_n": ("qin", "c", "in"),
}

DRV_QUANTITIES = ("vce_drv_q1_a", "vce_drv_q1_an", "i_drv_vcc_ma", "i_drv_free_vcc_ma")
DC_QUANTITIES = ("i_sink", "i_sink_n", "v_y", "v_yn", "v_a", "v_an", "v_es", "v_esn", "v_vb") \
    + tuple(f"vce_{q}" for q in NPNS) + DRV_QUANTITIES


def dc_lets(p) -> dict[str, str]:
    out = {
        "i_sink": p.cur("i_sink"),
        "i_sink_n": p.cur("i_sink_n"),
        "v_y": p.v("y"), "v_yn": p.v("yn"), "v_a": p.v("a"), "v_an": p.v("an"),
        "v_es": p.v("es"), "v_esn": p.v("esn"), "v_vb": p.v("vb"),
    }
    out.update({f"vce_{q}": p.vd(f"{q}_c", f"{q}_e") for q in NPNS})
    # the driving ecl_buf (dc_drive): its followers Q1P (emitter on A) and
    # Q1N (emitter on AN), and the mean current from its VCC source, with the
    # cell on its outputs (XDRV) and without (XFREE)
    out.update({"vce_drv_q1_a": f"v(xdrv.ycp)-{p.v('a')}", "vce_drv_q1_an": f"v(xdrv.ycn)-{p.v('an')}",
                "i_drv_vcc_ma": "-i(vccdrv)*1e3", "i_drv_free_vcc_ma": "-i(vccfree)*1e3"})
    return out


# ------------------------------------------------------- the library around the cell

def _call(cell: str, as_name: str, inst: str, nets: dict[str, str], with_text: bool = True) -> str:
    """A library cell's hand-written schematic as as_name, and one instance of it."""
    text, ports = library_subckt(cell, as_name)
    return (text if with_text else "") + instance_line(inst, as_name, ports, nets, f"{CELL}'s bench")


def support(c, r: dict) -> str:
    """bias_mirror (hand-written schematic) on the bias track vb, fed from a
    VCC source of its own (vcc_lib), so that the cell's rail currents are
    the cell's alone."""
    return (f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\n"
            + _call(BIAS, "lib_bias_mirror", "XBIAS", {"vb": "vb", "vcc": "vcc_lib", "vt": "vt", "vee": "0", "sub": "0"}))


def dc_drive(r: dict, conv, nets, c) -> tuple[str, dict]:
    """An ecl_buf (hand-written schematic, XDRV, on VCC and VT sources of its
    own) drives A/AN from ideal sources at the stated L2 levels; a second
    one (XFREE) from the same sources, with nothing on its outputs, gives the
    driver's VCC current without the cell."""
    lo, hi = input_levels(r, c)
    deck = (f"VDA da 0 dc {hi:.6g}\nVDAN dan 0 dc {lo:.6g}\n"
            f"VCCDRV vcc_drv 0 dc {r['vcc']:.6g}\nVTDRV vt_drv 0 dc {r['vt']:.6g}\n"
            f"VCCFREE vcc_free 0 dc {r['vcc']:.6g}\nVTFREE vt_free 0 dc {r['vt']:.6g}\n"
            + _call(DRIVER, "lib_ecl_buf", "XDRV", {"a": "da", "an": "dan", "y": nets["a"], "yn": nets["an"],
                                                    "vcc": "vcc_drv", "vt": "vt_drv", "vb": "vb", "vee": "0",
                                                    "sub": "0"})
            + _call(DRIVER, "lib_ecl_buf", "XFREE", {"a": "da", "an": "dan", "y": "free_y", "yn": "free_yn",
                                                     "vcc": "vcc_free", "vt": "vt_free", "vb": "vb", "vee": "0",
                                                     "sub": "0"}, with_text=False))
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
    of the stated L3 level: the largest |level - stated| (mV)
    (etile.sim.judge_two_state_levels)."""
    return judge_two_state_levels(results_by_corner, stated or STATED_LEVELS_V, LEVEL_TOL_MV, "L3 levels")


def judge_dc_swing(results_by_corner: dict[str, dict]) -> Verdict:
    """The smallest DC swing at any corner, each leg against STATED_SWING_MV
    and the differential against STATED_SWING_DIFF_MV; judged as the least
    ratio swing / stated (must be at least 1; etile.sim.judge_two_state_dc_swing)."""
    return judge_two_state_dc_swing(results_by_corner, STATED_SWING_MV, STATED_SWING_DIFF_MV)


def judge_sink(results_by_corner: dict[str, dict], stated_ma: dict | None = None) -> Verdict:
    """Both sinks in both states, at every corner, against the stated sink
    current of the corner: the worst |I / stated - 1| <= SINK_TOL_REL."""
    stated_ma = stated_ma or STATED_SINK_MA
    worst, where, detail = -1.0, "", ""
    for cname, res in results_by_corner.items():
        if cname not in stated_ma:
            raise ReportError(f"no stated sink current for corner {cname}")
        for state in STATES:
            for k in ("i_sink", "i_sink_n"):
                i = dc_value(res, cname, state, k)
                err = i * 1e3 / stated_ma[cname] - 1
                if abs(err) > worst:
                    worst, where = abs(err), f"{cname}/{state}/{k}"
                    detail = f"{i * 1e3:.4f} mA against the stated {stated_ma[cname]:g} mA ({err:+.2%})"
    if worst < 0:
        raise ReportError("no corners to judge")
    return Verdict(worst <= SINK_TOL_REL, worst, where, SINK_TOL_REL, detail)


def dc_judges() -> dict:
    return {
        "levels": (judge_levels, f"stated L3 levels, each leg within {LEVEL_TOL_MV:g} mV"),
        "swing_dc": (judge_dc_swing, "swing / stated swing, each leg and differential"),
        "sink_current": (judge_sink, f"stated sink current, relative, within {SINK_TOL_REL:.0%}"),
        "vce_dc": (lambda dc: judge_vce(dc, tuple(f"vce_{q}" for q in NPNS)), "limits.vce_dc_max_v"),
    }


def tran_judges() -> dict:
    """Both legs and the difference: swing (eye and settled) at least the stated
    swing, every edge within one bit, the ringing leaving margin
    (etile.sim.differential_tran_judges)."""
    return differential_tran_judges({"out": "Y", "leg_n": "YN", "diff": "Y-YN"},
                                    STATED_SWING_MV, STATED_SWING_DIFF_MV, RATE_GBPS)


def dc_table(dc: dict) -> list[str]:
    L = ["| corner | A | A / AN in, L2 (V) | Y / YN out, L3 (V) | ES / ESN / VB (V) | sink Y / YN (mA) | "
         "VCE QS / QSN / QI / QIN (V) | driver's follower VCE, Q1 on A / on AN (V) | "
         "driver's I from VCC with / without the cell (mA) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for c, res in dc.items():
        for st in STATES:
            d = res[st]
            v = lambda *ks: " / ".join(f"{d['vce_' + k]:.3f}" for k in ks)  # noqa: E731
            L.append(f"| {c} | {st} | {d['v_a']:.3f} / {d['v_an']:.3f} | {d['v_y']:.3f} / {d['v_yn']:.3f} | "
                     f"{d['v_es']:.3f} / {d['v_esn']:.3f} / {d['v_vb']:.3f} | "
                     f"{d['i_sink'] * 1e3:.4f} / {d['i_sink_n'] * 1e3:.4f} | {v(*NPNS)} | "
                     f"{d['vce_drv_q1_a']:.3f} / {d['vce_drv_q1_an']:.3f} | "
                     f"{d['i_drv_vcc_ma']:.4f} / {d['i_drv_free_vcc_ma']:.4f} |")
    L += ["", "| corner | DC swing Y / YN (mV) | differential (mV) | stated single-ended / differential (mV) | "
          "stated L3 low / high (V), within (mV) | stated sink (mA), within |",
          "|---|---|---|---|---|---|"]
    for c, res in dc.items():
        s = dc_swings(res, c)
        lo, hi = STATED_LEVELS_V.get(c, (math.nan, math.nan))
        L.append(f"| {c} | {s['y']:.1f} / {s['yn']:.1f} | {s['diff']:.1f} | {STATED_SWING_MV:g} / "
                 f"{STATED_SWING_DIFF_MV:g} | {lo:g} / {hi:g}, {LEVEL_TOL_MV:g} | "
                 f"{STATED_SINK_MA.get(c, math.nan):g}, {SINK_TOL_REL:.0%} |")
    return L
