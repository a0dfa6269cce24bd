"""Every sign-off step on one cell, in CI's order, with one verdict per step.

sign_off(name, run) builds the cell from its source (cells/<name>/<name>.py),
then runs: DRC on the cell and on its abutment array, LVS with the kit's
KLayout deck on the GDS and with netgen on Magic's extraction (each against
the hand-written schematic cells/<name>/<name>.spice), the extracted device
list against the schematic's (type and Nx), ngspice at the specification's
typ and slow corners on the extracted netlist and on the schematic (the
independent simulation), the comparison of the two figure sets, the LEF
regenerated from the GDS and checked against it, its pins' DIRECTION and USE
judged against the template's rails, the cell's Verilog model and its
schematic (etile.pins), its signal pins' stripes and differential pairs
judged against the template in the LEF and in the GDS (etile.stripes), and
the search for a kit
cell among ours. A cell that comes later in the specification's build order
is also checked by DRC abutting each built cell before it, in both orders.
Each array's placement is judged too (etile.abut: every outline on its
neighbours' edges, the mirrored row on the rail edge), as a DRC zero on an
array says nothing about cells that are not side by side. The substrate ties
of the cell and of each array are judged against the template's tie pitch
(etile.ties), which the kit's deck does not check in these cells.
What is particular to a cell's simulations is its bench,
cells/<name>/<name>_bench.py (etile.sim.load_bench). Nothing here decides a
pass by an exit code alone.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import REPO, EtileError, cells_root
from . import cell as cellmod
from . import abut, drc, lef, lvs_klayout, lvs_netgen, nokitcell, pins, sim, spec, stripes, template, ties
from . import netlist as netmod
from .rundir import run_dir, write_atomic


@dataclass
class Step:
    name: str
    ok: bool
    detail: str = ""
    data: dict = field(default_factory=dict)
    listed: int = 0          # figures that differ and are listed misses on the unmet list

    @property
    def verdict(self) -> str:
        if not self.ok:
            return "FAIL"
        return f"pass but for {self.listed} listed miss{'es' if self.listed > 1 else ''}" if self.listed else "pass"


def cell_dir(name: str) -> Path:
    return cells_root() / name


def built_cells() -> list[str]:
    """The cells with a folder of their own (cells/<name>/<name>.py), in the
    specification's build order (section cells); a folder the specification
    does not name comes last, by name."""
    have = sorted(p.name for p in cells_root().iterdir() if (p / f"{p.name}.py").is_file())
    order = list(spec.cell_kinds())
    return [c for c in order if c in have] + [c for c in have if c not in order]


def abut_partners(name: str) -> list[str]:
    """The built cells before `name` in the build order: its sign-off checks DRC
    with each of them abutting it in both orders (each pair once)."""
    cells = built_cells()
    if name not in cells:
        raise EtileError(f"cell {name} has no folder cells/{name}/ with {name}.py")
    return cells[: cells.index(name)]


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


EMWIND = (33, 0)   # emitter window: one shape per npn13G2 emitter


def emitter_counts(gds: Path, top: str) -> list[tuple[tuple[float, float, float, float], int]]:
    """(instance box in um, emitter windows drawn) of every device instance of
    top that draws EmWind. An EmWind shape drawn outside a device instance is
    an error (nothing would give it an Nx)."""
    import klayout.db as kdb
    ly, cell = cellmod.read_top(gds, top)
    li = ly.find_layer(*EMWIND)
    if li is None:
        return []
    if not cell.shapes(li).is_empty():
        raise EtileError(f"{gds}: {top} draws EmWind outside its device instances")
    out = []
    for inst in cell.each_inst():
        n = kdb.Region(inst.cell.begin_shapes_rec(li)).merged().count() * max(1, inst.size())
        if n:
            b = inst.dbbox()
            out.append(((b.left, b.bottom, b.right, b.top), n))
    return out


def nx_check(gds: Path, top: str, plan, sch_table) -> list[str]:
    """Problems between the drawn emitters, the Nx labels that Magic's extraction
    copies into each device line, and the schematic's Nx."""
    counts = emitter_counts(gds, top)
    probs = []
    drawn = sorted(n for _, n in counts)
    want = sorted(nx for model, nx in sch_table if model.startswith("npn13g2"))
    if drawn != want:
        probs.append(f"emitter windows drawn per npn13G2 {drawn}, schematic Nx {want}")
    for x, y, nx in plan.nx_labels:
        hits = [n for (x1, y1, x2, y2), n in counts if x1 <= x <= x2 and y1 <= y <= y2]
        if hits != [int(nx)]:
            probs.append(f"Nx label {nx} at {x:.3f},{y:.3f} lies on devices drawing {hits} emitters")
    if len(plan.nx_labels) != len(counts):
        probs.append(f"{len(plan.nx_labels)} Nx labels for {len(counts)} npn13G2 devices")
    return probs


