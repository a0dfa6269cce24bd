"""The I_R2/I_R1 sweep of fpd_ef (proof.ir2_ir1_sweep): `make sweep`.

fpd_ef with only R2 changed: R2's drawn length l is multiplied by each factor
of the bench's SWEEP (cells/fpd_ef/fpd_ef_bench.py), set per point on the
netlist's R2 device line (the extracted netlist of the design's layout keeps
its wiring parasitics; the layout is not rebuilt per point), and the same on
the hand-written schematic, at typ and slow. Each point runs the bench's DC
test (I_EF simulated and by the section II formula, with that point's R2 in
the formula) and its transient into the pad (delays, 20-80 % fall, swing,
overshoot and undershoot, the cell's power, VCC x the mean current from VCC,
the specification's definitions.power, and the current sunk into VT).

Gates (judge()): every point yields every figure (a point that does not is
a miss, which stays in the table); the ratios simulated at typ span at
least SPAN; the design's point (factor 1) equals the sign-off's figures of
the same netlist within etile.sim.compare's tolerances; and each point's
extracted figures agree with its schematic's. A point's own miss (it did not
simulate, or its two netlists disagree) fails the gate unless the unmet list
holds that point's 'miss.sweep.<label>' row with its reason.
"""
from __future__ import annotations

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import EtileError
from . import netlist, rundir, sim

SPAN = (0.03, 0.5)          # the I_R2/I_R1 range the sweep must cover at typ (issue 5's words)
DC_KEYS = ("ir2_ir1", "i_ef", "i_ef_formula", "i_ef_rel_err", "i_r1", "i_r2", "vce_q1", "vce_q2")
TRAN_KEYS = ("rise_delay_ps", "fall_delay_ps", "rise_time_ps", "fall_time_ps", "swing_eye_mv",
             "swing_settled_mv", "overshoot_mv", "undershoot_mv", "ringing_mv", "margin_left_mv", "i_vcc_mean_ma", "i_vt_sunk_ma", "p_cell_mw")


def label(factor: float) -> str:
    return f"l_x{factor:g}"


def points(bench) -> list[tuple[str, float, dict]]:
    """(label, factor, overrides) of every point; the design's point is factor 1."""
    sw = bench.SWEEP
    base = netlist.parse_number(bench.design_resistors()[sw["role"]][sw["param"]])
    if 1.0 not in sw["factors"]:
        raise EtileError("the sweep must hold the design's point (factor 1)")
    return [(label(f), f, {sw["role"]: {sw["param"]: f"{base * f * 1e6:.6g}u"}}) for f in sw["factors"]]


def run_point(netlist_file: Path, bench, corner: str, overrides: dict, tag: str) -> dict:
    """One point at one corner: {'dc': {...}, 'tran': {...}} or {'miss': reason}."""
    try:
        dc = sim.dc_test(netlist_file, corner, bench, run_name=f"{tag}-dc", overrides=overrides)
        tr = sim.tran_test(netlist_file, corner, bench, run_name=f"{tag}-tran", overrides=overrides)
    except EtileError as e:
        return {"miss": str(e).strip().splitlines()[0][:200]}
    return {"dc": {k: dc["high"][k] for k in DC_KEYS},
            "tran": {k: tr[k] for k in TRAN_KEYS}}


def run(netlists: dict[str, Path], bench, corners=("typ", "slow"), tag: str = "sweep",
        jobs: int | None = None) -> dict:
    """Every point of every netlist at every corner, in parallel (one ngspice
    thread each, one run folder each)."""
    pts = points(bench)
    jobs_list = [(which, lab, f, ov, c) for which in netlists for lab, f, ov in pts for c in corners]
    with ThreadPoolExecutor(jobs or os.cpu_count() or 2) as ex:
        done = list(ex.map(lambda j: run_point(netlists[j[0]], bench, j[4], j[3],
                                               f"{tag}-{j[0]}-{j[1]}-{j[4]}"), jobs_list))
    out: dict = {"cell": bench.CELL, "role": bench.SWEEP["role"], "param": bench.SWEEP["param"],
                 "corners": list(corners), "points": [{"label": lab, "factor": f} for lab, f, _ in pts],
                 "netlists": {k: str(v) for k, v in netlists.items()}, "results": {}}
    for (which, lab, f, ov, c), r in zip(jobs_list, done):
        out["results"].setdefault(which, {}).setdefault(lab, {})[c] = r
    return out


