"""LEF view of a cell, generated from its GDS, and the check that a LEF fits its GDS.

Generation reads the cell's prBoundary (189/0) for SIZE, the port labels
(text on <metal>/25, as the kit's KLayout LVS reads them) for pin names, and
the metal shape under each label for the pin's PORT rectangles. Every other
metal shape becomes OBS. The check reads a LEF back and proves: SIZE on the
template grid and equal to the prBoundary, every PORT rectangle lies on metal
of its layer, every pin's label lies inside one of its rectangles, and every
labelled port has a pin. Each pin's DIRECTION and USE are judged apart, by
etile.pins, against the cell's template rails, Verilog model and schematic;
the reader keeps a pin's missing DIRECTION or USE line as None for it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import EtileError, ReportError
from .rundir import write_atomic
from .template import RAILS, TEMPLATE

# Kit layer numbers (drawing datatype 0, pin 2, text 25) and LEF names.
METALS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
}
PR_BOUNDARY = (189, 0)
SITE = "etile_row"
# LEF values the reader takes (LEF 5.8 DIRECTION and USE); the writer writes
# INPUT, OUTPUT or INOUT, and SIGNAL, POWER or GROUND.
LEF_DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
LEF_USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}


def _um(v: float) -> str:
    s = f"{v:.3f}"
    return s


@dataclass
class Pin:
    name: str
    direction: str | None = "INOUT"     # None: the LEF read back has no DIRECTION line
    use: str | None = "SIGNAL"          # None: no USE line
    rects: list[tuple[str, tuple[float, float, float, float]]] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size: tuple[float, float]
    pins: dict[str, Pin]
    obs: list[tuple[str, tuple[float, float, float, float]]]


def _top(layout: kdb.Layout, top: str) -> kdb.Cell:
    c = layout.cell(top)
    if c is None:
        raise EtileError(f"GDS has no cell {top}")
    return c


def _read(gds: Path) -> kdb.Layout:
    gds = Path(gds)
    if not gds.is_file():
        raise EtileError(f"GDS not found: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def _region(ly, cell, layer, dt) -> kdb.Region:
    li = ly.find_layer(layer, dt)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


def labels(ly: kdb.Layout, cell: kdb.Cell) -> list[tuple[str, str, kdb.Point]]:
    """(text, metal name, position in dbu) of every port label on <metal>/25."""
    out = []
    for name, num in METALS.items():
        li = ly.find_layer(num, 25)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                out.append((t.string, name, kdb.Point(t.x, t.y)))
            it.next()
    return out


def _rects(region: kdb.Region, dbu: float) -> list[tuple[float, float, float, float]]:
    rs = []
    for poly in region.each():
        for tr in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = tr.bbox()
            rs.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(rs)


def macro_from_gds(gds: Path, top: str, directions: dict[str, str] | None = None) -> Macro:
    ly = _read(gds)
    cell = _top(ly, top)
    dbu = ly.dbu
    bnd = _region(ly, cell, *PR_BOUNDARY)
    if bnd.is_empty():
        raise EtileError(f"{gds}: cell {top} has no prBoundary {PR_BOUNDARY}")
    bb = bnd.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise EtileError(f"{gds}: prBoundary of {top} does not start at the origin: {bb}")
    pins: dict[str, Pin] = {}
    pin_shapes: dict[str, kdb.Region] = {m: kdb.Region() for m in METALS}
    metal = {m: _region(ly, cell, num, 0) for m, num in METALS.items()}
    for text, m, pt in labels(ly, cell):
        probe = kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        under = metal[m].interacting(probe)
        if under.is_empty():
            raise EtileError(f"{gds}: label {text} on {m} at {pt.x * dbu:.3f},{pt.y * dbu:.3f} is on no {m} shape")
        d = (directions or {}).get(text, "INOUT")
        p = pins.setdefault(text, Pin(text, d, RAILS.get(text, "SIGNAL")))
        for r in _rects(under, dbu):
            if (m, r) not in p.rects:
                p.rects.append((m, r))
        pin_shapes[m] += under
    obs = []
    for m in METALS:
        rest = metal[m] - pin_shapes[m].merged()
        obs += [(m, r) for r in _rects(rest, dbu)]
    return Macro(top, (bb.width() * dbu, bb.height() * dbu), pins, obs)


def render(macro: Macro) -> str:
    w, h = macro.size
    L = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY X ;",
        f"  SIZE {_um(TEMPLATE.site_w)} BY {_um(TEMPLATE.row_h)} ;",
        f"END {SITE}",
        "",
        f"MACRO {macro.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        f"  SIZE {_um(w)} BY {_um(h)} ;",
        "  SYMMETRY X ;",
        f"  SITE {SITE} ;",
    ]
    for name in sorted(macro.pins):
        p = macro.pins[name]
        L += [f"  PIN {name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.use in ("POWER", "GROUND"):
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        layer = None
        for m, r in p.rects:
            if m != layer:
                L.append(f"      LAYER {m} ;")
                layer = m
            L.append("        RECT " + " ".join(_um(v) for v in r) + " ;")
        L += ["    END", f"  END {name}"]
    if macro.obs:
        L.append("  OBS")
        layer = None
        for m, r in macro.obs:
            if m != layer:
                L.append(f"    LAYER {m} ;")
                layer = m
            L.append("      RECT " + " ".join(_um(v) for v in r) + " ;")
        L.append("  END")
    L += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(L)


def write(gds: Path, top: str, out: Path, directions: dict[str, str] | None = None) -> Path:
    return write_atomic(Path(out), render(macro_from_gds(gds, top, directions)))


# ---------------------------------------------------------------- reading back
_TOKEN = re.compile(r"\S+")


def parse(path: Path) -> dict[str, Macro]:
    """Read the subset of LEF that render() writes; anything else is a ReportError."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"LEF not found: {path}")
    lines = path.read_text().splitlines()
    macros: dict[str, Macro] = {}
    cur = pin = None
    in_port = in_obs = False
    layer = None
    ended = False
    for n, raw in enumerate(lines, 1):
        s = raw.strip()
        if not s:
            continue
        t = s.rstrip(";").split()
        k = t[0]
        try:
            if cur is None:
                if k == "MACRO":
                    cur = Macro(t[1], (0.0, 0.0), {}, [])
                elif k == "END" and len(t) > 1 and t[1] == "LIBRARY":
                    ended = True
                elif k in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "SITE", "CLASS",
                           "SYMMETRY", "SIZE", "END"):
                    pass
                else:
                    raise ValueError
            elif pin is not None:
                if k == "PORT":
                    in_port = True
                elif k == "LAYER" and in_port:
                    layer = t[1]
                elif k == "RECT" and in_port and layer:
                    pin.rects.append((layer, tuple(float(v) for v in t[1:5])))
                    if len(t) != 5:
                        raise ValueError
                elif k == "END" and len(t) == 1 and in_port:
                    in_port = False
                    layer = None
                elif k == "END" and len(t) == 2 and t[1] == pin.name:
                    cur.pins[pin.name] = pin
                    pin = None
                elif k == "DIRECTION":
                    if len(t) != 2 or t[1] not in LEF_DIRECTIONS or pin.direction is not None:
                        raise ValueError
                    pin.direction = t[1]
                elif k == "USE":
                    if len(t) != 2 or t[1] not in LEF_USES or pin.use is not None:
                        raise ValueError
                    pin.use = t[1]
                elif k == "SHAPE":
                    pass
                else:
                    raise ValueError
            elif in_obs:
                if k == "LAYER":
                    layer = t[1]
                elif k == "RECT" and layer and len(t) == 5:
                    cur.obs.append((layer, tuple(float(v) for v in t[1:5])))
                elif k == "END" and len(t) == 1:
                    in_obs = False
                    layer = None
                else:
                    raise ValueError
            else:
                if k == "SIZE":
                    if len(t) != 4 or t[2] != "BY":
                        raise ValueError
                    cur.size = (float(t[1]), float(t[3]))
                elif k == "PIN":
                    if len(t) != 2:
                        raise ValueError
                    pin = Pin(t[1], None, None)
                elif k == "OBS":
                    in_obs = True
                elif k == "END" and len(t) == 2 and t[1] == cur.name:
                    macros[cur.name] = cur
                    cur = None
                elif k in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE"):
                    pass
                else:
                    raise ValueError
        except (ValueError, IndexError):
            raise ReportError(f"{path}:{n}: LEF line not understood: {raw!r}") from None
    if cur is not None or pin is not None or not ended:
        raise ReportError(f"{path}: LEF is truncated (no END LIBRARY or an open MACRO/PIN)")
    if not macros:
        raise ReportError(f"{path}: LEF has no MACRO")
    return macros


