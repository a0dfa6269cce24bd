"""LVS with netgen: Magic's extracted netlist against the hand-written schematic.

    netgen -batch lvs "<layout.spice> <top>" "<schematic>.netgen.spice <top>" tech/netgen_setup.tcl <report>

The layout netlist is always circuit 1. tech/netgen_setup.tcl sources the
kit's setup (specification process.netgen_setup) and then makes Nx of
npn13G2 an integer property that must be equal, for both circuits and with
the device name matched without case (Magic writes npn13g2).

Tolerances that apply (measured, layout first):
  * rsil/rppd w and l: the kit's 1 %, delta = 2|a-b|/(a+b). A factor of
    1.0095 on w passed, 1.0105 failed.
  * npn13G2 le and we: 0 % (exact). netgen takes the tolerance from circuit
    1's device class, and the kit sets it for 'npn13G2' only, which Magic's
    'npn13g2' is not; a 0.5 % le error fails. (With the schematic first the
    kit's 1 % would apply.) We keep the stricter 0 %; le/we have one legal
    value each anyway.
  * Nx: exact (our setup). Without it the kit setup lets a wrong Nx pass.

The schematic is written for both LVS tools (see etile/lvs_klayout.py); for
netgen a copy is rewritten into the run folder:
  * Q and three-node R lines of kit devices become X lines (netgen's SPICE
    reader takes neither a four-node Q nor a three-node R);
  * tap lines (ptap1, ntap1) are folded: their two nodes are joined and the
    line dropped, because Magic's default extraction makes no tap device and
    names the substrate after the tap's metal net.

Verdict: the report must end with "Final result: Circuits match uniquely."
and contain no "Property errors were found."; any other final result is a
mismatch, a missing report, one without a final result, a netgen exit code
other than 0, a time-out, or a run where our setup did not reach the npn
devices is a ReportError. A port-order wrapper comparison (see
etile/lvs_common.py) runs as well; match only if both comparisons match.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from . import REPO, EtileError, ReportError
from . import kit
from .lvs_common import LvsResult, WRAP_SUFFIX, run_tool, subckt_ports, wrapper_netlist

SETUP = REPO / "tech" / "netgen_setup.tcl"
TIMEOUT_S = 600.0

PASS_LINE = "Final result: Circuits match uniquely."
FAIL_FINALS = ("Final result: Netlists do not match.",
               "Final result: Top level cell failed pin matching.")
PROPERTY_ERRORS = "Property errors were found."

HBT = {"npn13g2"}
RES3 = {"rsil", "rppd", "rhigh"}
TAPS = {"ptap1", "ntap1"}


# --------------------------------------------------------------- report reading

def read_report(path: Path) -> tuple[bool, list[str]]:
    """(match, details) from a netgen LVS report."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"netgen report missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    finals = [l.strip() for l in lines if l.strip().startswith("Final result:")]
    if not finals:
        raise ReportError(f"netgen report {path} has no 'Final result:' line (truncated or crashed)")
    final = finals[-1]
    if final != PASS_LINE and final not in FAIL_FINALS:
        raise ReportError(f"netgen report {path}: final result not understood: {final!r}")
    prop = any(l.strip() == PROPERTY_ERRORS for l in lines)
    details: list[str] = []
    if final != PASS_LINE:
        details.append(final)
    if prop:
        details.append(PROPERTY_ERRORS)
    for l in lines:
        s = l.strip()
        if ("delta=" in s or "has no matching property" in s or "**Mismatch**" in s
                or s.startswith("Netlists do not match") or "disconnected node" in s):
            details.append(s)
    return final == PASS_LINE and not prop, details


# --------------------------------------------------------------- schematic for netgen

