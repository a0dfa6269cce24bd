"""What both LVS steps share: the result object, SPICE .subckt lines, the
port-order wrappers and running a tool with a time limit.

Port order. Both LVS tools match top-level ports by name, so a schematic
whose .subckt line lists two ports in the wrong order passes a plain run.
Each LVS step here therefore runs a second comparison on wrappers: a cell
<top>__ports whose ports are P1..Pn and which holds one instance of <top>
connected by position. The schematic wrapper takes its positions from the
schematic's .subckt line; the layout wrapper takes them from the layout's
own port order (Magic's extracted .subckt line, or the ordered port list the
layout generator declares). A swap in either order leaves P1 on another net
in one wrapper than in the other, and the wrapper comparison fails.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import EtileError, ReportError
from .netlist import logical_lines

WRAP_SUFFIX = "__ports"


@dataclass
class LvsResult:
    """Verdict of one LVS step. match is True only when every comparison the
    step ran was read from a complete report and said match."""
    match: bool
    details: list[str] = field(default_factory=list)
    report: Path | None = None                       # the main report
    reports: dict[str, Path] = field(default_factory=dict)
    tool: str = ""

    def __bool__(self) -> bool:          # so that `assert run(...)` reads naturally
        return self.match


def subckt_ports(text: str, cell: str, source: str = "<netlist>") -> list[str]:
    """The ports of .subckt `cell` (name matched without case), in order."""
    found = None
    for line in logical_lines(text):
        toks = line.split()
        if toks[0].lower() == ".subckt" and len(toks) >= 2 and toks[1].lower() == cell.lower():
            if found is not None:
                raise EtileError(f"{source}: .subckt {cell} defined twice")
            found = []
            for t in toks[2:]:
                if "=" in t or t.lower() == "params:":
                    break              # parameters follow the ports
                found.append(t)
    if found is None:
        raise EtileError(f"{source}: no .subckt {cell}")
    return found


TAPS = {"ptap1", "ntap1"}


def substrate_ports(text: str, cell: str) -> list[str]:
    """Ports of .subckt `cell` that are the well/substrate node (second node)
    of a tap line (R.. TIE SUB ptap1|ntap1): no layout label can name them."""
    ports = subckt_ports(text, cell)
    inside, found = False, []
    for line in logical_lines(text):
        toks = line.split()
        low = toks[0].lower()
        if low == ".subckt":
            inside = len(toks) > 1 and toks[1].lower() == cell.lower()
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside and toks[0][0].upper() == "R" and len(toks) >= 4 and toks[3].lower() in TAPS:
            if toks[2] in ports and toks[2] not in found:
                found.append(toks[2])
    return found


def drop_ports(text: str, cell: str, drop: list[str]) -> str:
    """`text` with ports `drop` removed from the .subckt line of `cell` (they
    become internal nets of the cell)."""
    out = []
    for line in text.splitlines():
        toks = line.split()
        if (len(toks) > 1 and toks[0].lower() == ".subckt" and toks[1].lower() == cell.lower()):
            line = " ".join(t for t in toks if t not in drop or t == toks[1])
        out.append(line)
    return "\n".join(out) + "\n"


def _strip_end(text: str) -> str:
    """The netlist without a bare '.end' line (which would stop a reader early)."""
    return "\n".join(l for l in text.splitlines() if not re.match(r"^\s*\.end\s*$", l, re.I)) + "\n"


def wrapper_netlist(text: str, cell: str, ports: list[str], source: str = "<netlist>",
                    number: dict[str, int] | None = None, internal=()) -> str:
    """`text` followed by <cell>__ports, which instantiates `cell` by position.

    `ports` are the cell's ports in the order of its own .subckt line. Port p
    is connected to wrapper port P<number[p]> (default: its position in
    `ports`), or to an internal net when p is in `internal` (substrate ports,
    which the layout cannot label)."""
    if not ports:
        raise EtileError(f"{source}: .subckt {cell} has no ports; port order cannot be checked")
    number = number or {p: i for i, p in enumerate(ports, 1)}
    nodes = [f"etile_internal_{p}" if p in internal else f"P{number[p]}" for p in ports]
    pins = sorted({number[p] for p in ports if p not in internal})
    w = cell + WRAP_SUFFIX
    return (
        _strip_end(text)
        + f"\n* etile port-order wrapper of {cell}: "
        + " ".join(f"{p}=P{number[p]}" if p not in internal else f"{p}=internal" for p in ports) + "\n"
        + f".subckt {w} {' '.join(f'P{i}' for i in pins)}\n"
        + f"Xetile_ports {' '.join(nodes)} {cell}\n"
        + f".ends {w}\n.end\n"
    )


def run_tool(cmd: list[str], cwd: Path, env: dict, timeout: float, log: Path, what: str) -> int:
    """Run cmd, stdout and stderr to `log`; a time-out or a tool that cannot
    start is a ReportError (never a pass). Returns the exit code."""
    try:
        with open(log, "w") as f:
            p = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT,
                               timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise ReportError(f"{what}: timed out after {timeout:.0f} s (log {log})") from e
    except OSError as e:
        raise ReportError(f"{what}: could not start {cmd[0]}: {e}") from e
    return p.returncode