def source_paths(name: str = "") -> list[str]:
    """What a cell's build reads from the repository: its folder (less the
    views the build writes, report and LEF), its test cases (the fault
    patches), the flow and the tech corrections. Other cells' folders are
    read too (rpd_ef's bench simulates fpd_ef's schematic; abutment), so
    every cell folder counts."""
    return ["cells", "tests/cases", "tech", "etile",
            ":(exclude)cells/*/*.report.md", ":(exclude)cells/*/*.lef"]


def source_commit(name: str = "") -> str:
    """The commit of the sources a cell's build reads: the last commit that
    touched source_paths(), with ' with uncommitted changes' when the work
    tree differs from it there. No clock time: a report is a function of its
    sources."""
    if cells_root().resolve() != (REPO / "cells").resolve():
        return f"none (cells read from {cells_root()}, outside the repository)"
    try:
        rev = subprocess.run(["git", "log", "-1", "--format=%h", "--", *source_paths(name)], cwd=REPO,
                             capture_output=True, text=True, timeout=20).stdout.strip() or "no commit"
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *source_paths(name)], cwd=REPO,
                               capture_output=True, text=True, timeout=20).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown (git not available)"
    return rev + (" with uncommitted changes" if dirty else "")


def preflight(cells: list[str], sim_runs: bool = True) -> None:
    """Every tool, kit file, cell file and schematic a build of `cells` needs,
    checked before the first step runs or any run folder is made; the first
    one missing or garbled stops it with an error naming it."""
    from . import kit, magic, netlist
    from .cli import shown
    spec.load()
    spec.check_needed()              # every specification key the run reads (spec.NEEDED)
    template.column_width()          # the kit and its IO LEF first: nothing is built on a bad kit
    for key in ("magic_tech", "drc", "lvs_klayout", "netgen_setup", "io_lef"):
        kit.kit_file(key)
    magic.included_files(magic.kit_tech())
    kit.require_tools(kit.TOOLS + ("patch",))
    kit.python_exe()
    if sim_runs:
        root = kit.kit_root()
        need = [root / "libs.tech" / "ngspice" / ".spiceinit",
                root / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"]
        need += [root / "libs.tech" / "ngspice" / "models" / f for f in
                 ("cornerHBT.lib", "cornerRES.lib", "cornerMOSlv.lib", "cornerMOShv.lib", "cornerDIO.lib")]
        need += list(netlist.model_files(root).values())
        for f in need:
            if not f.is_file():
                raise kit.KitError(f"kit file missing: {f}")
    nokitcell.kit_gds_files()
    have = built_cells()
    for name in cells:
        if name not in have:
            if cell_dir(name).is_dir():
                raise EtileError(f"{shown(cell_dir(name))} has no {name}.py (the cell's source; "
                                 f"cells: {', '.join(have)})")
            raise EtileError(f"no cell {name}: no folder {cells_root() / name} with {name}.py "
                             f"(cells: {', '.join(have)})")
        mod = cellmod.load_cell(name)
        mod.devices(mod.SIZES)       # the cell's own code first runs here, before any run folder
        netlist.check_schematic(cell_dir(name) / f"{name}.spice", name, list(mod.PORTS))
        if (cell_dir(name) / f"{name}.v").is_file():
            pins.model_directions(cell_dir(name) / f"{name}.v", name)   # a garbled model stops here
        if sim_runs:
            sim.load_bench(name)


def drc_step(label: str, gds: Path, top: str, run: Path, where: str = "") -> tuple[drc.DrcResult, Step]:
    """The sign-off's DRC step: the kit's deck on top in gds (drc.run, in
    run/drc_<top>), judged by the report's error count (drc.judge)."""
    r = drc.run(gds, top, run)
    return r, Step(label, drc.judge(r.count), f"{r.count} errors {r.by_rule}{where}")


def ties_step(label: str, gds: Path, top: str) -> Step:
    """The sign-off's tie step: the substrate ties of top in gds against the
    template's tie pitch (etile.ties.check); the detail names each miss, or
    each row's greatest gap and longest end stretch."""
    misses, rows = ties.check(gds, top)
    return Step(label, not misses, f"{top}: " + "; ".join(misses or rows))


def sign_off(name: str, run: Path, with_sim: bool = True, builder=None) -> dict:
    """Every step on cell `name` in run folder `run`. builder(cell) gives a
    cell's build (etile.cell.build's dict) for the cell and the cells it
    abuts; by default each is built afresh here (the tests pass
    etile.shared.built: one build per cell per test run)."""
    run = Path(run)
    steps: list[Step] = []
    column = template.column_width()          # read from the kit's IO LEF; stops on a bad kit or LEF
    if builder is None:
        def builder(cell):
            return cellmod.build(cell, run if cell == name else run / f"abut-{cell}")
    built = builder(name)
    gds, top = built["gds"], built["top"]
    sch = schematic(name)
    mod = cellmod.load_cell(name)

    with ThreadPoolExecutor(4) as ex:
        f_drc = ex.submit(drc_step, "drc.cell", gds, top, run)
        f_arr = ex.submit(drc_step, "drc.array", built["array_gds"], built["array_top"], run)
        f_klvs = ex.submit(lvs_klayout.run, gds, top, sch, run / "lvs", getattr(mod, "PORTS", None),
                           built["lvs_spice"])
        f_nlvs = ex.submit(lvs_netgen.run, built["lvs_spice"], sch, top, run / "lvs",
                           getattr(mod, "PORTS", None))
        (r_drc, s_drc), (r_arr, s_arr) = f_drc.result(), f_arr.result()
        r_klvs, r_nlvs = f_klvs.result(), f_nlvs.result()

    steps += [s_drc, s_arr]
    steps += [ties_step("ties.cell", gds, top), ties_step("ties.array", built["array_gds"], built["array_top"])]
    steps.append(placement_step("abut.array", built["array_gds"], built["array_top"], cellmod.array_rows(top)))
    steps.append(Step("lvs.klayout", r_klvs.match, "; ".join(r_klvs.details[-3:])))
    steps.append(Step("lvs.netgen", r_nlvs.match, "; ".join(r_nlvs.details[-3:])))

    steps.append(Step("template.column", template.fits_column(built["width"], column),
                      f"cell width {built['width']:.2f} within the tile column {column:.2f} "
                      f"(process.io_pad_cell's width in process.io_lef)"))

    foreign = cellmod.foreign_subcells(gds, top)
    steps.append(Step("layout.names", not foreign, (
        f"sub-cells not named {top}__...: {', '.join(foreign)}") if foreign else
        f"every sub-cell is named {top}__... (no other library cell can have its names)"))

    band = cellmod.bias_band_problems(gds, top, mod.PORTS)
    steps.append(Step("template.bias_band", not band, "; ".join(band) or (
        "the VB track fills the bias band over the full width" if "VB" in mod.PORTS else
        "no Metal3 in the bias band (the block's VB stripe may cross)")))

    ext_dev = device_table(Path(built["ext_spice"]).read_text(), top)
    sch_dev = device_table(sch.read_text(), top)
    steps.append(Step("extract.devices", ext_dev == sch_dev, f"extracted {ext_dev} / schematic {sch_dev}"))
    nxp = nx_check(gds, top, built["plan"], sch_dev)
    steps.append(Step("layout.nx", not nxp, "; ".join(nxp) or "emitter windows drawn = Nx labels = schematic Nx"))

    new_lef, lef_steps_ = lef_steps(name, mod, gds, top, run)
    steps += lef_steps_

    copies = nokitcell.find_copies(gds, [top])
    steps.append(Step("no_kit_cell", not copies, "; ".join(copies) or "no cell equals a kit cell"))

    for other in abut_partners(name):
        ob = builder(other)
        pair_gds, pair_top = cellmod.build_pair_array(gds, top, ob["gds"], ob["top"],
                                                      run / f"{top}_{other}_abut.gds")
        steps.append(placement_step(f"abut.pair.{other}", pair_gds, pair_top, cellmod.pair_rows(top, ob["top"])))
        steps.append(drc_step(f"drc.abut.{other}", pair_gds, pair_top, run,
                              f" in {pair_top} ({top} and {other} side by side "
                              "in both orders, second row mirrored)")[1])
        steps.append(ties_step(f"ties.abut.{other}", pair_gds, pair_top))

    figures = {}
    if with_sim:
        bench = sim.load_bench(name)
        ext = sim.run_all(Path(built["ext_spice"]), bench, tag=f"{run.name}-pex")
        ref = sim.run_all(sch, bench, tag=f"{run.name}-sch")
        for k, v in ext["verdicts"].items():
            steps.append(Step(f"sim.{k}", bool(v["ok"]),
                              f"worst {v['worst']:.4g} at {v['where']} (limit {v['limit']:.4g}: {v['what']})"
                              + (f"; {v['detail']}" if v.get("detail") else "")))
        fx, fs = sim.figures(ext, bench), sim.figures(ref, bench)
        steps.append(compare_step(name, fx, fs))
        figures = {"extracted": ext, "schematic": ref}
        if sim.has_tran(bench):
            # the step check: each netlist's transients again at the refined maximum step
            with ThreadPoolExecutor(2) as ex:
                f_x = ex.submit(sim.refined_runs, Path(built["ext_spice"]), bench, tag=f"{run.name}-pex")
                f_s = ex.submit(sim.refined_runs, sch, bench, tag=f"{run.name}-sch")
                refined = {"extracted": f_x.result(), "schematic": f_s.result()}
            steps.append(step_step(name, {w: (figures[w]["tran"], refined[w]) for w in refined}))
            figures["refined"] = refined
    return {"name": name, "run": str(run), "built": built, "steps": steps, "figures": figures,
            "lef": new_lef, "drc": (r_drc, r_arr), "lvs": (r_klvs, r_nlvs)}


def lef_steps(name: str, mod, gds: Path, top: str, run: Path) -> tuple[Path, list[Step]]:
    """The cell's LEF regenerated into the run folder from its GDS and the
    source's PIN_DIRECTIONS, and its steps: lef.check (pins on their shapes,
    size on the grid), lef.pins (each pin's DIRECTION and USE against the
    template's rails, the Verilog model and the schematic: etile/pins.py),
    lef.stripes (each signal pin one Metal2 stripe on a track, each
    differential pair's stripes side by side and the template's distance
    apart, in the LEF and in the GDS's pin shapes: etile/stripes.py),
    lef.equal (the committed view equals it)."""
    new_lef = lef.write(gds, top, Path(run) / f"{top}.lef", getattr(mod, "PIN_DIRECTIONS", None))
    steps = []
    probs = lef.check(new_lef, gds, top)
    steps.append(Step("lef.check", not probs, "; ".join(probs) or "pins on their shapes, size on the grid"))
    probs = pins.problems(lef.parse(new_lef)[top], name)
    steps.append(Step("lef.pins", not probs, "; ".join(probs) or
                      "every pin's DIRECTION and USE agree with the template's rails, the cell's "
                      + ("Verilog model and " if (cell_dir(name) / f"{name}.v").is_file() else "")
                      + "schematic"))
    probs = stripes.check(new_lef, gds, top)
    steps.append(Step("lef.stripes", not probs, "; ".join(probs) or
                      "LEF and GDS: " + stripes.summary(new_lef)))
    committed = cell_dir(name) / f"{name}.lef"
    same = committed.is_file() and committed.read_text() == new_lef.read_text()
    steps.append(Step("lef.equal", same, f"committed {committed.name} equals the LEF regenerated in the run folder"
                      if same else f"committed {committed.name} differs from (or is not) the LEF regenerated in "
                      f"the run folder: `make lef` writes it"))
    return new_lef, steps


def regenerate_lef(name: str, mod, gds: Path, top: str, run: Path) -> tuple[Path, list[str]]:
    """`make lef`: the cell's LEF written into the run folder, then checked
    (lef.check, etile.pins and etile.stripes); only a LEF with no problem is written over
    the committed view. Returns (the committed view, []) or (the LEF in the
    run folder, its problems), the committed view then left as it was."""
    new = lef.write(gds, top, Path(run) / f"{top}.lef", getattr(mod, "PIN_DIRECTIONS", None))
    probs = lef.check(new, gds, top) + pins.problems(lef.parse(new)[top], name) + stripes.check(new, gds, top)
    if probs:
        return new, probs
    return write_atomic(cell_dir(name) / f"{name}.lef", new.read_text()), []


def placement_step(step: str, gds: Path, top: str, rows: list[list[str]]) -> Step:
    """Whether the cells of the array `top` abut as `rows` say (etile.abut): a
    DRC zero on the array says something about the cells side by side only
    when they are side by side."""
    probs = abut.problems(gds, top, rows)
    return Step(step, not probs, "; ".join(probs) or
                f"{top}: {' / '.join(' '.join(r) for r in rows)}, each outline (prBoundary) on its "
                "neighbours' edges, row 1 mirrored (MX) on row 0's rail edge")


def compare_step(name: str, extracted: dict, schematic: dict, listed: set[str] | None = None) -> Step:
    """The extracted figures against the schematic's (sim.compare). A figure
    that differs fails the step unless the unmet list holds its row
    'miss.compare.<cell>.<figure key>' (a listed miss: it stays in the report
    and does not fail); a listed row whose figure now agrees, or that names a
    figure the comparison does not have, fails the step (the row must go)."""
    return listed_step("sim.compare", f"miss.compare.{name}.", sim.compare(extracted, schematic), listed,
                       "extracted figures agree with the schematic's", ("", " vs ", ""))


def step_step(name: str, runs: dict[str, tuple[dict, dict]], listed: set[str] | None = None) -> Step:
    """The step check (sim.step_check) on each netlist: runs {netlist name:
    (the bench's transients by corner at sim.TMAX_PS, the same at
    sim.refined_step_ps())}. A figure that moves by more than the
    comparison's tolerance fails the step unless the unmet list holds its row
    'miss.step.<cell>.<netlist>.<figure key>'; a listed row whose figure no
    longer moves, or that names no figure, fails it (the row must go)."""
    rows = [(f"{which}.{k}", a, b, ok) for which, (coarse, fine) in runs.items()
            for k, a, b, ok in sim.step_check(coarse, fine)]
    fine = sim.refined_step_ps()
    return listed_step("sim.step", f"miss.step.{name}.", rows, listed,
                       f"every transient figure of the {' and '.join(runs)} netlists agrees at the maximum time "
                       f"step {fine:g} ps with the benches' {sim.TMAX_PS:g} ps, within the comparison's tolerance",
                       (f" at {sim.TMAX_PS:g} ps", " vs ", f" at {fine:g} ps"))


def listed_step(step: str, prefix: str, result: list[tuple[str, float, float, bool]], listed: set[str] | None,
                agree: str, words: tuple[str, str, str]) -> Step:
    """A step over rows (key, a, b, ok) whose misses may be listed on the unmet
    list as '<prefix><key>': an unlisted miss fails the step, a listed one is
    counted and shown, a listed row whose key agrees or does not exist fails
    it. words: the text after a, between a and b, and after b in the detail."""
    from . import unmet
    listed = unmet.ids() if listed is None else listed
    rows = {i[len(prefix):] for i in listed if i.startswith(prefix)}
    keys = {k for k, *_ in result}
    diffs = [r for r in result if not r[3]]
    unlisted = [r for r in diffs if r[0] not in rows]
    missed = [r for r in diffs if r[0] in rows]
    stale = sorted(k for k in rows if k not in keys or k not in {r[0] for r in diffs})
    after_a, between, after_b = words

    def pair(a, b):
        return f"{a:.4g}{after_a}{between}{b:.4g}{after_b}"
    out = [f"{k}: {pair(a, b)}" for k, a, b, _ in unlisted]
    out += [f"listed miss {prefix}{k}: {pair(a, b)}" for k, a, b, _ in missed]
    out += [f"unmet row {prefix}{k} names a figure that agrees or does not exist: remove the row"
            for k in stale]
    return Step(step, not unlisted and not stale, "; ".join(out) or agree, listed=len(missed))


def patched_copy(name: str, patch: Path, run: Path) -> Path:
    """Copy cells/<name>/ into <run>/src/ and apply `patch` there (patch -p1
    --fuzz=0); returns the copy's root for cell.build(root=...). A patch that
    does not apply exactly, or that leaves every file of the copy as it was
    (none changed, added or removed), is an error."""
    patch = Path(patch)
    if not patch.is_file():
        raise EtileError(f"patch not found: {patch}")
    root = Path(run) / "src"
    if root.exists():
        shutil.rmtree(root)
    shutil.copytree(cell_dir(name), root / name)
    r = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(root)],
                       stdin=patch.open(), capture_output=True, text=True, timeout=60)
    if r.returncode != 0:
        raise EtileError(f"patch {patch.name} does not apply to {cell_dir(name)}: {r.stdout}{r.stderr}")

    def files(d: Path) -> dict[str, bytes]:
        # (Python's byte-code caches are not the cell's files: any run may write them)
        return {str(p.relative_to(d)): p.read_bytes() for p in sorted(d.rglob("*"))
                if p.is_file() and "__pycache__" not in p.relative_to(d).parts}
    if files(root / name) == files(cell_dir(name)):
        raise EtileError(f"patch {patch.name} changed no file of the copy of {cell_dir(name)}")
    return root


