"""fpd_ef against rpd_ef (fig.fpd_vs_rpd): `make study`.

Both cells extracted (and, for the comparison that checks every figure, both
hand-written schematics), the same input (fpd_ef's bench), equal DC current
at typ with X high (rpd_ef's pull-down is sized to it; its bench gates it),
at typ and slow, into the kit's sg13g2_IOPadAnalog netlist and into lumped
capacitors of LOADS_FF to VEE without the pad. Every point reports the
delays, 20-80 % times, swing, overshoot and undershoot, the mean current
from each rail over the pattern, the current sunk into VT and the cell's
power, VCC x the mean current from VCC (the specification's
definitions.power; etile.sim.tran_test).

Derived (derived()): the fall and rise delay against load in ps/pF for each
cell (least-squares slope over the lumped loads), and the load at which
fpd_ef starts to win (its fall delay, and the mean of its rise and fall
delays, below rpd_ef's): linear between the two lumped loads where the
difference changes sign, or 'below the least load' / 'not within the
greatest load'.

Gates (judge()): every point yields every figure; each point's extracted
figures agree with its schematic's (etile.sim.compare), and so do the slopes;
the step check: each extracted point run again with the maximum time step
etile.sim.refined_step_ps() gives every figure again within the same
tolerance (etile.sim.compare), else it fails unless the unmet list holds the
row 'miss.step.study.<cell>.<corner>.<load>.<figure>' (a listed miss; the
table then shows the refined value beside the figure). The schematics'
points are not run at the refined step.
The first paper's speed ratios are context only. Plots: plot() writes PNG
files into the run folder under build/ (never committed).
"""
from __future__ import annotations

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import EtileError, ReportError
from . import rundir, sim

CELLS = ("fpd_ef", "rpd_ef")
LOADS_FF = (20, 50, 100, 250, 500)
LOADS = (sim.PAD,) + tuple(f"{f}f" for f in LOADS_FF)


def load_value(load: str):
    """'pad' or '<n>f' as tran_test's load (farads)."""
    if load == sim.PAD:
        return sim.PAD
    if load.endswith("f") and load[:-1].isdigit():
        return int(load[:-1]) * 1e-15
    raise EtileError(f"study load {load!r} not understood")


def run(netlists: dict[str, dict[str, Path]], corners=("typ", "slow"), tag: str = "study",
        jobs: int | None = None) -> dict:
    """netlists: {cell: {netlist name: path}}. Returns {'results': {cell: {netlist:
    {corner: {load: figures or {'miss': reason}}}}}, 'refined': the same for the
    extracted netlists at the step check's maximum step, 'max_step_ps' and
    'refined_step_ps': the maximum step the runs of each part record (a list
    where they differ), 'dc': {cell: {netlist: typ/high current}}}."""
    benches = {c: sim.load_bench(c) for c in netlists}
    jobs_list = [(cell, which, c, load, sim.TMAX_PS) for cell in netlists for which in netlists[cell]
                 for c in corners for load in LOADS]
    jobs_list += [(cell, which, c, load, sim.refined_step_ps()) for cell, which, c, load, _ in jobs_list
                  if which == "extracted"]

    def one(j):
        """(figures or {'miss': reason}, the maximum step the run records or None)"""
        cell, which, c, load, step = j
        tag_step = "" if step == sim.TMAX_PS else "-step"
        try:
            t = sim.tran_test(netlists[cell][which], c, benches[cell],
                              run_name=f"{tag}-{cell}-{which}-{load}{tag_step}", load=load_value(load),
                              max_step_ps=step)
            return sim.tran_figures(t), t["max_step_ps"]
        except EtileError as e:
            return {"miss": str(e).strip().splitlines()[0][:200]}, None

    def dc(j):
        cell, which = j
        r = sim.dc_test(netlists[cell][which], "typ", benches[cell], run_name=f"{tag}-{cell}-{which}-dc")
        return r["high"][benches[cell].DC_CURRENT]

    with ThreadPoolExecutor(jobs or os.cpu_count() or 2) as ex:
        done = list(ex.map(one, jobs_list))
        dcs = list(ex.map(dc, [(cell, w) for cell in netlists for w in netlists[cell]]))
    out: dict = {"cells": list(netlists), "corners": list(corners), "loads": list(LOADS), "results": {},
                 "refined": {}, "dc": {}}
    recorded: dict[str, set] = {"results": set(), "refined": set()}
    for (cell, which, c, load, step), (r, got) in zip(jobs_list, done):
        part = "results" if step == sim.TMAX_PS else "refined"
        out[part].setdefault(cell, {}).setdefault(which, {}).setdefault(c, {})[load] = r
        if got is not None:
            recorded[part].add(got)
    # the steps the runs themselves record (one each, or the step check refuses the result)
    for part, key in (("results", "max_step_ps"), ("refined", "refined_step_ps")):
        out[key] = recorded[part].pop() if len(recorded[part]) == 1 else sorted(recorded[part])
    for (cell, which), i in zip([(cell, w) for cell in netlists for w in netlists[cell]], dcs):
        out["dc"].setdefault(cell, {})[which] = i
    out["derived"] = derived(out)
    return out


