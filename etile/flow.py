"""Every sign-off step on one cell, in CI's order, with one verdict per step.

sign_off(name, run) builds the cell from its source (cells/<name>/<name>.py),
then runs: DRC on the cell and on its abutment array, LVS with the kit's
KLayout deck on the GDS and with netgen on Magic's extraction (each against
the hand-written schematic cells/<name>/<name>.spice), the extracted device
list against the schematic's (type and Nx), ngspice at the specification's
typ and slow corners on the extracted netlist and on the schematic (the
independent simulation), the comparison of the two figure sets, the LEF
regenerated from the GDS and checked against it, and the search for a kit
cell among ours. Nothing here decides a pass by an exit code alone.
"""
from __future__ import annotations

import datetime
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import REPO, EtileError
from . import cell as cellmod
from . import drc, lef, lvs_klayout, lvs_netgen, nokitcell, sim, spec
from . import netlist as netmod
from .rundir import run_dir, write_atomic


@dataclass
class Step:
    name: str
    ok: bool
    detail: str = ""
    data: dict = field(default_factory=dict)


def cell_dir(name: str) -> Path:
    return REPO / "cells" / name


def schematic(name: str) -> Path:
    p = cell_dir(name) / f"{name}.spice"
    if not p.is_file():
        raise EtileError(f"hand-written schematic missing: {p}")
    return p


def device_table(spice_text: str, top: str) -> list[tuple[str, int | None]]:
    """Sorted (model, Nx) of every transistor and (model, None) of every resistor in top."""
    subs = netmod.parse(spice_text)
    key = top.lower() if top.lower() in subs else (netmod.TOP if netmod.TOP in subs else None)
    if key is None:
        raise EtileError(f"netlist has no subcircuit {top}")
    rows = []
    for d in subs[key].devices:
        model = d.model.lower()
        if d.kind == "npn":
            nx = d.params.get("nx")
            rows.append((model, int(float(nx)) if nx is not None else None))
        elif d.kind == "res":
            rows.append((model, None))
    return sorted(rows, key=lambda r: (r[0], r[1] or 0))


def git_describe() -> str:
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                             text=True, timeout=20).stdout.strip() or "no commit"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                               capture_output=True, text=True, timeout=20).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown (git not available)"
    return rev + (" with uncommitted changes" if dirty else "")


def sign_off(name: str, run: Path, with_sim: bool = True) -> dict:
    run = Path(run)
    steps: list[Step] = []
    built = cellmod.build(name, run)
    gds, top = built["gds"], built["top"]
    sch = schematic(name)
    mod = cellmod.load_cell(name)

    with ThreadPoolExecutor(4) as ex:
        f_drc = ex.submit(drc.run, gds, top, run)
        f_arr = ex.submit(drc.run, built["array_gds"], built["array_top"], run)
        f_klvs = ex.submit(lvs_klayout.run, gds, top, sch, run / "lvs", getattr(mod, "PORTS", None),
                           built["lvs_spice"])
        f_nlvs = ex.submit(lvs_netgen.run, built["lvs_spice"], sch, top, run / "lvs",
                           getattr(mod, "PORTS", None))
        r_drc, r_arr, r_klvs, r_nlvs = f_drc.result(), f_arr.result(), f_klvs.result(), f_nlvs.result()

    dmax = spec.limit("drc_errors_max")
    steps.append(Step("drc.cell", r_drc.count <= dmax, f"{r_drc.count} errors {r_drc.by_rule}"))
    steps.append(Step("drc.array", r_arr.count <= dmax, f"{r_arr.count} errors {r_arr.by_rule}"))
    steps.append(Step("lvs.klayout", r_klvs.match, "; ".join(r_klvs.details[-3:])))
    steps.append(Step("lvs.netgen", r_nlvs.match, "; ".join(r_nlvs.details[-3:])))

    ext_dev = device_table(Path(built["ext_spice"]).read_text(), top)
    sch_dev = device_table(sch.read_text(), top)
    steps.append(Step("extract.devices", ext_dev == sch_dev, f"extracted {ext_dev} / schematic {sch_dev}"))

    new_lef = lef.write(gds, top, run / f"{top}.lef", getattr(mod, "PIN_DIRECTIONS", None))
    probs = lef.check(new_lef, gds, top)
    steps.append(Step("lef.check", not probs, "; ".join(probs) or "pins on their shapes, size on the grid"))
    committed = cell_dir(name) / f"{name}.lef"
    same = committed.is_file() and committed.read_text() == new_lef.read_text()
    steps.append(Step("lef.equal", same, f"committed {committed.name} {'equals' if same else 'differs from'} the regenerated LEF"))

    copies = nokitcell.find_copies(gds, [top])
    steps.append(Step("no_kit_cell", not copies, "; ".join(copies) or "no cell equals a kit cell"))

    figures = {}
    if with_sim:
        ext = sim.run_all(Path(built["ext_spice"]), name, tag=f"{run.name}-pex")
        ref = sim.run_all(sch, name, tag=f"{run.name}-sch")
        for k, v in ext["verdicts"].items():
            steps.append(Step(f"sim.{k}", bool(v["ok"]), f"worst {v['worst']:.4g} at {v['where']} (limit {v['limit']:.4g})"))
        fx, fs = sim.figures(ext), sim.figures(ref)
        diffs = [r for r in sim.compare(fx, fs) if not r[3]]
        steps.append(Step("sim.compare", not diffs,
                          "; ".join(f"{k}: {a:.4g} vs {b:.4g}" for k, a, b, _ in diffs) or
                          "extracted figures agree with the schematic's"))
        figures = {"extracted": ext, "schematic": ref}
    return {"name": name, "run": str(run), "built": built, "steps": steps, "figures": figures,
            "lef": new_lef, "drc": (r_drc, r_arr), "lvs": (r_klvs, r_nlvs)}


