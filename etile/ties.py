"""Substrate ties along the VEE rail: the template's tie pitch, read from a layout.

The template (README, "Template") ties the substrate to VEE with ptap1 ties
under the VEE rail. The kit's deck does not check their spacing in these
cells: its LU.b measures from the N+ Activ of FETs (nact_fet in the deck's
latch-up table), and the cells hold npn13G2 and resistors only. So this
module reads the rule from the GDS (no tool runs, no cell source is read):

  tie       the kit's p+ tap as the deck derives it (ptap: Activ and pSD,
            outside NWell and PWell:block) whose net reaches a VEE label
            (text on TopMetal1) through Cont, Metal1 ... TopVia1, TopMetal1.
            A p+ tap with no Cont (the npn13G2's own ring) is no tie; a
            contacted one on another net is a miss.
  row       the outlines (prBoundary 189/0, one box per cell placed) with the
            same bottom and top; it spans from its leftmost outline's left
            edge to its rightmost one's right edge. Its VEE edge is the
            bottom or top edge that a VEE rail (TopMetal1 on a VEE net)
            covers over the row's whole length.
  the rule  every tie lies in some row's outline, under that row's VEE rail;
            in each row, sorted by centre x, neighbouring ties are at most
            TEMPLATE.tie_pitch apart, and the first and last tie lie at most
            half of it from the row's ends (so that cells abutted in any
            order, either way round, keep the pitch across the seam).
            TEMPLATE.tie_pitch is 20 um, the value of the deck's LU_b
            (tests/test_ties.py checks that it is no more).

check(gds, top) returns (misses, one line per row); no misses is the pass.
Each miss names the row, the two ties (centre x) or the row end and the
tie, and the distance. A missing or unreadable GDS or top cell, or a layout
with no outline, is an error (etile.EtileError) naming it, never a pass.

    python -m etile.ties <gds> [...]

judges each GDS's one top cell; prints each miss and exits 1 on any, 2 on
bad input.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import EtileError
from . import cell as cellmod
from .template import TEMPLATE

# The kit's layers read here, by the names the deck's layers_def.drc gives
# them (GDS layer, datatype); tests/test_ties.py reads them back from the deck.
DECK_LAYERS = {
    "activ_drw": (1, 0), "psd_drw": (14, 0), "nwell_drw": (31, 0), "pwell_block": (46, 21),
    "cont_drw": (6, 0), "metal1_drw": (8, 0), "via1_drw": (19, 0), "metal2_drw": (10, 0),
    "via2_drw": (29, 0), "metal3_drw": (30, 0), "via3_drw": (49, 0), "metal4_drw": (50, 0),
    "via4_drw": (66, 0), "metal5_drw": (67, 0), "topvia1_drw": (125, 0), "topmetal1_drw": (126, 0),
    "topmetal1_text": (126, 25),
}
# Cont up to TopMetal1, each layer joining the next (the tie's via stack to the rail).
STACK = ["cont_drw", "metal1_drw", "via1_drw", "metal2_drw", "via2_drw", "metal3_drw", "via3_drw",
         "metal4_drw", "via4_drw", "metal5_drw", "topvia1_drw", "topmetal1_drw"]
RAIL_NET = "VEE"


@dataclass
class Row:
    """A row of outlines (database units): its span and VEE edge, and the
    centres x of the ties under its VEE rail, left to right."""
    x1: int
    x2: int
    y1: int
    y2: int
    vee_y: int | None
    ties: list[float]


def _um(v: float, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def _nets(ly: kdb.Layout, top: kdb.Cell) -> tuple[kdb.Region, kdb.Region, kdb.Region]:
    """(ties, other contacted p+ taps, VEE rails), flat, in database units."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))

    def layer(name):
        return l2n.make_layer(ly.layer(*DECK_LAYERS[name]), name)

    # the deck's ptap: pactiv (activ_drw and psd_drw) in pwell (not nwell_drw, not pwell_block)
    ptap = (layer("activ_drw") & layer("psd_drw")) - layer("nwell_drw") - layer("pwell_block")
    l2n.register(ptap, "ptap")
    chain = [ptap] + [layer(n) for n in STACK]
    for a in chain:
        l2n.connect(a)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    text = l2n.make_text_layer(ly.layer(*DECK_LAYERS["topmetal1_text"]), "topmetal1_text")
    l2n.connect(chain[-1], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise EtileError(f"the netlist KLayout extracts from {top.name} has no circuit {top.name}")
    ties, rails = kdb.Region(), kdb.Region()
    for net in circuit.each_net():
        if RAIL_NET in (net.name or "").split(","):
            ties += l2n.shapes_of_net(net, ptap)
            rails += l2n.shapes_of_net(net, chain[-1])
    contacted = kdb.Region(list(ptap.interacting(chain[1]).each()))     # flat, as ties and rails are
    return ties.merged(), (contacted - ties).merged(), rails.merged()


def rows_of(ly: kdb.Layout, top: kdb.Cell) -> list[tuple[int, int, int, int]]:
    """The rows of outlines (x1, x2, y1, y2), lowest first, of top flattened
    (one box per cell placed); no outline is an error."""
    li = ly.find_layer(*cellmod.PR_BOUNDARY)
    boxes = [s.bbox() for s in top.shapes(li).each()] if li is not None else []
    if not boxes:
        raise EtileError(f"{top.name} has no outline on prBoundary {cellmod.PR_BOUNDARY}: its rows are unknown")
    spans: dict[tuple[int, int], list[kdb.Box]] = {}
    for b in boxes:
        spans.setdefault((b.bottom, b.top), []).append(b)
    return [(min(b.left for b in bs), max(b.right for b in bs), y1, y2)
            for (y1, y2), bs in sorted(spans.items())]


def _centre(p: kdb.Polygon) -> tuple[float, float]:
    """The centre of p's bounding box, in database units (not rounded)."""
    b = p.bbox()
    return (b.left + b.right) / 2, (b.bottom + b.top) / 2


def read(gds: Path, top: str) -> tuple[list[Row], list[str], float]:
    """(rows, misses, dbu) of top in gds, flattened: each row with the ties
    under its VEE rail; a miss for each contacted p+ tap not on a VEE net,
    each tie in no outline, and each tie in a row but not under its rail."""
    ly, cell = cellmod.read_top(gds, top)
    cell.flatten(-1, True)
    dbu = ly.dbu
    spans = rows_of(ly, cell)
    ties, strays, rails = _nets(ly, cell)

    def at(p: kdb.Polygon) -> str:
        x, y = _centre(p)
        return f"x {_um(x, dbu)} y {_um(y, dbu)}"

    misses = [f"a p+ tap with Cont at {at(p)} is not on a {RAIL_NET} net" for p in strays.each()]
    rows, loose = [], list(ties.each())
    for x1, x2, y1, y2 in spans:
        name = f"row y {_um(y1, dbu)}..{_um(y2, dbu)}"
        inside = [p for p in loose if x1 <= _centre(p)[0] <= x2 and y1 <= _centre(p)[1] < y2]
        loose = [p for p in loose if p not in inside]
        edges = [y for y in (y1, y2) if (kdb.Region(kdb.Box(x1, y - 1, x2, y + 1)) - rails).is_empty()]
        if len(edges) != 1:
            rows.append(Row(x1, x2, y1, y2, None, []))
            continue
        rail = rails.interacting(kdb.Region(kdb.Box(x1, edges[0] - 1, x2, edges[0] + 1)))
        under = [p for p in inside if (kdb.Region(p) - rail).is_empty()]
        misses += [f"{name}: the tie at {at(p)} is not under the row's {RAIL_NET} rail"
                   for p in inside if p not in under]
        rows.append(Row(x1, x2, y1, y2, edges[0], sorted(_centre(p)[0] for p in under)))
    misses += [f"the tie at {at(p)} lies in no cell outline" for p in loose]
    return rows, misses, dbu


@dataclass(frozen=True)
class Stretch:
    """A stretch of a row along its VEE rail, from a to b (database units,
    a centre may be half a unit): from the row's left end to its first tie
    ("left"), tie to tie ("gap"), the last tie to the row's right end
    ("right"), or end to end in a row without ties ("none"); limit its
    greatest length allowed (database units); dbu the unit in um."""
    a: float
    b: float
    kind: str
    limit: float
    dbu: float

    @property
    def length(self) -> float:
        """The length in um."""
        return (self.b - self.a) * self.dbu

    @property
    def over(self) -> bool:
        return self.b - self.a > self.limit

    def words(self) -> str:
        a, b, d = f"{self.a * self.dbu:.3f}", f"{self.b * self.dbu:.3f}", self.dbu
        if self.kind == "none":
            return f"no tie under the row's {RAIL_NET} rail between its ends (x {a} and {b})"
        what = {"left": f"the row's left end (x {a}) and the tie at x {b}",
                "gap": f"the ties at x {a} and {b}",
                "right": f"the tie at x {a} and the row's right end (x {b})"}[self.kind]
        return f"{what} are {self.length:.3f} apart, more than {self.limit * d:.3f}" if self.over else \
            f"{what} are {self.length:.3f} apart (limit {self.limit * d:.3f})"


def stretches(row: Row, dbu: float) -> list[Stretch]:
    """The row's stretches, left to right (Stretch); the limits are
    TEMPLATE.tie_pitch between ties and half of it at the row's ends."""
    pitch = round(TEMPLATE.tie_pitch / dbu)
    xs = row.ties
    if not xs:
        return [Stretch(row.x1, row.x2, "none", 0, dbu)]
    return ([Stretch(row.x1, xs[0], "left", pitch / 2, dbu)]
            + [Stretch(a, b, "gap", pitch, dbu) for a, b in zip(xs, xs[1:])]
            + [Stretch(xs[-1], row.x2, "right", pitch / 2, dbu)])


def greatest(items: list[Stretch]) -> Stretch | None:
    """The longest of items (the first of equals), or None."""
    return max(items, key=lambda s: s.b - s.a, default=None)


def check(gds: Path, top: str) -> tuple[list[str], list[str]]:
    """(misses, one line per row) of top in gds against the template's tie
    rule (the module's docstring); no misses is the pass."""
    rows, misses, dbu = read(gds, top)
    lines = []
    for r in rows:
        name = f"row y {_um(r.y1, dbu)}..{_um(r.y2, dbu)}"
        if r.vee_y is None:
            misses.append(f"{name}: a {RAIL_NET} rail (TopMetal1 on a {RAIL_NET} net) covers neither its bottom "
                          "nor its top edge over the row's length, or covers both: its ties are not judged")
            continue
        st = stretches(r, dbu)
        misses += [f"{name}: {s.words()}" + ("" if s.kind == "none" else
                   f" (TEMPLATE.tie_pitch {TEMPLATE.tie_pitch:.3f}"
                   + (")" if s.kind == "gap" else ", half of it at a row's end)")) for s in st if s.over]
        g = greatest([s for s in st if s.kind == "gap"])
        e = greatest([s for s in st if s.kind in ("left", "right")])
        lines.append(f"{name}: {len(r.ties)} ties under the {RAIL_NET} rail at y {_um(r.vee_y, dbu)}; "
                     + (f"greatest gap: {g.words()}; " if g else "no gap between ties; ")
                     + (f"longest end stretch: {e.words()}" if e else "no tie"))
    return misses, lines


def main(argv=None) -> int:
    from .abut import judge_main
    return judge_main(argv, "python -m etile.ties", "judge the substrate ties of a GDS against the template's "
                      "tie pitch", check, "ties within the pitch")


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.ties"))
