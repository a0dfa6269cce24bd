"""Is an abutment array abutting? The placement of the cells in an array's GDS, judged from their outlines.

A zero from the kit's DRC on an abutment array says something about the
cells side by side only if they are side by side. This module reads the
array's GDS (no tool runs) and judges where each instance of its top cell
lies, by each instance's outline: the bounding box of its cell's prBoundary
189/0 (etile.cell.outline), transformed by the instance's placement.

The array the sign-off builds (etile.cell.build_array: the cell 3 wide, 2
rows; etile.cell.build_pair_array: a b a over b a b) abuts when:

  composition  the instances fall into the expected rows (lowest first), each
               holding the expected cells left to right (cell.array_rows,
               cell.pair_rows); a row is the instances whose outlines'
               centres lie within half a row height of the row's first;
  placement    each instance is placed R0 in an even row and MX (mirrored
               about the x axis, KLayout's m0) in an odd row, magnification
               1: the second row mirrored so that it shares a rail;
  rows         neighbours in a row have the same outline bottom and top;
  abutment     in a row each outline's left edge is its left neighbour's
               right edge: no gap, no overlap;
  rail edge    each instance of row k+1 that lies over an instance of row k
               (their x spans overlap) has its outline's bottom on that
               one's top: the rows share the rail edge;
  row start    every row's leftmost outline starts where row 0's does;
  own shapes   the top cell draws no shapes of its own (an abutment array
               holds only the cells).

Coordinates are compared exactly, in database units: one unit (0.001 um in
the project's GDS) off is a miss. problems() returns one line per miss,
naming the instances ('<cell> [row r #c]', c from 0 at the left) and the gap
or overlap in um; an empty list is the pass. A missing or unreadable GDS, a
missing top cell, or an instance whose cell has no outline is an error
(etile.EtileError) naming it, never a pass.

    python -m etile.abut <array.gds> [...]

judges each GDS given, taking the expected rows from its top cell's name as
the sign-off names its arrays (<cell>_array: the cell's 3 x 2 array;
<a>_<b>_abut: the pair array of a and b); prints each miss and exits 1 on
any, 2 on bad input.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import EtileError
from . import cell as cellmod


@dataclass
class Placed:
    """One instance of the array's top cell: its cell's name, the outline
    placed (integer database units), and its placement."""
    cell: str
    box: kdb.Box
    trans: kdb.ICplxTrans
    label: str = ""

    @property
    def cy(self) -> float:
        return (self.box.bottom + self.box.top) / 2


def placed(gds: Path, top: str) -> tuple[float, list[Placed], list[str]]:
    """(database unit in um, every instance of top with its placed outline,
    the layers on which top draws shapes of its own). Instance arrays are
    taken apart into their members."""
    ly, cell = cellmod.read_top(gds, top)
    li = ly.find_layer(*cellmod.PR_BOUNDARY)
    out = []
    for inst in cell.each_inst():
        child = ly.cell(inst.cell_index)
        box = child.bbox_per_layer(li) if li is not None else kdb.Box()
        if box.empty():
            raise EtileError(f"{gds}: cell {child.name} (placed in {top}) has no outline on prBoundary "
                             f"{cellmod.PR_BOUNDARY[0]}/{cellmod.PR_BOUNDARY[1]}: its place cannot be judged")
        ci = inst.cell_inst
        trans = list(ci.each_cplx_trans()) if ci.is_complex() else \
            [kdb.ICplxTrans(t) for t in ci.each_trans()]
        for t in trans:
            out.append(Placed(child.name, box.transformed(t), t))
    own = [f"{ly.get_info(i).layer}/{ly.get_info(i).datatype}" for i in ly.layer_indexes()
           if not cell.shapes(i).is_empty()]
    return ly.dbu, out, own


def _rows(insts: list[Placed]) -> list[list[Placed]]:
    """The instances in rows, lowest first, each left to right: a row is the
    instances whose outline centres lie within half a row height of the
    centre of the row's first (lowest) instance."""
    rows: list[list[Placed]] = []
    for p in sorted(insts, key=lambda p: (p.cy, p.box.left)):
        if rows and abs(p.cy - rows[-1][0].cy) < min(p.box.height(), rows[-1][0].box.height()) / 2:
            rows[-1].append(p)
        else:
            rows.append([p])
    for r, row in enumerate(rows):
        row.sort(key=lambda p: (p.box.left, p.box.right))
        for c, p in enumerate(row):
            p.label = f"{p.cell} [row {r} #{c}]"
    return rows


def _orientation(t: kdb.ICplxTrans) -> str:
    """KLayout's name of a placement's rotation and mirror: r0, r90, ..., m0 (MX), m45, ..."""
    return t.to_s().split()[0]