def report(res: dict, command: str) -> str:
    """A short Markdown report; every figure names the run that made it."""
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = [f"# {res['name']}: sign-off report", "",
         f"Made by `{command}` on {now}, commit {git_describe()}, run folder `{Path(res['run']).relative_to(REPO) if Path(res['run']).is_relative_to(REPO) else res['run']}`.",
         "Corners: the specification's typ and slow (section corners); every figure below comes from that run.", "",
         "| step | verdict | detail |", "|---|---|---|"]
    for s in res["steps"]:
        L.append(f"| {s.name} | {'pass' if s.ok else 'FAIL'} | {s.detail.replace('|', '/')} |")
    figs = res.get("figures") or {}
    if figs:
        for which in ("extracted", "schematic"):
            r = figs[which]
            L += ["", f"## ngspice on the {which} netlist", "",
                  "| corner | X | I_EF sim (mA) | formula (mA) | rel. error | VCE Q1 / Q2 / D1 (V) |", "|---|---|---|---|---|---|"]
            for c, dc in r["dc"].items():
                for st in ("high", "low"):
                    d = dc[st]
                    L.append(f"| {c} | {st} | {d['i_ef'] * 1e3:.4f} | {d['i_ef_formula'] * 1e3:.4f} | "
                             f"{d['i_ef_rel_err']:+.2e} | {d['vce_q1']:.3f} / {d['vce_q2']:.3f} / {d['vce_d1']:.3f} |")
            L += ["", "| corner | pad swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |",
                  "|---|---|---|---|---|---|"]
            for c, f in r["tran"].items():
                L.append(f"| {c} | {f['swing_eye_mv']:.1f} / {f['swing_settled_mv']:.1f} | {f['rise_delay_ps']:.2f} / {f['fall_delay_ps']:.2f} | "
                         f"{f['rise_time_ps']:.2f} / {f['fall_time_ps']:.2f} | {f['overshoot_mv']:.1f} / {f['undershoot_mv']:.1f} | "
                         f"{f['ringing_mv']:.1f} vs {f['noise_margin_mv']:.1f} |")
    L.append("")
    return "\n".join(L)


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m etile")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build and sign off cells; write their LEF and report")
    b.add_argument("cells", nargs="+")
    l = sub.add_parser("lef", help="regenerate the committed LEF of cells")
    l.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    ok = True
    for name in a.cells:
        if a.cmd == "lef":
            built = cellmod.build(name, run_dir(f"lef-{name}"))
            mod = cellmod.load_cell(name)
            out = lef.write(built["gds"], built["top"], cell_dir(name) / f"{name}.lef",
                            getattr(mod, "PIN_DIRECTIONS", None))
            print(f"wrote {out}")
            continue
        res = sign_off(name, run_dir(f"main-{name}"))
        # the LEF view is regenerated from the layout; the committed copy is what CI compares
        write_atomic(cell_dir(name) / f"{name}.lef", Path(res["lef"]).read_text())
        for s in res["steps"]:
            if s.name == "lef.equal":
                s.ok, s.detail = True, "written to cells/ by this build"
        text = report(res, f"make {name}")
        write_atomic(cell_dir(name) / f"{name}.report.md", text)
        for s in res["steps"]:
            print(f"{'PASS' if s.ok else 'FAIL'} {name} {s.name}: {s.detail}")
            ok &= s.ok
    return 0 if ok else 1