def judge(res: dict, signoff: dict | None = None, listed: set[str] = frozenset(),
          listed_out: list[str] | None = None) -> list[str]:
    """Problems of a sweep result (empty: every gate holds).

    signoff: {netlist name: sim.figures() of the sign-off run of that netlist},
    compared with the design's point. listed: ids on the unmet list; a point's
    own problems (it did not simulate, or its extracted figures differ from
    its schematic's) are not counted while the list holds 'miss.sweep.<label>'
    for it: they go to listed_out instead, and stay in the table."""
    probs: list[str] = []
    point: dict[str, list[str]] = {}
    labels = [p["label"] for p in res["points"]]
    for which, per in res["results"].items():
        for lab in labels:
            for c in res["corners"]:
                r = per.get(lab, {}).get(c)
                if r is None:
                    probs.append(f"{which} {lab} {c}: no result")
                    continue
                if "miss" in r:
                    point.setdefault(lab, []).append(f"{which} {lab} {c}: did not simulate ({r['miss']})")
                    continue
                for part, keys in (("dc", DC_KEYS), ("tran", TRAN_KEYS)):
                    got = r.get(part, {})
                    lack = [k for k in keys if not (isinstance(got.get(k), (int, float))
                                                    and math.isfinite(got[k]))]
                    if lack:
                        probs.append(f"{which} {lab} {c}: no finite {lack}")
    # span at typ, every netlist
    for which, per in res["results"].items():
        ratios = [per[lab]["typ"]["dc"]["ir2_ir1"] for lab in labels
                  if "typ" in per.get(lab, {}) and "dc" in per[lab]["typ"]]
        if not ratios or min(ratios) > SPAN[0] or max(ratios) < SPAN[1]:
            probs.append(f"{which}: I_R2/I_R1 at typ spans {min(ratios, default=math.nan):.3g} to "
                         f"{max(ratios, default=math.nan):.3g}, not {SPAN[0]} to {SPAN[1]}")
    design = label(1.0)
    for which, figs in (signoff or {}).items():
        per = res["results"].get(which, {}).get(design, {})
        for c in res["corners"]:
            r = per.get(c, {})
            if "dc" not in r:
                probs.append(f"{which} {design} {c}: no figures to set beside the sign-off's")
                continue
            mine = {f"dc.{c}.high": {k: r["dc"][k] for k in ("i_ef", "i_r1", "i_r2", "vce_q1", "vce_q2")},
                    f"tran.{c}": {k: r["tran"][k] for k in TRAN_KEYS}}
            theirs = {g: {k: figs[g][k] for k in mine[g]} for g in mine}
            probs += [f"design point {which} {k}: sweep {a:.5g} vs sign-off {b:.5g}"
                      for k, a, b, ok in sim.compare(mine, theirs) if not ok]
    if {"extracted", "schematic"} <= set(res["results"]):
        for lab in labels:
            a, b = res["results"]["extracted"].get(lab, {}), res["results"]["schematic"].get(lab, {})
            fa = {f"{c}.{part}": a[c][part] for c in res["corners"] if "dc" in a.get(c, {})
                  for part in ("dc", "tran")}
            fb = {f"{c}.{part}": b[c][part] for c in res["corners"] if "dc" in b.get(c, {})
                  for part in ("dc", "tran")}
            point.setdefault(lab, []).extend(f"{lab}: extracted {k} {x:.5g} vs schematic {y:.5g}"
                                             for k, x, y, ok in sim.compare(fa, fb) if not ok)
    for lab, ps in point.items():
        if f"miss.sweep.{lab}" in listed:
            if listed_out is not None:
                listed_out.extend(ps)
        else:
            probs += ps
    return probs


def table(res: dict, which: str = "extracted") -> list[str]:
    """Markdown rows: one per point and corner."""
    L = ["| R2 l factor | corner | I_R2/I_R1 | I_EF sim / formula (mA) | delay rise / fall (ps) | "
         f"20-80 % fall (ps) | swing eye (mV) | overshoot / undershoot (mV) | {sim.POWER_HEAD} |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for p in res["points"]:
        for c in res["corners"]:
            r = res["results"][which][p["label"]][c]
            if "miss" in r:
                L.append(f"| {p['factor']:g} | {c} | did not simulate: {r['miss'].replace('|', '/')} ||||||||")
                continue
            d, t = r["dc"], r["tran"]
            L.append(f"| {p['factor']:g}{' (design)' if p['factor'] == 1 else ''} | {c} | {d['ir2_ir1']:.3f} | "
                     f"{d['i_ef'] * 1e3:.3f} / {d['i_ef_formula'] * 1e3:.3f} | "
                     f"{t['rise_delay_ps']:.2f} / {t['fall_delay_ps']:.2f} | {t['fall_time_ps']:.2f} | "
                     f"{t['swing_eye_mv']:.1f} | {t['overshoot_mv']:.1f} / {t['undershoot_mv']:.1f} | "
                     f"{sim.power_cells(t)} |")
    return L


def main(argv=None) -> int:
    import argparse
    from . import cell as cellmod
    from . import flow, unmet
    ap = argparse.ArgumentParser(prog="python -m etile.sweep", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="fpd_ef")
    a = ap.parse_args(argv)
    flow.preflight([a.cell])
    bench = sim.load_bench(a.cell)
    if not hasattr(bench, "SWEEP"):
        raise EtileError(f"{a.cell}'s bench has no SWEEP")
    built = cellmod.build(a.cell, rundir.run_dir(f"sweep-{a.cell}-layout"))
    nets = {"extracted": Path(built["ext_spice"]), "schematic": flow.schematic(a.cell)}
    res = run(nets, bench, tag=f"sweep-{a.cell}")
    signoff = {k: sim.figures(sim.run_all(v, bench, tag=f"sweep-{a.cell}-signoff-{k}"), bench)
               for k, v in nets.items()}
    listed: list[str] = []
    probs = judge(res, signoff, unmet.ids(), listed)
    out = rundir.run_dir(f"sweep-{a.cell}-result", fresh=False)
    rundir.write_atomic(out / "sweep.json", json.dumps(res, indent=1))
    text = "\n".join(table(res)) + "\n"
    rundir.write_atomic(out / "sweep.md", text)
    print(text)
    for p in listed:
        print(f"SWEEP listed miss (unmet list): {p}")
    for p in probs:
        print(f"SWEEP FAIL: {p}")
    print(f"SWEEP {'PASS' if not probs else 'FAIL'}; table {out / 'sweep.md'}")
    return 0 if not probs else 1


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.sweep"))