def problems(gds: Path, top: str, expected: list[list[str]]) -> list[str]:
    """Every way the array `top` in `gds` fails to abut as the rows
    `expected` (cell names per row, lowest row first, left to right) say;
    empty when it abuts."""
    dbu, insts, own = placed(gds, top)

    def um(v: float) -> str:
        return f"{v * dbu:.3f}"

    probs = []
    if own:
        probs.append(f"{top} draws shapes of its own on layers {', '.join(own)}: an abutment array holds "
                     "only the cells")
    if not insts:
        return probs + [f"{top} places no cells"]
    rows = _rows(insts)
    got = [[p.cell for p in row] for row in rows]
    if len(rows) != len(expected):
        probs.append(f"{top} has {len(rows)} rows of cells ({' / '.join(' '.join(g) for g in got)}); "
                     f"the sign-off's array has {len(expected)} ({' / '.join(' '.join(e) for e in expected)})")
    for r, (g, e) in enumerate(zip(got, expected)):
        if g != e:
            probs.append(f"row {r} holds {' '.join(g)}; the sign-off's array holds {' '.join(e)} there")
    for r, row in enumerate(rows):
        want = "m0" if r % 2 else "r0"
        for p in row:
            o = _orientation(p.trans)
            if o != want or abs(p.trans.mag - 1) > 1e-12:
                probs.append(f"{p.label} is placed {o}{'' if p.trans.mag == 1 else f' magnified {p.trans.mag:g}'}; "
                             f"row {r} of the sign-off's array is {'mirrored (MX, m0)' if r % 2 else 'unmirrored (r0)'}"
                             ", magnification 1")
        for a, b in zip(row, row[1:]):
            if (a.box.bottom, a.box.top) != (b.box.bottom, b.box.top):
                probs.append(f"{a.label} (outline y {um(a.box.bottom)}..{um(a.box.top)}) and {b.label} "
                             f"(outline y {um(b.box.bottom)}..{um(b.box.top)}) are not in one row")
            gap = b.box.left - a.box.right
            if gap > 0:
                probs.append(f"{um(gap)} um gap between {a.label} (right edge x {um(a.box.right)}) and "
                             f"{b.label} (left edge x {um(b.box.left)})")
            elif gap < 0:
                probs.append(f"{a.label} (right edge x {um(a.box.right)}) and {b.label} (left edge x "
                             f"{um(b.box.left)}) overlap by {um(-gap)} um")
        if row[0].box.left != rows[0][0].box.left:
            probs.append(f"row {r} starts at x {um(row[0].box.left)} ({row[0].label}), row 0 at x "
                         f"{um(rows[0][0].box.left)} ({rows[0][0].label})")
    for lower, upper in zip(rows, rows[1:]):
        for b in upper:
            for a in lower:
                if min(a.box.right, b.box.right) <= max(a.box.left, b.box.left):
                    continue        # not over one another
                d = b.box.bottom - a.box.top
                if d > 0:
                    probs.append(f"{um(d)} um gap between the rows: {b.label}'s outline bottom y "
                                 f"{um(b.box.bottom)} above {a.label}'s top y {um(a.box.top)} (the rail edge "
                                 "is not shared)")
                elif d < 0:
                    probs.append(f"the rows overlap by {um(-d)} um: {b.label}'s outline bottom y "
                                 f"{um(b.box.bottom)} below {a.label}'s top y {um(a.box.top)} (the rail edge "
                                 "is not shared)")
    return probs


def expected_from_name(gds: Path, top: str) -> list[list[str]]:
    """The rows the sign-off builds for an array named `top`: '<cell>_array'
    (cell.array_rows) or '<a>_<b>_abut' (cell.pair_rows), a and b the cells
    the GDS places. Any other name is an error."""
    _, insts, _ = placed(gds, top)
    names = sorted({p.cell for p in insts})
    for a in names:
        if top == f"{a}_array":
            return cellmod.array_rows(a)
        for b in names:
            if b != a and top == f"{a}_{b}_abut":
                return cellmod.pair_rows(a, b)
    raise EtileError(f"{gds}: top cell {top} is named neither <cell>_array nor <a>_<b>_abut after the cells "
                     f"it places ({', '.join(names) or 'none'}): the expected rows are unknown")


def top_name(gds: Path) -> str:
    """The one top cell's name of gds; none or several is an error naming the file."""
    ly = cellmod.read_gds(gds)
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise EtileError(f"{gds} has {len(tops)} top cells ({', '.join(tops) or 'none'}): give an array's GDS")
    return tops[0]


def judge_main(argv, prog: str, description: str, judge, passed: str) -> int:
    """The command line of a judge of GDS files (python -m etile.abut,
    python -m etile.ties): judge(gds, top) -> (misses, lines) on each GDS
    given, top its one top cell; prints '<gds>: <top>: ' and `passed` or the
    number of misses, then each miss and line; exits 1 on any miss."""
    import argparse
    ap = argparse.ArgumentParser(prog=prog, description=description)
    ap.add_argument("gds", nargs="+", help="a GDS (its one top cell is judged)")
    a = ap.parse_args(argv)
    bad = 0
    for g in map(Path, a.gds):
        top = top_name(g)
        misses, lines = judge(g, top)
        print(f"{g}: {top}: " + (passed if not misses else f"{len(misses)} misses"))
        for m in misses + lines:
            print(f"  {m}")
        bad += bool(misses)
    return 1 if bad else 0


def main(argv=None) -> int:
    return judge_main(argv, "python -m etile.abut", "judge whether the cells of an abutment array's GDS abut",
                      lambda g, top: (problems(g, top, expected_from_name(g, top)), []), "abuts")


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.abut"))
