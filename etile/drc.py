"""DRC with the kit's KLayout deck (specification process.drc), counted from the report.

`run(gds, top, run)` starts run_drc.py --no_density with kit.python_exe()
and kit.env(), then reads <run_dir>/<gds stem>_<top>_full.lyrdb. The number
of errors is the number of <item> elements in the report; the exit code is
kept but never counted. A missing, empty, truncated or unparseable report
is a ReportError, never zero.
"""
from __future__ import annotations

import json
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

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