def slope_ps_per_pf(loads_ff: list[float], delays_ps: list[float]) -> float:
    """Least-squares slope of delay against load, in ps/pF."""
    n = len(loads_ff)
    if n < 2 or n != len(delays_ps) or not all(math.isfinite(d) for d in delays_ps):
        raise ReportError(f"slope needs at least two finite points: {loads_ff} {delays_ps}")
    mx, my = sum(loads_ff) / n, sum(delays_ps) / n
    sxx = sum((x - mx) ** 2 for x in loads_ff)
    if sxx == 0:
        raise ReportError("slope: all loads equal")
    return sum((x - mx) * (y - my) for x, y in zip(loads_ff, delays_ps)) / sxx * 1000.0


def crossover_ff(loads_ff: list[float], fpd_ps: list[float], rpd_ps: list[float]) -> tuple[str, float]:
    """The load from which fpd_ef's delay stays below rpd_ef's: ('at', load),
    interpolated where rpd - fpd changes sign last from <= 0 to > 0;
    ('below', least load) when fpd wins at every load; ('none', greatest load)
    when it wins at none or loses again at the greatest load."""
    gain = [r - f for f, r in zip(fpd_ps, rpd_ps)]
    if not all(math.isfinite(g) for g in gain):
        raise ReportError("crossover: a delay is not finite")
    if gain[-1] <= 0:
        return "none", loads_ff[-1]
    if all(g > 0 for g in gain):
        return "below", loads_ff[0]
    k = max(i for i, g in enumerate(gain) if g <= 0)
    x0, x1, g0, g1 = loads_ff[k], loads_ff[k + 1], gain[k], gain[k + 1]
    return "at", x0 + (x1 - x0) * (0 - g0) / (g1 - g0)


def derived(res: dict) -> dict:
    """Slopes (ps/pF) per cell, netlist and corner; crossovers per netlist and corner."""
    out: dict = {"slope": {}, "crossover": {}}
    lumped = [l for l in res["loads"] if l != sim.PAD]
    xs = [round(load_value(l) * 1e15, 6) for l in lumped]
    for cell, per in res["results"].items():
        for which, corners in per.items():
            for c, loads in corners.items():
                if any("miss" in loads[l] for l in lumped):
                    continue
                ys = {e: [loads[l][f"{e}_delay_ps"] for l in lumped] for e in ("fall", "rise")}
                if not all(math.isfinite(y) for v in ys.values() for y in v):
                    continue        # a delay over a bit: no slope (judge() says so)
                out["slope"].setdefault(cell, {}).setdefault(which, {})[c] = {
                    f"{e}_ps_per_pf": slope_ps_per_pf(xs, ys[e]) for e in ("fall", "rise")}
    if set(CELLS) <= set(res["results"]):
        f, r = res["results"][CELLS[0]], res["results"][CELLS[1]]
        for which in set(f) & set(r):
            for c in set(f[which]) & set(r[which]):
                a, b = f[which][c], r[which][c]
                if any("miss" in a[l] or "miss" in b[l] for l in lumped):
                    continue
                mean = lambda p, l: (p[l]["rise_delay_ps"] + p[l]["fall_delay_ps"]) / 2  # noqa: E731
                if not all(math.isfinite(mean(p, l)) for p in (a, b) for l in lumped):
                    continue
                out["crossover"].setdefault(which, {})[c] = {
                    "fall": crossover_ff(xs, [a[l]["fall_delay_ps"] for l in lumped],
                                         [b[l]["fall_delay_ps"] for l in lumped]),
                    "mean": crossover_ff(xs, [mean(a, l) for l in lumped], [mean(b, l) for l in lumped]),
                }
    return out