def _on_grid(v: float, pitch: float) -> bool:
    q = v / pitch
    return abs(q - round(q)) < 1e-6


def check(lef: Path, gds: Path, top: str) -> list[str]:
    """Problems found between a LEF and its GDS; an empty list is a pass."""
    macros = parse(lef)
    if top not in macros:
        return [f"LEF {lef} has no MACRO {top}"]
    mac = macros[top]
    ly = _read(gds)
    cell = _top(ly, top)
    dbu = ly.dbu
    probs = []
    w, h = mac.size
    if not _on_grid(w, TEMPLATE.site_w):
        probs.append(f"SIZE width {w} is not a multiple of the site width {TEMPLATE.site_w}")
    if not _on_grid(h, TEMPLATE.row_h):
        probs.append(f"SIZE height {h} is not a multiple of the row height {TEMPLATE.row_h}")
    bnd = _region(ly, cell, *PR_BOUNDARY).bbox()
    if abs(bnd.width() * dbu - w) > dbu / 2 or abs(bnd.height() * dbu - h) > dbu / 2:
        probs.append(f"SIZE {w} x {h} differs from the prBoundary {bnd.width() * dbu} x {bnd.height() * dbu}")
    metal = {m: _region(ly, cell, num, 0) for m, num in METALS.items()}
    labs = labels(ly, cell)
    for name, pin in mac.pins.items():
        if not pin.rects:
            probs.append(f"pin {name} has no PORT rectangle")
        for m, r in pin.rects:
            if m not in METALS:
                probs.append(f"pin {name}: unknown layer {m}")
                continue
            box = kdb.Box(*(round(v / dbu) for v in r))
            if not (kdb.Region(box) - metal[m]).is_empty():
                probs.append(f"pin {name}: {m} RECT {r} is not on a {m} shape")
        mine = [(m, p) for t, m, p in labs if t == name]
        if not mine:
            probs.append(f"pin {name} has no label in the GDS")
        for m, p in mine:
            inside = any(lm == m and r[0] / dbu <= p.x <= r[2] / dbu and r[1] / dbu <= p.y <= r[3] / dbu
                         for lm, r in pin.rects)
            if not inside:
                probs.append(f"pin {name}: label on {m} at {p.x * dbu:.3f},{p.y * dbu:.3f} is outside its PORT rectangles")
    for t, m, p in labs:
        if t not in mac.pins:
            probs.append(f"GDS port label {t} on {m} has no LEF pin")
    return probs
