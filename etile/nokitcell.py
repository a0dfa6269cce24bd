"""ci.no_kit_cell: no cell of ours equals a cell of the kit's libraries.

For every cell in our GDS and every cell in the kit's libs.ref GDS files, the
layers Activ (1/0), GatPoly (5/0) and Metal1 (8/0) are flattened and moved so
that their joint bounding box starts at the origin. Our cell is tried in all
eight orientations; a kit cell whose three layers XOR to nothing against one
of them is a copy, whatever its name.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import EtileError
from . import kit

LAYERS = ((1, 0), (5, 0), (8, 0))   # Activ, GatPoly, Metal1
ORIENTS = [kdb.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]


def kit_gds_files(kit_name: str | None = None) -> list[Path]:
    files = sorted((kit.kit_root(kit_name) / "libs.ref").glob("*/gds/*.gds"))
    if not files:
        raise EtileError(f"no GDS libraries found under {kit.kit_root(kit_name) / 'libs.ref'}")
    return files


def _sig(ly: kdb.Layout, cell: kdb.Cell, trans: kdb.Trans = kdb.Trans()):
    regs = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        regs.append(r.merged().transformed(trans))
    bb = kdb.Box()
    for r in regs:
        bb += r.bbox()
    if bb.empty():
        return None
    move = kdb.Trans(-bb.left, -bb.bottom)
    # scale to a common unit (nm) in case the two layouts' dbu differ
    k = ly.dbu / 0.001
    regs = [r.transformed(move) if abs(k - 1) < 1e-9 else r.transformed(move).transformed(kdb.ICplxTrans(k)) for r in regs]
    w, h = (bb.width() * k, bb.height() * k)
    return (round(w), round(h)), regs


def find_copies(gds: Path, tops: list[str] | None = None, kit_files: list[Path] | None = None) -> list[str]:
    """'ourcell = kitfile:kitcell' for every cell of gds named in tops (all cells
    when tops is None) that equals a kit cell. The device cells that the kit's
    SG13_dev PCells draw are the kit's own devices by design, so a cell's check
    names the cells we draw (the cell itself), not its PCell sub-cells."""
    gds = Path(gds)
    if not gds.is_file():
        raise EtileError(f"GDS not found: {gds}")
    ours = kdb.Layout()
    ours.read(str(gds))
    mine = {}
    cells = list(ours.each_cell()) if tops is None else [ours.cell(n) for n in tops]
    if any(c is None for c in cells):
        raise EtileError(f"{gds}: no cell named {[n for n, c in zip(tops, cells) if c is None]}")
    for c in cells:
        for t in ORIENTS:
            s = _sig(ours, c, t)
            if s:
                mine.setdefault(s[0], []).append((c.name, s[1]))
    hits = []
    for f in kit_files if kit_files is not None else kit_gds_files():
        ly = kdb.Layout()
        ly.read(str(f))
        k = ly.dbu / 0.001
        lis = [ly.find_layer(l, d) for l, d in LAYERS]
        for kc in ly.each_cell():
            bb = kdb.Box()
            for li in lis:
                if li is not None:
                    bb += kc.bbox_per_layer(li)
            if bb.empty() or (round(bb.width() * k), round(bb.height() * k)) not in mine:
                continue          # cheap test first: no cell of ours has this size
            s = _sig(ly, kc)
            if not s or s[0] not in mine:
                continue
            for name, regs in mine[s[0]]:
                if all((a ^ b).is_empty() for a, b in zip(regs, s[1])):
                    hit = f"{name} = {f.name}:{kc.name}"
                    if hit not in hits:
                        hits.append(hit)
    return hits