def _figure(key: str, v) -> bool:
    """A figure: a finite number; for a delay or an edge time (ps) also +inf, the
    measure's word for an edge that did not complete before the next input
    edge (a heavy load on rpd_ef), which the table shows as such."""
    if not isinstance(v, (int, float)) or isinstance(v, bool) or math.isnan(v):
        return False
    return math.isfinite(v) or (key.endswith("_ps") and v > 0)


def _ps(v: float) -> str:
    return f"{v:.2f}" if math.isfinite(v) else "over a bit"


STEP_ROW = "miss.step.study."


def step_rows(res: dict) -> list[tuple[str, float, float, bool]]:
    """The step check on the extracted points: etile.sim.compare's rows of
    each point at the benches' step against its run at the refined step,
    keyed '<cell>.<corner>.<load>.<figure>'. Points that did not simulate in
    either run are left to judge(); a result whose runs do not record the
    benches' step and the step check's is an error."""
    if res.get("max_step_ps") != sim.TMAX_PS or res.get("refined_step_ps") != sim.refined_step_ps():
        raise ReportError(f"study result: its runs record maximum steps {res.get('max_step_ps')!r} and "
                          f"{res.get('refined_step_ps')!r} ps, not {sim.TMAX_PS:g} and {sim.refined_step_ps():g}")
    out = []
    for cell in res["cells"]:
        for c in res["corners"]:
            for load in res["loads"]:
                a = res["results"].get(cell, {}).get("extracted", {}).get(c, {}).get(load)
                b = res.get("refined", {}).get(cell, {}).get("extracted", {}).get(c, {}).get(load)
                if not a or not b or "miss" in a or "miss" in b:
                    continue
                out += [(f"{cell}.{c}.{load}.{k[2:]}", x, y, ok) for k, x, y, ok in sim.compare({"t": a}, {"t": b})]
    return out


def stepped(res: dict) -> dict[str, float]:
    """The figures of the extracted points that moved at the refined step:
    {'<cell>.<corner>.<load>.<figure>': the refined run's value}."""
    return sim.moved(step_rows(res))