def damaged(name: str, patch: Path, run: Path, with_sim: bool = False) -> dict:
    """Build a patched copy of a cell and run both LVS tools (and, with_sim, the
    DC and transient tests) on it against the unchanged schematic."""
    run = Path(run)
    root = patched_copy(name, patch, run)
    built = cellmod.build(name, run, root=root)
    mod = cellmod.load_cell(name, root)
    sch = schematic(name)
    with ThreadPoolExecutor(2) as ex:
        fk = ex.submit(lvs_klayout.run, built["gds"], built["top"], sch, run / "lvs",
                       mod.PORTS, built["lvs_spice"])
        fn = ex.submit(lvs_netgen.run, built["lvs_spice"], sch, built["top"], run / "lvs", mod.PORTS)
        k, n = fk.result(), fn.result()
    out = {"patch": Path(patch).name, "built": built, "klayout": k, "netgen": n}
    if with_sim:
        out["verdicts"] = fault_verdicts(Path(built["ext_spice"]), name, run.name)
        if streamed(name):
            out["stream"], out["stream_row"] = fault_stream(name, Path(built["ext_spice"]))
    return out


def streamed(name: str) -> bool:
    """Whether the cell's extracted bit stream is run against its Verilog model
    (etile.stream): a logic or sequential cell of the specification's list
    whose bench names an OUTPUT."""
    return spec.cell_kinds().get(name) in spec.LOGIC_KINDS and bool(getattr(sim.load_bench(name), "OUTPUT", None))


