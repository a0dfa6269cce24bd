"""LVS with the kit's KLayout deck (run_lvs.py, specification process.lvs_klayout).

Findings (measured on our own probe layout: one npn13G2 Nx=2, one rppd, one
ptap1, pins as text on Metal1/25 and Metal2/25; kit 0.3.0 snapshot,
KLayout 0.30.8, Magic 8.3, netgen 1.5) -- what the schematic must contain:

* KLayout extracts every ptap1 as a device `R ptap1 TIE SUB A=<w*l> P=<2(w+l)>`
  and makes the substrate its own net (named $1), joined to the tie net only
  through that device. So the schematic has one tap line per drawn tap,
  `R<n> VEE SUB ptap1 A=0.6084p P=3.12u` (A and P are compared exactly: a
  missing or different A/P fails), the npn13G2 S terminal and the rsil/rppd
  third node on SUB. ntap1 likewise (TIE, well net). The kit deck cannot
  name the substrate (text on Substrate 40/25 is read but not connected), so
  a plain run with SUB on the .subckt line fails with "Port mismatch '$1' vs.
  'SUB'". SUB may still be a port (a hierarchical check needs it): a port
  that is the second node of a tap line is taken as a substrate port; the
  cell-alone run gets a copy with it made internal, and the port-order
  wrapper keeps its position but connects it to an internal net.
* Without the ptap1 marker (Substrate 40/0 and text "sub!" on 63/0, which the
  ptap1 PCell draws) a p+ tap is a plain short: substrate = tie net, no tap
  device, in both tools.
* npn13G2 is `Q<n> C B E SUB npn13G2 le=0.9u we=0.07u Nx=<n>`; Nx, le, we and
  resistor w, l are compared exactly: 2e-7 relative passed, 2e-6 failed.
* Magic (kit tech, default extraction style "ngspice()") does NOT extract
  taps as devices: the ptap joins the substrate to its metal net, so the
  substrate node simply is VEE and the npn S / resistor third node read VEE.
  lvs_netgen therefore folds each tap line of the schematic (joins its two
  nodes, drops the line) before netgen sees it. Magic's "ngspice(lvs)" style
  would extract ptap1 but is broken in this kit (npn without S, rppd written
  as "$[res_rppd]"), so it is not used.
* Magic reads text on <metal>/25 as plain labels, not ports: the extracted
  .subckt line is empty unless the Magic script makes the labels ports
  (`findlabel <name>; port make <i>` in the wanted order). That order is
  then the layout's port order.

Verdict: read from the deck's log ("Congratulations! Netlists match.", and
the log must end with the deck's run-time line) AND from the .lvsdb cross
reference (every circuit, net, pin, device and subcircuit pair has status 1,
no error message). An exit code other than 0, a time-out, a missing or
truncated log or .lvsdb, or an .lvsdb line not understood is a ReportError.

Port order: the kit deck matches top-level pins by name, so a second,
hierarchical (deep mode) comparison runs on a wrapper: a copy of the GDS with
a new top cell <top>__ports holding one instance of <top> and, on each of the
layout's pin labels, a text P<i> where i is that pin's position in the
layout's port order; the schematic side is <top>__ports instantiating the
schematic's <top> by position. A .subckt port swap makes the deck report
"Port mismatch 'P1' vs. 'P2'". The layout's port order is given as `ports`
(the generator's ordered pin list) or read from `layout_spice` (Magic's
extracted .subckt line of the same layout); without either, run() refuses.
"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Sequence

from . import EtileError, ReportError
from . import kit
from .lvs_common import (LvsResult, WRAP_SUFFIX, drop_ports, run_tool, subckt_ports,
                         substrate_ports, wrapper_netlist)

MATCH_LINE = "Congratulations! Netlists match."
NOMATCH_LINE = "ERROR : Netlists don't match"
END_LINE = "LVS Total Run time"
LVSDB_HEADER = "#%lvsdb-klayout"
STATUSES = {"1": "match", "0": "no match", "X": "mismatch", "W": "match with warning",
            "S": "skipped"}
TIMEOUT_S = 900.0


# --------------------------------------------------------------- report reading

def read_log(path: Path) -> tuple[bool, list[str]]:
    """(log says match, details). Missing or truncated log: ReportError."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"KLayout LVS log missing: {path}")
    text = path.read_text(errors="replace")
    if END_LINE not in text:
        raise ReportError(f"KLayout LVS log {path} is truncated (no '{END_LINE}' line)")
    yes = text.count(MATCH_LINE)
    no = text.count(NOMATCH_LINE)
    if yes + no != 1:
        raise ReportError(f"KLayout LVS log {path}: {yes} match and {no} mismatch lines, "
                          "expected exactly one verdict")
    details = [l.strip() for l in text.splitlines() if "ERROR :" in l or "ERROR:" in l]
    return yes == 1, details


def _balanced(text: str) -> bool:
    depth, i, n = 0, 0, len(text)
    while i < n:
        c = text[i]
        if c == "'":                      # quoted string with backslash escapes
            i += 1
            while i < n and text[i] != "'":
                i += 2 if text[i] == "\\" else 1
            if i >= n:
                return False
        elif c == "(":
            depth += 1
        elif c == ")":
            depth -= 1
            if depth < 0:
                return False
        i += 1
    return depth == 0