def judge(res: dict, listed: set[str] | None = None) -> list[str]:
    """Problems (empty: every gate holds): a point without every figure, and
    any extracted figure or slope that differs from its schematic's; an
    extracted point without its refined run, and the step check as the
    sign-off's (etile.flow.listed_step): a figure that moved at the refined
    step and is not listed on the unmet list (listed: its ids, default the
    project's), or a listed 'miss.step.study.' row whose figure did not move."""
    from .flow import listed_step
    probs = []
    for cell in res["cells"]:
        for c in res["corners"]:
            for load in res["loads"]:
                if "extracted" in res["results"].get(cell, {}):
                    b = res.get("refined", {}).get(cell, {}).get("extracted", {}).get(c, {}).get(load)
                    if b is None:
                        probs.append(f"{cell} extracted {c} {load}: no run at the step check's maximum step")
                    elif "miss" in b:
                        probs.append(f"{cell} extracted {c} {load}: did not simulate at the step check's "
                                     f"maximum step ({b['miss']})")
    try:
        s = listed_step("study.step", STEP_ROW, step_rows(res), listed, "",
                        (f" at {sim.TMAX_PS:g} ps", " vs ", f" at {sim.refined_step_ps():g} ps"))
        if not s.ok:
            probs.append(f"step check (the figure moved with the solver's step): {s.detail}")
    except EtileError as e:
        probs.append(str(e))
    for cell in res["cells"]:
        for which, corners in res["results"].get(cell, {}).items():
            for c in res["corners"]:
                for load in res["loads"]:
                    r = corners.get(c, {}).get(load)
                    if r is None:
                        probs.append(f"{cell} {which} {c} {load}: no result")
                    elif "miss" in r:
                        probs.append(f"{cell} {which} {c} {load}: did not simulate ({r['miss']})")
                    else:
                        lack = [k for k in sim.TRAN_FIGURES if not _figure(k, r.get(k))]
                        if lack:
                            probs.append(f"{cell} {which} {c} {load}: no finite {lack}")
        per = res["results"].get(cell, {})
        if {"extracted", "schematic"} <= set(per):
            for c in res["corners"]:
                for load in res["loads"]:
                    a, b = per["extracted"].get(c, {}).get(load, {}), per["schematic"].get(c, {}).get(load, {})
                    if "miss" in a or "miss" in b or not a or not b:
                        continue
                    probs += [f"{cell} {c} {load}: extracted {k} {x:.5g} vs schematic {y:.5g}"
                              for k, x, y, ok in sim.compare({"t": a}, {"t": b}) if not ok]
        for which in per:
            for c in res["corners"]:
                if c not in res["derived"]["slope"].get(cell, {}).get(which, {}):
                    probs.append(f"{cell} {which} {c}: no delay-against-load slope")
        if set(CELLS) <= set(res["results"]):
            for which in res["results"][CELLS[0]]:
                for c in res["corners"]:
                    if c not in res["derived"]["crossover"].get(which, {}):
                        probs.append(f"{which} {c}: no crossover load")
        if {"extracted", "schematic"} <= set(per):
            sl = res["derived"]["slope"].get(cell, {})
            if {"extracted", "schematic"} <= set(sl):
                probs += [f"{cell} slope {k}: extracted {x:.5g} vs schematic {y:.5g}"
                          for k, x, y, ok in sim.compare(sl["extracted"], sl["schematic"]) if not ok]
    return probs


def table(res: dict, which: str = "extracted") -> list[str]:
    """Markdown: one row per corner, load and cell; then slopes and crossovers.
    On the extracted netlists a figure that moved at the step check's step
    shows the refined value beside it (stepped())."""
    moved = stepped(res) if which == "extracted" else {}

    def s(cell, c, load, r, k, fmt):
        v = _ps(r[k]) if fmt == "ps" else format(r[k], fmt)
        key = f"{cell}.{c}.{load}.{k}"
        if key in moved:
            y = moved[key]
            v += f" ({_ps(y) if fmt == 'ps' else format(y, fmt)} at {sim.refined_step_ps():g} ps)"
        return v
    L = ["| corner | load | cell | delay rise / fall (ps) | 20-80 % rise / fall (ps) | swing eye (mV) | "
         f"overshoot / undershoot (mV) | {sim.POWER_HEAD} |",
         "|---|---|---|---|---|---|---|---|---|"]
    for c in res["corners"]:
        for load in res["loads"]:
            for cell in res["cells"]:
                r = res["results"][cell][which][c][load]
                if "miss" in r:
                    L.append(f"| {c} | {load} | {cell} | did not simulate: {r['miss'].replace('|', '/')} ||||||")
                    continue
                f = lambda k, fmt: s(cell, c, load, r, k, fmt)  # noqa: E731
                power = sim.power_cells(r, stepped=moved, pre=f"{cell}.{c}.{load}.")
                L.append(f"| {c} | {load} | {cell} | {f('rise_delay_ps', 'ps')} / {f('fall_delay_ps', 'ps')} | "
                         f"{f('rise_time_ps', 'ps')} / {f('fall_time_ps', 'ps')} | {f('swing_eye_mv', '.1f')} | "
                         f"{f('overshoot_mv', '.1f')} / {f('undershoot_mv', '.1f')} | {power} |")
    d = res["derived"]
    L += ["", "| corner | cell | fall / rise delay against load (ps/pF) |", "|---|---|---|"]
    for c in res["corners"]:
        for cell in res["cells"]:
            s = d["slope"].get(cell, {}).get(which, {}).get(c)
            L.append(f"| {c} | {cell} | " + (f"{s['fall_ps_per_pf']:.1f} / {s['rise_ps_per_pf']:.1f} |" if s else "not derived (a point did not simulate) |"))
    L += ["", f"| corner | {CELLS[0]} wins from (fall delay) | (mean of rise and fall delay) |", "|---|---|---|"]
    for c in res["corners"]:
        x = d["crossover"].get(which, {}).get(c)
        if not x:
            L.append(f"| {c} | not derived | not derived |")
            continue
        words = {"at": "{:.0f} fF", "below": "every load (below {:.0f} fF)", "none": "no load up to {:.0f} fF"}
        L.append(f"| {c} | " + " | ".join(words[x[k][0]].format(x[k][1]) for k in ("fall", "mean")) + " |")
    return L