# A planted fault's bit stream runs at the typ corner at the specification's
# limits.function_rate_min_gbps, the slowest stated rate: a stream that fails
# there fails by the fault, not by the speed of the cells around it.
FAULT_STREAM_CORNER = "typ"


def fault_stream(name: str, netlist_file: Path) -> tuple[str, dict]:
    """The extracted bit stream of a damaged copy against the cell's Verilog
    model (etile.stream.fault_run): a short verdict for the report, and the
    stream's row (its figures and fails, for the tests)."""
    from . import stream
    return stream.fault_run(name, netlist_file, FAULT_STREAM_CORNER, float(spec.limit("function_rate_min_gbps")))


def fault_verdicts(netlist_file: Path, name: str, tag: str) -> dict[str, str]:
    """Each DC and transient verdict of the cell's bench on a damaged copy, as a
    short string. Each corner runs on its own; a corner that cannot be
    evaluated on the copy (ngspice stops, a current is not positive) makes the
    verdict a FAIL that names the corner and the first line of its reason."""
    bench = sim.load_bench(name)
    out: dict[str, str] = {}
    parts = {"dc": (sim.dc_test, bench.dc_judges()), "tran": (sim.tran_test, sim.tran_judges(bench))}
    def short(e):
        # the first line of the reason, with no run folder in it (a report is a
        # function of its sources, wherever the run folders were)
        text = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        return re.sub(r"\S*/([^/\s]+\.(?:cir|spice))\b", r"\1", text)[:120]
    for part, (fn, judges) in parts.items():
        res, lost = {}, []
        for c in ("typ", "slow"):
            try:
                res[c] = fn(netlist_file, c, bench, run_name=f"{tag}-{part}")
            except EtileError as e:
                lost.append(f"{c} not evaluated: {short(e)}")
        for k, (judge, _what) in judges.items():
            words = []
            ok = not lost
            if res:
                try:
                    v = judge(res)
                    ok &= v.ok
                    words.append(f"worst {v.worst:.4g} at {v.where}")
                except EtileError as e:
                    ok = False
                    words.append(f"not evaluated: {short(e)}")
            out[k] = f"{'pass' if ok else 'FAIL'} ({'; '.join(words + lost)})"
    return out


