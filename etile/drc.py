"""DRC with the kit's KLayout deck (specification process.drc), counted from the report.

`run(gds, top, run)` starts run_drc.py --no_density with kit.python_exe()
and kit.env(), then reads <run_dir>/<gds stem>_<top>_full.lyrdb. The number
of errors is the number of <item> elements in the report; the exit code is
kept but never counted. A missing, empty, truncated or unparseable report
is a ReportError, never zero.

LAYERS tables every layer the cells draw with the deck's rule that a
planted error on it must raise; plant(gds, top, out, layer) writes a copy
with one such error (tests/test_drc_layers.py runs each through the
sign-off's DRC step). damage_spacing cuts one of a cell's own Metal1 gaps
below M1.b (the damage kind damage.spacing_below_rule on every cell).
"""
from __future__ import annotations

import json
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from . import ReportError
from . import kit, spec


@dataclass
class DrcResult:
    gds: Path
    top: str
    report: Path
    log: Path
    exit_code: int
    count: int
    by_rule: dict = field(default_factory=dict)
    attempts: int = 1            # runs made; more than one after a KLayout crash

    @property
    def clean(self) -> bool:
        return self.count == 0


def judge(count: int) -> bool:
    """The DRC gate: a report's error count against limits.drc_errors_max."""
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"DRC error count {count!r} is not a count")
    return count <= spec.limit("drc_errors_max")


def rule_value(name: str) -> float:
    """A rule value from the kit deck's JSON (e.g. 'M1_b'), as the deck itself reads it."""
    deck = kit.kit_file("drc")
    table = deck.parent / "rule_decks" / "sg13g2_tech_default.json"
    if not table.is_file():
        raise ReportError(f"DRC rule table not found: {table}")
    rules = json.loads(table.read_text()).get("drc_rules", {})
    if name not in rules:
        raise ReportError(f"DRC rule {name} not in {table}")
    return float(rules[name])


def parse_lyrdb(report: Path) -> tuple[int, dict]:
    """(item count, {rule: count}) from a KLayout report database."""
    report = Path(report)
    if not report.is_file():
        raise ReportError(f"DRC report missing: {report}")
    text = report.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"DRC report empty: {report}")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"DRC report {report} is not well-formed XML (truncated?): {e}") from e
    if root.tag != "report-database":
        raise ReportError(f"DRC report {report}: root element <{root.tag}>, expected <report-database>")
    items = root.find("items")
    if items is None or root.find("categories") is None:
        raise ReportError(f"DRC report {report} has no <items> or <categories> section")
    by_rule: Counter = Counter()
    for item in items:
        if item.tag != "item":
            raise ReportError(f"DRC report {report}: unexpected element <{item.tag}> in <items>")
        cat = item.findtext("category")
        if cat is None or not cat.strip():
            raise ReportError(f"DRC report {report}: an <item> without <category>")
        by_rule[cat.strip().strip("'")] += 1
    return sum(by_rule.values()), dict(sorted(by_rule.items()))


CRASH_MARK = "returned non-zero exit status 11"   # the deck's KLayout process died (SIGSEGV)
ATTEMPTS = kit.CRASH_ATTEMPTS                      # runs of one check, at most, when KLayout crashes


def _crashed(returncode: int, report: Path, text: str) -> bool:
    """A run that wrote no report because a KLayout process of the deck crashed."""
    return returncode != 0 and not report.is_file() and kit.klayout_crashed(text)


