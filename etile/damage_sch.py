"""Schematic-side damage for the LVS proofs: text transforms of a schematic.

Each function takes the schematic text and returns a damaged copy's text;
the caller writes it into a run folder. Nothing here is a switch of the
product flow. Each raises EtileError when the thing to damage is not there,
so a damage test can never pass by damaging nothing.

Factors (see etile/lvs_klayout.py and etile/lvs_netgen.py for the measured
tolerances):
  KLAYOUT_PAST      1.01: the kit deck compares W/L exactly (2e-7 relative
                    passed, 2e-6 failed), so +1 % is far past.
  netgen_factor(k)  the factor whose netgen delta 2|a-b|/(a+b) is k times the
                    kit setup's resistor tolerance (read from the setup;
                    1 %): k=1.05 -> 1.010553 (delta 1.05 %, must fail),
                    k=0.95 -> 1.009545 (delta 0.95 %, must pass). For rsil and
                    rppd w, l; npn13G2 le/we are compared exactly by netgen
                    when the layout is circuit 1, so any change fails there.
"""
from __future__ import annotations

import re

from . import EtileError
from .netlist import parse_number

KLAYOUT_PAST = 1.01
def netgen_resistor_tolerance() -> float:
    """The rsil/rppd l and w tolerance of the kit's netgen setup (process.netgen_setup),
    read from its `property ... tolerance {l X} {w Y}` line for the resistor devices."""
    from . import kit
    setup = kit.kit_file("netgen_setup")
    text = setup.read_text()
    i = text.find("lappend devices rsil")
    m = re.search(r"tolerance\s+\{l\s+([0-9.]+)\}\s+\{w\s+([0-9.]+)\}", text[i:]) if i >= 0 else None
    if not m:
        raise EtileError(f"{setup}: no l/w tolerance found for rsil")
    return min(float(m.group(1)), float(m.group(2)))


def netgen_factor(k: float, tol: float | None = None) -> float:
    """Factor f with 2(f-1)/(f+1) = k*tol (tol: the kit setup's resistor tolerance)."""
    d = k * (netgen_resistor_tolerance() if tol is None else tol)
    return (1 + d / 2) / (1 - d / 2)


def _lines(text: str) -> list[str]:
    return text.splitlines()


def _logical_span(lines: list[str], i: int) -> int:
    """Index one past the last continuation line of the line at i."""
    j = i + 1
    while j < len(lines) and lines[j].lstrip().startswith("+"):
        j += 1
    return j


def _join(text: str, nl: bool) -> str:
    return text + ("\n" if nl else "")


def swap_ports(text: str, a: str, b: str, cell: str | None = None) -> str:
    """Swap ports a and b on the .subckt line (of `cell`, or of the only
    .subckt). Device lines are not touched."""
    lines = _lines(text)
    heads = [i for i, l in enumerate(lines) if l.strip().lower().startswith(".subckt")
             and (cell is None or l.split()[1].lower() == cell.lower())]
    if len(heads) != 1:
        raise EtileError(f"swap_ports: {len(heads)} .subckt lines match cell {cell!r}")
    i = heads[0]
    j = _logical_span(lines, i)
    toks = " ".join(l.strip().lstrip("+") for l in lines[i:j]).split()
    ports = []
    for t in toks[2:]:
        if "=" in t:
            break
        ports.append(t)
    if a not in ports or b not in ports or a == b:
        raise EtileError(f"swap_ports: {a!r} and {b!r} are not two ports of {toks[1]} {ports}")
    ia, ib = toks.index(a, 2), toks.index(b, 2)
    toks[ia], toks[ib] = toks[ib], toks[ia]
    lines[i:j] = [" ".join(toks)]
    return _join("\n".join(lines), text.endswith("\n"))


def _device_line(lines: list[str], device: str) -> tuple[int, int, list[str]]:
    hits = [i for i, l in enumerate(lines) if l.split() and l.split()[0] == device]
    if len(hits) != 1:
        raise EtileError(f"{len(hits)} lines for device {device!r}")
    i = hits[0]
    j = _logical_span(lines, i)
    joined = " ".join(l.strip().lstrip("+") for l in lines[i:j])
    joined = re.sub(r"\s*=\s*", "=", joined)
    return i, j, joined.split()


def _param_index(toks: list[str], param: str) -> int | None:
    for k, t in enumerate(toks):
        if "=" in t and t.split("=", 1)[0].lower() == param.lower():
            return k
    return None


def scale_param(text: str, device: str, param: str, factor: float) -> str:
    """Multiply parameter `param` (w, l, le, we ...) of instance `device` by factor."""
    lines = _lines(text)
    i, j, toks = _device_line(lines, device)
    k = _param_index(toks, param)
    if k is None:
        raise EtileError(f"scale_param: {device} has no parameter {param}")
    key, val = toks[k].split("=", 1)
    new = parse_number(val) * factor
    toks[k] = f"{key}={new:.9g}"
    lines[i:j] = [" ".join(toks)]
    return _join("\n".join(lines), text.endswith("\n"))


def set_nx(text: str, device: str, nx: int) -> str:
    """Set Nx of npn13G2 instance `device` (added when absent)."""
    if int(nx) != nx or nx < 1:
        raise EtileError(f"set_nx: Nx must be a positive integer, not {nx!r}")
    lines = _lines(text)
    i, j, toks = _device_line(lines, device)
    if not any(t.lower() == "npn13g2" for t in toks):
        raise EtileError(f"set_nx: {device} is not an npn13G2")
    k = _param_index(toks, "Nx")
    if k is None:
        toks.append(f"Nx={int(nx)}")
    else:
        old = toks[k].split("=", 1)[1]
        if str(old) == str(int(nx)):
            raise EtileError(f"set_nx: {device} already has Nx={old}; that is no damage")
        toks[k] = f"{toks[k].split('=', 1)[0]}={int(nx)}"
    lines[i:j] = [" ".join(toks)]
    return _join("\n".join(lines), text.endswith("\n"))