def fault_rows(results: list[dict]) -> list[str]:
    """Markdown rows: patch, both LVS verdicts, the DC and transient verdicts
    beside them, and the extracted bit stream's verdict where the cell has one."""
    rows = ["| fault (patch) | KLayout LVS | netgen LVS | DC and transient verdicts on the extracted copy | "
            "extracted bit stream against the Verilog model |",
            "|---|---|---|---|---|"]
    for r in results:
        v = r.get("verdicts")
        sims = "; ".join(f"{k} {x}" for k, x in v.items()) if v else "not simulated"
        bits = r.get("stream") or "not run here: the cell has no bit stream (no Verilog model)"
        rows.append(f"| {r['patch']} | {'match' if r['klayout'].match else 'mismatch'} | "
                    f"{'match' if r['netgen'].match else 'mismatch'} | {sims.replace('|', '/')} | "
                    f"{bits.replace('|', '/')} |")
    return rows


def report(res: dict, command: str) -> str:
    """A short Markdown report; every figure names the run that made it."""
    bench = sim.load_bench(res["name"])
    L = [f"# {res['name']}: sign-off report", "",
         f"Made by `{command}` from the sources of commit {source_commit(res['name'])} (the last commit "
         "that touched cells/ other than reports and LEF views, tests/cases/, tech/ or etile/).",
         "Corners: the specification's typ and slow (section corners); every figure below comes from that run."]
    L += list(getattr(bench, "REPORT_NOTES", ()))
    L += ["", "| step | verdict | detail |", "|---|---|---|"]
    for s in res["steps"]:
        L.append(f"| {s.name} | {s.verdict} | {s.detail.replace('|', '/')} |")
    figs = res.get("figures") or {}
    if figs:
        for which in ("extracted", "schematic"):
            r = figs[which]
            L += ["", f"## ngspice on the {which} netlist", ""] + bench.dc_table(r["dc"])
            if not sim.has_tran(bench):
                L += ["", f"No transient test: {bench.NO_TRAN}"]
                continue
            fine = figs.get("refined", {}).get(which)
            L += [""] + sim.tran_table(r["tran"], getattr(bench, "LEG_NAMES", None), fine)
            L += ["", "Least and greatest VCE over the transient (fig.vce_transient):", ""] + \
                sim.vce_table(r["tran"], fine)
            L += ["", step_words(fine is not None)]
    L.append("")
    return "\n".join(L)


