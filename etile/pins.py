"""Each LEF pin's DIRECTION and USE, judged against what the cell is.

A placer and router take a cell's pins from its LEF: an output declared INPUT
is an input to them, a rail declared USE SIGNAL is routed as a signal. The
LEF writer takes the directions from the table PIN_DIRECTIONS of the cell
source; this module never reads that table. It judges a LEF's MACRO against
the cell's other views, read afresh:

  rails and tracks  the template's (etile.template.RAILS: VEE the 0 V rail,
                    USE GROUND; VCC, VT and the bias track VB, USE POWER),
                    DIRECTION INOUT. The LEF's own geometry is read as a
                    second witness: a pin with a PORT rectangle over the
                    macro's full width is a rail or track that abuts, USE
                    GROUND where that rectangle holds the bottom edge (y = 0,
                    where the template puts VEE) and USE POWER elsewhere; a
                    rail of the template must have such a rectangle.
  signal pins       USE SIGNAL, and the DIRECTION of the port in the cell's
                    Verilog model cells/<cell>/<cell>.v where the cell has one
                    (`input wire A` INPUT, `output wire Y` OUTPUT; a cell
                    the specification lists as logic or sequential must
                    have one), and the
                    port's role in the hand-written schematic
                    cells/<cell>/<cell>.spice in every cell (schematic_role).
                    The pins are the model's ports and the schematic's ports
                    but the substrate (SUB), no more and no fewer.

problems() lists every disagreement, each naming the pin, what the LEF says
and what the cell's views say; an empty list is a pass. A model or schematic
that cannot be read, or a port list not written as the ANSI header this
reader knows, is a ReportError naming the file. A signal pin whose role the
schematic does not decide is a problem, never a pass.

    python -m etile.pins <lef>...

judges every MACRO of each LEF against cells/<macro>/ (or ETILE_CELLS):
one line a problem, exit 1 on any, exit 2 on bad input.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from . import EtileError, ReportError, cells_root
from . import lef as lefmod
from . import netlist, spec
from .template import RAILS

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
RAIL_DIRECTION = "INOUT"
SIGNAL_USE = "SIGNAL"

_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_PORT = re.compile(r"(?:(input|output|inout)\s+)?(?:(?:wire|reg|logic|tri)\s+)?(?:signed\s+)?"
                   r"(\[[^\]]*\]\s*)?([A-Za-z_][A-Za-z0-9_$]*)")


def model_directions(path: Path, module: str) -> dict[str, str]:
    """{port: INPUT | OUTPUT | INOUT} of `module` in the Verilog file path,
    read from its ANSI port list (`module m (input wire A, output wire Y);`).
    A missing file or module, a port list of bare names (directions in the
    body), a vector port or a declaration not understood is a ReportError."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"Verilog model not found: {path}")
    text = _COMMENT.sub(" ", path.read_text())
    m = re.search(rf"\bmodule\s+{re.escape(module)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not m:
        raise ReportError(f"{path}: no module {module} with a port list")
    out: dict[str, str] = {}
    cur = None
    for item in (s.strip() for s in m.group(1).split(",")):
        pm = _PORT.fullmatch(item)
        if not pm:
            raise ReportError(f"{path}: port declaration of {module} not understood: {item!r}")
        if pm.group(1):
            cur = DIRECTIONS[pm.group(1)]
        elif cur is None:
            raise ReportError(f"{path}: port {pm.group(3)} of {module} has no direction in the port list "
                              f"(only ANSI port lists are read)")
        if pm.group(2):
            raise ReportError(f"{path}: port {pm.group(3)} of {module} is a vector; LEF pins are read bit by bit "
                              f"and no cell has a vector port")
        if pm.group(3) in out:
            raise ReportError(f"{path}: port {pm.group(3)} of {module} declared twice")
        out[pm.group(3)] = cur
    return out


def _is_diode(d: netlist.Device) -> bool:
    return d.kind == "npn" and d.nodes[0].lower() == d.nodes[1].lower()


def schematic_role(sub: netlist.Subckt, port: str) -> tuple[str | None, str]:
    """(OUTPUT | INPUT | None, the terminals read) of a port of the schematic.

    A terminal drives the net when it is an npn13G2's emitter, or its
    collector where the collector is not also its base. A terminal only loads
    the net when it is an npn13G2's base, or the collector-base node (the
    anode) of a diode-connected npn13G2. A resistor, tie, capacitor or
    instance terminal is neither. The port is OUTPUT when any terminal on it
    drives it, INPUT when none does and one loads it, and undecided (None)
    otherwise."""
    drives, loads, other = [], [], []
    for d in sub.devices:
        for i, n in enumerate(d.nodes):
            if n.lower() != port.lower():
                continue
            if d.kind == "npn" and i < 3:
                if _is_diode(d) and i < 2:
                    loads.append(f"{d.name} anode (C=B)")
                elif i == 1:
                    loads.append(f"{d.name} base")
                else:
                    drives.append(f"{d.name} {'collector' if i == 0 else 'emitter'}")
            else:
                other.append(f"{d.name} ({d.kind} terminal {i + 1})")
    if drives:
        return "OUTPUT", "driven by " + ", ".join(drives)
    if loads:
        return "INPUT", "only " + ", ".join(loads) + (" and " + ", ".join(other) if other else "")
    return None, ("on " + ", ".join(other)) if other else "on no device"


def _full_width_rects(pin: lefmod.Pin, width: float) -> list[tuple[float, float, float, float]]:
    return [r for _, r in pin.rects if abs(r[0]) < 1e-6 and abs(r[2] - width) < 1e-6]


def _geometric_use(pin: lefmod.Pin, width: float) -> str | None:
    """USE GROUND or POWER for a pin that spans the macro's width (GROUND where
    that span holds y = 0), None for any other pin."""
    full = _full_width_rects(pin, width)
    if not full:
        return None
    return "GROUND" if any(r[1] <= 1e-6 and r[3] >= -1e-6 for r in full) else "POWER"


def problems(mac: lefmod.Macro, cell: str | None = None, root: Path | None = None) -> list[str]:
    """Every pin of mac whose DIRECTION or USE disagrees with the cell's
    template rails, Verilog model (where there is one) and schematic; the
    pins missing or extra against them. Named `cell` (default: the macro's
    name) under root (default: cells_root())."""
    cell = cell or mac.name
    folder = Path(root or cells_root()) / cell
    sub, sch = netlist.cell_schematic(cell, folder.parent)
    vfile = folder / f"{cell}.v"
    kind = spec.cell_kinds().get(cell)
    if kind in spec.LOGIC_KINDS and not vfile.is_file():
        raise ReportError(f"Verilog model missing: {vfile} (the specification's section cells lists {cell} "
                          f"as {kind}, and such a cell's pins are judged against its model)")
    model = model_directions(vfile, cell) if vfile.is_file() else None
    width = mac.size[0]
    probs: list[str] = []
    sch_ports = [p for p in sub.ports if p.lower() not in netlist.SUB_ALIASES]
    for p in sch_ports:
        if p not in mac.pins:
            probs.append(f"schematic port {p} of {sch.name} has no LEF pin")
    for p in (model or {}):
        if p not in mac.pins:
            probs.append(f"model port {p} ({model[p]} in {vfile.name}) has no LEF pin")
    for name in sorted(mac.pins):
        pin = mac.pins[name]
        said = f"LEF says DIRECTION {pin.direction or '(none)'}, USE {pin.use or '(none)'}"
        geo = _geometric_use(pin, width)
        if name not in sub.ports:
            probs.append(f"pin {name} is not a port of the schematic {sch.name}")
        if name in RAILS or geo is not None:
            want_use = RAILS.get(name)
            if want_use is None:
                probs.append(f"pin {name} spans the cell's full width, as a rail or track does, but is not a rail "
                             f"of the template ({', '.join(RAILS)}); {said}")
                want_use = geo
            elif geo is None:
                probs.append(f"pin {name}: a rail of the template, but no PORT rectangle spans the cell's width "
                             f"0 .. {width:.3f}")
            elif geo != want_use:
                probs.append(f"pin {name}: the template makes it USE {want_use}, but its full-width PORT rectangle "
                             f"{'holds' if geo == 'GROUND' else 'does not hold'} the bottom edge y = 0 (USE {geo})")
            what = "a rail of the template" if name in RAILS else "a rail or track over the full width"
            if pin.use != want_use:
                probs.append(f"pin {name}: USE {pin.use or '(none)'}; {what} is USE {want_use}")
            if pin.direction != RAIL_DIRECTION:
                probs.append(f"pin {name}: DIRECTION {pin.direction or '(none)'}; {what} is DIRECTION {RAIL_DIRECTION}")
            if model is not None and name in model:
                probs.append(f"pin {name}: a rail of the template is a port of the model {vfile.name} "
                             f"(the models leave the supplies out)")
            continue
        if pin.use != SIGNAL_USE:
            probs.append(f"pin {name}: USE {pin.use or '(none)'}; a signal pin (not a rail of the template) is "
                         f"USE {SIGNAL_USE}")
        if name not in sub.ports:
            role, why = None, "not in the schematic"
        else:
            role, why = schematic_role(sub, name)
            if role is None:
                probs.append(f"pin {name}: the schematic {sch.name} does not decide its direction ({why}); "
                             f"{said}")
            elif pin.direction != role:
                probs.append(f"pin {name}: DIRECTION {pin.direction or '(none)'}; the schematic {sch.name} makes it "
                             f"{role} ({why})")
        if model is not None:
            if name not in model:
                probs.append(f"pin {name} is not a port of the model {vfile.name}")
            elif pin.direction != model[name]:
                probs.append(f"pin {name}: DIRECTION {pin.direction or '(none)'}; the model {vfile.name} "
                             f"declares it {model[name].lower()}")
            if name in model and role is not None and model[name] != role:
                probs.append(f"pin {name}: the model {vfile.name} declares it {model[name].lower()}, but the "
                             f"schematic {sch.name} makes it {role}")
    return probs


def check_file(path: Path, root: Path | None = None) -> list[str]:
    """problems() of every MACRO of the LEF file, each line led by the macro's name."""
    out = []
    for name, mac in lefmod.parse(path).items():
        out += [f"{name}: {p}" for p in problems(mac, name, root)]
    return out


def main(argv: list[str] | None = None) -> int:
    from .cli import judge_files
    return judge_files("etile.pins", argv, lambda f: (check_file(f), "every pin's DIRECTION and USE agree with the "
                                                      "cell's template rails, model and schematic"))


if __name__ == "__main__":
    sys.exit(main())