def run(gds: Path, top: str, run: Path, timeout: int = 1200) -> DrcResult:
    """Run the kit's DRC (no density) on top in gds, in the folder run/drc_<top>.

    One thread a run (--density_thr=1 sets the deck's thread count). KLayout's
    maximal deck sometimes crashes with a segmentation fault (seen in CI here,
    and in "OpenROAD with custom ECL row cells on SG13G2: notes", section
    "Merge and sign-off"): a crash is never a pass; the same check is
    run again, at most ATTEMPTS times in all, and only a complete report is
    read. Every attempt's output stays in the log."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ReportError(f"DRC input GDS missing: {gds}")
    deck = kit.kit_file("drc")
    out = Path(run) / f"drc_{top}"
    out.mkdir(parents=True, exist_ok=True)
    report = out / f"{gds.stem}_{top}_full.lyrdb"
    log = out / "run_drc.log"
    cmd = [kit.python_exe(), str(deck), f"--path={gds}", f"--run_dir={out}", f"--topcell={top}",
           "--no_density", "--density_thr=1"]
    logs = []
    for attempt in range(1, ATTEMPTS + 1):
        if report.exists():
            report.unlink()
        try:
            r = subprocess.run(cmd, env=kit.env(), capture_output=True, text=True,
                               stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired as e:
            log.write_text("\n".join(logs))
            raise ReportError(f"DRC on {gds.name}:{top} did not finish in {timeout} s") from e
        logs.append(f"# attempt {attempt}: " + " ".join(cmd) + f"\n{r.stdout}{r.stderr}\n# exit {r.returncode}")
        if not _crashed(r.returncode, report, r.stdout + r.stderr):
            break
    log.write_text("\n".join(logs) + "\n")
    if not report.is_file():
        raise ReportError(f"DRC on {gds.name}:{top} wrote no report {report} (exit {r.returncode}, "
                          f"{attempt} attempt(s)); log {log}")
    count, by_rule = parse_lyrdb(report)
    if r.returncode != 0 and count == 0:
        raise ReportError(f"DRC on {gds.name}:{top} exited {r.returncode} with an empty report; log {log}")
    return DrcResult(gds, top, report, log, r.returncode, count, by_rule, attempts=attempt)


# ---------------------------------------------------------------- damaged copy

def damage_spacing(gds: Path, top: str, out: Path, layer=(8, 0), rule: str = "M1_b",
                   margin: float = 0.05) -> dict:
    """Copy gds to out with one spacing on `layer` cut below `rule` (damage.spacing_below_rule).

    One of the top cell's own shapes on the layer has one edge moved towards
    the nearest other shape on that layer until the gap is rule - margin.
    Shorter edges are preferred, so the cut is a plain spacing error.
    The input GDS is not changed. Returns what was moved.
    """
    import klayout.db as kdb
    from . import EtileError

    from .cell import read_top
    value = rule_value(rule)
    ly, cell = read_top(gds, top)
    li = ly.find_layer(*layer)
    if li is None:
        raise EtileError(f"{gds} has no layer {layer}")
    dbu = ly.dbu
    rule_db, target_db = round(value / dbu), round((value - margin) / dbu)
    reach = round(3.0 / dbu)
    merged = kdb.Region(cell.begin_shapes_rec(li)).merged()
    best = None
    for shape in cell.shapes(li).each():
        if not shape.is_box():
            continue
        b = shape.box
        others = merged.not_interacting(kdb.Region(b))
        probes = {
            "left": (kdb.Box(b.left - reach, b.bottom, b.left, b.top), b.height()),
            "right": (kdb.Box(b.right, b.bottom, b.right + reach, b.top), b.height()),
            "down": (kdb.Box(b.left, b.bottom - reach, b.right, b.bottom), b.width()),
            "up": (kdb.Box(b.left, b.top, b.right, b.top + reach), b.width()),
        }
        for side, (probe, edge) in probes.items():
            hit = (others & kdb.Region(probe))
            if hit.is_empty():
                continue
            hb = hit.bbox()
            gap = {"left": b.left - hb.right, "right": hb.left - b.right,
                   "down": b.bottom - hb.top, "up": hb.bottom - b.top}[side]
            if gap < rule_db:
                continue
            move = gap - target_db
            nb = {"left": kdb.Box(b.left - move, b.bottom, b.right, b.top),
                  "right": kdb.Box(b.left, b.bottom, b.right + move, b.top),
                  "down": kdb.Box(b.left, b.bottom - move, b.right, b.top),
                  "up": kdb.Box(b.left, b.bottom, b.right, b.top + move)}[side]
            if not (others & kdb.Region(nb)).is_empty():
                continue
            key = (edge, move, b.left, b.bottom, side)
            if best is None or key < best[0]:
                best = (key, shape, b, nb, side, gap)
    if best is None:
        raise EtileError(f"no shape on {layer} in {top} can be moved below {rule}")
    _, shape, b, nb, side, gap = best
    shape.box = nb
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return {"gds": Path(out), "top": top, "rule": rule, "rule_um": value, "side": side,
            "box_before": b.to_dtype(dbu), "box_after": nb.to_dtype(dbu),
            "gap_before_um": gap * dbu, "gap_after_um": target_db * dbu}


# ---------------------------------------------------------------- one planted error a layer

class Layer(NamedTuple):
    """A layer the library's cells draw, and the kit deck's rule that a
    planted error on it must raise (its report category)."""
    name: str                # the kit's name for the layer
    kind: str                # "space": its own spacing rule; "grid": the deck's offgrid check; "": none
    rule: str = ""           # the report category of that rule
    space: str = ""          # "space": the rule's key in the deck's JSON
    width: str = ""          # "space": the key of the layer's least width
    around: tuple = ()       # layers drawn around the plant: a cut's layers below and above, a pin's metal
    why: str = ""            # kind "": why no rule of the deck is the layer's own


# Every layer the cells draw (tests/test_drc_layers.py checks that the built
# cells draw exactly these). Spacing keys as in the deck's JSON (Mn_b is the
# spacing of Metal2 to Metal5, Vn_b of Via2 to Via4); the offgrid categories
# and the layers the offgrid check leaves out are the deck's own (its table
# 3.1, offgrid). Layers with a spacing rule of their own are planted a spacing
# error (the damage kind damage.spacing_below_rule), the others an off-grid box.
LAYERS = {
    (1, 0): Layer("Activ", "space", "Act.b", "Act_b", "Act_a"),
    (1, 20): Layer("Activ.mask", "grid", "activ_mask_Offgrid"),
    (5, 0): Layer("GatPoly", "space", "Gat.b", "Gat_b", "Gat_a"),
    (6, 0): Layer("Cont", "space", "Cnt.b", "Cnt_b", "Cnt_a", around=((5, 0), (8, 0))),
    (7, 21): Layer("nSD.block", "space", "nSDB.b", "nSDB_b", "nSDB_a"),
    (8, 0): Layer("Metal1", "space", "M1.b", "M1_b", "M1_a"),
    (8, 2): Layer("Metal1.pin", "grid", "metal1_pin_Offgrid", around=((8, 0),)),
    (10, 0): Layer("Metal2", "space", "M2.b", "Mn_b", "Mn_a"),
    (10, 2): Layer("Metal2.pin", "grid", "metal2_pin_Offgrid", around=((10, 0),)),
    (10, 25): Layer("Metal2.text", "", why="labels; the deck reads them in no DRC rule"),
    (14, 0): Layer("pSD", "space", "pSD.b", "pSD_b", "pSD_a"),
    (19, 0): Layer("Via1", "space", "V1.b", "V1_b", "V1_a", around=((8, 0), (10, 0))),
    (24, 0): Layer("RES", "", why="the deck's offgrid check leaves it out; no rule is named after it"),
    (26, 0): Layer("TRANS", "", why="read inside the deck's npn and filler rules; no rule is named after it"),
    (28, 0): Layer("SalBlock", "space", "Sal.b", "Sal_b", "Sal_a"),
    (29, 0): Layer("Via2", "space", "V2.b", "Vn_b", "Vn_a", around=((10, 0), (30, 0))),
    (30, 0): Layer("Metal3", "space", "M3.b", "Mn_b", "Mn_a"),
    (30, 2): Layer("Metal3.pin", "grid", "metal3_pin_Offgrid", around=((30, 0),)),
    (30, 25): Layer("Metal3.text", "", why="labels; the deck reads them in no DRC rule"),
    (33, 0): Layer("EmWind", "grid", "emwind_drw_Offgrid"),
    (40, 0): Layer("Substrate", "grid", "substrate_drw_Offgrid"),
    (49, 0): Layer("Via3", "space", "V3.b", "Vn_b", "Vn_a", around=((30, 0), (50, 0))),
    (50, 0): Layer("Metal4", "space", "M4.b", "Mn_b", "Mn_a"),
    (51, 0): Layer("HeatTrans", "", why="the deck's offgrid check leaves it out; no rule reads it"),
    (52, 0): Layer("HeatRes", "", why="the deck's offgrid check leaves it out; no rule reads it"),
    (63, 0): Layer("TEXT", "", why="the deck's offgrid check leaves it out; only its antenna table reads it"),
    (66, 0): Layer("Via4", "space", "V4.b", "Vn_b", "Vn_a", around=((50, 0), (67, 0))),
    (67, 0): Layer("Metal5", "space", "M5.b", "Mn_b", "Mn_a"),
    (111, 0): Layer("EXTBlock", "space", "EXTB.b", "EXTB_b", "EXTB_a"),
    (125, 0): Layer("TopVia1", "space", "TV1.b", "TV1_b", "TV1_a", around=((67, 0), (126, 0))),
    (126, 0): Layer("TopMetal1", "space", "TM1.b", "TM1_b", "TM1_a"),
    (126, 2): Layer("TopMetal1.pin", "grid", "topmetal1_pin_Offgrid", around=((126, 0),)),
    (126, 25): Layer("TopMetal1.text", "", why="labels; the deck reads them in no DRC rule"),
    (128, 0): Layer("PolyRes", "grid", "polyres_drw_Offgrid"),
    (189, 0): Layer("prBoundary", "grid", "prboundary_drw_Offgrid"),
}
CLEAR_UM = 5.0      # the plant's distance right of the cell: above every tabled layer's spacing rule (TM1.b, 1.64 um, the largest)
AROUND_UM = 1.0     # the layers of Layer.around reach this far past the plant


def drawn_layers(gds: Path, top: str) -> set:
    """The (layer, datatype) pairs that hold a shape in top or below it."""
    from .cell import read_top
    ly, cell = read_top(gds, top)
    out = set()
    for li in ly.layer_indexes():
        if not cell.begin_shapes_rec(li).at_end():
            info = ly.get_info(li)
            out.add((info.layer, info.datatype))
    return out


def plant(gds: Path, top: str, out: Path, layer: tuple, past: bool = True) -> dict:
    """Copy gds to out with one planted error on `layer` (a key of LAYERS),
    CLEAR_UM to the right of top's bounding box; the input is not changed.

    kind "space": two boxes of the layer's least width (square for a cut,
    else at least 1 um long), apart by the layer's spacing rule less one grid
    step (past) or by the rule itself (the control, past=False).
    kind "grid": one 1 um box whose left edge is one database unit off the
    template's grid (etile.cell.GRID, the deck's own; past), or on it (control).
    The plant lies inside one box of each layer of Layer.around (a cut's
    layers below and above, a pin's metal), AROUND_UM beyond it.
    Returns the layer, the category the planted error must raise, and what
    was drawn (um)."""
    import klayout.db as kdb
    from . import EtileError
    from .cell import GRID, read_top, snap_up
    from .rundir import write_through

    if layer not in LAYERS:
        raise EtileError(f"layer {layer} is not one the cells draw (etile.drc.LAYERS)")
    spec_ = LAYERS[layer]
    if not spec_.kind:
        raise EtileError(f"layer {spec_.name} {layer} has no rule of its own in the kit's deck: {spec_.why}")
    ly, cell = read_top(gds, top)
    dbu = ly.dbu
    g = round(GRID / dbu)

    def snap(um: float) -> int:             # up to the grid, in database units
        return round(snap_up(um, GRID) / dbu)

    bb = cell.bbox()
    x0, y0 = snap(bb.right * dbu + CLEAR_UM), snap(bb.bottom * dbu)
    if spec_.kind == "space":
        value = rule_value(spec_.space)
        w = snap(rule_value(spec_.width))
        length = w if spec_.around else max(w, snap(1.0), 4 * w)
        gap = round(value / dbu) - (g if past else 0)
        boxes = [kdb.Box(x0, y0, x0 + w, y0 + length), kdb.Box(x0 + w + gap, y0, x0 + 2 * w + gap, y0 + length)]
        hull = kdb.Box(x0, y0, x0 + 2 * w + gap, y0 + length)
        what = {"rule_um": value, "gap_um": gap * dbu}
    else:
        off = 1 if past else 0
        hull = kdb.Box(x0, y0, x0 + snap(1.0), y0 + snap(1.0))     # on the grid, as the layers around it
        boxes = [kdb.Box(x0 + off, y0, hull.right, hull.top)]
        what = {"grid_um": GRID, "off_um": off * dbu}
    for box in boxes:
        cell.shapes(ly.layer(*layer)).insert(box)
    drawn = {spec_.name: [box.to_dtype(dbu) for box in boxes]}
    for other in spec_.around:
        around = hull.enlarged(snap(AROUND_UM))
        cell.shapes(ly.layer(*other)).insert(around)
        drawn[LAYERS[other].name] = [around.to_dtype(dbu)]
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_through(out, lambda tmp: ly.write(str(tmp), opt), suffix=".gds")
    return {"gds": out, "top": top, "layer": layer, "name": spec_.name, "kind": spec_.kind,
            "rule": spec_.rule, "past": past, "drawn": drawn, **what}