def step_words(made: bool) -> str:
    """The line under a netlist's transient tables that says what the step
    check (step sim.step) did with them."""
    fine = sim.refined_step_ps()
    if not made:
        return (f"Step check: not run here (no run at the maximum time step {fine:g} ps was made for these "
                "figures); each figure above rests on the benches' step alone.")
    return (f"Step check (sim.step): every figure above was simulated again with the maximum time step "
            f"{fine:g} ps instead of the benches' {sim.TMAX_PS:g} ps (`tran {sim.TSTEP_PS:g}p <stop> 0 {fine:g}p`, "
            "nothing else changed). A figure with a second value in brackets moved by more than "
            "the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on "
            "the unmet list (miss.step); every other figure agreed within that tolerance.")


def fault_steps(faults: list[dict]) -> list[Step]:
    """One step per planted fault: caught when both LVS tools fail the copy
    and, for a cell with a bit stream, the copy's extracted stream fails
    against the cell's Verilog model."""
    out = []
    for f in faults:
        lvs = not f["klayout"].match and not f["netgen"].match
        bits = f.get("stream")
        stream_caught = bits is None or bits.startswith("FAIL")
        words = ["fails LVS in both tools" if lvs else "NOT caught by LVS"]
        if bits is not None:
            words.append("fails the extracted bit stream against the model" if stream_caught
                         else "NOT caught by the extracted bit stream")
        out.append(Step(f"planted.{Path(f['patch']).stem}", lvs and stream_caught, "; ".join(words)))
    return out