def plot(res: dict, out: Path, which: str = "extracted") -> list[Path]:
    """PNG plots of delay and 20-80 % time against the lumped load, and of the
    cells' power (VCC x I(VCC)) and the current each sinks into VT, one file
    per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lumped = [l for l in res["loads"] if l != sim.PAD]
    xs = [round(load_value(l) * 1e15, 6) for l in lumped]
    files = []
    for c in res["corners"]:
        fig, axes = plt.subplots(1, 4, figsize=(20, 4.5))
        for cell, style in zip(res["cells"], ("-o", "--s")):
            pts = res["results"][cell][which][c]
            if any("miss" in pts[l] for l in lumped):
                continue
            for k, ax in (("delay", axes[0]), ("time", axes[1])):
                for edge in ("rise", "fall"):
                    ax.plot(xs, [pts[l][f"{edge}_{k}_ps"] for l in lumped], style, label=f"{cell} {edge}")
            axes[2].plot(xs, [pts[l]["p_cell_mw"] for l in lumped], style, label=cell)
            axes[3].plot(xs, [pts[l]["i_vt_sunk_ma"] for l in lumped], style, label=cell)
        for ax, title, unit in ((axes[0], "delay", "ps"), (axes[1], "20-80 % time", "ps"),
                                (axes[2], "cell power = VCC x I(VCC)", "mW"), (axes[3], "current sunk into VT", "mA")):
            ax.set_xlabel("lumped load (fF)")
            ax.set_ylabel(f"{title} ({unit})")
            ax.set_title(f"{title}, {which} netlists, corner {c}")
            ax.grid(True)
            ax.legend(fontsize=8)
        fig.tight_layout()
        f = Path(out) / f"fpd_vs_rpd_{which}_{c}.png"
        fig.savefig(f, dpi=100)
        plt.close(fig)
        files.append(f)
    return files


def main(argv=None) -> int:
    from . import cell as cellmod
    from . import flow
    flow.preflight(list(CELLS))
    nets = {}
    for c in CELLS:
        b = cellmod.build(c, rundir.run_dir(f"study-{c}-layout"))
        nets[c] = {"extracted": Path(b["ext_spice"]), "schematic": flow.schematic(c)}
    res = run(nets)
    probs = judge(res)
    out = rundir.run_dir("study-result", fresh=False)
    rundir.write_atomic(out / "study.json", json.dumps(res, indent=1))
    text = "\n".join(table(res)) + "\n"
    rundir.write_atomic(out / "study.md", text)
    files = plot(res, out)
    print(text)
    for c in res["cells"]:
        print(f"DC current at typ, X high: {c} extracted {res['dc'][c]['extracted'] * 1e3:.4f} mA")
    for p in probs:
        print(f"STUDY FAIL: {p}")
    print(f"STUDY {'PASS' if not probs else 'FAIL'}; table {out / 'study.md'}; plots {[str(f) for f in files]}")
    return 0 if not probs else 1


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.study"))
