"""Signal pin stripes and differential pairs, judged against the template.

The README's template ("Signal pins") gives every signal pin a Metal2
vertical stripe TEMPLATE.pin_w wide centred on a Metal2 track (x = site_w / 2
+ k x site_w), kept TEMPLATE.pin_edge or more from the row edges, and makes
a differential signal a pair of such stripes TEMPLATE.pair_tracks tracks
apart. A router brings the two legs of a pair out of a cell together only
when their stripes lie side by side.

Two readers find the stripes; one rule judges them:

  lef_stripes   what a placer and router read: each signal pin's Metal2
                PORT rectangles, merged. A stripe is a maximal vertical run
                over which the pin's Metal2 covers the full pin_w band of
                one x position and that is exactly pin_w wide (no metal of
                the pin either side of the band) somewhere along the run;
                so a horizontal jog or a via pad on the stripe does not cut
                it, while a jog, a pad or a wide plate alone is no stripe.
  gds_stripes   the layout's pin shapes: each signal label on Metal2's text
                layer (10/25) and the pin-purpose box (10/2) that holds it;
                gds_problems also requires the GDS's signal labels to be
                the LEF's signal pins, neither more nor fewer.
  problems      for each signal pin (a pin that is not one of the template's
                rails, etile.template.RAILS): exactly one stripe, pin_w wide,
                centred on a track, pin_edge or more from both row edges.
                For each pair: a pin P with a pin P + "N" beside it (A/AN,
                D/DN, CLK/CLKN, Y/YN, D0/D0N, S/SN, Q/QN: the library's
                naming of a differential signal's true leg and complement).
                Their stripes must be pair_tracks tracks apart and side by
                side (their y spans overlap).

Each problem names the pin or the pair, the stripes' x and the distance.

    python -m etile.stripes <lef>...

judges every MACRO of each LEF: one line a problem, exit 1 on any, exit 2 on
a LEF that cannot be read.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from . import EtileError
from . import lef as lefmod
from .template import RAILS, TEMPLATE

LAYER = "Metal2"
COMPLEMENT = "N"          # the complement leg's name: the true leg's + "N"
_EPS = 1e-6
_NM = 1000                # the LEF's and the GDS's coordinates are whole nm


@dataclass(frozen=True)
class Stripe:
    x0: float
    x1: float
    y0: float
    y1: float

    @property
    def x(self) -> float:
        return round((self.x0 + self.x1) / 2, 4)

    def text(self) -> str:
        return f"x {self.x:.3f} (y {self.y0:.3f} .. {self.y1:.3f})"


def track_index(x: float) -> float:
    """x's place on the Metal2 tracks (x = site_w / 2 + k * site_w): k, a
    whole number on a track."""
    w = TEMPLATE.site_w
    return (x - w / 2) / w


def on_track(x: float) -> bool:
    k = track_index(x)
    return abs(k - round(k)) < 1e-4


def signal_pins(names) -> list[str]:
    return sorted(n for n in names if n not in RAILS)


def pairs(names) -> list[tuple[str, str]]:
    """(true leg, complement) of every differential signal among the signal
    pin names: P with P + COMPLEMENT."""
    sig = set(signal_pins(names))
    return [(p, p + COMPLEMENT) for p in sorted(sig) if p + COMPLEMENT in sig]


def _runs(rects: list[tuple[int, int, int, int]], w: int) -> list[tuple[int, int, int, int]]:
    """Stripes (x0, x1, y0, y1, in nm) of the union of rects: see the module
    docstring. Each horizontal slab between two rectangle edges is cut into
    the x intervals the union covers; a band of width w is covered where an
    interval holds it, and exact where an interval is it."""
    ys = sorted({r[1] for r in rects} | {r[3] for r in rects})
    slabs = []                                   # (y0, y1, [x intervals])
    for ya, yb in zip(ys, ys[1:]):
        iv = sorted((r[0], r[2]) for r in rects if r[1] <= ya and r[3] >= yb)
        merged: list[list[int]] = []
        for a, b in iv:
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        slabs.append((ya, yb, merged))
    # Band positions: every interval exactly w wide in some slab.
    xs = sorted({a for _, _, m in slabs for a, b in m if b - a == w})
    out = []

    def close(run):
        if run is not None and run[2] and run[1] - run[0] > w:
            out.append((x0, x0 + w, run[0], run[1]))

    for x0 in xs:
        run = None                               # [y0, y1, exact somewhere]
        for ya, yb, m in slabs:
            covered = any(a <= x0 and b >= x0 + w for a, b in m)
            exact = any(a == x0 and b == x0 + w for a, b in m)
            if covered and run is not None and run[1] == ya:
                run[1], run[2] = yb, run[2] or exact
            elif covered:
                close(run)
                run = [ya, yb, exact]
            else:
                close(run)
                run = None
        close(run)
    return out


def lef_stripes(mac: lefmod.Macro) -> dict[str, list[Stripe]]:
    """{signal pin: its stripes} of a LEF MACRO (its Metal2 PORT rectangles)."""
    w = round(TEMPLATE.pin_w * _NM)
    out = {}
    for name in signal_pins(mac.pins):
        rects = [tuple(round(v * _NM) for v in r) for layer, r in mac.pins[name].rects if layer == LAYER]
        out[name] = [Stripe(x0 / _NM, x1 / _NM, y0 / _NM, y1 / _NM) for x0, x1, y0, y1 in _runs(rects, w)]
    return out


def gds_stripes(gds: Path, top: str) -> dict[str, list[Stripe]]:
    """{signal pin: its pin-purpose boxes on Metal2 (10/2) that hold its
    label} of cell top in a GDS; a signal label on another layer gives no
    stripe (a problem for problems())."""
    import klayout.db as kdb
    ly = lefmod._read(gds)
    cell = lefmod._top(ly, top)
    dbu = ly.dbu
    li = ly.find_layer(lefmod.METALS[LAYER], 2)
    boxes = []
    if li is not None:
        for poly in kdb.Region(cell.begin_shapes_rec(li)).each():
            boxes.append(poly.bbox())
    out: dict[str, list[Stripe]] = {}
    for text, m, pt in lefmod.labels(ly, cell):
        if text in RAILS:
            continue
        got = out.setdefault(text, [])
        if m != LAYER:
            continue
        for b in boxes:
            if b.contains(pt):
                s = Stripe(b.left * dbu, b.right * dbu, b.bottom * dbu, b.top * dbu)
                if s not in got:
                    got.append(s)
    return out


def problems(stripes: dict[str, list[Stripe]], width: float) -> list[str]:
    """The template's rule on one cell's stripes ({signal pin: stripes}, its
    width): see the module docstring. An empty list is a pass."""
    t = TEMPLATE
    probs = []
    one = {}
    for name in sorted(stripes):
        got = stripes[name]
        if not got:
            probs.append(f"pin {name}: no {LAYER} stripe {t.pin_w:.2f} wide (the template's signal pin)")
            continue
        if len(got) > 1:
            probs.append(f"pin {name}: {len(got)} {LAYER} stripes ({' and '.join(s.text() for s in got)}), where "
                         f"the template gives a signal pin one")
            continue
        s = got[0]
        one[name] = s
        if abs((s.x1 - s.x0) - t.pin_w) > _EPS:
            probs.append(f"pin {name}: stripe {s.text()} is {s.x1 - s.x0:.3f} wide, not {t.pin_w:.2f}")
        if not on_track(s.x):
            probs.append(f"pin {name}: stripe {s.text()} is off the {LAYER} tracks (x = {t.site_w / 2:.2f} + k x "
                         f"{t.site_w:.2f}; k = {track_index(s.x):.3f})")
        if s.x0 < t.pin_edge - _EPS or s.x1 > width - t.pin_edge + _EPS:
            probs.append(f"pin {name}: stripe {s.text()} is within {t.pin_edge} of a row edge (cell width "
                         f"{width:.3f})")
    apart = t.pair_tracks * t.site_w
    for p, n in pairs(stripes):
        if p not in one or n not in one:
            continue
        a, b = one[p], one[n]
        d = abs(b.x - a.x)
        if abs(d - apart) > _EPS:
            probs.append(f"pair {p} / {n}: stripes at x {a.x:.3f} and {b.x:.3f}, {d:.3f} um "
                         f"({d / t.site_w:.4g} tracks) apart, where the template's pair is {t.pair_tracks} tracks "
                         f"({apart:.2f} um) apart")
        if min(a.y1, b.y1) - max(a.y0, b.y0) <= _EPS:
            probs.append(f"pair {p} / {n}: stripes y {a.y0:.3f} .. {a.y1:.3f} and {b.y0:.3f} .. {b.y1:.3f} are "
                         f"not side by side (no y in common)")
    return probs


def check(lef: Path, gds: Path | None = None, top: str | None = None) -> list[str]:
    """problems() of every MACRO of a LEF file (each line led by 'LEF <macro>:'),
    and, with a GDS, of the pin shapes of its cell top (led by 'GDS <top>:')."""
    out = []
    macros = lefmod.parse(lef)
    for name, mac in macros.items():
        out += [f"LEF {name}: {p}" for p in problems(lef_stripes(mac), mac.size[0])]
    if gds is not None:
        top = top or next(iter(macros))
        if top not in macros:
            raise EtileError(f"LEF {lef} has no MACRO {top}")
        out += [f"GDS {top}: {p}" for p in gds_problems(gds, top, macros[top])]
    return out


def gds_problems(gds: Path, top: str, mac: lefmod.Macro) -> list[str]:
    """problems() of the pin shapes of cell top in a GDS, against the LEF
    MACRO mac (the cell's width); a signal pin of mac with no label in the
    GDS, or a signal label that is no pin of mac, is a problem too, so a
    GDS with fewer labels than the view is never judged on those alone."""
    st = gds_stripes(gds, top)
    want = set(signal_pins(mac.pins))
    probs = [f"pin {n}: a signal pin of the LEF with no label in the GDS" for n in sorted(want - set(st))]
    probs += [f"pin {n}: a signal label in the GDS that is no pin of the LEF" for n in sorted(set(st) - want)]
    return probs + problems(st, mac.size[0])


def summary(lef: Path) -> str:
    """What a passing check saw: each pair and its distance in tracks."""
    words = []
    for name, mac in lefmod.parse(lef).items():
        st = lef_stripes(mac)
        prs = [f"{p}/{n} {abs(st[n][0].x - st[p][0].x) / TEMPLATE.site_w:.0f}" for p, n in pairs(st)]
        if not st:
            words.append("no signal pin (rails only)")
            continue
        words.append(f"{len(st)} signal pins, each one {TEMPLATE.pin_w:.2f} {LAYER} stripe on a track "
                     f">= {TEMPLATE.pin_edge} from the row edges; "
                     + (f"pairs (tracks apart): {', '.join(prs)}" if prs else "no differential pair"))
    return "; ".join(words)


def main(argv: list[str] | None = None) -> int:
    from .cli import judge_files

    def judge(f: Path):
        probs = check(f)
        return probs, ("" if probs else summary(f))
    return judge_files("etile.stripes", argv, judge)


if __name__ == "__main__":
    sys.exit(main())