def _join_continuations(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + raw.lstrip()[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def _positional(toks: list[str]) -> list[str]:
    pos = []
    for t in toks:
        if "=" in t:
            break
        pos.append(t)
    return pos


def netgen_schematic(text: str, source: str = "<schematic>") -> tuple[str, list[str]]:
    """The schematic as netgen reads it, and notes on what was rewritten."""
    lines = _join_continuations(re.sub(r"\s*=\s*", "=", text))
    notes: list[str] = []
    out: list[str] = []
    block: list[str] | None = None        # lines of the current .subckt
    for line in lines + [""]:
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            if block is not None:
                raise EtileError(f"{source}: nested .subckt")
            block = [line]
            continue
        if block is None:
            out.append(line)
            continue
        block.append(line)
        if low.startswith(".ends"):
            out += _fold_block(block, source, notes)
            block = None
    if block is not None:
        raise EtileError(f"{source}: .subckt without .ends")
    return "\n".join(out).rstrip() + "\n", notes


def _fold_block(block: list[str], source: str, notes: list[str]) -> list[str]:
    head = block[0].split()
    cell, ports = head[1], _positional(head[2:])
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    body: list[tuple[str, list[str], list[str]] | str] = []   # (name, nodes, rest)
    for line in block[1:]:
        s = line.strip()
        if not s or s.startswith("*") or s.startswith("."):
            body.append(line)
            continue
        toks = s.split()
        name, letter = toks[0], toks[0][0].upper()
        pos = _positional(toks[1:])
        model = pos[-1].lower() if pos else ""
        params = toks[1 + len(pos):]
        if letter == "R" and model in TAPS:
            if len(pos) != 3:
                raise EtileError(f"{source}: {name}: {model} needs 2 nodes: {s!r}")
            tie, well = find(pos[0]), find(pos[1])
            if tie != well:
                if well in ports and tie in ports:
                    # a substrate port: Magic has no substrate apart from the
                    # tie net, so it leaves the port list (the port-order
                    # wrapper still counts its position)
                    ports = [q for q in ports if q != well]
                    notes.append(f"{cell}: substrate port {well} joined to port {tie} and "
                                 "dropped from the .subckt line")
                    keep, drop = tie, well
                else:
                    keep, drop = (well, tie) if (well in ports and tie not in ports) else (tie, well)
                parent[drop] = keep
            notes.append(f"{cell}: tap {name} ({model}) folded: {pos[1]} joined to {pos[0]}")
            continue
        if letter == "Q" and model in HBT:
            if len(pos) != 5:
                raise EtileError(f"{source}: {name}: npn13G2 needs C B E S: {s!r}")
            body.append(("X" + name, pos[:-1], pos[-1:] + params))
            continue
        if letter == "R" and model in RES3:
            if len(pos) != 4:
                raise EtileError(f"{source}: {name}: {model} needs A B SUB: {s!r}")
            body.append(("X" + name, pos[:-1], pos[-1:] + params))
            continue
        if letter in "XQ":
            n = len(pos) - 1
        elif letter in "RCLDVI":
            n = 2
        elif letter == "M":
            n = 4
        else:
            raise EtileError(f"{source}: device line not understood: {s!r}")
        if n < 1 or len(pos) < n:
            raise EtileError(f"{source}: device line not understood: {s!r}")
        body.append((name, pos[:n], toks[1 + n:]))
    out = [" ".join([".subckt", cell] + ports + head[2 + len(_positional(head[2:])):])]
    for b in body:
        if isinstance(b, str):
            out.append(b)
        else:
            name, nodes, rest = b
            out.append(" ".join([name] + [find(n) for n in nodes] + rest))
    return out


# --------------------------------------------------------------- running

def _setup_reached(stdout: Path, circuits_with_hbt: set[int]) -> bool:
    text = stdout.read_text(errors="replace") if stdout.is_file() else ""
    return all(re.search(rf"ETILE-SETUP: Nx of \S+ \(circuit{c}\)", text) for c in circuits_with_hbt)


def _has_hbt(text: str) -> bool:
    return re.search(r"(?im)^\s*[xq]\S*\s.*\bnpn13g2\b", text) is not None


def _compare(lay: Path, sch: Path, cell: str, d: Path, tag: str) -> tuple[bool, list[str], Path]:
    report = d / f"{tag}.report"
    stdout = d / f"{tag}.out"
    for p in (report, stdout):
        if p.exists():
            p.unlink()
    cmd = ["netgen", "-batch", "lvs", f"{lay} {cell}", f"{sch} {cell}", str(SETUP), str(report)]
    rc = run_tool(cmd, d, kit.env(), TIMEOUT_S, stdout, f"netgen LVS of {cell}")
    if rc != 0:
        raise ReportError(f"netgen LVS of {cell} exited {rc} (see {stdout})")
    if "ETILE-SETUP-ERROR" in stdout.read_text(errors="replace"):
        raise ReportError(f"netgen setup failed (see {stdout})")
    need = {i for i, p in ((1, lay), (2, sch)) if _has_hbt(p.read_text())}
    if not _setup_reached(stdout, need):
        raise ReportError(f"netgen: tech/netgen_setup.tcl did not reach the npn13G2 devices "
                          f"of circuit(s) {sorted(need)} (see {stdout}); the Nx check did not run")
    ok, details = read_report(report)
    return ok, details, report


def run(layout_spice, schematic, top: str, run, ports=None) -> LvsResult:
    """netgen LVS of cell `top`: Magic's netlist `layout_spice` against
    `schematic`, in run folder `run`; plus the port-order wrapper comparison.

    The layout's port order is Magic's .subckt line, or `ports` (the cell's
    declared order, which may name substrate ports Magic does not write)."""
    kit.require_tools(("netgen",))
    lay, sch, run = Path(layout_spice).resolve(), Path(schematic).resolve(), Path(run).resolve()
    for p in (lay, sch, SETUP):
        if not p.is_file():
            raise EtileError(f"netgen LVS input missing: {p}")
    d = run / "netgen"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)

    lay_text = lay.read_text()
    lay_ports = subckt_ports(lay_text, top, str(lay))
    ref = list(ports) if ports else lay_ports
    stray = [p for p in lay_ports if p not in ref]
    if stray:
        raise EtileError(f"{lay}: port(s) {stray} of {top} are not in the port order {ref}")
    orig_text = sch.read_text()
    orig_ports = subckt_ports(orig_text, top, str(sch))
    sch_text, notes = netgen_schematic(orig_text, str(sch))
    sch_ports = subckt_ports(sch_text, top, str(sch))
    sch_n = d / f"{top}.netgen.spice"
    sch_n.write_text(sch_text)

    # wrapper port numbers: positions in each side's full order, so a dropped
    # substrate port still occupies its place
    lay_w = d / f"{top}{WRAP_SUFFIX}.layout.spice"
    sch_w = d / f"{top}{WRAP_SUFFIX}.schematic.spice"
    lay_w.write_text(wrapper_netlist(lay_text, top, lay_ports, str(lay),
                                     number={p: ref.index(p) + 1 for p in lay_ports}))
    sch_w.write_text(wrapper_netlist(sch_text, top, sch_ports, str(sch),
                                     number={p: orig_ports.index(p) + 1 for p in sch_ports}))

    ok1, det1, rep1 = _compare(lay, sch_n, top, d, "cell")
    ok2, det2, rep2 = _compare(lay_w, sch_w, top + WRAP_SUFFIX, d, "ports")
    details = ([f"schematic: {n}" for n in notes] + [f"cell: {x}" for x in det1]
               + [f"port order: {x}" for x in det2]
               + [f"port order compared: layout {ref} / schematic {orig_ports}"])
    return LvsResult(match=ok1 and ok2, details=details, report=rep1,
                     reports={"cell": rep1, "ports": rep2}, tool="netgen")