_ENTRY = re.compile(r"^([XNPDS])\((.*)$")
_MSG = re.compile(r"^M\(([EWI])\s+B\('((?:[^'\\]|\\.)*)'\)\)$")
_TOK = re.compile(r"B\('(?:[^'\\]|\\.)*'\)|'(?:[^'\\]|\\.)*'|\(\)|[^\s()']+")


def _unescape(s: str) -> str:
    return re.sub(r"\\(.)", lambda m: "\n" if m.group(1) == "n" else m.group(1), s)


def _depth(line: str) -> int:
    """Opened minus closed parentheses on one line, outside quoted strings."""
    d, i, n = 0, 0, len(line)
    while i < n:
        c = line[i]
        if c == "'":
            i += 1
            while i < n and line[i] != "'":
                i += 2 if line[i] == "\\" else 1
        elif c == "(":
            d += 1
        elif c == ")":
            d -= 1
        i += 1
    return d


def read_lvsdb(path: Path, top: str) -> tuple[bool, list[str]]:
    """(cross reference says match, details) from a KLayout .lvsdb.

    Every pair entry of the cross-reference section must have status 1 and no
    message may be an error (M(E ...)); the top circuit must be in it."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"KLayout .lvsdb missing: {path}")
    text = path.read_text(errors="replace")
    if not text.lstrip().startswith(LVSDB_HEADER):
        raise ReportError(f"{path} is not a KLayout LVS database (no {LVSDB_HEADER} header)")
    if not _balanced(text):
        raise ReportError(f"{path} is truncated (parentheses do not close)")
    lines = text.splitlines()
    try:
        z = next(i for i, l in enumerate(lines) if l.rstrip() == "Z(")
    except StopIteration:
        raise ReportError(f"{path} has no cross-reference section (no comparison ran)") from None
    details: list[str] = []
    ok = True
    circuit = "xref"
    circuits: list[str] = []
    for raw in lines[z + 1:]:
        s = raw.strip()
        if s in ("", ")", "Z(", "L("):
            continue
        m = _MSG.match(s)
        if m:
            sev, msg = m.group(1), _unescape(m.group(2)).replace("\n", " ")
            details.append(f"{circuit}: {'error' if sev == 'E' else 'warning' if sev == 'W' else 'info'}: {msg}")
            if sev == "E":
                ok = False
            continue
        m = _ENTRY.match(s)
        if not m:
            raise ReportError(f"{path}: cross-reference line not understood: {s!r}")
        kind = m.group(1)
        toks = _TOK.findall(m.group(2))
        msg = ""
        if len(toks) == 4 and toks[3].startswith("B('"):
            msg = _unescape(toks[3][3:-2]).replace("\n", " ")
            toks = toks[:3]
        if len(toks) != 3 or toks[2] not in STATUSES:
            raise ReportError(f"{path}: cross-reference entry not understood: {s!r}")
        a, b, st = toks
        nested = _depth(s) > 0
        if kind == "X" and nested:            # a circuit pair, its entries follow
            circuit = f"{a}/{b}"
            circuits += [a.strip("'").lower(), b.strip("'").lower()]
        if st != "1":
            ok = False
            what = {"X": "circuit" if nested else "subcircuit", "N": "net", "P": "pin",
                    "D": "device", "S": "subcircuit"}[kind]
            where = circuit if not (kind == "X" and nested) else "xref"
            details.append(f"{where}: {what} {a} (layout) vs {b} (schematic): {STATUSES[st]}"
                           + (f": {msg}" if msg else ""))
    if top.lower() not in circuits:
        raise ReportError(f"{path}: top circuit {top} is not in the cross reference")
    return ok, details


# --------------------------------------------------------------- port-order wrapper

def write_wrapper_gds(gds: Path, top: str, ports: Sequence[str], out: Path,
                      unlabelled=()) -> Path:
    """A copy of gds with top cell <top>__ports: one instance of top and, on
    the label of the layout's port i, a text P<i> on the same layer. Ports in
    `unlabelled` (substrate ports) keep their number but get no text."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise EtileError(f"{gds}: no cell {top}")
    wname = top + WRAP_SUFFIX
    if ly.cell(wname) is not None:
        raise EtileError(f"{gds}: already has a cell {wname}")
    labels: dict[str, tuple[int, object]] = {}
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != 25:          # the kit deck reads pins from <metal>/25
            continue
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string not in labels:
                labels[s.text_string] = (li, s.text_trans)
    missing = [p for p in ports if p not in labels and p not in unlabelled]
    if missing:
        raise EtileError(f"{gds}: cell {top} has no pin text on <metal>/25 for port(s) {missing}")
    w = ly.create_cell(wname)
    w.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for i, p in enumerate(ports, 1):
        if p in unlabelled:
            continue
        li, tr = labels[p]
        w.shapes(li).insert(db.Text(f"P{i}", tr))
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return out