def cell_report(res: dict, faults: list[dict], command: str) -> tuple[str, list[Step]]:
    """The whole report of `make <cell>`: the sign-off's steps and the planted
    faults' (res is not changed), the figures and the planted faults' table.
    Returns (text, every step)."""
    name = res["name"]
    steps = list(res["steps"]) + fault_steps(faults)
    bench = sim.load_bench(name)
    text = report(dict(res, steps=steps), command)
    text += "\n".join(["", "## Planted faults", ""] + (
        [f"Patches tests/cases/{name}/fault.*.patch applied to copies of the cell's source "
         "(deliberate test bugs), each built, compared by both LVS tools with the unchanged "
         "schematic, and simulated at typ and slow on its extraction; for a cell with a bit stream "
         f"(etile.stream), the copy's extracted bit stream is run at {FAULT_STREAM_CORNER} at the specification's "
         "limits.function_rate_min_gbps against the cell's Verilog model.", ""] + fault_rows(faults)
        if faults else [bench.NO_FAULTS])) + "\n"
    return text, steps


def write_cell_report(name: str, text: str, steps: list[Step], run: Path, views: Path | None = None) -> tuple[Path, str]:
    """Where a build's report goes, and the build's last line. A run in which
    every step passes writes cells/<cell>/<cell>.report.md (or into `views`);
    a run with a failed step writes its report into its run folder only, and
    the committed report stays as it was. The steps' verdicts also go to
    <run>/signoff.json (read by `python -m etile summary`)."""
    import json
    failed = [s.name for s in steps if not s.ok]
    dest = Path(run) / f"{name}.report.md" if failed else Path(views or cell_dir(name)) / f"{name}.report.md"
    write_atomic(dest, text)
    write_atomic(Path(run) / "signoff.json", json.dumps(
        {"cell": name, "report": str(dest), "steps": [[s.name, s.verdict] for s in steps]}, indent=1) + "\n")
    if failed:
        line = (f"FAIL {name}: {len(failed)} of {len(steps)} steps failed ({', '.join(failed)}); report in {dest} "
                f"(the committed {cell_dir(name) / (name + '.report.md')} is left as it was)")
    else:
        line = f"PASS {name}: {len(steps)} steps passed; report written to {dest}"
    return dest, line


def summary(cells: list[str]) -> str:
    """One line for a whole build: the cells built and the steps passed, read
    from each cell's <build>/main-<cell>/signoff.json. A cell with no such
    file, a garbled one, or a failed step is an error naming it."""
    import json
    from .rundir import BUILD
    n_steps = n_listed = 0
    for c in cells:
        f = BUILD / f"main-{c}" / "signoff.json"
        if not f.is_file():
            raise EtileError(f"no sign-off of {c} in this build: {f} not found (run `make {c}`)")
        try:
            data = json.loads(f.read_text())
            verdicts = [(str(k), str(v)) for k, v in data["steps"]]
            if data["cell"] != c or not verdicts:
                raise ValueError("not this cell's, or no steps")
        except (ValueError, KeyError, TypeError) as e:
            raise EtileError(f"{f} is garbled: {e}") from e
        bad = [k for k, v in verdicts if not v.startswith("pass")]
        if bad:
            raise EtileError(f"{c} did not pass in this build: {', '.join(bad)} ({f})")
        n_steps += len(verdicts)
        n_listed += sum(1 for _, v in verdicts if v != "pass")
    listed = f", {n_listed} of them but for listed misses" if n_listed else ""
    return f"BUILT {len(cells)} cells ({', '.join(cells)}): {n_steps} steps passed{listed}"


def main(argv: list[str] | None = None) -> int:
    import argparse
    import os
    ap = argparse.ArgumentParser(prog="python -m etile")
    ap.add_argument("--kit", help="process kit under PDK_ROOT (default: the specification's process.kit)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build and sign off cells; write their reports")
    b.add_argument("--views", help="write the reports into this folder, not into cells/<cell>/")
    b.add_argument("cells", nargs="+")
    l = sub.add_parser("lef", help="regenerate the committed LEF of cells")
    l.add_argument("cells", nargs="+")
    sm = sub.add_parser("summary", help="one line: the cells built and the steps passed in this build")
    sm.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    if a.kit:
        os.environ["ETILE_KIT"] = a.kit
    if a.cmd == "summary":
        print(summary(a.cells))
        return 0
    preflight(a.cells, sim_runs=a.cmd == "build")
    ok = True
    for name in a.cells:
        if a.cmd == "lef":
            run = run_dir(f"lef-{name}")
            built = cellmod.build(name, run)
            out, probs = regenerate_lef(name, cellmod.load_cell(name), built["gds"], built["top"], run)
            for p in probs:
                print(f"FAIL {name} LEF {out}: {p}")
            print(f"etile: {name}: the LEF regenerated in {out} fails; the committed {name}.lef is left "
                  f"unchanged" if probs else f"wrote {out}")
            ok &= not probs
            continue
        run = run_dir(f"main-{name}")
        res = sign_off(name, run)
        # the LEF is regenerated into the run folder and compared there with the
        # committed one (step lef.equal); only `make lef` writes the committed view
        bench = sim.load_bench(name)
        patches = [REPO / "tests" / "cases" / name / f"{f}.patch" for f in bench.FAULTS]
        with ThreadPoolExecutor(2) as ex:
            faults = list(ex.map(lambda pt: damaged(name, pt, run_dir(f"main-{name}-{pt.stem}"), with_sim=True),
                                 patches))
        text, steps = cell_report(res, faults, f"make {name}")
        for s in steps:
            print(f"{s.verdict.upper()} {name} {s.name}: {s.detail}")
        _, line = write_cell_report(name, text, steps, run, Path(a.views) if a.views else None)
        print(line)
        ok &= all(s.ok for s in steps)
    return 0 if ok else 1