def layout_port_order(top: str, ports: Sequence[str] | None, layout_spice: Path | None) -> list[str]:
    if ports:
        return list(ports)
    if layout_spice:
        return subckt_ports(Path(layout_spice).read_text(), top, str(layout_spice))
    raise EtileError("KLayout LVS needs the layout's port order (ports= or layout_spice=) "
                     "to check the schematic's .subckt order; refusing to skip that check")


# --------------------------------------------------------------- running

def _run_deck(gds: Path, top: str, schematic: Path, d: Path, deep: bool) -> tuple[bool, list[str], Path]:
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    cmd = [kit.python_exe(), str(kit.kit_file("lvs_klayout")), f"--layout={gds}",
           f"--netlist={schematic}", f"--run_dir={d}", f"--topcell={top}"]
    if deep:
        cmd.append("--run_mode=deep")
    out = d / "run_lvs.out"
    # a KLayout crash (no verdict written) is run again, at most kit.CRASH_ATTEMPTS runs
    for attempt in range(1, kit.CRASH_ATTEMPTS + 1):
        rc = run_tool(cmd, d, kit.env(), TIMEOUT_S, out, f"KLayout LVS of {top}")
        if rc == 0 or not kit.klayout_crashed(out.read_text(errors="replace")) \
                or attempt == kit.CRASH_ATTEMPTS:
            break
        out.rename(d / f"run_lvs.crash{attempt}.out")
    base = gds.name.split(".")[0]                   # run_lvs.py names its files so
    log, db = d / f"{base}.log", d / f"{base}.lvsdb"
    if rc != 0:
        tail = out.read_text(errors="replace")[-2000:] if out.is_file() else ""
        raise ReportError(f"KLayout LVS of {top} exited {rc} (see {out}):\n{tail}")
    ok, details = read_reports(log, db, top)
    return ok, details, db


def read_reports(log: Path, lvsdb: Path, top: str) -> tuple[bool, list[str]]:
    """The verdict of one deck run: the log AND the .lvsdb must both say match."""
    log_ok, log_details = read_log(log)
    db_ok, db_details = read_lvsdb(lvsdb, top)
    details = list(log_details) + db_details
    if log_ok and not db_ok:
        details.insert(0, "log says match but the .lvsdb has mismatches")
    if db_ok and not log_ok:
        details.insert(0, "the .lvsdb has no mismatch but the log says no match")
    return log_ok and db_ok, details


def run(gds, top: str, schematic, run, ports: Sequence[str] | None = None,
        layout_spice=None) -> LvsResult:
    """KLayout LVS of cell `top` of `gds` against `schematic` (SPICE/CDL), in
    run folder `run`: the kit deck on the cell itself, and the port-order
    wrapper comparison. match only if both match."""
    gds, schematic, run = Path(gds).resolve(), Path(schematic).resolve(), Path(run).resolve()
    for p in (gds, schematic):
        if not p.is_file():
            raise EtileError(f"KLayout LVS input missing: {p}")
    run.mkdir(parents=True, exist_ok=True)
    order = layout_port_order(top, ports, layout_spice)

    wdir = run / "klayout_ports_in"
    if wdir.exists():
        shutil.rmtree(wdir)
    wdir.mkdir()
    sch_text = schematic.read_text()
    sch_ports = subckt_ports(sch_text, top, str(schematic))
    subs = substrate_ports(sch_text, top)
    wgds = write_wrapper_gds(gds, top, order, wdir / f"{top}{WRAP_SUFFIX}.gds", unlabelled=subs)
    wsch = wdir / f"{top}{WRAP_SUFFIX}.cdl"
    wsch.write_text(wrapper_netlist(sch_text, top, sch_ports, str(schematic), internal=subs))
    direct_sch = schematic
    notes = []
    if subs:
        # the kit deck cannot name the substrate (40/25 text is not connected),
        # so the cell-alone run sees substrate ports as internal nets; the
        # wrapper run still checks their position and their devices
        direct_sch = wdir / f"{top}.cell.cdl"
        direct_sch.write_text(drop_ports(sch_text, top, subs))
        notes.append(f"cell: substrate port(s) {subs} made internal for the cell-alone run "
                     "(no layout label can name the substrate)")

    with ThreadPoolExecutor(2) as ex:
        f1 = ex.submit(_run_deck, gds, top, direct_sch, run / "klayout", False)
        f2 = ex.submit(_run_deck, wgds, top + WRAP_SUFFIX, wsch, run / "klayout_ports", True)
        ok1, det1, db1 = f1.result()
        ok2, det2, db2 = f2.result()
    details = notes + [f"cell: {d}" for d in det1] + [f"port order: {d}" for d in det2]
    if len(order) != len(sch_ports):
        details.append(f"port order: layout has {len(order)} ports {order}, "
                       f"schematic .subckt has {len(sch_ports)} {sch_ports}")
    details.append(f"port order compared: layout {order} / schematic {sch_ports}")
    return LvsResult(match=ok1 and ok2, details=details, report=db1,
                     reports={"cell": db1, "ports": db2}, tool="klayout")
